import numpy as np
import pytest

import sim
import tdc


def ideal(lsb=28e-12, offset=0.0, bits=16):
    """Switching delays of a perfect TDC whose middle code is centred on offset."""
    return offset + lsb * (np.arange(bits) - (bits - 1) / 2)


def test_transfer_known_answer():
    result = tdc.transfer(ideal(28e-12, 5e-12))
    assert result["lsb"] == pytest.approx(28e-12)
    assert result["dnl"] == pytest.approx(0.0, abs=1e-9)
    assert result["offset"] == pytest.approx(5e-12)
    assert not result["bubbles"]


def test_transfer_reads_one_wide_code_in_either_place():
    for bit in (3, 11):
        thresholds = ideal()
        thresholds[bit:] += 14e-12
        result = tdc.transfer(thresholds)
        lsb = (15 * 28e-12 + 14e-12) / 15
        assert result["lsb"] == pytest.approx(lsb)
        assert result["dnl"] == pytest.approx(42e-12 / lsb - 1)


def test_transfer_offset_sign_follows_the_lead():
    assert tdc.transfer(ideal(offset=-20e-12))["offset"] == pytest.approx(-20e-12)
    assert tdc.transfer(ideal(offset=20e-12))["offset"] == pytest.approx(20e-12)


def test_transfer_counts_ones_through_a_bubble():
    thresholds = ideal()
    thresholds[[4, 5]] = thresholds[[5, 4]]
    result = tdc.transfer(thresholds)
    assert result["bubbles"]
    assert result["dnl"] == pytest.approx(0.0, abs=1e-9)


def test_transfer_rejects_garbage():
    with pytest.raises(sim.SimError):
        tdc.transfer([1e-12, np.nan, 3e-12, 4e-12])
    with pytest.raises(sim.SimError):
        tdc.transfer(np.zeros(16))


def test_brackets_known_answer():
    delay = np.array([-20e-12, -10e-12, 0.0, 10e-12, 20e-12])
    high = np.array([[0, 0], [1, 0], [1, 0], [1, 1], [1, 1]], bool)
    lower, upper, monotonic = tdc.brackets(delay, high)
    assert lower == pytest.approx([-20e-12, 0.0])
    assert upper == pytest.approx([-10e-12, 10e-12])
    assert monotonic


def test_brackets_flag_a_flop_that_goes_back():
    delay = np.array([-20e-12, -10e-12, 0.0, 10e-12])
    high = np.array([[0], [1], [0], [1]], bool)
    assert not tdc.brackets(delay, high)[2]


def test_brackets_need_both_levels():
    delay = np.array([-10e-12, 0.0, 10e-12])
    with pytest.raises(sim.SimError):
        tdc.brackets(delay, np.ones((3, 1), bool))
    with pytest.raises(sim.SimError):
        tdc.brackets(delay, np.ones((2, 1), bool))


def test_decisions_threshold_and_resolution():
    vdd = 1.8
    table = {f"q{bit}": np.array([0.0, 0.1, 1.7] if bit < 8 else [0.0, 0.1, 0.05]) for bit in range(16)}
    high, resolved = tdc.decisions(table, 2, vdd)
    assert high.sum(axis=1).tolist() == [0, 8]
    assert resolved
    table["q3"] = np.array([0.0, 0.9, 1.7])
    assert not tdc.decisions(table, 2, vdd)[1]
    with pytest.raises(sim.SimError):
        tdc.decisions(table, 3, vdd)


def test_start_source_leads_the_stop_edge():
    points = np.array(tdc.start_source([0.0, 100e-12], 1.8).split(), float).reshape(-1, 2)
    rises = points[1::4, 0] + tdc.EDGE / 2
    stops = tdc.PERIOD / 4 + tdc.PERIOD * np.arange(2)
    assert stops - rises == pytest.approx([0.0, 100e-12])


def test_coarse_sweep_spans_the_window():
    delay = tdc.coarse(300e-12)
    assert delay[0] == pytest.approx(-300e-12)
    assert delay[-1] == pytest.approx(300e-12)
    assert np.diff(delay).max() <= tdc.COARSE * 1.0001


def test_first_sweep_holds_the_reach_and_one_point_beyond():
    grid = tdc.coarse(300e-12)
    low, top = tdc.first_sweep(grid, 215e-12)
    assert grid[low] == pytest.approx(-228e-12)
    assert grid[top] == pytest.approx(228e-12)
    assert tdc.first_sweep(grid, 1e-9) == (0, grid.size - 1)
    with pytest.raises(sim.SimError):
        tdc.first_sweep(grid, 1e-12)


def test_first_sweep_keeps_the_grid_of_the_whole_span():
    for corner, span in tdc.SPAN.items():
        grid = tdc.coarse(span)
        low, top = tdc.first_sweep(grid, tdc.REACH[corner])
        assert 0 < low and top < grid.size - 1
        assert grid[low] < -tdc.REACH[corner] and grid[top] > tdc.REACH[corner]
