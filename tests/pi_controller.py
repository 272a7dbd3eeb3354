"""The PI-only loop datapath, kept as a small controller for the adapter and ramp tests of the sampled model."""

FRACTION = 16
INTEGRAL_MAX = 127 << FRACTION
LOCK_CYCLES = 64
LOST_CYCLES = 8
PULL_IN_CYCLES = 500


def ones(code):
    if not 0 <= code < 1 << 16:
        raise ValueError(f"tdc code {code!r} is not 16 bits")
    return bin(code).count("1")


def error(code):
    return ones(code) - 8


def thermometer(taps):
    """The code of a TDC whose first TAPS flops read 1."""
    if not 0 <= taps <= 16:
        raise ValueError(f"{taps} taps is outside the 16-stage line")
    return (1 << taps) - 1


class Controller:
    """State of larvet_ctrl from the release of div_rst on, with integral and residue in Q.16."""

    def __init__(self, kp, ki, fine_preset):
        for name, value, bits in (("kp", kp, 12), ("ki", ki, 12), ("fine_preset", fine_preset, 7)):
            if not 0 <= value < 1 << bits:
                raise ValueError(f"{name} = {value} does not fit {bits} bits")
        self.kp = kp
        self.ki = ki
        self.integral = fine_preset << FRACTION
        self.residue = 0
        self.fine = fine_preset
        self.good_count = 0
        self.saturated_count = 0
        self.update_count = 0
        self.armed = False
        self.locked = False
        self.lock_lost = False
        self.lock_fail = False

    def filter(self, e):
        integral = min(max(self.integral + self.ki * e, 0), INTEGRAL_MAX)
        fine_value = integral + ((self.kp * e) << 6)
        total = fine_value + self.residue
        self.integral = integral
        self.residue = total & 0xFFFF
        self.fine = min(max(total >> FRACTION, 0), 127)

    def detect(self, e):
        in_window = -2 <= e <= 2
        saturated = e in (-8, 8)
        lock_now = in_window and self.good_count == LOCK_CYCLES - 1 and not self.locked
        lost_now = self.armed and saturated and self.saturated_count == LOST_CYCLES - 1

        if not in_window or lost_now:
            self.good_count = 0
        elif self.good_count != LOCK_CYCLES - 1:
            self.good_count += 1

        if not self.armed or not saturated or lost_now:
            self.saturated_count = 0
        else:
            self.saturated_count += 1

        if lost_now:
            self.locked = False
            self.lock_lost = True
        elif lock_now:
            self.locked = True
            self.armed = True

        if self.update_count == PULL_IN_CYCLES - 1 and not self.armed and not lock_now:
            self.lock_fail = True
        if self.update_count != PULL_IN_CYCLES:
            self.update_count += 1

    def step(self, code):
        """One rising edge of clk_ref with the code that the previous falling edge captured."""
        e = error(code)
        self.filter(e)
        self.detect(e)
        return self.fine
