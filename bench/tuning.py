"""Oscillator codes, their drivers, and frequencies measured on the bias, ring and output buffer."""

import re
from pathlib import Path

import numpy as np

import sim

TOP = Path(__file__).resolve().parent.parent / "spice" / "larvet_analog.spice"

# the coarse code n sets lines c0 to c(n-1), so a coarse hop switches exactly one line
HEADER_BITS, COARSE_LINES, FINE_BITS = 4, 15, 7
# the fine code's low four bits drive the binary groups fb0 to fb3 of 1 to 8 units, and its upper three
# bits the unary lines fu0 to fu6 of 16 units as a thermometer, so fine 16 sets fu0 alone
FINE_BINARY, FINE_UNARY = 4, 7
FINE_TOP = 2 ** FINE_BITS - 1
COARSE_TOP = COARSE_LINES
COARSE_MID = 8
FINE_MID = 64

# a header code of 0 switches every segment off, so the ring stops. Headers 4, 8 and 12 carry the current of 3, 7
# and 11, because the third and fourth segments are the sums of those below them
HEADERS = tuple(range(1, 2 ** HEADER_BITS))

# the bias trim code 2*trim1 + trim0 that the controller's trim rule picks at each corner
TRIM = {"tt": 1, "ss": 2, "ff": 0}
TRIM_TOP = 3
TRIM_PORTS = ["trim0", "trim1"]
BIAS = "xbias vdd 0 en vbp trim0 trim1 larvet_bias"

FINE_PORTS = [f"fb{k}" for k in range(FINE_BINARY)] + [f"fu{k}" for k in range(FINE_UNARY)]
PORTS = [f"hdr{k}" for k in range(HEADER_BITS)] + [f"c{k}" for k in range(COARSE_LINES)] + FINE_PORTS

EDGE = 80e-12
SOURCE_OHMS = 300
SETTLE = 8e-9
# header 1 at mid codes runs near 210 MHz at ss and 125 C, six cycles in this window
WINDOW = 30e-9
STEPS_PER_CYCLE = 50
FASTEST = 1.25e9


def ports(hdr, c, fine):
    """Port levels (0 or 1) of the ring's code inputs for one code."""
    for name, value, top in (("hdr", hdr, 2 ** HEADER_BITS - 1), ("c", c, COARSE_TOP), ("fine", fine, FINE_TOP)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ValueError(f"{name} = {value!r} is not a code from 0 to {top}")
    levels = {f"hdr{bit}": (hdr >> bit) & 1 for bit in range(HEADER_BITS)}
    levels.update({f"c{line}": int(line < c) for line in range(COARSE_LINES)})
    levels.update({f"fb{bit}": (fine >> bit) & 1 for bit in range(FINE_BINARY)})
    levels.update({f"fu{line}": int(fine >> FINE_BINARY > line) for line in range(FINE_UNARY)})
    return levels


def windows(window, count):
    """Window of each of count codes, from one length for all or a list with one for each code."""
    if np.isscalar(window):
        return [window] * count
    lengths = [float(length) for length in window]
    if len(lengths) != count:
        raise ValueError(f"{len(lengths)} windows for {count} codes")
    if not all(length > 0 for length in lengths):
        raise ValueError("every window must be longer than zero")
    return lengths


def schedule(points, settle=SETTLE, window=WINDOW):
    """Start times of the codes when they are stepped one after another in one transient.

    window is one length for every code or a list with one for each code.
    """
    if not points:
        raise ValueError("no codes to schedule")
    if np.isscalar(window):
        return [(index * (settle + window), tuple(point)) for index, point in enumerate(points)]
    lengths = windows(window, len(points))
    starts = [0.0]
    for length in lengths[:-1]:
        starts.append(starts[-1] + settle + length)
    return [(start, tuple(point)) for start, point in zip(starts, points)]


def trim_levels(trim):
    """Levels of trim0 and trim1 for a trim code."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= TRIM_TOP:
        raise ValueError(f"trim = {trim!r} is not a code from 0 to {TRIM_TOP}")
    return {f"trim{bit}": (trim >> bit) & 1 for bit in range(2)}


def corner_trim():
    """The trim code of the run's corner."""
    return sim.per_corner(TRIM)


def drivers(codes, prefix="", vdd=None, trim=None):
    """SPICE lines that drive every code port through SOURCE_OHMS with EDGE-long ramps, and the bias's trim ports.

    codes is a list of (start time in s, (hdr, c, fine)), in time order, the first at 0. Each port
    PREFIX+name is driven from a PWL source behind a resistor, and a node left out of the ring's
    ports is never made. trim0 and trim1 are held at trim, the run's corner's code when None, and are
    left out when trim is False, for a deck without the bias.
    """
    if not codes or codes[0][0] != 0:
        raise ValueError("the first code must start at time 0")
    times = [start for start, _ in codes]
    if any(later <= earlier + EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("code times must rise by more than one edge")
    vdd = sim.corner()[1] if vdd is None else vdd
    levels = [ports(*code) for _, code in codes]
    lines = []
    for port in PORTS:
        points = [f"0 {levels[0][port] * vdd:g}"]
        for (start, _), before, after in zip(codes[1:], levels, levels[1:]):
            if before[port] != after[port]:
                points.append(f"{start:.6g} {before[port] * vdd:g} {start + EDGE:.6g} {after[port] * vdd:g}")
        lines.append(f"vdrv_{port} drv_{port} 0 pwl({' '.join(points)})")
        lines.append(f"rdrv_{port} drv_{port} {prefix}{port} {SOURCE_OHMS}")
    if trim is not False:
        for port, level in trim_levels(corner_trim() if trim is None else trim).items():
            lines.append(f"vdrv_{port} drv_{port} 0 {level * vdd:g}")
            lines.append(f"rdrv_{port} drv_{port} {prefix}{port} {SOURCE_OHMS}")
    return lines


def testbench(codes, stop, folder_file, extra=(), fastest=FASTEST, divider=True, steps=STEPS_PER_CYCLE):
    """Body of a deck with bias, ring and output buffer under the given codes, and the divider's load as load() has it."""
    vdd = sim.corner()[1]
    code_ports = " ".join(PORTS)
    step = 1 / (fastest * steps)
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *drivers(codes),
        BIAS,
        f"xring vdd 0 vbp {code_ports} osc vring larvet_ring",
        *load(divider),
        *extra,
        # the restorer starts decided, because at its trip point it leaves the divider with no clean operating point
        ".ic v(osc)=0 v(xbuf.x)=0.25",
        f".tran {step:.3g} {stop:.6g}",
        ".control",
        "run",
        f"wrdata {folder_file} v(osc)",
        ".endc",
    ]
    return "\n".join(lines)


def load(divider=True):
    """The oscillator's real load: the output buffer into 200 fF, a divider clock input held in reset, and the analog
    top's wiring on the nets that the deck has.

    divider=False puts the 4 fF of the divider's clock input in its place. The divider held in reset takes about
    half of a ring run's CPU and moves the ring's frequency by under 10 ppm, so a bench that needs 0.1 % can leave it out.
    """
    lines = ["xbuf vdd 0 osc clk_out clk_fb larvet_outbuf", "cload clk_out 0 200f"]
    nets = {"vbp", "osc", "clk_fb"}
    if divider and divider_present():
        lines += ["xdiv vdd 0 clk_fb 0 0 0 0 0 vdd div larvet_div"]
        nets.add("div")
    else:
        lines += ["* the divider's clock input in place of the divider", "cdiv clk_fb 0 4f"]
    return lines + wiring(nets)


def wiring(nets, top=TOP):
    """The analog top's block-to-block wiring capacitors on the given nets, with ground for the top's vss.

    The 2 fF on osc alone slows the ring by about 0.13 %, so every block bench carries the same wiring as the
    loop deck, and the model fitted on them matches the loop.
    """
    text = Path(top).read_text()
    found = re.findall(r"(?im)^(cw_\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", text)
    if not found:
        raise sim.SimError(f"{top} holds no wiring capacitors")
    missing = set(nets) - {net for _, net, _ in found}
    if missing:
        raise sim.SimError(f"{top} has no wiring on {', '.join(sorted(missing))}")
    return [f"{name} {net} 0 {value}" for name, net, value in found if net in nets]


def divider_present():
    _, netlist, _ = sim.context()
    return ".subckt larvet_div " in netlist.read_text().lower()


def window_frequency(time, value, start, stop, least=5):
    """Mean frequency between start and stop, at the middle of the swing in that window, from least rising edges or more."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise sim.SimError(f"no samples between {start:g} s and {stop:g} s")
    swing = value[inside].max() - value[inside].min()
    if swing < 0.2:
        raise sim.SimError(f"the ring swings only {swing:.3f} V between {start:g} s and {stop:g} s")
    level = (value[inside].max() + value[inside].min()) / 2
    return sim.frequency(time[inside], value[inside], level, least=least)


def sweep_decks(name, groups, settle=SETTLE, window=WINDOW, fastest=FASTEST, divider=True):
    """One deck for each list of codes, stepped in time, as (name, text, schedule).

    window is one length for every code, or for each group a list with one for each of its codes.
    """
    folder = sim.context()[2]
    if not np.isscalar(window) and len(window) != len(groups):
        raise ValueError(f"{len(window)} window lists for {len(groups)} groups")
    decks = []
    for index, points in enumerate(groups):
        lengths = window if np.isscalar(window) else window[index]
        codes = schedule(points, settle, lengths)
        stop = codes[-1][0] + settle + windows(lengths, len(points))[-1]
        label = f"{name}_{index}"
        body = testbench(codes, stop, folder / f"{label}.dat", fastest=fastest, divider=divider)
        decks.append((label, sim.deck(f"larvet oscillator {label}", body), codes))
    return decks


def read_sweep(label, codes, settle=SETTLE, window=WINDOW, least=5):
    """Frequencies of a stepped run, one for each code, with the windows it was scheduled with."""
    lengths = windows(window, len(codes))
    table = sim.read_wrdata(sim.context()[2] / f"{label}.dat", ["osc"])
    return [window_frequency(table["time"], table["osc"], start + settle, start + settle + length, least)
            for (start, _), length in zip(codes, lengths)]


def split(points, parts):
    """Points dealt into at most parts groups of nearly equal length, order kept."""
    parts = max(1, min(parts, len(points)))
    size = -(-len(points) // parts)
    return [list(points[index:index + size]) for index in range(0, len(points), size)]


def frequencies(points, name, parallel=3, window=WINDOW, divider=True):
    """Frequencies in Hz of (hdr, c, fine) codes, measured side by side at the run's corner, each over window
    seconds after its settling."""
    points = [tuple(point) for point in points]
    for point in points:
        ports(*point)
    decks = sweep_decks(name, split(points, parallel), window=window, divider=divider)
    sim.run_all([(label, text) for label, text, _ in decks])
    result = []
    for label, _, codes in decks:
        result += read_sweep(label, codes, window=window)
    return result


def nearest(table, target):
    """The key of table (code to Hz) whose frequency is nearest to target, compared on a log scale."""
    if not table:
        raise ValueError("the table is empty")
    if target <= 0 or any(value <= 0 for value in table.values()):
        raise ValueError("frequencies must be positive")
    return min(table, key=lambda key: (abs(np.log(table[key] / target)), key))


def interpolate(f_low_code, f_high_code, target, top=FINE_TOP):
    """Fine code that puts the frequency at target, from the frequencies at fine 0 and fine top.

    The period is taken as linear in the fine code, because the fine bank adds capacitance in equal
    steps. A target outside the two ends raises ValueError.
    """
    if not f_low_code > f_high_code > 0:
        raise ValueError("the frequency at fine 0 must exceed the one at the top code")
    if not f_high_code <= target <= f_low_code:
        raise ValueError(f"{target:g} Hz is outside {f_high_code:g} to {f_low_code:g} Hz")
    share = (1 / target - 1 / f_low_code) / (1 / f_high_code - 1 / f_low_code)
    return int(min(top, max(0, round(share * top))))


def search(target_hz):
    """Code for a target frequency, found in the controller's order, with its measured fine step.

    The header is chosen with the coarse code at mid-scale, then the coarse code within that header,
    then the fine code by interpolation between fine 0 and the top code, and one run checks it.
    """
    headers = {hdr: f for hdr, f in zip(HEADERS, frequencies([(hdr, COARSE_MID, FINE_MID) for hdr in HEADERS], "search_header"))}
    hdr = nearest(headers, target_hz)

    coarse_codes = range(COARSE_TOP + 1)
    coarse = {c: f for c, f in zip(coarse_codes, frequencies([(hdr, c, FINE_MID) for c in coarse_codes], "search_coarse"))}
    c = nearest(coarse, target_hz)

    ends = frequencies([(hdr, c, 0), (hdr, c, FINE_TOP)], "search_fine")
    if not ends[1] <= target_hz <= ends[0]:
        c = c - 1 if target_hz > ends[0] else c + 1
        if not 0 <= c <= COARSE_TOP:
            raise sim.SimError(f"{target_hz / 1e6:.1f} MHz is outside the band table of header {hdr}")
        ends = frequencies([(hdr, c, 0), (hdr, c, FINE_TOP)], "search_fine_next")
        if not ends[1] <= target_hz <= ends[0]:
            raise sim.SimError(f"{target_hz / 1e6:.1f} MHz is outside bands {c - 1} to {c + 1} of header {hdr}")
    fine = interpolate(ends[0], ends[1], target_hz)

    neighbour = fine + 1 if fine < FINE_TOP else fine - 1
    here, there = frequencies([(hdr, c, fine), (hdr, c, neighbour)], "search_check", parallel=2)
    return {"hdr": hdr, "c": c, "fine": fine, "f_hz": here, "step_hz": abs(here - there), "range_hz": ends[0] - ends[1]}
