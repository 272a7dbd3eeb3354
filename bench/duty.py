"""Duty cycle at clk_out into the tile's 200 fF, with the ring tuned to 800 MHz at the run's corner."""

import sys

import numpy as np

import sim
import tuning

TARGET_HZ = 800e6
TOLERANCE_HZ = 2e6
SETTLE = 45e-9
WINDOW = 15e-9
STEP = 1.25e-9 / 200
DIVIDE_BY = 16
RESTORER_START = 0.25
PARALLEL = 2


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


def predict(target_hz, measure=None):
    """Codes predicted for target_hz from eleven measured codes or so, with the band's fine range.

    The header is chosen at mid-scale as the controller does. The coarse code comes from the two coarse ends,
    taking the period as linear in the coarse code, and the fine code from the two fine ends of that band, or of
    its neighbour where the target lies outside it.
    """
    measure = measure or (lambda points, name: tuning.frequencies(points, name, PARALLEL))
    headers = dict(zip(tuning.HEADERS, measure([(hdr, tuning.COARSE_MID, tuning.FINE_MID) for hdr in tuning.HEADERS], "duty_header")))
    hdr = tuning.nearest(headers, target_hz)

    fastest, slowest = measure([(hdr, 0, tuning.FINE_MID), (hdr, tuning.COARSE_TOP, tuning.FINE_MID)], "duty_coarse")
    if not fastest > slowest > 0:
        raise sim.SimError(f"coarse ends of header {hdr} at {fastest / 1e6:.1f} and {slowest / 1e6:.1f} MHz do not fall")
    share = (1 / target_hz - 1 / fastest) / (1 / slowest - 1 / fastest)
    c = int(min(tuning.COARSE_TOP, max(0, round(share * tuning.COARSE_TOP))))

    tried = []
    for attempt in range(2):
        ends = measure([(hdr, c, 0), (hdr, c, tuning.FINE_TOP)], f"duty_fine{attempt}")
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


def main():
    _, _, folder = sim.context()
    _, vdd, _ = sim.corner()

    def run(codes):
        return measure(tuning.drivers([(0, (codes["hdr"], codes["c"], codes["fine"]))]), vdd, folder)

    predicted = predict(TARGET_HZ)
    codes, result = settle_on_target(predicted, run)
    print(f"hdr {codes['hdr']} c {codes['c']} fine {codes['fine']}, predicted fine {predicted['fine']}")
    for name in ("duty_pct", "freq_mhz", "buffer_mw"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
