import pytest

import fine
import tuning

PERIOD, UNIT = 1e-9, 1e-12


def frequency(units, unit=UNIT):
    return 1 / (PERIOD + units * unit)


def ideal(weights=None, carries=None):
    weights = weights or [2 ** bit for bit in range(tuning.FINE_BITS)]
    f_bits = [frequency(weight) for weight in weights]
    pairs = carries or [(frequency(below), frequency(above)) for below, above in fine.CARRIES]
    return frequency(0), f_bits, pairs, frequency(-40), frequency(40)


def test_ideal_bank_known_answer():
    figures = fine.summary(*ideal())
    assert figures["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    top = frequency(tuning.FINE_TOP)
    assert figures["fine_step_pct"] == pytest.approx((frequency(0) - top) / tuning.FINE_TOP / frequency(0) * 100)
    assert figures["fine_step_pct"] == pytest.approx(0.0887, abs=1e-4)
    assert figures["fine_range_pct"] == pytest.approx(11.27, abs=0.01)
    assert figures["fine_polarity_ok"] == 1 and figures["fine_monotonic"] == 1
    # 40 units on a period of 1 ns, one line each way
    assert figures["coarse_step_pct"] == pytest.approx(40 / 1000 * 100, rel=1e-6)
    assert figures["coarse_step_min_pct"] == pytest.approx(40 / 1040 * 100, rel=1e-6)


def test_heavy_bit_shows_at_its_carry():
    weights = [1, 2, 4, 8, 16, 32.5, 64]
    figures = fine.summary(*ideal(weights))
    lsb = sum(weights) / tuning.FINE_TOP
    # 31 to 32 gains 1.5 units and 63 to 64 only 0.5, which is the larger error
    assert figures["fine_dnl_lsb"] == pytest.approx(1 - (64 - 63.5) / lsb, rel=1e-3)
    assert figures["fine_dnl_lsb"] > (32.5 - 31) / lsb - 1


def test_worse_of_weights_and_measured_carries_in_both_orders():
    carry_bad = [(frequency(31), frequency(31.5)), (frequency(63), frequency(64)), (frequency(95), frequency(96))]
    from_carry = fine.summary(*ideal(carries=carry_bad))
    assert from_carry["fine_dnl_lsb"] == pytest.approx(0.5, rel=1e-3)
    from_weights = fine.summary(*ideal(weights=[1, 2, 4, 8, 16, 32, 64.3]))
    assert from_weights["fine_dnl_lsb"] == pytest.approx(0.3 / (127.3 / 127) + (127.3 / 127 - 1), abs=0.01)
    both = fine.summary(*ideal(weights=[1, 2, 4, 8, 16, 32, 64.3], carries=carry_bad))
    assert both["fine_dnl_lsb"] == pytest.approx(max(from_carry["fine_dnl_lsb"], from_weights["fine_dnl_lsb"]), rel=0.02)
    assert both["fine_dnl_lsb"] > from_weights["fine_dnl_lsb"]


def test_reversed_bits_fail_polarity_and_order():
    backwards = [-2 ** bit for bit in range(tuning.FINE_BITS)]
    backwards_carries = [(frequency(-below), frequency(-above)) for below, above in fine.CARRIES]
    reversed_bank = fine.summary(*ideal(weights=backwards, carries=backwards_carries))
    assert reversed_bank["fine_polarity_ok"] == 0 and reversed_bank["fine_monotonic"] == 0
    assert reversed_bank["fine_dnl_lsb"] == pytest.approx(2, rel=1e-6)
    one_bit = fine.summary(*ideal(weights=[1, 2, 4, 8, 16, 32, -64]))
    assert one_bit["fine_polarity_ok"] == 0 and one_bit["fine_monotonic"] == 0
    light_msb = fine.summary(*ideal(weights=[1, 2, 4, 8, 16, 32, 60]))
    assert light_msb["fine_polarity_ok"] == 1 and light_msb["fine_monotonic"] == 0


def test_missing_or_garbled_input_fails():
    f_zero, f_bits, pairs, below, above = ideal()
    with pytest.raises(ValueError):
        fine.summary(f_zero, f_bits[:-1], pairs, below, above)
    with pytest.raises(ValueError):
        fine.summary(f_zero, f_bits, [], below, above)
    with pytest.raises(ValueError):
        fine.summary(-f_zero, f_bits, pairs, below, above)
    with pytest.raises(ValueError):
        fine.summary(f_zero, [f_zero] * tuning.FINE_BITS, pairs, below, above)


def test_points_cover_bits_carries_and_coarse_neighbours():
    codes = fine.points()
    assert codes[0] == (fine.HEADER, fine.COARSE, 0)
    assert {fine_code for _, c, fine_code in codes if c == fine.COARSE} == {0, 1, 2, 4, 8, 16, 32, 64, 31, 63, 95, 96}
    assert (fine.HEADER, fine.COARSE - 1, 0) in codes and (fine.HEADER, fine.COARSE + 1, 0) in codes
    for code in codes:
        tuning.ports(*code)
