import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit
import modes
import plant

LSB = 30e-12
CURRENT = 1e-4
LOAD = 4 * CURRENT / 800e6 / (1 + 8 * 0.06 + 64 * 0.0008)


def header_entry(hdr, scale=1.0, header_slope=0.0):
    """Header hdr's fit for a ring whose period is C / (hdr I), with unary coarse and binary fine units."""
    current = hdr * CURRENT / scale / (1 + header_slope * hdr)
    return {"coarse": [0.06 * LOAD / current, LOAD / current], "fine": [0.0008 * LOAD / current * units for units in plant.LINE_UNITS]}


def table(hot_scale=1.05, header_slope=0.0):
    points = [
        {"temp": -40.0, "tdc_lsb": LSB, "tdc_offset": LSB / 2, "headers": {hdr: header_entry(hdr) for hdr in range(1, 8)}},
        {"temp": 125.0, "tdc_lsb": LSB * 1.2, "tdc_offset": LSB * 0.6,
         "headers": {hdr: header_entry(hdr, hot_scale, header_slope) for hdr in range(1, 8)}},
    ]
    return fit.parameters(points, {"release_offset": -1, "delay": 0.0})


def test_choose_lands_on_target_with_room():
    cold = plant.Plant(table(), -40.0)
    for mode in modes.MODES:
        code = modes.choose(cold, mode)
        assert cold.frequency(code.hdr, code.c, code.fine) == pytest.approx(modes.target(mode), rel=0.0006)
        assert 3 <= code.c <= 12
    assert modes.choose(cold, 8).hdr == 4


def test_choose_refuses_a_target_beyond_every_header():
    entry = table()
    for point in entry["points"]:
        point["headers"] = {1: point["headers"][1]}
    with pytest.raises(ValueError):
        modes.choose(plant.Plant(entry, -40.0), 8)


def test_retune_follows_drift_with_coarse_hops():
    cold, hot = plant.Plant(table(), -40.0), plant.Plant(table(), 125.0)
    stored = modes.choose(cold, 4)
    moved = modes.retune(hot, stored, 4)
    assert moved.c < stored.c
    assert hot.frequency(moved.hdr, moved.c, moved.fine) == pytest.approx(modes.target(4), rel=0.0006)


def test_local_gains_and_responses():
    cold = plant.Plant(table(), -40.0)
    code = modes.Code(4, 8, 64)
    gains = modes.local_gains(cold, code, 16)
    expected = 16 * 0.0008 * LOAD / (4 * CURRENT) / LSB
    assert gains == pytest.approx(expected, rel=1e-9)
    assert len(gains) == 127 - 2 * modes.DRIFT_MARGIN
    kp, ki = round(0.165 / expected * 1024), round(0.165 ** 2 / 8 / expected * 65536)
    found = modes.responses(kp, ki, gains, 1)
    assert found[:, 0] == pytest.approx(2.06e6, rel=0.01)


def test_responses_refuse_a_reversed_step():
    with pytest.raises(ValueError):
        modes.responses(300, 400, np.array([0.4, -0.1]), 2)


def test_room_and_spread():
    cold = plant.Plant(table(), -40.0)
    code = modes.choose(cold, 8)
    share = modes.spread(modes.plants(table()), code)
    assert share == pytest.approx(0.05, rel=1e-6)
    hertz = modes.target(8)
    top, bottom = cold.frequency(4, 0, 0), cold.frequency(4, 15, 127)
    step = abs(cold.frequency(4, code.c, code.fine) - cold.frequency(4, code.c + 1, code.fine)) / hertz
    expected = min(hertz - bottom, top - hertz) / hertz / (0.05 + step)
    assert modes.room(cold, code, 8, share) == pytest.approx(expected)


def test_residual_is_small_when_every_mode_drifts_alike():
    entry = table()
    cold, hot = plant.Plant(entry, -40.0), plant.Plant(entry, 125.0)
    stored = {mode: modes.choose(cold, mode) for mode in modes.MODES}
    for running, loaded in ((0, 8), (8, 0), (3, 5)):
        assert abs(modes.residual(stored, running, loaded, cold, hot)) < 0.0006


def test_residual_reads_unequal_drift():
    # headers drift by different amounts, so the running mode's term misses the loaded mode's drift
    entry = table(header_slope=0.01)
    cold, hot = plant.Plant(entry, -40.0), plant.Plant(entry, 125.0)
    stored = {mode: modes.choose(cold, mode) for mode in modes.MODES}
    low, high = stored[0].hdr, stored[8].hdr
    assert low != high
    drift = {hdr: hot.frequency(hdr, 8, 64) / cold.frequency(hdr, 8, 64) - 1 for hdr in (low, high)}
    expected = (1 + drift[high]) / (1 + drift[low]) - 1
    assert modes.residual(stored, 0, 8, cold, hot) == pytest.approx(expected, abs=0.0006)
    assert modes.residual(stored, 8, 0, cold, hot) == pytest.approx((1 + drift[low]) / (1 + drift[high]) - 1, abs=0.0006)


def test_residual_stops_at_the_header_ends():
    # the running mode's drift moves the loaded mode's cold frequency past its header's reach both ways
    entry = table()
    cold, hot = plant.Plant(entry, -40.0), plant.Plant(entry, 125.0)
    stored = {mode: modes.choose(cold, mode) for mode in modes.MODES}
    for factor, code in ((0.5, (plant.COARSE_TOP, modes.FINE_TOP)), (3.0, (0, 0))):
        shifted = dict(entry, points=[entry["points"][0], dict(entry["points"][1], headers={
            hdr: header_entry(hdr, 1.05 * factor if hdr == stored[8].hdr else 1.05) for hdr in range(1, 8)})])
        far = plant.Plant(shifted, 125.0)
        loaded = stored[0] if stored[0].hdr != stored[8].hdr else stored[1]
        mode = 0 if loaded is stored[0] else 1
        expected = far.frequency(loaded.hdr, *code) / modes.target(mode) - 1
        assert modes.residual(stored, 8, mode, cold, far) == pytest.approx(expected, rel=1e-9)


def test_stored_takes_the_end_code_past_every_header():
    entry = table()
    cold = plant.Plant(entry, -40.0)
    assert modes.stored(cold, 4) == (modes.choose(cold, 4), False)
    slow, fast = plant.Plant(table(hot_scale=4.0), 125.0), plant.Plant(table(hot_scale=0.2), 125.0)
    assert modes.stored(slow, 8) == (modes.Code(7, 0, 0), True)
    assert modes.stored(fast, 0) == (modes.Code(1, plant.COARSE_TOP, modes.FINE_TOP), True)


def test_stored_takes_the_nearest_end_in_a_gap_between_headers():
    # headers 1 and 7 alone leave 306 to 1071 MHz unreached, so 400 MHz is nearest header 1's fast end and 800 MHz
    # header 7's slow end
    entry = table()
    for point in entry["points"]:
        point["headers"] = {hdr: point["headers"][hdr] for hdr in (1, 7)}
    cold = plant.Plant(entry, -40.0)
    assert modes.stored(cold, 0) == (modes.Code(1, 0, 0), True)
    assert modes.stored(cold, 8) == (modes.Code(7, plant.COARSE_TOP, modes.FINE_TOP), True)
