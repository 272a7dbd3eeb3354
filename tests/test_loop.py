import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import sim

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_modes import table  # noqa: E402

CODES = {"hdr": 4, "c": 8, "fine": 27, "kp": 436, "ki": 488}


def test_gains_hit_the_normalised_targets():
    lsb, step, frequency = 27e-12, 0.0008 * 800e6, 800e6
    kp, ki = loop.gains(lsb, step, frequency)
    period_step = 16 * step / frequency ** 2
    assert kp / 1024 * period_step / lsb == pytest.approx(0.14, rel=0.005)
    assert ki / 65536 * period_step / lsb == pytest.approx(0.14 ** 2 / 8, rel=0.01)


def test_gains_scale_with_lsb_and_step():
    base = loop.gains(27e-12, 640e3, 800e6)
    assert loop.gains(54e-12, 640e3, 800e6)[0] == pytest.approx(2 * base[0], abs=1)
    assert loop.gains(27e-12, 1280e3, 800e6)[0] == pytest.approx(base[0] / 2, abs=1)


def test_gains_refuse_bad_inputs():
    for arguments in ((0.0, 640e3, 800e6), (27e-12, -1.0, 800e6), (27e-12, 1.0, 800e6)):
        with pytest.raises(sim.SimError):
            loop.gains(*arguments)


def test_reference_shift_moves_only_edges_after_release():
    points = loop.reference_pwl(1e-9, 2, 5, 1.8).split()
    times = [float(word) for word in points[0::2]]
    rises = times[1::4]
    assert rises[:3] == pytest.approx([10e-9, 30e-9, 50e-9])
    assert rises[3:] == pytest.approx([71e-9, 91e-9])


def test_bits_are_msb_first():
    assert loop.bits("q", 3) == ["q2", "q1", "q0"]
    assert loop.bits("en", 1) == ["en"]


def test_coarse_code_is_a_thermometer_on_c0_up():
    assert loop.thermometer(0) == 0
    assert loop.thermometer(3) == 0b111
    levels = dict(loop.preset_levels(dict(CODES, c=3), 1.8))
    assert [levels[f"c{index}"] for index in range(5)] == ["1.8", "1.8", "1.8", "0", "0"]
    with pytest.raises(sim.SimError):
        loop.thermometer(16)


def test_controller_ports_follow_the_harness():
    lines = loop.controller_lines()
    inputs = lines[1].split("] [")[0].strip("a_ctrl [").split()
    outputs = lines[1].split("] [")[1].split("]")[0].split()
    assert len(inputs) == 1 + 1 + 16 + 1 and inputs[0] == "d_ref" and inputs[2] == "d_q15" and inputs[-1] == "d_div"
    assert len(outputs) == 1 + 3 + 15 + 7 + 5 + 4 and outputs[4] == "d_c14" and outputs[18] == "d_c0"
    assert outputs[-4:] == ["d_div_rst", "d_locked", "d_lock_lost", "d_lock_fail"]


def test_agreement_is_a_share_of_the_step():
    transistors = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    assert loop.agreement(transistors, transistors) == 0.0
    assert loop.agreement(transistors + [0, 0.1e-9, 0, 0], transistors) == pytest.approx(0.1)
    # a model twice as slow to settle reads 25%, and the sign of the step does not matter
    assert loop.agreement([1e-9, 0.75e-9, 0.35e-9, 0.0], transistors) == pytest.approx(0.25)
    assert loop.agreement(-np.array([1e-9, 0.75e-9, 0.35e-9, 0.0]), -transistors) == pytest.approx(0.25)
    # the step is the transistors' own first error, so the two arguments do not commute
    assert loop.agreement([2e-9, 1e-9], [1e-9, 1e-9]) == pytest.approx(1.0)
    assert loop.agreement([1e-9, 1e-9], [2e-9, 1e-9]) == pytest.approx(0.5)


def test_agreement_refuses_garbled_responses():
    for model, transistors in (([0.0, 0.0], [0.0, 0.0]), ([1e-9], [1e-9]), ([1e-9, 0.0], [1e-9, 0.0, 0.0]),
                               ([1e-9, np.nan], [1e-9, 0.0])):
        with pytest.raises(ValueError):
            loop.agreement(model, transistors)


def test_model_step_starts_at_the_given_error_and_pulls_in():
    params = table()
    for first in (1e-9, -6 * 27e-12):
        errors = loop.model_step(params, 25.0, CODES, first, 120)
        assert errors[0] == pytest.approx(first, abs=1e-12)
        assert abs(errors[-1]) < 60e-12
        assert np.sign(errors[5]) == np.sign(first)


def test_model_step_follows_the_shift_both_ways():
    params = table()
    later = loop.model_errors(params, 25.0, CODES, 2, 1e-9)
    earlier = loop.model_errors(params, 25.0, CODES, 2, -1e-9)
    assert later[0] - earlier[0] == pytest.approx(-2e-9, abs=1e-12)


def test_correction_pulls_the_error_in():
    lsb = 27e-12
    decaying = 150e-12 * np.exp(-np.arange(60) / 10)
    assert loop.corrects(decaying, lsb)
    assert loop.corrects(-decaying, lsb)
    assert not loop.corrects(150e-12 * np.ones(60), lsb)
    growing = np.minimum(150e-12 * np.exp(np.arange(60) / 10), 8 * lsb)
    assert not loop.corrects(growing, lsb)
    assert not loop.corrects(-growing, lsb)


def test_correction_refuses_short_or_garbled_runs():
    with pytest.raises(sim.SimError):
        loop.corrects(np.ones(5) * 1e-10, 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.zeros(60), 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.full(60, np.nan), 27e-12)
    with pytest.raises(sim.SimError):
        loop.corrects(np.ones(60) * 1e-10, 0.0)
