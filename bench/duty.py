"""Duty cycle at clk_out into the tile's 200 fF, with the ring tuned to 800 MHz at the run's corner."""

import resource
import sys
import time

import numpy as np

import sim
import tuning

TARGET_HZ = 800e6
TOLERANCE_HZ = 2e6
# about two time constants of the restorer's coupling capacitor, after which the duty still rises by some 0.2 points
# across the window, so a shorter settling reads a lower duty
SETTLE = 45e-9
WINDOW = 15e-9
STEP = 1.25e-9 / 200
DIVIDE_BY = 16
# the scan reaches a header only from a neighbour that is faster than the target or slower than the header, and
# neighbours lie within a factor of 1.7 at mid-scale, so 12 ns holds five rising edges
HEADER_WINDOW = 12e-9
# coarse and fine points lie near 800 MHz, and 10 ns holds five rising edges down to 500 MHz
CODE_WINDOW = 10e-9
RESTORER_START = 0.25
# both ends of a band are stepped in one run, because setting up a deck costs about as much CPU as 10 ns of
# transient, and the ring settles within 5 ns of a coarse or fine step
PARALLEL = 1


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


def next_header(measured, target_hz):
    """Header to measure next from the middle outward, or None once the nearest on a log scale is known.

    The frequency rises with the header code, so once the measured headers bracket the target, or reach the end
    on its side, no header left out can be nearer than those measured.
    """
    if not measured:
        return tuning.HEADERS[len(tuning.HEADERS) // 2]
    codes = sorted(measured)
    if codes != list(range(codes[0], codes[-1] + 1)) or not set(codes) <= set(tuning.HEADERS):
        raise ValueError(f"headers {codes} are not a run of codes from {tuning.HEADERS[0]} to {tuning.HEADERS[-1]}")
    rates = [measured[hdr] for hdr in codes]
    if not all(np.isfinite(rate) and rate > 0 for rate in rates):
        raise sim.SimError(f"header frequencies {rates} are not all positive")
    if any(higher <= lower for lower, higher in zip(rates, rates[1:])):
        shown = ", ".join(f"hdr {hdr} {measured[hdr] / 1e6:.1f} MHz" for hdr in codes)
        raise sim.SimError(f"header frequencies do not rise with the code: {shown}")
    if rates[0] > target_hz and codes[0] > tuning.HEADERS[0]:
        return codes[0] - 1
    if rates[-1] < target_hz and codes[-1] < tuning.HEADERS[-1]:
        return codes[-1] + 1
    return None


def predict(target_hz, measure=None):
    """Codes predicted for target_hz from six measured codes or so, with the band's fine range.

    The header is chosen at mid-scale as the controller does, scanning outward from the middle header until the
    target is bracketed. The coarse code comes from the two coarse ends, taking the period as linear in the coarse
    code, and the fine code from the two fine ends of that band, or of its neighbour where the target lies outside
    it. measure(points, name, window) returns the frequencies of the points.
    """
    # the divider's clock input stands in for the divider, which would double the CPU and moves the ring by under 10 ppm
    measure = measure or (lambda points, name, window: tuning.frequencies(points, name, PARALLEL, window, divider=False))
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


def body(drivers, folder):
    stop = SETTLE + WINDOW
    lines = [
        "vdd vdd 0 {vdd}",
        "vbuf vdd vdd_buf 0",
        "ven endrive 0 {vdd}",
        "ren endrive en 300",
        "xbias vdd 0 en vbp larvet_bias",
        f"xring vdd 0 vbp {' '.join(tuning.PORTS)} osc vring larvet_ring",
        "xbuf vdd_buf 0 osc clk_out clk_fb larvet_outbuf",
        "xdiv vdd 0 clk_fb n0 n1 n2 n3 n4 div_rst div larvet_div",
        *tuning.wiring({"vbp", "osc", "clk_fb", "div"}),
        "cload clk_out 0 200f",
        *drivers,
        *divider_lines(),
        # start the restorer's input below its trip point, by about the ring's mean, so that the coupling
        # capacitor starts near its final charge and the divider's clock sits at a rail; at the self-biased
        # trip point the divider has no operating point
        f".ic v(osc)=0 v(xbuf.x)={RESTORER_START}",
        f".tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
        ".control",
        "run",
        f"wrdata {folder}/duty.txt v(osc) v(clk_out) i(vbuf)",
        ".endc",
    ]
    return "\n".join(lines)


def measure(drivers, vdd, folder):
    sim.run("duty", sim.deck("larvet duty", body(drivers, folder)))
    table = sim.read_wrdata(folder / "duty.txt", ["osc", "clk_out", "ibuf"])
    return figures(table, vdd, SETTLE)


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

    def run(codes):
        return measure(tuning.drivers([(0, (codes["hdr"], codes["c"], codes["fine"]))]), vdd, folder)

    predicted = predict(TARGET_HZ)
    predicting = cpu_seconds() - began[0]
    codes, result = settle_on_target(predicted, run)
    print(f"hdr {codes['hdr']} c {codes['c']} fine {codes['fine']}, predicted fine {predicted['fine']}")
    for name in ("duty_pct", "freq_mhz", "buffer_mw"):
        print(f"{name} = {result[name]:.4f}")
    spent = cpu_seconds() - began[0]
    print(f"duty: cpu_s by part: predict {predicting:.0f}, duty_runs {spent - predicting:.0f}", file=sys.stderr)
    print(f"cpu_s = {spent:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
