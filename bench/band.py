"""The ends of the band at the run's corner, supply and temperature: the top code with the voltage across its header,
and the lowest code."""

import sys
import time

import numpy as np

import dco
import sim
import tuning

TOP = (max(tuning.HEADERS), 0, 0)
LOW = (min(tuning.HEADERS), tuning.COARSE_TOP, tuning.FINE_TOP)
CYCLES = 5

# settling from the operating point. The lowest code still slows by about 0.1 % over the next 50 ns at ss
# and -40 C, which its long window averages to under 0.03 %.
SETTLE = {TOP: 12e-9, LOW: 20e-9}

# each window holds five whole cycles at a bound on its code's slowest at the corner's process, over -40 to 125 C
# and both supplies. Below 800 MHz the top code misses the specification's range anyway, and the lowest code runs
# at 140 MHz at ss, 1.71 V and -40 C, and at 323 to 330 MHz at ff. A window with fewer whole cycles fails the bench.
SLOWEST = {"tt": {TOP: 800e6, LOW: 100e6}, "ss": {TOP: 800e6, LOW: 115e6}, "ff": {TOP: 800e6, LOW: 300e6}}

# each run's time step is set from a bound on its code's fastest at the corner's process, which a code that
# outruns fails. The top code runs at 2549 MHz at ff, 1.89 V and -40 C
FASTEST = {"tt": {TOP: 2.2e9, LOW: 0.4e9}, "ss": {TOP: 1.6e9, LOW: 0.25e9}, "ff": {TOP: 3.0e9, LOW: 0.6e9}}


def bound(table, code, corner=None):
    return sim.per_corner(table, corner)[code]


def window(code, corner=None):
    """A window that holds CYCLES whole cycles at the code's slowest bound, whatever the phase of its edges."""
    return (CYCLES + 1) / bound(SLOWEST, code, corner)


def name_of(code):
    return "band_top" if code == TOP else "band_low"


def band_deck(code):
    """Bias, ring and output buffer at one code, with osc and vring written."""
    folder = sim.context()[2]
    vdd = sim.corner()[1]
    name = name_of(code)
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, code)]),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider=False),
        ".ic v(osc)=0 v(xbuf.x)=0.25",
        f".tran {1 / (bound(FASTEST, code) * tuning.STEPS_PER_CYCLE):.3g} {SETTLE[code] + window(code):.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat v(osc) v(vring)",
        ".endc",
    ]
    return sim.deck(f"larvet band end {name}", "\n".join(lines))


def cycle_frequency(time, osc, start, stop, cycles=CYCLES):
    """Mean frequency over the whole cycles between start and stop, at the middle of the swing there; fewer than
    cycles whole cycles fail."""
    time, osc = np.asarray(time, float), np.asarray(osc, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise sim.SimError(f"no samples between {start:g} s and {stop:g} s")
    swing = osc[inside].max() - osc[inside].min()
    if swing < 0.2:
        raise sim.SimError(f"the ring swings only {swing:.3f} V between {start:g} s and {stop:g} s")
    edges = sim.crossings(time[inside], osc[inside], osc[inside].min() + swing / 2)
    if edges.size - 1 < cycles:
        raise sim.SimError(f"{max(edges.size - 1, 0)} whole cycles between {start:g} s and {stop:g} s, fewer than {cycles}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def header_voltage(time, vring, vdd, start, stop):
    """vdd less the time-weighted mean of vring between start and stop."""
    time, vring = np.asarray(time, float), np.asarray(vring, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(vring[inside])):
        raise sim.SimError(f"no finite vring between {start:g} s and {stop:g} s")
    mean = np.trapezoid(vring[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return vdd - mean


def check_speed(code, f, corner=None):
    fastest = bound(FASTEST, code, corner)
    if f > fastest:
        raise sim.SimError(f"code {code} runs at {f / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz that sets its time step")


def main():
    began = dco.cpu_seconds(), time.time()
    folder = sim.context()[2]
    vdd = sim.corner()[1]
    sim.run_all([(name_of(code), band_deck(code)) for code in (TOP, LOW)])

    frequencies, tables = {}, {}
    for code in (TOP, LOW):
        tables[code] = sim.read_wrdata(folder / f"{name_of(code)}.dat", ["osc", "vring"])
        frequencies[code] = cycle_frequency(tables[code]["time"], tables[code]["osc"], SETTLE[code], SETTLE[code] + window(code))
        check_speed(code, frequencies[code])
    drop = header_voltage(tables[TOP]["time"], tables[TOP]["vring"], vdd, SETTLE[TOP], SETTLE[TOP] + window(TOP))

    print(f"f_top_mhz = {frequencies[TOP] / 1e6:.6g}")
    print(f"f_low_mhz = {frequencies[LOW] / 1e6:.6g}")
    print(f"header_v = {drop:.4g}")
    print(f"cpu_s = {dco.cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
