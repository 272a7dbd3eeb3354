"""The ring at its fastest code, with the schematic bias and output buffer beside it."""

import sys
from pathlib import Path

import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
FASTEST_CODE = (max(tuning.HEADERS), 0, 0)
# the time step is set from a bound on the fastest code at the corner's process, some 20 % above the schematic at its
# own temperature and supply (1800, 1331 and 2549 MHz at tt, ss and ff in development decks)
BOUND = {"tt": 2.2e9, "ss": 1.6e9, "ff": 3.0e9}


def check_speed(f_top, bound):
    if not f_top > 0:
        raise sim.SimError(f"the ring reads {f_top:g} Hz")
    if f_top > bound:
        raise sim.SimError(f"the ring runs at {f_top / 1e6:.0f} MHz, above the {bound / 1e6:.0f} MHz that sets its time step")


def main():
    _, _, folder = sim.context()
    bound = sim.per_corner(BOUND)
    codes = tuning.schedule([FASTEST_CODE])
    stop = tuning.SETTLE + tuning.WINDOW
    neighbours = [f'.include "{ROOT / "spice" / f"{cell}.spice"}"' for cell in ("larvet_bias", "larvet_outbuf")]
    body = tuning.testbench(codes, stop, folder / "ring.dat", fastest=bound)
    sim.run("ring", sim.deck("larvet ring at its fastest code", "\n".join(neighbours) + "\n" + body))
    f_top, = tuning.read_sweep("ring", codes)
    check_speed(f_top, bound)
    print(f"f_top_mhz = {f_top / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
