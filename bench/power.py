"""Supply power of the analog blocks at 800 MHz, the divider at 16 and the TDC clocked at 50 MHz."""

import sys
from pathlib import Path

import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
SETTLE = 40e-9
WINDOW = 4 / REFERENCE_HZ


def power_mw(average_current, vdd):
    """Power drawn from the supply, from ngspice's current through the source, which is negative when it delivers."""
    if not vdd > 0:
        raise sim.SimError(f"a supply of {vdd} V")
    if average_current >= 0:
        raise sim.SimError(f"the supply sank {average_current:g} A instead of delivering it")
    return -average_current * vdd * 1e3


def body(codes, vdd):
    code_ports = list(tuning.PORTS)
    levels = tuning.ports(codes["hdr"], codes["c"], codes["fine"])
    values = [levels[port] for port in code_ports]
    ratio = [16 >> index & 1 for index in range(5)]
    lines = [
        f'.include "{ROOT / "spice" / "larvet_analog.spice"}"',
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "vref ref_src 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)",
        "rref ref_src ref 100",
        "ren bench en 500",
        "rrst div_rst 0 500",
    ]
    # static codes through a driver's output resistance
    for port, value in zip(code_ports + [f"n{index}" for index in range(5)], values + ratio):
        lines.append(f"r_{port} {'bench' if value else '0'} {port} 500")
    lines += [
        "xa vdd 0 en ref " + " ".join(code_ports) + " " + " ".join(f"n{index}" for index in range(5))
        + " div_rst clk_out div " + " ".join(f"q{index}" for index in range(16)) + " larvet_analog",
        "cload clk_out 0 200f",
        *[f"cq{index} q{index} 0 2f" for index in range(16)],
        ".ic v(xa.osc)=0 v(xa.xbuf.x)=0.25",
        f".tran 25p {SETTLE + WINDOW:.4e} 0 25p",
        f".meas tran supply_current avg i(vsupply) from={SETTLE:.4e} to={SETTLE + WINDOW:.4e}",
        f".meas tran clock_edges trig v(clk_out) val={vdd / 2:.4f} rise=10 targ v(clk_out) val={vdd / 2:.4f} rise=60",
    ]
    return "\n".join(lines)


def main():

    _, vdd, _ = sim.corner()
    codes = tuning.search(TARGET_HZ)
    log = sim.run("power", sim.deck("larvet power at 800 MHz", body(codes, vdd)))
    found = sim.measures(log, ["supply_current", "clock_edges"])
    frequency = 50 / found["clock_edges"]
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    print(f"analog_mw = {power_mw(found['supply_current'], vdd):.4f}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
