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
RETRIES = 4
DIVIDE_BY = 16
RESTORER_START = 0.25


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


def retune(codes, frequency, history=()):
    """Codes moved by whole fine steps toward the target; a loaded fine bit lowers the frequency.

    The step is the slope between the last two codes measured, where there are two, else the band's mean step,
    because a single code's own step carries the binary groups' mismatch.
    """
    points = {fine: measured for fine, measured in history}
    if len(points) >= 2:
        (fine_a, f_a), (fine_b, f_b) = list(points.items())[-2:]
        step = abs((f_a - f_b) / (fine_b - fine_a))
    else:
        step = abs(codes["range_hz"] / 127 if "range_hz" in codes else codes["step_hz"])
    if not step > 0:
        raise sim.SimError(f"fine step of {step} Hz")
    fine = codes["fine"] + int(round((frequency - TARGET_HZ) / step))
    if not 0 <= fine <= 127:
        raise sim.SimError(f"800 MHz needs fine code {fine}, outside the band at hdr {codes['hdr']}, c {codes['c']}")
    return dict(codes, fine=fine)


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
        "cw_vbp vbp 0 3f",
        "cw_osc osc 0 2f",
        "cw_clk_fb clk_fb 0 3f",
        "cw_div div 0 4f",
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


def main():
    _, _, folder = sim.context()
    _, vdd, _ = sim.corner()
    codes = tuning.search(TARGET_HZ)

    history = []
    for attempt in range(RETRIES + 1):
        result = measure(tuning.drivers([(0, (codes["hdr"], codes["c"], codes["fine"]))]), vdd, folder)
        history.append((codes["fine"], result["freq_mhz"] * 1e6))
        error = result["freq_mhz"] * 1e6 - TARGET_HZ
        if abs(error) <= TOLERANCE_HZ:
            break
        if attempt == RETRIES:
            raise sim.SimError(f"ring at {result['freq_mhz']:.2f} MHz after {RETRIES} retunes")
        codes = retune(codes, result["freq_mhz"] * 1e6, history)

    print(f"hdr {codes['hdr']} c {codes['c']} fine {codes['fine']}")
    for name in ("duty_pct", "freq_mhz", "buffer_mw"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
