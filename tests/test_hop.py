import numpy as np
import pytest

import hop
import sim


def square(edges, vdd=1.8, steps=40):
    """A clock with rising edges at the given times and a 30% duty cycle."""
    time, value = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, end, steps, endpoint=False)
        time += list(grid)
        value += list(np.where(grid - start < 0.3 * (end - start), vdd, 0.0))
    return np.array(time), np.array(value)


def test_fine_across_keeps_the_period():
    lower, upper = (1.00e9, 0.90e9), (0.95e9, 0.86e9)
    code = hop.fine_across(lower, 100, upper)
    period = 1 / 1.00e9 + 100 * (1 / 0.90e9 - 1 / 1.00e9) / 127
    there = 1 / 0.95e9 + code * (1 / 0.86e9 - 1 / 0.95e9) / 127
    assert abs(there - period) < 0.5 * (1 / 0.86e9 - 1 / 0.95e9) / 127
    assert code < 100


def test_fine_across_both_ways_and_out_of_range():
    lower, upper = (1.00e9, 0.90e9), (0.95e9, 0.86e9)
    assert hop.fine_across(upper, 10, lower) > 10
    with pytest.raises(sim.SimError):
        hop.fine_across(lower, 2, upper)
    with pytest.raises(ValueError):
        hop.fine_across((0.9e9, 1.0e9), 10, upper)
    with pytest.raises(ValueError):
        hop.fine_across(lower, 128, upper)


@pytest.mark.parametrize("short", [0.95, 0.90])
def test_hop_ratio_reads_the_shortest_period(short):
    period = 1.25e-9
    edges = list(np.arange(40) * period)
    hop_time = edges[20] + 0.1e-9
    edges = edges[:23] + [edges[22] + short * period + k * period for k in range(17)]
    time, value = square(edges)
    ratio, frequency = hop.hop_ratio(time, value, 0.9, hop_time, 15e-9, window=12e-9)
    assert ratio == pytest.approx(short, abs=2e-3)
    assert frequency == pytest.approx(1 / period, rel=1e-3)


def test_hop_ratio_fails_when_the_output_stops():
    period = 1.25e-9
    edges = list(np.arange(24) * period)
    time, value = square(edges)
    with pytest.raises(sim.SimError):
        hop.hop_ratio(time, value, 0.9, edges[20], 15e-9)
    with pytest.raises(sim.SimError):
        hop.hop_ratio(time, value, 0.9, edges[2], 15e-9)


def test_schedule_reads_a_settled_window_before_each_hop():
    codes, (first, third), stop = hop.schedule(93, 34)
    assert [code for _, code in codes] == [(7, 7, 123), (7, 8, 93), (7, 8, 4), (7, 7, 34)]
    times = [start for start, _ in codes]
    assert times[1] == first == pytest.approx(42e-9)
    assert times[2] == pytest.approx(62e-9) and times[3] == third == pytest.approx(104e-9)
    assert stop - third == pytest.approx(hop.HOLD) and hop.HOLD < hop.FINE_AFTER
