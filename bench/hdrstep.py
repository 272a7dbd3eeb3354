"""Ring frequency and vbp after a header step between the top and bottom headers, with the banks loaded."""

import sys

import numpy as np

import sim
import tuning

HIGH, LOW = 7, 1
STEP_AT = 20e-9
DELAY = 0.5e-6
WINDOW = 40e-9
PARALLEL = 2

# the probe's step is set for a fast bound, and its measured frequency sets the later runs' step
PROBE_FASTEST = 2.4e9
PROBE_STOP = 50e-9
PROBE_WINDOW = (25e-9, 50e-9)
FINAL_STOP = 50e-9
FINAL_WINDOW = (20e-9, 50e-9)
CHARGE_STEP_AT = 60e-9
CHARGE_STOP = 180e-9
CHARGE_BEFORE = 20e-9
CHARGE_AFTER = 30e-9


def loaded(hdr):
    """The header code with every coarse and fine line at 1, as the controller holds them across a header change."""
    return (hdr, tuning.COARSE_TOP, tuning.FINE_TOP)


def deck_lines(codes, stop, step, vring, probes, name, held_vbp=None):
    """Bias, ring, output buffer and divider under stepped codes, started with vring at its running level."""
    vdd = sim.corner()[1]
    folder = sim.context()[2]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers(codes),
    ]
    if held_vbp is None:
        lines.append("xbias vdd 0 en vbp larvet_bias")
    else:
        # the charge run holds vbp from a source, so the charge that the header moves is the source's
        lines.append(f"vhold vbp 0 {held_vbp:.6g}")
    lines += [
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        # vring starts where the running ring holds it, so the header's gates start with their running charge
        f".ic v(osc)=0 v(xbuf.x)=0.25" + ("" if vring is None else f" v(vring)={vring:.5g}"),
        f".tran {step:.3g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat {' '.join(probes)}",
        ".endc",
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
    if np.asarray(time, float)[-1] < centre + window / 2:
        raise sim.SimError(f"the run ends before {delay:g} s after the step")
    f = tuning.window_frequency(time, osc, centre - window / 2, centre + window / 2)
    return abs(f / final - 1) * 100


def excursion(time, value, step_at, before=10e-9):
    """Largest distance of a waveform after step_at from its mean over the preceding span."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    base = window_mean(time, value, step_at - before, step_at)
    after = value[time > step_at]
    if after.size < 2:
        raise sim.SimError("nothing recorded after the step")
    return float(np.max(np.abs(after - base)))


def moved_charge(time, current, step_at, before=CHARGE_BEFORE, after=CHARGE_AFTER):
    """Charge that flows into a holding source across a step, from its running integral averaged before and at the end.

    ngspice gives a source's current into its positive node, so charge pushed onto a held node reads positive.
    The averages take out the ring's ripple.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 20 or not np.all(np.isfinite(current)):
        raise sim.SimError("the source current is empty, ragged or not finite")
    if time[-1] - step_at < 2 * after or step_at - time[0] < before:
        raise sim.SimError("the charge run is too short on one side of the step")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return window_mean(time, charge, time[-1] - after, time[-1]) - window_mean(time, charge, step_at - before, step_at)


def worst(values):
    """Largest of the named figures, each of which must be a finite number."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
    return max(values.values())


def main():
    folder = sim.context()[2]

    probes = {hdr: f"hdrstep_probe{hdr}" for hdr in (HIGH, LOW)}
    run_pairs([(name, deck_lines([(0, loaded(hdr))], PROBE_STOP, 1 / (PROBE_FASTEST * tuning.STEPS_PER_CYCLE), None,
                                 ["v(osc)", "v(vring)", "v(vbp)"], name)) for hdr, name in probes.items()])
    rail, speed, held = {}, {}, {}
    for hdr, name in probes.items():
        table = sim.read_wrdata(folder / f"{name}.dat", ["osc", "vring", "vbp"])
        rail[hdr] = window_mean(table["time"], table["vring"], *PROBE_WINDOW)
        held[hdr] = window_mean(table["time"], table["vbp"], *PROBE_WINDOW)
        speed[hdr] = tuning.window_frequency(table["time"], table["osc"], *PROBE_WINDOW)
        if speed[hdr] > PROBE_FASTEST / 1.5:
            raise sim.SimError(f"header {hdr} runs at {speed[hdr] / 1e6:.0f} MHz, too near the probe's time step")
    step = 1 / (max(speed.values()) * 1.2 * tuning.STEPS_PER_CYCLE)

    directions = [(HIGH, LOW), (LOW, HIGH)]
    jobs = []
    for start, end in directions:
        codes = [(0, loaded(start)), (STEP_AT, loaded(end))]
        jobs.append((f"hdrstep_{start}{end}", deck_lines(codes, STEP_AT + DELAY + WINDOW, step, rail[start],
                                                         ["v(osc)", "v(vbp)", "v(vring)"], f"hdrstep_{start}{end}")))
    for hdr in (LOW, HIGH):
        jobs.append((f"hdrstep_final{hdr}", deck_lines([(0, loaded(hdr))], FINAL_STOP, step, rail[hdr], ["v(osc)"], f"hdrstep_final{hdr}")))
    for start, end in directions:
        codes = [(0, loaded(start)), (CHARGE_STEP_AT, loaded(end))]
        name = f"hdrstep_charge{start}{end}"
        jobs.append((name, deck_lines(codes, CHARGE_STOP, step, rail[start], ["i(vhold)"], name, held_vbp=held[start])))
    run_pairs(jobs)

    final = {}
    for hdr in (LOW, HIGH):
        table = sim.read_wrdata(folder / f"hdrstep_final{hdr}.dat", ["osc"])
        final[hdr] = tuning.window_frequency(table["time"], table["osc"], *FINAL_WINDOW)

    settle, swing, charge = {}, {}, {}
    for start, end in directions:
        label = f"{start}{end}"
        table = sim.read_wrdata(folder / f"hdrstep_{label}.dat", ["osc", "vbp", "vring"])
        settle[label] = settle_error(table["time"], table["osc"], STEP_AT, DELAY, final[end])
        swing[label] = excursion(table["time"], table["vbp"], STEP_AT)
        table = sim.read_wrdata(folder / f"hdrstep_charge{label}.dat", ["current"])
        charge[label] = moved_charge(table["time"], table["current"], CHARGE_STEP_AT)

    print(f"settle_pct = {worst(settle):.4g}")
    print(f"vbp_step_mv = {worst(swing) * 1e3:.4g}")
    print(f"charge_fc = {worst({label: abs(q) for label, q in charge.items()}) * 1e15:.4g}")
    for label in settle:
        print(f"settle_{label}_pct = {settle[label]:.4g}")
        print(f"charge_{label}_fc = {charge[label] * 1e15:.4g}")
    print(f"f_hdr{HIGH}_mhz = {final[HIGH] / 1e6:.5g}")
    print(f"f_hdr{LOW}_mhz = {final[LOW] / 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"hdrstep: {error}", file=sys.stderr)
        sys.exit(1)
