#!/usr/bin/env python3
"""TDC transfer curve from a vernier sweep of the start-to-stop delay."""

import sys

import numpy as np

import session
import sim

BITS = 16
PERIOD = 2.5e-9
EDGE = 80e-12
SOURCE_OHMS = 300
LOAD = "3f"

# a coarse vernier of 24 ps steps sets a lattice of 16 points a step, so a code width is read to 1.5 ps (0.05 LSB
# at 30 ps); the first run takes every second grid point, and each later run probes every open bracket once
COARSE = 24e-12
RESOLUTION = 1.5e-12
SPLIT = round(COARSE / RESOLUTION)
FIRST = 2
ROUNDS = 12
SPAN = {"tt": 300e-12, "ss": 450e-12, "ff": 250e-12}
# the first run covers the thresholds seen at each corner and one point beyond, and is widened by two of its points
# at a time where its ends do not saturate; the rest of the grid keeps its place, so the brackets do not move
REACH = {"tt": 215e-12, "ss": 280e-12, "ff": 170e-12}
WIDEN = 2
# thresholds lie within a few ps of a straight line, so each bracket is probed where the line crosses it for
# the first rounds, and halved after that in case a flop strays from the line
PREDICTED = 5
# device bypass moves no tap or clock edge by more than 0.02 ps in a four-cycle deck at tt, and takes about a fifth
# off an eight-cycle run; it is kept out of the shared netlist, whose sweep the model bench reads
OPTIONS = ".options bypass=1"


def coarse(span, step=COARSE):
    """Start-to-stop delays of the first sweep, rising; positive when start leads."""
    count = int(np.ceil(2 * span / step)) + 1
    return np.linspace(-span, span, count)


def start_source(delay, vdd, period=PERIOD, edge=EDGE):
    """PWL points of a start pulse in every cycle, its rising edge delay ahead of the stop edge."""
    points = [(0.0, 0.0)]
    for cycle, advance in enumerate(delay):
        rise = cycle * period + period / 4 - advance - edge / 2
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def body(delay, vdd, output, period=PERIOD):
    cycles = len(delay)
    vectors = " ".join(f"v(q{bit})" for bit in range(BITS))
    return netlist(vdd, period, start_source(delay, vdd, period)) + f"""
* the sample grid falls a quarter period before each stop edge, so q is read after it has held
.control
tran {period:.6e} {(cycles + 1) * period:.6e} 0 10p
linearize {vectors}
wrdata {output} {vectors}
.endc
"""


def netlist(vdd, period=PERIOD, start="0 0"):
    """The TDC, its clock sources and its flop loads; start holds the start pulse's PWL points, low by default."""
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    loads = "\n".join(f"cl{bit} q{bit} 0 {LOAD}" for bit in range(BITS))
    stop = period / 4 - EDGE / 2
    return f"""
vdd vdd 0 {vdd}
vss vss 0 0
vstart start_source 0 pwl({start})
rstart start_source start {SOURCE_OHMS}
vstop stop_source 0 pulse(0 {vdd} {stop:.6e} {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
rstop stop_source stop {SOURCE_OHMS}
xdut vdd vss start stop {outputs} larvet_tdc

* controller flop inputs
{loads}

.options klu
"""


def decisions(table, cycles, vdd, kept=None):
    """Each flop's level read after every cycle, or after the kept ones, and whether every such level sat within a
    fifth of a rail."""
    levels = np.array([table[f"q{bit}"] for bit in range(BITS)]).T[1:cycles + 1]
    if levels.shape[0] != cycles:
        raise sim.SimError(f"{levels.shape[0]} samples for {cycles} cycles")
    if kept is not None:
        levels = levels[np.asarray(kept, bool)]
    resolved = bool(np.all((levels < 0.2 * vdd) | (levels > 0.8 * vdd)))
    return levels > vdd / 2, resolved


def brackets(delay, high):
    """For every flop, the largest delay that read 0 and the smallest that read 1, and whether all 0s lie below all 1s."""
    delay, high = np.asarray(delay, float), np.asarray(high, bool)
    if high.ndim != 2 or high.shape[0] != delay.size:
        raise sim.SimError("decisions and delays do not match")
    low_side, high_side, monotonic = [], [], True
    for bit in range(high.shape[1]):
        zeros, ones = delay[~high[:, bit]], delay[high[:, bit]]
        if zeros.size == 0 or ones.size == 0:
            raise sim.SimError(f"q{bit} reads {'1' if zeros.size == 0 else '0'} across the whole sweep")
        lower, upper = zeros.max(), ones.min()
        if lower > upper:
            monotonic = False
            lower, upper = upper, lower
        low_side.append(lower)
        high_side.append(upper)
    return np.array(low_side), np.array(high_side), monotonic


def transfer(thresholds):
    """lsb, largest |DNL| of the inner codes and centre of the middle code from the flops' switching delays."""
    thresholds = np.asarray(thresholds, float)
    if thresholds.size < 4 or not np.all(np.isfinite(thresholds)):
        raise sim.SimError("too few or garbled thresholds")

    # the controller counts ones, so code k begins at the k-th smallest threshold
    edges = np.sort(thresholds)
    width = np.diff(edges)
    lsb = (edges[-1] - edges[0]) / width.size
    if lsb <= 0:
        raise sim.SimError("every flop switches at the same delay")
    middle = thresholds.size // 2
    return {"lsb": lsb, "dnl": float(np.abs(width / lsb - 1).max()), "offset": (edges[middle - 1] + edges[middle]) / 2,
            "bubbles": bool(np.any(np.diff(thresholds) < 0))}


def sweep(delay, vdd, name):
    folder = sim.context()[2]
    sim.run(name, sim.deck(f"larvet_tdc vernier sweep {name}", body(delay, vdd, f"{name}.txt")))
    table = sim.read_wrdata(folder / f"{name}.txt", [f"q{bit}" for bit in range(BITS)])
    return decisions(table, delay.size, vdd)


def session_sweep(spice, delay, vdd, name, period=PERIOD, kept=None):
    """Decisions of one run from the operating point, a cycle for each delay, in the order given; with kept, only
    those of the cycles it marks."""
    vectors = " ".join(f"v(q{bit})" for bit in range(BITS))
    # the sample grid falls a quarter period before each stop edge, so q is read after it has held
    spice.send([f"alter @vstart[pwl] = [ {start_source(delay, vdd, period)} ]",
                f"tran {period:.6e} {delay.size * period:.6e} 0 10p",
                f"linearize {vectors}",
                f"wrdata {name}.txt {vectors}",
                "destroy all"])
    table = sim.read_wrdata(sim.context()[2] / f"{name}.txt", [f"q{bit}" for bit in range(BITS)])
    return decisions(table, delay.size, vdd, kept)


def first_sweep(grid, reach):
    """Indices of the grid points that the first run covers: those within reach of zero and one more on each side."""
    inside = np.nonzero(np.abs(grid) <= reach)[0]
    if inside.size == 0:
        raise sim.SimError(f"no sweep point within {reach * 1e12:g} ps")
    return max(inside[0] - 1, 0), min(inside[-1] + 1, grid.size - 1)


def stride(low, top, step=FIRST):
    """Grid indices from low to top at every step-th point, both ends included."""
    return sorted(set(range(low, top + 1, step)) | {low, top}) if low <= top else []


def probes(lower, upper, predicted=True):
    """Lattice points of the next run, one inside each bracket still wider than one lattice step.

    With predicted set, each point is where a straight line through the brackets' centres, weighted by their
    inverse widths, crosses the bracket, kept one step inside it; otherwise each bracket is halved.
    """
    lower, upper = np.asarray(lower, int), np.asarray(upper, int)
    wide = upper - lower > 1
    if predicted:
        flop = np.arange(lower.size)
        line = np.polyfit(flop, (lower + upper) / 2, 1, w=1 / np.maximum(upper - lower, 1))
        point = np.clip(np.rint(np.polyval(line, flop)).astype(int), lower + 1, upper - 1)
    else:
        point = (lower + upper) // 2
    return np.unique(point[wide])


def with_leads(points, floor, lead):
    """Lattice points of a run in rising order, with a lead cycle one LSB below each probe that opens the run above
    floor or follows the probe before it by more than two LSB; and which of the points are probes."""
    sequence, probe = [], []
    for point in np.sort(np.asarray(points, int)):
        if lead and (point > floor if not sequence else point - sequence[-1] > 2 * lead):
            sequence.append(point - lead)
            probe.append(False)
        sequence.append(point)
        probe.append(True)
    return np.array(sequence, int), np.array(probe, bool)


# the loop reads the code in both orders, the ones count rising while the oscillator runs fast and falling while it
# runs slow, and a flop's threshold leans toward its decision in the cycle before
ORDERS = ("rising", "falling")


def search(read, low, top, last, falling):
    """Lattice points and decisions of the bracket search over the coarse grid points low to top of 0 to last.

    read(sequence, kept, run) runs one cycle at each lattice point of sequence, in its order, and gives the
    decisions of the kept ones. In the falling order the search runs on the mirrored lattice with its decisions
    inverted, so that its runs fall in delay and every lead cycle lies one LSB above its probe; there every run
    of probes opens with a lead, because the operating point holds no flop set.
    """
    def probe(points, run, floor=np.inf, lead=0):
        sequence, kept = with_leads(points, floor, lead)
        high, resolved = read(last * SPLIT - sequence if falling else sequence, kept, run)
        return (~high if falling else high), resolved

    # lattice indices of the points read so far, and each flop's level at them
    point = np.array(stride(low, top), int) * SPLIT
    high, resolved = probe(point, 0)
    run = 0

    # widen the first sweep until its ends read no flop set and every flop set
    while True:
        below = high[np.argmin(point)].any() and low > 0
        above = not high[np.argmax(point)].all() and top < last
        if not (below or above):
            break
        extra = []
        if below:
            extra += stride(max(low - WIDEN * FIRST, 0), low)[:-1]
            low = max(low - WIDEN * FIRST, 0)
        if above:
            extra += stride(top, min(top + WIDEN * FIRST, last))[1:]
            top = min(top + WIDEN * FIRST, last)
        run += 1
        extra = np.array(extra, int) * SPLIT
        more, fine = probe(extra, run)
        point, high, resolved = np.concatenate([point, extra]), np.concatenate([high, more]), resolved and fine

    for index in range(ROUNDS):
        lower, upper, monotonic = brackets(point, high)
        if not (upper - lower > 1).any() or not monotonic:
            break
        extra = probes(lower, upper, index < PREDICTED)

        # a threshold moves by several ps when many flops change state from the cycle before, so every
        # probe follows a cycle about an LSB before it in the run's order, as in a bisection
        lsb = max(round(abs(upper[-1] + lower[-1] - upper[0] - lower[0]) / 2 / (BITS - 1)), 1)
        run += 1
        more, fine = probe(extra, run, -np.inf if falling else upper[0], lsb)
        point, high, resolved = np.concatenate([point, extra]), np.concatenate([high, more]), resolved and fine
    else:
        raise sim.SimError(f"brackets still wider than {RESOLUTION * 1e12:.2f} ps after {ROUNDS} rounds")

    if falling:
        point, high = last * SPLIT - point, ~high
    return point, high, resolved, run + 1


def worst(results):
    """The figures of the order that reads worse: largest DNL and LSB, and the offset farthest from zero."""
    if not results:
        raise sim.SimError("no sweep order to judge")
    return {"dnl": max(result["dnl"] for result in results.values()),
            "lsb": max(result["lsb"] for result in results.values()),
            "offset": max((result["offset"] for result in results.values()), key=abs)}


def main():
    name, vdd, _ = sim.corner()
    grid = coarse(sim.per_corner(SPAN, name))
    step = (grid[1] - grid[0]) / SPLIT
    last = grid.size - 1
    low, top = first_sweep(grid, sim.per_corner(REACH, name))
    cycles, runs, results, thresholds, codes_ok = [], 0, {}, {}, True
    with session.Session("tdc", sim.deck("larvet_tdc vernier sweep", netlist(vdd) + OPTIONS + "\n")) as spice:
        for order in ORDERS:

            def read(sequence, kept, run):
                cycles.append(sequence.size)
                label = "tdc" if order == "rising" else "tdc_falling"
                return session_sweep(spice, grid[0] + step * sequence, vdd, f"{label}{run}", kept=kept)

            point, high, resolved, count = search(read, low, top, last, order == "falling")
            runs += count

            # delays rounded to an attosecond, so that thresholds placed symmetrically about zero cancel exactly
            delay = np.round(grid[0] + step * point, 18)
            lower, upper, monotonic = brackets(delay, high)
            thresholds[order] = (lower + upper) / 2
            results[order] = transfer(thresholds[order])
            ends = np.argsort(delay)
            saturated = not high[ends[0]].any() and high[ends[-1]].all()
            codes_ok = codes_ok and monotonic and saturated and resolved

    figures = worst(results)
    print(f"lsb_ps = {figures['lsb'] * 1e12:.2f}")
    print(f"dnl_lsb = {figures['dnl']:.3f}")
    print(f"offset_ps = {figures['offset'] * 1e12:.2f}")
    print(f"codes_ok = {int(codes_ok)}")
    for order in ORDERS:
        print(f"dnl_{order}_lsb = {results[order]['dnl']:.3f}")
    shift = thresholds["falling"] - thresholds["rising"]
    print(f"order_shift_ps = {shift[np.argmax(np.abs(shift))] * 1e12:.2f}")
    print(f"tdc: {sum(cycles)} cycles in {runs} runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
