import os
import sys

import numpy as np

import sim

RATIOS = tuple(range(8, 17))
RELEASE_MHZ = 800
SWEEP_MHZ = (2000, 2500, 3000)
TEST_MHZ = 2000
RESET_CYCLES = 12
FLUSH_CYCLES = 8
EDGE = 50e-12
STEPS = 50
# the sweep runs only count div periods, so their step is twice that of the release runs, which time the first edge
SWEEP_STEPS = 25
# runs side by side; DIV_PARALLEL lowers it where other work shares the cores
BATCH = int(os.environ.get("DIV_PARALLEL", "3"))
COLUMNS = ["clk", "div", "rst", "supply"]


def code_bits(ratio):
    return [(ratio >> bit) & 1 for bit in range(5)]


def clock_pwl(segments, vdd, edge=EDGE):
    """PWL points of a square wave through [(frequency, cycles), ...], and each segment's (start, stop, frequency)."""
    points, spans, time = [(0.0, 0.0)], [], 0.0
    for frequency, cycles in segments:
        period, start = 1.0 / frequency, time
        if cycles < 1 or period < 4 * edge:
            raise sim.SimError(f"a clock segment of {cycles} cycles at {frequency / 1e6:g} MHz cannot be drawn")
        for _ in range(cycles):
            points += [(time + edge, vdd), (time + period / 2, vdd), (time + period / 2 + edge, 0.0), (time + period, 0.0)]
            time += period
        spans.append((start, time, frequency))
    return points, spans


def pwl_text(points):
    pairs = [f"{time:.6e} {value:.4g}" for time, value in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def body(ratio, segments, release, vdd, output, steps=STEPS):
    points, _ = clock_pwl(segments, vdd)
    step = 1.0 / (steps * max(frequency for frequency, _ in segments))
    codes = "\n".join(f"vn{bit} n{bit}_src vss {vdd * value:.4g}\nrn{bit} n{bit}_src n{bit} 1k"
                      for bit, value in enumerate(code_bits(ratio)))
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vdrv vdrv 0 {{vdd}}

* clock through a kit inverter like the output buffer's feedback branch
vclk clk_src vss {pwl_text(points)}
rclk clk_src clk_in 200
xpdrv clk clk_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xndrv clk clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_clk clk vss 3f

* reset from the controller, released at an arbitrary clock phase
vrst rst_src vss pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 100e-12:.6e} 0)
rrst rst_src rst 1k

* ratio code
{codes}

xdut vdd vss clk n0 n1 n2 n3 n4 rst div larvet_div

* tdc start buffer and controller input
xpload div_load div vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnload div_load div vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_div div vss 4f
cw_div_load div_load vss 1f

.options klu
.tran {step:.4e} {points[-1][0]:.6e} 0 {step:.4e}
.control
run
wrdata {output} v(clk) v(div) v(rst) i(vdd)
.endc
"""


def release_run(ratio, vdd):
    frequency = RELEASE_MHZ * 1e6
    release = (RESET_CYCLES + 0.4) / frequency
    segments = [(frequency, RESET_CYCLES + 3 * ratio + 2)]
    name = f"div_release_{ratio}"
    return name, sim.deck(f"divider release and count, N = {ratio}", body(ratio, segments, release, vdd, f"{name}.txt"))


def sweep_run(ratio, vdd):
    segments = [(mhz * 1e6, 2 * ratio + 2) for mhz in SWEEP_MHZ]
    segments[0] = (segments[0][0], RESET_CYCLES + 2 * ratio + 2)
    release = (RESET_CYCLES + 0.4) / segments[0][0]
    name = f"div_sweep_{ratio}"
    text = sim.deck(f"divider count over frequency, N = {ratio}", body(ratio, segments, release, vdd, f"{name}.txt", SWEEP_STEPS))
    return name, text, clock_pwl(segments, vdd)[1]


def periods(clock_rises, div_rises, start, stop):
    """Clock cycles in each whole div period that lies inside (start, stop)."""
    inside = div_rises[(div_rises > start) & (div_rises < stop)]
    return [int(np.count_nonzero((clock_rises >= first) & (clock_rises < second)))
            for first, second in zip(inside[:-1], inside[1:])]


def counts_right(clock_rises, div_rises, start, stop, ratio, least=1):
    found = periods(clock_rises, div_rises, start, stop)
    return len(found) >= least and all(count == ratio for count in found)


def average_power(time, current, vdd, start, stop):
    """Supply power over (start, stop) from the current into the supply source's positive node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise sim.SimError("the power window lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return -vdd * float(np.mean(np.interp(grid, time, current)))


def highest_passing(results):
    """The highest frequency up to which every grid point passed, or 0 when the lowest failed."""
    best = 0
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    return best


def released(table, vdd, flush_time):
    """Edges of a run, the release time of rst, and whether div sat low from flush_time to the release."""
    level = vdd / 2
    clock_rises = sim.crossings(table["time"], table["clk"], level)
    div_rises = sim.crossings(table["time"], table["div"], level)
    rst_falls = sim.crossings(table["time"], table["rst"], level, rising=False)
    if rst_falls.size != 1:
        raise sim.SimError(f"rst fell {rst_falls.size} times in one run")
    release = float(rst_falls[0])
    held = table["div"][(table["time"] > flush_time) & (table["time"] < release)]
    if held.size == 0:
        raise sim.SimError("the run holds no samples between the flush and the release")
    return clock_rises, div_rises, release, bool(held.max() < level)


def judge_release(table, vdd, ratio, frequency):
    """Reset hold, first-edge latency in cycles, count, duty and power of one run at a fixed clock."""
    clock_rises, div_rises, release, held = released(table, vdd, FLUSH_CYCLES / frequency)
    after = div_rises[div_rises > release]
    result = {"held": held, "latency": None, "counts": False, "duty": None, "power": None}
    if after.size == 0:
        return result
    result["latency"] = float((after[0] - release) * frequency)
    result["counts"] = counts_right(clock_rises, div_rises, release, table["time"][-1], ratio, least=2)
    if after.size >= 3:
        result["duty"] = 100 * sim.duty_cycle(table["time"], table["div"], vdd / 2, skip=release)
        result["power"] = average_power(table["time"], table["supply"], vdd, after[0], after[-1])
    return result


def judge_sweep(table, vdd, ratio, spans):
    """Whether the count is right in each clock segment, in the order of spans."""
    clock_rises, div_rises, release, held = released(table, vdd, FLUSH_CYCLES / spans[0][2])
    return [held and counts_right(clock_rises, div_rises, max(start, release), stop, ratio) for start, stop, _ in spans]


def main():
    _, _, folder = sim.context()
    _, vdd, _ = sim.corner()

    jobs, spans = [], {}
    for ratio in RATIOS:
        jobs.append(release_run(ratio, vdd))
        name, text, spans[ratio] = sweep_run(ratio, vdd)
        jobs.append((name, text))
    for index in range(0, len(jobs), BATCH):
        sim.run_all(jobs[index:index + BATCH], folder)

    first_edges_ok = True
    grid_ok = {mhz: True for mhz in (RELEASE_MHZ, *SWEEP_MHZ)}
    figures = {}
    for ratio in RATIOS:
        table = sim.read_wrdata(folder / f"div_release_{ratio}.txt", COLUMNS)
        result = judge_release(table, vdd, ratio, RELEASE_MHZ * 1e6)
        latency = result["latency"]
        if not result["held"] or latency is None or not ratio - 1 < latency <= ratio + 1:
            first_edges_ok = False
        grid_ok[RELEASE_MHZ] &= result["counts"]
        figures[ratio] = result

        table = sim.read_wrdata(folder / f"div_sweep_{ratio}.txt", COLUMNS)
        for mhz, ok in zip(SWEEP_MHZ, judge_sweep(table, vdd, ratio, spans[ratio])):
            grid_ok[mhz] &= ok

    count_ok = first_edges_ok and all(ok for mhz, ok in grid_ok.items() if mhz <= TEST_MHZ)
    print(f"count_ok = {int(count_ok)}")
    print(f"f_max_mhz = {highest_passing(grid_ok)}")

    # a figure that has no div edge to stand on is left out, and the run fails
    missing = []
    if figures[16]["latency"] is None:
        missing.append("latency")
    else:
        print(f"latency_cycles = {figures[16]['latency']:.3f}")
        print(f"latency_ns = {figures[16]['latency'] / RELEASE_MHZ * 1e3:.3f}")
    for ratio in (16, 9):
        if figures[ratio]["duty"] is None:
            missing.append(f"duty at N = {ratio}")
        else:
            print(f"duty{ratio}_pct = {figures[ratio]['duty']:.2f}")
    if figures[16]["power"] is None:
        missing.append("power")
    else:
        print(f"power_mw = {figures[16]['power'] * 1e3:.4f}")
    if missing:
        print(f"too few div edges for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
