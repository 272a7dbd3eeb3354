"""Fine bank of one band near mid-range, and of every header but those above or below the modes at both temperature
extremes: line weights, carries and the coarse steps beside it."""

import contextlib
import os
import sys

import numpy as np

import dco
import model
import sim
import tuning

# header 3 runs nearest 600 MHz, the middle of the modes, at tt and coarse 8 (531 MHz at fine 64, against 693 MHz in
# header 5). Header 4 carries the same current and reads the same to 0.1 MHz, so header 3 stands for both.
HEADER, COARSE = 3, 8
TEMPERATURES = {"cold": -40, "hot": 125}
# the band at the corner's own temperature, and every header at both extremes, as two benches
PARTS = ("band", "ends")
# the dropped first copy settles for SETTLE and FIRST_EDGES periods of its header's slowest code, at least FIRST_LEAST
SETTLE = 8e-9
FIRST_EDGES = 5
FIRST_LEAST = 15e-9
# after a fine or coarse change the period is off by up to 0.3 % in the next whole period and falls about
# fifteenfold a period, so each code waits SETTLE_CYCLES periods and reads CYCLES edges after them. Three periods
# against four moved no header's DNL by more than 0.02 LSB and the worst by under 0.003 at ss and ff (c25b3b0).
SETTLE_CYCLES = 3
CYCLES = 3
# bounds on every header of the carried ring at each corner's trim code, from development decks of the bias, ring and
# output buffer (schematic, 40 steps a period). HEADER_FASTEST is about 1.35 times coarse 0 fine 0 at tt and 25 C, and
# scaled by CORNER_SPEED it lies at least 1.3 times above coarse 0 at either temperature extreme of every corner.
# HEADER_SLOWEST is about 0.93 of coarse 15 fine 127 at ss, 1.71 V and -40 C, the slowest of every corner and
# temperature, and the shares of the coarse and fine ranges below it set each code's bound.
HEADER_FASTEST = {1: 0.48e9, 2: 0.63e9, 3: 0.94e9, 4: 0.94e9, 5: 1.21e9, 6: 1.31e9, 7: 1.55e9, 8: 1.55e9, 9: 1.76e9,
                  10: 1.84e9, 11: 2.03e9, 12: 2.03e9, 13: 2.21e9, 14: 2.27e9, 15: 2.43e9}
CORNER_SPEED = {"tt": 1.0, "ss": 0.9, "ff": 1.4}
HEADER_SLOWEST = {1: 130e6, 2: 170e6, 3: 275e6, 4: 275e6, 5: 365e6, 6: 405e6, 7: 490e6, 8: 490e6, 9: 575e6,
                  10: 610e6, 11: 690e6, 12: 690e6, 13: 765e6, 14: 795e6, 15: 865e6}
COARSE_SHARE = 0.25
FINE_SHARE = 0.07
# the band's codes are bounded by code_window, which holds for every corner and temperature, over how much faster than
# that bound the corner runs (about 1.62 at tt and 25 C, 1.19 at ss and 125 C, 1.10 at ss and -40 C, and 2.38 at ff
# and -40 C in header 3 in the development decks, fine 127 taken from fine 0 and 64). tt keeps room for -40 C.
SPEED = {"tt": 1.4, "ss": 1.0, "ff": 2.1}
# fastest code of each run of the ends, coarse 8 and fine 0, in MHz over headers 1 to 15 (development decks, as above).
# An ends code is bounded below by ENDS_SLOW of its top code, with the period rising by up to ENDS_RANGE over the fine
# range (11 % in those decks), so a ring that moves by a tenth either way fails the bench.
ENDS_TOP = {
    ("ss", -40): (186, 247, 385, 386, 510, 558, 673, 673, 782, 823, 924, 924, 1019, 1055, 1143),
    ("ss", 125): (206, 270, 412, 412, 537, 584, 693, 693, 794, 833, 924, 924, 1010, 1043, 1122),
    ("ff", -40): (415, 542, 819, 819, 1060, 1149, 1359, 1358, 1550, 1623, 1795, 1795, 1956, 2018, 2164),
    ("ff", 125): (427, 552, 819, 818, 1043, 1125, 1313, 1312, 1480, 1543, 1688, 1688, 1821, 1870, 1987),
}
TOP_MARGIN = 1.12
ENDS_SLOW = 0.9
ENDS_RANGE = 0.14
# HEADER_FASTEST covers coarse 0 at every temperature, 1.6 to 2.3 times the ends' codes. Their step is taken
# STEP_SHARE coarser, but no coarser than 50 steps a cycle at TOP_MARGIN above the run's fastest code, which leaves
# them 63 to 77 steps a period of that code at ss and 62 at ff. On the three-segment ring at ss, a step 2.7 times
# coarser put up to 200 ppm of noise on header 1's periods at -40 C and doubled its DNL, while 1.5 times moved it by
# 0.012 LSB. The band keeps the whole bound, because 1.5 times moved its DNL at tt from 0.018 to 0.032 LSB.
STEP_SHARE = 1.5
# at ff the ends runs step at 0.9 of the step that their bound gives: in the sign-off of commit 6c3cf96 the run of
# header 6 at 125 C ended on a time step too small at 65.7 ns, where no code driver moves, and ran to its end at 0.9.
# A run that needs the pool's retry voids the bench's figures in the sign-off, so the ff runs take the finer step
# from the start. The bound that checks each run's fastest code is not moved.
FINER_STEP = {"ff": 0.9}
# modes run from 400 to 800 MHz. A code stored at one temperature runs at the other within the fixed-code spread,
# which the bias bench reads at up to 1.22 (ss), so an ends run is left out only where its header's span, from coarse
# 0 fine 0 to coarse 15 fine 127, lies above or below that range widened by MODE_MARGIN.
MODE_RANGE = (400e6, 800e6)
MODE_MARGIN = 1.25
# the end codes of a header's span, read by a short probe run before the ends runs. The span is read in the run
# rather than bounded from ENDS_TOP, so that a header is left out only on a reading of the ring under test.
SPAN_CODES = ((0, 0), (tuning.COARSE_TOP, tuning.FINE_TOP))
# a header is probed only where its top code in ENDS_TOP times SPAN_FLOOR lies above the widened range, or times
# SPAN_CEILING below it. Coarse 15 fine 127 ran at 0.757 to 0.830 of coarse 8 fine 0, and coarse 0 fine 0 at 1.166 to
# 1.293 times it, over every header at ss and ff in the development decks, so the two bounds lie just outside those
# ranges and every header whose span may lie outside is probed. They set only which headers are probed, and a header
# that is not probed is run.
SPAN_FLOOR = 0.84
SPAN_CEILING = 1.16
# runs side by side; FINE_PARALLEL lowers it where other work shares the cores
PARALLEL = int(os.environ.get("FINE_PARALLEL", str(dco.PARALLEL)))

UNARY_UNITS = 1 << tuning.FINE_BINARY
GROUP_CODES = tuple(1 << bit for bit in range(tuning.FINE_BINARY))
# every carry into a unary line switches it and all four binary groups, and its upper codes step the thermometer
CARRIES = tuple((UNARY_UNITS * line - 1, UNARY_UNITS * line) for line in range(1, tuning.FINE_UNARY + 1))
FINE_CODES = (0, *GROUP_CODES, *[fine for pair in CARRIES for fine in pair], tuning.FINE_TOP)


def window(hdr):
    """Window of a run's dropped first copy, FIRST_EDGES periods of its header's slowest code."""
    return max(FIRST_LEAST, FIRST_EDGES / HEADER_SLOWEST[hdr])


def header_fastest(hdr):
    """Bound in Hz on a header's fastest code at the run's corner, over -40 to 125 C."""
    return HEADER_FASTEST[hdr] * sim.per_corner(CORNER_SPEED)


def code_window(hdr, c, fine):
    """Window that holds CYCLES periods of one code at its header's slowest bound, over every corner and temperature."""
    share = (1 - COARSE_SHARE * (tuning.COARSE_TOP - c) / tuning.COARSE_TOP
             - FINE_SHARE * (tuning.FINE_TOP - fine) / tuning.FINE_TOP)
    return CYCLES * share / HEADER_SLOWEST[hdr]


def codes(hdr, c=COARSE, neighbours=False):
    """Codes of one run, led by a copy of fine 0 that is read and dropped, because vring is still settling from the
    operating point through the first code's window. The coarse neighbours at fine 0 follow where asked."""
    points = [(hdr, c, 0)] + [(hdr, c, fine) for fine in FINE_CODES]
    if neighbours:
        points += [(hdr, c - 1, 0), (hdr, c + 1, 0)]
    return points


def levels(fine):
    """Levels of the eleven fine lines for a code, binary groups first, as tuning.ports drives them."""
    ports = tuning.ports(1, 0, fine)
    return np.array([ports[name] for name in tuning.FINE_PORTS], float)


def line_periods(periods):
    """Period added by each fine line in s: each binary group alone from fine 0, and each unary line from the
    thermometer code below it."""
    weights = [periods[fine] - periods[0] for fine in GROUP_CODES]
    weights += [periods[UNARY_UNITS * (line + 1)] - periods[UNARY_UNITS * line] for line in range(tuning.FINE_UNARY)]
    return weights


def fit_periods(periods):
    """Period of every fine code from measured {code: period}.

    The bank adds period per unit, so a code's period is a + b n + sum over its lines of d_k, with d_0 = 0 carrying
    each group's and line's error, but the ring's period bends with its load: a bank of 11 % bends it by about 1 %
    over 31 codes, which would read as a carry error if each line were taken alone. A smooth c n^2 therefore joins
    the fit, and a line's own error stays in its d_k.
    """
    codes = sorted(periods)
    rows = [[1.0, code, code * code, *levels(code)[1:]] for code in codes]
    if len(rows) < len(rows[0]) + 1:
        raise ValueError(f"{len(codes)} codes cannot fit {len(rows[0])} terms")
    terms, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array([periods[code] for code in codes]), rcond=None)
    if rank < len(rows[0]):
        raise ValueError("the measured codes do not fix every term")
    every = np.arange(tuning.FINE_TOP + 1)
    lines = np.array([levels(code)[1:] for code in every])
    return terms[0] + terms[1] * every + terms[2] * every ** 2 + lines @ terms[3:]


def code_steps(model_periods):
    """Period step from each fine code to the next, in units of the mean step."""
    model_periods = np.asarray(model_periods, float)
    if model_periods.shape != (tuning.FINE_TOP + 1,):
        raise ValueError("a period for every fine code is needed")
    # a reversed bank is scaled by the size of its mean step, so its steps read near -1 and its dnl near 2
    lsb = abs(model_periods[-1] - model_periods[0]) / tuning.FINE_TOP
    if not lsb > 1e-9 * abs(model_periods[0]):
        raise ValueError("the fine bank adds no period over its whole range")
    return list(np.diff(model_periods) / lsb), lsb


def summary(frequencies):
    """Figures of the fine bank from {fine code: Hz} at every code of FINE_CODES."""
    missing = [fine for fine in FINE_CODES if fine not in frequencies]
    if missing:
        raise ValueError(f"no frequency at fine {missing}")
    if not all(frequencies[fine] > 0 for fine in FINE_CODES):
        raise ValueError("frequencies must be positive")
    periods = {fine: 1 / frequencies[fine] for fine in FINE_CODES}
    weights = line_periods(periods)
    steps, lsb = code_steps(fit_periods(periods))
    measured = [(periods[above] - periods[below]) / lsb for below, above in CARRIES]
    dnl = max(abs(step - 1) for step in steps + measured)
    f_zero = frequencies[0]
    f_top = 1 / (1 / f_zero + tuning.FINE_TOP * lsb)
    return {
        "fine_dnl_lsb": dnl,
        "fine_step_pct": (f_zero - f_top) / tuning.FINE_TOP / f_zero * 100,
        "fine_range_pct": (f_zero - f_top) / f_zero * 100,
        "fine_polarity_ok": int(all(weight > 0 for weight in weights)),
        "fine_monotonic": int(all(step > 0 for step in steps + measured)),
    }


def coarse_steps(f_zero, f_below, f_above):
    """Largest and smallest share of the frequency that one coarse line moves at fine 0, one line less and one more."""
    if not all(f > 0 for f in (f_zero, f_below, f_above)):
        raise ValueError("frequencies must be positive")
    shares = [(f_below - f_zero) / f_below, (f_zero - f_above) / f_zero]
    return {"coarse_step_pct": max(shares) * 100, "coarse_step_min_pct": min(shares) * 100}


def from_run(readings, neighbours=False):
    """Figures from the frequencies of one run of codes(), in its order."""
    expected = len(codes(HEADER, neighbours=neighbours))
    if len(readings) != expected:
        raise ValueError(f"{len(readings)} frequencies for a run of {expected} codes")
    readings = readings[1:]
    figures = summary(dict(zip(FINE_CODES, readings)))
    if neighbours:
        figures.update(coarse_steps(readings[0], *readings[len(FINE_CODES):]))
    return figures


def code_period(hdr, c, fine, label):
    """Bound on the period of one code, in an ends run at the temperature of label, or in the band run at the corner's
    own temperature where label is None."""
    if label is None:
        return code_window(hdr, c, fine) / CYCLES / sim.per_corner(SPEED)
    if c != COARSE:
        raise ValueError(f"the ends run coarse {COARSE} alone, not {c}")
    return (1 + ENDS_RANGE * fine / tuning.FINE_TOP) / (ENDS_SLOW * ends_top(hdr, label))


def ends_top(hdr, label):
    name = sim.corner()[0]
    key = (name, TEMPERATURES[label])
    if key not in ENDS_TOP:
        raise sim.SimError(f"no bound on the codes of header {hdr} at {name} and {TEMPERATURES[label]} C")
    return ENDS_TOP[key][tuning.HEADERS.index(hdr)] * 1e6


def slots(points, label):
    """Settling time and window of each code of a run of codes(), the dropped first copy at the header's full
    window(), the others SETTLE_CYCLES and CYCLES periods at their bound."""
    hdr = points[0][0]
    settles, windows = [SETTLE], [window(hdr)]
    for point in points[1:]:
        period = code_period(*point, label)
        settles.append(SETTLE_CYCLES * period)
        windows.append(CYCLES * period)
    # the run goes on past the last window, because a run stopped just after a fast edge can end on a tiny step
    windows[-1] += dco.TAIL
    return settles, windows


def fastest(hdr, label):
    """Bound in Hz that sets the step of an ends run at the temperature of label, or of the band run where label is
    None."""
    if label is None:
        return header_fastest(hdr)
    return max(header_fastest(hdr) / STEP_SHARE, ends_top(hdr, label) * TOP_MARGIN)


def step_bound(hdr, label):
    """Frequency that sets the time step of a run: fastest(), over FINER_STEP for the ends runs at its corners."""
    if label is None:
        return fastest(hdr, label)
    return fastest(hdr, label) / FINER_STEP.get(sim.corner()[0], 1.0)


def check_periods(points, readings, label):
    """Fail a run in which a kept code runs slower than the bound that sized its settling and window."""
    for point, hertz in list(zip(points, readings))[1:]:
        if hertz * code_period(*point, label) < 1:
            raise sim.SimError(f"code {point} runs at {hertz / 1e6:.1f} MHz, slower than the "
                               f"{1e-6 / code_period(*point, label):.1f} MHz that its settling and window were sized for")


def read_run(name, schedule, settles, windows):
    """Frequency of each code of a run from its rising edges, each over its own window after its settling."""
    return dco.read_windows(name, schedule, settles, windows, CYCLES)


def worst(cases):
    """The case of the largest DNL from {(hdr, label): figures}, as (hdr, label, dnl)."""
    if not cases:
        raise ValueError("no case measured")
    (hdr, label), figures = max(cases.items(), key=lambda item: (item[1]["fine_dnl_lsb"], -item[0][0]))
    return hdr, label, figures["fine_dnl_lsb"]


def number(value):
    return isinstance(value, (int, float, np.floating)) and not isinstance(value, bool) and bool(np.isfinite(value))


def judge(span, margin=MODE_MARGIN):
    """Where a header's span, the frequencies in Hz of its two end codes in either order, lies against the mode range
    widened by margin: "above", "below" or "inside"."""
    span = tuple(span)
    if len(span) != 2 or not all(number(hertz) and hertz > 0 for hertz in span):
        raise ValueError(f"a span is two positive frequencies, not {span!r}")
    if span[0] == span[1]:
        raise ValueError(f"both ends of a span read {span[0]:g} Hz")
    if not (number(margin) and margin >= 1):
        raise ValueError(f"margin {margin!r} is not at least 1")
    low, high = sorted(span)
    if low > MODE_RANGE[1] * margin:
        return "above"
    if high < MODE_RANGE[0] / margin:
        return "below"
    return "inside"


def probed(hdr, label):
    """The side of the widened mode range on which a header's span at the temperature of label may lie, "above" or
    "below", where it is read before its ends run, or None."""
    top = ends_top(hdr, label)
    if top * SPAN_FLOOR > MODE_RANGE[1] * MODE_MARGIN:
        return "above"
    if top * SPAN_CEILING < MODE_RANGE[0] / MODE_MARGIN:
        return "below"
    return None


def probe_slots(hdr, side):
    """Settling times and windows of a probe run of the span's slow end and then its fast end.

    A probe above the range reads both codes over windows sized at the top of the widened range, where a code too slow
    to give CYCLES edges leaves its span as None, since such a header is run. A probe below it reads each code over the
    window that holds CYCLES periods at its header's slowest bound.
    """
    if side == "above":
        threshold = 1 / (MODE_RANGE[1] * MODE_MARGIN)
        return [SETTLE, SETTLE_CYCLES * threshold], [CYCLES * threshold, CYCLES * threshold + dco.TAIL]
    if side == "below":
        slow, fast = (code_window(hdr, c, fine) for c, fine in reversed(SPAN_CODES))
        return [SETTLE, SETTLE_CYCLES * fast / CYCLES], [slow, fast + dco.TAIL]
    raise ValueError(f"a probe lies above or below the range, not {side!r}")


def probe(cases):
    """{(hdr, label): span in Hz} for every (hdr, label) of cases, each from one short run of its two end codes, the
    slow end first at the operating point."""
    if not cases:
        return {}
    began = dco.cpu_seconds()
    decks = []
    for hdr, label in cases:
        points = [(hdr, c, fine) for c, fine in reversed(SPAN_CODES)]
        settles, windows = probe_slots(hdr, probed(hdr, label))
        with model.temperature(TEMPERATURES[label]):
            decks.append((*sweep_deck(f"fine_span_h{hdr}_{label}", points, settles, windows, header_fastest(hdr)),
                          settles, windows))
    dco.run_pool([(name, text) for name, text, *_ in decks], parallel=PARALLEL)
    spans = {}
    for (hdr, label), (name, _, schedule, settles, windows) in zip(cases, decks):
        span = read_span(name, schedule, settles, windows)
        if span and max(span) > header_fastest(hdr):
            raise sim.SimError(f"header {hdr} reaches {max(span) / 1e6:.0f} MHz in {name}, above the "
                               f"{header_fastest(hdr) / 1e6:.0f} MHz that sets its time step")
        spans[hdr, label] = span
    print(f"fine: the span probes took {dco.cpu_seconds() - began:.0f} CPU-s", file=sys.stderr)
    return spans


def read_span(name, schedule, settles, windows):
    """Frequencies of a probe run's two codes, or None where a window holds fewer than CYCLES rising edges."""
    span = dco.read_windows(name, schedule, settles, windows, CYCLES, short_fails=False)
    return None if None in span else tuple(span)


def choose(spans):
    """The ends runs to make from {(hdr, label): span or None} and a line for each temperature saying why, as
    (kept cases, lines). A header is left out only where its probed span lies above or below the widened mode range.
    """
    low, high = MODE_RANGE[0] / MODE_MARGIN, MODE_RANGE[1] * MODE_MARGIN
    kept, lines = [], []
    for label, temp in TEMPERATURES.items():
        groups = {"unprobed": [], "slow": [], "inside": [], "below": [], "above": []}
        for hdr in tuning.HEADERS:
            span = spans.get((hdr, label), ())
            if (hdr, label) not in spans:
                where, text = "unprobed", str(hdr)
            elif span is None:
                where, text = "slow", str(hdr)
            else:
                where, text = judge(span), f"{hdr} ({min(span) / 1e6:.0f} to {max(span) / 1e6:.0f} MHz)"
            groups[where].append(text)
            if where not in ("above", "below"):
                kept.append((hdr, label))
        run_here = [str(hdr) for hdr, own in kept if own == label]
        reasons = []
        if groups["unprobed"]:
            reasons.append(f"{', '.join(groups['unprobed'])} not probed, their coarse 8 fine 0 in ENDS_TOP between "
                           f"{low / SPAN_CEILING / 1e6:.0f} and {high / SPAN_FLOOR / 1e6:.0f} MHz")
        if groups["slow"]:
            reasons.append(f"{', '.join(groups['slow'])} too slow for their probe windows")
        if groups["inside"]:
            reasons.append(f"{', '.join(groups['inside'])} probed within the margin")
        line = f"fine: at {temp} C headers {', '.join(run_here) or 'none'} run ({'; '.join(reasons)})"
        for side, bound in (("above", high), ("below", low)):
            if groups[side]:
                line += (f", headers {', '.join(groups[side])} are left out, their span {side} {bound / 1e6:.0f} MHz, "
                         f"the mode range's {'top times' if side == 'above' else 'bottom over'} {MODE_MARGIN:g}")
        lines.append(line)
    return kept, lines


def main(part):
    _, _, own = sim.corner()
    if part == "band":
        readings = run([("fine", codes(HEADER, neighbours=True), HEADER, None)])
        for name, value in from_run(readings[0], neighbours=True).items():
            print(f"{name} = {value:.6g}")
        print(f"fine: fine_dnl_lsb is header {HEADER}, coarse {COARSE} at the corner's own {own:g} C (transistors)", file=sys.stderr)
        return

    spans = probe([(hdr, label) for label in TEMPERATURES for hdr in tuning.HEADERS if probed(hdr, label)])
    kept, lines = choose(spans)
    for line in lines:
        print(line, file=sys.stderr)
    plans = [(f"fine_h{hdr}_{label}", codes(hdr), hdr, label) for hdr in tuning.HEADERS for label in TEMPERATURES
             if (hdr, label) in kept]
    readings = run(plans)
    cases = {(hdr, label): from_run(reading) for (_, _, hdr, label), reading in zip(plans, readings)}
    for (hdr, label), case in sorted(cases.items()):
        print(f"fine_dnl_h{hdr}_{label}_lsb = {case['fine_dnl_lsb']:.6g}")
    for label, temp in TEMPERATURES.items():
        own_cases = {key: case for key, case in cases.items() if key[1] == label}
        hdr, _, dnl = worst(own_cases)
        print(f"fine_dnl_{label}_lsb = {dnl:.6g}")
        print(f"fine_monotonic_{label} = {int(all(case['fine_monotonic'] for case in own_cases.values()))}")
        print(f"fine: worst DNL at {temp} C is {dnl:.3f} LSB at header {hdr}, coarse {COARSE}, of headers "
              f"{', '.join(str(key[0]) for key in sorted(own_cases))} (transistors)", file=sys.stderr)


def run(plans):
    """Frequencies of every plan (name, codes, hdr, label), one deck each, in the order of the plans. label names
    the temperature, and None keeps the corner's own."""
    began = dco.cpu_seconds()
    decks = []
    for name, points, hdr, label in plans:
        settles, windows = slots(points, label)
        with model.temperature(TEMPERATURES[label]) if label else contextlib.nullcontext():
            deck_name, text, schedule = sweep_deck(name, points, settles, windows, step_bound(hdr, label))
        decks.append((deck_name, text, schedule, hdr, settles, windows, label))
    dco.run_pool([(deck_name, text) for deck_name, text, *_ in decks], parallel=PARALLEL)
    result = []
    for deck_name, _, schedule, hdr, settles, windows, label in decks:
        reading = read_run(deck_name, schedule, settles, windows)
        check_periods([code for _, code in schedule], reading, label)
        if max(reading) > fastest(hdr, label):
            raise sim.SimError(f"header {hdr} reaches {max(reading) / 1e6:.0f} MHz in {deck_name}, above the "
                               f"{fastest(hdr, label) / 1e6:.0f} MHz that sets its time step")
        result.append(reading)
    print(f"cpu_s = {dco.cpu_seconds() - began:.0f}", file=sys.stderr)
    return result


def sweep_deck(name, points, settles, windows, fastest):
    """One deck of codes stepped in time, each with its own settling time and window, as (name, text, schedule)."""
    starts = [0.0]
    for settle, window in zip(settles[:-1], windows[:-1]):
        starts.append(starts[-1] + settle + window)
    schedule = [(start, tuple(point)) for start, point in zip(starts, points)]
    stop = starts[-1] + settles[-1] + windows[-1]
    body = tuning.testbench(schedule, stop, sim.context()[2] / f"{name}.dat", fastest=fastest, divider=False)
    return name, sim.deck(f"larvet oscillator {name}", body), schedule


if __name__ == "__main__":
    try:
        parts = sys.argv[1:] or ["band"]
        if len(parts) != 1 or parts[0] not in PARTS:
            raise ValueError(f"usage: fine.py [{' | '.join(PARTS)}], not {' '.join(parts)}")
        main(parts[0])
    except (sim.SimError, ValueError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
