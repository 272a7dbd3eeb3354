"""The loop's analog side, one REF cycle at a time: oscillator, divider and TDC."""

import math
from bisect import bisect_right
from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

REFERENCE_HZ = 50e6
TAPS = 16
FINE_BITS = 7
# four binary groups of 1, 2, 4 and 8 units, then seven unary lines of 16
FINE_BINARY, FINE_UNARY = 4, 7
FINE_LINES = FINE_BINARY + FINE_UNARY
LINE_UNITS = tuple([1 << line for line in range(FINE_BINARY)] + [1 << FINE_BINARY] * FINE_UNARY)
COARSE_TOP = 15
FINE_TOP = (1 << FINE_BITS) - 1
RATIOS = range(8, 17)
SPAN_ENDS = ((0, 0), (COARSE_TOP, FINE_TOP))
SLOW_BLOCK = 1 << 12

# lookahead past the REF edge, enough for the TDC's upper taps and a divider delay
GUARD = 2e-9


@dataclass
class Cycle:
    """What one REF cycle leaves: the TDC code taken at its closing edge and the edges inside it."""

    time: float
    code: int
    tau: float
    div_edges: np.ndarray
    dco_edges: np.ndarray | None = None


def _check(params):
    for key in ("points", "div"):
        if key not in params:
            raise ValueError(f"model parameters have no {key!r}")
    points = params["points"]
    if not points:
        raise ValueError("model parameters have no temperature point")
    for point in points:
        for key in ("temp", "tdc_lsb", "tdc_offset", "headers"):
            if key not in point:
                raise ValueError(f"a temperature point has no {key!r}")
        if not point["tdc_lsb"] > 0:
            raise ValueError(f"TDC LSB {point['tdc_lsb']!r} is not positive")
        for hdr, entry in point["headers"].items():
            coarse, fine = np.asarray(entry["coarse"], float), np.asarray(entry["fine"], float)
            if coarse.ndim != 1 or not 1 <= coarse.size <= 3 or fine.shape != (FINE_LINES,):
                raise ValueError(f"header {hdr} needs up to three coarse coefficients and {FINE_LINES} fine line weights")
            scale = np.asarray(entry.get("scale", [1.0]), float)
            if scale.ndim != 1 or not 1 <= scale.size <= 3:
                raise ValueError(f"header {hdr} needs up to three coefficients of its fine scale")
            if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine)) and np.isfinite(entry.get("bend", 0.0))
                    and np.all(np.isfinite(scale))):
                raise ValueError(f"header {hdr} has a coefficient that is not finite")
    if len({point["temp"] for point in points}) != len(points):
        raise ValueError("two temperature points share one temperature")
    headers = [set(map(int, point["headers"])) for point in points]
    if any(found != headers[0] for found in headers):
        raise ValueError("the temperature points fit different headers")


def fine_lines(fine):
    """Binary and unary line words of a fine code as the controller's flip-flops drive them.

    The binary lines are the code's low four bits, and unary line k is high when the upper three bits exceed k.
    """
    if isinstance(fine, bool) or not isinstance(fine, (int, np.integer)) or not 0 <= fine < 1 << FINE_BITS:
        raise ValueError(f"fine = {fine!r} is not a code from 0 to {(1 << FINE_BITS) - 1}")
    fine = int(fine)
    return fine & (1 << FINE_BINARY) - 1, (1 << (fine >> FINE_BINARY)) - 1


def lines_fine(binary, unary):
    """The fine code of a binary and a unary line word; a unary word that is no thermometer raises."""
    if not 0 <= binary < 1 << FINE_BINARY or not 0 <= unary < 1 << FINE_UNARY:
        raise ValueError(f"fine lines {binary:#x} and {unary:#x} are out of range")
    count = int(unary).bit_count()
    if unary != (1 << count) - 1:
        raise ValueError(f"unary fine lines {unary:#x} are not a thermometer word")
    return count << FINE_BINARY | binary


def line_levels(fine):
    """Level (0 or 1) of every fine line for a code, binary lines first."""
    binary, unary = fine_lines(fine)
    return np.array([binary >> line & 1 for line in range(FINE_BINARY)] + [unary >> line & 1 for line in range(FINE_UNARY)])


LEVELS = np.array([line_levels(fine) for fine in range(1 << FINE_BITS)], float)


def slow_spectrum(slow):
    """Frequencies in Hz and one-sided S_y in 1/Hz of a simulated slow part, checked."""
    try:
        frequency = np.asarray(slow["frequency"], float)
        density = np.asarray(slow["density"], float)
    except (KeyError, IndexError, TypeError, ValueError):
        raise ValueError("the slow spectrum needs a frequency and a density list of numbers") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("the slow spectrum needs frequency and density of one length, with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the slow spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the slow spectrum's frequencies are not positive and rising")
    if np.any(density <= 0):
        raise ValueError("the slow spectrum holds a density that is not positive")
    return frequency, density


def extended(frequency, density, at):
    """The density read at the frequencies at, straight in log-log between its points and along its end slopes beyond them."""
    x, y, u = np.log(frequency), np.log(density), np.log(np.asarray(at, float))
    below = y[0] + (u - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    above = y[-1] + (u - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(np.where(u < x[0], below, np.where(u > x[-1], above, np.interp(u, x, y))))


def lowpass(frequency, poles, step):
    """Power gain H(f) of first-order sections of unity gain at DC sampled every step, one column for each pole."""
    cosine = np.cos(2 * np.pi * np.asarray(frequency, float)[:, None] * step)
    return (1 - poles) ** 2 / (1 - 2 * poles * cosine + poles ** 2)


def fitted_levels(slow, corners, step, per_octave=8):
    """Levels in 1/Hz of the first- and second-order processes, S_y = sum(L1 H + L2 H^2), that follow slow.

    The levels are the non-negative least-squares fit of the relative error from the lowest corner
    to half the sampling rate. A second-order process falls as 1/f^4, so that a flicker
    spectrum past a filter's corner (1/f^3) can be followed, which first-order ones alone cannot.
    """
    frequency, density = slow_spectrum(slow)
    grid = np.geomspace(corners[0], 0.5 / step, int(per_octave * np.log2(0.5 / step / corners[0])) + 1)
    shape = lowpass(grid, np.exp(-2 * np.pi * corners * step), step)
    basis = np.hstack([shape, shape ** 2]) / extended(frequency, density, grid)[:, None]
    norms = np.linalg.norm(basis, axis=0)
    weights = optimize.nnls(basis / norms, np.ones(grid.size))[0] / norms
    return weights.reshape(2, corners.size)


class Unmeasured(Exception):
    """A code was asked of a header that its fit holds only at the ends of its span."""

    def __init__(self, hdr, c, fine):
        super().__init__(f"header {hdr} is fitted only at a few codes, not at c = {c}, fine = {fine}")
        self.hdr = hdr


def header_table(params):
    """Headers of the fit, the same at every temperature point."""
    return sorted(map(int, params["points"][0]["headers"]))


class Plant:
    """Oscillator, divider and TDC from fitted parameters, advanced one REF cycle per call.

    Codes given to cycle() hold from the present REF edge to the next one, where the TDC code is
    taken. tau is the REF edge time less the nearest DIV rising edge, so a positive tau means DIV
    leads and the oscillator is fast.
    """

    def __init__(self, params, temperature=None, seed=0):
        _check(params)
        self.params = params
        self.reference_period = 1 / params.get("reference_hz", REFERENCE_HZ)
        points = sorted(params["points"], key=lambda point: point["temp"])
        self.temps = np.array([point["temp"] for point in points], float)
        self.lsbs = np.array([point["tdc_lsb"] for point in points], float)
        self.offsets = np.array([point["tdc_offset"] for point in points], float)
        self.headers = {}
        for hdr in header_table(params):
            entries = [point["headers"].get(hdr) or point["headers"][str(hdr)] for point in points]
            coarse, scale = np.zeros((len(points), 3)), np.zeros((len(points), 3))
            for index, entry in enumerate(entries):
                values = np.asarray(entry["coarse"], float)
                coarse[index, 3 - values.size:] = values
                values = np.asarray(entry.get("scale", [1.0]), float)
                scale[index, 3 - values.size:] = values
            fine = np.array([entry["fine"] for entry in entries], float)
            bend = np.array([entry.get("bend", 0.0) for entry in entries], float)
            self.headers[hdr] = (coarse, fine, bend, scale)
        # a header fitted from a few codes runs at those codes alone, by default the ends of its span
        self.partial = {}
        for hdr in self.headers:
            for point in points:
                entry = point["headers"].get(hdr) or point["headers"][str(hdr)]
                if entry.get("partial"):
                    allowed = {tuple(map(int, code)) for code in entry.get("measured", SPAN_ENDS)}
                    self.partial[hdr] = self.partial.get(hdr, allowed) & allowed
        self.temperature = float(self.temps[0] if temperature is None else temperature)
        self._table_temperature = None

        division = params["div"]
        self.release_offset = int(division["release_offset"])
        self.div_delay = float(division["delay"])

        self.transient = params.get("header_transient")
        noise = params.get("noise") or {}
        self.white = float(noise.get("white", 0.0))
        self.flicker = float(noise.get("flicker", 0.0))
        self.slow = noise.get("slow")
        self.random = np.random.default_rng(seed)
        self.memory = None
        self.taken = SLOW_BLOCK
        self._slow_setup()

        self.time = 0.0
        self.phase = 0.0
        self.ratio = 16
        self.next_rise = None
        self.pending_falls = []
        self.rises = deque(maxlen=16)
        self.falls = deque(maxlen=16)
        self.in_reset = True
        self.last_header = None
        self.header_step = None

    # oscillator

    def _weights(self, hdr):
        if hdr not in self.headers:
            raise ValueError(f"header {hdr} is not in the fit (headers {sorted(self.headers)})")
        values = self.headers[hdr]
        if self.temps.size == 1:
            return tuple(value[0] for value in values)
        share = (self.temperature - self.temps[0]) / (self.temps[-1] - self.temps[0])
        return tuple(value[0] + share * (value[-1] - value[0]) for value in values)

    def _table(self):
        # periods, LSB and offset are kept until the temperature moves
        if self._table_temperature != self.temperature:
            self._periods = {}
            self._lsb = self._interpolate(self.lsbs)
            self._offset = self._interpolate(self.offsets)
            self._table_temperature = self.temperature
        return self._periods

    def period(self, hdr, c, fine):
        """Free-running period in s of one code at the present temperature, with no noise or transient."""
        periods = self._table()
        key = hdr, c, fine
        value = periods.get(key)
        if value is None:
            value = periods[key] = self._period(hdr, c, fine)
        return value

    def _period(self, hdr, c, fine):
        if not 0 <= c <= COARSE_TOP or not 0 <= fine < 1 << FINE_BITS:
            raise ValueError(f"code c = {c}, fine = {fine} is out of range")
        if int(hdr) in self.partial and (c, fine) not in self.partial[int(hdr)]:
            raise Unmeasured(int(hdr), c, fine)
        coarse, weights, bend, scale = self._weights(int(hdr))
        value = float(np.polyval(coarse, c) + np.polyval(scale, c) * (weights @ LEVELS[int(fine)] + bend * int(fine) ** 2))
        if not value > 0:
            raise ValueError(f"code ({hdr}, {c}, {fine}) has no positive period")
        return value

    def frequency(self, hdr, c, fine):
        return 1 / self.period(hdr, c, fine)

    def _interpolate(self, values):
        if self.temps.size == 1:
            return float(values[0])
        share = (self.temperature - self.temps[0]) / (self.temps[-1] - self.temps[0])
        return float(values[0] + share * (values[-1] - values[0]))

    @property
    def lsb(self):
        self._table()
        return self._lsb

    @property
    def offset(self):
        self._table()
        return self._offset

    # noise

    def _slow_setup(self):
        # slow noise as first- and second-order processes, one of each an octave from 1 kHz up to half the REF rate
        step = self.reference_period
        corners = 1e3 * 2.0 ** np.arange(int(np.log2(0.5 / step / 1e3)) + 1)
        if self.slow is not None:
            if self.flicker:
                raise ValueError("the slow noise is given both as a flicker level and as a spectrum")
            levels = fitted_levels(self.slow, corners, step)
        else:
            # each process's low-frequency level is k / f_c, and the octave sum is flat in f * S(f) at k * pi / (2 ln 2)
            levels = np.stack([self.flicker * 2 * np.log(2) / np.pi / corners, np.zeros(corners.size)])
        self.poles = np.exp(-2 * np.pi * corners * step)
        self.scales = np.sqrt(levels)
        self.slow_on = bool(np.any(levels > 0))
        if self.memory is not None:
            self.block = np.tensordot(self.scales, self.processes, 2)

    def _slow_block(self):
        """The next SLOW_BLOCK cycles of every process at unit level, S(f) = H(f) or H(f)^2, and of their scaled sum."""
        pole, gain = self.poles, 1 - self.poles
        drive = gain / np.sqrt(2 * self.reference_period)
        if self.memory is None:
            # the processes start from their stationary distribution, so that a run has no start-up transient
            variance = drive ** 2 / (1 - pole ** 2)
            covariance = gain * variance / (1 - pole ** 2)
            smoothed = (2 * pole ** 2 * gain * covariance + gain ** 2 * variance) / (1 - pole ** 2)
            draw = self.random.standard_normal((3, pole.size))
            first = np.sqrt(variance) * draw[:2]
            second = covariance / variance * first[1] + np.sqrt(smoothed - covariance ** 2 / variance) * draw[2]
            self.memory = pole * np.vstack([first, second])

        # the processes are filtered a block at a time, which costs far less than a numpy step every cycle
        draws = drive[:, None] * self.random.standard_normal((2, pole.size, SLOW_BLOCK))
        self.processes = np.empty_like(draws)
        for index in range(pole.size):
            memory, section = self.memory[:, index:index + 1], [1.0, -pole[index]]
            self.processes[0, index], memory[0] = signal.lfilter([1.0], section, draws[0, index], zi=memory[0])
            once, memory[1] = signal.lfilter([1.0], section, draws[1, index], zi=memory[1])
            self.processes[1, index], memory[2] = signal.lfilter([gain[index]], section, once, zi=memory[2])
        self.block = np.tensordot(self.scales, self.processes, 2)
        self.taken = 0

    def set_noise(self, white, flicker=0.0, slow=None):
        """New device-noise levels from the next cycle, with the slow processes running on."""
        self.white, self.flicker, self.slow = float(white), float(flicker), slow
        self._slow_setup()

    def _noise(self):
        """Fractional frequency error averaged over one REF cycle, S_y(f) = white + the slow part, one-sided."""
        value = 0.0
        if self.white:
            value += np.sqrt(self.white / (2 * self.reference_period)) * self.random.standard_normal()
        if self.slow_on:
            if self.taken == SLOW_BLOCK:
                self._slow_block()
            value += float(self.block[self.taken])
            self.taken += 1
        return value

    def _transient(self, moment):
        if self.transient is None or self.header_step is None:
            return 0.0
        start, direction = self.header_step
        times = np.asarray(self.transient["time"], float)
        since = moment - start
        if since > times[-1]:
            return 0.0
        return float(np.interp(since, times, np.asarray(self.transient[direction], float)))

    # divider

    def start(self, ratio, lead, hdr, c, fine):
        """Divider running at ratio, its last rising edge lead seconds before the present REF edge."""
        self._set_ratio(ratio)
        period = self.period(hdr, c, fine)
        if not np.isfinite(lead):
            raise ValueError(f"lead {lead!r} is not finite")
        # the divided edge whose dco edge lies within the last divided period counts, whatever the delay
        passed = ((lead + self.div_delay) / period) % self.ratio
        self.phase = passed
        self.in_reset = False
        self.rises.clear()
        self.falls.clear()
        self.rises.append(self.time - passed * period + self.div_delay)
        self.next_rise = self.ratio
        half = self.ratio // 2
        if half <= passed:
            self.falls.append(self.time - (passed - half) * period + self.div_delay)
            self.pending_falls = []
        else:
            self.pending_falls = [half]
        self.last_header = int(hdr)

    def _set_ratio(self, ratio):
        if ratio not in RATIOS:
            raise ValueError(f"ratio {ratio} is outside 8 to 16")
        self.ratio = int(ratio)

    # one cycle

    def cycle(self, hdr, c, fine, ratio=None, div_rst=False, edges=False):
        """Run from this REF edge to the next with the given codes and return the Cycle of that edge."""
        if ratio is not None:
            self._set_ratio(ratio)
        hdr = int(hdr)
        if self.last_header is not None and hdr != self.last_header:
            self.header_step = (self.time, "up" if hdr > self.last_header else "down")
        self.last_header = hdr

        start, stop = self.time, self.time + self.reference_period
        if hdr == 0:
            return self._stopped(start, stop, div_rst, edges)
        error = self._noise() + self._transient(start + self.reference_period / 2)
        period = self.period(hdr, c, fine) / (1 + error)

        # dco edges up to the guard past the next REF edge, numbered by the cycles counted since the start
        phase, delay, half = self.phase, self.div_delay, self.ratio // 2
        first = math.floor(phase) + 1
        last = math.floor(phase + (self.reference_period + GUARD) / period)
        times = start + (np.arange(first, last + 1) - phase) * period if edges else None

        # divider, held low in reset and released on this REF edge
        if div_rst:
            if not self.in_reset and self._level(start, sorted(self.rises), sorted(self.falls)):
                self.falls.append(start)
            self.in_reset = True
            self.next_rise = None
            self.pending_falls = []
        elif self.in_reset:
            self.in_reset = False
            self.next_rise = first + self.ratio + self.release_offset
            self.pending_falls = []
        rises, falls = [], [number for number in self.pending_falls if number <= last]
        if self.next_rise is not None:
            number = self.next_rise
            while number <= last:
                rises.append(number)
                falls.append(number + half)
                number += self.ratio
            after = number

        # tdc, from the committed edges and the tentative ones just past the REF edge
        all_rises = list(self.rises) + [start + (number - phase) * period + delay for number in rises]
        all_falls = list(self.falls) + [start + (number - phase) * period + delay for number in falls if number <= last]
        code = self._code(stop + self.offset, self.lsb, sorted(all_rises), sorted(all_falls))
        if self.next_rise is not None:
            all_rises.append(start + (after - phase) * period + delay)
        tau = self._tau(stop, all_rises)

        # commit the edges whose dco edge lies before the next REF edge
        boundary = phase + self.reference_period / period
        scheduled = set(self.pending_falls)
        for number in rises:
            if number <= boundary:
                self.rises.append(start + (number - phase) * period + delay)
                scheduled.add(number + half)
        for number in sorted(scheduled):
            if number <= boundary:
                self.falls.append(start + (number - phase) * period + delay)
        self.pending_falls = sorted(number for number in scheduled if number > boundary)
        if self.next_rise is not None:
            waiting = [number for number in rises if number > boundary]
            self.next_rise = waiting[0] if waiting else after

        self.phase = boundary
        self.time = stop
        inside = np.array([value for value in self.rises if start < value <= stop])
        dco = times[times <= stop] if edges else None
        return Cycle(stop, code, tau, inside, dco)

    def _stopped(self, start, stop, div_rst, edges):
        """A cycle with every header segment off: the ring and the divider stand still."""
        if div_rst:
            if not self.in_reset and self._level(start, sorted(self.rises), sorted(self.falls)):
                self.falls.append(start)
            self.in_reset = True
            self.next_rise = None
            self.pending_falls = []
        code = self._code(stop + self.offset, self.lsb, sorted(self.rises), sorted(self.falls))
        self.time = stop
        return Cycle(stop, code, self._tau(stop, list(self.rises)), np.array([]), np.array([]) if edges else None)

    @staticmethod
    def _level(moment, rises, falls):
        """DIV's level at moment from its rising and falling edge times, each list sorted."""
        rise = bisect_right(rises, moment)
        if not rise:
            return False
        fall = bisect_right(falls, moment)
        return not fall or falls[fall - 1] < rises[rise - 1]

    @staticmethod
    def _code(centre, lsb, rises, falls):
        """TDC code of DIV's level at each tap, tap 7 sampling at centre, from sorted edge times."""
        top, bottom = centre - (0 - 7) * lsb, centre - (TAPS - 1 - 7) * lsb
        rise, fall = bisect_right(rises, top), bisect_right(falls, top)
        if rise == bisect_right(rises, bottom) and fall == bisect_right(falls, bottom):
            # no edge between the outer taps, so every tap reads the same level
            high = rise and (not fall or falls[fall - 1] < rises[rise - 1])
            return (1 << TAPS) - 1 if high else 0
        code = 0
        for tap in range(TAPS):
            moment = centre - (tap - 7) * lsb
            rise = bisect_right(rises, moment)
            if rise:
                fall = bisect_right(falls, moment)
                if not fall or falls[fall - 1] < rises[rise - 1]:
                    code |= 1 << tap
        return code

    @staticmethod
    def _tau(moment, rises):
        if not rises:
            return float("nan")
        ordered = sorted(rises)
        index = bisect_right(ordered, moment)
        if index == 0:
            return moment - ordered[0]
        if index == len(ordered):
            return moment - ordered[-1]
        below, above = moment - ordered[index - 1], moment - ordered[index]
        if below != -above:
            return below if below < -above else above
        # an edge either side at the same distance: the first one in edge order is taken
        return moment - min(rises, key=lambda value: abs(moment - value))
