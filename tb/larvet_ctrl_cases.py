import cocotb

import controller
import plant
from larvet_ctrl_bench import (REFERENCE_HZ, SHORT, TDC_LSB, Bench, band_table, measured_steps, mode_entry, nearest_codes,
                               ring_headers)

THRESHOLDS = ("TRIM_FAST", "TRIM_TYPICAL", "TRIM_SLOW")


def entry(bench, mode, **extra):
    values = dict(nearest_codes(bench.plant, mode), kp=338, ki=446, valid=1)
    values.update(extra)
    return values


def header_of(word):
    return word >> 4 & 15


def trim_hertz(parameters):
    """Ring frequencies at the trim count's code that land on each threshold, fastest first."""
    return [parameters[name] * 16 * REFERENCE_HZ / parameters["TRIM_WINDOW"] for name in THRESHOLDS]


def trim_code(bench):
    """The code that the trim rule should pick from the plant's frequency at header 9, c = 8, fine = 64."""
    frequency = bench.plant.frequency(controller.TRIM_HDR, 8, 64)
    return sum(frequency < hertz for hertz in trim_hertz(bench.model.p))


def trim_windows(bench, begin=0):
    """Count windows that the trim rule has opened since cycle begin."""
    states = bench.states
    return sum(1 for index in range(max(begin, 1), len(states))
               if states[index] == (controller.OPEN, controller.STAGE_TRIM) and states[index - 1][0] != controller.OPEN)


@cocotb.test()
async def register_port(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()

    # single entry, every field
    await bench.restore(3, {"hdr": 13, "coarse": 11, "fine": 97, "kp": 0xABC, "ki": 0x123, "cal_fail": 1, "valid": 1,
                            "fine_step": 0x456, "band": 0x789, "inverse": 0xFEDC})
    assert [await bench.read(3 << 3 | word) for word in (4, 5, 6, 7)] == [0x456, 0x789, 0xFEDC, 0]
    assert await bench.read(3 << 3 | 0) == 1 << 15 | 1 << 13 | 13 << 4 | 11
    assert await bench.read(3 << 3 | 1) == 97
    assert await bench.read(3 << 3 | 2) == 0xABC
    assert await bench.read(3 << 3 | 3) == 0x123
    assert await bench.read(2 << 3 | 0) == 0

    # every entry at once, and nothing outside the nine
    await bench.restore("all", {"hdr": 2, "coarse": 6, "fine": 40, "kp": 7, "ki": 9, "range_fail": 1})
    for mode in range(9):
        assert await bench.read(mode << 3 | 0) == 1 << 14 | 2 << 4 | 6
        assert await bench.read(mode << 3 | 3) == 9
    assert await bench.read(9 << 3 | 1) == 0
    assert await bench.read(15 << 3 | 1) == 0

    # the entries survive en but not rst_n
    await bench.run(4, en=1)
    await bench.run(4, en=0)
    assert await bench.read(5 << 3 | 1) == 40
    await bench.reset()
    assert await bench.read(5 << 3 | 1) == 0


@cocotb.test()
async def trim_rule_picks_each_code(dut):
    # header 9 moved into each code's region, and 2% to either side of each threshold, one start of en each
    nominal = ring_headers()[controller.TRIM_HDR]
    scales = [1.5, 1.0, 0.75, 0.55]
    scales += [hertz / nominal * side for hertz in trim_hertz(SHORT) for side in (0.98, 1.02)]
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    picked = set()
    for scale in scales:
        # the divider is held in reset while en is low, so a fresh plant takes over there
        bench.plant = plant.Plant(band_table(scale), seed=1)
        begin = len(bench.history)
        got = await bench.until(lambda out: bench.model.state == controller.REBIAS, 400, en=1)
        assert got["trim"] == trim_code(bench), (scale, got["trim"])
        assert all(out["trim"] == controller.TRIM_RESET for out, _ in bench.history[begin:-1])
        assert trim_windows(bench, begin) == 1
        picked.add(got["trim"])

        # the code holds through the wait for vbp, and the scan follows TRIM_CYCLES + 1 edges later
        begin = len(bench.history)
        await bench.until(lambda out: bench.model.state == controller.TRACK, 100)
        assert len(bench.history) - begin == bench.model.p["TRIM_CYCLES"] + 2
        assert bench.history[-1][0]["trim"] == got["trim"]
        got = await bench.run(4, en=0)
        assert got["trim"] == controller.TRIM_RESET and got["div_rst"]
    assert picked == {0, 1, 2, 3}


@cocotb.test()
async def trim_falls_back_on_a_dead_ring(dut):
    # a ring at 1.5 times nominal would take code 0, but no divided edge reaches the counter
    bench = Bench(dut, scale=1.5)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    bench.dead = True
    got = await bench.until(lambda out: bench.model.state == controller.REBIAS, 1000, en=1)
    assert trim_windows(bench) == bench.model.p["TRIM_TRIES"]
    assert got["trim"] == controller.TRIM_RESET
    await bench.until(lambda out: bench.model.state == controller.TRACK, 100)

    # a ring that starts on the second try is counted there
    bench = Bench(dut, scale=1.5)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    bench.dead = True
    await bench.until(lambda out: bench.model.state == controller.DECIDE, 400, en=1)
    bench.dead = False
    got = await bench.until(lambda out: bench.model.state == controller.REBIAS, 400)
    assert trim_windows(bench) == 2 and got["trim"] == 0


@cocotb.test()
async def warm_start_locks(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    mode = 8
    await bench.restore("all", entry(bench, mode))
    got = await bench.until(lambda out: out["busy"], 200, en=1, mode=mode, mode_req=1)
    assert got["locked"] == 0
    await bench.run(2, mode_req=0)
    got = await bench.until(lambda out: out["locked"], 400)
    assert got["busy"] == 1
    got = await bench.until(lambda out: not out["busy"], 3)
    assert got["locked"] == 1 and got["lock_fail"] == 0


@cocotb.test()
async def cold_start_one_mode(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore("all", entry(bench, 4))
    await bench.write(5 << 3 | 0, 0)
    await bench.until(lambda out: out["bias_en"], 20, en=1)
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000)
    stored = [await bench.read(5 << 3 | word) for word in range(4)]
    assert stored[0] >> 15 == 1 and stored[0] >> 13 & 3 == 0, f"{stored[0]:016b}"
    searched = nearest_codes(bench.plant, 5, hdr=header_of(stored[0]))
    assert abs((stored[0] & 15) - searched["coarse"]) <= 1
    assert 3 <= stored[0] & 15 <= 12

    # gains from the ramps, against those of the plant's own G/D at the stored codes
    frequency = bench.plant.frequency(header_of(stored[0]), stored[0] & 15, stored[1])
    ratio = 13 * (bench.plant.period(header_of(stored[0]), stored[0] & 15, stored[1] + 1) - 1 / frequency) / TDC_LSB
    assert abs(stored[2] / (controller.ALPHA * 1024 / ratio) - 1) < 0.1, (stored, ratio)
    assert abs(stored[3] / (controller.ALPHA ** 2 / 8 * 65536 / ratio) - 1) < 0.1, (stored, ratio)

    # step counts against the plant's own steps at the stored codes
    steps = [await bench.read(5 << 3 | word) for word in (4, 5, 6)]
    expected = measured_steps(bench.plant, {"hdr": header_of(stored[0]), "coarse": stored[0] & 15, "fine": stored[1]})
    for value, name in zip(steps, ("fine_step", "band", "inverse")):
        assert abs(value / expected[name] - 1) < 0.15, (name, value, expected[name])

    # the stored mode is then requested and locks
    await bench.until(lambda out: out["busy"], 20, mode=5, mode_req=1)
    await bench.run(2, mode_req=0)
    got = await bench.until(lambda out: out["locked"], 600)
    assert got["ndiv"] == 13


@cocotb.test()
async def mode_changes_relock(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)

    for mode in (8, 0, 4, 5, 8, 7, 0, 1):
        begin = len(bench.history)
        relock = await bench.change(mode)
        got = bench.history[-1][0]
        assert got["locked"] and not got["lock_fail"] and got["ndiv"] == 8 + mode, (mode, got)
        assert relock <= 150, f"mode {mode} relocked after {relock} cycles"

        # a new header comes with every bank line loaded, and the codes follow after the header wait
        changes = [index for index in range(begin + 1, len(bench.history))
                   if bench.history[index][0]["hdr"] != bench.history[index - 1][0]["hdr"]]
        for index in changes:
            assert bench.history[index][0]["c"] == 0x7FFF and bench.codes(bench.history[index][0])[2] == 127
            settled = bench.history[index + bench.parameters["HEADER_CYCLES"] + 2][0]
            assert settled["c"] != 0x7FFF

    assert bench.shortest >= 1 / 1.02, bench.shortest


@cocotb.test()
async def relock_from_shifted_codes(dut):
    # the codes were stored with the oscillator 0.25% slower, at the other temperature extreme
    for factor in (1.0025, 1 / 1.0025):
        bench = Bench(dut, scale=factor)
        await bench.start()
        await bench.reset()
        await bench.restore_modes()
        await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
        for mode in (0, 8, 3):
            relock = await bench.change(mode)
            assert bench.history[-1][0]["locked"], (factor, mode)
            assert relock <= 150, f"mode {mode} at {factor} relocked after {relock} cycles"
        assert bench.shortest >= 1 / 1.02, bench.shortest


@cocotb.test()
async def request_during_change(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)

    # mode 6 is asked for while mode 2 still pulls in, and waits for it
    await bench.until(lambda out: out["busy"], 20, mode=2, mode_req=1)
    await bench.run(5, mode_req=0)
    await bench.run(3, mode=6, mode_req=1)
    got = await bench.until(lambda out: out["locked"], 400)
    assert got["ndiv"] == 10 and got["busy"]
    await bench.until(lambda out: not out["busy"], 4)
    await bench.until(lambda out: out["busy"], 6)
    await bench.cycle(mode_req=0)
    got = await bench.until(lambda out: out["locked"], 400)
    assert got["ndiv"] == 14


@cocotb.test()
async def lock_lost_fast_and_slow(dut):
    for factor in (1.06, 1 / 1.06):
        bench = Bench(dut)
        await bench.start()
        await bench.reset()
        await bench.restore_modes()
        await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
        await bench.change(8)
        await bench.run(40)
        assert bench.history[-1][0]["locked"] and not bench.history[-1][0]["lock_lost"]
        bench.speed(factor)
        got = await bench.until(lambda out: out["lock_lost"], 200)
        assert not got["locked"]

        # a new request re-arms the detector
        await bench.change(8, limit=600)
        assert not bench.history[-1][0]["lock_lost"]


@cocotb.test()
async def enable_and_reset_dropped(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
    await bench.change(3)

    # en low powers down and keeps the entries, so the next start skips the search
    got = await bench.until(lambda out: not out["bias_en"], 4, en=0)
    assert got["div_rst"] and not got["locked"] and got["c"] == 0
    await bench.run(5)
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
    assert await bench.change(3) <= 150

    # rst_n clears the entries too
    await bench.run(2, rst_n=0)
    await bench.run(3, rst_n=1)
    assert await bench.read(3 << 3) == 0


@cocotb.test()
async def cal_fail_on_frozen_tdc(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await bench.restore_modes(skip=(2,))
    bench.forced = controller.thermometer(8)
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000, en=1)
    word = await bench.read(2 << 3)
    assert word >> 15 & 1 and word >> 13 & 1, f"{word:016b}"
    assert (await bench.read(2 << 3 | 2), await bench.read(2 << 3 | 3)) == (239, 268)


@cocotb.test()
async def cal_fail_outside_fourfold(dut):
    # a TDC LSB five times the nominal one puts G/D a fifth of what the default gains suit
    bench = Bench(dut, lsb=5 * TDC_LSB)
    await bench.start()
    await bench.reset()
    await bench.restore_modes(skip=(6,))
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000, en=1)
    word = await bench.read(6 << 3)
    assert word >> 15 & 1 and word >> 13 & 1 and not word >> 14 & 1, f"{word:016b}"
    assert (await bench.read(6 << 3 | 2), await bench.read(6 << 3 | 3)) == (239, 268)


@cocotb.test()
async def calibration_keeps_a_large_fine_step(dut):
    # the rebuilt ring's cold fine step reads G/D near 0.8, where the earlier nominal Ki set cal_fail
    lsb = TDC_LSB / 1.35
    bench = Bench(dut, lsb=lsb)
    await bench.start()
    await bench.reset()
    await bench.restore_modes(skip=(5,))
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000, en=1)
    word = await bench.read(5 << 3)
    assert word >> 15 & 1 and not word >> 13 & 3, f"{word:016b}"
    fine = await bench.read(5 << 3 | 1)
    hdr, coarse = header_of(word), word & 15
    ratio = 13 * (bench.plant.period(hdr, coarse, fine + 1) - bench.plant.period(hdr, coarse, fine)) / lsb
    assert ratio > 0.72, ratio
    kp, ki = await bench.read(5 << 3 | 2), await bench.read(5 << 3 | 3)
    assert abs(kp / (controller.ALPHA * 1024 / ratio) - 1) < 0.1, (kp, ratio)
    assert abs(ki / (controller.ALPHA ** 2 / 8 * 65536 / ratio) - 1) < 0.1, (ki, ratio)


async def searched_word(bench, mode):
    """Word 0 of mode's entry after a cold start that searches that mode alone."""
    await bench.start()
    await bench.reset()
    await bench.restore_modes(skip=(mode,))
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000, en=1)
    return await bench.read(mode << 3)


@cocotb.test()
async def range_fail_beyond_the_bands(dut):
    # header 15's top code at 0.3 of nominal is below mode 8
    bench = Bench(dut, scale=0.3)
    word = await searched_word(bench, 8)
    assert word >> 15 & 1 and word >> 14 & 1, f"{word:016b}"
    assert header_of(word) == 15 and word & 15 < 3
    await bench.until(lambda out: out["busy"], 20, mode=8, mode_req=1)
    got = await bench.cycle(mode_req=0)
    got = await bench.cycle()
    assert got["range_fail"]


@cocotb.test()
async def band_search_keeps_the_roomier_header(dut):
    # header 2 at 1.6 times header 1 puts mode 4 two codes from the fast end of header 1 and past the slow end of
    # header 2, with the headers above 1.1 apart
    headers = {hdr: 768e6 * 1.1 ** (hdr - 2) for hdr in range(2, 16)} | {1: 480e6}
    bench = Bench(dut, headers=headers)
    word = await searched_word(bench, 4)
    assert word >> 15 & 1 and not word >> 14 & 1, f"{word:016b}"
    assert header_of(word) == 1 and word & 15 == 2, f"{word:016b}"
    await bench.change(4)
    got = await bench.run(200)
    assert got["locked"] and not got["range_fail"] and not got["lock_fail"]


@cocotb.test()
async def range_fail_below_the_lowest_header(dut):
    # a ring twice as fast leaves mode 0 beyond header 1's slowest band, and header 0 would stop the ring
    bench = Bench(dut, scale=2.0)
    word = await searched_word(bench, 0)
    assert word >> 15 & 1 and word >> 14 & 1, f"{word:016b}"
    assert header_of(word) == 1 and word & 15 > 12, f"{word:016b}"


@cocotb.test()
async def band_search_crosses_a_falling_seam(dut):
    # on the way down from header 9 to mode 4's header, header 7 runs faster than header 8, whose current it repeats
    bench = Bench(dut)
    headers = ring_headers()
    assert headers[7] > headers[8]
    word = await searched_word(bench, 4)
    assert word >> 15 & 1 and not word >> 13 & 3, f"{word:016b}"
    hdr, coarse = header_of(word), word & 15
    assert hdr < 7 and 3 <= coarse <= 12, f"{word:016b}"
    assert abs(coarse - nearest_codes(bench.plant, 4, hdr=hdr)["coarse"]) <= 1
    await bench.change(4)
    got = await bench.run(100)
    assert got["locked"] and not got["lock_fail"]


@cocotb.test()
async def drift_across_temperature(dut):
    # 5.5% of fixed-code spread from -40 to 125 C, swept in mode 8 from codes stored cold at 1 C in 4 us, far faster
    # than any package heats, which the integral path follows within about half an LSB
    bench = Bench(dut, spread=0.055, temperature=-40.0)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
    await bench.change(8)
    coarse = {bench.history[-1][0]["c"]}
    for step in range(661):
        bench.plant.temperature = -40.0 + step / 4
        got = await bench.run(50)
        coarse.add(got["c"])
        assert got["locked"] and not got["lock_lost"], f"lock lost at {bench.plant.temperature} C"
    assert len(coarse) > 1, "no coarse hop"
    assert bench.shortest >= 1 / 1.02, bench.shortest


@cocotb.test()
async def stored_cold_loaded_hot(dut):
    bench = Bench(dut, spread=0.055, temperature=-40.0)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
    await bench.change(8)
    for step in range(661):
        bench.plant.temperature = -40.0 + step / 4
        await bench.run(50)

    # every other mode still holds its -40 C codes
    for mode in (0, 4, 7):
        relock = await bench.change(mode)
        assert bench.history[-1][0]["locked"], f"mode {mode} did not lock"
        assert relock <= 150, f"mode {mode} relocked after {relock} cycles"
    assert bench.shortest >= 1 / 1.02, bench.shortest


@cocotb.test()
async def gain_tracking_rescales(dut):
    # gains calibrated with a TDC LSB 1.3 times the one the loop now runs at, so G/D has grown by 1.3
    bench = Bench(dut, lsb=TDC_LSB / 1.3)
    await bench.start()
    await bench.reset()
    await bench.restore_modes()
    await bench.until(lambda out: bench.model.state == controller.TRACK, 400, en=1)
    await bench.change(8)
    entry = mode_entry(bench.nominal, 8)
    assert int(dut.kp.value) == entry["kp"]

    period = bench.parameters["TRACK_PERIOD"] + 8
    await bench.run(bench.parameters["TRACK_RAMPS"] * period + 100)
    ratio = int(dut.ratio.value) / 4096
    assert abs(ratio * 1.3 - 1) < 0.1, ratio
    assert int(dut.kp.value) == (entry["kp"] * int(dut.ratio.value)) >> 12
    assert bench.history[-1][0]["locked"]

    # the ratio carries into the next mode's gains
    await bench.change(2)
    assert int(dut.ki.value) == (mode_entry(bench.nominal, 2)["ki"] * int(dut.ratio.value)) >> 12


@cocotb.test()
async def lock_step_at_shipped_parameters(dut):
    # the RTL's own waits and windows: the trim, mode 8's cold start and its lock, then a change to mode 0
    bench = Bench(dut)
    assert bench.parameters == controller.DEFAULTS, "this case runs only in the build with the shipped parameters"
    await bench.start()
    await bench.reset()
    await bench.restore_modes(skip=(8,))
    await bench.until(lambda out: bench.model.state == controller.TRACK, 60000, en=1)
    assert bench.history[-1][0]["trim"] == trim_code(bench) == 1
    word = await bench.read(8 << 3)
    assert word >> 15 & 1 and not word >> 13 & 3, f"{word:016b}"
    assert abs((word & 15) - nearest_codes(bench.plant, 8, hdr=header_of(word))["coarse"]) <= 1
    for mode in (8, 0):
        relock = await bench.change(mode)
        assert bench.history[-1][0]["locked"], f"mode {mode} did not lock"
        assert relock <= 150, f"mode {mode} relocked after {relock} cycles"
    assert bench.shortest >= 1 / 1.02, bench.shortest
