import numpy as np
import pytest

import phase
import sim

PERIOD = 20e-9


def pulses(time, edges, high=0.5):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + high * PERIOD)] = 1.8
    return wave


def clocks(offsets):
    """REF edges every 20 ns and a DIV edge at each REF edge plus its offset, of unequal duty so that a
    swapped edge shows."""
    time = np.arange(0, (len(offsets) + 2) * PERIOD, 1e-12)
    edges = (np.arange(len(offsets)) + 1) * PERIOD
    return time, pulses(time, edges + np.asarray(offsets), 0.3), pulses(time, edges, 0.5)


def test_constant_lag_reads_its_value_and_sign():
    time, div, ref = clocks([50e-12] * 30)
    _, errors = phase.phase_errors(time, div, ref, 0.9, PERIOD)
    assert errors == pytest.approx(50e-12, abs=1.5e-12)
    time, div, ref = clocks([-50e-12] * 30)
    _, errors = phase.phase_errors(time, div, ref, 0.9, PERIOD)
    assert errors == pytest.approx(-50e-12, abs=1.5e-12)


def test_changing_error_reads_each_cycle_in_order():
    offsets = [120e-12, -80e-12, 40e-12] * 8
    time, div, ref = clocks(offsets)
    edges, errors = phase.phase_errors(time, div, ref, 0.9, PERIOD)
    assert errors == pytest.approx(offsets, abs=1.5e-12)
    assert edges == pytest.approx((np.arange(len(offsets)) + 1) * PERIOD, abs=1.5e-12)


def test_swapped_clocks_read_the_opposite_sign():
    time, div, ref = clocks([50e-12] * 30)
    _, errors = phase.phase_errors(time, ref, div, 0.9, PERIOD)
    assert errors == pytest.approx(-50e-12, abs=1.5e-12)


def test_start_time_drops_earlier_cycles():
    time, div, ref = clocks([300e-12] * 5 + [20e-12] * 25)
    edges, errors = phase.phase_errors(time, div, ref, 0.9, PERIOD, after=5.5 * PERIOD)
    assert edges[0] == pytest.approx(6 * PERIOD, abs=1.5e-12)
    assert errors == pytest.approx(20e-12, abs=1.5e-12)


def test_static_error_is_mean_of_magnitude():
    figures = phase.lock_figures([-50e-12] * 25, True)
    assert figures["static_phase_error_ps"] == pytest.approx(50)
    figures = phase.lock_figures([100e-12, -100e-12] * 12, True)
    assert figures["static_phase_error_ps"] == pytest.approx(100)
    assert figures["error_pp_ps"] == pytest.approx(200)
    assert figures["locked"] == 1


def test_lock_needs_flag_and_window_in_both_orders():
    inside, outside = [10e-12] * 19, [250e-12]
    assert phase.lock_figures(inside + outside, True)["locked"] == 0
    assert phase.lock_figures(outside + inside * 2, True)["locked"] == 1
    assert phase.lock_figures(inside * 2, False)["locked"] == 0


def test_skipped_divider_edge_fails():
    time, div, ref = clocks([0.0] * 10)
    div[(time > 4.9 * PERIOD) & (time < 5.6 * PERIOD)] = 0.0
    with pytest.raises(sim.SimError):
        phase.phase_errors(time, div, ref, 0.9, PERIOD)


def test_short_or_garbled_record_fails():
    with pytest.raises(sim.SimError):
        phase.lock_figures([0.0] * 5, True)
    with pytest.raises(sim.SimError):
        phase.lock_figures([0.0] * 19 + [float("nan")], True)
    with pytest.raises(sim.SimError):
        phase.phase_errors(np.arange(10.0), np.zeros(10), np.ones(10), 0.9, PERIOD)


def test_settling_cycle():
    assert phase.settling_cycle([1e-9, 500e-12, 100e-12, 50e-12]) == 2
    assert phase.settling_cycle([0.0, 300e-12]) is None


LSB = 30e-12


def test_settled_compares_two_successive_means():
    assert phase.settled([5e-12] * 64, LSB)
    creeping = [-20e-12] * 32 + [-10e-12] * 32
    assert not phase.settled(creeping, LSB)
    assert not phase.settled(creeping[::-1], LSB)
    # 0.15 LSB apart passes, 0.3 LSB fails, in either order
    near, far = [0.0] * 32 + [0.15 * LSB] * 32, [0.0] * 32 + [0.3 * LSB] * 32
    assert phase.settled(near, LSB) and phase.settled(near[::-1], LSB)
    assert not phase.settled(far, LSB) and not phase.settled(far[::-1], LSB)


def test_settled_reads_only_the_last_64():
    assert phase.settled([1e-9] * 40 + [0.0] * 64, LSB)
    assert not phase.settled([0.0] * 64 + [1e-9] * 10, LSB)


def test_settled_refuses_short_or_garbled_input():
    with pytest.raises(sim.SimError):
        phase.settled([0.0] * 63, LSB)
    with pytest.raises(sim.SimError):
        phase.settled([0.0] * 63 + [float("nan")], LSB)
    with pytest.raises(sim.SimError):
        phase.settled([0.0] * 64, 0.0)
