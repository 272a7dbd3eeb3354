import re

import numpy as np
import pytest

import div
import sim

VDD = 1.8


def divided(frequency, ratio, high, release, cycles, delay=100e-12, current=-1e-4, reset_high=False, period_of=None):
    """A clock and a div that rises `delay` after the ratio-th clock edge that follows release."""
    period = 1.0 / frequency
    time = np.arange(0, cycles * period, period / 100)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    rst = np.where(time < release, VDD, 0.0)
    edges = np.arange(1, cycles) * period
    first = edges[edges > release][ratio - 1] + delay
    step = period_of or ratio
    phase = (time - first) / period % step
    value = np.where((time >= first) & (phase < high), VDD, 0.0)
    if reset_high:
        value = np.where(time < release, VDD, value)
    supply = np.full_like(time, current)
    return {"time": time, "clk": clock, "div": value, "rst": rst, "supply": supply}, first - release


def test_release_known_answer():
    frequency = 800e6
    table, latency = divided(frequency, 16, 8, 12.4 / frequency, 70)
    result = div.judge_release(table, VDD, 16, frequency)
    assert result["held"] and result["counts"]
    assert result["latency"] == pytest.approx(latency * frequency, abs=0.02)
    assert 15 < result["latency"] <= 16
    assert result["duty"] == pytest.approx(50, abs=0.3)
    assert result["power"] == pytest.approx(VDD * 1e-4, rel=1e-3)


def test_odd_duty_and_its_inverse():
    frequency = 800e6
    table, _ = divided(frequency, 9, 5, 12.4 / frequency, 50)
    assert div.judge_release(table, VDD, 9, frequency)["duty"] == pytest.approx(100 * 5 / 9, abs=0.3)
    table, _ = divided(frequency, 9, 4, 12.4 / frequency, 50)
    assert div.judge_release(table, VDD, 9, frequency)["duty"] == pytest.approx(100 * 4 / 9, abs=0.3)


def test_wrong_count_and_reset_leak_fail():
    frequency = 800e6
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70, period_of=15)
    assert not div.judge_release(table, VDD, 16, frequency)["counts"]
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70, period_of=17)
    assert not div.judge_release(table, VDD, 16, frequency)["counts"]
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70, reset_high=True)
    assert not div.judge_release(table, VDD, 16, frequency)["held"]


def test_silent_divider_has_no_latency():
    frequency = 800e6
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70)
    table["div"] = np.zeros_like(table["time"])
    result = div.judge_release(table, VDD, 16, frequency)
    assert result["latency"] is None and not result["counts"] and result["power"] is None


def test_sweep_judges_each_segment():
    frequency = 2e9
    table, _ = divided(frequency, 10, 5, 12.4 / frequency, 80)
    period = 1 / frequency
    spans = [(0, 40 * period, frequency), (40 * period, 80 * period, frequency)]
    assert div.judge_sweep(table, VDD, 10, spans) == [True, True]
    late = table["time"] > 45 * period
    table["div"] = np.where(late, 0.0, table["div"])
    assert div.judge_sweep(table, VDD, 10, spans) == [True, False]


def test_periods_count_clock_edges():
    clock = np.arange(100) * 1.0
    assert div.periods(clock, np.array([3.5, 12.5, 21.5, 30.5]), 0, 100) == [9, 9, 9]
    assert div.periods(clock, np.array([3.5, 12.5, 21.5, 30.5]), 10, 100) == [9, 9]
    assert not div.counts_right(clock, np.array([3.5, 12.5]), 0, 100, 9, least=2)


def test_highest_passing_in_any_order():
    assert div.highest_passing({800: True, 2000: True, 2500: False, 3000: True}) == 2000
    assert div.highest_passing({3000: True, 2500: False, 2000: True, 800: True}) == 2000
    assert div.highest_passing({2500: True, 800: False}) == 0
    assert div.highest_passing({800: True, 2000: True}) == 2000


def test_power_sign_and_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -2e-4, -1e-4)
    assert div.average_power(time, current, 1.8, 0, 5e-9) == pytest.approx(3.6e-4, rel=0.01)
    assert div.average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(2.7e-4, rel=0.01)
    with pytest.raises(sim.SimError):
        div.average_power(time, current, 1.8, 5e-9, 20e-9)


def test_clock_segments():
    points, spans = div.clock_pwl([(1e9, 3), (2e9, 4)], VDD)
    assert spans[0][:2] == pytest.approx((0, 3e-9))
    assert spans[1][:2] == pytest.approx((3e-9, 5e-9))
    assert points[-1][0] == pytest.approx(5e-9)
    with pytest.raises(sim.SimError):
        div.clock_pwl([(6e9, 3)], VDD)


def test_code_bits():
    assert div.code_bits(16) == [0, 0, 0, 0, 1]
    assert div.code_bits(9) == [1, 0, 0, 1, 0]


def test_garbled_or_missing_runs_fail(tmp_path):
    frequency = 800e6
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70)
    table["rst"] = np.full_like(table["time"], VDD)
    with pytest.raises(sim.SimError):
        div.judge_release(table, VDD, 16, frequency)
    table, _ = divided(frequency, 16, 8, 12.4 / frequency, 70)
    table["clk"][50] = np.nan
    with pytest.raises(sim.SimError):
        div.judge_release(table, VDD, 16, frequency)
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "div_release_16.txt", div.COLUMNS)


def test_sweep_steps_at_half_the_release_rate():
    segments = [(2e9, 10), (3e9, 10)]
    sweep = div.body(9, segments, 1e-9, 1.8, "x.txt", div.SWEEP_STEPS)
    release = div.body(9, [(800e6, 10)], 1e-9, 1.8, "x.txt")
    assert float(re.search(r"(?m)^\.tran (\S+) ", sweep)[1]) == pytest.approx(1 / (25 * 3e9), rel=1e-3)
    assert float(re.search(r"(?m)^\.tran (\S+) ", release)[1]) == pytest.approx(1 / (50 * 800e6), rel=1e-3)
