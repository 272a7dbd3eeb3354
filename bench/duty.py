"""Duty cycle at clk_out into the tile's 200 fF, with the ring tuned to 800 MHz at the run's corner."""

import resource
import sys
import time

import numpy as np

import session
import sim
import tuning

TARGET_HZ = 800e6
TOLERANCE_HZ = 2e6
# the restorer's coupling capacitor settles with a time constant near 16 ns, so the duty run starts it at its
# settled charge, found from two short probe runs, rather than waiting three time constants. From the fourth
# period on, 3.5 ns after the operating point, each period's duty is within 0.003 points of the window's at tt,
# and each half of the window holds the three rising edges of clk_out that the drift check needs.
SETTLE = 3.5e-9
WINDOW = 7.5e-9
# against 200 steps a cycle, 100 moved the duty by 0.007 points and the frequency by 0.01 %
STEP = 1.25e-9 / 100
# each probe run reads the capacitor's drift over whole periods after the ring has started, from two starts that
# lie on either side of its settled charge at tt
PROBE_STARTS = (0.25, 0.45)
PROBE_SKIP = 2e-9
PROBE_STOP = 7e-9
PROBE_STEP = 1.25e-9 / 50
# the duty of the window's first and second halves may differ by this many points, and a larger drift fails the run
DRIFT_POINTS = 0.05
DIVIDE_BY = 16
# every code of the prediction runs from the operating point in one ngspice session, so the kit is read once.
# From the operating point the ring's fourth period is within 0.01 % of its frequency, and one whole period
# reads a code well inside the retune's 0.25 %. A window of two periods at 500 MHz holds two rising edges
# whatever its phase, and the scan reaches no header or band below that.
EDGES = 2
CODE_SETTLE = 3.5e-9
HEADER_WINDOW = 4e-9
CODE_WINDOW = 4e-9
CODE_STEP = 1 / (tuning.FASTEST * tuning.STEPS_PER_CYCLE)
# headers 4, 8 and 12 carry the current of 3, 7 and 11, and read within 0.05 % of them either way at tt, ss and ff
# (development decks of the carried ring), so the scan lets the second of such a pair read up to LEVEL_SHARE below
# the first. Under mismatch it may also read above it, as by 1.04 % at tt in mismatch sample 14
LEVEL_PAIRS = ((3, 4), (7, 8), (11, 12))
LEVEL_SHARE = 0.01
# the restorer's input is held at its start through a switch until just after the operating point, in place of
# .ic, so that one session can start it anywhere. The switch leaves the coupling capacitor about 1.6 mV from where
# .ic leaves it at tt, so the duty run starts the same way as the probes.
PREDICT_START = 0.25
RELEASE = 1e-12


def figures(table, vdd, skip):
    """duty_pct and freq_mhz at clk_out, and buffer_mw from the buffer's own supply, after skip seconds."""
    time = table["time"]
    duty = sim.duty_cycle(time, table["clk_out"], vdd / 2, skip)
    frequency = sim.frequency(time, table["clk_out"], vdd / 2, skip)
    inside = time >= skip
    if np.count_nonzero(inside) < 2:
        raise sim.SimError("no supply samples after the settling time")
    span = time[inside][-1] - time[inside][0]
    current = np.sum(np.diff(time[inside]) * (table["ibuf"][inside][1:] + table["ibuf"][inside][:-1]) / 2) / span
    return {"duty_pct": 100 * duty, "freq_mhz": frequency / 1e6, "buffer_mw": 1e3 * current * vdd}


def hold(start, vdd="{vdd}"):
    """Lines that hold the restorer's input at start through the operating point and release it at RELEASE, with osc
    starting at 0."""
    return [f"vhold hold 0 {start:.5g}",
            "shold hold xbuf.x release 0 hold_switch",
            f"vrelease release 0 pwl(0 {vdd} {RELEASE:g} 0)",
            ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15",
            ".ic v(osc)=0"]


def prediction_netlist(vdd):
    """The oscillator's bench without the divider, as the tuning benches have it, with the restorer's start held
    by vhold and every code port driven from a PWL source that alter can set."""
    return "\n".join([
        f"vsup vdd 0 {vdd:g}",
        f"ven en 0 {vdd:g}",
        *tuning.drivers([(0, (tuning.HEADERS[0], 0, 0))], vdd=vdd),
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        *tuning.load(divider=False),
        *hold(PREDICT_START, f"{vdd:g}"),
    ])


def set_codes(point, vdd):
    """Commands that put the session's code ports at one (hdr, c, fine) code."""
    return [f"alter @vdrv_{port}[pwl] = [ 0 {level * vdd:g} ]" for port, level in tuning.ports(*point).items()]


def session_frequencies(spice, vdd, folder):
    """A measure for predict(): each code in its own run from the operating point of the session."""
    def measure(points, name, window):
        result = []
        for index, point in enumerate(points):
            label = f"{name}_{index}"
            spice.send([*set_codes(tuple(point), vdd), f"alter @vhold[dc] = {PREDICT_START}",
                        f"tran {CODE_STEP:.3g} {CODE_SETTLE + window:.6g}", f"wrdata {label}.dat v(osc)", "destroy all"])
            table = sim.read_wrdata(folder / f"{label}.dat", ["osc"])
            result.append(tuning.window_frequency(table["time"], table["osc"], CODE_SETTLE, CODE_SETTLE + window, EDGES))
        return result
    return measure


def rises(pair, lower, higher):
    """Whether the frequency of the higher header of a pair of neighbours lies above the lower's, or for a pair of
    LEVEL_PAIRS no more than LEVEL_SHARE below it."""
    if tuple(pair) in LEVEL_PAIRS:
        return higher >= lower * (1 - LEVEL_SHARE)
    return higher > lower


def next_header(measured, target_hz):
    """Header to measure next from the middle outward, or None once the nearest on a log scale is known.

    The frequency rises with the header code, or stays level across a pair of LEVEL_PAIRS, so once the measured
    headers bracket the target, or reach the end on its side, no header left out can be nearer than those measured.
    """
    if not measured:
        return tuning.HEADERS[len(tuning.HEADERS) // 2]
    codes = sorted(measured)
    if codes != list(range(codes[0], codes[-1] + 1)) or not set(codes) <= set(tuning.HEADERS):
        raise ValueError(f"headers {codes} are not a run of codes from {tuning.HEADERS[0]} to {tuning.HEADERS[-1]}")
    rates = [measured[hdr] for hdr in codes]
    if not all(np.isfinite(rate) and rate > 0 for rate in rates):
        raise sim.SimError(f"header frequencies {rates} are not all positive")
    if not all(rises(pair, measured[pair[0]], measured[pair[1]]) for pair in zip(codes, codes[1:])):
        shown = ", ".join(f"hdr {hdr} {measured[hdr] / 1e6:.1f} MHz" for hdr in codes)
        raise sim.SimError(f"header frequencies do not rise with the code: {shown}")
    if rates[0] > target_hz and codes[0] > tuning.HEADERS[0]:
        return codes[0] - 1
    if rates[-1] < target_hz and codes[-1] < tuning.HEADERS[-1]:
        return codes[-1] + 1
    return None


def predict(target_hz, measure):
    """Codes predicted for target_hz from six measured codes or so, with the band's fine range.

    The header is chosen at mid-scale as the controller does, scanning outward from the middle header until the
    target is bracketed. The coarse code comes from the two coarse ends, taking the period as linear in the coarse
    code, and the fine code from the two fine ends of that band, or of its neighbour where the target lies outside
    it. measure(points, name, window) returns the frequencies of the points.
    """
    headers = {}
    hdr = next_header(headers, target_hz)
    while hdr is not None:
        (headers[hdr],) = measure([(hdr, tuning.COARSE_MID, tuning.FINE_MID)], f"duty_header{hdr}", HEADER_WINDOW)
        hdr = next_header(headers, target_hz)
    hdr = tuning.nearest(headers, target_hz)

    fastest, slowest = measure([(hdr, 0, tuning.FINE_MID), (hdr, tuning.COARSE_TOP, tuning.FINE_MID)], "duty_coarse", CODE_WINDOW)
    if not fastest > slowest > 0:
        raise sim.SimError(f"coarse ends of header {hdr} at {fastest / 1e6:.1f} and {slowest / 1e6:.1f} MHz do not fall")
    share = (1 / target_hz - 1 / fastest) / (1 / slowest - 1 / fastest)
    c = int(min(tuning.COARSE_TOP, max(0, round(share * tuning.COARSE_TOP))))

    tried = []
    for attempt in range(2):
        ends = measure([(hdr, c, 0), (hdr, c, tuning.FINE_TOP)], f"duty_fine{attempt}", CODE_WINDOW)
        tried.append(f"c {c} spans {ends[1] / 1e6:.1f} to {ends[0] / 1e6:.1f} MHz")
        if ends[1] <= target_hz <= ends[0]:
            fine = tuning.interpolate(ends[0], ends[1], target_hz)
            return {"hdr": hdr, "c": c, "fine": fine, "range_hz": ends[0] - ends[1], "ends_hz": tuple(ends)}
        c += -1 if target_hz > ends[0] else 1
        if not 0 <= c <= tuning.COARSE_TOP:
            break
    raise sim.SimError(f"{target_hz / 1e6:.1f} MHz is in no band tried at header {hdr}: {', '.join(tried)}")


def retune(codes, frequency):
    """Codes moved by whole fine steps toward the target; a loaded fine bit lowers the frequency.

    Where the prediction gives the band's fine ends, the period is interpolated between the measured code and
    the end on the target's side, because the binary groups' mismatch makes the local step differ from the
    band's mean by up to a factor of three at ff. Otherwise the band's mean step is used, and a single code's
    own step only where nothing else is known.
    """
    if not np.isfinite(frequency):
        raise sim.SimError(f"no frequency to retune from ({frequency})")
    fine = None
    if "ends_hz" in codes:
        end = 0 if frequency < TARGET_HZ else tuning.FINE_TOP
        f_end = codes["ends_hz"][0 if end == 0 else 1]
        if min(f_end, frequency) <= TARGET_HZ <= max(f_end, frequency) and f_end != frequency:
            share = (1 / TARGET_HZ - 1 / frequency) / (1 / f_end - 1 / frequency)
            fine = int(round(codes["fine"] + share * (end - codes["fine"])))
    if fine is None:
        step = abs(codes["range_hz"] / tuning.FINE_TOP if "range_hz" in codes else codes["step_hz"])
        if not step > 0:
            raise sim.SimError(f"fine step of {step} Hz")
        fine = codes["fine"] + int(round((frequency - TARGET_HZ) / step))
    if not 0 <= fine <= tuning.FINE_TOP:
        raise sim.SimError(f"800 MHz needs fine code {fine}, outside the band at hdr {codes['hdr']}, c {codes['c']}")
    return dict(codes, fine=fine)


def on_target(frequency_hz):
    return abs(frequency_hz - TARGET_HZ) <= TOLERANCE_HZ


def divider_lines():
    # static divider controls, held through a source resistance
    lines = [f"vn{bit} ndrive{bit} 0 {'{vdd}' if (DIVIDE_BY >> bit) & 1 else 0}" for bit in range(5)]
    lines += [f"rn{bit} ndrive{bit} n{bit} 300" for bit in range(5)]
    lines += ["vrst rstdrive 0 0", "rrst rstdrive div_rst 300"]
    return lines


def body(drivers, folder, start, stop, step=STEP, name="duty", probes=("v(osc)", "v(clk_out)", "i(vbuf)")):
    lines = [
        "vdd vdd 0 {vdd}",
        "vbuf vdd vdd_buf 0",
        "ven endrive 0 {vdd}",
        "ren endrive en 300",
        tuning.BIAS,
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        "xbuf vdd_buf 0 osc clk_out clk_fb larvet_outbuf",
        "xdiv vdd 0 clk_fb n0 n1 n2 n3 n4 div_rst div larvet_div",
        *tuning.wiring({"vbp", "osc", "clk_fb", "div"}),
        "cload clk_out 0 200f",
        *drivers,
        *divider_lines(),
        # osc starts at 0 and the restorer's input at start, which sets the coupling capacitor's charge. At the
        # self-biased trip point the divider has no operating point.
        *hold(start),
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "run",
        f"wrdata {folder}/{name}.txt {' '.join(probes)}",
        ".endc",
    ]
    return "\n".join(lines)


def coupling_drift(time, osc, x, start, stop):
    """Slope in V/s of the coupling capacitor's voltage, x less osc averaged over each whole period of osc between
    start and stop, from a straight line through three periods or more."""
    time, osc, x = (np.asarray(array, float) for array in (time, osc, x))
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 or not np.all(np.isfinite(x[inside])):
        raise sim.SimError(f"no finite restorer samples between {start:g} s and {stop:g} s")
    swing = osc[inside].max() - osc[inside].min()
    if swing < 0.2:
        raise sim.SimError(f"the ring swings only {swing:.3f} V between {start:g} s and {stop:g} s")
    edges = sim.crossings(time[inside], osc[inside], osc[inside].min() + swing / 2)
    if edges.size < 4:
        raise sim.SimError(f"only {edges.size} rising edges of osc between {start:g} s and {stop:g} s")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1) + 1)
    level = np.interp(grid, time, x - osc)
    means = [level[64 * index:64 * (index + 1)].mean() for index in range(edges.size - 1)]
    return float(np.polyfit((edges[:-1] + edges[1:]) / 2, means, 1)[0])


def settled_start(starts, drifts):
    """Start of the restorer's input at which its coupling capacitor does not drift, from two probe runs.

    The drift falls in proportion to the start near the settled charge, so the secant through the two runs
    gives the start at zero drift. A drift that does not fall with the start raises.
    """
    (low, high), (at_low, at_high) = starts, drifts
    if not all(np.isfinite(value) for value in (low, high, at_low, at_high)) or not high > low:
        raise sim.SimError(f"probe starts {starts} with drifts {drifts} are not two rising finite points")
    if not at_high < at_low:
        raise sim.SimError(f"the restorer drifts by {at_low:g} and {at_high:g} V/s from starts of {low:g} and "
                           f"{high:g} V, not less from the higher one")
    return low + at_low * (high - low) / (at_low - at_high)


def drift_points(time, clk_out, vdd, start, stop):
    """Duty of the second half of a window less that of its first half, in points."""
    middle = (start + stop) / 2
    first = time <= middle
    return 100 * (sim.duty_cycle(time, clk_out, vdd / 2, middle) - sim.duty_cycle(time[first], clk_out[first], vdd / 2, start))


def restorer_start(spice, point, vdd, folder):
    """Start of the restorer's input that puts the coupling capacitor at its settled charge, from two probe runs
    of the session at the predicted code.

    The session's bench has 4 fF in place of the divider, which moves the settled start by under 0.1 mV at tt.
    """
    drifts = []
    for index, start in enumerate(PROBE_STARTS):
        name = f"duty_probe{index}"
        spice.send([*set_codes(point, vdd), f"alter @vhold[dc] = {start}",
                    f"tran {PROBE_STEP:.4g} {PROBE_STOP:.4g} 0 {PROBE_STEP:.4g}", f"wrdata {name}.txt v(osc) v(xbuf.x)",
                    "destroy all"])
        table = sim.read_wrdata(folder / f"{name}.txt", ["osc", "x"])
        drifts.append(coupling_drift(table["time"], table["osc"], table["x"], PROBE_SKIP, PROBE_STOP))
    return settled_start(PROBE_STARTS, drifts)


def measure(drivers, vdd, folder, start):
    sim.run("duty", sim.deck("larvet duty", body(drivers, folder, start, SETTLE + WINDOW)))
    table = sim.read_wrdata(folder / "duty.txt", ["osc", "clk_out", "ibuf"])
    result = figures(table, vdd, SETTLE)
    drift = drift_points(table["time"], table["clk_out"], vdd, SETTLE, SETTLE + WINDOW)
    if abs(drift) > DRIFT_POINTS:
        raise sim.SimError(f"the duty moves by {drift:+.3f} points across the window, so the restorer is still settling")
    return dict(result, drift_points=drift)


def settle_on_target(codes, run):
    """Figures of run(codes) at the predicted codes, or after one retune; a second miss raises.

    Only one retune is allowed because each duty run costs as much as a third of the code prediction.
    """
    result = run(codes)
    if on_target(result["freq_mhz"] * 1e6):
        return codes, result
    missed = result["freq_mhz"]
    codes = retune(codes, missed * 1e6)
    result = run(codes)
    if not on_target(result["freq_mhz"] * 1e6):
        raise sim.SimError(f"ring at {result['freq_mhz']:.2f} MHz with fine {codes['fine']} after one retune from "
                           f"{missed:.2f} MHz, outside {TARGET_HZ / 1e6:g} +- {TOLERANCE_HZ / 1e6:g} MHz")
    return codes, result


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    began = cpu_seconds(), time.time()
    _, _, folder = sim.context()
    _, vdd, _ = sim.corner()

    def drivers(codes):
        return tuning.drivers([(0, (codes["hdr"], codes["c"], codes["fine"]))])

    with session.Session("duty_predict", sim.deck("larvet duty prediction", prediction_netlist(vdd))) as spice:
        predicted = predict(TARGET_HZ, session_frequencies(spice, vdd, folder))
        # the probes run at the predicted codes, and a retune of a few fine steps leaves the settled charge where it is
        start = restorer_start(spice, (predicted["hdr"], predicted["c"], predicted["fine"]), vdd, folder)
    # the session's CPU is counted once it has ended
    predicting = cpu_seconds() - began[0]
    codes, result = settle_on_target(predicted, lambda codes: measure(drivers(codes), vdd, folder, start))
    print(f"hdr {codes['hdr']} c {codes['c']} fine {codes['fine']}, predicted fine {predicted['fine']}, restorer start {start:.4f} V")
    for name in ("duty_pct", "freq_mhz", "buffer_mw", "drift_points"):
        print(f"{name} = {result[name]:.4f}")
    spent = cpu_seconds() - began[0]
    print(f"duty: cpu_s by part: predict and probes {predicting:.0f}, duty_runs {spent - predicting:.0f}", file=sys.stderr)
    print(f"cpu_s = {spent:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
