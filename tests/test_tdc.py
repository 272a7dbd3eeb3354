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


def test_stride_keeps_both_ends():
    assert tdc.stride(3, 10) == [3, 5, 7, 9, 10]
    assert tdc.stride(4, 8) == [4, 6, 8]
    assert tdc.stride(5, 4) == []


def test_probes_follow_the_line_inside_each_open_bracket():
    centre = 40 + 18 * np.arange(16)
    lower, upper = centre - 1, centre + 1
    lower[5], upper[5] = centre[5], centre[5] + 1
    lower[9], upper[9] = centre[9] + 3, centre[9] + 10
    points = tdc.probes(lower, upper)
    expected = np.delete(centre, [5, 9]).tolist() + [centre[9] + 4]
    assert points.tolist() == sorted(expected)


def test_probes_halve_the_brackets_once_prediction_ends():
    lower, upper = np.array([0, 10, 40]), np.array([8, 11, 44])
    assert tdc.probes(lower, upper, predicted=False).tolist() == [4, 42]


def test_lead_cycles_go_before_far_probes_only():
    sequence, kept = tdc.with_leads([50, 52, 200], floor=40, lead=10)
    assert sequence.tolist() == [40, 50, 52, 190, 200]
    assert kept.tolist() == [False, True, True, False, True]
    sequence, kept = tdc.with_leads([35, 52], floor=40, lead=10)
    assert sequence.tolist() == [35, 52] and kept.all()
    assert tdc.with_leads([50, 200], floor=40, lead=0)[0].tolist() == [50, 200]


def test_decisions_drop_the_lead_cycles():
    vdd = 1.8
    table = {f"q{bit}": np.array([0.0, 0.9, 1.7, 0.1]) for bit in range(16)}
    high, resolved = tdc.decisions(table, 3, vdd, kept=[False, True, True])
    assert high.shape == (2, 16)
    assert high[:, 0].tolist() == [True, False]
    assert resolved


def synthetic(monkeypatch, tmp_path, thresholds, corner="tt", lean=0.0):
    """Runs the bench on a TDC whose flop k reads 1 once the delay passes thresholds[k], less lean[k] where it read 1
    in the cycle before, and returns what it printed with the delays of every run."""
    (tmp_path / "header.spice").write_text(".temp 25\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    thresholds = np.asarray(thresholds, float)
    lean = np.broadcast_to(np.asarray(lean, float), thresholds.shape)
    runs = []

    def sweep(spice, delay, vdd, name, period=tdc.PERIOD, kept=None):
        runs.append((np.asarray(delay), np.ones(len(delay), bool) if kept is None else np.asarray(kept, bool)))

        # each run starts from the operating point, which holds no flop set
        before = np.zeros(thresholds.size, bool)
        high = []
        for value in delay:
            before = value > thresholds - lean * before
            high.append(before)
        high = np.array(high)
        return high if kept is None else high[kept], True

    class Quiet:
        def __init__(self, *args):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *args):
            pass

    monkeypatch.setattr(tdc, "session_sweep", sweep)
    monkeypatch.setattr(tdc.session, "Session", Quiet)
    return runs


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)


def test_bench_reads_a_known_transfer(monkeypatch, tmp_path, capsys):
    rng = np.random.default_rng(4)
    thresholds = ideal(27.4e-12, 6e-12) + rng.normal(0, 2e-12, 16)
    runs = synthetic(monkeypatch, tmp_path, thresholds)
    tdc.main()
    figures = printed(capsys)
    rising = [(run, kept) for run, kept in runs if np.all(np.diff(run) > 0)]
    falling = [(run, kept) for run, kept in runs if np.all(np.diff(run) < 0)]
    assert len(rising) + len(falling) == len(runs) and rising and falling
    assert sum(run.size for run, _ in runs) < 2 * 84

    # every threshold lies in a bracket of one lattice step in each order, whose centre the figures are read from
    step = tdc.RESOLUTION
    for order in (rising, falling):
        delay = np.concatenate([run[kept] for run, kept in order])
        below = np.array([delay[delay < edge].max() for edge in thresholds])
        above = np.array([delay[delay > edge].min() for edge in thresholds])
        assert np.all(above - below < step * 1.01)
    expected = tdc.transfer((below + above) / 2)
    assert float(figures["lsb_ps"]) == pytest.approx(expected["lsb"] * 1e12, abs=0.006)
    assert float(figures["lsb_ps"]) == pytest.approx(27.4, abs=0.5)
    assert float(figures["offset_ps"]) == pytest.approx(expected["offset"] * 1e12, abs=0.006)
    assert float(figures["dnl_lsb"]) == pytest.approx(expected["dnl"], abs=0.001)
    assert float(figures["dnl_rising_lsb"]) == pytest.approx(float(figures["dnl_falling_lsb"]), abs=0.001)
    assert abs(float(figures["order_shift_ps"])) < step * 1e12
    assert figures["codes_ok"] == "1"


def test_bench_probes_each_flop_after_a_cycle_one_code_before(monkeypatch, tmp_path, capsys):
    thresholds = ideal(27.4e-12, 6e-12)
    thresholds[[4, 15]] += [3e-12, 9e-12]
    runs = synthetic(monkeypatch, tmp_path, thresholds)
    tdc.main()
    capsys.readouterr()
    leads = {1: 0, -1: 0}
    for run, kept in runs:
        direction = 1 if run[-1] > run[0] else -1
        if kept.all() and run.size > 4:
            continue
        leads[direction] += np.count_nonzero(~kept)
        gaps = direction * np.diff(run)[kept[1:]]
        assert np.all(gaps < 2.01 * 27.4e-12)
        if direction < 0:
            assert not kept[0] and run[0] - run[1] == pytest.approx(27.4e-12, abs=3e-12)
        else:
            assert kept[0] or run[1] - run[0] == pytest.approx(28.5e-12)
    assert leads[1] > 0 and leads[-1] > 0


def test_bench_reads_the_falling_order_where_flops_lean_on_the_cycle_before(monkeypatch, tmp_path, capsys):
    thresholds = ideal(27.4e-12, 6e-12)
    lean = np.where(np.arange(16) % 2, 12e-12, 3e-12)
    synthetic(monkeypatch, tmp_path, thresholds, lean=lean)
    tdc.main()
    figures = printed(capsys)
    rising, falling = tdc.transfer(thresholds), tdc.transfer(thresholds - lean)
    assert float(figures["dnl_rising_lsb"]) == pytest.approx(rising["dnl"], abs=0.06)
    assert float(figures["dnl_falling_lsb"]) == pytest.approx(falling["dnl"], abs=0.06)
    assert falling["dnl"] > rising["dnl"] + 0.3
    assert float(figures["dnl_lsb"]) == pytest.approx(float(figures["dnl_falling_lsb"]))
    assert float(figures["order_shift_ps"]) == pytest.approx(-12, abs=1.6)


def test_bench_keeps_a_worse_rising_order(monkeypatch, tmp_path, capsys):
    thresholds = ideal(27.4e-12, 6e-12)
    odd = np.arange(16) % 2 == 1
    thresholds[odd] += 10e-12
    synthetic(monkeypatch, tmp_path, thresholds, lean=np.where(odd, 10e-12, 0.0))
    tdc.main()
    figures = printed(capsys)
    assert float(figures["dnl_falling_lsb"]) < 0.1
    assert float(figures["dnl_rising_lsb"]) == pytest.approx(tdc.transfer(thresholds)["dnl"], abs=0.06)
    assert float(figures["dnl_lsb"]) == pytest.approx(float(figures["dnl_rising_lsb"]))


def test_worst_takes_each_figure_from_either_order():
    first = {"dnl": 0.2, "lsb": 28e-12, "offset": -9e-12}
    second = {"dnl": 0.6, "lsb": 27e-12, "offset": 4e-12}
    for results in ({"rising": first, "falling": second}, {"rising": second, "falling": first}):
        assert tdc.worst(results) == {"dnl": 0.6, "lsb": 28e-12, "offset": -9e-12}
    with pytest.raises(sim.SimError):
        tdc.worst({})


def test_bench_fails_a_flop_that_never_switches(monkeypatch, tmp_path, capsys):
    thresholds = ideal()
    thresholds[7] = 1e-9
    synthetic(monkeypatch, tmp_path, thresholds)
    with pytest.raises(sim.SimError):
        tdc.main()
