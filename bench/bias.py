"""Fixed-code frequency of every header over temperature, with the bias and with its mirror current held, supply
pushing, header current, and start-up of the bias from en."""

import os
import re
import sys
import time

import numpy as np

import dco
import sim
import tuning

COARSE, FINE = tuning.COARSE_MID, tuning.FINE_MID
CURRENT_HEADER = 4
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.71, 1.89)
MIRROR_TEMPERATURE = 25
START_AT = 0.2e-6
# the sequencer's bias wait after en is 50 us
START_STOP = START_AT + 50e-6
START_TOLERANCE = 0.01
# the ring is stopped through the start-up, whose slowest part takes some 5 us, so the step may grow to a fiftieth
# of that. Against a 2 ns step it moved vbp by at most 1.3 mV on the way at -40 C and by under 1 uV at the end of
# each of the three runs at tt.
START_MAX_STEP = 100e-9
# runs side by side; BIAS_PARALLEL lowers it where other work shares the cores
PARALLEL = int(os.environ.get("BIAS_PARALLEL", "2"))

# the bias's ports, the nets that its instance gives them, and the device copied for the held runs
BIAS_CELL = "larvet_bias"
BIAS_NETS = ("vdd", "0", "en", "vbp", "trim0", "trim1")
MIRROR = "xmp1"

# headers in the order stepped, each with its settling time at ss, in four runs of their own time step. Each run holds
# the two larger segments at one setting and switches only the two smaller ones, one segment a step. A header step
# settles as slowly as the old path's switch opens, which takes tens of ns by design: at ss and 125 C the second
# segment's vring switch needs 18 ns for a reading within 0.1 %. Each run starts from the operating point at its
# first header.
GROUPS = (((2, 8e-9), (3, 10e-9), (1, 18e-9)), ((5, 10e-9), (4, 9e-9), (6, 15e-9), (7, 10e-9)),
          ((9, 10e-9), (8, 9e-9), (10, 15e-9), (11, 10e-9)), ((13, 10e-9), (12, 9e-9), (14, 15e-9), (15, 10e-9)))

# each window holds five cycles at a bound on its header's slowest, some 15 % below the schematic at
# ss, 1.71 V and -40 C, where the bias's current is least
HEADER_SLOWEST = {1: 145e6, 2: 195e6, 3: 305e6, 4: 305e6, 5: 410e6, 6: 450e6, 7: 540e6, 8: 540e6, 9: 630e6, 10: 665e6,
                  11: 750e6, 12: 750e6, 13: 825e6, 14: 855e6, 15: 930e6}
CYCLES = 5

# the settling times and windows of ss are divided by each corner's speed, set below the schematic's for
# both. At tt the windows take 1.5, because every header runs at 1.6 times its bound or more at 25 C, and a little
# less at -40 C with the mirror current of 25 C held. A window too short for five rising edges fails, and so does one whose later
# periods differ from its earlier ones by more than DRIFT, as a header still settling.
CORNER_SPEED = {"tt": 1.25, "ss": 1.0, "ff": 1.4}
WINDOW_SPEED = {"tt": 1.5, "ss": 1.0, "ff": 1.4}
DRIFT = 0.002

# the step is a 25th of the period at a bound on the run's fastest header over temperature and supply, half of
# tuning.STEPS_PER_CYCLE. Against 50 steps and twice the settling it moved f_ratio by 0.14 % and pushing
# by 0.25 %/V at tt, for half the CPU. Each lower run's bound is a share of header 15's, because headers 3, 7
# and 11 run at 0.33 to 0.42, 0.58 to 0.67 and 0.80 to 0.86 of header 15 at the corners and both temperature ends
# (development decks).
HEADER_FASTEST = {"tt": 1.8e9, "ss": 1.55e9, "ff": 2.4e9}
RUN_SHARE = {3: 0.45, 7: 0.72, 11: 0.92, 15: 1.0}
STEPS_PER_CYCLE = 25


def header_at(temperature):
    """The corner's header with its temperature replaced."""
    header, _, _ = sim.context()
    text = header.read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise sim.SimError("the corner's header sets no .temp")
    return re.sub(r"(?m)^\.temp\s.*$", f".temp {temperature:g}", text)


def deck_at(temperature, title, body):
    _, netlist, _ = sim.context()
    return f"* {title}\n{header_at(temperature)}\n{sim.temperature_line(temperature)}\n.include \"{netlist}\"\n{body}\n.end\n"


def check_groups(groups=GROUPS):
    """Fail a split of the sequence that does not hold every header exactly once."""
    headers = [hdr for group in groups for hdr, _ in group]
    if sorted(headers) != list(tuning.HEADERS):
        raise ValueError(f"the runs {headers} do not hold every header once")


def steps(speed=1.0, sequence=GROUPS[0], window_speed=None):
    """Start, settling time and window of each header of a stepped run, as (start, (hdr, c, fine), settle, window),
    with the settling times of ss divided by speed and the windows by window_speed, which is speed unless given."""
    window_speed = speed if window_speed is None else window_speed
    if not sequence:
        raise ValueError("a stepped run needs a header")
    if not speed > 0 or not window_speed > 0:
        raise ValueError(f"speed {speed} or {window_speed} is not positive")
    plan, start = [], 0.0
    for hdr, settle in sequence:
        window = CYCLES / HEADER_SLOWEST[hdr] / window_speed
        plan.append((start, (hdr, COARSE, FINE), settle / speed, window))
        start += settle / speed + window
    return plan


def group_fastest(group, fastest):
    """Bound on the fastest header of a run, from the bound on header 15."""
    return RUN_SHARE[max(hdr for hdr, _ in group)] * fastest


def stop_time(plan):
    start, _, settle, window = plan[-1]
    return start + settle + window


def device_line(text, cell, device):
    """Ports of a subcircuit and the tokens of one device in it, with continuation lines joined and comments
    dropped; a missing cell or device raises."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, found = None, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            ports = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                ports.append(token.lower())
        elif keyword == ".ends" and ports is not None:
            break
        elif ports is not None and keyword == device:
            found = tokens
    if ports is None:
        raise sim.SimError(f"the netlist has no subcircuit {cell}")
    if found is None:
        raise sim.SimError(f"{cell} has no device {device}")
    return ports, found


def mirror_copy(text, node="vbp", nets=BIAS_NETS, cell=BIAS_CELL, device=MIRROR):
    """The bias's mirror diode renamed, with its drain and gate on node and its source and body on the nets of the
    bias instance, and the probe of the diode's current inside that instance."""
    ports, tokens = device_line(text, cell, device)
    if len(tokens) < 6:
        raise sim.SimError(f"{device} of {cell} has no model: {' '.join(tokens)}")
    drain, gate, source, body, model = (token.lower() for token in tokens[1:6])
    if drain != gate:
        raise sim.SimError(f"{device} of {cell} is not a diode: its drain is {drain} and its gate {gate}")
    if len(ports) != len(nets):
        raise sim.SimError(f"{cell} has ports {' '.join(ports)}, not {len(nets)}")
    outside = dict(zip(ports, nets))
    for terminal in (source, body):
        if terminal not in outside:
            raise sim.SimError(f"{device} of {cell} has {terminal} on a node inside the cell")
    line = f"xmirror {node} {node} {outside[source]} {outside[body]} {' '.join(tokens[5:])}"
    # each fet of the kit is a subcircuit around one M device named after it
    return line, f"@m.xbias.{device}.m{model}[id]"


def mirror_current(text, probe):
    """The diode's current in A, unsigned, from an operating point's log; a missing or empty value raises."""
    value = abs(sim.measures(text, [probe])[probe])
    if not np.isfinite(value) or value < 1e-9:
        raise sim.SimError(f"the mirror diode carries {value:g} A")
    return value


def run_keys(temperature, vdd):
    """Stepped runs of a corner, as (held, temperature, supply): the bias and the held mirror at each temperature,
    and the bias at both ends of the supply at the corner's temperature, each once."""
    keys = [(False, point, vdd) for point in TEMPERATURES]
    keys += [(True, point, vdd) for point in TEMPERATURES]
    keys += [(False, temperature, supply) for supply in SUPPLIES]
    return list(dict.fromkeys(keys))


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def run_name(key, group=None):
    held, temperature, supply = key
    name = f"bias_{'held' if held else 'run'}_{label(temperature)}c_{supply * 100:.0f}"
    return name if group is None else f"{name}_{group}"


def stepped_deck(key, plan, step, mirror=None, group=None):
    """Bias, or the copied diode at mirror = (line, A), ring and output buffer stepped through plan, with the ring on
    its own supply so that its current can be read."""
    held, temperature, vdd = key
    folder = sim.context()[2]
    name = run_name(key, group)
    if held:
        line, current = mirror
        source = [line, f"imirror vbp 0 {current:.6g}"]
    else:
        source = [tuning.BIAS]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"vring_supply vdd_ring 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(start, code) for start, code, _, _ in plan], vdd=vdd, trim=False if held else None),
        *source,
        f"xring vdd_ring 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider=False),
        # under .ic the operating point has a second solution with vring below ground, which a held run found at
        # ss and -40 C, so vring starts from half the supply
        f".nodeset v(vring)={vdd / 2:g}",
        ".ic v(osc)=0 v(xbuf.x)=0.25",
        f".tran {step:.3g} {stop_time(plan):.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata {folder / name}.dat v(osc) i(vring_supply)",
        ".endc",
    ]
    return deck_at(temperature, f"larvet bias {name}", "\n".join(lines))


def mirror_deck(probe, temperature=MIRROR_TEMPERATURE, vdd=None):
    """Operating point with en high, at MIRROR_TEMPERATURE and the corner's supply unless given, with the current of
    the bias's mirror diode."""
    vdd = sim.corner()[1] if vdd is None else vdd
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, (CURRENT_HEADER, COARSE, FINE))], vdd=vdd),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        ".control",
        "set num_threads=1",
        "op",
        f"print {probe}",
        ".endc",
    ]
    return deck_at(temperature, f"larvet bias mirror current at {temperature:g} C and {vdd:g} V", "\n".join(lines))


def startup_deck(temperature, name):
    """en rises after the operating point, with every header segment steered to the dump node."""
    folder = sim.context()[2]
    vdd = sim.corner()[1]
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en_drive 0 pwl(0 0 {START_AT:g} 0 {START_AT + 100e-12:g} {vdd:g})",
        f"ren en_drive en {tuning.SOURCE_OHMS}",
        *tuning.drivers([(0, (0, 0, 0))]),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(),
        f".tran 2n {START_STOP:g} 0 {START_MAX_STEP:g}",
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
        tuning.BIAS,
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


def settled_frequency(time, osc, start, stop, drift=DRIFT):
    """Mean frequency over the rising edges between start and stop, at the middle of the swing there. Fewer than
    CYCLES edges fail, and so does a second half of periods that differs from the first by more than drift."""
    time, osc = np.asarray(time, float), np.asarray(osc, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise sim.SimError(f"no samples between {start:g} s and {stop:g} s")
    swing = osc[inside].max() - osc[inside].min()
    if swing < 0.2:
        raise sim.SimError(f"the ring swings only {swing:.3f} V between {start:g} s and {stop:g} s")
    edges = sim.crossings(time[inside], osc[inside], osc[inside].min() + swing / 2)
    if edges.size < CYCLES:
        raise sim.SimError(f"only {edges.size} rising edges between {start:g} s and {stop:g} s, fewer than {CYCLES}")
    periods = np.diff(edges)
    half = periods.size // 2
    change = periods[-half:].mean() / periods[:half].mean() - 1
    if abs(change) > drift:
        raise sim.SimError(f"the period moves by {change * 100:+.2f} % between {start:g} s and {stop:g} s, so the ring is still settling")
    return periods.size / (edges[-1] - edges[0])


def header_frequencies(time, osc, plan):
    """Frequency of each header of a stepped run, {hdr: Hz}, each read over its own window."""
    return {code[0]: settled_frequency(time, osc, start + settle, start + settle + window)
            for start, code, settle, window in plan}


def check_speed(frequencies, fastest):
    """Fail a run whose headers outrun the bound that sets its time step."""
    for hdr, f in frequencies.items():
        if f > fastest:
            raise sim.SimError(f"header {hdr} runs at {f / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz that sets the time step")


def ratio(frequencies):
    """Largest over smallest of a {point: Hz} table of two points or more, each positive."""
    values = list(frequencies.values())
    if len(values) < 2 or not all(np.isfinite(f) and f > 0 for f in values):
        raise ValueError(f"a ratio needs two positive frequencies or more, not {values}")
    return max(values) / min(values)


def pushing(f_low, f_high, supplies=SUPPLIES):
    """Frequency change from the lower to the higher supply over their mean frequency, in % a volt."""
    low, high = supplies
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0) or not high > low:
        raise ValueError(f"pushing needs two positive frequencies at rising supplies, not {f_low} and {f_high}")
    return (f_high - f_low) / ((f_high + f_low) / 2) / (high - low) * 100


def largest(values):
    """Largest magnitude of the named figures, each a finite number."""
    if not values:
        raise ValueError("no figures to compare")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
    return max(abs(value) for value in values.values())


def startup_temperatures():
    """Both ends of the range and the corner's own temperature."""
    return sorted(set(TEMPERATURES) | {sim.corner()[2]})


def main():
    began = dco.cpu_seconds(), time.time()
    _, netlist, folder = sim.context()
    _, vdd, temperature = sim.corner()

    mirror, probe = mirror_copy(netlist.read_text())
    current = mirror_current(sim.run("bias_mirror", mirror_deck(probe)), probe)

    check_groups()
    speed, fastest = sim.per_corner(CORNER_SPEED), sim.per_corner(HEADER_FASTEST)
    plans = [steps(speed, group, sim.per_corner(WINDOW_SPEED)) for group in GROUPS]
    bounds = [group_fastest(group, fastest) for group in GROUPS]
    keys = run_keys(temperature, vdd)
    starts = startup_temperatures()
    jobs = [(run_name(key, index), stepped_deck(key, plan, 1 / (bound * STEPS_PER_CYCLE), (mirror, current), index))
            for key in keys for index, (plan, bound) in enumerate(zip(plans, bounds))]
    for index, point in enumerate(starts):
        jobs += [(f"bias_start{index}", startup_deck(point, f"bias_start{index}")), (f"bias_op{index}", settled_deck(point))]
    jobs += [(f"bias_mirror_{supply * 100:.0f}", mirror_deck(probe, temperature, supply)) for supply in SUPPLIES]
    dco.run_pool(jobs, PARALLEL)

    tables = {(key, index): sim.read_wrdata(folder / f"{run_name(key, index)}.dat", ["osc", "current"])
              for key in keys for index in range(len(GROUPS))}
    part = next(index for index, plan in enumerate(plans) if CURRENT_HEADER in [code[0] for _, code, _, _ in plan])
    window = {code[0]: (start + settle, start + settle + length) for start, code, settle, length in plans[part]}[CURRENT_HEADER]
    currents = [header_current(tables[(False, point, vdd), part]["time"], tables[(False, point, vdd), part]["current"], *window)
                for point in TEMPERATURES]
    print(f"ihdr_min_ua = {min(currents) * 1e6:.4g}")
    print(f"ihdr_max_ua = {max(currents) * 1e6:.4g}")

    ok = {}
    for index, point in enumerate(starts):
        final = sim.measures((folder / f"bias_op{index}.log").read_text(), ["v(vbp)"])["v(vbp)"]
        start = sim.read_wrdata(folder / f"bias_start{index}.dat", ["vbp", "st"])
        ok[point] = started(start["time"], start["vbp"], start["st"], final)
        print(f"startup_{label(point)}c_ok = {ok[point]}")
    print(f"startup_ok = {min(ok.values())}")

    # a ring that stops fails the bench here, after the bias figures
    frequencies = {key: {} for key in keys}
    for (key, index), table in tables.items():
        found = header_frequencies(table["time"], table["osc"], plans[index])
        check_speed(found, bounds[index])
        frequencies[key].update(found)

    for held, name in ((False, "f_ratio"), (True, "f_ratio_fixed")):
        ratios = {hdr: ratio({point: frequencies[held, point, vdd][hdr] for point in TEMPERATURES}) for hdr in tuning.HEADERS}
        for hdr, value in ratios.items():
            print(f"{name}_h{hdr} = {value:.5g}")
        print(f"{name} = {largest(ratios):.5g}")
    print(f"mirror_ua = {current * 1e6:.5g}")

    low, high = (frequencies[False, temperature, supply] for supply in SUPPLIES)
    pushes = {hdr: pushing(low[hdr], high[hdr]) for hdr in tuning.HEADERS}
    for hdr, value in pushes.items():
        print(f"pushing_h{hdr}_pct_per_v = {value:.4g}")
    print(f"pushing_pct_per_v = {largest(pushes):.4g}")

    # the bias's own share of the pushing: its mirror current over the same supply step, with the ring at header 4
    mirrors = [mirror_current((folder / f"bias_mirror_{supply * 100:.0f}.log").read_text(), probe) for supply in SUPPLIES]
    print(f"mirror_pushing_pct_per_v = {pushing(*mirrors):.4g}")

    print(f"cpu_s = {dco.cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
