import json
import os
import random
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import Timer

import controller
import fit
import plant

PERIOD_NS = 20
REFERENCE_HZ = 50e6
TDC_LSB = 27e-12

# fifteen headers from segments of 40, 56, 96 and 192 um, each at 265 MHz times its current over header 1's to the
# power 0.767 at mid-scale, which puts header 9 at 1020 MHz and header 15 at 1503 MHz as the ring reads at tt
SEGMENTS = (40, 56, 96, 192)
HEADER_ONE_HZ = 265e6
EXPONENT = 0.767
# headers 4, 8 and 12 carry the current of 3, 7 and 11 and are set 0.3% slower, so each is a falling seam
SEAM = 0.997
COARSE_STEP = 0.035
FINE_STEP = 0.0008

# short waits so that a nine-mode cold start fits a test
SETUP = json.loads((Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic.json").read_text())
SHORT = SETUP["parameters"]
# the runner sets LARVET_SHIPPED for the build that keeps the RTL's own parameters
SHIPPED = os.environ.get("LARVET_SHIPPED") == "1"

OUTPUTS = ["bias_en", "trim", "hdr", "c", "fb", "fu", "ndiv", "div_rst", "locked", "lock_lost", "lock_fail", "cal_fail", "range_fail",
           "busy", "reg_rdata"]


def ring_headers():
    """Frequency of each header at c = 8, fine = 64 and 25 C."""
    table = {}
    for hdr in range(1, 16):
        width = sum(size for bit, size in enumerate(SEGMENTS) if hdr >> bit & 1)
        table[hdr] = HEADER_ONE_HZ * (width / SEGMENTS[0]) ** EXPONENT
    for hdr in (4, 8, 12):
        table[hdr] = table[hdr - 1] * SEAM
    return table


def band_table(scale=1.0, lsb=TDC_LSB, spread=0.0, headers=None):
    """Fit parameters of a plant whose headers run at the frequencies of headers (ring_headers() if None) times scale
    at c = 8, fine = 64 and 25 C.

    With a spread, the fixed-code frequency falls linearly from -40 to 125 C by that share of it.
    """
    frequencies = ring_headers() if headers is None else headers
    points = []
    for temperature in ((-40.0, 125.0) if spread else (25.0,)):
        factor = scale * (1 - spread * (temperature - 42.5) / 165)
        headers = {}
        for hdr, frequency in frequencies.items():
            period = 1 / (frequency * factor)
            weights = [FINE_STEP * period * units for units in plant.LINE_UNITS]
            base = period - 8 * COARSE_STEP * period - 64 * FINE_STEP * period
            headers[hdr] = {"coarse": [COARSE_STEP * period, base], "fine": weights}
        points.append({"temp": temperature, "tdc_lsb": lsb, "tdc_offset": lsb / 2, "headers": headers})
    return fit.parameters(points, {"release_offset": -1, "delay": 0.0})


class Bench:
    """The RTL and its reference run side by side, one REF cycle a call, around a sampled plant."""

    def __init__(self, dut, parameters=None, scale=1.0, seed=1, lsb=TDC_LSB, spread=0.0, temperature=None, headers=None):
        self.dut = dut
        self.parameters = dict(controller.DEFAULTS, **({} if SHIPPED else SHORT), **(parameters or {}))
        self.model = controller.Controller(**self.parameters)
        self.plant = plant.Plant(band_table(scale, lsb=lsb, spread=spread, headers=headers), temperature=temperature, seed=seed)
        self.nominal = plant.Plant(band_table(spread=spread, headers=headers), temperature=temperature, seed=seed)
        # a dead ring gives the divider no edge while it is set
        self.dead = False
        self.random = random.Random(seed)
        self.code = 0
        self.forced = None
        self.pins = {"rst_n": 0, "en": 0, "mode": 0, "mode_req": 0, "reg_addr": 0, "reg_wdata": 0, "reg_we": 0}
        self.cycles = 0
        self.history = []
        self.states = []
        self.shortest = None
        self.previous_target = None

    async def start(self):
        dut = self.dut
        for name, value in self.pins.items():
            getattr(dut, name).value = value
        dut.tdc_q.value = 0
        dut.clk_div.value = 0
        dut.clk_ref.value = 0
        await Timer(5, unit="ns")
        # the clock's first rising edge comes one period after start
        Clock(dut.clk_ref, PERIOD_NS, unit="ns").start(start_high=False)
        await Timer(PERIOD_NS / 2 + 1, unit="ns")
        self.model.reset()

    def outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in OUTPUTS}

    def codes(self, values):
        return values["hdr"], values["c"].bit_length(), plant.lines_fine(values["fb"], values["fu"])

    async def cycle(self, **pins):
        """From just after one rising edge of clk_ref to just after the next."""
        dut = self.dut
        self.pins.update(pins)
        for name, value in self.pins.items():
            getattr(dut, name).value = value
        if not self.pins["rst_n"]:
            self.model.reset()

        now = self.outputs()
        hdr, coarse, fine = self.codes(now)
        ratio = now["ndiv"] if 8 <= now["ndiv"] <= 16 else None
        taken = self.plant.cycle(hdr, coarse, fine, ratio=ratio, div_rst=bool(now["div_rst"]))
        edges = 0 if self.dead else len(taken.div_edges)

        # the code taken on the edge just passed holds until the capture, then changes
        captured = self.code
        dut.tdc_q.value = captured
        events = [(10.5, "scramble")]
        spacing = 17.0 / max(edges, 1)
        for index in range(edges):
            rise = 0.5 + index * spacing
            events += [(rise, "rise"), (rise + min(1.0, spacing / 2), "fall")]
        moment = 0.0
        for when, action in sorted(events):
            if when > moment:
                await Timer(round(when - moment, 3), unit="ns")
                moment = when
            if action == "scramble":
                dut.tdc_q.value = self.random.getrandbits(16)
            else:
                dut.clk_div.value = int(action == "rise")
        await Timer(round(PERIOD_NS - moment, 3), unit="ns")

        expected = self.model.step(captured, edges, **self.pins)
        self.code = taken.code if self.forced is None else self.forced
        self.cycles += 1
        self.states.append((self.model.state, self.model.stage))
        got = self.outputs()
        self.history.append((got, taken))
        self.watch(now, got)
        if got != expected or self.dut.integral.value.to_signed() != self.model.integral:
            different = {name: (got[name], expected[name]) for name in OUTPUTS if got[name] != expected[name]}
            inside = {"error": (self.dut.error.value.to_signed(), self.model.error),
                      "integral": (self.dut.integral.value.to_signed(), self.model.integral),
                      "valid": (int(self.dut.error_valid.value), self.model.error_valid)}
            raise AssertionError(f"cycle {self.cycles}, state {self.model.state}: rtl against model {different} {inside}")
        return got

    def watch(self, now, got):
        """Shortest DCO period after the first lock, as a share of the running target's period."""
        if got["locked"] and self.shortest is None:
            self.shortest = float("inf")
        target = (8 + self.model.target) * REFERENCE_HZ
        if not got["busy"]:
            self.previous_target = target
        if self.shortest is None:
            return
        fastest = max(target, self.previous_target or target)
        hdr, coarse, fine = self.codes(now)
        # header 0 stops the ring
        if hdr:
            self.shortest = min(self.shortest, self.plant.period(hdr, coarse, fine) * fastest)

    async def run(self, cycles, **pins):
        for _ in range(cycles):
            got = await self.cycle(**pins)
        return got

    async def until(self, condition, limit, **pins):
        for _ in range(limit):
            got = await self.cycle(**pins)
            if condition(got):
                return got
        raise AssertionError(f"condition not met within {limit} cycles")

    async def reset(self):
        await self.run(3, rst_n=0, en=0, mode_req=0, reg_we=0)
        await self.run(3, rst_n=1)

    async def write(self, address, value):
        await self.cycle(reg_addr=address, reg_wdata=value, reg_we=1)
        await self.cycle(reg_we=0)

    async def read(self, address):
        await self.cycle(reg_addr=address, reg_we=0)
        got = await self.cycle()
        return got["reg_rdata"]

    def speed(self, factor):
        """Every period of the plant divided by FACTOR from now on."""
        for hdr, values in self.plant.headers.items():
            self.plant.headers[hdr] = tuple(value / factor for value in values)

    async def restore_modes(self, skip=()):
        for mode in range(9):
            if mode not in skip:
                await self.restore(mode, mode_entry(self.nominal, mode, self.parameters["STEP_WINDOW"]))

    async def change(self, mode, limit=400):
        """Request MODE with the four-phase handshake and return the cycles from the request until the phase
        stays within 200 ps, as far as locked shows."""
        await self.until(lambda out: out["busy"], 20, mode=mode, mode_req=1)
        begin = len(self.history) - 1
        await self.cycle(mode_req=0)
        await self.until(lambda out: out["locked"] or out["lock_fail"], limit)
        outside = [index for index in range(begin, len(self.history)) if not abs(self.history[index][1].tau) < 200e-12]
        await self.until(lambda out: not out["busy"], 4)
        return (outside[-1] + 1 if outside else begin) - begin

    async def restore(self, mode, entry):
        base = (15 if mode == "all" else mode) << 3
        for word in (1, 2, 3, 4, 5, 6, 0):
            await self.write(base | word, controller.encode(dict(controller.empty_entry(), **entry), word))


def nearest_codes(model, mode, hdr=None):
    """Codes within 0.1% of the mode's target, with fine nearest mid-range and coarse nearest mid-scale."""
    target = (8 + mode) * REFERENCE_HZ
    best = None
    for header in ([hdr] if hdr is not None else range(1, 16)):
        for coarse in range(16):
            for fine in range(128):
                miss = abs(model.frequency(header, coarse, fine) / target - 1)
                score = (miss > 0.001, abs(fine - 64) + 4 * abs(coarse - 7.5), miss)
                if best is None or score < best[0]:
                    best = (score, header, coarse, fine)
    return {"hdr": best[1], "coarse": best[2], "fine": best[3]}


def calibrated(model, mode, codes):
    """kp and ki of the loop's own G/D at CODES, as the calibration should find them."""
    hdr, coarse, fine = codes["hdr"], codes["coarse"], codes["fine"]
    step = model.period(hdr, coarse, min(fine + 1, 127)) - model.period(hdr, coarse, min(fine, 126))
    ratio = (8 + mode) * step / model.lsb
    return {"kp": round(controller.ALPHA * 1024 / ratio), "ki": round(controller.ALPHA ** 2 / 8 * 65536 / ratio)}


def measured_steps(model, codes, window=SHORT["STEP_WINDOW"]):
    """Fine step, band offset and inverse fine step at CODES, as the step counts should find them."""
    hdr, coarse, fine = codes["hdr"], codes["coarse"], min(max(codes["fine"], 16), 111)
    fine_step = window * (model.frequency(hdr, coarse, fine - 16) - model.frequency(hdr, coarse, fine + 16)) \
        / model.frequency(hdr, coarse, fine)
    offset = 32 * (model.frequency(hdr, coarse, fine) - model.frequency(hdr, coarse + 1, fine)) \
        / (model.frequency(hdr, coarse, fine - 16) - model.frequency(hdr, coarse, fine + 16))
    shift = 10 + (window - 1).bit_length()
    return {"fine_step": round(fine_step), "band": round(16 * offset), "inverse": round((1 << shift) / fine_step)}


def mode_entry(model, mode, window=SHORT["STEP_WINDOW"]):
    codes = nearest_codes(model, mode)
    return dict(codes, **calibrated(model, mode, codes), **measured_steps(model, codes, window), valid=1)
