"""Ring frequency and vbp after a header step with the banks loaded, and the gate charge that each header holds."""

import sys
import time

import numpy as np

import dco
import sim
import tuning

HIGH, LOW = 7, 1
STEP_AT = 20e-9
DELAY = 0.5e-6
WINDOW = 40e-9
PARALLEL = 2

# the probe's step is set for a bound on header 7 at the corner's process, which the probe must stay 1.5 times
# below (loaded, it runs at 724 MHz at ss, 1.71 V and -40 C, and 766 MHz at 125 C), and its measured frequency
# sets the later runs' step. Every run keeps a 50th of header 7's period, because at a coarser step the simulated
# period wanders from cycle to cycle by as much as the settling figure must resolve.
PROBE_FASTEST = {"tt": 2.0e9, "ss": 1.4e9, "ff": 2.4e9}
PROBE_STOP = 50e-9
PROBE_WINDOW = (25e-9, 50e-9)
# header 1 with every line loaded runs near 160 MHz at ss, 1.71 V and -40 C, so the window holds nine of its cycles
FINAL_STOP = 80e-9
FINAL_WINDOW = (20e-9, 80e-9)

# the charge run holds vbp and walks every header from the top down, one dwell each. The held charge settles to
# 0.01 fC within 30 ns of a header change at ss and -40 C.
STAIR_FIRST = 40e-9
STAIR_DWELL = 40e-9
STAIR_AVERAGE = 10e-9

# from 30 ns after the step the step runs drop the step bound and run under ngspice's truncation control at a
# trtol of 20, a few points a cycle, and they take the bound back 80 ns before the window. Each run's vbp peaks
# within 25 ns of the step, so vbp is read only up to the coarse span, whose ripple is the time step's. The rail
# and vbp that the coarse span leaves settle back within some 60 ns, so a return 40 ns before the window added
# 0.003% to the 7 to 1 figure at ss and 125 C. A return 80 ns before it moved that figure by 0.0002%, and by
# 0.0004% at ss and -40 C, as much as the period's wander moves it between runs.
COARSE_AFTER = 30e-9
FINE_BEFORE = 80e-9
COARSE_TRTOL = 20
DEFAULT_TRTOL = 7


def loaded(hdr):
    """The header code with every coarse and fine line at 1, as the controller holds them across a header change."""
    return (hdr, tuning.COARSE_TOP, tuning.FINE_TOP)


def control_lines(path, probes, coarse=None):
    """The deck's control block, which runs at the .tran bound throughout or drops it over coarse=(start, stop)."""
    lines = [".control", "set num_threads=1"]
    if coarse is None:
        lines.append("run")
    else:
        start, stop = coarse
        if not 0 < start < stop:
            raise ValueError(f"a coarse span from {start:g} s to {stop:g} s is not in order")
        lines += [
            f"stop when time > {start:.6g}",
            "run",
            "delete all",
            f"stop when time > {stop:.6g}",
            "set nostepsizelimit",
            f"option trtol={COARSE_TRTOL}",
            "resume",
            "delete all",
            "unset nostepsizelimit",
            f"option trtol={DEFAULT_TRTOL}",
            "resume",
        ]
    return lines + [f"wrdata {path} {' '.join(probes)}", ".endc"]


def deck_lines(codes, stop, step, vring, probes, name, held_vbp=None, coarse=None):
    """Bias, ring and output buffer under stepped codes, with the divider's clock input as its load, started with vring at
    its running level."""
    vdd = sim.corner()[1]
    folder = sim.context()[2]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers(codes, trim=None if held_vbp is None else False),
    ]
    if held_vbp is None:
        lines.append(tuning.BIAS)
    else:
        # the charge run holds vbp from a source, so the charge that the header moves is the source's
        lines.append(f"vhold vbp 0 {held_vbp:.6g}")
    lines += [
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider=False),
        # vring starts where the running ring holds it, so the header's gates start with their running charge
        f".ic v(osc)=0 v(xbuf.x)=0.25" + ("" if vring is None else f" v(vring)={vring:.5g}"),
        f".tran {step:.3g} {stop:.6g}",
        *control_lines(f"{folder / name}.dat", probes, coarse),
    ]
    return sim.deck(f"larvet header step {name}", "\n".join(lines))


def run_pairs(jobs):
    for first in range(0, len(jobs), PARALLEL):
        sim.run_all(jobs[first:first + PARALLEL])


def window_mean(time, value, start, stop):
    """Mean of a waveform between start and stop, weighted by time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(value[inside])):
        raise sim.SimError(f"no finite samples between {start:g} s and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_error(time, osc, step_at, delay, final, window=WINDOW):
    """|f(delay after the step) - final| / final in percent, f read over a window centred on that time."""
    if not final > 0:
        raise sim.SimError("the settled frequency is not positive")
    centre = step_at + delay
    if np.asarray(time, float)[-1] < centre + window / 2 - 1e-3 * window:
        raise sim.SimError(f"the run ends before {delay:g} s after the step")
    f = tuning.window_frequency(time, osc, centre - window / 2, centre + window / 2)
    return abs(f / final - 1) * 100


def check_fine(time, start, step):
    """Refuse a run whose time points from start on lie further apart than its step."""
    time = np.asarray(time, float)
    after = time[time >= start]
    if after.size < 2:
        raise sim.SimError(f"nothing recorded after {start:g} s")
    widest = np.max(np.diff(after))
    if widest > 1.01 * step:
        raise sim.SimError(f"the run steps {widest:.3g} s after {start:g} s, coarser than its {step:.3g} s")


def excursion(time, value, step_at, before=10e-9, until=np.inf):
    """Largest distance of a waveform between step_at and until from its mean over the span before step_at."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    base = window_mean(time, value, step_at - before, step_at)
    after = value[(time > step_at) & (time <= until)]
    if after.size < 2:
        raise sim.SimError("nothing recorded after the step")
    return float(np.max(np.abs(after - base)))


def coarse_span(step_at=STEP_AT, delay=DELAY, window=WINDOW):
    """The span of a step run that runs without the step bound, (start, stop)."""
    return (step_at + COARSE_AFTER, step_at + delay - window / 2 - FINE_BEFORE)


def staircase(first=HIGH):
    """Header codes of the charge run: the first, then the others from the top down."""
    return [first] + [hdr for hdr in sorted(tuning.HEADERS, reverse=True) if hdr != first]


def stair_codes(order, first=STAIR_FIRST, dwell=STAIR_DWELL):
    return [(0, loaded(order[0]))] + [(first + dwell * index, loaded(hdr)) for index, hdr in enumerate(order[1:])]


def stair_windows(order, first=STAIR_FIRST, dwell=STAIR_DWELL, average=STAIR_AVERAGE):
    """The span at the end of each header's dwell, {hdr: (start, stop)}."""
    ends = [first + dwell * index for index in range(len(order))]
    return {hdr: (end - average, end) for hdr, end in zip(order, ends)}


def plateau_charges(time, current, order, first=STAIR_FIRST, dwell=STAIR_DWELL, average=STAIR_AVERAGE):
    """Charge that has flowed into a holding source by the end of each header's dwell, against the first header.

    ngspice gives a source's current into its positive node, so charge pushed onto the held node reads
    positive. Each value is averaged over the end of its dwell to take out the ring's ripple.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 20 or not np.all(np.isfinite(current)):
        raise sim.SimError("the source current is empty, ragged or not finite")
    if len(set(order)) != len(order):
        raise ValueError("a header appears twice in the staircase")
    if time[-1] < first + dwell * (len(order) - 1) - 1e-3 * dwell:
        raise sim.SimError("the charge run ends before its last header's dwell")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    levels = {hdr: window_mean(time, charge, *span) for hdr, span in stair_windows(order, first, dwell, average).items()}
    return {hdr: level - levels[order[0]] for hdr, level in levels.items()}


def plateau_levels(time, value, order, first=STAIR_FIRST, dwell=STAIR_DWELL, average=STAIR_AVERAGE):
    """Mean of a waveform at the end of each header's dwell."""
    return {hdr: window_mean(time, value, *span) for hdr, span in stair_windows(order, first, dwell, average).items()}


def worst_pair(charges):
    """The two headers whose held charges differ most, higher code first."""
    if len(charges) < 2 or not all(np.isfinite(value) for value in charges.values()):
        raise ValueError("the charges need two finite values")
    first = max(charges, key=lambda hdr: (charges[hdr], hdr))
    second = min(charges, key=lambda hdr: (charges[hdr], -hdr))
    return (max(first, second), min(first, second))


def worst(values):
    """Largest of the named figures, each of which must be a finite number."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
    return max(values.values())


def main():
    began = dco.cpu_seconds(), time.time()
    folder = sim.context()[2]

    probe = f"hdrstep_probe{HIGH}"
    fastest = sim.per_corner(PROBE_FASTEST)
    sim.run(probe, deck_lines([(0, loaded(HIGH))], PROBE_STOP, 1 / (fastest * tuning.STEPS_PER_CYCLE), None,
                              ["v(osc)", "v(vring)", "v(vbp)"], probe))
    table = sim.read_wrdata(folder / f"{probe}.dat", ["osc", "vring", "vbp"])
    speed = tuning.window_frequency(table["time"], table["osc"], *PROBE_WINDOW)
    if speed > fastest / 1.5:
        raise sim.SimError(f"header {HIGH} runs at {speed / 1e6:.0f} MHz, too near the probe's time step")
    step = 1 / (speed * tuning.STEPS_PER_CYCLE)
    held = window_mean(table["time"], table["vbp"], *PROBE_WINDOW)
    rail = {HIGH: window_mean(table["time"], table["vring"], *PROBE_WINDOW)}

    # the held charge of every header gives the pair that moves the most charge, stepped beside 7 and 1
    order = staircase()
    stair_stop = STAIR_FIRST + STAIR_DWELL * (len(order) - 1)
    run_pairs([
        ("hdrstep_charge", deck_lines(stair_codes(order), stair_stop, step, rail[HIGH], ["i(vhold)", "v(vring)"], "hdrstep_charge", held_vbp=held)),
        (f"hdrstep_final{HIGH}", deck_lines([(0, loaded(HIGH))], FINAL_STOP, step, rail[HIGH], ["v(osc)"], f"hdrstep_final{HIGH}")),
    ])
    table = sim.read_wrdata(folder / "hdrstep_charge.dat", ["current", "vring"])
    charges = plateau_charges(table["time"], table["current"], order)
    rail.update(plateau_levels(table["time"], table["vring"], order))
    pairs = [(HIGH, LOW)]
    if worst_pair(charges) != (HIGH, LOW):
        pairs.append(worst_pair(charges))

    directions = [direction for high, low in pairs for direction in ((high, low), (low, high))]
    ends = sorted({end for _, end in directions} - {HIGH})
    jobs = []
    for start, end in directions:
        name = f"hdrstep_{start}{end}"
        codes = [(0, loaded(start)), (STEP_AT, loaded(end))]
        jobs.append((name, deck_lines(codes, STEP_AT + DELAY + WINDOW / 2, step, rail[start], ["v(osc)", "v(vbp)"], name,
                                      coarse=coarse_span())))
    for hdr in ends:
        jobs.append((f"hdrstep_final{hdr}", deck_lines([(0, loaded(hdr))], FINAL_STOP, step, rail[hdr], ["v(osc)"], f"hdrstep_final{hdr}")))
    run_pairs(jobs)

    final = {}
    for hdr in ends + [HIGH]:
        table = sim.read_wrdata(folder / f"hdrstep_final{hdr}.dat", ["osc"])
        final[hdr] = tuning.window_frequency(table["time"], table["osc"], *FINAL_WINDOW)

    settle, swing = {}, {}
    for start, end in directions:
        label = f"{start}{end}"
        table = sim.read_wrdata(folder / f"hdrstep_{label}.dat", ["osc", "vbp"])
        check_fine(table["time"], STEP_AT + DELAY - WINDOW / 2, float(f"{step:.3g}"))
        settle[label] = settle_error(table["time"], table["osc"], STEP_AT, DELAY, final[end])
        swing[label] = excursion(table["time"], table["vbp"], STEP_AT, until=coarse_span()[0])

    high, low = worst_pair(charges)
    print(f"settle_pct = {worst(settle):.4g}")
    print(f"vbp_step_mv = {worst(swing) * 1e3:.4g}")
    print(f"charge_fc = {abs(charges[high] - charges[low]) * 1e15:.4g}")
    print(f"charge_{HIGH}{LOW}_fc = {(charges[LOW] - charges[HIGH]) * 1e15:.4g}")
    print(f"pair_high = {high}")
    print(f"pair_low = {low}")
    for label in settle:
        print(f"settle_{label}_pct = {settle[label]:.4g}")
    for hdr in sorted(final):
        print(f"f_hdr{hdr}_mhz = {final[hdr] / 1e6:.5g}")
    print(f"cpu_s = {dco.cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"hdrstep: {error}", file=sys.stderr)
        sys.exit(1)
