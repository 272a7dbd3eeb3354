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

# a coarse vernier of 24 ps steps finds each flop's bracket, then every run bisects each
# bracket once, down to 1.5 ps, so a code width is read to 1.5 ps (0.05 LSB at 30 ps)
COARSE = 24e-12
RESOLUTION = 1.5e-12
ROUNDS = 8
SPAN = {"tt": 300e-12, "ss": 450e-12, "ff": 250e-12}
# the first run covers the thresholds seen at each corner and one point beyond, and is widened by two points
# at a time where its ends do not saturate; the rest of the grid keeps its place, so the brackets do not move
REACH = {"tt": 215e-12, "ss": 280e-12, "ff": 170e-12}
WIDEN = 2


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


def decisions(table, cycles, vdd):
    """Each flop's level read after every cycle, and whether every level sat within a fifth of a rail."""
    levels = np.array([table[f"q{bit}"] for bit in range(BITS)]).T[1:cycles + 1]
    if levels.shape[0] != cycles:
        raise sim.SimError(f"{levels.shape[0]} samples for {cycles} cycles")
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


def session_sweep(spice, delay, vdd, name, period=PERIOD):
    """Decisions of one run from the operating point, a cycle for each delay, in the order given."""
    vectors = " ".join(f"v(q{bit})" for bit in range(BITS))
    # the sample grid falls a quarter period before each stop edge, so q is read after it has held
    spice.send([f"alter @vstart[pwl] = [ {start_source(delay, vdd, period)} ]",
                f"tran {period:.6e} {delay.size * period:.6e} 0 10p",
                f"linearize {vectors}",
                f"wrdata {name}.txt {vectors}",
                "destroy all"])
    table = sim.read_wrdata(sim.context()[2] / f"{name}.txt", [f"q{bit}" for bit in range(BITS)])
    return decisions(table, delay.size, vdd)


def first_sweep(grid, reach):
    """Indices of the grid points that the first run covers: those within reach of zero and one more on each side."""
    inside = np.nonzero(np.abs(grid) <= reach)[0]
    if inside.size == 0:
        raise sim.SimError(f"no sweep point within {reach * 1e12:g} ps")
    return max(inside[0] - 1, 0), min(inside[-1] + 1, grid.size - 1)


def main():
    name, vdd, _ = sim.corner()
    grid = coarse(sim.per_corner(SPAN, name))
    low, top = first_sweep(grid, sim.per_corner(REACH, name))
    with session.Session("tdc", sim.deck("larvet_tdc vernier sweep", netlist(vdd))) as spice:
        delay = grid[low:top + 1]
        high, resolved = session_sweep(spice, delay, vdd, "tdc0")
        run = 0

        # widen the first sweep until its ends read no flop set and every flop set
        while True:
            below = high[np.argmin(delay)].any() and low > 0
            above = not high[np.argmax(delay)].all() and top < grid.size - 1
            if not (below or above):
                break
            extra = []
            if below:
                extra += list(grid[max(low - WIDEN, 0):low])
                low = max(low - WIDEN, 0)
            if above:
                extra += list(grid[top + 1:top + 1 + WIDEN])
                top = min(top + WIDEN, grid.size - 1)
            run += 1
            more, fine = session_sweep(spice, np.array(extra), vdd, f"tdc{run}")
            delay, high, resolved = np.concatenate([delay, extra]), np.concatenate([high, more]), resolved and fine

        for _ in range(ROUNDS):
            lower, upper, monotonic = brackets(delay, high)
            wide = upper - lower > RESOLUTION * 1.001
            if not wide.any() or not monotonic:
                break
            extra = np.unique((lower[wide] + upper[wide]) / 2)
            run += 1
            more, fine = session_sweep(spice, extra, vdd, f"tdc{run}")
            delay, high, resolved = np.concatenate([delay, extra]), np.concatenate([high, more]), resolved and fine
        else:
            raise sim.SimError(f"brackets still wider than {RESOLUTION * 1e12:g} ps after {ROUNDS} rounds")

    lower, upper, monotonic = brackets(delay, high)
    result = transfer((lower + upper) / 2)
    order = np.argsort(delay)
    saturated = not high[order[0]].any() and high[order[-1]].all()
    print(f"lsb_ps = {result['lsb'] * 1e12:.2f}")
    print(f"dnl_lsb = {result['dnl']:.3f}")
    print(f"offset_ps = {result['offset'] * 1e12:.2f}")
    print(f"codes_ok = {int(monotonic and saturated and resolved)}")
    print(f"tdc: {delay.size} cycles in {run + 1} runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
