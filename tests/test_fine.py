import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import fine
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
