"""Header current and fixed-code frequency over temperature, and start-up of the bias from en."""

import re
import sys

import numpy as np

import sim
import tuning

CODE = (4, 8, 64)
TEMPERATURES = (-40, 25, 125)
SETTLE = 12e-9
WINDOW = 20e-9
START_AT = 0.2e-6
START_STOP = 12e-6
START_TOLERANCE = 0.01
PARALLEL = 2


def header_at(temperature):
    """The corner's header with its temperature replaced."""
    header, _, _ = sim.context()
    text = header.read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise sim.SimError("the corner's header sets no .temp")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temperature:g}", text)


def deck_at(temperature, title, body):
    _, netlist, _ = sim.context()
    return f"* {title}\n{header_at(temperature)}\n.include \"{netlist}\"\n{body}\n.end\n"


def running_deck(temperature, name):
    """Bias, ring and output buffer at CODE, with the ring's supply apart so its current can be read."""
    folder = sim.context()[2]
    vdd = sim.corner()[1]
    stop = SETTLE + WINDOW
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"vring_supply vdd_ring 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, CODE)]),
        "xbias vdd 0 en vbp larvet_bias",
        f"xring vdd_ring 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        ".ic v(osc)=0",
        f".tran {1 / (tuning.FASTEST * tuning.STEPS_PER_CYCLE):.3g} {stop:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat v(osc) i(vring_supply)",
        ".endc",
    ]
    return deck_at(temperature, f"larvet bias at {temperature} C", "\n".join(lines))


def startup_deck(temperature, name):
    """en rises after the operating point, with every header segment steered to the dump node."""
    folder = sim.context()[2]
    vdd = sim.corner()[1]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en_drive 0 pwl(0 0 {START_AT:g} 0 {START_AT + 100e-12:g} {vdd:g})",
        f"ren en_drive en {tuning.SOURCE_OHMS}",
        *tuning.drivers([(0, (0, 0, 0))]),
        "xbias vdd 0 en vbp larvet_bias",
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        f".tran 2n {START_STOP:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat v(vbp) v(xbias.st)",
        ".endc",
    ]
    return deck_at(temperature, f"larvet bias start-up at {temperature} C", "\n".join(lines))


def settled_deck(temperature):
    """Operating point with en high, the value that vbp must reach."""
    vdd = sim.corner()[1]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, (0, 0, 0))]),
        "xbias vdd 0 en vbp larvet_bias",
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        ".control",
        "set num_threads=1",
        "op",
        "print v(vbp)",
        ".endc",
    ]
    return deck_at(temperature, f"larvet bias operating point at {temperature} C", "\n".join(lines))


def header_current(time, current, start, stop):
    """Mean current drawn from a supply between start and stop, in A (positive when drawn)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(current[inside])):
        raise sim.SimError("no finite supply current in the window")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def started(time, vbp, st, final, tolerance=START_TOLERANCE, start=START_AT):
    """1 when vbp ends within tolerance of its operating point, after having been off, and the start-up leg is off."""
    time, vbp, st = (np.asarray(array, float) for array in (time, vbp, st))
    before = vbp[time < start]
    if before.size == 0 or time[-1] <= start:
        raise sim.SimError("the start-up run does not span the rise of en")
    was_off = before.min() > final + 0.3
    settled = abs(vbp[-1] - final) < tolerance
    leg_off = st[-1] < 0.2
    return int(was_off and settled and leg_off)


def spread(frequencies):
    """Largest deviation from the 25 C value, in percent, of a {temperature: Hz} table."""
    if 25 not in frequencies or len(frequencies) < 2:
        raise ValueError("the spread needs the 25 C value and at least one other")
    base = frequencies[25]
    return max(abs(f / base - 1) * 100 for f in frequencies.values())


def startup_temperatures():
    """Both ends of the range and the corner's own temperature."""
    return sorted(set(TEMPERATURES) | {sim.corner()[2]})


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def run_pairs(jobs):
    for first in range(0, len(jobs), PARALLEL):
        sim.run_all(jobs[first:first + PARALLEL])


def main():
    folder = sim.context()[2]
    starts = startup_temperatures()
    jobs = [(f"bias_t{index}", running_deck(temperature, f"bias_t{index}")) for index, temperature in enumerate(TEMPERATURES)]
    for index, temperature in enumerate(starts):
        jobs += [(f"bias_start{index}", startup_deck(temperature, f"bias_start{index}")), (f"bias_op{index}", settled_deck(temperature))]
    run_pairs(jobs)

    currents = {}
    for index, temperature in enumerate(TEMPERATURES):
        table = sim.read_wrdata(folder / f"bias_t{index}.dat", ["osc", "current"])
        currents[temperature] = header_current(table["time"], table["current"], SETTLE, SETTLE + WINDOW)
    print(f"ihdr_min_ua = {min(currents.values()) * 1e6:.4g}")
    print(f"ihdr_max_ua = {max(currents.values()) * 1e6:.4g}")

    ok = {}
    for index, temperature in enumerate(starts):
        final = sim.measures((folder / f"bias_op{index}.log").read_text(), ["v(vbp)"])["v(vbp)"]
        start = sim.read_wrdata(folder / f"bias_start{index}.dat", ["vbp", "st"])
        ok[temperature] = started(start["time"], start["vbp"], start["st"], final)
        print(f"startup_{label(temperature)}c_ok = {ok[temperature]}")
    print(f"startup_ok = {min(ok.values())}")

    # a ring that stops at either end fails the bench here, after the bias figures
    frequencies = {}
    for index, temperature in enumerate(TEMPERATURES):
        table = sim.read_wrdata(folder / f"bias_t{index}.dat", ["osc", "current"])
        frequencies[temperature] = tuning.window_frequency(table["time"], table["osc"], SETTLE, SETTLE + WINDOW)
    print(f"f_spread_pct = {spread(frequencies):.4g}")
    for temperature in TEMPERATURES:
        print(f"f_{label(temperature)}c_mhz = {frequencies[temperature] / 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
