"""The sampled loop model fitted to block runs at this corner, and the loop figures it gives."""

import json
import os
import re
import resource
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

import dco
import div
import sim
import tdc
import tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import controller  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import modes  # noqa: E402
import sampled  # noqa: E402
import switching  # noqa: E402
from plant import LINE_UNITS, Plant, Unmeasured, extended, slow_spectrum  # noqa: E402

# three runs side by side, as the oscillator bench runs them
PARALLEL = int(os.environ.get("MODEL_PARALLEL", "3"))
EXTREMES = (-40.0, 125.0)
COARSE_POINTS = (0, 7, 15)
FINE_COARSE = 7
# each binary group alone and the first three unary lines, one of each stage spread, with 64 as a fourth
# unary point, and codes with every kind of line set, which fix the bend of the period with load
LINE_CODES = (1, 2, 4, 8, 16, 32, 48, 64)
BEND_CODES = (63, tuning.FINE_TOP)
# the top fine code at the coarse ends scales the fine bank with the coarse code
CROSS_COARSE = (0, tuning.COARSE_TOP)
# the band search counts every header that it walks through at this code, and the trim rule counts header 9 there
WALK_CODE = (tuning.COARSE_MID, tuning.FINE_MID)
# headers whose span holds a mode's target at -40 C or 125 C, by the band tables of the four-segment ring with the
# corner's trim code, so that the band search and the drift figures can run them at any code. The relock and overshoot
# figures follow one trajectory of the quantised loop, so a header that the loop runs in keeps the fit it always had.
# Every other header is read at its coarse points, the walk code and its slowest code, and a figure that runs it at any
# other code has it measured in full and is worked out again.
FULL_HEADERS = {"tt": tuple(range(2, 10)), "ss": tuple(range(3, 15)), "ff": tuple(range(1, 6))}
# the other extreme can run faster than the corner's own, so its time step is set for a faster ring
OTHER_SPEED = 1.3
TDC_ROUNDS = 2
LOCK_CYCLES = 600
RAMPS = 256
JITTER_CYCLES = 1 << 15
TRACK_LIMIT = 0.5
# the controller's default gains, for a reference that does not state its own
DEFAULT_KP, DEFAULT_KI = 239, 268
# tracking ramps far closer than the hardware's 65536 cycles, so that 256 of them fit a model run
TRACK_PERIOD = 128
# a tracking ramp adds eight cycles to its period, so 256 of them outlast 256 periods
RAMP_CYCLES = 16
TEMPERATURE_CYCLES = 20_000
SHIFTS = (0.1, 0.5, 0.9)
RELOCK_WINDOW = 400
# the controller's trim rule: divided edges at N = 16 over 1024 REF cycles at one code, with the lowest count
# of each trim code from 0 to 2 (1250, 870 and 650 MHz of the ring) and code 3 below them
TRIM_CODE = (9, 8, 64)
TRIM_RATIO = 16
TRIM_CYCLES = 1024
TRIM_COUNTS = (1600, 1114, 832)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def temperature(value):
    """Decks built inside run at value instead of the corner's temperature, with the corner's process and supply."""
    header, _, folder = sim.context()
    text = header.read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {value:g}", text)
    if count != 1:
        raise sim.SimError(f"the corner's header holds {count} .temp lines, not one")
    path = folder / f"header_{value:g}.spice"
    path.write_text(changed)
    saved = os.environ["SIGNOFF_HEADER"], os.environ.get("SIGNOFF_TEMP")
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_TEMP"] = str(path), f"{value:g}"
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = saved[0]
        if saved[1] is None:
            del os.environ["SIGNOFF_TEMP"]
        else:
            os.environ["SIGNOFF_TEMP"] = saved[1]


# block runs

def header_codes(hdr, with_fine):
    """Codes of one header's run. The first is a copy of the second, read and dropped, because vring is
    still settling from the operating point through its window."""
    points = [(hdr, FINE_COARSE, 0)] * 2
    if with_fine:
        points += [(hdr, FINE_COARSE, fine) for fine in LINE_CODES]
        points += [(hdr, FINE_COARSE, fine) for fine in BEND_CODES]
    for c in COARSE_POINTS:
        if c != FINE_COARSE:
            points.append((hdr, c, 0))
            if with_fine and c in CROSS_COARSE:
                points.append((hdr, c, tuning.FINE_TOP))
    return points


def check_code(hdr, c, fine):
    """A code off every row of the full fit, from the stored code of mode 8: moved one coarse code off the fine row,
    and one fine code off fine 0 and off the top fine code at the coarse ends."""
    if c == FINE_COARSE:
        c += 1
    if fine == 0:
        fine = 1
    elif fine == tuning.FINE_TOP and c in CROSS_COARSE:
        fine -= 1
    return hdr, c, fine


def dco_table(plans, speed=1.0):
    """{code: Hz} of the runs, each without its leading copy, failing a code too slow for its window or too fast for its
    time step, which was set for speed times the corner's bound."""
    table = {}
    for name, _, codes, lengths in plans:
        measured = tuning.read_sweep(name, codes, dco.SETTLE, lengths, dco.CYCLES)
        dco.check_speed(codes[0][1][0], codes[1:], measured[1:], lengths[1:], speed)
        for (_, code), hertz in list(zip(codes, measured))[1:]:
            table[code] = hertz
    return table


def band_codes(hdr):
    """Codes of a header that the loop figures read only at the ends of its span and at the code where the band search
    counts."""
    points = [(hdr, FINE_COARSE, 0)] * 2 + [(hdr, *WALK_CODE)]
    points += [(hdr, c, 0) for c in COARSE_POINTS if c != FINE_COARSE]
    return points + [(hdr, tuning.COARSE_TOP, tuning.FINE_TOP)]


# a partial header steps seven and fifteen coarse codes at once, where the band table steps one, and 2.5 periods
# after such a step its period is still some 0.15 % off at header 7, so every code waits from 4 ns up to SETTLE
PARTIAL_SETTLE_LEAST = 4e-9


def partial_plan(points):
    """Settling and window of every code of a partial header's run, read over one period as the band table's codes
    are, to the 0.1 % that the ends of a span need. The dropped first copy keeps SETTLE and one code's window."""
    settles, lengths = dco.band_plan(points)
    settles = [dco.SETTLE] + [min(dco.SETTLE, max(settle, PARTIAL_SETTLE_LEAST)) for settle in settles[1:]]
    lengths[0] = dco.code_window(*points[0])
    return settles, lengths


def header_deck(label, points, speed=1.0, partial=False):
    """One header's deck as (name, text, schedule, settles, windows, partial), with a window a code as the oscillator
    bench sizes them. The divider's clock input stands in for the divider, which would double the CPU and moves the
    ring by under 10 ppm. A partial header, which the loop figures read only at the ends of its span, is read over one
    period a code at the band table's time step, set for speed times its bound."""
    hdr = points[0][0]
    if partial:
        settles, lengths = partial_plan(points)
        fastest = dco.band_fastest(hdr) * speed
    else:
        settles, lengths = [dco.SETTLE] * len(points), dco.header_windows(points)
        fastest = dco.fastest(hdr) * speed
    codes = tuning.schedule(points, 0.0, [settle + length for settle, length in zip(settles, lengths)])
    stop = codes[-1][0] + settles[-1] + lengths[-1]
    name = f"{label}_0"
    body = tuning.testbench(codes, stop, sim.context()[2] / f"{name}.dat", fastest=fastest, divider=False)
    return name, sim.deck(f"larvet oscillator {name}", body), codes, settles, lengths, partial


def deck_table(plans, speed=1.0):
    """{code: Hz} of runs from header_deck, each without its leading copy, failing a code too slow for its window or
    too fast for its time step, which was set for speed times the corner's bound."""
    table = {}
    for name, _, codes, settles, lengths, partial in plans:
        data = sim.read_wrdata(sim.context()[2] / f"{name}.dat", ["osc"])
        least = dco.BAND_CYCLES if partial else dco.CYCLES
        measured = [tuning.window_frequency(data["time"], data["osc"], start + settle, start + settle + length, least)
                    for (start, _), settle, length in zip(codes, settles, lengths)]
        check = dco.check_band if partial else dco.check_speed
        check(codes[0][1][0], codes[1:], measured[1:], lengths[1:], speed)
        for (_, code), hertz in list(zip(codes, measured))[1:]:
            table[code] = hertz
    return table


def band_fit(periods):
    """Coarse quadratic and fine line weights of a header from its periods {(c, fine): s} at the coarse points, at its
    slowest code and, where it was read, at WALK_CODE, with every unit of the bank alike. The fit meets every point it
    is given, with a bend that joins the two fine codes, and the plant runs the header at those points alone."""
    poly = np.polyfit(COARSE_POINTS, [periods[c, 0] for c in COARSE_POINTS], 2)
    fine = [(c, fine) for c, fine in ((tuning.COARSE_TOP, tuning.FINE_TOP), WALK_CODE) if (c, fine) in periods]
    if (tuning.COARSE_TOP, tuning.FINE_TOP) not in fine:
        raise KeyError("a partial header needs its slowest code")
    loads = np.array([[code, code ** 2] for _, code in fine], float)[:, :len(fine)]
    added = np.array([periods[code] - np.polyval(poly, code[0]) for code in fine])
    unit, *bend = np.linalg.solve(loads, added)
    measured = [[c, 0] for c in COARSE_POINTS] + [list(code) for code in fine]
    return {"coarse": poly.tolist(), "fine": [float(unit) * units for units in LINE_UNITS], "bend": float(bend[0]) if bend else 0.0,
            "partial": True, "measured": measured}


def own_headers(table, full):
    """Fit of every header at the corner's own temperature, from {(hdr, c, fine): Hz}."""
    headers = fit.dco_points({code: hertz for code, hertz in table.items() if code[0] in full})
    for hdr in sorted({code[0] for code in table} - set(full)):
        headers[hdr] = band_fit({code[1:]: 1 / hertz for code, hertz in table.items() if code[0] == hdr})
    return dict(sorted(headers.items()))


def tdc_transfer(label):
    """LSB and offset of the TDC from its vernier sweep, bisected a few rounds."""
    name, vdd, _ = sim.corner()
    delay = tdc.coarse(max(tdc.SPAN.values()))
    high, _ = tdc.sweep(delay, vdd, f"{label}0")
    for index in range(1, TDC_ROUNDS + 1):
        lower, upper, _ = tdc.brackets(delay, high)
        extra = np.unique((lower + upper) / 2)
        more, _ = tdc.sweep(extra, vdd, f"{label}{index}")
        delay, high = np.concatenate([delay, extra]), np.concatenate([high, more])
    lower, upper, _ = tdc.brackets(delay, high)
    return tdc.transfer((lower + upper) / 2)


def ranked(lower, upper, ranks):
    """Flops whose threshold can take one of the ranks in the sorted thresholds, given each one's bracket, with
    every flop whose bracket overlaps theirs."""
    lower, upper = np.asarray(lower, float), np.asarray(upper, float)
    below = np.sum(upper[None, :] <= lower[:, None], axis=1)
    above = np.sum(lower[None, :] >= upper[:, None], axis=1)
    last = lower.size - 1 - above
    picked = np.zeros(lower.size, bool)
    for rank in ranks:
        picked |= (below <= rank) & (rank <= last)
    overlap = (lower[:, None] < upper[None, :]) & (lower[None, :] < upper[:, None])
    while True:
        grown = picked | overlap[picked].any(axis=0)
        if np.array_equal(grown, picked):
            return picked
        picked = grown


def tdc_lsb_offset(label):
    """LSB and offset of the TDC as tdc_transfer reads them, from fewer sweep cycles.

    The coarse sweep first covers the corner's own span of the shared grid and the rest of it only where a
    flop has not switched inside. Only the outer two thresholds set the LSB and the middle two the offset, so
    each round bisects only the flops that can hold those ranks and the flops whose brackets overlap theirs.
    Every bracket that the result reads is then the one that tdc_transfer finds for a TDC whose flops each
    switch once across the sweep.
    """
    _, vdd, _ = sim.corner()
    grid = tdc.coarse(max(tdc.SPAN.values()))
    span = sim.per_corner(tdc.SPAN) + tdc.COARSE
    delay = grid[np.abs(grid) <= span]
    high, _ = tdc.sweep(delay, vdd, f"{label}0")
    outer = grid[np.abs(grid) > span]
    if outer.size and (high.all(axis=0) | ~high.any(axis=0)).any():
        more, _ = tdc.sweep(outer, vdd, f"{label}0_outer")
        delay, high = np.concatenate([delay, outer]), np.concatenate([high, more])

    ranks = (0, tdc.BITS // 2 - 1, tdc.BITS // 2, tdc.BITS - 1)
    for index in range(1, TDC_ROUNDS + 1):
        lower, upper, _ = tdc.brackets(delay, high)
        picked = ranked(lower, upper, ranks)
        extra = np.unique(((lower + upper) / 2)[picked])
        more, _ = tdc.sweep(extra, vdd, f"{label}{index}")
        delay, high = np.concatenate([delay, extra]), np.concatenate([high, more])
    lower, upper, _ = tdc.brackets(delay, high)
    result = tdc.transfer((lower + upper) / 2)
    return {"lsb": result["lsb"], "offset": result["offset"]}


def fine_weights_at(entry, table, hdr, reference):
    """Fine weights and bend of a header moved to another temperature in proportion to its period at FINE_COARSE."""
    share = (1 / table[hdr, FINE_COARSE, 0]) / reference
    return [weight * share for weight in entry["fine"]], entry.get("bend", 0.0) * share


class Blocks:
    """Block runs at the corner's temperature and at the other extreme, and the model parameters fitted to them."""

    def __init__(self, own, other):
        _, vdd, _ = sim.corner()
        self.own, self.other = own, other
        self.full = set(sim.per_corner(FULL_HEADERS))
        own_plans = [header_deck(f"model_dco_h{hdr}", self.codes(hdr), partial=hdr not in self.full) for hdr in tuning.HEADERS]
        with temperature(other):
            other_plans = [header_deck(f"model_dco_other_h{hdr}", header_codes(hdr, False), OTHER_SPEED, hdr not in self.full)
                           for hdr in tuning.HEADERS]
        latency_name, latency_text = div.release_run(16, vdd)
        dco.run_pool([plan[:2] for plan in own_plans + other_plans] + [(latency_name, latency_text)], PARALLEL)

        self.table, self.other_table = deck_table(own_plans), deck_table(other_plans, OTHER_SPEED)
        divider_table = sim.read_wrdata(sim.context()[2] / f"{latency_name}.txt", div.COLUMNS)
        self.latency = div.judge_release(divider_table, vdd, 16, div.RELEASE_MHZ * 1e6)["latency"]
        if self.latency is None:
            raise sim.SimError("the divider gave no edge after its release")

        self.tdc = tdc_lsb_offset("model_tdc")
        with temperature(other):
            self.other_tdc = tdc_lsb_offset("model_tdc_other")

    def codes(self, hdr):
        return header_codes(hdr, True) if hdr in self.full else band_codes(hdr)

    def measure(self, hdr):
        """A partial header run again in full at both temperatures."""
        if hdr in self.full or hdr not in tuning.HEADERS:
            raise sim.SimError(f"header {hdr!r} cannot be measured in full again")
        plan = header_deck(f"model_dco_full_h{hdr}", header_codes(hdr, True))
        with temperature(self.other):
            other_plan = header_deck(f"model_dco_other_full_h{hdr}", header_codes(hdr, False), OTHER_SPEED)
        dco.run_pool([plan[:2], other_plan[:2]], PARALLEL)
        self.table = {code: hertz for code, hertz in self.table.items() if code[0] != hdr}
        self.table.update(deck_table([plan]))
        self.other_table.update(deck_table([other_plan], OTHER_SPEED))
        self.full.add(hdr)

    def parameters(self):
        own_tdc, other_tdc = self.tdc, self.other_tdc
        own_point = {"temp": float(self.own), "tdc_lsb": float(own_tdc["lsb"]),
                     "tdc_offset": float(own_tdc["lsb"] / 2 - own_tdc["offset"]), "headers": own_headers(self.table, self.full)}
        other_headers = {}
        for hdr, entry in own_point["headers"].items():
            points = {(c, 0): 1 / self.other_table[hdr, c, 0] for c in COARSE_POINTS}
            weights, bend = fine_weights_at(entry, self.other_table, hdr, 1 / self.table[hdr, FINE_COARSE, 0])
            # the coarse fit at the other extreme takes the fine weights as known
            coarse = np.polyfit(COARSE_POINTS, [points[c, 0] for c in COARSE_POINTS], 2)
            other_headers[hdr] = {"coarse": coarse.tolist(), "fine": weights, "bend": bend}
            if "scale" in entry:
                other_headers[hdr]["scale"] = entry["scale"]
            if entry.get("partial"):
                other_headers[hdr].update(partial=True, measured=entry["measured"])
        other_point = {"temp": self.other, "tdc_lsb": other_tdc["lsb"], "tdc_offset": other_tdc["lsb"] / 2 - other_tdc["offset"],
                       "headers": other_headers}
        return fit.parameters([own_point, other_point], fit.divider(self.latency, div.RELEASE_MHZ * 1e6))

    def check(self, code):
        """Frequency of a code of a header measured in full, from a deck of its own after the fit."""
        if code[0] not in self.full:
            raise sim.SimError(f"the check code {code} lies in a header that is not measured in full")
        plan = header_deck("model_dco_check", [code, code])
        dco.run_pool([plan[:2]], PARALLEL)
        return deck_table([plan])[code]

    @property
    def info(self):
        return {"latency": self.latency, "lsb": self.tdc["lsb"], "lsb_other": self.other_tdc["lsb"]}


# the loop on the model

def stored_codes(params, temp):
    plant = Plant(params, temp)
    return {mode: modes.choose(plant, mode) for mode in modes.MODES}


def calibrated(params, temp, codes, alpha, beta, notes=None):
    """kp, ki and the calibration's G/Delta of every mode at temp; a calibration that fails keeps the default gains."""
    defaults = getattr(controller, "DEFAULTS", {})
    default_kp, default_ki = defaults.get("DEFAULT_KP", DEFAULT_KP), defaults.get("DEFAULT_KI", DEFAULT_KI)
    gains = {}
    for mode, code in codes.items():
        try:
            reading = sampled.calibrate(params, temp, code.hdr, code.c, code.fine, 8 + mode)
            gains[mode] = (*sampled.gain_codes(alpha, beta, reading), reading)
        except ValueError as error:
            gains[mode] = (default_kp, default_ki, float("nan"))
            if notes is not None:
                notes.append(f"mode {mode} at {temp:g} C keeps the default gains, as cal_fail would: {error}")
    return gains


def locked(params, temp, code, kp, ki, mode, seed=0):
    plant = Plant(params, temp, seed)
    control = sampled.adapter(controller, kp=kp, ki=ki, hdr=code.hdr, c=code.c, fine=code.fine, ratio=8 + mode)
    trace = sampled.run(plant, control, LOCK_CYCLES)
    if not control.locked:
        raise ValueError(f"mode {mode} did not lock on the model at {temp:g} C")
    return plant, control, trace


def response_range(params, temp, codes, gains, latency):
    """Least and greatest bandwidth and greatest peaking over the modes and the fine codes that drift reaches."""
    plant = Plant(params, temp)
    found = []
    for mode, code in codes.items():
        kp, ki = gains[mode][:2]
        try:
            found.append(modes.responses(kp, ki, modes.local_gains(plant, code, 8 + mode), latency))
        except ValueError as error:
            raise ValueError(f"mode {mode} at ({code.hdr}, {code.c}, {code.fine}): {error}") from None
    found = np.concatenate(found)
    return found[:, 0].min(), found[:, 0].max(), found[:, 1].max()


def tracked(params, calibrated_at, run_at, codes, alpha, beta, latency):
    """Response range at run_at of gains calibrated at calibrated_at and rescaled by the tracking ramps."""
    gains = calibrated(params, calibrated_at, codes, alpha, beta)
    hot = Plant(params, run_at)
    moved, scaled = {}, {}
    for mode, code in codes.items():
        moved[mode] = modes.retune(hot, code, mode)
        kp, ki, reading = gains[mode]
        if not np.isfinite(reading):
            raise ValueError(f"mode {mode} failed calibration at {calibrated_at:g} C, so it has no gain to track from")
        plant, control, _ = locked(params, run_at, moved[mode], kp, ki, mode, seed=mode)
        ratio = reading / measure.track_gain(sampled.ramps(plant, control, RAMPS))
        ratio = min(max(ratio, 1 - TRACK_LIMIT), 1 + TRACK_LIMIT)
        scaled[mode] = (round(kp * ratio), round(ki * ratio), reading)
    return response_range(params, run_at, moved, scaled, latency)


ESTIMATES = {}


def device_noise(params, own, codes):
    """White FM h0 and the slow part's S_y of the oscillator at the codes of modes 8 and 0 (near 800 and 400 MHz), as
    (f0, h0, {"frequency", "density"}) in rising f0, from the noise bench's simulated sensitivities and device noise,
    or None while the project has no noise estimate."""
    if not (ROOT / "bench" / "noise.py").is_file():
        return None
    import noise

    plant = Plant(params, own)
    levels = []
    for label, mode in (("model_noise_fast", 8), ("model_noise_slow", 0)):
        code = (codes[mode].hdr, codes[mode].c, codes[mode].fine)
        # a fit worked out again keeps the estimates at codes that it leaves where they were
        if (label, code) not in ESTIMATES:
            ESTIMATES[label, code] = noise.estimate(code, plant.frequency(*code), label, divider=False, parallel=PARALLEL)
        result = ESTIMATES[label, code]
        f0 = result["f0"]
        frequency, density = slow_spectrum(noise.slow_frequency_noise(result))
        levels.append((f0, noise.summary(result)["white_fm_rad2hz"] / f0 ** 2, {"frequency": frequency, "density": density}))
    return sorted(levels, key=lambda level: level[0])


def noise_at(levels, frequency):
    """h0 and the slow part's S_y at frequency, each linear in frequency between the two estimates and held beyond them,
    as the plant's noise parameters."""
    (low, low_white, low_slow), (high, high_white, high_slow) = levels
    if not 0 < low < high:
        raise ValueError(f"the noise estimates at {low:g} and {high:g} Hz do not span a range")
    (grid, lower), (other, upper) = slow_spectrum(low_slow), slow_spectrum(high_slow)
    if not np.array_equal(grid, other):
        raise ValueError("the two noise estimates' slow parts lie on different frequencies")
    share = min(max((frequency - low) / (high - low), 0.0), 1.0)
    return {"white": low_white + share * (high_white - low_white),
            "slow": {"frequency": grid, "density": lower + share * (upper - lower)}}


def jitter(params, temp, codes, gains, levels):
    """Worst mode's integrated jitter of the locked model with device noise injected every REF cycle."""
    found = {}
    for mode, code in codes.items():
        kp, ki = gains[mode][:2]
        noisy = dict(params, noise=noise_at(levels, modes.target(mode)))
        plant, control, _ = locked(noisy, temp, code, kp, ki, mode, seed=100 + mode)
        trace = sampled.run(plant, control, JITTER_CYCLES)
        found[mode] = measure.integrated_jitter(trace.array("tau"))
    return measure.largest(found)


def emulated_figures(params, own):
    """Figures for the PI-only controller reference, with the band search, calibration and tracking done
    here as the architecture states them."""
    latency = sampled.Reference.latency
    alpha = 0.165
    beta = alpha ** 2 / 8
    figures, notes, failures = {}, [], []
    try:
        codes = stored_codes(params, own)
    except ValueError as error:
        failures.append(f"band search at {own:g} C: {error}")
        return figures, None, None, notes, failures
    gains = calibrated(params, own, codes, alpha, beta, notes)
    for mode, code in codes.items():
        figures[f"mode{mode}_code"] = code.hdr * 10000 + code.c * 1000 + code.fine
        figures[f"mode{mode}_gain"] = gains[mode][2]
    try:
        low, high, peaking = response_range(params, own, codes, gains, latency)
        figures.update(bw_min_mhz=low / 1e6, bw_max_mhz=high / 1e6, peaking_db=peaking)
    except ValueError as error:
        failures.append(f"bandwidth: {error}")

    try:
        cross = np.array([tracked(params, first, second, stored_codes(params, first), alpha, beta, latency)
                          for first, second in (EXTREMES, EXTREMES[::-1])])
        figures.update(bw_cross_min_mhz=cross[:, 0].min() / 1e6, bw_cross_max_mhz=cross[:, 1].max() / 1e6,
                       peaking_cross_db=cross[:, 2].max())
    except ValueError as error:
        failures.append(f"bandwidth across temperature: {error}")
    notes.append("the controller reference has no mode changes, so no relock figure")
    return figures, codes, gains, notes, failures


def loop_figures(params, own):
    """Figures of the fitted model, notes on them, and the failures that left some out."""
    whole = hasattr(controller, "DEFAULTS")
    figures, codes, gains, notes, failures = (whole_figures if whole else emulated_figures)(params, own)
    if codes is None:
        return figures, notes, failures, codes
    cold, hot = Plant(params, EXTREMES[0]), Plant(params, EXTREMES[1])
    own_plant = Plant(params, own)

    try:
        plant_at = modes.plants(params)
        rooms = {mode: modes.room(own_plant, code, mode, modes.spread(plant_at, code)) for mode, code in codes.items()}
        room_mode, figures["drift_room_ratio"] = measure.least(rooms)
        notes.append(f"least drift room in mode {room_mode}")
    except ValueError as error:
        failures.append(f"drift room: {error}")

    try:
        residuals, ends = {}, []
        for store, run in ((cold, hot), (hot, cold)):
            stored = {}
            for mode in modes.MODES:
                stored[mode], end = modes.stored(store, mode)
                if end:
                    ends.append(f"mode {mode} at {store.temperature:g} C")
            for first in modes.MODES:
                for second in modes.MODES:
                    if first != second:
                        residuals[store.temperature, first, second] = abs(modes.residual(stored, first, second, store, run)) * 100
        key, figures["drift_residual_pct"] = measure.largest(residuals)
        notes.append(f"largest drift residual stored at {key[0]:g} C, from mode {key[1]} to mode {key[2]}")
        if ends:
            notes.append("stored at the nearest end of a header's span, as with range_fail, for a target that no header reaches: "
                         + ", ".join(ends))
    except ValueError as error:
        failures.append(f"drift residual: {error}")

    try:
        levels = device_noise(params, own, codes)
    except (sim.SimError, ValueError) as error:
        failures.append(f"device noise: {error}")
        levels = None
    if levels is None:
        notes.append("no device-noise estimate, so no jitter figure")
    else:
        for frequency, white, slow in levels:
            offsets = np.array([1e4, 1e6])
            low, high = offsets * extended(slow["frequency"], slow["density"], offsets)
            notes.append(f"device noise at {frequency / 1e6:.1f} MHz: h0 {white:.3g} /Hz, f S_y of the slow part {low:.3g} "
                         f"at 10 kHz and {high:.3g} at 1 MHz, an estimate from simulated sensitivities and device noise")
        try:
            mode, value = (whole_jitter(params, own, levels) if whole else jitter(params, own, codes, gains, levels))
            figures["jitter_ps"] = value * 1e12
            notes.append(f"jitter_ps is an estimate from simulated sensitivities and device noise in the quantised model "
                         f"with a noiseless reference, worst in mode {mode}")
        except ValueError as error:
            failures.append(f"jitter: {error}")
    return figures, notes, failures, codes


def whole_jitter(params, own, levels):
    """Worst mode's integrated jitter with the whole controller, each mode's noise scaled to its target."""
    run = switching.Session(Plant(params, own, seed=7), sampled.adapter(controller))
    run.cold_start(0)
    found = {}
    for mode in modes.MODES:
        run.plant.set_noise(**noise_at(levels, modes.target(mode)))
        run.change(mode)
        start = len(run.trace.tau)
        for _ in range(JITTER_CYCLES):
            run.advance()
        found[mode] = measure.integrated_jitter(np.asarray(run.trace.tau[start:]))
    return measure.largest(found)


def whole_figures(params, own):
    """Figures from the whole controller's reference, which runs its own band search, calibration,
    tracking and mode changes around the plant."""
    figures, notes, failures = {}, [], []
    run = switching.Session(Plant(params, own), sampled.adapter(controller))
    try:
        run.cold_start(8)
    except ValueError as error:
        failures.append(f"cold start at {own:g} C: {error}")
    entries = run.control.controller.entries
    codes = {mode: modes.Code(entry["hdr"], entry["coarse"], entry["fine"]) for mode, entry in enumerate(entries)}
    gains = {mode: (entry["kp"], entry["ki"], np.nan) for mode, entry in enumerate(entries)}
    for mode, entry in enumerate(entries):
        figures[f"mode{mode}_code"] = entry["hdr"] * 10000 + entry["coarse"] * 1000 + entry["fine"]
        if entry["cal_fail"] or entry["range_fail"]:
            notes.append(f"mode {mode} stored with cal_fail {entry['cal_fail']} and range_fail {entry['range_fail']}")
    try:
        low, high, peaking = response_range(params, own, codes, gains, sampled.Sequenced.latency)
        figures.update(bw_min_mhz=low / 1e6, bw_max_mhz=high / 1e6, peaking_db=peaking)
    except ValueError as error:
        failures.append(f"bandwidth: {error}")

    relocks, overshoots, responses, lost, unreached = {}, {}, [], 0, []
    try:
        for store, run_at in (EXTREMES, EXTREMES[::-1]):
            run = switching.Session(Plant(params, store, seed=11 if store < run_at else 13), sampled.adapter(controller, TRACK_PERIOD=TRACK_PERIOD))
            # the start runs in the mode that the own-temperature start used, and the tour then begins with a change to mode 0
            run.cold_start(8)
            for index in range(TEMPERATURE_CYCLES):
                run.plant.temperature = store + (run_at - store) * index / TEMPERATURE_CYCLES
                run.advance()
            for _ in range((TRACK_PERIOD + RAMP_CYCLES) * (controller.DEFAULTS["TRACK_RAMPS"] + 2)):
                run.advance()
            notes.append(f"stored at {store:g} C and run at {run_at:g} C, tracking holds the gains at "
                         f"{run.control.controller.ratio / controller.RATIO_ONE:.3f} of their calibration")
            run.change(0)
            order = switching.tour()
            for shift in SHIFTS:
                for first, second in zip(order[:-1], order[1:]):
                    result = run.change(second, window=RELOCK_WINDOW, shift=shift)
                    key = (store, first, second, shift)
                    relocks[key], overshoots[key] = result["relock"], result["overshoot"]
                    lost += result["lost"]
                    state = run.control.controller
                    now = run.control.codes
                    try:
                        local = modes.local_gains(run.plant, modes.Code(now.hdr, now.c, now.fine), 8 + second)
                        responses.append(modes.responses(state.kp, state.ki, local, sampled.Sequenced.latency))
                    except ValueError as error:
                        unreached.append((key, str(error)))
    except ValueError as error:
        failures.append(f"mode changes: {error}")
        return figures, codes, gains, notes, failures

    found, said = relock_figures(relocks, RELOCK_WINDOW)
    figures.update(found)
    notes.extend(said)
    if all(np.isfinite(value) for value in overshoots.values()):
        figures["overshoot_ratio"] = measure.largest(overshoots)[1]
    else:
        notes.append(f"{sum(not np.isfinite(value) for value in overshoots.values())} mode changes gave no oscillator edge "
                     "to read a shortest period from, so no overshoot figure")
    if lost:
        notes.append(f"lock_lost fired in {lost} of {len(relocks)} mode changes")
    if unreached:
        (store, first, second, shift), error = unreached[0]
        failures.append(f"bandwidth across temperature: {len(unreached)} of {len(relocks)} loads have no local gain, the first "
                        f"stored at {store:g} C from mode {first} to {second}: {error}")
        if responses:
            found = np.concatenate(responses)
            notes.append(f"the other {len(relocks) - len(unreached)} loads give {found[:, 0].min() / 1e6:.3g} to "
                         f"{found[:, 0].max() / 1e6:.3g} MHz and at most {found[:, 1].max():.3g} dB")
    else:
        found = np.concatenate(responses)
        figures.update(bw_cross_min_mhz=found[:, 0].min() / 1e6, bw_cross_max_mhz=found[:, 0].max() / 1e6,
                       peaking_cross_db=found[:, 1].max())
    return figures, codes, gains, notes, failures


def trim_rule(hertz):
    """The trim code that the controller's rule picks from a ring running at hertz, and the count it reads."""
    if not hertz > 0:
        raise ValueError(f"the trim rule needs a positive frequency, not {hertz!r}")
    count = int(hertz / TRIM_RATIO * TRIM_CYCLES / switching.REFERENCE_HZ)
    return next((code for code, least in enumerate(TRIM_COUNTS) if count >= least), len(TRIM_COUNTS)), count


def trim_figures(params, temps, expected):
    """The trim rule applied to the fitted frequency at TRIM_CODE at each temperature, whether it picks the expected
    code at all of them, and the counts. A header read only at the ends of its span is taken from its band fit."""
    figures = {}
    picked = []
    for name, temp in temps:
        plant = Plant(params, temp)
        plant.partial = set()
        code, count = trim_rule(plant.frequency(*TRIM_CODE))
        figures[f"trim_count_{name}"] = count
        figures[f"trim_code_{name}"] = code
        picked.append(code)
    figures["trim_code_ok"] = int(all(code == expected for code in picked))
    return figures


def relock_figures(relocks, window):
    """relock_us as the worst of {(stored at, from, to, shift): seconds}, where a change that never settled
    within the window of that many REF cycles reads as the window's length, and notes that say which."""
    if not relocks:
        raise ValueError("no mode change to read a relock time from")
    figures, notes = {}, []
    settled = {key: value for key, value in relocks.items() if np.isfinite(value)}
    unsettled = sorted(key for key in relocks if key not in settled)
    figures["relock_unsettled"] = len(unsettled)
    if settled:
        key, worst = measure.largest(settled)
        figures["relock_settled_us"] = worst * 1e6
        notes.append(f"worst settled relock stored at {key[0]:g} C, mode {key[1]} to {key[2]}, realigned phase {key[3]}")
    if unsettled:
        figures["relock_us"] = window / switching.REFERENCE_HZ * 1e6
        notes.append(f"{len(unsettled)} of {len(relocks)} mode changes had not settled within 200 ps by the end of the "
                     f"{window}-cycle window, so relock_us reads the window's length, a lower bound")
        pairs = sorted({key[:3] for key in unsettled})
        notes.append("unsettled changes (stored at, from, to): " + ", ".join(f"{a:g} {b}>{c}" for a, b, c in pairs))
    else:
        figures["relock_us"] = figures["relock_settled_us"]
    return figures, notes


def main():
    began = cpu_seconds(), time.time()
    corner, _, own = sim.corner()
    other = EXTREMES[0] if own > sum(EXTREMES) / 2 else EXTREMES[1]
    blocks = Blocks(own, other)
    for _ in tuning.HEADERS:
        params = blocks.parameters()
        # the fitted parameters stay in the run folder, so that the loop's figures can be read again without the block runs
        (sim.context()[2] / "model_params.json").write_text(json.dumps(params, indent=1, default=float))
        try:
            figures, notes, failures, codes = loop_figures(params, own)
            break
        except Unmeasured as missing:
            print(f"model: {missing}, so it is measured in full and the figures are worked out again", file=sys.stderr)
            blocks.measure(missing.hdr)
    else:
        raise sim.SimError("the loop figures still run a header that is not measured in full")
    info = blocks.info
    if codes is None or 8 not in codes:
        failures.append("no stored code of mode 8, so no check of the fit")
    else:
        check = check_code(codes[8].hdr, codes[8].c, codes[8].fine)
        measured = blocks.check(check)
        figures["dco_check_error_pct"] = (Plant(params, own).frequency(*check) / measured - 1) * 100
        figures["dco_check_code"] = check[0] * 10000 + check[1] * 1000 + check[2]
        notes.append(f"dco_check_error_pct is the fit's error at {check}, off every fitted row, from mode 8's stored "
                     f"code ({codes[8].hdr}, {codes[8].c}, {codes[8].fine})")

    trim = getattr(tuning, "TRIM", None)
    if trim is None:
        notes.append("the ring has no bias trim, so no trim figure")
    elif TRIM_CODE[0] not in tuning.HEADERS:
        failures.append(f"trim rule: header {TRIM_CODE[0]} is not in the ring")
    else:
        expected = sim.per_corner(trim)
        figures.update(trim_figures(params, (("own", own), ("other", other)), expected))
        notes.append(f"trim_code_ok: the trim rule on the fitted frequency at {TRIM_CODE}, at {own:g} and {other:g} C, "
                     f"against the corner's code {expected}; the fit runs at that code, where the rule counts at code 1"
                     + ("" if TRIM_CODE[0] in blocks.full else f", and header {TRIM_CODE[0]} from its span's ends alone"))

    print(f"lsb_ps = {info['lsb'] * 1e12:.2f}")
    print(f"lsb_other_ps = {info['lsb_other'] * 1e12:.2f}")
    print(f"other_temp = {other:g}")
    print(f"div_latency_cycles = {info['latency']:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")
    print(f"model: every loop figure is from the sampled model fitted at {corner}, {own:g} and {other:g} C", file=sys.stderr)
    for note in notes:
        print(f"model: {note}", file=sys.stderr)
    print(f"cpu_s = {cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)
    # a figure that could not be computed is left out, so its row fails as not measured while the others are judged
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
