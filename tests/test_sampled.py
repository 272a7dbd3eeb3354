import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import controller
import pi_controller
import sampled
import measure
import plant
from test_plant import LSB, REF, params

TRUE_GAIN = 0.0008 * 16 * (REF / 16) / LSB


def locked_loop(fine=60, seed=1, noise=2e-17, cycles=600):
    table = params(noise={"white": noise})
    kp, ki = sampled.gain_codes(0.165, 0.165 ** 2 / 8, TRUE_GAIN)
    model = plant.Plant(table, seed=seed)
    control = sampled.adapter(pi_controller, kp=kp, ki=ki, hdr=4, c=8, fine=fine, ratio=16)
    trace = sampled.run(model, control, cycles)
    return model, control, trace


def test_loop_locks_from_a_frequency_error():
    _, control, trace = locked_loop()
    assert control.locked
    errors = trace.array("error")
    assert errors[5] == 8
    assert np.all(np.abs(errors[-100:]) <= 1)
    fine = trace.array("fine")[-200:]
    assert fine.mean() == pytest.approx(64, abs=0.5)


def test_reference_adapter_releases_and_starts_on_the_first_code_after():
    model = plant.Plant(params())
    control = sampled.adapter(pi_controller, kp=300, ki=400, hdr=4, c=8, fine=64, ratio=16, release=2)
    check = pi_controller.Controller(300, 400, 64)
    codes = [control.codes]
    previous = 0
    seen = []
    for index in range(8):
        cycle = model.cycle(codes[-1].hdr, codes[-1].c, codes[-1].fine, codes[-1].ratio, codes[-1].div_rst)
        codes.append(control.step(previous, len(cycle.div_edges)))
        seen.append(previous)
        previous = cycle.code
    assert [code.div_rst for code in codes[:4]] == [True, True, False, False]
    # the codes of cycles 0 and 1 were taken in reset, so the filter starts with the code of cycle 2
    expected = [check.step(code) for code in seen[4:]]
    assert [code.fine for code in codes[5:]] == expected


def test_coarse_lines_to_code():
    assert sampled.lines_to_code(0) == 0
    assert sampled.lines_to_code(0x7FFF) == 15
    assert sampled.lines_to_code(0x7) == 3
    with pytest.raises(ValueError):
        sampled.lines_to_code(0x5)


def test_sequenced_adapter_maps_outputs():
    class Stub:
        DEFAULTS = {}

        class Controller:
            def __init__(self, **parameters):
                self.seen = []

            def outputs(self):
                return {"hdr": 5, "c": 0x3F, "fb": 13, "fu": 0b1111, "ndiv": 12, "div_rst": 0, "locked": 1}

            def step(self, code, edges, **pins):
                self.seen.append((code, edges, pins))
                return self.outputs()

    control = sampled.adapter(Stub)
    codes = control.step(0xFF, 1, mode=4)
    assert (codes.hdr, codes.c, codes.fine, codes.ratio, codes.div_rst) == (5, 6, 77, 12, False)
    assert control.controller.seen == [(0xFF, 1, {"mode": 4})]
    assert control.locked and control.latency == 2


@pytest.mark.parametrize("fine", [64, 1, 126])
def test_calibration_reads_the_local_gain(fine):
    assert sampled.calibrate(params(centre=fine), None, 4, 8, fine, 16) == pytest.approx(TRUE_GAIN, rel=0.04)


def test_calibration_fails_without_room_or_movement():
    with pytest.raises(ValueError):
        sampled.calibrate(params(), None, 4, 8, 64, 16, step=200)
    with pytest.raises(ValueError):
        sampled.calibrate(params(step=1e-7), None, 4, 8, 64, 16, limit=50)


def test_ramps_on_the_locked_loop_read_the_gain():
    # 0.6 ps of white phase noise a REF cycle
    model, control, _ = locked_loop(noise=3.6e-17)
    found = sampled.ramps(model, control, 256)
    assert measure.track_gain(found) == pytest.approx(TRUE_GAIN, rel=0.04)


def test_gain_codes_round_trip():
    kp, ki = sampled.gain_codes(0.14, 0.14 ** 2 / 8, 0.45)
    alpha, beta = sampled.normalised(kp, ki, 0.45)
    assert alpha == pytest.approx(0.14, rel=0.005)
    assert beta == pytest.approx(0.14 ** 2 / 8, rel=0.01)
    with pytest.raises(ValueError):
        sampled.gain_codes(0.14, 0.002, 0.0)
    with pytest.raises(ValueError):
        sampled.gain_codes(0.14, 0.002, 1e-3)


def test_shortest_period_is_kept():
    table = params()
    model = plant.Plant(table)
    control = sampled.adapter(pi_controller, kp=300, ki=400, hdr=4, c=8, fine=64, ratio=16)
    trace = sampled.run(model, control, 10, edges=True)
    assert np.nanmin(trace.shortest) == pytest.approx(REF / 16, rel=1e-6)


@pytest.mark.parametrize("boundary", [16, 48, 112])
def test_sigma_delta_toggle_across_a_segment_boundary_keeps_the_shortest_period(boundary):
    # the unary line at the boundary half a unit heavy, so the carry is a step of 1.5 LSB and the loop settles across it
    table = params(noise={"white": 2e-17}, centre=boundary, step=0.001)
    weights = table["points"][0]["headers"][4]["fine"]
    line = 4 + boundary // 16 - 1
    weights[line] *= 16.5 / 16
    kp, ki = sampled.gain_codes(0.165, 0.165 ** 2 / 8, 0.001 * 16 * (REF / 16) / LSB)
    model = plant.Plant(table, seed=3)
    control = sampled.adapter(pi_controller, kp=kp, ki=ki, hdr=4, c=8, fine=boundary + 6, ratio=16)
    trace = sampled.run(model, control, 600, edges=True)
    fine = trace.array("fine")[-200:]
    assert control.locked and fine.min() == boundary - 1 and fine.max() == boundary
    # the lines change together on the REF edge, so the shortest period is the lower code's own
    shortest = np.nanmin(trace.shortest[-200:])
    assert shortest * 16 / REF >= 1 / 1.02
    assert shortest == pytest.approx(model.period(4, 8, boundary - 1), rel=1e-3)
