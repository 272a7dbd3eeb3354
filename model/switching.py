"""Cold start and mode changes of the whole controller around the plant."""

import numpy as np

import measure
from modes import MODES, target
from sampled import Trace

REFERENCE_HZ = 50e6


class Session:
    """The plant and a controller that runs its own sequence, with the pins that the tile drives."""

    def __init__(self, plant, control):
        if not hasattr(control.controller, "outputs"):
            raise TypeError("mode changes need the whole controller, which drives its own codes")
        self.plant = plant
        self.control = control
        self.pins = {"en": 1, "mode": 0, "mode_req": 0}
        self.previous = 0
        self.trace = Trace()

    def advance(self, edges=False):
        codes = self.control.codes
        cycle = self.plant.cycle(codes.hdr, codes.c, codes.fine, codes.ratio, codes.div_rst, edges=edges)
        codes = self.control.step(self.previous, len(cycle.div_edges), **self.pins)
        self.previous = cycle.code
        self.trace.time.append(cycle.time)
        self.trace.error.append(cycle.code.bit_count() - 8)
        self.trace.tau.append(cycle.tau)
        self.trace.fine.append(codes.fine)
        self.trace.coarse.append(codes.c)
        self.trace.header.append(codes.hdr)
        self.trace.locked.append(self.control.locked)
        if edges:
            self.trace.shortest.append(float(np.diff(cycle.dco_edges).min()) if cycle.dco_edges.size > 1 else np.nan)
        return cycle

    def cold_start(self, mode, limit=400_000):
        """Run from enable, with mode requested from the start, until locked rises, and return the cycles that took."""
        self.pins.update(mode=mode, mode_req=1)
        for count in range(1, limit + 1):
            self.advance()
            if self.control.outputs.get("busy"):
                self.pins["mode_req"] = 0
            if self.control.locked:
                return count
        raise ValueError(f"no lock within {limit} cycles of the cold start ({self.failures()})")

    def failures(self):
        out = self.control.outputs
        return ", ".join(name for name in ("lock_fail", "range_fail", "cal_fail", "lock_lost") if out.get(name)) or "no flag"

    def change(self, mode, window=400, shift=0.0):
        """Request mode through the four-phase handshake and run window cycles from the request.

        shift moves the oscillator's phase by that share of a cycle first, which sweeps where the
        realigned divider lands. The result holds the relock time, the highest cycle frequency
        against the larger of the two targets, and whether lock_lost fired.
        """
        if mode not in MODES:
            raise ValueError(f"mode {mode!r} is outside 0 to 8")
        before = self.pins["mode"]
        self.plant.phase += shift
        self.pins.update(mode=mode, mode_req=1)
        start = len(self.trace.tau)
        self.trace.shortest = [np.nan] * start
        lost = False
        for _ in range(window):
            self.advance(edges=True)
            if self.control.outputs.get("busy"):
                self.pins["mode_req"] = 0
            lost |= bool(self.control.outputs.get("lock_lost"))
        # a cycle with the divider still in reset has no DIV edge, and counts as far from lock
        tau = np.asarray(self.trace.tau[start:], float)
        tau = np.where(np.isfinite(tau), tau, 1.0)
        shortest = np.nanmin(self.trace.shortest[start:])
        return {
            "relock": measure.relock_time(tau, REFERENCE_HZ),
            "overshoot": 1 / shortest / max(target(before), target(mode)),
            "lost": lost,
            "locked": self.control.locked,
        }


def tour(count=len(MODES)):
    """An order of modes, starting and ending at 0, that makes every ordered change between count modes exactly once."""
    if count < 2:
        raise ValueError("a tour needs at least two modes")
    left = {mode: [other for other in reversed(range(count)) if other != mode] for mode in range(count)}
    stack, path = [0], []
    while stack:
        mode = stack[-1]
        if left[mode]:
            stack.append(left[mode].pop())
        else:
            path.append(stack.pop())
    return path[::-1]
