"""Figures of the sampled loop: response, jitter, relock, drift and gain tracking."""

from functools import lru_cache

import numpy as np
from scipy import optimize, signal

REFERENCE_HZ = 50e6
JITTER_BAND = (10e3, 25e6)
RELOCK_TOLERANCE = 200e-12
RAMP_CYCLES = 6
TDC_LIMIT = 8


def _gains(alpha, beta, latency):
    for name, value in (("alpha", alpha), ("beta", beta)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive gain")
    if isinstance(latency, bool) or not isinstance(latency, (int, np.integer)) or latency < 0:
        raise ValueError(f"latency {latency!r} is not a whole number of REF cycles")


def open_loop(alpha, beta, latency, frequency, reference_hz=REFERENCE_HZ):
    """L(z) of the sampled loop: a PI filter whose integral includes the present error, latency
    REF cycles of delay, and the oscillator's phase accumulation."""
    _gains(alpha, beta, latency)
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / reference_hz)
    return z ** -latency * (alpha + beta / (1 - 1 / z)) / (z - 1)


def closed_loop(alpha, beta, latency, frequency, reference_hz=REFERENCE_HZ):
    loop = open_loop(alpha, beta, latency, frequency, reference_hz)
    return loop / (1 + loop)


def stable(alpha, beta, latency):
    """Whether every pole of the closed loop lies inside the unit circle."""
    _gains(alpha, beta, latency)
    # z^d (z - 1)^2 + alpha (z - 1) + beta z = 0
    polynomial = np.zeros(latency + 3)
    polynomial[:3] = 1.0, -2.0, 1.0
    polynomial[-2] += alpha + beta
    polynomial[-1] += -alpha
    return bool(np.all(np.abs(np.roots(polynomial)) < 1))


@lru_cache(maxsize=8)
def _grid(reference_hz):
    nyquist = reference_hz / 2
    grid = np.logspace(np.log10(nyquist) - 6, np.log10(nyquist), 6000)
    grid.flags.writeable = False
    return grid


# the mode-change loads repeat the same gains many times over
@lru_cache(maxsize=1 << 16)
def response(alpha, beta, latency, reference_hz=REFERENCE_HZ):
    """Closed-loop -3 dB bandwidth in Hz and jitter-transfer peaking in dB."""
    if not stable(alpha, beta, latency):
        raise ValueError(f"the loop with alpha = {alpha:g}, beta = {beta:g} and {latency} cycles of latency is unstable")
    grid = _grid(reference_hz)
    gain = np.abs(closed_loop(alpha, beta, latency, grid, reference_hz))

    top = int(np.argmax(gain))
    lower, upper = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    peak = -optimize.minimize_scalar(lambda f: -np.abs(closed_loop(alpha, beta, latency, f, reference_hz)),
                                     bounds=(lower, upper), method="bounded").fun
    peaking = 20 * np.log10(max(peak, 1.0))

    level = 10 ** (-3 / 20)
    below = np.nonzero((gain < level) & (np.arange(grid.size) > top))[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below the REF rate's half")
    index = below[0]
    bandwidth = optimize.brentq(lambda f: np.abs(closed_loop(alpha, beta, latency, f, reference_hz)) - level,
                                grid[index - 1], grid[index])
    return float(bandwidth), float(peaking)


def integrated_jitter(errors, reference_hz=REFERENCE_HZ, band=JITTER_BAND):
    """rms in s of a phase-error series taken once a REF cycle, integrated over band."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the phase-error series is not a finite 1-D series")
    low, high = band
    if errors.size < 2 * reference_hz / low:
        raise ValueError(f"{errors.size} cycles cannot resolve {low:g} Hz")
    if high > reference_hz / 2 * (1 + 1e-9):
        raise ValueError(f"{high:g} Hz is above the REF rate's half")
    frequency, density = signal.periodogram(errors, fs=reference_hz, window="hann", detrend="linear", scaling="density")
    inside = (frequency >= low) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.sum(density[inside]) * (frequency[1] - frequency[0])))


def relock_time(errors, reference_hz=REFERENCE_HZ, tolerance=RELOCK_TOLERANCE, hold=32):
    """Time from the series' first sample to the first one after which every error stays within
    tolerance of the final phase, which is the mean of the last hold samples. A series that has not
    settled by its end reads infinity."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("the phase-error series is not a finite 1-D series")
    if errors.size <= hold:
        raise ValueError(f"{errors.size} samples leave no settled stretch of {hold}")
    final = errors[-hold:].mean()
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= errors.size - hold:
        return float("inf")
    return (outside[-1] + 1) / reference_hz


def least(values):
    """The key and value of the smallest entry of {key: value}."""
    return _pick(values, min)


def largest(values):
    """The key and value of the largest entry of {key: value}."""
    return _pick(values, max)


def _pick(values, choose):
    if not values:
        raise ValueError("nothing to pick from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"entry {key!r} is {value!r}")
    key = choose(values, key=lambda key: values[key])
    return key, values[key]


def drift_room(low_hz, high_hz, target_hz, spread, coarse_step):
    """Room in frequency around a stored code as a share of what drift may need.

    low_hz and high_hz are the lowest and highest frequencies that drift tracking reaches within the
    stored header, spread the fixed-code change from -40 to 125 C and coarse_step one coarse step,
    both as shares of the frequency. The smaller side counts, so 1 is exactly enough.
    """
    values = np.array([low_hz, high_hz, target_hz, spread, coarse_step], float)
    if not np.all(np.isfinite(values)) or target_hz <= 0 or spread < 0 or coarse_step <= 0:
        raise ValueError("drift room needs finite frequencies, spread and coarse step")
    if not low_hz <= target_hz <= high_hz:
        return 0.0
    side = min(target_hz - low_hz, high_hz - target_hz) / target_hz
    return float(side / (spread + coarse_step))


def ramp_slope(errors):
    """Slope in LSB a cycle fitted over one ramp's TDC errors, or None when one of them saturates."""
    errors = np.asarray(errors)
    if errors.shape != (RAMP_CYCLES,) or not np.issubdtype(errors.dtype, np.integer):
        raise ValueError(f"a ramp is {RAMP_CYCLES} whole TDC errors, not {errors!r}")
    if np.any(np.abs(errors) > TDC_LIMIT):
        raise ValueError(f"a ramp error lies outside -{TDC_LIMIT} to {TDC_LIMIT}")
    if np.any(np.abs(errors) == TDC_LIMIT):
        return None
    cycles = np.arange(RAMP_CYCLES) - (RAMP_CYCLES - 1) / 2
    return float(cycles @ (errors - errors.mean()) / (cycles @ cycles))


def track_gain(ramps, step=1):
    """G/Delta from open-loop ramps, each the errors of the six cycles after fine moved by step.

    A fine step up slows the oscillator, so the error falls at G/Delta times the step a cycle.
    More than half of the ramps must stay inside the window.
    """
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or step == 0:
        raise ValueError(f"fine step {step!r} is not a non-zero whole code")
    slopes = [ramp_slope(ramp) for ramp in ramps]
    usable = [slope for slope in slopes if slope is not None]
    if not slopes or 2 * len(usable) <= len(slopes):
        raise ValueError(f"only {len(usable)} of {len(slopes)} ramps stay inside the TDC window")
    gain = -float(np.mean(usable)) / step
    if gain <= 0:
        raise ValueError(f"the ramps read G/Delta = {gain:g}, not a positive gain")
    return gain
