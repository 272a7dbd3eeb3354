import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import dco
import fine
import sim
import tuning

PERIOD, UNIT = 1e-9, 1e-12
IDEAL = [1, 2, 4, 8] + [16] * 7


def frequency(units, unit=UNIT):
    return 1 / (PERIOD + units * unit)


def bank(weights=None, bend=0.0):
    """{fine code: Hz} at every measured code of a bank whose lines add the given units, on a ring whose period bends
    by bend per unit squared."""
    weights = weights or IDEAL

    def units(code):
        linear = float(np.dot(weights, fine.levels(code)))
        return linear + bend * linear ** 2

    return {code: frequency(units(code)) for code in fine.FINE_CODES}


def heavier(line, extra):
    return [units + (extra if index == line else 0) for index, units in enumerate(IDEAL)]


def test_codes_cover_groups_carries_and_the_thermometer():
    assert fine.FINE_CODES == (0, 1, 2, 4, 8, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 127)
    assert fine.CARRIES[0] == (15, 16) and fine.CARRIES[-1] == (111, 112) and len(fine.CARRIES) == 7
    run = fine.codes(3)
    assert run[0] == run[1] == (3, fine.COARSE, 0) and [code for _, _, code in run[1:]] == list(fine.FINE_CODES)
    assert fine.codes(4, neighbours=True)[-2:] == [(4, fine.COARSE - 1, 0), (4, fine.COARSE + 1, 0)]
    for point in fine.codes(4, neighbours=True):
        tuning.ports(*point)
    assert list(fine.levels(47)) == [1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0]


def test_ideal_bank_known_answer():
    figures = fine.summary(bank())
    assert figures["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    top = frequency(tuning.FINE_TOP)
    assert figures["fine_step_pct"] == pytest.approx((frequency(0) - top) / tuning.FINE_TOP / frequency(0) * 100)
    assert figures["fine_step_pct"] == pytest.approx(0.0887, abs=1e-4)
    assert figures["fine_range_pct"] == pytest.approx(11.27, abs=0.01)
    assert figures["fine_polarity_ok"] == 1 and figures["fine_monotonic"] == 1


def test_line_weights_are_read_from_fine_0_and_the_thermometer():
    periods = {code: 1 / hertz for code, hertz in bank(heavier(6, 0.5)).items()}
    weights = np.array(fine.line_periods(periods)) / UNIT
    assert weights == pytest.approx([1, 2, 4, 8, 16, 16, 16.5, 16, 16, 16, 16], rel=1e-6)


def test_heavy_unary_line_shows_at_its_carries():
    # fu2 half a unit heavy: the 47 to 48 carry gains it and the others do not
    figures = fine.summary(bank(heavier(6, 0.5)))
    lsb = 127.5 / 127
    assert figures["fine_dnl_lsb"] == pytest.approx(1.5 / lsb - 1, rel=1e-3)
    assert figures["fine_monotonic"] == 1


def test_heavy_binary_group_shows_at_every_carry():
    # fb3 a third of a unit heavy: the 7 to 8 step gains it and every 16k-1 to 16k carry loses it
    figures = fine.summary(bank(heavier(3, 1 / 3)))
    assert figures["fine_dnl_lsb"] == pytest.approx(1 / 3, abs=0.01)


def test_smooth_bend_of_the_ring_is_not_taken_for_a_carry_error():
    assert fine.summary(bank(bend=3e-4))["fine_dnl_lsb"] < 0.05
    # the same bend with a unary line 0.25 units heavy still shows that line
    assert fine.summary(bank(heavier(8, 0.25), bend=3e-4))["fine_dnl_lsb"] > 0.2


def test_worst_is_picked_in_both_orders():
    low = fine.summary(bank(heavier(4, 0.3)))["fine_dnl_lsb"]
    high = fine.summary(bank(heavier(10, 0.6)))["fine_dnl_lsb"]
    assert low == pytest.approx(0.3, abs=0.01) and high == pytest.approx(0.6, abs=0.01)
    cases = {(2, "cold"): {"fine_dnl_lsb": low}, (5, "cold"): {"fine_dnl_lsb": high}}
    assert fine.worst(cases) == (5, "cold", high)
    swapped = {(2, "cold"): {"fine_dnl_lsb": high}, (5, "cold"): {"fine_dnl_lsb": low}}
    assert fine.worst(swapped) == (2, "cold", high)


def test_reversed_lines_fail_polarity_and_order():
    reversed_bank = fine.summary(bank([-units for units in IDEAL]))
    assert reversed_bank["fine_polarity_ok"] == 0 and reversed_bank["fine_monotonic"] == 0
    assert reversed_bank["fine_dnl_lsb"] == pytest.approx(2, rel=1e-6)
    light_line = fine.summary(bank(heavier(5, -16.5)))
    assert light_line["fine_polarity_ok"] == 0 and light_line["fine_monotonic"] == 0


def test_missing_or_garbled_input_fails():
    measured = bank()
    with pytest.raises(ValueError):
        fine.summary({code: hertz for code, hertz in measured.items() if code != 47})
    with pytest.raises(ValueError):
        fine.summary(measured | {0: -measured[0]})
    with pytest.raises(ValueError):
        fine.summary({code: measured[0] for code in measured})
    with pytest.raises(ValueError):
        fine.code_steps(np.zeros(5))
    with pytest.raises(ValueError):
        fine.worst({})


def test_run_drops_its_first_reading_and_reads_the_coarse_neighbours():
    measured = bank()
    readings = [measured[0] * 1.05] + [measured[code] for code in fine.FINE_CODES]
    assert fine.from_run(readings)["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    with_neighbours = fine.from_run(readings + [frequency(-40), frequency(40)], neighbours=True)
    # 40 units on a period of 1 ns, one line each way
    assert with_neighbours["coarse_step_pct"] == pytest.approx(40 / 1000 * 100, rel=1e-6)
    assert with_neighbours["coarse_step_min_pct"] == pytest.approx(40 / 1040 * 100, rel=1e-6)
    # two carry readings swapped in the run
    swapped = readings[:7] + [readings[8], readings[7]] + readings[9:]
    assert fine.from_run(swapped)["fine_monotonic"] == 0
    with pytest.raises(ValueError):
        fine.from_run(readings[1:])
    with pytest.raises(ValueError):
        fine.from_run(readings, neighbours=True)


def test_an_unknown_part_fails():
    bench = Path(__file__).resolve().parent.parent / "bench" / "fine.py"
    result = subprocess.run([sys.executable, str(bench), "middle"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def corner(monkeypatch, tmp_path, name="tt"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text(".subckt larvet_ring\n.ends\n")
    for key, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path), ("CORNER", name), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))


def wave(time, hertz, phase=0.3):
    # a skewed swing, so that a straight line between samples misplaces its crossings
    angle = 2 * np.pi * hertz * time + phase
    return 0.9 + 0.8 * np.sin(angle) + 0.25 * np.sin(2 * angle)


def rising(hertz, phase, start, stop, level=0.9):
    exact = np.arange(start, stop, 1e-13)
    fine_wave = wave(exact, hertz, phase)
    return sim.crossings(exact, fine_wave, level)


def test_cubic_crossings_beat_the_straight_line():
    hertz, step = 1e9, 20e-12
    time = np.arange(0, 10e-9, step) + 3.7e-12
    value = wave(time, hertz)
    exact = rising(hertz, 0.3, 0, 10e-9)
    cubic, straight = dco.crossings(time, value, 0.9), sim.crossings(time, value, 0.9)
    assert cubic.size == straight.size == exact.size == 10
    # the exact answer is itself a straight line at 0.1 ps
    assert np.abs(cubic - exact).max() < 2e-16
    assert np.abs(straight - exact).max() > 20 * np.abs(cubic - exact).max()
    falling = dco.crossings(time, 1.8 - value, 0.9)
    assert np.abs(falling - exact).min() > 100e-12


def test_crossings_of_a_garbled_waveform_fail():
    time = np.arange(0, 5e-9, 20e-12)
    value = wave(time, 1e9)
    for bad_time, bad_value in ((time, np.where(time > 2e-9, np.nan, value)), (time[:-1], value), (time[::-1], value), (time[:3], value[:3])):
        with pytest.raises(sim.SimError):
            dco.crossings(bad_time, bad_value, 0.9)


def test_slots_size_each_code_in_periods_at_its_bound(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    points = fine.codes(3, neighbours=True)
    settles, windows = fine.slots(points, None)
    # the dropped copy reads five periods of header 3's slowest code, bounded at 275 MHz
    assert (settles[0], windows[0]) == (fine.SETTLE, pytest.approx(5 / 275e6))
    # header 3 is bounded at 275 MHz at coarse 15 and the top fine code, and tt runs 1.4 times faster in the band
    at_top = points.index((3, fine.COARSE, tuning.FINE_TOP))
    top = (1 - 0.25 * 7 / 15) / 275e6 / 1.4
    assert settles[at_top] == pytest.approx(fine.SETTLE_CYCLES * top)
    assert windows[at_top] == pytest.approx(fine.CYCLES * top)
    at_zero = points.index((3, fine.COARSE, 0), 1)
    assert windows[at_zero] == pytest.approx(fine.CYCLES * (top - 0.07 / 275e6 / 1.4))
    # the last code is the coarse line above at fine 0, and runs on for the tail
    assert points[-1] == (3, fine.COARSE + 1, 0)
    assert windows[-1] == pytest.approx(fine.CYCLES * (1 - 0.25 * 6 / 15 - 0.07) / 275e6 / 1.4 + dco.TAIL)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert fine.slots(points, None)[1][at_top] == pytest.approx(windows[at_top] * 1.4)
    # the ends are sized from their header's top code: header 9 runs at 794 MHz at coarse 8, fine 0, ss and 125 C
    ends = fine.codes(9)
    settles, windows = fine.slots(ends, "hot")
    assert windows[0] == pytest.approx(fine.FIRST_LEAST)
    assert windows[1] == pytest.approx(fine.CYCLES / (0.9 * 794e6))
    assert settles[-1] == pytest.approx(fine.SETTLE_CYCLES * 1.14 / (0.9 * 794e6))
    assert fine.slots(ends, "cold")[1][1] == pytest.approx(fine.CYCLES / (0.9 * 782e6))
    with pytest.raises(KeyError):
        fine.slots(ends, "warm")
    with pytest.raises(ValueError):
        fine.code_period(9, fine.COARSE + 1, 0, "hot")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(sim.SimError):
        fine.slots(ends, "cold")


def test_header_bounds_cover_every_header_in_order():
    for table in (fine.HEADER_FASTEST, fine.HEADER_SLOWEST):
        assert sorted(table) == list(tuning.HEADERS)
        values = [table[hdr] for hdr in tuning.HEADERS]
        assert all(higher >= lower for lower, higher in zip(values, values[1:]))
    # headers 4, 8 and 12 carry the current of 3, 7 and 11
    for low, high in ((3, 4), (7, 8), (11, 12)):
        assert fine.HEADER_FASTEST[low] == fine.HEADER_FASTEST[high]
        assert fine.HEADER_SLOWEST[low] == fine.HEADER_SLOWEST[high]
    for tops in fine.ENDS_TOP.values():
        assert len(tops) == len(tuning.HEADERS)
        for hdr, top in zip(tuning.HEADERS, tops):
            # a code at the top of the fine range, coarse 8, lies inside its header's slowest bound at every corner
            assert top * 1e6 / (1 + fine.ENDS_RANGE) > fine.HEADER_SLOWEST[hdr]
    # header 1 reads its first copy over five periods at 130 MHz, and the upper headers over the least window
    assert fine.window(1) == pytest.approx(5 / 130e6)
    assert fine.window(15) == fine.FIRST_LEAST


def test_a_code_slower_than_its_bound_fails_but_the_dropped_copy_may_be(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ff")
    points = fine.codes(4)
    bounds = [1 / fine.code_period(*point, "hot") for point in points]
    fine.check_periods(points, [0.5 * bounds[0]] + [1.01 * bound for bound in bounds[1:]], "hot")
    slow = [1.01 * bound for bound in bounds]
    slow[7] = 0.99 * bounds[7]
    with pytest.raises(sim.SimError):
        fine.check_periods(points, slow, "hot")
    with pytest.raises(sim.SimError):
        fine.check_periods(points, [0.99 * bound for bound in bounds], "hot")


def test_deck_steps_codes_at_their_own_slots(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ss")
    points = fine.codes(2)
    settles, windows = fine.slots(points, "cold")
    name, text, schedule = fine.sweep_deck("fine_h2_cold", points, settles, windows, fine.fastest(2, "cold"))
    assert name == "fine_h2_cold" and [code for _, code in schedule] == points
    assert schedule[1][0] == pytest.approx(fine.SETTLE + fine.window(2))
    assert schedule[2][0] - schedule[1][0] == pytest.approx(settles[1] + windows[1])
    stop = schedule[-1][0] + settles[-1] + windows[-1]
    assert f".tran {1.5 / (0.9 * 0.63e9 * tuning.STEPS_PER_CYCLE):.3g} {stop:.6g}" in text
    assert f"wrdata {tmp_path / name}.dat v(osc)" in text and "xdiv" not in text


def test_run_is_read_code_by_code_and_a_short_window_fails(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path)
    rates = [1.0e9, 0.9e9, 1.1e9]
    schedule = [(0.0, (4, 8, 0)), (20e-9, (4, 8, 1)), (40e-9, (4, 8, 2))]
    time = np.arange(0, 60e-9, 12e-12)
    value = np.concatenate([wave(time[(time >= start) & (time < start + 20e-9)] - start, hertz) for (start, _), hertz in zip(schedule, rates)])
    np.savetxt(tmp_path / "run.dat", np.column_stack([time, value]))
    measured = fine.read_run("run", schedule, [4e-9] * 3, [12e-9] * 3)
    assert measured == pytest.approx(rates, rel=1e-6)
    with pytest.raises(sim.SimError):
        fine.read_run("run", schedule, [4e-9] * 3, [12e-9, 1.5e-9, 12e-9])
    with pytest.raises(ValueError):
        fine.read_run("run", schedule, [4e-9] * 2, [12e-9] * 3)
    with pytest.raises(sim.SimError):
        fine.read_run("missing", schedule, [4e-9] * 3, [12e-9] * 3)


def test_time_step_bound_follows_the_fastest_code_of_each_run(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ss")
    # header 2 at ss takes the header's bound over the share, header 15 at ff its own top code
    assert fine.fastest(2, "cold") == pytest.approx(0.9 * 0.63e9 / 1.5)
    assert fine.fastest(2, "hot") == pytest.approx(0.9 * 0.63e9 / 1.5)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert fine.fastest(15, "cold") == pytest.approx(2164e6 * 1.12)
    assert fine.fastest(3, None) == pytest.approx(1.4 * 0.94e9)
    for key, tops in fine.ENDS_TOP.items():
        monkeypatch.setenv("SIGNOFF_CORNER", key[0])
        for hdr, top in zip(tuning.HEADERS, tops):
            label = "cold" if key[1] < 0 else "hot"
            assert top * 1e6 * fine.TOP_MARGIN <= fine.fastest(hdr, label) <= fine.header_fastest(hdr)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(sim.SimError):
        fine.fastest(3, "cold")
    assert fine.fastest(3, None) == pytest.approx(0.94e9)


def test_ends_runs_at_ff_step_finer_than_their_bound(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ff")
    # header 6 at 125 C: 1125 MHz times 1.12 sets the bound, and the step is taken at 0.9 of its period
    assert fine.step_bound(6, "hot") == pytest.approx(1125e6 * 1.12 / 0.9)
    assert fine.step_bound(3, None) == pytest.approx(fine.fastest(3, None))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert fine.step_bound(6, "hot") == pytest.approx(fine.fastest(6, "hot"))


def test_a_span_just_inside_the_margin_is_run_and_just_outside_is_left_out():
    # 400 to 800 MHz widened by 1.25 reaches from 320 to 1000 MHz
    assert fine.judge((999e6, 1600e6)) == "inside"
    assert fine.judge((1001e6, 1600e6)) == "above"
    assert fine.judge((200e6, 321e6)) == "inside"
    assert fine.judge((200e6, 319e6)) == "below"
    assert fine.judge((300e6, 1200e6)) == "inside"
    # a margin of 1 judges against the mode range itself
    assert fine.judge((801e6, 1600e6), margin=1) == "above"
    assert fine.judge((801e6, 1600e6)) == "inside"


def test_a_span_is_judged_in_either_order():
    for span in ((1102e6, 1792e6), (343e6, 597e6), (134e6, 237e6)):
        assert fine.judge(span) == fine.judge(span[::-1])
    assert fine.judge((1792e6, 1102e6)) == "above" and fine.judge((237e6, 134e6)) == "below"


def test_a_garbled_span_fails():
    for span in ((), (1e9,), (1e9, 1.2e9, 1.4e9), (1e9, 1e9), (-1e9, 1.2e9), (0, 1e9), (np.nan, 1e9),
                 (np.inf, 1e9), ("1e9", 1.2e9), (True, 1e9), None):
        with pytest.raises((ValueError, TypeError)):
            fine.judge(span)
    for margin in (0.8, np.nan, "1.25", None):
        with pytest.raises(ValueError):
            fine.judge((1e9, 1.2e9), margin=margin)


def test_only_headers_whose_table_top_may_lie_outside_the_range_are_probed(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ff")
    # 1313 MHz at header 7 and 125 C times 0.84 is above 1000 MHz, 1149 MHz at header 6 and -40 C is not
    assert [hdr for hdr in tuning.HEADERS if fine.probed(hdr, "cold")] == list(range(7, 16))
    assert [hdr for hdr in tuning.HEADERS if fine.probed(hdr, "hot")] == list(range(7, 16))
    assert {fine.probed(hdr, "hot") for hdr in range(7, 16)} == {"above"}
    assert fine.probed(6, "hot") is None
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    # 270 MHz at header 2 and 125 C times 1.16 is below 320 MHz, 385 MHz at header 3 is not
    assert {hdr: fine.probed(hdr, "hot") for hdr in (1, 2, 3)} == {1: "below", 2: "below", 3: None}
    assert not any(fine.probed(hdr, label) for hdr in range(3, 16) for label in fine.TEMPERATURES)


def test_probe_windows_suit_the_side_that_they_judge(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ss")
    # above: three periods at 1000 MHz; below: three periods of each code at header 1's slowest bound
    settles, windows = fine.probe_slots(7, "above")
    assert settles == pytest.approx([fine.SETTLE, 3e-9]) and windows == pytest.approx([3e-9, 3e-9 + dco.TAIL])
    settles, windows = fine.probe_slots(1, "below")
    assert windows[0] == pytest.approx(3 / 130e6)
    assert settles[1] == pytest.approx(3 * 0.68 / 130e6)
    assert windows[1] == pytest.approx(3 * 0.68 / 130e6 + dco.TAIL)
    for side in (None, "inside"):
        with pytest.raises(ValueError):
            fine.probe_slots(1, side)


def test_only_a_span_outside_the_range_leaves_its_header_out():
    spans = {(7, "cold"): (1090e6, 1649e6), (6, "cold"): (917e6, 1405e6), (5, "cold"): None,
             (1, "hot"): (159e6, 259e6), (2, "hot"): (340e6, 210e6), (15, "hot"): (2316e6, 1649e6)}
    kept, lines = fine.choose(spans)
    cold = [hdr for hdr, label in kept if label == "cold"]
    hot = [hdr for hdr, label in kept if label == "hot"]
    assert cold == [hdr for hdr in tuning.HEADERS if hdr != 7]
    assert hot == [hdr for hdr in tuning.HEADERS if hdr not in (1, 15)]
    assert len(lines) == 2
    assert "7 (1090 to 1649 MHz) are left out, their span above 1000 MHz" in lines[0]
    assert "6 (917 to 1405 MHz) probed within" in lines[0] and "5 too slow" in lines[0]
    assert "1, 2, 3, 4, 8, 9" in lines[0] and "not probed" in lines[0]
    assert "15 (1649 to 2316 MHz) are left out, their span above" in lines[1]
    assert "headers 1 (159 to 259 MHz) are left out, their span below 320 MHz" in lines[1]
    assert "2 (210 to 340 MHz) probed within" in lines[1]
    everything, lines = fine.choose({})
    assert len(everything) == 30 and not any("left out" in line for line in lines)
    nothing, lines = fine.choose({(hdr, label): (2e9, 3e9) for hdr in tuning.HEADERS for label in fine.TEMPERATURES})
    assert nothing == [] and all("headers none run" in line for line in lines)
    with pytest.raises(ValueError):
        fine.choose({(4, "cold"): (1e9, 1e9)})


def test_a_probe_reads_both_ends_and_a_slow_code_cannot_be_judged(monkeypatch, tmp_path):
    corner(monkeypatch, tmp_path, "ff")
    schedule = [(0.0, (4, 15, 127)), (20e-9, (4, 0, 0))]
    time = np.arange(4000) * 10e-12
    rates = [1.1e9, 1.8e9]
    value = np.concatenate([wave(time[(time >= start) & (time < start + 20e-9)] - start, hertz)
                            for (start, _), hertz in zip(schedule, rates)])
    np.savetxt(tmp_path / "span.dat", np.column_stack([time, value]))
    settles, windows = [8e-9, 3e-9], [3e-9, 4e-9]
    assert fine.read_span("span", schedule, settles, windows) == pytest.approx(rates, rel=1e-4)
    assert fine.read_span("span", schedule, settles, [1.5e-9, 4e-9]) is None
    np.savetxt(tmp_path / "flat.dat", np.column_stack([time, np.full(time.size, 0.9)]))
    with pytest.raises(sim.SimError):
        fine.read_span("flat", schedule, settles, windows)
    with pytest.raises(sim.SimError):
        fine.read_span("missing", schedule, settles, windows)
