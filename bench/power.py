"""Supply power of the analog blocks at 800 MHz, the divider at 16 and the TDC clocked at 50 MHz."""

import sys
import time
from pathlib import Path

import bias
import dco
import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 800e6
REFERENCE_HZ = 50e6
SETTLE = 20e-9
WINDOW = 2 / REFERENCE_HZ
# clk_out periods between the rising edges that give freq_mhz, all inside the run
FIRST_RISE, LAST_RISE = 5, 37

# the search only picks a code, so every code is read over four periods at a bound on its slowest, with the
# divider's clock input in place of the divider, and the coarse codes of a header at 0.6 of its bound at mid-scale.
# At tt it chose header 4, coarse 13, fine 58, and the power moved by 0.09 % against the controller's search.
SEARCH_SETTLE = 6e-9
SEARCH_PERIODS = 4
COARSE_SHARE = 0.6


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
    trim = tuning.trim_levels(tuning.corner_trim())
    for port, value in zip(tuning.TRIM_PORTS + code_ports + [f"n{index}" for index in range(5)], [trim[port] for port in tuning.TRIM_PORTS] + values + ratio):
        lines.append(f"r_{port} {'bench' if value else '0'} {port} 500")
    lines += [
        "xa vdd 0 en ref " + " ".join(tuning.TRIM_PORTS + code_ports) + " " + " ".join(f"n{index}" for index in range(5))
        + " div_rst clk_out div " + " ".join(f"q{index}" for index in range(16)) + " larvet_analog",
        "cload clk_out 0 200f",
        *[f"cq{index} q{index} 0 2f" for index in range(16)],
        ".ic v(xa.osc)=0 v(xa.xbuf.x)=0.25",
        f".tran 25p {SETTLE + WINDOW:.4e} 0 25p",
        f".meas tran supply_current avg i(vsupply) from={SETTLE:.4e} to={SETTLE + WINDOW:.4e}",
        f".meas tran clock_edges trig v(clk_out) val={vdd / 2:.4f} rise={FIRST_RISE} targ v(clk_out) val={vdd / 2:.4f} rise={LAST_RISE}",
    ]
    return "\n".join(lines)


def header_bound(hdr):
    """A bound on the slowest of a header at coarse 8 and fine 64 at the run's corner, from the bias bench's."""
    return bias.HEADER_SLOWEST[hdr] * sim.per_corner(bias.CORNER_SPEED)


def read_codes(name, points, bounds):
    """Frequencies of codes stepped in one run, each read over SEARCH_PERIODS periods of its bound."""
    if len(points) != len(bounds) or not all(bound > 0 for bound in bounds):
        raise ValueError(f"{len(bounds)} positive bounds needed for {len(points)} codes")
    lengths = [SEARCH_PERIODS / bound for bound in bounds]
    label, text, codes = tuning.sweep_decks(name, [points], SEARCH_SETTLE, [lengths], divider=False)[0]
    sim.run(label, text)
    return tuning.read_sweep(label, codes, SEARCH_SETTLE, lengths, least=SEARCH_PERIODS)


def fine_ends(hdr, c):
    bound = COARSE_SHARE * header_bound(hdr)
    return read_codes(f"power_fine{c}", [(hdr, c, 0), (hdr, c, tuning.FINE_TOP)], [bound, bound])


def search(target_hz):
    """Code for a target frequency in the controller's order: the header nearest at mid-scale, the coarse code
    nearest in that header, and the fine code interpolated between the ends of that band or of the next one."""
    headers = list(tuning.HEADERS)
    found = read_codes("power_header", [(hdr, tuning.COARSE_MID, tuning.FINE_MID) for hdr in headers],
                       [header_bound(hdr) for hdr in headers])
    hdr = tuning.nearest(dict(zip(headers, found)), target_hz)

    coarse_codes = list(range(tuning.COARSE_TOP + 1))
    bound = COARSE_SHARE * header_bound(hdr)
    found = read_codes("power_coarse", [(hdr, c, tuning.FINE_MID) for c in coarse_codes], [bound] * len(coarse_codes))
    c = tuning.nearest(dict(zip(coarse_codes, found)), target_hz)

    ends = fine_ends(hdr, c)
    if not ends[1] <= target_hz <= ends[0]:
        c = c - 1 if target_hz > ends[0] else c + 1
        if not 0 <= c <= tuning.COARSE_TOP:
            raise sim.SimError(f"{target_hz / 1e6:.1f} MHz is outside the band table of header {hdr}")
        ends = fine_ends(hdr, c)
        if not ends[1] <= target_hz <= ends[0]:
            raise sim.SimError(f"{target_hz / 1e6:.1f} MHz is outside bands {c - 1} to {c + 1} of header {hdr}")
    return {"hdr": hdr, "c": c, "fine": tuning.interpolate(ends[0], ends[1], target_hz)}


def main():
    began = dco.cpu_seconds(), time.time()
    _, vdd, _ = sim.corner()
    codes = search(TARGET_HZ)
    log = sim.run("power", sim.deck("larvet power at 800 MHz", body(codes, vdd)))
    found = sim.measures(log, ["supply_current", "clock_edges"])
    frequency = (LAST_RISE - FIRST_RISE) / found["clock_edges"]
    print(f"code = {codes['hdr']} {codes['c']} {codes['fine']}", file=sys.stderr)
    print(f"freq_mhz = {frequency / 1e6:.2f}")
    print(f"analog_mw = {power_mw(found['supply_current'], vdd):.4f}")
    print(f"cpu_s = {dco.cpu_seconds() - began[0]:.0f}", file=sys.stderr)
    print(f"wall_s = {time.time() - began[1]:.0f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
