"""Open-loop phase noise of the oscillator and the locked loop's jitter, estimated from simulated sensitivities and device noise.

ngspice's devices are silent in transient, so the estimate has two halves. Small charge kicks in one
transient give each ring node's impulse sensitivity, and .noise with the ring held at states along its
cycle gives every device's current noise density at each node. Their combination follows Hajimiri and
Lee, "A general theory of phase noise in electrical oscillators" (IEEE JSSC, 1998). The sampled loop model
then runs on the estimate near 400 MHz, with the reference taken as noiseless.
"""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

import dco
import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import controller  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import sampled  # noqa: E402
import switching  # noqa: E402
from plant import LINE_UNITS, Plant, slow_spectrum  # noqa: E402

TARGETS = (800e6, 400e6)
PARALLEL = int(os.environ.get("NOISE_PARALLEL", "2"))
CHOICE_SETTLE = 5e-9
CHOICE_FASTEST = 0.8e9
# header 1 at mid codes runs near 210 MHz at ss and 125 C, so the window holds six of its cycles
CHOICE_WINDOW = 30e-9

# kicks
KICK_CHARGE = 4e-15
LINEARITY_SCALE = -2
KICK_EDGE = 10e-12
KICKS_PER_NODE = 6
KICK_SPACING = 3
VRING_KICKS = 2
VRING_SPACING = 5
SETTLE = 8e-9
READ_AFTER = 1.5
VRING_READ_AFTER = 3

# at 50 steps a cycle of its own frequency the ring runs some 4% fast at 400 MHz and a kick's
# shift moves by half from run to run, so the kick runs take twice that
STEPS_PER_CYCLE = 100
MAX_NONLINEARITY = 0.5

# nodes, as reached through the ring's instance
PROBES = {"osc": "osc", "r1": "xring.r1", "r2": "xring.r2", "vring": "vring"}
RING_NODES = ("osc", "r1", "r2")

# noise
BIAS_POINTS = 10
SENSE_OHMS = 1
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e9, 2
WHITE_FROM = 100e6
BUFFER_STOP = 10e9
# header segments, their switches, dump path and switch drivers
HEADER_DEVICES = ("xmph", "xmps", "xmpd", "xmrl", "xrl", "xmrf", "xmh", "xmb", "xmq")
SOURCES = ("ring", "header_bias", "buffer")

OFFSETS = np.logspace(4, 8, 41)
REF_PERIOD = 20e-9

# loop model at the slow code
LOOP_RATIO = 8
# the tdc bench's LSB at each corner, worse of its two sweep orders (schematic, the driven-feedback flop), which
# this bench takes as given
TDC_LSB = {"tt": 27.40e-12, "ss": 35.13e-12, "ff": 21.73e-12}
STEP_SPAN = 16
SEEDS = (100, 101, 102, 103)
# shares of its step to which a quantiser left out of a run by source is cut
QUIET_SHARES = (1 / 8, 1 / 4, 1 / 2)
SLEW_QUIET = 1 / 2
DEVICE_SOURCES = ("ring", "header_bias")
RESET_CYCLES = 4
LOCK_LIMIT = 5000
SETTLE_CYCLES = 400


# code choice

def frequencies(groups, name):
    """Frequencies of codes from tuning's stepped runs, one for each group of codes, each ngspice on one thread.

    The codes only need to land near their targets, because the kick runs measure their own frequency,
    so the steps are set for 800 MHz, the settling is cut and the divider's clock input stands in for the divider.
    """
    decks = tuning.sweep_decks(name, groups, settle=CHOICE_SETTLE, window=CHOICE_WINDOW, fastest=CHOICE_FASTEST, divider=False)
    dco.run_pool([(label, one_thread(text)) for label, text, _ in decks], PARALLEL)
    result = []
    for label, _, codes in decks:
        result += tuning.read_sweep(label, codes, settle=CHOICE_SETTLE, window=CHOICE_WINDOW)
    return result


def one_thread(text):
    if text.count("\n.control\n") != 1:
        raise sim.SimError("a deck without exactly one control section")
    return text.replace("\n.control\n", "\n.control\nset num_threads=1\n")


def choose_codes(targets=TARGETS):
    """Codes near each target: the header from a sweep at mid codes, then the coarse code from the period's line."""
    swept = distinct_headers()
    mid = [(hdr, tuning.COARSE_MID, tuning.FINE_MID) for hdr in swept]
    headers = dict(zip(swept, frequencies(tuning.split(mid, PARALLEL), "noise_header")))
    chosen = {target: tuning.nearest(headers, target) for target in targets}

    # one run for each header, because 5 ns after a header step the frequency is still several percent off
    ends = [[(chosen[target], 0, tuning.FINE_MID), (chosen[target], tuning.COARSE_TOP, tuning.FINE_MID)] for target in targets]
    measured = frequencies(ends, "noise_coarse")

    codes = []
    for index, target in enumerate(targets):
        fast, slow = measured[2 * index], measured[2 * index + 1]
        c, period = coarse_for(fast, slow, target)
        codes.append(((chosen[target], c, tuning.FINE_MID), 1 / period))
    return codes


def distinct_headers(headers=tuning.HEADERS):
    """Headers less those whose code is a multiple of four, which carry the current of the header below them."""
    return tuple(hdr for hdr in headers if hdr % 4)


def coarse_for(f_fast, f_slow, target, top=None):
    """Coarse code and its expected period, with the period taken as linear in the coarse code."""
    top = tuning.COARSE_TOP if top is None else top
    if not f_fast > f_slow > 0:
        raise sim.SimError(f"coarse code 0 runs at {f_fast:g} Hz, not above the top code's {f_slow:g} Hz")
    share = (1 / target - 1 / f_fast) / (1 / f_slow - 1 / f_fast)
    c = int(min(top, max(0, round(share * top))))
    return c, 1 / f_fast + c / top * (1 / f_slow - 1 / f_fast)


# kick transient

def kick_plan(period, start=SETTLE):
    """(node, time) of every kick: ring nodes in turn at golden-ratio phases, then vring at wider spacing."""
    plan, moment = [], start
    golden = (math.sqrt(5) - 1) / 2
    for index in range(KICKS_PER_NODE * len(RING_NODES)):
        moment = start + (index * KICK_SPACING + (index * golden) % 1) * period
        plan.append((RING_NODES[index % len(RING_NODES)], moment))
    base = moment + KICK_SPACING * period
    for index in range(VRING_KICKS):
        plan.append(("vring", base + (index * VRING_SPACING + (index * golden) % 1) * period))
    return plan, plan[-1][1] + VRING_SPACING * period


def kick_sources(plan, charge):
    """One current source a node, injecting triangles of the given charge; a charge of 0 keeps the breakpoints."""
    peak = charge / KICK_EDGE
    lines = []
    for node in PROBES:
        times = [moment for name, moment in plan if name == node]
        points = ["0 0"]
        for moment in times:
            points.append(f"{moment - KICK_EDGE:.6e} 0 {moment:.6e} {peak:.6g} {moment + KICK_EDGE:.6e} 0")
        lines.append(f"ikick_{node} 0 {PROBES[node]} pwl({' '.join(points)})")
    return lines


def oscillator(code, extra=(), divider=True):
    vdd = sim.corner()[1]
    return [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, code)]),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider),
        *extra,
    ]


def transient_deck(name, code, period, plan, stop, charge, divider=True):
    folder = sim.context()[2]
    step = period / STEPS_PER_CYCLE
    body = oscillator(code, kick_sources(plan, charge), divider) + [
        # same start as the tuning benches, so the restorer starts decided
        ".ic v(osc)=0 v(xbuf.x)=0.25",
        f".tran {step:.4g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat v(osc) v(xring.r1) v(xring.r2) v(vring) v(xbuf.x) v(xbuf.y)",
        ".endc",
    ]
    return sim.deck(f"larvet oscillator kicks {name}", "\n".join(body))


WAVES = ["osc", "r1", "r2", "vring", "x", "y"]


def edges(time, value, level):
    """Times at which value crosses level either way, each from the cubic through the four samples around it.

    Linear interpolation at 50 steps a cycle leaves errors near 1 ps that move with the time grid, as large
    as the shifts that the kicks leave, so the cubic is needed here.
    """
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 4 or not np.all(np.isfinite(value)):
        raise sim.SimError("a waveform is empty, ragged or not finite")
    above = value >= 0
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        low, high = max(index - 1, 0), min(index + 3, time.size)
        linear = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        scale = time[index + 1] - time[index]
        offsets = (time[low:high] - linear) / scale
        poly = np.polynomial.Polynomial.fit(offsets, value[low:high], high - low - 1, domain=[-1, 1], window=[-1, 1])
        slope = poly.deriv()
        x = 0.0
        for _ in range(8):
            x -= poly(x) / slope(x)
        # a cubic that bends away keeps the linear crossing
        if not -1.5 < x < 1.5:
            x = 0.0
        found.append(linear + x * scale)
    return np.array(found)


def settled_shifts(reference, kicked, moments, period, read_after=READ_AFTER):
    """Edge delay that each kick leaves, in s, from the edges of a run without kicks and of the kicked run.

    Each kick's shift is the mean delay of the edges between read_after periods after it (one value, or one
    for each kick) and the next kick, less the same before it. The kicks move the last edge to either side of
    the run's end, so one edge left unpaired there is dropped. Any other edge missing in either run fails.
    """
    reference, kicked = np.asarray(reference, float), np.asarray(kicked, float)
    read_after = np.broadcast_to(np.asarray(read_after, float), (len(moments),))
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1 or count < 4:
        raise sim.SimError(f"the kicked run has {kicked.size} edges against {reference.size} without kicks")
    reference, kicked = reference[:count], kicked[:count]
    delay = kicked - reference
    if np.max(np.abs(delay)) > period / 4:
        raise sim.SimError("an edge moved by more than a quarter period, so the runs do not pair")
    moments = list(moments)
    bounds = moments[1:] + [reference[-1] + period]
    levels = [0.0]
    for moment, bound, wait in zip(moments, bounds, read_after):
        window = (reference > moment + wait * period) & (reference < bound)
        if np.count_nonzero(window) < 2:
            raise sim.SimError(f"fewer than two edges settle after the kick at {moment:g} s")
        levels.append(float(np.mean(delay[window])))
    return np.diff(levels)


def cycle_phase(rising, moments):
    """Phase in the cycle (0 to 1) of each moment, counted from the rising edge before it."""
    rising = np.asarray(rising, float)
    phases = []
    for moment in moments:
        index = np.searchsorted(rising, moment) - 1
        if index < 0 or index + 1 >= rising.size:
            raise sim.SimError(f"no whole cycle around {moment:g} s")
        phases.append((moment - rising[index]) / (rising[index + 1] - rising[index]))
    return np.array(phases)


def periodic(phases, values, at):
    """Linear interpolation of a function over the cycle, sampled at phases, read at the phases at."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases, float)[order], np.asarray(values, float)[order]
    if phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("the sensitivity needs at least two distinct phases")
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    values = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 1.0), wrapped, values)


# frozen cycle

def bias_times(rising, points=BIAS_POINTS):
    """Times of evenly spaced states along the cycle between the last two rising edges."""
    first, second = rising[-2], rising[-1]
    return first + (np.arange(points) + 0.5) / points * (second - first)


def noise_deck(name, code, states, buffer_state, divider=True):
    """.noise at each held state, with each node's current read through a noiseless SENSE_OHMS."""
    folder = sim.context()[2]
    hold = {**PROBES, "x": "xbuf.x"}
    extra = []
    for node, probe in hold.items():
        extra += [f"vhold_{node} hold_{node} 0 0", f"rsense_{node} hold_{node} {probe} {SENSE_OHMS} noisy=0"]
    control = ["set num_threads=1", "set filetype=ascii"]
    # a summary at every point makes ngspice keep each device's own density
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1"
    # every noise analysis adds a spectrum plot and an integrated one, numbered in turn
    plot = 1
    for index, state in enumerate(states):
        control += [f"alter vhold_{node} dc={state[node]:.6f}" for node in hold]
        for node in PROBES:
            control += [f"noise v({PROBES[node]}) vsup {sweep}", f"write {folder / name}_{index}_{node}.raw noise{plot}.all"]
            plot += 2

    # restorer alone: x held at the state where y crosses mid-supply, y free
    control += [f"alter vhold_{node} dc={buffer_state[node]:.6f}" for node in hold]
    control += [f"noise v(xbuf.y) vsup dec {NOISE_PER_DECADE} {NOISE_START:g} {BUFFER_STOP:g} 1",
                f"write {folder / name}_buffer.raw noise{plot}.all"]
    # .noise needs an input with an ac value, though only the output density is read
    body = [line + " ac 1" if line.startswith("vsup ") else line for line in oscillator(code, extra, divider)]
    body += [".control", *control, ".endc"]
    return sim.deck(f"larvet oscillator noise {name}", "\n".join(body))


def read_raw(path):
    """Vectors of an ASCII rawfile of one real plot, by name."""
    path = Path(path)
    if not path.is_file():
        raise sim.SimError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise sim.SimError(f"{path.name} is not an ASCII rawfile") from None
    if len(values) != points * (count + 1):
        raise sim.SimError(f"{path.name} holds {len(values)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(values, float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise sim.SimError(f"{path.name} holds a value that is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """Output noise density of each device in V^2/Hz, from its own total where ngspice gives one."""
    names = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    if "frequency" not in vectors or not names:
        raise sim.SimError("the noise plot has no frequency or no device noise")
    devices = {}
    for name in names:
        cuts = [match.start() for match in re.finditer(r"[._]", name)][1:]
        if any(name[:cut] in names for cut in cuts):
            continue
        density = np.asarray(vectors[name], float)
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise sim.SimError(f"{name} has a negative or non-finite noise density")
        devices[name[len("onoise") + 1:]] = density ** 2
    return devices


def source_of(device):
    """The source group of a device named as in ngspice's noise plot, or None for the bench's own code drivers."""
    path = device.split(".")
    if "xbias" in path:
        return "header_bias"
    if "xbuf" in path or "xdiv" in path:
        return "buffer"
    if "xring" in path:
        inside = path[path.index("xring") + 1] if path.index("xring") + 1 < len(path) else ""
        return "header_bias" if inside.startswith(HEADER_DEVICES) else "ring"
    if "." not in device:
        return None
    raise sim.SimError(f"noise source {device} belongs to no block")


def split_white(frequency, density, white_from=WHITE_FROM):
    """White floor (the density at white_from) and the slow excess above it at every frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    white = float(np.interp(np.log(white_from), np.log(frequency), density))
    return white, np.clip(density - white, 0, None)


# combination

def phase_noise(sensitivity, white, slow, frequency):
    """One-sided phase noise S_phi(f) in rad^2/Hz at the frequencies of the slow part, and the white FM coefficient.

    sensitivity[node] holds h(x) in rad/C at the bias points, white[device][node] the white current density
    in A^2/Hz at those points and slow[device][node] the slow excess, shape (points, frequencies). White noise
    enters through the mean of h^2, slow noise through the square of the mean of h times its rms, and
    S_phi = S_phidot / (2 pi f)^2.
    """
    frequency = np.asarray(frequency, float)
    rate_white = 0.0
    rate_slow = np.zeros_like(frequency)
    for device in white:
        for node, density in white[device].items():
            h = np.asarray(sensitivity[node], float)
            rate_white += float(np.mean(h ** 2 * np.asarray(density, float)))
            amplitude = np.sqrt(np.asarray(slow[device][node], float))
            rate_slow = rate_slow + np.mean(h[:, None] * amplitude, axis=0) ** 2
    a = rate_white / (2 * math.pi) ** 2
    return a, rate_slow / (2 * math.pi * frequency) ** 2


def flicker_coefficient(frequency, slow_phase, low=1e4, high=1e6):
    """b of S_phi = b / f^3, the mean of S_phi f^3 over low to high in a log sense."""
    frequency, slow_phase = np.asarray(frequency, float), np.asarray(slow_phase, float)
    inside = (frequency >= low) & (frequency <= high) & (slow_phase > 0)
    if np.count_nonzero(inside) < 2:
        return 0.0
    return float(np.exp(np.mean(np.log(slow_phase[inside] * frequency[inside] ** 3))))


def spectrum(a, b, floor, offsets):
    """S_phi(f) in rad^2/Hz of white FM a/f^2, flicker FM b/f^3 and a white phase floor."""
    offsets = np.asarray(offsets, float)
    return a / offsets ** 2 + b / offsets ** 3 + floor


def dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided S_phi, as S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def accumulated_jitter(a, f0, span=REF_PERIOD):
    """rms time error that white FM of coefficient a builds up over span, in s: sqrt(a span / 2) / f0."""
    if a < 0 or f0 <= 0 or span <= 0:
        raise ValueError("the coefficient, frequency and span must be positive")
    return math.sqrt(a * span / 2) / f0


def white_variance(frequency, density, white_from=WHITE_FROM):
    """Variance of a voltage noise density with its slow excess below white_from cut to the level there."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    level = float(np.interp(np.log(white_from), np.log(frequency), density))
    clipped = np.where(frequency < white_from, np.minimum(density, level), density)
    return float(np.trapezoid(clipped, frequency))


def edge_floor(sigma_t, f0):
    """One-sided white phase floor in rad^2/Hz of independent edge jitter sigma_t, one edge a cycle."""
    return (2 * math.pi * f0) ** 2 * 2 * sigma_t ** 2 / f0


# the run

def waves(name):
    return sim.read_wrdata(sim.context()[2] / f"{name}.dat", WAVES)


def transients(label, code, period, divider=True):
    plan, stop = kick_plan(period)
    kinds = [("still", 0.0), ("kick", KICK_CHARGE), ("check", LINEARITY_SCALE * KICK_CHARGE)]
    return plan, [(f"{label}_{kind}", transient_deck(f"{label}_{kind}", code, period, plan, stop, charge, divider))
                  for kind, charge in kinds]


def middle(time, value, skip=SETTLE / 2):
    """Middle of a waveform's swing after skip seconds."""
    inside = np.asarray(value, float)[np.asarray(time, float) > skip]
    if inside.size < 10 or inside.max() - inside.min() < 0.2:
        raise sim.SimError("the ring does not swing")
    return (inside.max() + inside.min()) / 2


def small_signal(first, second, scale):
    """Sensitivity with the term in the square of the charge cancelled, from readings at q and scale q.

    With shift / charge = s + c q at both sizes, s = (scale r1 - r2) / (scale - 1).
    """
    first, second = np.asarray(first, float), np.asarray(second, float)
    if scale == 1:
        raise ValueError("two equal kick sizes cannot cancel the second order")
    return (scale * first - second) / (scale - 1)


def mismatch(first, second):
    """rms difference of two readings of the same sensitivities, as a share of their rms."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    mean = (first + second) / 2
    if first.shape != second.shape or not np.any(mean):
        raise ValueError("the two readings do not pair")
    return float(np.sqrt(np.mean((first - second) ** 2) / np.mean(mean ** 2)))


def sensitivities(label, plan):
    """h(x) in rad/C of every node at its kicks' phases, with the frequency and the share of the second order.

    Where the sensitivity changes sign a kick's shift holds a large term in the square of its charge, so
    the two sizes (q and LINEARITY_SCALE q, of the other sign) are combined to cancel it.
    """
    still, kick, check = waves(f"{label}_still"), waves(f"{label}_kick"), waves(f"{label}_check")
    level = middle(still["time"], still["osc"])
    rising = sim.crossings(still["time"], still["osc"], level)
    rising = rising[rising > SETTLE / 2]
    if rising.size < 10:
        raise sim.SimError(f"{label}: the ring gives only {rising.size} rising edges")
    period = float(np.mean(np.diff(rising)))

    reference = edges(still["time"], still["osc"], level)
    moments = [moment for _, moment in plan]
    wait = [VRING_READ_AFTER if node == "vring" else READ_AFTER for node, _ in plan]
    first = settled_shifts(reference, edges(kick["time"], kick["osc"], level), moments, period, wait) / KICK_CHARGE
    second = settled_shifts(reference, edges(check["time"], check["osc"], level), moments, period, wait)
    second = second / (LINEARITY_SCALE * KICK_CHARGE)
    per_charge = small_signal(first, second, LINEARITY_SCALE)
    ring = np.array([node in RING_NODES for node, _ in plan])
    nonlinearity = mismatch(first[ring], second[ring])

    phases = cycle_phase(rising, moments)
    table = {}
    for node in PROBES:
        picked = np.array([name == node for name, _ in plan])
        # a delayed edge is a lost phase, so h is -2 pi f times the delay per charge
        table[node] = (phases[picked], -2 * math.pi / period * per_charge[picked])
    return table, 1 / period, rising, nonlinearity


def held_states(label, rising):
    """States to hold for .noise, from the last whole cycle of the run without kicks, where vring and vbp have
    settled furthest, and the state and slope of the restorer where its output rises through mid-supply."""
    still = waves(f"{label}_still")
    before = rising[-2:]
    times = bias_times(before)
    states = [{node: float(np.interp(moment, still["time"], still[node])) for node in PROBES} for moment in times]
    for state, moment in zip(states, times):
        state["x"] = float(np.interp(moment, still["time"], still["x"]))
    phases = (times - before[-2]) / (before[-1] - before[-2])

    vdd = sim.corner()[1]
    cross = sim.crossings(still["time"], still["y"], vdd / 2, True)
    cross = cross[cross > before[-2] - (before[-1] - before[-2])]
    if cross.size == 0:
        raise sim.SimError(f"{label}: the restorer output never crosses mid-supply")
    moment = cross[-1]
    buffer_state = {node: float(np.interp(moment, still["time"], still[node])) for node in PROBES}
    buffer_state["x"] = float(np.interp(moment, still["time"], still["x"]))
    index = np.searchsorted(still["time"], moment)
    slew = abs((still["y"][index] - still["y"][index - 1]) / (still["time"][index] - still["time"][index - 1]))
    return states, phases, buffer_state, slew


def combine(label, isf, phases, f0, slew):
    folder = sim.context()[2]
    sensitivity = {node: periodic(*isf[node], phases) for node in PROBES}
    white = {source: {} for source in SOURCES}
    slow = {source: {} for source in SOURCES}
    frequency = None
    for index in range(len(phases)):
        for node in PROBES:
            vectors = read_raw(folder / f"{label}_noise_{index}_{node}.raw")
            frequency = vectors["frequency"]
            for device, density in device_densities(vectors).items():
                if source_of(device) is None:
                    continue
                current = density / SENSE_OHMS ** 2
                floor, excess = split_white(frequency, current)
                key = (device, node)
                white[source_of(device)].setdefault(key, []).append(floor)
                slow[source_of(device)].setdefault(key, []).append(excess)

    ragged = [key for values in white.values() for key, value in values.items() if len(value) != len(phases)]
    if ragged:
        raise sim.SimError(f"{label}: {ragged[0][0]} is missing from some of the held states")

    low = frequency < WHITE_FROM
    result = {}
    for source in SOURCES:
        if not white[source]:
            raise sim.SimError(f"{label}: no noise from the {source} devices")
        per_white = {key: {key[1]: np.array(value)} for key, value in white[source].items()}
        per_slow = {key: {key[1]: np.array(value)[:, low]} for key, value in slow[source].items()}
        a, slow_phase = phase_noise(sensitivity, per_white, per_slow, frequency[low])
        result[source] = {"a": a, "b": flicker_coefficient(frequency[low], slow_phase), "frequency": frequency[low], "slow": slow_phase}

    vectors = read_raw(folder / f"{label}_noise_buffer.raw")
    restorer = sum(density for device, density in device_densities(vectors).items() if source_of(device) == "buffer")
    sigma_t = math.sqrt(white_variance(vectors["frequency"], restorer)) / slew
    result["buffer"]["floor"] = edge_floor(sigma_t, f0)
    result["buffer"]["sigma_t"] = sigma_t
    return result


def estimate(code, f_guess, label, divider=True, parallel=PARALLEL):
    """The phase-noise estimate at one code, with every run that it needs made here.

    divider=False loads the ring with the divider's clock input alone, as tuning.load() has it.
    """
    plan, jobs = transients(label, code, 1 / f_guess, divider)
    dco.run_pool(jobs, parallel)
    isf, f0, rising, nonlinearity = sensitivities(label, plan)
    if nonlinearity > MAX_NONLINEARITY:
        raise sim.SimError(f"{label}: kicks of {KICK_CHARGE:g} and {LINEARITY_SCALE * KICK_CHARGE:g} C disagree by {nonlinearity:.0%}")
    states, phases, buffer_state, slew = held_states(label, rising)
    sim.run(f"{label}_noise", noise_deck(f"{label}_noise", code, states, buffer_state, divider))
    sources = combine(label, isf, phases, f0, slew)
    return {"code": code, "f0": f0, "isf": isf, "nonlinearity": nonlinearity, "sources": sources}


def source_spectrum(source, offsets):
    """S_phi(f) of one source at the offsets: white FM, the slow part as simulated, and any floor."""
    offsets = np.asarray(offsets, float)
    slow = np.exp(np.interp(np.log(offsets), np.log(source["frequency"]), np.log(np.maximum(source["slow"], 1e-300))))
    return source["a"] / offsets ** 2 + slow + source.get("floor", 0.0)


def slow_frequency_noise(result):
    """One-sided S_y(f) in 1/Hz of the slow part summed over the sources, S_phi f^2 / f0^2, at its own frequencies."""
    sources = list(result["sources"].values())
    frequency = np.asarray(sources[0]["frequency"], float)
    for source in sources:
        if not np.array_equal(source["frequency"], frequency) or np.shape(source["slow"]) != frequency.shape:
            raise sim.SimError("the sources' slow parts do not share one frequency grid")
    slow = sum(np.asarray(source["slow"], float) for source in sources)
    return {"frequency": frequency, "density": slow * frequency ** 2 / result["f0"] ** 2}


def summary(result):
    """Figures of one estimate, every one from simulated sensitivities and device noise."""
    f0, sources = result["f0"], result["sources"]
    a = sum(source["a"] for source in sources.values())
    b = sum(source["b"] for source in sources.values())
    figures = {
        "f_mhz": f0 / 1e6,
        "pn_1mhz_dbc": float(dbc(sum(source_spectrum(source, [1e6])[0] for source in sources.values()))),
        "white_fm_rad2hz": a,
        "flicker_fm_rad2hz2": b,
        "floor_rad2hz": sources["buffer"]["floor"],
        "period_jitter_fs": accumulated_jitter(a, f0, 1 / f0) * 1e15,
        "jitter_per_ref_cycle_ps": accumulated_jitter(a, f0) * 1e12,
        "buffer_edge_jitter_fs": sources["buffer"]["sigma_t"] * 1e15,
        "kick_mismatch": result["nonlinearity"],
    }
    for name, source in sources.items():
        figures[f"pn_1mhz_{name}_dbc"] = float(dbc(source_spectrum(source, [1e6])[0]))
        figures[f"white_fm_{name}_rad2hz"] = source["a"]
        figures[f"flicker_fm_{name}_rad2hz2"] = source["b"]
    return figures


def write_spectra(path, result, offsets=OFFSETS):
    """L(f) in dBc/Hz of every source and of their sum, as CSV."""
    sources = result["sources"]
    columns = {name: source_spectrum(source, offsets) for name, source in sources.items()}
    total = sum(columns.values())
    with open(path, "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc" for name in columns) + ",total_dbc\n")
        for index, offset in enumerate(offsets):
            values = [dbc(column[index]) for column in columns.values()] + [dbc(total[index])]
            handle.write(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values) + "\n")


# the locked loop on the estimate

def measured_step(code):
    """Period change in s of one fine code at a code, from fine codes STEP_SPAN either side of it in one stepped run.

    The run starts at the upper code, which is read again last, because the first code of a run is still settling
    from the operating point.
    """
    hdr, c, fine = code
    points = [(hdr, c, fine + STEP_SPAN), (hdr, c, fine - STEP_SPAN), (hdr, c, fine + STEP_SPAN)]
    (label, text, codes), = tuning.sweep_decks("noise_step", [points], fastest=CHOICE_FASTEST, divider=False)
    sim.run(label, one_thread(text))
    _, below, above = tuning.read_sweep(label, codes)
    return fine_step(below, above)


def fine_step(f_below, f_above, span=STEP_SPAN):
    """Period change in s of one fine code from the frequencies span codes below and above it."""
    if not f_below > f_above > 0:
        raise sim.SimError(f"fine {span} codes up runs at {f_above:g} Hz, not below the {f_below:g} Hz of {span} codes down")
    return (1 / f_above - 1 / f_below) / (2 * span)


def lock_position(f0, step, fine=tuning.FINE_MID, ratio=LOOP_RATIO):
    """Fractional fine code at which the code's header and coarse code reach ratio times REF, the period taken as linear in fine."""
    if not step > 0 or not f0 > 0:
        raise ValueError("the frequency and the fine step must be positive")
    position = fine + (1 / (ratio * measure.REFERENCE_HZ) - 1 / f0) / step
    if not 0 <= position <= tuning.FINE_TOP:
        raise sim.SimError(f"{ratio * measure.REFERENCE_HZ / 1e6:g} MHz lies at fine {position:.1f}, outside the fine range")
    return position


def plant_noise(result, sources=None):
    """The plant's device noise from an estimate: h0 = a / f0^2 and the slow part's S_y, of the named sources or of all."""
    try:
        names = list(result["sources"]) if sources is None else list(sources)
        picked = {"f0": float(result["f0"]), "sources": {name: result["sources"][name] for name in names}}
        frequency, density = slow_spectrum(slow_frequency_noise(picked))
        white = sum(float(source["a"]) for source in picked["sources"].values()) / picked["f0"] ** 2
    except (KeyError, TypeError) as missing:
        raise sim.SimError(f"the estimate has no {missing}") from None
    except ValueError as error:
        raise sim.SimError(f"the estimate's slow part: {error}") from None
    if not names or not white > 0 or not np.isfinite(white):
        raise sim.SimError("the estimate has no positive white FM")
    return {"white": white, "slow": {"frequency": frequency, "density": density}}


def loop_parameters(position, step, lsb, noise=None, ratio=LOOP_RATIO):
    """Plant parameters of one header (1) whose period is ratio REF cycles' share at fine position at every coarse code,
    with a fine step of step s, an ideal TDC of the given LSB, and a divider without delay."""
    period = 1 / (ratio * measure.REFERENCE_HZ)
    entry = {"coarse": [period - position * step], "fine": [units * step for units in LINE_UNITS]}
    point = {"temp": 25.0, "tdc_lsb": lsb, "tdc_offset": lsb / 2, "headers": {1: entry}}
    return fit.parameters([point], {"release_offset": 0, "delay": 0.0}, noise=noise)


def loop_jitter(position, step, lsb, noise=None, seed=SEEDS[0], cycles=None, ratio=LOOP_RATIO, locked=True):
    """Integrated jitter in s of loop_run."""
    return loop_run(position, step, lsb, noise, seed, cycles, ratio, locked)[0]


def loop_run(position, step, lsb, noise=None, seed=SEEDS[0], cycles=None, ratio=LOOP_RATIO, locked=True):
    """Integrated jitter in s, 10 kHz to 25 MHz, of the whole controller run in its mode on the plant of loop_parameters,
    and the count of cycles whose TDC code saturated.

    The mode's stored gains are those that calibration gives for the controller's alpha and beta = alpha^2 / 8 at
    G/Delta = ratio step / lsb, and they are written through the register port, as the tile would store them. With
    locked, the lock detector must assert by the end of the pull-in and hold. Its window is two LSB either side, so a
    run with a shrunken LSB is judged without it.
    """
    import model

    cycles = model.JITTER_CYCLES if cycles is None else cycles
    plant = Plant(loop_parameters(position, step, lsb, noise, ratio), seed=seed)
    kp, ki = sampled.gain_codes(controller.ALPHA, controller.ALPHA ** 2 / 8, ratio * step / lsb)
    entry = dict(controller.empty_entry(), hdr=1, coarse=tuning.COARSE_MID, fine=int(round(position)), kp=kp, ki=ki, valid=1)
    # no trim count: the plant is fitted at the corner's trim code and holds one header
    run = switching.Session(plant, sampled.adapter(controller, TRIM_TRIES=0))

    # every mode at once, after the reset synchroniser and before the bias wait ends
    for _ in range(RESET_CYCLES):
        run.advance()
    for word in range(len(controller.FIELDS)):
        run.pins.update(reg_addr=15 << 3 | word, reg_wdata=controller.encode(entry, word), reg_we=1)
        run.advance()
    run.pins.update(reg_addr=0, reg_wdata=0, reg_we=0)
    if any(stored != entry for stored in run.control.controller.entries):
        raise ValueError("the register port did not store the mode entries")

    # the mode request, held until busy rises, and the pull-in until busy falls
    run.pins.update(mode=ratio - 8, mode_req=1)
    for _ in range(LOCK_LIMIT):
        run.advance()
        if run.control.outputs["busy"]:
            run.pins["mode_req"] = 0
        elif not run.pins["mode_req"]:
            break
    else:
        raise sim.SimError(f"the loop model did not finish its pull-in within {LOCK_LIMIT} cycles")
    if locked and not run.control.locked:
        raise sim.SimError(f"the loop model does not lock at {ratio * measure.REFERENCE_HZ / 1e6:g} MHz ({run.failures()})")

    for _ in range(SETTLE_CYCLES):
        run.advance()
    start = len(run.trace.tau)
    for _ in range(cycles):
        run.advance()
    if locked and not all(run.trace.locked[start:]):
        raise sim.SimError(f"the loop model lost lock at {ratio * measure.REFERENCE_HZ / 1e6:g} MHz")
    saturated = int(np.count_nonzero(np.abs(run.trace.error[start:]) == measure.TDC_LIMIT))
    return measure.integrated_jitter(np.asarray(run.trace.tau[start:])), saturated


def quiet_jitter(position, step, lsb, noise):
    """Integrated jitter in s of device noise alone, with both quantisers cut to the least share of QUIET_SHARES at
    which no TDC code saturates, because a window of 8 LSB either side must still hold the phase error, and that share."""
    for share in QUIET_SHARES:
        jitter, saturated = loop_run(position, share * step, share * lsb, noise, locked=False)
        if not saturated:
            break
    return jitter, share


def loop_figures(result, step, lsb, seeds=SEEDS):
    """Integrated jitter in ps of the loop model on an estimate, the worst over the seeds, and by source.

    A source is run alone with the device noise off or each other quantiser cut to a share of its step, with alpha
    and beta held. With the whole fine step the LSB is cut to SLEW_QUIET only, because the pull-in slews six fine
    codes a cycle and would jump a narrower TDC window.
    """
    position = lock_position(result["f0"], step)
    noise = plant_noise(result)
    spread = {seed: loop_jitter(position, step, lsb, noise, seed) for seed in seeds}
    worst_seed, worst = measure.largest(spread)
    figures = {"jitter_ps": worst * 1e12, "jitter_seed_min_ps": min(spread.values()) * 1e12, "jitter_seed": worst_seed}
    for name, picked in (("device", None),) + tuple((name, [name]) for name in DEVICE_SOURCES):
        jitter, share = quiet_jitter(position, step, lsb, plant_noise(result, picked))
        figures[f"jitter_{name}_ps"] = jitter * 1e12
        figures[f"{name}_quiet_share"] = share
    figures.update(
        jitter_quantisation_ps=loop_jitter(position, step, lsb, locked=False) * 1e12,
        jitter_tdc_ps=loop_jitter(position, QUIET_SHARES[0] * step, lsb, locked=False) * 1e12,
        jitter_sigma_delta_ps=loop_jitter(position, step, SLEW_QUIET * lsb, locked=False) * 1e12,
        fine_step_ps=step * 1e12,
        tdc_lsb_ps=lsb * 1e12,
        fine_position=position,
    )
    return figures

LOOP_ROWS = {"total": "jitter_ps", "device": "jitter_device_ps", "ring": "jitter_ring_ps", "header_bias": "jitter_header_bias_ps",
             "quantisation": "jitter_quantisation_ps", "tdc": "jitter_tdc_ps", "sigma_delta": "jitter_sigma_delta_ps"}


def write_loop(path, figures):
    """The loop model's integrated jitter by source in ps, as CSV."""
    with open(path, "w") as handle:
        handle.write("source,jitter_ps\n")
        for name, key in LOOP_ROWS.items():
            handle.write(f"{name},{figures[key]:.4f}\n")

def parse_code(text):
    try:
        code = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise ValueError(f"{text!r} is not a code hdr,c,fine") from None
    if len(code) != 3:
        raise ValueError(f"{text!r} is not a code hdr,c,fine")
    tuning.ports(*code)
    return code


def main(argv):
    folder = sim.context()[2]
    if argv:
        if len(argv) != len(TARGETS):
            raise ValueError(f"give {len(TARGETS)} codes, one near each of {', '.join(f'{target / 1e6:g}' for target in TARGETS)} MHz")
        codes = [parse_code(text) for text in argv]
        codes = list(zip(codes, frequencies([[code] for code in codes], "noise_given")))
    else:
        codes = choose_codes()

    results = {}
    for (code, f_guess), label in zip(codes, ("fast", "slow")):
        results[label] = result = estimate(code, f_guess, label, divider=False)
        write_spectra(folder / f"phase_noise_{label}.csv", result)
        for part, value in zip(("hdr", "c", "fine"), code):
            print(f"{label}_{part} = {value}")
        for figure, value in summary(result).items():
            print(f"{label}_est_{figure} = {value:.5g}")

    step = measured_step(results["slow"]["code"])
    spice = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = resource.getrusage(resource.RUSAGE_SELF)
    lsb = sim.per_corner(TDC_LSB)
    figures = loop_figures(results["slow"], step, lsb)
    write_loop(folder / "loop_jitter.csv", figures)
    for name, value in figures.items():
        print(f"loop_{name} = {value}" if isinstance(value, int) else f"loop_{name} = {value:.4g}")
    print(f"noise: loop_jitter_ps is the sampled loop model's estimate from these simulated sensitivities and device noise at "
          f"{LOOP_RATIO * measure.REFERENCE_HZ / 1e6:g} MHz, with a noiseless reference, the fine step measured here and the "
          f"tdc bench's LSB at this corner ({lsb * 1e12:.2f} ps), not measured in this run", file=sys.stderr)

    ended = resource.getrusage(resource.RUSAGE_SELF)
    loop = ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime
    print(f"loop_cpu_s = {loop:.1f}")
    print(f"spice_cpu_s = {spice.ru_utime + spice.ru_stime:.1f}")
    print(f"cpu_s = {spice.ru_utime + spice.ru_stime + ended.ru_utime + ended.ru_stime:.1f}")

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (sim.SimError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
