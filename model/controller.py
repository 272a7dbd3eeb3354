"""Bit-exact reference of larvet_ctrl, one call per rising edge of clk_ref."""

FRACTION = 16
INTEGRAL_MAX = 127 << FRACTION
MODES = 9
COARSE_CODES = 15
FINE_MAX = 127
HEADERS = 15
# the trim count's code, and the trim after reset and while en is low
TRIM_HDR = 9
TRIM_RESET = 1

DEFAULTS = {
    "BIAS_CYCLES": 2500,
    "HEADER_CYCLES": 25,
    "SETTLE_CYCLES": 4,
    "DRAIN_CYCLES": 8,
    "REALIGN_CYCLES": 2,
    "BAND_WINDOW": 256,
    "FINE_WINDOW": 1024,
    "BAND_TRIES": 2,
    "BAND_MARGIN": 3,
    "HDR_START": 9,
    "LOCK_CYCLES": 64,
    "LOST_CYCLES": 8,
    "PULL_IN_CYCLES": 500,
    "DEFAULT_KP": 239,
    "DEFAULT_KI": 268,
    "CAL_STEP": 2,
    "CAL_RAMPS": 8,
    "CAL_TIMEOUT": 256,
    "SLEW_CODES": 6,
    "STEP_WINDOW": 4096,
    "HOP_MARGIN": 4,
    "TRACK_PERIOD": 65536,
    "TRACK_RAMPS": 256,
    "TRIM_CYCLES": 1250,
    "TRIM_WINDOW": 1024,
    "TRIM_TRIES": 3,
    "TRIM_FAST": 1600,
    "TRIM_TYPICAL": 1114,
    "TRIM_SLOW": 832,
}

# gains from 14 LSB ramps: kp = alpha * 1024 / (G/D) and ki = alpha^2 / 8 * 65536 / (G/D), scaled by 256 / 7
ALPHA = 0.14
KP_FACTOR = round(ALPHA * 1024 / 7 * 256)
KI_FACTOR = round(ALPHA ** 2 / 8 * 65536 / 7 * 256)
RAMP_SPAN = 7
# 1 / (G/D) = kp / (alpha * 1024), in Q.16
INVERSE_ALPHA = round(65536 / (ALPHA * 1024))

# gain ratio in Q.12 from the tracking ramps: 0.14 * 1024 * 35 * 4096 / (-sum * kp), 35 being the slope fit's own sum
TRACK_FACTOR = round(ALPHA * 1024 * 35 * 4096)
RATIO_ONE = 4096

# fine codes either side of the stored one for the step count
STEP_SPAN = 16

# pull-in phases
SLEWING, ESTIMATE, CORRECT, TRACKING = range(4)

# sequencer states, numbered as in the RTL
(OFF, BIAS, SCAN, SETTLE, OPEN, DRAIN, DECIDE, LOAD, HEADER, APPLY, REALIGN, PULL, STORE, TRACK, CAL, DIVIDE, NORMALISE, TRIM,
 REBIAS) = range(19)

# measurement stages
STAGE_HEADER, STAGE_COARSE, STAGE_FINE, STAGE_STEP, STAGE_TRIM = range(5)


def ones(code):
    if not isinstance(code, int) or not 0 <= code < 1 << 16:
        raise ValueError(f"tdc code {code!r} is not 16 bits")
    return bin(code).count("1")


def error(code):
    return ones(code) - 8


def thermometer(taps):
    """The code of a TDC whose first TAPS flops read 1."""
    if not 0 <= taps <= 16:
        raise ValueError(f"{taps} taps is outside the 16-stage line")
    return (1 << taps) - 1


def coarse_lines(code):
    """Bank lines c[14:0] of coarse code CODE."""
    if not 0 <= code <= COARSE_CODES:
        raise ValueError(f"coarse code {code} is outside 0 to {COARSE_CODES}")
    return (1 << code) - 1


def fine_lines(code):
    """Binary lines (the code's low four bits) and unary lines (line k high when the upper three bits exceed k)."""
    return code & 0xF, (1 << (code >> 4)) - 1


def fine_code(outputs):
    """Fine code of the fb and fu outputs; an fu word that is no thermometer raises."""
    unary = outputs["fu"]
    count = bin(unary).count("1")
    if unary != (1 << count) - 1 or count > 7 or not 0 <= outputs["fb"] <= 0xF:
        raise ValueError(f"fine lines fb = {outputs['fb']:#x}, fu = {unary:#x} are not a code")
    return count << 4 | outputs["fb"]


def clog2(value):
    return (value - 1).bit_length()


FIELDS = (None, "fine", "kp", "ki", "fine_step", "band", "inverse")
WIDTHS = {"fine": 7, "kp": 12, "ki": 12, "fine_step": 12, "band": 11, "inverse": 16}


def encode(entry, word):
    """Register word WORD (0 to 7) of a mode entry."""
    if word == 0:
        return entry["valid"] << 15 | entry["range_fail"] << 14 | entry["cal_fail"] << 13 | entry["hdr"] << 4 | entry["coarse"]
    return entry[FIELDS[word]] if word < len(FIELDS) else 0


def empty_entry():
    return {"hdr": 0, "coarse": 0, "fine": 0, "kp": 0, "ki": 0, "cal_fail": 0, "range_fail": 0, "valid": 0,
            "fine_step": 0, "band": 0, "inverse": 0}


class Controller:
    """Registers of larvet_ctrl. step() is one rising edge of clk_ref.

    Each step takes the input pins as the edge sees them, the TDC code that the falling edge before it
    captured, and the number of clk_div rising edges since the previous rising edge of clk_ref.
    """

    def __init__(self, **parameters):
        unknown = set(parameters) - set(DEFAULTS)
        if unknown:
            raise ValueError(f"unknown parameters {sorted(unknown)}")
        self.p = dict(DEFAULTS, **parameters)
        for name, value in self.p.items():
            if not isinstance(value, int) or value < 0:
                raise ValueError(f"{name} = {value!r} is not a count")
        if self.p["BAND_WINDOW"] % 16:
            raise ValueError("BAND_WINDOW must be a multiple of 16")
        if self.p["CAL_RAMPS"] & (self.p["CAL_RAMPS"] - 1) or not 1 <= self.p["CAL_STEP"] <= 3:
            raise ValueError("CAL_RAMPS must be a power of 2 and CAL_STEP 1 to 3")
        if self.p["STEP_WINDOW"] & (self.p["STEP_WINDOW"] - 1) or not 256 <= self.p["STEP_WINDOW"] <= 1 << 16:
            raise ValueError("STEP_WINDOW must be a power of 2 from 256 to 65536")
        # the inverse fine step keeps about 16 bits whatever the window
        self.inverse_shift = 10 + clog2(self.p["STEP_WINDOW"])
        self.sum_max = self.p["CAL_RAMPS"] * self.p["CAL_TIMEOUT"]
        self.sum_bits = clog2(self.sum_max + 1)
        self.track_bits = 26 + clog2(self.p["TRACK_RAMPS"])
        self.quotient_bits = max(15 + 2 + 2 * self.sum_bits, self.inverse_shift + 2, self.track_bits)
        if self.p["TRACK_PERIOD"] < self.quotient_bits + 4:
            raise ValueError("TRACK_PERIOD must outlast a division")
        windows = (self.p[name] for name in ("BAND_WINDOW", "FINE_WINDOW", "STEP_WINDOW", "TRIM_WINDOW"))
        self.count_max = (1 << clog2(4 * max(windows) + 1)) - 1
        if not 0 < self.p["TRIM_SLOW"] < self.p["TRIM_TYPICAL"] < self.p["TRIM_FAST"] <= self.count_max:
            raise ValueError("the trim thresholds must rise from TRIM_SLOW to TRIM_FAST within the count")
        if not 1 <= self.p["HDR_START"] <= HEADERS or self.p["TRIM_WINDOW"] < 1:
            raise ValueError(f"HDR_START must be a header from 1 to {HEADERS} and TRIM_WINDOW a count")
        self.entries = [empty_entry() for _ in range(MODES)]
        self.reset()

    def reset(self):
        """rst_n low: every register but none of the timing is kept."""
        self.reset_meta = self.reset_n = 0
        self.enable_meta = self.enable = 0
        self.request_meta = self.request = 0
        self.entries = [empty_entry() for _ in range(MODES)]
        self.reg_rdata = 0
        # divided clock domain
        self.window_meta = self.window_sync = 0
        self.count = 0
        # falling-edge capture
        self.error = 0
        self.error_valid = 0
        self.clear_outputs()

    def clear_outputs(self):
        self.state = OFF
        self.timer = 0
        self.bias_en = 0
        self.hdr = 0
        self.trim = TRIM_RESET
        self.c = 0
        self.ndiv = 0
        self.div_rst = 1
        self.live = 0
        self.busy = 0
        self.seen_low = 0
        self.cold = 1
        self.target = 0
        self.scan = 0
        self.work = empty_entry()
        self.kp = 0
        self.ki = 0
        self.window = 0
        self.back_meta = self.back = 0
        self.seen = 0
        self.stage = STAGE_HEADER
        self.first = 0
        self.direction = 0
        self.best_code = 0
        self.best_error = 0
        self.tries = 0
        self.kept = (0, 0, 0)
        self.at_end = 0
        self.bit = 0
        # gain calibration
        self.base = 0
        self.rising = 0
        self.measure = 0
        self.counting = 0
        self.counted = 0
        self.ramp = 0
        self.ramps = 0
        self.wait = 0
        self.sum_up = 0
        self.sum_down = 0
        self.dividing = 0
        # step counts
        self.count_low = 0
        self.count_high = 0
        self.delta = 0
        # drift
        self.start = 0
        self.running = 0
        self.drift = 0
        self.loaded_integral = 0
        self.loaded_coarse = 0
        self.run_step = 0
        self.run_band = 0
        self.bands_out = 0
        # gain tracking
        self.track_timer = 0
        self.ramp_index = 0
        self.partial = 0
        self.slope_sum = 0
        self.track_ramps = 0
        self.track_divide = 0
        self.ratio = RATIO_ONE
        # pull-in
        self.pull = SLEWING
        self.first_error = 0
        self.slope = 0
        # loop filter
        self.proportional = 0
        self.increment = 0
        self.stage_valid = 0
        self.integral = 0
        self.residue = 0
        self.fine = 0
        # lock detector
        self.good_count = 0
        self.saturated_count = 0
        self.update_count = 0
        self.armed = 0
        self.detect_locked = 0
        self.detect_lost = 0
        self.detect_fail = 0

    # divided clock domain
    def divided_edges(self, edges):
        if not isinstance(edges, int) or edges < 0:
            raise ValueError(f"{edges!r} is not a count of clk_div edges")
        for _ in range(edges):
            if self.window_meta and not self.window_sync:
                count = 0
            elif self.window_sync and self.count != self.count_max:
                count = self.count + 1
            else:
                count = self.count
            self.count = count
            self.window_sync = self.window_meta
            self.window_meta = self.window

    def capture(self, code):
        e = error(code)
        self.error = e
        self.error_valid = self.live

    def step(self, code, edges=0, rst_n=1, en=1, mode=0, mode_req=0, reg_addr=0, reg_wdata=0, reg_we=0):
        for name, value, bits in (("rst_n", rst_n, 1), ("en", en, 1), ("mode", mode, 4), ("mode_req", mode_req, 1),
                                  ("reg_addr", reg_addr, 7), ("reg_wdata", reg_wdata, 16), ("reg_we", reg_we, 1)):
            if not isinstance(value, int) or not 0 <= value < 1 << bits:
                raise ValueError(f"{name} = {value!r} does not fit {bits} bits")
        ones(code)
        if not isinstance(edges, int) or edges < 0:
            raise ValueError(f"{edges!r} is not a count of clk_div edges")
        if not rst_n:
            self.reset()
            return self.outputs()
        if not self.reset_n:
            self.reset_n, self.reset_meta = self.reset_meta, 1
            return self.outputs()

        self.divided_edges(edges)
        self.capture(code)
        self.rise(en, mode, mode_req, reg_addr, reg_wdata, reg_we)
        return self.outputs()

    def rise(self, en, mode, mode_req, reg_addr, reg_wdata, reg_we):
        p = self.p
        enable = self.enable
        request = self.request
        busy = self.busy
        div_rst = self.div_rst
        accepted = 0
        self.enable, self.enable_meta = self.enable_meta, en
        self.request, self.request_meta = self.request_meta, mode_req

        # register port, read one cycle after the address
        word = reg_addr & 7
        index = reg_addr >> 3
        self.reg_rdata = encode(self.entries[index], word) if index < MODES else 0
        writes = []
        if reg_we:
            for target in (range(MODES) if index == 15 else [index] if index < MODES else []):
                writes.append((target, word, reg_wdata))

        back = self.back
        self.back, self.back_meta = self.back_meta, self.window_sync

        if not enable:
            entries = self.entries
            self.clear_outputs()
            self.entries = entries
            self.apply_writes(writes, None)
            return

        error_valid, e = self.error_valid, self.error
        gains = self.kp, self.ki
        load_integral = None
        ramp_before = 0
        update = 0
        load = None
        store = None
        state, timer = self.state, self.timer
        next_state, next_timer = state, timer - 1 if timer else 0

        # sequencer
        if state == OFF:
            self.bias_en = 1
            next_state, next_timer = BIAS, p["BIAS_CYCLES"]
        elif state == BIAS:
            if timer == 0:
                next_state = TRIM
        elif state == TRIM:
            if p["TRIM_TRIES"] == 0:
                next_state, next_timer = REBIAS, p["TRIM_CYCLES"]
            else:
                # ring count at the reference code with the reset trim, divided by 16
                self.ndiv, self.div_rst = 16, 0
                self.hdr = TRIM_HDR
                self.c = coarse_lines(8)
                load = 64
                self.stage, self.tries = STAGE_TRIM, 0
                next_state, next_timer = SETTLE, p["HEADER_CYCLES"]
        elif state == REBIAS:
            if timer == 0:
                next_state = SCAN
        elif state == SCAN:
            pending = [index for index in range(self.scan, MODES) if not self.entries[index]["valid"]]
            if not pending:
                self.scan = MODES
                next_state = TRACK
            else:
                # band search starts at mid-scale in the start header, divided by 16
                self.scan = self.target = pending[0]
                self.work = empty_entry()
                self.running = 0
                self.ndiv = 16
                self.div_rst = 0
                self.hdr = p["HDR_START"]
                self.c = coarse_lines(8)
                load = 64
                self.stage, self.first, self.tries = STAGE_HEADER, 1, 0
                self.best_code = p["HDR_START"]
                next_state, next_timer = SETTLE, p["HEADER_CYCLES"]
        elif state == SETTLE:
            if timer == 0:
                self.window, self.seen = 1, 0
                next_state = OPEN
                windows = {STAGE_FINE: p["FINE_WINDOW"], STAGE_STEP: p["STEP_WINDOW"], STAGE_TRIM: p["TRIM_WINDOW"]}
                next_timer = windows.get(self.stage, p["BAND_WINDOW"]) - 1
        elif state == OPEN:
            self.seen |= back
            if timer == 0:
                self.window = 0
                next_state, next_timer = DRAIN, p["DRAIN_CYCLES"]
        elif state == DRAIN:
            self.seen |= back
            if timer == 0:
                next_state = DECIDE
        elif state == DECIDE:
            next_state, next_timer, load = self.decide()
        elif state == LOAD:
            self.ndiv = 8 + self.target
            if self.hdr != self.work["hdr"]:
                # every bank line loaded while the header settles
                self.hdr = self.work["hdr"]
                self.c = coarse_lines(COARSE_CODES)
                load = FINE_MAX
                next_state, next_timer = HEADER, p["HEADER_CYCLES"]
            else:
                next_state = APPLY
        elif state == HEADER:
            if timer == 0:
                next_state = APPLY
        elif state == NORMALISE:
            next_state = self.normalise()
        elif state == APPLY:
            self.c = coarse_lines(self.work["coarse"])
            load_integral = self.start
            self.loaded_integral, self.loaded_coarse = self.start, self.work["coarse"]
            self.run_step, self.run_band = self.work["fine_step"], self.work["band"]
            self.running, self.bands_out = 1, 0
            self.kp, self.ki = self.scaled(self.work["kp"], self.ratio), self.scaled(self.work["ki"], self.ratio)
            self.div_rst = 1
            self.pull = SLEWING
            next_state, next_timer = REALIGN, p["REALIGN_CYCLES"]
        elif state == REALIGN:
            if timer == 0:
                self.div_rst = 0
                next_state = PULL
        elif state == PULL:
            update = int(self.pull == TRACKING)
            if self.cold and self.detect_fail:
                self.work["cal_fail"] = 1
                next_state = STORE
            elif self.cold and self.detect_locked:
                base = min((self.integral + (1 << (FRACTION - 1))) >> FRACTION, FINE_MAX)
                self.work["fine"] = base
                if base < p["CAL_STEP"] or base > FINE_MAX - p["CAL_STEP"]:
                    self.work["cal_fail"] = 1
                    next_state = STORE
                else:
                    # open loop, first driven to the lagging edge of the window
                    load = base + p["CAL_STEP"]
                    self.rising = self.measure = self.counting = self.counted = 0
                    self.ramps = self.wait = self.sum_up = self.sum_down = 0
                    next_state = CAL
            elif self.detect_locked or self.detect_fail:
                next_state = TRACK
            elif self.pull == CORRECT:
                # the correction a cycle after the second code, which keeps the product off the half-cycle path
                self.pull = TRACKING
                value = (self.fine << FRACTION) + self.slope * self.kp * INVERSE_ALPHA
                load_integral = min(max(value, 0), INTEGRAL_MAX)
            elif error_valid and self.pull != TRACKING:
                load_integral = self.pull_in(e)
        elif state == CAL:
            if error_valid:
                next_state, timer_set, load = self.calibrate(e)
                if timer_set is not None:
                    next_timer = timer_set
        elif state == DIVIDE:
            if timer == 0:
                next_state, next_timer = self.divide()
        elif state == STORE:
            update = 1
            store = (self.target, dict(self.work, valid=1))
            self.running = 0
            self.scan += 1
            next_state = SCAN
        elif state == TRACK:
            ramp_before = self.ramp_index
            if self.busy and (self.seen_low or not request):
                self.busy = 0
                self.track(error_valid, e)
            elif not self.busy and request:
                accepted = 1
                self.target = min(mode, MODES - 1)
                self.work = dict(self.entries[self.target])
                self.busy, self.cold = 1, 0
                # the drift since the running mode was loaded, carried into the new mode's codes
                if self.running:
                    movement = self.integral - self.loaded_integral + (self.coarse_code() - self.loaded_coarse) * self.run_band * 4096
                    self.drift = min(max(self.drift + ((movement * self.run_step) >> 9), -(1 << 30)), (1 << 30) - 1)
                self.start = (self.work["fine"] << FRACTION) + ((self.drift * self.work["inverse"]) >> (self.inverse_shift - 9))
                self.track_timer = self.ramp_index = self.slope_sum = self.track_ramps = self.track_divide = 0
                next_state = NORMALISE
            else:
                self.track(error_valid, e)
            # the integral holds and the proportional path is off through a ramp
            update = int(self.ramp_index == 0)
        if accepted:
            self.seen_low = 0
        elif busy and not request:
            self.seen_low = 1
        self.state, self.timer = next_state, next_timer

        if load is not None:
            load_integral = load << FRACTION
        elif load_integral is None and update and next_state in (PULL, TRACK) and self.run_band:
            load_integral = self.hop()
        ramp = state == TRACK and (self.ramp_index or ramp_before)
        self.loop_filter(update and error_valid, e, load_integral, gains, ramp, ramp and 1 <= self.ramp_index <= 6)
        self.lock_detect(state not in (PULL, TRACK), error_valid, e)
        self.live = int(not div_rst)
        self.apply_writes(writes, store)

    def decide(self):
        """Next code of a band or fine search from the count just taken."""
        p = self.p
        count = self.count if self.seen else 0
        load = None

        if self.stage == STAGE_TRIM:
            if count == 0 and self.tries + 1 < p["TRIM_TRIES"]:
                # no edge, so the ring is given another start
                self.tries += 1
                return SETTLE, p["HEADER_CYCLES"], load
            if count == 0:
                self.trim = TRIM_RESET
            else:
                self.trim = sum(count < p[name] for name in ("TRIM_FAST", "TRIM_TYPICAL", "TRIM_SLOW"))
            # vbp settles to the new current before any band is counted
            return REBIAS, p["TRIM_CYCLES"], load

        if self.stage == STAGE_FINE:
            if count >= p["FINE_WINDOW"]:
                self.work["fine"] |= 1 << self.bit
            if self.bit == 0:
                self.work["kp"], self.work["ki"] = p["DEFAULT_KP"], p["DEFAULT_KI"]
                # a target past the end of every span tried that fine cannot reach either
                if self.at_end and self.work["fine"] in (0, FINE_MAX):
                    self.work["range_fail"] = 1
                if self.work["range_fail"]:
                    return STORE, 0, self.work["fine"]
                # step counts either side of the found code
                self.stage, self.bit = STAGE_STEP, 0
                return SETTLE, p["SETTLE_CYCLES"], self.step_centre() - STEP_SPAN
            self.bit -= 1
            return SETTLE, p["SETTLE_CYCLES"], self.work["fine"] | 1 << self.bit

        if self.stage == STAGE_STEP:
            coarse = self.work["coarse"]
            if self.bit == 0:
                self.count_low, self.bit = count, 1
                return SETTLE, p["SETTLE_CYCLES"], self.step_centre() + STEP_SPAN
            if self.bit == 1:
                self.count_high, self.bit = count, 2
                self.work["fine_step"] = min(max(self.count_low - count, 0), 0xFFF)
                self.c = coarse_lines(coarse + 1 if coarse < COARSE_CODES else coarse - 1)
                return SETTLE, p["SETTLE_CYCLES"], self.step_centre()
            middle = (self.count_low + self.count_high) >> 1
            self.delta = max(middle - count if coarse < COARSE_CODES else count - middle, 0)
            self.c = coarse_lines(coarse)
            self.dividing = 2
            return DIVIDE, self.quotient_bits + 1, self.work["fine"]

        target = p["BAND_WINDOW"] // 16 * (8 + self.target)
        difference = count - target
        distance = abs(difference)
        header = self.stage == STAGE_HEADER
        code = self.hdr if header else self.coarse_code()
        top = HEADERS if header else COARSE_CODES
        # a faster count wants a lower header or a higher coarse code
        toward = (-1 if difference > 0 else 1) * (1 if header else -1)

        nearer = self.first or distance < self.best_error
        if nearer:
            self.best_code, self.best_error = code, distance
        # headers 4, 8 and 12 repeat the current of the header below them and can read no nearer, so the header walk
        # goes on until the count passes the target
        onward = self.first or toward == self.direction and difference != 0 if header else nearer
        if onward:
            if self.first:
                self.direction = toward
            self.first = 0
            following = code + self.direction
            # header 0 turns every header segment off, so the search stops at header 1
            if (1 if header else 0) <= following <= top:
                return SETTLE, self.set_code(header, following), load

        # the best code of this level is taken
        best = self.best_code
        if header:
            self.hdr = best
            self.stage, self.first = STAGE_COARSE, 1
            self.c = coarse_lines(8)
            return SETTLE, p["HEADER_CYCLES"], load

        room = min(best, COARSE_CODES - best)
        if self.tries == 0 or room > self.kept[2]:
            self.kept = (self.hdr, best, room)
        margin = p["BAND_MARGIN"]
        if best < margin or best > COARSE_CODES - margin:
            shift = 1 if best < margin else -1
            if self.tries < p["BAND_TRIES"] and 1 <= self.hdr + shift <= HEADERS:
                self.tries += 1
                self.hdr += shift
                self.c = coarse_lines(8)
                self.first = 1
                return SETTLE, p["HEADER_CYCLES"], load

        # the header that left the most room is taken
        self.hdr, best, room = self.kept
        self.c = coarse_lines(best)
        self.at_end = int(room == 0)

        # fine search at the mode's own ratio
        self.work["hdr"], self.work["coarse"], self.work["fine"] = self.hdr, best, 0
        self.ndiv = 8 + self.target
        self.stage, self.bit = STAGE_FINE, 6
        return SETTLE, p["HEADER_CYCLES"], 64

    def calibrate(self, e):
        """One update of the open-loop ramps, which count the updates that the error takes across 14 LSB."""
        p = self.p
        self.wait = min(self.wait + 1, p["CAL_TIMEOUT"])
        if self.measure and not self.counting and not self.counted:
            if e >= -RAMP_SPAN if self.rising else e <= RAMP_SPAN:
                self.counting, self.ramp = 1, 0
        elif self.counting:
            self.ramp += 1
            if e >= RAMP_SPAN if self.rising else e <= -RAMP_SPAN:
                self.counting, self.counted = 0, 1
                if self.rising:
                    self.sum_up = min(self.sum_up + self.ramp, self.sum_max)
                else:
                    self.sum_down = min(self.sum_down + self.ramp, self.sum_max)

        if self.wait == p["CAL_TIMEOUT"] or (e == (8 if self.rising else -8) and self.measure and not self.counted):
            self.work["cal_fail"] = 1
            return STORE, None, None
        if e == (8 if self.rising else -8):
            self.ramps += self.measure
            if self.ramps == 2 * p["CAL_RAMPS"]:
                self.dividing = 0
                return DIVIDE, self.quotient_bits + 1, None
            self.rising = 1 - self.rising
            self.measure = 1
            self.counted = self.wait = 0
            return CAL, None, self.work["fine"] + (-p["CAL_STEP"] if self.rising else p["CAL_STEP"])
        return CAL, None, None

    def pull_in(self, e):
        """Slew toward the window while the code saturates, then take the frequency error from two codes."""
        p = self.p
        if e in (-8, 8):
            self.pull = SLEWING
            # a leading DIV wants a slower DCO, so fine moves up
            code = (self.start >> FRACTION) + (p["SLEW_CODES"] if e > 0 else -p["SLEW_CODES"])
            return min(max(code, 0), FINE_MAX) << FRACTION
        if self.pull == SLEWING:
            self.pull, self.first_error = ESTIMATE, e
            return None
        # a one-code difference is the tdc's quantisation, which reads a drift of a fifth of an lsb a cycle as a
        # whole lsb, about 0.18 % at 800 MHz, so only two codes or more count as a frequency error
        slope = e - self.first_error
        self.pull, self.slope = CORRECT, 0 if abs(slope) <= 1 else slope
        return None

    @staticmethod
    def scaled(gain, ratio):
        return min((gain * ratio) >> 12, 0xFFF)

    def track(self, error_valid, e):
        """Sparse open-loop ramps in lock, one fine code up for six cycles, and the gain ratio from their mean slope."""
        p = self.p
        if self.track_divide:
            if self.track_divide == 1:
                denominator = -self.slope_sum * self.work["kp"]
                numerator = TRACK_FACTOR * p["TRACK_RAMPS"]
                quotient = numerator // denominator if denominator else (1 << self.quotient_bits) - 1
                # within half and one and a half times the calibrated gains
                self.ratio = min(max(quotient, RATIO_ONE // 2), RATIO_ONE * 3 // 2)
                self.kp, self.ki = self.scaled(self.work["kp"], self.ratio), self.scaled(self.work["ki"], self.ratio)
                self.slope_sum = 0
            self.track_divide -= 1
            return
        if not error_valid or self.cold:
            return

        if self.ramp_index == 0:
            if not self.detect_locked:
                return
            if self.track_timer != p["TRACK_PERIOD"] - 1:
                self.track_timer += 1
                return
            self.track_timer = 0
            if self.integral < INTEGRAL_MAX - (1 << FRACTION):
                self.ramp_index, self.partial = 1, 0
            return

        # least-squares slope over the six codes that the raised code moves, which arrive one update behind it
        if 2 <= self.ramp_index <= 7:
            self.partial += (2 * (self.ramp_index - 2) - 5) * e
        if self.ramp_index != 8:
            self.ramp_index += 1
            return
        self.ramp_index = 0
        self.slope_sum += self.partial
        self.track_ramps += 1
        if self.track_ramps == p["TRACK_RAMPS"]:
            self.track_ramps = 0
            if self.slope_sum < 0:
                self.track_divide = self.quotient_bits + 2
            else:
                self.slope_sum = 0

    def step_centre(self):
        return min(max(self.work["fine"], STEP_SPAN), FINE_MAX - STEP_SPAN)

    def normalise(self):
        """One coarse hop a cycle until the drifted fine code sits clear of both rails."""
        margin, band = self.p["HOP_MARGIN"] << FRACTION, self.work["band"] * 4096
        if band and self.start > INTEGRAL_MAX - margin and self.work["coarse"] < COARSE_CODES:
            self.start -= band
            self.work["coarse"] += 1
            return NORMALISE
        if band and self.start < margin and self.work["coarse"] > 0:
            self.start += band
            self.work["coarse"] -= 1
            return NORMALISE
        self.start = min(max(self.start, 0), INTEGRAL_MAX)
        return LOAD

    def hop(self):
        """A coarse hop by one line and a fine jump by the band offset, when the integral nears a rail."""
        margin, band = self.p["HOP_MARGIN"] << FRACTION, self.run_band * 4096
        coarse = self.coarse_code()
        if self.integral > INTEGRAL_MAX - margin:
            if coarse == COARSE_CODES:
                self.bands_out = 1
                return None
            self.c = coarse_lines(coarse + 1)
            return max(self.integral - band, 0)
        if self.integral < margin:
            if coarse == 0:
                self.bands_out = 1
                return None
            self.c = coarse_lines(coarse - 1)
            return min(self.integral + band, INTEGRAL_MAX)
        return None

    def divide(self):
        """kp, then ki, or the band offset, then the inverse fine step, each after as many cycles as the quotient has bits."""
        p = self.p
        up, down = self.sum_up, self.sum_down
        if self.dividing >= 2:
            numerator = self.delta * 512 if self.dividing == 2 else 1 << self.inverse_shift
            denominator = self.work["fine_step"]
        else:
            numerator = (KI_FACTOR if self.dividing else KP_FACTOR) * p["CAL_STEP"] * up * down
            denominator = (up + down) * p["CAL_RAMPS"] * 256
        quotient = numerator // denominator if denominator else (1 << self.quotient_bits) - 1
        if self.dividing == 2:
            self.work["band"] = min(quotient, 0x7FF)
            self.dividing = 3
            return DIVIDE, self.quotient_bits + 1
        if self.dividing == 3:
            self.work["inverse"] = min(quotient, 0xFFFF)
            self.start = self.work["fine"] << FRACTION
            return LOAD, 0
        quotient = min(quotient, 0xFFF)
        if not self.dividing:
            self.work["kp"] = quotient
            self.dividing = 1
            return DIVIDE, self.quotient_bits + 1
        kp, ki = self.work["kp"], quotient
        nominal = p["DEFAULT_KP"], p["DEFAULT_KI"]
        if not all(2 * value >= default and value <= 2 * default for value, default in zip((kp, ki), nominal)):
            self.work["cal_fail"] = 1
            kp, ki = nominal
        self.work["kp"], self.work["ki"] = kp, ki
        return STORE, 0

    def coarse_code(self):
        return self.c.bit_length()

    def set_code(self, header, code):
        if header:
            self.hdr = code
            return self.p["HEADER_CYCLES"]
        self.c = coarse_lines(code)
        return self.p["SETTLE_CYCLES"]

    def loop_filter(self, update, e, load, gains, ramp=False, raised=False):
        # second stage: the products taken on the previous edge, or through a ramp none and the integral held
        if load is not None:
            self.integral = load
            self.residue = 0
            self.fine = load >> FRACTION
        elif self.stage_valid or ramp:
            increment, proportional = (0, 0) if ramp else (self.increment, self.proportional)
            integral = min(max(self.integral + increment, 0), INTEGRAL_MAX)
            total = integral + (proportional << 6) + self.residue + (int(raised) << FRACTION)
            self.integral = integral
            self.residue = total & 0xFFFF
            self.fine = min(max(total >> FRACTION, 0), FINE_MAX)

        # first stage
        self.stage_valid = int(update and load is None)
        self.proportional = gains[0] * e if self.stage_valid else 0
        self.increment = gains[1] * e if self.stage_valid else 0

    def lock_detect(self, clear, update, e):
        p = self.p
        if clear:
            self.good_count = self.saturated_count = self.update_count = 0
            self.armed = self.detect_locked = self.detect_lost = self.detect_fail = 0
            return
        if not update:
            return
        in_window = -2 <= e <= 2
        saturated = e in (-8, 8)
        lock_now = in_window and self.good_count == p["LOCK_CYCLES"] - 1 and not self.detect_locked
        lost_now = self.armed and saturated and self.saturated_count == p["LOST_CYCLES"] - 1

        if not in_window or lost_now:
            self.good_count = 0
        elif self.good_count != p["LOCK_CYCLES"] - 1:
            self.good_count += 1

        if not self.armed or not saturated or lost_now:
            self.saturated_count = 0
        else:
            self.saturated_count += 1

        if lost_now:
            self.detect_locked = 0
            self.detect_lost = 1
        elif lock_now:
            self.detect_locked = 1
            self.armed = 1

        if self.update_count == p["PULL_IN_CYCLES"] - 1 and not self.armed and not lock_now:
            self.detect_fail = 1
        if self.update_count != p["PULL_IN_CYCLES"]:
            self.update_count += 1

    def apply_writes(self, writes, store):
        for index, word, value in writes:
            entry = self.entries[index]
            if word == 0:
                entry.update(valid=value >> 15 & 1, range_fail=value >> 14 & 1, cal_fail=value >> 13 & 1,
                             hdr=value >> 4 & 15, coarse=min(value & 15, COARSE_CODES))
            elif word < len(FIELDS):
                entry[FIELDS[word]] = value & (1 << WIDTHS[FIELDS[word]]) - 1
        if store is not None:
            self.entries[store[0]] = store[1]

    def outputs(self):
        shown = not self.cold
        return {
            "bias_en": self.bias_en,
            "trim": self.trim,
            "hdr": self.hdr,
            "c": self.c,
            "fb": fine_lines(self.fine)[0],
            "fu": fine_lines(self.fine)[1],
            "ndiv": self.ndiv,
            "div_rst": self.div_rst,
            "locked": int(shown and self.detect_locked),
            "lock_lost": int(shown and (self.detect_lost or self.bands_out)),
            "lock_fail": int(shown and self.detect_fail),
            "cal_fail": self.work["cal_fail"],
            "range_fail": self.work["range_fail"],
            "busy": self.busy,
            "reg_rdata": self.reg_rdata,
        }
