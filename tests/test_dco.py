import re

import numpy as np
import pytest

import dco
import sim
import tuning


def table_of(scale_by_header, coarse_step=0.97, fine_drop=0.9):
    table = {}
    for hdr, scale in scale_by_header.items():
        for c in range(tuning.COARSE_TOP + 1):
            top = scale * coarse_step ** c
            table[hdr, c, 0] = top
            table[hdr, c, tuning.FINE_TOP] = top * fine_drop
    return table


def fine_bits(zero, step=0.999):
    return {fine: zero * step ** fine for fine in dco.POLARITY_FINE}


def test_summary_known_answer():
    table = table_of({1: 500e6, 2: 800e6})
    figures = dco.summary(table, fine_bits(800e6))
    assert figures["f_high_mhz"] == pytest.approx(800)
    assert figures["f_low_mhz"] == pytest.approx(500 * 0.97 ** 15 * 0.9)
    assert figures["fine_range_pct"] == pytest.approx(10)
    assert figures["fine_step_pct"] == pytest.approx(10 / 127)
    # within a header the overlap is (0.97 - 0.9) of the upper band's top, over the lower band's fine range
    header_seam = (500e6 - 800e6 * 0.97 ** 15 * 0.9) / (800e6 * 0.97 ** 15 * 0.1)
    assert figures["overlap_fine_ratio"] == pytest.approx(min((0.97 - 0.9) / (0.97 * 0.1), header_seam))
    assert figures["monotonic"] == 1
    assert figures["polarity_ok"] == 1


def test_summary_catches_a_gap_between_headers_in_both_orders():
    low_first = dco.summary(table_of({1: 300e6, 2: 900e6}), fine_bits(900e6))
    high_first = dco.summary(dict(reversed(list(table_of({1: 300e6, 2: 900e6}).items()))), fine_bits(900e6))
    assert low_first["overlap_fine_ratio"] < 0
    assert high_first["overlap_fine_ratio"] == pytest.approx(low_first["overlap_fine_ratio"])


def test_summary_flags_swapped_polarity_and_order():
    table = table_of({1: 500e6, 2: 800e6})
    table[2, 1, 0], table[2, 0, 0] = table[2, 0, 0], table[2, 1, 0]
    figures = dco.summary(table, fine_bits(800e6))
    assert figures["monotonic"] == 0
    assert figures["polarity_ok"] == 0
    rising_fine = dco.summary(table_of({1: 500e6, 2: 800e6}), fine_bits(800e6, step=1.001))
    assert rising_fine["polarity_ok"] == 0
    slower_header = dco.summary(table_of({1: 800e6, 3: 500e6}), fine_bits(800e6))
    assert slower_header["polarity_ok"] == 0


@pytest.mark.parametrize("line, fine", [("fb3", 15), ("fu0", 31), ("fu5", 111), ("fu6", 127)])
def test_summary_catches_one_reversed_fine_line(line, fine):
    points = fine_bits(800e6)
    without, with_line = dco.line_pairs(dco.POLARITY_FINE)[line]
    assert with_line == fine
    points[with_line] = points[without] * 1.0001
    if without:
        # a unary line above the first one can be reversed with every code still below fine 0
        assert all(value < points[0] for code, value in points.items() if code)
    assert dco.summary(table_of({1: 500e6, 2: 800e6}), points)["polarity_ok"] == 0


def test_line_pairs_cover_every_fine_line_alone():
    pairs = dco.line_pairs(dco.POLARITY_FINE)
    assert sorted(pairs) == sorted(tuning.FINE_PORTS)
    assert pairs["fb0"] == (0, 1) and pairs["fb2"] == (3, 7)
    assert [pairs[f"fu{line}"] for line in range(tuning.FINE_UNARY)] == [(16 * line + 15, 16 * line + 31) for line in range(7)]
    with pytest.raises(ValueError, match="fu4"):
        dco.line_pairs((0, 1, 2, 4, 8, 16, 32, 48, 64))


def test_summary_fails_on_a_missing_point():
    table = table_of({1: 500e6})
    del table[1, 7, tuning.FINE_TOP]
    with pytest.raises(KeyError):
        dco.summary(table, fine_bits(500e6))


def test_header_points_step_one_code_at_a_time():
    points = dco.header_points(dco.POLARITY_HEADER)
    assert points[:2] == [(dco.POLARITY_HEADER, 0, 0)] * 2
    changes = [sum(a != b for a, b in zip(first, second)) for first, second in zip(points[1:], points[2:])]
    assert max(changes) == 1
    assert [fine for _, _, fine in points[1:len(dco.POLARITY_FINE) + 1]] == list(dco.POLARITY_FINE)
    for hdr in tuning.HEADERS:
        points = dco.header_points(hdr)
        ends = [point for point in points[1:] if point[2] in (0, tuning.FINE_TOP)]
        assert sorted(ends) == sorted((hdr, c, fine) for c in range(tuning.COARSE_TOP + 1) for fine in (0, tuning.FINE_TOP))
        wide = [second for first, second in zip(points[1:], points[2:]) if abs(first[2] - second[2]) > 16]
        assert wide == [(hdr, tuning.COARSE_TOP, 0)]
    assert len(dco.header_points(1)) == 2 * (tuning.COARSE_TOP + 1) + 1
    assert dco.header_points(1)[0] == dco.header_points(1)[1] == (1, 0, tuning.FINE_TOP)


def test_windows_hold_five_cycles_of_their_slowest_band():
    assert dco.window(1) > dco.window(2) > dco.window(3) == dco.window(4) > dco.window(5) > dco.window(6) == dco.window(15)
    assert sorted(dco.WINDOWS) == list(tuning.HEADERS)
    time = np.linspace(0, dco.SETTLE + dco.window(15), 20001)
    wave = 0.6 + 0.5 * np.sin(2 * np.pi * 350e6 * time)
    f = tuning.window_frequency(time, wave, dco.SETTLE, dco.SETTLE + dco.window(15))
    assert f == pytest.approx(350e6, rel=2e-3)


class FakeRun:
    def __init__(self, name, log, live):
        self.name, self.log, self.live, self.polls = name, log, live, 0
        live.append(self)
        log.append(len(live))

    def poll(self):
        self.polls += 1
        if self.polls < 2:
            return None
        if self in self.live:
            self.live.remove(self)
        return 0


def test_run_pool_keeps_three_running_and_reports_a_failure(monkeypatch):
    log, live, finished = [], [], []

    def finish(process):
        finished.append(process.name)
        if process.name == "bad":
            raise sim.SimError("bad: ngspice exited with 1")

    monkeypatch.setattr(sim, "start", lambda name, text: FakeRun(name, log, live))
    monkeypatch.setattr(sim, "finish", finish)
    dco.run_pool([(f"deck{index}", "") for index in range(7)], poll=0)
    assert max(log) == 3 and sorted(finished) == [f"deck{index}" for index in range(7)]
    finished.clear()
    with pytest.raises(sim.SimError):
        dco.run_pool([("good", ""), ("bad", ""), ("late", "")], parallel=2, poll=0)
    assert sorted(finished) == ["bad", "good", "late"]


def test_time_step_bounds_follow_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    typical = [dco.fastest(hdr) for hdr in tuning.HEADERS]
    assert typical == sorted(typical) and typical[0] == pytest.approx(dco.HEADER_FASTEST[1])
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert dco.fastest(15) == pytest.approx(1.4 * typical[-1])
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert dco.fastest(1) == pytest.approx(0.9 * typical[0])


def test_unknown_corner_takes_no_other_corners_bound(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(sim.SimError):
        dco.fastest(3)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(sim.SimError):
        dco.fastest(3)


def test_code_windows_hold_three_cycles_at_the_header_bound():
    assert dco.CYCLES == 3
    assert dco.code_window(4, tuning.COARSE_TOP, tuning.FINE_TOP) == pytest.approx(3 / 260e6)
    assert dco.code_window(4, 0, 0) == pytest.approx(3 * (1 - 0.25 - 0.07) / 260e6)
    assert dco.code_window(4, 0, tuning.FINE_TOP) == pytest.approx(3 * 0.75 / 260e6)
    assert dco.code_window(1, 8, 0) > dco.code_window(15, 8, 0)
    # a bank that takes the least of any corner's period away still fits its windows at the bound
    for hdr in tuning.HEADERS:
        for _, c, fine in dco.header_points(hdr):
            share = 1 - 0.26 * (tuning.COARSE_TOP - c) / tuning.COARSE_TOP - 0.074 * (tuning.FINE_TOP - fine) / tuning.FINE_TOP
            assert dco.HEADER_SLOWEST[hdr] / share * dco.code_window(hdr, c, fine) >= dco.CYCLES * (1 - 1e-9)


def test_header_windows_keep_the_full_window_for_the_dropped_copy():
    for hdr in (1, dco.POLARITY_HEADER, 7):
        points = dco.header_points(hdr)
        lengths = dco.header_windows(points)
        assert len(lengths) == len(points)
        assert lengths[0] == dco.window(hdr)
        assert lengths[1:-1] == [dco.code_window(*point) for point in points[1:-1]]
        assert lengths[-1] == pytest.approx(dco.code_window(*points[-1]) + dco.TAIL)
        assert max(lengths[1:]) < dco.window(hdr)


def test_code_window_reads_a_ring_just_above_its_bound_at_any_phase():
    length = dco.code_window(7, 3, tuning.FINE_TOP)
    hertz = 1.02 * dco.CYCLES / length
    time = np.linspace(0, dco.SETTLE + length, 40001)
    for phase in np.linspace(0, 2 * np.pi, 9, endpoint=False):
        wave = 0.9 + 0.8 * np.sin(2 * np.pi * hertz * time + phase)
        read = tuning.window_frequency(time, wave, dco.SETTLE, dco.SETTLE + length, dco.CYCLES)
        assert read == pytest.approx(hertz, rel=2e-3)


def test_code_window_fails_a_ring_with_too_few_edges():
    length = dco.code_window(7, 3, tuning.FINE_TOP)
    time = np.linspace(0, dco.SETTLE + length, 40001)
    wave = 0.9 + 0.8 * np.sin(2 * np.pi * 0.6 * dco.CYCLES / length * time + 0.3)
    with pytest.raises(sim.SimError):
        tuning.window_frequency(time, wave, dco.SETTLE, dco.SETTLE + length, dco.CYCLES)


def corner_tt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_check_speed_fails_codes_too_fast_or_too_slow_in_any_order(monkeypatch):
    corner_tt(monkeypatch)
    codes = [(0, (3, 0, 0)), (1e-8, (3, 15, 127))]
    lengths = [dco.code_window(3, 0, 0), dco.code_window(3, 15, 127)]
    fits = [dco.CYCLES / length * 1.05 for length in lengths]
    dco.check_speed(3, codes, fits, lengths)
    for slow in range(2):
        measured = list(fits)
        measured[slow] = dco.CYCLES / lengths[slow] * 0.95
        with pytest.raises(sim.SimError):
            dco.check_speed(3, codes, measured, lengths)
    for fast in range(2):
        measured = list(fits)
        measured[fast] = dco.fastest(3) * 1.01
        with pytest.raises(sim.SimError):
            dco.check_speed(3, codes, measured, lengths)


def test_band_periods_are_cut_at_each_corners_own_temperature_and_supply(monkeypatch):
    corner_tt(monkeypatch)
    assert dco.band_period(4, tuning.COARSE_TOP, tuning.FINE_TOP) == pytest.approx(1 / 400e6)
    assert dco.band_period(4, 0, 0) == pytest.approx((1 - 0.285 - 0.08) / 400e6)
    assert dco.band_period(4, 0, tuning.FINE_TOP) == pytest.approx((1 - 0.285) / 400e6)
    for corner, vdd, temp in (("tt", "1.8", "125"), ("ss", "1.71", "-40"), ("ff", "1.71", "-40"), ("ss", "1.89", "125")):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
        for point in dco.header_points(2):
            assert dco.band_period(*point) == pytest.approx(dco.code_window(*point) / dco.CYCLES)


@pytest.mark.parametrize("corner, vdd, temp, slowest, fastest", [
    ("tt", "1.8", "25", 216.4e6, 1800.5e6), ("ss", "1.71", "125", 159.3e6, 1331.0e6), ("ff", "1.89", "-40", 322.9e6, 2549.2e6)])
def test_band_periods_hold_the_schematic_table_ends_with_margin(monkeypatch, corner, vdd, temp, slowest, fastest):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    # lowest and highest codes of the four-segment ring in development decks with the corner's trim code
    assert 1.05 < slowest * dco.band_period(1, tuning.COARSE_TOP, tuning.FINE_TOP) < 1.15
    assert 1.05 < fastest * dco.band_period(15, 0, 0) < 1.15
    for hdr in tuning.HEADERS:
        for point in dco.header_points(hdr):
            assert dco.band_period(*point) < dco.code_window(*point) / dco.CYCLES


def test_band_plan_settles_the_step_across_the_fine_range_longest(monkeypatch):
    corner_tt(monkeypatch)
    for hdr in tuning.HEADERS:
        points = dco.header_points(hdr)
        settles, lengths = dco.band_plan(points)
        assert len(settles) == len(lengths) == len(points)
        assert settles[0] == dco.SETTLE and lengths[0] == dco.window(hdr)
        assert lengths[-1] == pytest.approx(dco.BAND_CYCLES * dco.band_period(*points[-1]) + dco.TAIL)
        periods = [settle / dco.band_period(*point) for point, settle in zip(points[1:], settles[1:])]
        wide = points.index((hdr, tuning.COARSE_TOP, 0))
        assert periods[wide - 1] == pytest.approx(3.0)
        assert periods[:wide - 1] + periods[wide:] == pytest.approx([2.5] * (len(periods) - 1))


def test_band_step_bound_sits_between_the_table_and_the_header_bound(monkeypatch):
    corner_tt(monkeypatch)
    assert dco.band_fastest(1) == pytest.approx(400e6)
    for corner, share in (("tt", 1.0), ("ss", 0.8), ("ff", 1.6)):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        for hdr in tuning.HEADERS:
            assert dco.band_fastest(hdr) == pytest.approx(dco.BAND_TOP[hdr] * share)
            assert dco.band_fastest(hdr) < dco.fastest(hdr)
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(sim.SimError):
        dco.band_fastest(3)


@pytest.mark.parametrize("corner, top", [("tt", 1800.5e6), ("ss", 1331.0e6), ("ff", 2549.2e6)])
def test_band_step_gives_the_fastest_top_code_37_steps_a_period(monkeypatch, corner, top):
    corner_tt(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    # header 15's top code in development decks, the table's fastest
    steps = dco.BAND_STEPS * dco.band_fastest(15) / top
    assert 36.9 <= steps < 45


def test_check_band_fails_codes_too_fast_or_too_slow(monkeypatch):
    corner_tt(monkeypatch)
    codes = [(0, (3, 0, 0)), (1e-8, (3, 15, 127))]
    lengths = [2 * dco.band_period(3, 0, 0), 2 * dco.band_period(3, 15, 127)]
    fits = [2 / length * 1.05 for length in lengths]
    dco.check_band(3, codes, fits, lengths)
    for slow in range(2):
        measured = list(fits)
        measured[slow] = 2 / lengths[slow] * 0.95
        with pytest.raises(sim.SimError, match="too slow"):
            dco.check_band(3, codes, measured, lengths)
    measured = list(fits)
    measured[1] = dco.band_fastest(3) * 1.01
    with pytest.raises(sim.SimError, match="time step"):
        dco.check_band(3, codes, measured, lengths)
    # a run whose step was set for a faster ring takes codes up to its own bound
    dco.check_band(3, codes, measured, lengths, 1.3)
    measured[1] = dco.band_fastest(3) * 1.3 * 1.01
    with pytest.raises(sim.SimError, match="time step"):
        dco.check_band(3, codes, measured, lengths, 1.3)


def test_band_deck_reads_each_code_after_its_own_settling(tmp_path, monkeypatch):
    corner_tt(monkeypatch)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    points = [(7, 0, 0), (7, 0, 0), (7, 0, tuning.FINE_TOP), (7, 1, tuning.FINE_TOP)]
    settles, lengths = dco.band_plan(points)
    label, text, codes = dco.band_deck("dco_h7_0", points, settles, lengths)
    assert label == "dco_h7_0" and "\n.save v(osc)\n" in text and "\ncdiv clk_fb 0 4f\n" in text
    step = re.search(r"\n\.tran (\S+) ", text).group(1)
    assert float(step) == pytest.approx(1 / (33 * dco.band_fastest(7)), rel=1e-3)
    assert [start for start, _ in codes] == pytest.approx(np.cumsum([0] + [s + w for s, w in zip(settles, lengths)][:-1]))
    with pytest.raises(sim.SimError):
        dco.read_band(label, codes, settles, lengths)

    # each code runs at its own frequency, and through its settling at twice that
    hertz = [1600e6, 1620e6, 1450e6, 1400e6]
    time = np.arange(0, codes[-1][0] + settles[-1] + lengths[-1], 1e-12)
    phase, rate = np.zeros_like(time), np.zeros_like(time)
    for (start, _), settle, f in zip(codes, settles, hertz):
        rate[time >= start] = 2 * f
        rate[time >= start + settle] = f
    phase = 2 * np.pi * np.cumsum(rate) * 1e-12
    wave = 0.9 + 0.9 * np.sin(phase)
    np.savetxt(tmp_path / f"{label}.dat", np.column_stack([time, wave]))
    assert dco.read_band(label, codes, settles, lengths) == pytest.approx(hertz, rel=2e-3)


def test_finer_step_scales_the_step_and_the_largest_step_alone():
    deck = "* ring\nvsup vdd 0 1.8\n.tran 7.52e-12 3.06583e-07\n.end\n"
    assert ".tran 6.768e-12 3.06583e-07\n" in dco.finer_step(deck)
    assert dco.finer_step(".tran 25p 1e-06 0 25p") == ".tran 2.25e-11 1e-06 0 2.25e-11"
    assert dco.finer_step(".tran 10n 1u", share=0.5) == ".tran 5e-09 1u"


@pytest.mark.parametrize("deck", ["* no analysis\n.end\n", ".tran 1p 1n\n.tran 1p 2n\n", ".tran 1p\n", ".tran fast 1n\n"])
def test_finer_step_fails_on_a_missing_or_garbled_analysis(deck):
    with pytest.raises(sim.SimError):
        dco.finer_step(deck)


def test_run_pool_runs_a_time_step_failure_once_more_at_a_finer_step(monkeypatch):
    log, live, started, outcomes = [], [], [], {"ring": ["Timestep too small", None], "twice": ["Timestep too small"] * 2,
                                                  "other": ["ngspice exited with 1"]}

    def start(name, text):
        started.append((name, text))
        return FakeRun(name, log, live)

    def finish(process):
        problem = outcomes[process.name].pop(0)
        if problem:
            raise sim.SimError(f"{process.name}.log: {problem}")

    monkeypatch.setattr(sim, "start", start)
    monkeypatch.setattr(sim, "finish", finish)
    dco.run_pool([("ring", ".tran 10p 1n")], poll=0)
    assert started == [("ring", ".tran 10p 1n"), ("ring", ".tran 9e-12 1n")]
    with pytest.raises(sim.SimError, match="Timestep too small"):
        dco.run_pool([("twice", ".tran 10p 1n")], poll=0)
    started.clear()
    with pytest.raises(sim.SimError, match="exited"):
        dco.run_pool([("other", ".tran 10p 1n")], poll=0)
    assert started == [("other", ".tran 10p 1n")]
