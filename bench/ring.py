"""The ring at its fastest code, with the schematic bias and output buffer beside it."""

import sys
from pathlib import Path

import sim
import tuning

ROOT = Path(__file__).resolve().parent.parent
FASTEST_CODE = (max(tuning.HEADERS), 0, 0)
BOUND = 2.5e9


def main():
    _, _, folder = sim.context()
    codes = tuning.schedule([FASTEST_CODE])
    stop = tuning.SETTLE + tuning.WINDOW
    neighbours = [f'.include "{ROOT / "spice" / f"{cell}.spice"}"' for cell in ("larvet_bias", "larvet_outbuf")]
    body = tuning.testbench(codes, stop, folder / "ring.dat", fastest=BOUND)
    sim.run("ring", sim.deck("larvet ring at its fastest code", "\n".join(neighbours) + "\n" + body))
    f_top, = tuning.read_sweep("ring", codes)
    if f_top > BOUND:
        raise sim.SimError(f"the ring runs at {f_top / 1e6:.0f} MHz, above the {BOUND / 1e6:.0f} MHz that sets its time step")
    print(f"f_top_mhz = {f_top / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
