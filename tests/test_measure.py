import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure

REF = 20e-9


@pytest.mark.parametrize("alpha, beta, latency, bandwidth, peaking", [
    (0.14, 0.14 ** 2 / 8, 2, 2.10e6, 0.90),
    (0.165, 0.165 ** 2 / 8, 1, 2.06e6, 0.82),
    (0.25, 1 / 64, 1, 4.3e6, 1.74),
])
def test_response_known_answers(alpha, beta, latency, bandwidth, peaking):
    found_bandwidth, found_peaking = measure.response(alpha, beta, latency)
    assert found_bandwidth == pytest.approx(bandwidth, rel=0.01)
    assert found_peaking == pytest.approx(peaking, abs=0.01)


def test_response_moves_with_gain_and_latency():
    base = measure.response(0.14, 0.14 ** 2 / 8, 2)
    assert measure.response(0.28, 0.28 ** 2 / 8, 2)[0] > 1.5 * base[0]
    assert measure.response(0.14, 0.14 ** 2 / 8, 3)[1] > base[1]
    assert measure.response(0.14, 0.14 ** 2 / 8, 1)[1] < base[1]


def test_unstable_loop_and_bad_gains_fail():
    assert not measure.stable(1.5, 0.3, 2)
    with pytest.raises(ValueError):
        measure.response(1.5, 0.3, 2)
    for alpha, beta, latency in ((0.0, 0.01, 1), (0.1, float("nan"), 1), (0.1, 0.01, 1.5), (0.1, 0.01, -1)):
        with pytest.raises(ValueError):
            measure.response(alpha, beta, latency)


def test_jitter_of_triangular_limit_cycle():
    amplitude = 30e-12
    for period in (8, 64):
        phase = (np.arange(1 << 16) % period) / period
        wave = amplitude * (4 * np.abs(phase - 0.5) - 1)
        # sampled eight times a period the triangle's rms is sqrt(3/8) of its amplitude, not 1/sqrt(3)
        expected = amplitude * (np.sqrt(3 / 8) if period == 8 else 1 / np.sqrt(3))
        assert measure.integrated_jitter(wave) == pytest.approx(expected, rel=0.01)


def test_jitter_leaves_out_wander_below_the_band():
    cycles = np.arange(1 << 16)
    slow = 1e-9 * np.sin(2 * np.pi * 2e3 * cycles * REF)
    fast = 10e-12 * np.sin(2 * np.pi * 1e6 * cycles * REF)
    assert measure.integrated_jitter(slow + fast) == pytest.approx(10e-12 / np.sqrt(2), rel=0.05)


def sampled_loop(lsb, gain, noise, cycles=1 << 15, alpha=0.165, latency=1, seed=1):
    """A locked loop whose TDC and fine code both round, with white phase noise each cycle."""
    random = np.random.default_rng(seed)
    kp, ki = alpha * lsb / gain, alpha ** 2 / 8 * lsb / gain
    offset = 0.37 * gain
    tau, integral, fines, errors = 0.0, 0.0, [0] * (latency + 1), []
    for _ in range(cycles):
        errors.append(tau)
        e = int(np.clip(np.floor(tau / lsb + 0.5), -8, 8))
        integral += ki * e
        fines.append(round(integral + kp * e))
        tau += offset - gain * fines[-1 - latency] + noise * random.standard_normal()
    return np.array(errors[2000:])


def test_jitter_of_rounding_loop_with_coarse_lsb():
    assert measure.integrated_jitter(sampled_loop(70e-12, 20e-12, 2e-12)) > 25e-12


def test_jitter_refuses_short_or_garbled_series():
    with pytest.raises(ValueError):
        measure.integrated_jitter(np.zeros(1000))
    with pytest.raises(ValueError):
        measure.integrated_jitter(np.full(20000, np.nan))
    with pytest.raises(ValueError):
        measure.integrated_jitter(np.zeros((2, 10000)))


def test_relock_time_of_decay():
    cycles = np.arange(400)
    errors = 2e-9 * np.exp(-cycles / 20) + 50e-12
    # within 200 ps of 50 ps once 2 ns e^(-k/20) < 200 ps, at k > 20 ln 10 = 46.05
    assert measure.relock_time(errors) == pytest.approx(47 * REF)
    assert measure.relock_time(-errors) == pytest.approx(47 * REF)


def test_relock_time_counts_the_last_excursion():
    errors = np.zeros(300)
    errors[10] = 1e-9
    errors[120] = -300e-12
    assert measure.relock_time(errors) == pytest.approx(121 * REF)
    unsettled = np.zeros(300)
    unsettled[-5] = 1e-9
    assert measure.relock_time(unsettled) == float("inf")
    with pytest.raises(ValueError):
        measure.relock_time(np.zeros(20))
    with pytest.raises(ValueError):
        measure.relock_time(np.array([0.0] * 100 + [np.nan]))


def test_picks_worst_in_both_orders():
    assert measure.least({0: 1.4, 8: 0.9}) == (8, 0.9)
    assert measure.least({8: 0.9, 0: 1.4}) == (8, 0.9)
    assert measure.largest({(0, 8): 0.1, (8, 0): -0.3, (3, 4): 0.2}) == ((3, 4), 0.2)
    assert measure.largest({(3, 4): 0.2, (0, 8): 0.1}) == ((3, 4), 0.2)
    with pytest.raises(ValueError):
        measure.least({})
    with pytest.raises(ValueError):
        measure.largest({0: float("nan"), 1: 0.2})


def test_drift_room():
    # 4% below and 2% above against a 5% spread and a 1% step
    assert measure.drift_room(0.96e9, 1.02e9, 1e9, 0.05, 0.01) == pytest.approx(2 / 6)
    assert measure.drift_room(0.98e9, 1.04e9, 1e9, 0.05, 0.01) == pytest.approx(2 / 6)
    assert measure.drift_room(0.9e9, 0.95e9, 1e9, 0.05, 0.01) == 0.0
    with pytest.raises(ValueError):
        measure.drift_room(0.9e9, 1.1e9, 1e9, float("nan"), 0.01)


def ramps(gain, lsb, noise, count, step=1, seed=2):
    """Open-loop ramps on a rounding, saturating TDC from a phase spread over the locked dead zone."""
    random = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        tau = random.uniform(-0.5, 0.5) * lsb
        errors = []
        for _ in range(measure.RAMP_CYCLES):
            tau += -step * gain * lsb + noise * random.standard_normal()
            errors.append(int(np.clip(np.floor(tau / lsb + 0.5), -8, 8)))
        found.append(errors)
    return found


@pytest.mark.parametrize("gain, step", [(0.44, 1), (0.25, 1), (0.7, 1), (0.44, -1), (0.3, 2)])
def test_tracker_reads_gain(gain, step):
    lsb = 27e-12
    found = measure.track_gain(ramps(gain, lsb, 0.6e-12, 256, step), step)
    assert found == pytest.approx(gain, rel=0.03)


def test_tracker_skips_saturated_ramps():
    slope = measure.ramp_slope(np.array([7, 8, 8, 8, 8, 8]))
    assert slope is None
    assert measure.ramp_slope(np.array([3, 2, 1, 0, -1, -2])) == pytest.approx(-1.0)


def test_tracker_refuses_garbled_ramps():
    with pytest.raises(ValueError):
        measure.track_gain([[0, -1, -1, -2, -2]])
    with pytest.raises(ValueError):
        measure.track_gain([[0, -1, -1, -2, -2, 9]])
    with pytest.raises(ValueError):
        measure.track_gain([[0.0, -0.5, -1.0, -1.5, -2.0, -2.5]])
    with pytest.raises(ValueError):
        measure.track_gain([[8] * 6, [8] * 6, [0, -1, -1, -2, -2, -3]])
    with pytest.raises(ValueError):
        measure.track_gain([[0, 0, 0, 0, 0, 0]])
    with pytest.raises(ValueError):
        measure.track_gain([[0, -1, -1, -2, -2, -3]], step=0)
