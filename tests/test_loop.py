import sys
from pathlib import Path

import numpy as np
import pytest

import loop
import model
import sim

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402
from plant import Plant  # noqa: E402
from test_modes import header_entry, table  # noqa: E402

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
    assert len(outputs) == 1 + 3 + 15 + 4 + 7 + 5 + 4 and outputs[4] == "d_c14" and outputs[18] == "d_c0"
    assert outputs[19:30] == [f"d_fb{index}" for index in (3, 2, 1, 0)] + [f"d_fu{index}" for index in range(6, -1, -1)]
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


# the loop bench's fit in rounds

def one_point(scale=1.0, lsb=30e-12):
    """A single-temperature model whose headers run scale times slower than test_modes' table."""
    headers = {hdr: header_entry(hdr, scale) for hdr in range(1, 8)}
    point = {"temp": 25.0, "tdc_lsb": lsb, "tdc_offset": lsb / 2, "headers": headers}
    return fit.parameters([point], {"release_offset": -1, "delay": 0.0})


def measured(params, codes):
    plant = Plant(params, 25.0)
    return {code: plant.frequency(*code) for code in codes}


def test_round_codes():
    band = loop.band_points(2)
    middle = band.index((2, 7, 64))
    assert band.count((2, 7, 64)) == 1 and [code for code in band if code != (2, 7, 64)] == model.header_codes(2, False)
    # mid-scale fine follows fine 0 at the same coarse code, before any coarse step
    assert middle >= 1 and set(band[:middle]) == {(2, 7, 0)} and all(code[2] == 0 for code in band[middle + 1:])
    # header 4's deck is the model bench's own, which holds the check point already; other headers' get it last
    assert loop.header_points(4) == model.header_codes(4, True)
    assert loop.header_points(3) == model.header_codes(3, True) + [(3, *model.CHECK[1:])]
    assert loop.check_code(4) == model.CHECK


def test_band_fit_takes_the_coarse_quadratic_and_the_mid_scale_lines():
    coarse, weight = [2e-15, 6e-14, 1e-9], 5e-11
    periods = {(c, 0): np.polyval(coarse, c) for c in (0, 7, 15)}
    periods[7, 64] = periods[7, 0] + weight
    entry = loop.band_fit(periods)
    assert entry["coarse"] == pytest.approx(coarse, rel=1e-9)
    assert entry["fine"] == pytest.approx([weight * units / 64 for units in (1, 2, 4, 8) + (16,) * 7], rel=1e-12)


def test_band_fit_refuses_missing_or_garbled_periods():
    periods = {(0, 0): 1.2e-9, (7, 0): 1.3e-9, (15, 0): 1.4e-9, (7, 64): 1.35e-9}
    for broken in ({key: value for key, value in periods.items() if key != (7, 64)},
                   {key: value for key, value in periods.items() if key != (15, 0)},
                   {**periods, (0, 0): -1e-9},
                   {**periods, (7, 0): np.nan}):
        with pytest.raises(ValueError):
            loop.band_fit(broken)


def test_model_point_fits_measured_headers_in_full_and_the_rest_from_round_one():
    truth = one_point()
    table = measured(truth, [code for hdr in range(1, 8) for code in loop.band_points(hdr) if hdr != 3])
    table |= measured(truth, [code for code in loop.header_points(3) if code != loop.check_code(3)])
    point = loop.model_point(25.0, table, [3], {"lsb": 30e-12, "offset": 0.0})
    assert sorted(point["headers"]) == list(range(1, 8))
    for hdr in (1, 3, 7):
        expected = header_entry(hdr)
        assert point["headers"][hdr]["fine"] == pytest.approx(expected["fine"], rel=1e-6)
        assert np.polyval(point["headers"][hdr]["coarse"], 11) == pytest.approx(np.polyval(expected["coarse"], 11), rel=1e-9)
    # a header named as measured in full needs its fine-bit points
    with pytest.raises(ValueError):
        loop.model_point(25.0, table, [3, 5], {"lsb": 30e-12, "offset": 0.0})


@pytest.mark.parametrize("scale, header", [(1.0, 4), (0.75, 3), (1.25, 5)])
def test_band_header_on_round_one_matches_the_full_fit(scale, header):
    truth = one_point(scale)
    band = measured(truth, [code for hdr in range(1, 8) for code in loop.band_points(hdr)])
    params = fit.parameters([loop.model_point(25.0, band, [], {"lsb": 30e-12, "offset": 0.0})], truth["div"])
    assert loop.band_header(truth, 25.0) == header
    assert loop.band_header(params, 25.0) == header


def test_band_header_refuses_a_search_off_mid_scale(monkeypatch):
    monkeypatch.setattr(loop.tuning, "FINE_MID", 32)
    with pytest.raises(ValueError):
        loop.band_header(one_point(), 25.0)


def test_next_header_stops_measures_or_gives_up():
    assert loop.next_header([], 3, 2) == 3
    assert loop.next_header([3], 3, 1) is None
    assert loop.next_header([3], 4, 1) == 4
    assert loop.next_header([3, 4], 4, 0) is None
    with pytest.raises(sim.SimError):
        loop.next_header([3, 4], 5, 0)
    for garbled in (0, 8, "3", 3.0, True, None):
        with pytest.raises(sim.SimError):
            loop.next_header([3], garbled, 1)


def test_step_run_holds_every_cycle_and_the_paired_div_edge():
    release, shift = 18, 0.3e-9
    points = loop.reference_pwl(shift, release, release + loop.STEP_CYCLES + 1, 1.8).split()
    rises = [float(word) for word in points[0::2]][1::4]
    after = [edge for edge in rises if edge > loop.FIRST_EDGE + release * loop.PERIOD + 1e-12]
    stop = loop.step_stop(release, shift)
    assert len(after) == loop.STEP_CYCLES and after[-1] < stop
    # a DIV edge up to half a period after the last REF edge is inside the run
    assert stop - after[-1] == pytest.approx(loop.PERIOD / 2)
    assert loop.step_stop(release, -0.1e-9) == pytest.approx(loop.FIRST_EDGE + (release + loop.STEP_CYCLES + 0.5) * loop.PERIOD)


def test_header_decks_keep_the_divider_and_the_header_window(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text(".subckt larvet_div vdd vss clk n0 n1 n2 n3 n4 rst div\n.ends larvet_div\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    (_, text, codes, lengths), = loop.header_decks("band", 4, loop.band_points(4))
    assert "\nxdiv " in text
    assert [code for _, code in codes] == loop.band_points(4)
    assert lengths == [loop.dco.window(4)] * len(codes)
