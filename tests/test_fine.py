import numpy as np
import pytest

import fine
import tuning

PERIOD, UNIT = 1e-9, 1e-12


def frequency(units, unit=UNIT):
    return 1 / (PERIOD + units * unit)


def bank(weights=None, bend=0.0):
    """Measured points of a bank whose bits add the given units, on a ring whose period bends by bend per unit squared."""
    weights = weights or [2 ** bit for bit in range(tuning.FINE_BITS)]

    def units(code):
        linear = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        return linear + bend * linear ** 2

    f_bits = [frequency(units(2 ** bit)) for bit in range(tuning.FINE_BITS)]
    pairs = [(frequency(units(below)), frequency(units(above))) for below, above in fine.CARRIES]
    return frequency(0), f_bits, pairs, frequency(-40), frequency(40)


def test_ideal_bank_known_answer():
    figures = fine.summary(*bank())
    assert figures["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    top = frequency(tuning.FINE_TOP)
    assert figures["fine_step_pct"] == pytest.approx((frequency(0) - top) / tuning.FINE_TOP / frequency(0) * 100)
    assert figures["fine_step_pct"] == pytest.approx(0.0887, abs=1e-4)
    assert figures["fine_range_pct"] == pytest.approx(11.27, abs=0.01)
    assert figures["fine_polarity_ok"] == 1 and figures["fine_monotonic"] == 1
    # 40 units on a period of 1 ns, one line each way
    assert figures["coarse_step_pct"] == pytest.approx(40 / 1000 * 100, rel=1e-6)
    assert figures["coarse_step_min_pct"] == pytest.approx(40 / 1040 * 100, rel=1e-6)


def test_heavy_bit_shows_at_its_carries():
    figures = fine.summary(*bank([1, 2, 4, 8, 16, 32.5, 64]))
    lsb = 127.5 / 127
    # 31 to 32 gains 1.5 units and 63 to 64 only 0.5, which is the larger error
    assert figures["fine_dnl_lsb"] == pytest.approx(1 - 0.5 / lsb, rel=1e-3)
    assert figures["fine_monotonic"] == 1


def test_smooth_bend_of_the_ring_is_not_taken_for_a_carry_error():
    bent = fine.summary(*bank(bend=3e-4))
    assert bent["fine_dnl_lsb"] < 0.05
    # the same bend with a group 0.25 units heavy still shows that group
    heavy = fine.summary(*bank([1, 2, 4, 8, 16, 32.25, 64], bend=3e-4))
    assert heavy["fine_dnl_lsb"] > 0.2


def test_worst_carry_is_picked_in_both_orders():
    fifth = fine.summary(*bank([1, 2, 4, 8, 16, 32.3, 64]))["fine_dnl_lsb"]
    sixth = fine.summary(*bank([1, 2, 4, 8, 16, 32, 64.6]))["fine_dnl_lsb"]
    assert fifth == pytest.approx(0.3, abs=0.01) and sixth == pytest.approx(0.6, abs=0.01)
    # errors of opposite sign on the top two groups add at the 63 to 64 carry, whichever is heavy
    assert fine.summary(*bank([1, 2, 4, 8, 16, 32.3, 63.7]))["fine_dnl_lsb"] == pytest.approx(0.6, abs=0.02)
    assert fine.summary(*bank([1, 2, 4, 8, 16, 31.7, 64.3]))["fine_dnl_lsb"] == pytest.approx(0.6, abs=0.02)


def test_reversed_bits_fail_polarity_and_order():
    reversed_bank = fine.summary(*bank([-2 ** bit for bit in range(tuning.FINE_BITS)]))
    assert reversed_bank["fine_polarity_ok"] == 0 and reversed_bank["fine_monotonic"] == 0
    assert reversed_bank["fine_dnl_lsb"] == pytest.approx(2, rel=1e-6)
    light_msb = fine.summary(*bank([1, 2, 4, 8, 16, 32, 62]))
    assert light_msb["fine_polarity_ok"] == 1 and light_msb["fine_monotonic"] == 0


def test_missing_or_garbled_input_fails():
    f_zero, f_bits, pairs, below, above = bank()
    with pytest.raises(ValueError):
        fine.summary(f_zero, f_bits[:-1], pairs, below, above)
    with pytest.raises(ValueError):
        fine.summary(f_zero, f_bits, [], below, above)
    with pytest.raises(ValueError):
        fine.summary(-f_zero, f_bits, pairs, below, above)
    with pytest.raises(ValueError):
        fine.summary(f_zero, [f_zero] * tuning.FINE_BITS, [(f_zero, f_zero)] * 3, below, above)
    with pytest.raises(ValueError):
        fine.code_steps(np.zeros(5))


def test_groups_cover_bits_carries_and_coarse_neighbours():
    low, high, carries = fine.groups()
    assert low[0] == high[0] == (fine.HEADER, fine.COARSE, 0)
    assert [code for _, _, code in low[1:] + high[1:3]] == [2 ** bit for bit in range(tuning.FINE_BITS)]
    assert high[3:] == [(fine.HEADER, fine.COARSE - 1, 0), (fine.HEADER, fine.COARSE + 1, 0)]
    assert [code for _, _, code in carries] == [31, 32, 63, 64, 95, 96]
    for code in low + high + carries:
        tuning.ports(*code)


def test_runs_share_one_reference_and_drop_their_first_reading():
    runs = [[frequency(0)] + [frequency(2 ** bit) for bit in range(5)],
            [frequency(0), frequency(32), frequency(64), frequency(-40), frequency(40)],
            [frequency(code) for pair in fine.CARRIES for code in pair]]
    # the first reading of each run is still settling, so a wrong one must change nothing
    led = [[run[0] * 1.05] + run for run in runs]
    assert fine.from_runs(*led)["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    # a second run that starts 1 % fast carries the same weights once scaled
    shifted = [led[0], [f * 1.01 for f in led[1]], led[2]]
    assert fine.from_runs(*shifted)["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    swapped = [led[0], led[1], led[2][:1] + led[2][1:][::-1]]
    assert fine.from_runs(*swapped)["fine_monotonic"] == 0
    with pytest.raises(ValueError):
        fine.from_runs(*runs)
    assert [run[1:] for run in fine.runs()] == fine.groups()
