"""Band table of the oscillator at one corner: every header, every coarse code, both fine ends."""

import csv
import os
import re
import resource
import sys
import time

import numpy as np

import sim
import tuning

POLARITY_HEADER = 4
# the binary groups and then the unary lines are added one at a time from fine 0 up to the top code, so every fine
# line has a pair of codes that differ in it alone, and no step moves the ring by more than one unary line
POLARITY_FINE = (0, 1, 3, 7, 15) + tuple(16 * line + 15 for line in range(1, tuning.FINE_UNARY + 1))
PARALLEL = int(os.environ.get("DCO_PARALLEL", "3"))
SETTLE = 6e-9

# windows of the model and loop benches' runs, one a header, each for six periods of its most loaded code at the
# slowest of the corners and temperature ends, ss and -40 C, where header 1 runs near 140 MHz
WINDOWS = {1: 43e-9, 2: 32e-9, 3: 21e-9, 4: 21e-9, 5: 16e-9, 6: 15e-9, 7: 15e-9, 8: 15e-9, 9: 15e-9, 10: 15e-9,
           11: 15e-9, 12: 15e-9, 13: 15e-9, 14: 15e-9, 15: 15e-9}

# each header's time step is set from a bound on its fastest band, some 30 % above the schematic's top code at tt
# and scaled for the corner, which leaves ss and ff 15 to 25 % above theirs at both temperature ends, so a header
# that outruns its bound fails the bench
HEADER_FASTEST = {1: 465e6, 2: 610e6, 3: 910e6, 4: 910e6, 5: 1170e6, 6: 1265e6, 7: 1490e6, 8: 1490e6, 9: 1700e6,
                  10: 1775e6, 11: 1960e6, 12: 1960e6, 13: 2130e6, 14: 2190e6, 15: 2345e6}
CORNER_SPEED = {"tt": 1.0, "ss": 0.9, "ff": 1.4}

# each code's window holds three cycles at a bound on its header's slowest band over every corner and -40 to
# 125 C, some 12 % below the schematic's least (header 1 runs at 140 MHz at ss and -40 C), and shrinks with the period as the coarse and fine codes
# fall, by shares below every corner's own, so a code too slow for its window fails the bench. Two whole
# periods read the band to some 100 ppm, well inside the 0.1 % it needs.
HEADER_SLOWEST = {1: 120e6, 2: 165e6, 3: 260e6, 4: 260e6, 5: 345e6, 6: 380e6, 7: 465e6, 8: 465e6, 9: 545e6, 10: 575e6,
                  11: 650e6, 12: 650e6, 13: 715e6, 14: 740e6, 15: 795e6}
COARSE_SHARE = 0.25
FINE_SHARE = 0.07
CYCLES = 3
# the last code's window runs on past its cycles, because a run stopped just after a fast edge can end on a
# step of 1e-23 s and fail
TAIL = 1e-9

# at each sign-off corner's own temperature and supply a code's period is bounded from its header's slowest code and
# the code's shares of the coarse and fine ranges, some 9 % above the schematic at both ends of every header
# (development decks of the four-segment ring with the corner's trim code).
# Any other temperature or supply takes the windows' bound over every corner instead, because the ring at ff runs
# some 10 % slower at 1.71 V than at 1.89 V, which would leave a code too few edges in a window cut for 1.89 V.
BAND_SLOWEST = {
    ("tt", 1.8, 25.0): {1: 195e6, 2: 260e6, 3: 400e6, 4: 400e6, 5: 525e6, 6: 575e6, 7: 685e6, 8: 685e6, 9: 790e6,
                        10: 830e6, 11: 925e6, 12: 925e6, 13: 1015e6, 14: 1050e6, 15: 1135e6},
    ("ss", 1.71, 125.0): {1: 145e6, 2: 190e6, 3: 295e6, 4: 295e6, 5: 390e6, 6: 420e6, 7: 505e6, 8: 505e6, 9: 580e6,
                          10: 610e6, 11: 680e6, 12: 680e6, 13: 745e6, 14: 775e6, 15: 835e6},
    ("ff", 1.89, -40.0): {1: 295e6, 2: 385e6, 3: 590e6, 4: 590e6, 5: 770e6, 6: 840e6, 7: 995e6, 8: 995e6, 9: 1145e6,
                          10: 1200e6, 11: 1335e6, 12: 1335e6, 13: 1465e6, 14: 1515e6, 15: 1630e6},
}
BAND_COARSE_SHARE = {1: 0.3, 2: 0.3, 3: 0.285, 4: 0.285, 5: 0.27, 6: 0.265, 7: 0.26, 8: 0.26, 9: 0.25, 10: 0.245,
                     11: 0.24, 12: 0.24, 13: 0.23, 14: 0.225, 15: 0.22}
BAND_FINE_SHARE = 0.08
# a coarse step or a fine step within one unary line leaves the next period off by up to 0.4 %, falling some fivefold a
# period at the upper headers, so such a code waits 2.5 periods at its bound, and the one step across the fine range 3
BAND_SETTLE = 2.5
BAND_SETTLE_WIDE = 3.0
# one whole period reads a noiseless ring to some 40 ppm with cubic edges, well inside the 0.1 % that the table needs
BAND_CYCLES = 2
# the band table's step is set from its own bound on each header's top code, some 12 % above the schematic at the
# corner that needs most once scaled for it (development decks), which is coarser than fastest(). fastest() is kept
# for the model and loop benches, which run other temperatures.
BAND_TOP = {1: 400e6, 2: 520e6, 3: 785e6, 4: 785e6, 5: 1010e6, 6: 1090e6, 7: 1285e6, 8: 1285e6, 9: 1465e6, 10: 1530e6,
            11: 1690e6, 12: 1690e6, 13: 1835e6, 14: 1890e6, 15: 2020e6}
BAND_CORNER = {"tt": 1.0, "ss": 0.8, "ff": 1.6}
# 33 steps a period of that bound, not 50, which gives every corner's top codes 37 steps a period or more. The error goes
# with the square of the step, from some -300 ppm at 50 steps to -670 ppm at 33 in header 7 at ff and, by the same law,
# some -790 ppm at tt, inside the 0.1 % that the table needs. 30 steps at ff moved a code of header 3 by -860 ppm from
# 50 steps, against -540 at 33, for 4 % fewer iterations in header 1.
BAND_STEPS = 33


def window(hdr):
    return WINDOWS[hdr]


def fastest(hdr):
    return HEADER_FASTEST[hdr] * sim.per_corner(CORNER_SPEED)


def code_window(hdr, c, fine):
    """Window that holds CYCLES periods of one code at its header's slowest bound."""
    share = 1 - COARSE_SHARE * (tuning.COARSE_TOP - c) / tuning.COARSE_TOP - FINE_SHARE * (tuning.FINE_TOP - fine) / tuning.FINE_TOP
    return CYCLES * share / HEADER_SLOWEST[hdr]


def header_windows(points):
    """Windows of one header's run. The dropped first copy keeps the header's full window, so the first kept
    code starts as late after the operating point as it would with one window for all, and the last has TAIL more."""
    hdr = points[0][0]
    lengths = [window(hdr)] + [code_window(*point) for point in points[1:]]
    lengths[-1] += TAIL
    return lengths


def band_fastest(hdr):
    return BAND_TOP[hdr] * sim.per_corner(BAND_CORNER)


def band_period(hdr, c, fine):
    """Bound on one code's period in the band table."""
    slowest = BAND_SLOWEST.get(sim.corner())
    if slowest is None:
        return code_window(hdr, c, fine) / CYCLES
    share = 1 - BAND_COARSE_SHARE[hdr] * (tuning.COARSE_TOP - c) / tuning.COARSE_TOP - BAND_FINE_SHARE * (tuning.FINE_TOP - fine) / tuning.FINE_TOP
    return share / slowest[hdr]


def band_plan(points):
    """Settling and window of every code of one header's band-table run. The dropped first copy keeps SETTLE and the
    header's full window, and the last code's window has TAIL more."""
    hdr = points[0][0]
    settles, lengths = [SETTLE], [window(hdr)]
    for before, point in zip(points, points[1:]):
        wide = abs(point[2] - before[2]) > 1 << tuning.FINE_BINARY
        settles.append((BAND_SETTLE_WIDE if wide else BAND_SETTLE) * band_period(*point))
        lengths.append(BAND_CYCLES * band_period(*point))
    lengths[-1] += TAIL
    return settles, lengths


def band_deck(label, points, settles, lengths):
    """One header's run with a settling time of its own for every code, as (name, text, schedule)."""
    hdr = points[0][0]
    codes = tuning.schedule(points, 0.0, [settle + length for settle, length in zip(settles, lengths)])
    stop = codes[-1][0] + settles[-1] + lengths[-1]
    # the divider's clock input stands in for the divider, which would double the CPU
    body = tuning.testbench(codes, stop, sim.context()[2] / f"{label}.dat", extra=[".save v(osc)"],
                            fastest=band_fastest(hdr), divider=False, steps=BAND_STEPS)
    return label, sim.deck(f"larvet oscillator {label}", body), codes


def read_band(label, codes, settles, lengths):
    return read_windows(label, codes, settles, lengths, BAND_CYCLES)


def read_windows(name, schedule, settles, windows, cycles, short_fails=True):
    """Frequency of each code of a run from its rising edges, each over its own window after its settling. A window with
    fewer than cycles edges fails, or reads None where short_fails is off."""
    if not len(schedule) == len(settles) == len(windows):
        raise ValueError(f"{len(schedule)} codes for {len(settles)} settling times and {len(windows)} windows")
    table = sim.read_wrdata(sim.context()[2] / f"{name}.dat", ["osc"])
    time, value = table["time"], table["osc"]
    result = []
    for (start, code), settle, window in zip(schedule, settles, windows):
        inside = (time >= start + settle) & (time <= start + settle + window)
        if np.count_nonzero(inside) < 10:
            raise sim.SimError(f"no samples of code {code} in {name}")
        low, high = value[inside].min(), value[inside].max()
        if high - low < 0.2:
            raise sim.SimError(f"the ring swings only {high - low:.3f} V at code {code} in {name}")
        edges = crossings(time[inside], value[inside], (low + high) / 2)
        if edges.size < cycles:
            if not short_fails:
                result.append(None)
                continue
            raise sim.SimError(f"code {code} has {edges.size} rising edges in its {window * 1e9:.2f} ns window in {name}, "
                               f"fewer than {cycles}")
        result.append((edges.size - 1) / (edges[-1] - edges[0]))
    return result


def crossings(time, value, level):
    """Times of the rising crossings of level, each from the cubic through the two samples either side.

    A straight line between two samples puts an edge some 0.1 ps off where the step is 1/50 of the fastest
    period, which moves a 2 ns period by up to 50 ppm and a carry by 0.05 LSB. The cubic is tried first and the
    straight line taken where the cubic has no single root between the two samples.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 4 or not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise sim.SimError("a waveform is empty, ragged, unordered or not finite")
    above = value >= level
    found = np.nonzero(above[1:] & ~above[:-1])[0]
    edges = []
    for index in found:
        low, high = time[index], time[index + 1]
        share = (level - value[index]) / (value[index + 1] - value[index])
        if 1 <= index < time.size - 2 and np.all(np.diff(time[index - 1:index + 3]) > 0):
            around = slice(index - 1, index + 3)
            scaled = (time[around] - low) / (high - low)
            roots = np.roots(np.polyfit(scaled, value[around] - level, 3))
            roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
            if roots.size == 1:
                share = roots[0]
        edges.append(low + share * (high - low))
    return np.array(edges)


def check_band(hdr, codes, measured, lengths, speed=1.0):
    """Fail a header whose codes run past the bound that sets its time step, speed times the corner's, or too slowly
    for one whole period in their windows."""
    bound = band_fastest(hdr) * speed
    if max(measured) > bound:
        raise sim.SimError(f"header {hdr} reaches {max(measured) / 1e6:.0f} MHz, above the {bound / 1e6:.0f} MHz that sets its time step")
    for (_, code), f, length in zip(codes, measured, lengths):
        if f * length < BAND_CYCLES:
            raise sim.SimError(f"code {code} runs at {f / 1e6:.1f} MHz, too slow for {BAND_CYCLES} edges in its {length * 1e9:.2f} ns window")


def check_speed(hdr, codes, measured, lengths, speed=1.0):
    """Fail a header whose codes run past the bound that sets its time step, speed times the corner's, or too slowly
    for their windows."""
    bound = fastest(hdr) * speed
    if max(measured) > bound:
        raise sim.SimError(f"header {hdr} reaches {max(measured) / 1e6:.0f} MHz, above the {bound / 1e6:.0f} MHz that sets its time step")
    for (_, code), f, length in zip(codes, measured, lengths):
        if f * length < CYCLES:
            raise sim.SimError(f"code {code} runs at {f / 1e6:.1f} MHz, fewer than {CYCLES} cycles in its {length * 1e9:.2f} ns window")


def header_points(hdr):
    """Codes of one header's run: the top code of every coarse band from coarse 0 up, then fine 0 from coarse 15 down,
    so only one step crosses the fine range. The polarity header first climbs to its top code one fine line at a time.
    The first code is a copy of the second, read and dropped, because vring is still settling from the operating
    point through its window."""
    climb = [(hdr, 0, fine) for fine in POLARITY_FINE[:-1]] if hdr == POLARITY_HEADER else []
    points = climb + [(hdr, c, tuning.FINE_TOP) for c in range(tuning.COARSE_TOP + 1)]
    points += [(hdr, c, 0) for c in range(tuning.COARSE_TOP, -1, -1) if (hdr, c, 0) not in climb]
    return points[:1] + points


def overlap_ratio(upper, lower):
    """Overlap of two bands, each (f at fine 0, f at the top code), as a share of the narrower fine range."""
    fine_range = min(upper[0] - upper[1], lower[0] - lower[1])
    if fine_range <= 0:
        return float("-inf")
    return (lower[0] - upper[1]) / fine_range


def line_pairs(codes):
    """For every fine line, a pair (without, with) of the fine codes given that differ in that line alone."""
    levels = {fine: tuning.ports(1, 0, fine) for fine in codes}
    pairs = {}
    for line in tuning.FINE_PORTS:
        for without in codes:
            for with_line in codes:
                changed = [port for port in tuning.FINE_PORTS if levels[without][port] != levels[with_line][port]]
                if changed == [line] and levels[with_line][line] and line not in pairs:
                    pairs[line] = (without, with_line)
    missing = [line for line in tuning.FINE_PORTS if line not in pairs]
    if missing:
        raise ValueError(f"no two fine codes differ in {', '.join(missing)} alone")
    return pairs


def summary(table, polarity_fine):
    """Figures of a band table {(hdr, c, fine): Hz}, with the polarity points {fine: Hz} of one header and coarse code."""
    headers = sorted({hdr for hdr, _, _ in table})
    band = {(hdr, c): (table[hdr, c, 0], table[hdr, c, tuning.FINE_TOP]) for hdr in headers for c in range(tuning.COARSE_TOP + 1)}
    overlaps, monotonic = [], True
    for hdr in headers:
        for c in range(tuning.COARSE_TOP):
            overlaps.append(overlap_ratio(band[hdr, c], band[hdr, c + 1]))
            monotonic &= all(table[hdr, c + 1, fine] < table[hdr, c, fine] for fine in (0, tuning.FINE_TOP))
    for low, high in zip(headers, headers[1:]):
        top_of_low = (table[low, 0, 0], table[low, 0, tuning.FINE_TOP])
        bottom_of_high = (table[high, tuning.COARSE_TOP, 0], table[high, tuning.COARSE_TOP, tuning.FINE_TOP])
        overlaps.append(overlap_ratio(bottom_of_high, top_of_low))

    # coarse code c + 1 differs from c in line c alone, so each step tests one line
    polarity = all(table[hdr, c + 1, 0] < table[hdr, c, 0] for hdr in headers for c in range(tuning.COARSE_TOP))
    polarity &= all(polarity_fine[with_line] < polarity_fine[without] for without, with_line in line_pairs(sorted(polarity_fine)).values())
    for hdr in headers:
        for bit in range(tuning.HEADER_BITS):
            more = hdr | (1 << bit)
            if more != hdr and more in headers:
                polarity &= table[more, 0, 0] > table[hdr, 0, 0]

    steps = [(f0 - f127) / tuning.FINE_TOP / f0 * 100 for f0, f127 in band.values()]
    ranges = [(f0 - f127) / f0 * 100 for f0, f127 in band.values()]
    return {
        "f_low_mhz": min(table[hdr, tuning.COARSE_TOP, tuning.FINE_TOP] for hdr in headers) / 1e6,
        "f_high_mhz": max(table[hdr, 0, 0] for hdr in headers) / 1e6,
        "overlap_fine_ratio": min(overlaps),
        "monotonic": int(monotonic),
        "polarity_ok": int(polarity),
        "fine_step_pct": max(steps),
        "fine_range_pct": min(ranges),
    }


# a ring run can end on "Timestep too small" where no source moves (ff, header 5, 122 ns into the band table of
# commit c25b3b0), so such a run goes once more at a slightly finer step, which only tightens its accuracy
RETRY_STEP = 0.9


def finer_step(text, share=RETRY_STEP):
    """The deck with the step of its .tran line, and its largest step where it gives one, times share."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.tran\s", line)]
    if len(found) != 1:
        raise sim.SimError(f"the deck holds {len(found)} .tran lines, not one")
    fields = lines[found[0]].split()
    if len(fields) < 3:
        raise sim.SimError(f"the .tran line {lines[found[0]].strip()!r} gives no step and stop")
    for position in (1, 4):
        if position < len(fields):
            fields[position] = f"{sim_number(fields[position]) * share:.4g}"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines)


def sim_number(field):
    """A SPICE number with an optional scale suffix, such as 25p."""
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", field)
    if not match:
        raise sim.SimError(f"{field!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def run_pool(jobs, parallel=PARALLEL, poll=1.0):
    """Run (name, text) decks with at most parallel at once, starting the next as soon as one ends. A run that stops on
    a time step too small runs once more at RETRY_STEP of its step."""
    waiting, running, failure = [(name, text, True) for name, text in jobs], [], None
    while waiting or running:
        while waiting and len(running) < parallel:
            name, text, retry = waiting.pop(0)
            process = sim.start(name, text)
            process.larvet_job = (name, text, retry)
            running.append(process)
        time.sleep(poll)
        for process in [process for process in running if process.poll() is not None]:
            running.remove(process)
            try:
                sim.finish(process)
            except sim.SimError as error:
                name, text, retry = process.larvet_job
                if retry and "Timestep too small" in str(error):
                    print(f"dco: {error}; {name} runs again at {RETRY_STEP:g} of its step", file=sys.stderr)
                    waiting.insert(0, (name, finer_step(text), False))
                else:
                    failure = failure or error
    if failure:
        raise failure


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    began = cpu_seconds(), time.time()
    _, _, folder = sim.context()
    jobs, plans = [], []
    for hdr in tuning.HEADERS:
        points = header_points(hdr)
        settles, lengths = band_plan(points)
        label, text, codes = band_deck(f"dco_h{hdr}_0", points, settles, lengths)
        jobs.append((label, text))
        plans.append((label, codes, settles, lengths))

    run_pool(jobs)

    table, polarity_fine = {}, {}
    for label, codes, settles, lengths in plans:
        measured = read_band(label, codes, settles, lengths)
        codes, measured, lengths = codes[1:], measured[1:], lengths[1:]
        for (_, code), f in zip(codes, measured):
            hdr, c, fine = code
            if fine in (0, tuning.FINE_TOP):
                table[code] = f
            if hdr == POLARITY_HEADER and c == 0:
                polarity_fine[fine] = f
        check_band(codes[0][1][0], codes, measured, lengths)

    with open(folder / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["hdr", "c", "fine", "f_hz"])
        for (hdr, c, fine), f in sorted(table.items()):
            writer.writerow([hdr, c, fine, f"{f:.6e}"])

    for name, value in summary(table, polarity_fine).items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"dco: {error}", file=sys.stderr)
        sys.exit(1)
