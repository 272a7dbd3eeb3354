import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import modes
import plant
import sampled
import switching
from test_modes import table


@pytest.mark.parametrize("count", [2, 3, 9])
def test_tour_makes_every_change_once(count):
    order = switching.tour(count)
    changes = list(zip(order[:-1], order[1:]))
    assert order[0] == order[-1] == 0
    assert sorted(changes) == sorted((first, second) for first in range(count) for second in range(count) if first != second)


class Toy:
    """A stand-in for the whole controller: it loads a mode's ideal code on request, realigns the
    divider and runs a PI filter in floating point."""

    DEFAULTS = {}

    class Controller:
        def __init__(self, codes=None, gain=0.4):
            self.codes, self.gain = codes, gain
            self.out = {"hdr": 0, "c": 0, "fine": 0, "ndiv": 16, "div_rst": 1, "locked": 0, "lock_lost": 0, "busy": 0}
            self.integral, self.timer, self.good = 0.0, 0, 0

        def outputs(self):
            out = dict(self.out)
            fine = out.pop("fine")
            out["fb"], out["fu"] = fine & 15, (1 << (fine >> 4)) - 1
            return out

        def step(self, code, edges, en=1, mode=0, mode_req=0):
            out = self.out
            e = bin(code).count("1") - 8
            if mode_req and not out["busy"]:
                hdr, c, fine = self.codes[mode]
                out.update(hdr=hdr, c=(1 << c) - 1, fine=fine, ndiv=8 + mode, div_rst=1, busy=1, locked=0)
                self.integral, self.timer, self.good = float(fine), 3, 0
            elif self.timer:
                self.timer -= 1
                out["div_rst"] = int(self.timer > 1)
            elif out["hdr"]:
                alpha, beta = 0.14 / self.gain, 0.14 ** 2 / 8 / self.gain
                self.integral += beta * e
                out["fine"] = int(np.clip(round(self.integral + alpha * e), 0, 127))
                self.good = self.good + 1 if abs(e) <= 2 else 0
                if self.good >= 64:
                    out["locked"] = 1
                if not mode_req:
                    out["busy"] = 0
            return self.outputs()


def session():
    entry = table()
    model = plant.Plant(entry, -40.0, seed=3)
    codes = {mode: modes.choose(model, mode) for mode in modes.MODES}
    control = sampled.adapter(Toy)
    control.controller.codes = {mode: (code.hdr, code.c, code.fine) for mode, code in codes.items()}
    control.controller.gain = float(np.mean(modes.local_gains(model, codes[8], 16)))
    return switching.Session(model, control)


def test_cold_start_and_changes_relock():
    run = session()
    assert run.cold_start(8, limit=2000) < 300
    for mode, shift in ((0, 0.1), (8, 0.5), (4, 0.9)):
        result = run.change(mode, shift=shift)
        assert result["locked"] and not result["lost"]
        assert 0 < result["relock"] < 3e-6
        assert 0.99 < result["overshoot"] < 1.03


def test_relock_reads_a_slow_settle():
    run = session()
    run.cold_start(8, limit=2000)
    run.control.controller.gain *= 8
    assert run.change(0, window=400, shift=0.5)["relock"] > 1e-6


def test_mode_change_refuses_unknown_mode_and_reference():
    run = session()
    with pytest.raises(ValueError):
        run.change(9)
    with pytest.raises(TypeError):
        switching.Session(run.plant, sampled.Reference(__import__("controller"), 300, 400, 4, 8, 64, 16))
