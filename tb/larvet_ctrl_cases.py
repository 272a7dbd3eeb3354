import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import controller

PERIOD_NS = 20


async def release(dut, kp, ki, fine_preset, hdr_preset=5, c_preset=9, ndiv_preset=16):
    """Reset, enable and wait for div_rst to fall, leaving the first code slot that the loop skips."""
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.tdc_q.value = controller.thermometer(8)
    dut.clk_div.value = 0
    dut.hdr_preset.value = hdr_preset
    dut.c_preset.value = c_preset
    dut.fine_preset.value = fine_preset
    dut.kp.value = kp
    dut.ki.value = ki
    dut.ndiv_preset.value = ndiv_preset
    cocotb.start_soon(Clock(dut.clk_ref, PERIOD_NS, unit="ns").start())

    await Timer(3 * PERIOD_NS, unit="ns")
    dut.rst_n.value = 1
    await Timer(3 * PERIOD_NS, unit="ns")
    dut.en.value = 1

    for _ in range(64):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        if int(dut.div_rst.value) == 0:
            break
    else:
        raise AssertionError("div_rst never released")

    assert int(dut.bias_en.value) == 1
    assert (int(dut.hdr.value), int(dut.c.value), int(dut.ndiv.value)) == (hdr_preset, c_preset, ndiv_preset)
    assert int(dut.fine.value) == fine_preset

    await cycle(dut, controller.thermometer(8))
    assert int(dut.fine.value) == fine_preset, "the code taken on the release edge must be skipped"
    return controller.Controller(kp, ki, fine_preset)


async def cycle(dut, code):
    """Present CODE as the TDC does after a REF edge, and return just after the next one."""
    dut.tdc_q.value = code
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")


def integral(dut):
    return dut.integral.value.to_signed()


def state(dut):
    return {
        "fine": int(dut.fine.value),
        "integral": integral(dut),
        "locked": int(dut.locked.value),
        "lock_lost": int(dut.lock_lost.value),
        "lock_fail": int(dut.lock_fail.value),
    }


def expected(model):
    return {
        "fine": model.fine,
        "integral": model.integral,
        "locked": int(model.locked),
        "lock_lost": int(model.lock_lost),
        "lock_fail": int(model.lock_fail),
    }


@cocotb.test()
async def ones_count_with_bubble(dut):
    await release(dut, 0, 0, 64)
    codes = [controller.thermometer(taps) for taps in range(17)]
    codes += [0b0000_0000_0101_1111, 0b0000_0011_1110_1111, 0b0111_1111_1111_1011, 0b0000_0000_0000_0010]
    for code in codes:
        dut.tdc_q.value = code
        await FallingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        assert dut.error.value.to_signed() == controller.error(code), f"code {code:016b}"
        await RisingEdge(dut.clk_ref)


@cocotb.test()
async def pi_update_matches_model(dut):
    rng = random.Random(20261)
    kp, ki, fine_preset = rng.randrange(4096), rng.randrange(4096), rng.randrange(32, 96)
    model = await release(dut, kp, ki, fine_preset)
    for index in range(400):
        taps = rng.choice([0, 16] + list(range(17)) * 3)
        code = controller.thermometer(taps)
        if 0 < taps < 16 and rng.random() < 0.2:
            code ^= 1 << (taps - 1) | 1 << taps
        model.step(code)
        await cycle(dut, code)
        assert state(dut) == expected(model), f"update {index}, code {code:016b}"


@cocotb.test()
async def integral_clamp(dut):
    ki = 4095
    await release(dut, 100, ki, 120)
    top, bottom = controller.thermometer(16), controller.thermometer(0)

    for _ in range(40):
        await cycle(dut, top)
    assert integral(dut) == controller.INTEGRAL_MAX
    assert int(dut.fine.value) == 127

    # one step off the rail, so no wind-up was stored
    await cycle(dut, bottom)
    assert integral(dut) == controller.INTEGRAL_MAX - 8 * ki

    for _ in range(300):
        await cycle(dut, bottom)
    assert integral(dut) == 0
    assert int(dut.fine.value) == 0

    await cycle(dut, top)
    assert integral(dut) == 8 * ki


@cocotb.test()
async def sigma_delta_mean(dut):
    await release(dut, 256, 0, 40)
    code = controller.thermometer(9)
    await cycle(dut, code)
    codes = []
    for _ in range(1024):
        await cycle(dut, code)
        codes.append(int(dut.fine.value))
    assert set(codes) == {40, 41}
    assert abs(sum(codes) / len(codes) - 40.25) < 0.01


@cocotb.test()
async def positive_error_raises_fine(dut):
    model = await release(dut, 338, 446, 64)
    previous = integral(dut)
    for _ in range(20):
        model.step(controller.thermometer(11))
        await cycle(dut, controller.thermometer(11))
        assert integral(dut) > previous
        assert int(dut.fine.value) > 64
        previous = integral(dut)
    assert int(dut.fine.value) == model.fine


class Plant:
    """Phase of DIV against REF in TDC LSB, moved each cycle by the fine code's offset from balance."""

    def __init__(self, phase, balance, gain=0.5):
        self.phase = phase
        self.balance = balance
        self.gain = gain

    def code(self):
        return controller.thermometer(max(-8, min(8, round(self.phase))) + 8)

    def advance(self, fine):
        self.phase += self.gain * (self.balance - fine)


@cocotb.test()
async def lock_and_lock_lost_timing(dut):
    model = await release(dut, 338, 446, 64)
    plant = Plant(12.0, 66.3)
    in_window_run = 0
    lock_update = None

    for index in range(300):
        code = plant.code()
        in_window_run = in_window_run + 1 if abs(controller.error(code)) <= 2 else 0
        model.step(code)
        await cycle(dut, code)
        assert state(dut) == expected(model), f"update {index}"
        assert int(dut.locked.value) == (lock_update is not None or in_window_run >= 64), f"update {index}"
        if lock_update is None and in_window_run == 64:
            lock_update = index
        plant.advance(int(dut.fine.value))
    assert lock_update is not None, "no lock within 300 updates"
    assert int(dut.lock_fail.value) == 0

    # seven saturated codes leave the lock alone, the eighth in a row drops it
    for _ in range(7):
        await cycle(dut, controller.thermometer(16))
        assert (int(dut.locked.value), int(dut.lock_lost.value)) == (1, 0)
    await cycle(dut, controller.thermometer(8))
    for _ in range(7):
        await cycle(dut, controller.thermometer(0))
        assert (int(dut.locked.value), int(dut.lock_lost.value)) == (1, 0)
    await cycle(dut, controller.thermometer(0))
    assert (int(dut.locked.value), int(dut.lock_lost.value)) == (0, 1)


@cocotb.test()
async def lock_fail_timeout(dut):
    await release(dut, 338, 4095, 64)
    plant = Plant(0.0, 140.0)
    for index in range(1, 521):
        await cycle(dut, plant.code())
        plant.advance(int(dut.fine.value))
        assert int(dut.locked.value) == 0
        assert int(dut.lock_fail.value) == (index >= 500), f"update {index}"
    assert integral(dut) == controller.INTEGRAL_MAX
    assert int(dut.fine.value) == 127
