"""Time-domain runs of the sampled loop, with the controller's own arithmetic."""

from dataclasses import dataclass, field

import numpy as np

from plant import Plant, lines_fine

FRACTION = 16
KP_SCALE = 1 << 10
KI_SCALE = 1 << 16


@dataclass
class Codes:
    hdr: int
    c: int
    fine: int
    ratio: int
    div_rst: bool = False


def lines_to_code(lines):
    """Coarse code of a thermometer word of bank lines."""
    code = int(lines).bit_count()
    if lines != (1 << code) - 1:
        raise ValueError(f"coarse lines {lines:#x} are not a thermometer word")
    return code


class Reference:
    """The PI-only controller (kp in Q2.10, ki in Q0.16, first-order ΣΔ, one cycle of latency) from preset codes.

    It holds the divider in reset for release REF cycles and then runs its loop from the first code
    taken after the release.
    """

    latency = 1

    def __init__(self, module, kp, ki, hdr, c, fine, ratio, release=2):
        self.module = module
        self.controller = module.Controller(kp, ki, fine)
        self.codes = Codes(hdr, c, fine, ratio, True)
        self.release = release
        self.edges = 0
        self.held = False

    def step(self, code, div_edges, **pins):
        """One rising edge of clk_ref, with the code that the falling edge before it captured."""
        self.edges += 1
        if self.edges < self.release:
            return self.codes
        if self.edges == self.release:
            self.codes = Codes(self.codes.hdr, self.codes.c, self.codes.fine, self.codes.ratio, False)
            return self.codes
        if self.edges == self.release + 1 or self.held:
            return self.codes
        fine = self.controller.step(code)
        self.codes = Codes(self.codes.hdr, self.codes.c, fine, self.codes.ratio, False)
        return self.codes

    def hold(self, fine=None):
        """Freeze the filter and force fine, or release the filter when fine is None."""
        self.held = fine is not None
        if self.held:
            self.codes = Codes(self.codes.hdr, self.codes.c, fine, self.codes.ratio, False)

    @property
    def locked(self):
        return bool(self.controller.locked)

    @property
    def integral(self):
        return self.controller.integral / (1 << FRACTION)

    @property
    def fine(self):
        return self.codes.fine


class Sequenced:
    """The whole controller, which drives every code, the ratio and the divider's reset itself (two cycles of latency)."""

    latency = 2

    def __init__(self, module, **parameters):
        self.module = module
        self.controller = module.Controller(**parameters)
        self.outputs = self.controller.outputs()
        self.held = False
        self._shown = self._codes = None

    def step(self, code, div_edges, **pins):
        self.outputs = self.controller.step(code, div_edges, **pins)
        return self.codes

    @property
    def codes(self):
        out = self.outputs
        if out is not self._shown:
            ratio = out["ndiv"] if 8 <= out["ndiv"] <= 16 else 16
            self._codes = Codes(out["hdr"], lines_to_code(out["c"]), lines_fine(out["fb"], out["fu"]), ratio, bool(out["div_rst"]))
            self._shown = out
        return self._codes

    @property
    def locked(self):
        return bool(self.outputs["locked"])

    @property
    def integral(self):
        return self.controller.integral / (1 << FRACTION)

    @property
    def fine(self):
        return lines_fine(self.outputs["fb"], self.outputs["fu"])


def adapter(module, **settings):
    """The adapter that fits the controller reference in module."""
    if hasattr(module, "DEFAULTS"):
        return Sequenced(module, **settings)
    return Reference(module, **settings)


@dataclass
class Trace:
    time: list = field(default_factory=list)
    error: list = field(default_factory=list)
    tau: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    header: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    shortest: list = field(default_factory=list)

    def array(self, name):
        return np.asarray(getattr(self, name))


def run(plant, control, cycles, pins=None, trace=None, edges=False, before=None):
    """Run plant and controller for cycles REF cycles and return the trace.

    pins(index) gives the controller's other inputs for that edge, and before(index, plant) runs
    ahead of each cycle (a temperature ramp, for example). With edges the shortest oscillator
    period of each cycle is kept.
    """
    if not isinstance(plant, Plant):
        raise TypeError("plant must be a Plant")
    trace = trace or Trace()
    codes = control.codes
    previous = 0
    last_edge = None
    for index in range(cycles):
        if before is not None:
            before(index, plant)
        cycle = plant.cycle(codes.hdr, codes.c, codes.fine, codes.ratio, codes.div_rst, edges=edges)
        codes = control.step(previous, len(cycle.div_edges), **(pins(index) if pins else {}))
        previous = cycle.code

        trace.time.append(cycle.time)
        trace.error.append(cycle.code.bit_count() - 8)
        trace.tau.append(cycle.tau)
        trace.fine.append(codes.fine)
        trace.coarse.append(codes.c)
        trace.header.append(codes.hdr)
        trace.locked.append(control.locked)
        if edges:
            times = cycle.dco_edges if last_edge is None else np.concatenate([[last_edge], cycle.dco_edges])
            trace.shortest.append(float(np.diff(times).min()) if times.size > 1 else np.nan)
            last_edge = times[-1] if times.size else last_edge
    return trace


def gain_codes(alpha, beta, gain):
    """kp and ki codes for normalised gains alpha and beta at G/Delta = gain."""
    if not gain > 0:
        raise ValueError(f"G/Delta = {gain!r} is not positive")
    kp, ki = round(alpha / gain * KP_SCALE), round(beta / gain * KI_SCALE)
    if not (0 < kp < 4096 and 0 < ki < 4096):
        raise ValueError(f"kp = {kp} or ki = {ki} does not fit its 12-bit register")
    return kp, ki


def normalised(kp, ki, gain):
    """alpha and beta of kp and ki codes at G/Delta = gain."""
    return kp / KP_SCALE * gain, ki / KI_SCALE * gain


def start_at(plant, ratio, error, hdr, c, fine):
    """Start the divider with the TDC reading error at the middle of its code."""
    period = plant.period(hdr, c, fine)
    lead = (error + 0.5) * plant.lsb - plant.offset
    plant.start(ratio, lead % (ratio * period), hdr, c, fine)


def calibrate(params, temperature, hdr, c, fine, ratio, step=2, span=14, seed=0, limit=2000):
    """G/Delta at a code as the controller's calibration reads it.

    With the loop open, fine moves by step and the error is timed from one edge of the window across
    span LSB. Both directions count where the fine range leaves room, so that the code's own
    frequency error cancels.
    """
    readings = []
    for direction in (1, -1):
        moved = fine - direction * step
        if not 0 <= moved <= 127:
            continue
        plant = Plant(params, temperature, seed)
        first = -direction * span // 2
        start_at(plant, ratio, first, hdr, c, moved)
        for count in range(1, limit + 1):
            e = plant.cycle(hdr, c, moved).code.bit_count() - 8
            if direction * (e - first) >= span:
                readings.append(span / (step * count))
                break
        else:
            raise ValueError(f"the error did not cross {span} LSB within {limit} cycles at ({hdr}, {c}, {fine})")
    if not readings:
        raise ValueError(f"fine {fine} leaves no room for a calibration step of {step}")
    return float(np.mean(readings))


def ramps(plant, control, count, spacing=58, cycles=6):
    """TDC errors of open-loop ramps, each read as if fine had moved one code up.

    For each ramp the filter is held and fine forced one code above the integral, without the
    proportional path (below it at the top code, with the errors negated), for cycles REF cycles,
    after spacing cycles of closed loop.
    """
    found = []
    previous = 0

    def advance():
        nonlocal previous
        codes = control.codes
        cycle = plant.cycle(codes.hdr, codes.c, codes.fine, codes.ratio, codes.div_rst)
        control.step(previous, len(cycle.div_edges))
        previous = cycle.code
        return cycle.code.bit_count() - 8

    for _ in range(count):
        for _ in range(spacing):
            advance()
        base = round(control.integral)
        sign = 1 if base < 127 else -1
        control.hold(base + sign)
        found.append([sign * advance() for _ in range(cycles)])
        control.hold(None)
    return found
