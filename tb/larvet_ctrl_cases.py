import cocotb

import controller
from larvet_ctrl_bench import TDC_LSB, Bench, nearest_codes


def entry(bench, mode, **extra):
    values = dict(nearest_codes(bench.plant, mode), kp=338, ki=446, valid=1)
    values.update(extra)
    return values


@cocotb.test()
async def register_port(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()

    # single entry, every field
    await bench.restore(3, {"hdr": 5, "coarse": 11, "fine": 97, "kp": 0xABC, "ki": 0x123, "cal_fail": 1, "valid": 1})
    assert await bench.read(3 << 2 | 0) == 1 << 15 | 1 << 13 | 5 << 4 | 11
    assert await bench.read(3 << 2 | 1) == 97
    assert await bench.read(3 << 2 | 2) == 0xABC
    assert await bench.read(3 << 2 | 3) == 0x123
    assert await bench.read(2 << 2 | 0) == 0

    # every entry at once, and nothing outside the nine
    await bench.restore("all", {"hdr": 2, "coarse": 6, "fine": 40, "kp": 7, "ki": 9, "range_fail": 1})
    for mode in range(9):
        assert await bench.read(mode << 2 | 0) == 1 << 14 | 2 << 4 | 6
        assert await bench.read(mode << 2 | 3) == 9
    assert await bench.read(9 << 2 | 1) == 0

    # the entries survive en but not rst_n
    await bench.run(4, en=1)
    await bench.run(4, en=0)
    assert await bench.read(5 << 2 | 1) == 40
    await bench.reset()
    assert await bench.read(5 << 2 | 1) == 0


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
    await bench.write(5 << 2 | 0, 0)
    await bench.until(lambda out: out["bias_en"], 20, en=1)
    await bench.until(lambda out: bench.model.state == controller.TRACK, 20000)
    stored = [await bench.read(5 << 2 | word) for word in range(4)]
    assert stored[0] >> 15 == 1 and stored[0] >> 13 & 3 == 0, f"{stored[0]:016b}"
    searched = nearest_codes(bench.plant, 5, hdr=stored[0] >> 4 & 7)
    assert abs((stored[0] & 15) - searched["coarse"]) <= 1
    assert 3 <= stored[0] & 15 <= 12

    # gains from the ramps, against those of the plant's own G/D at the stored codes
    frequency = bench.plant.frequency(stored[0] >> 4 & 7, stored[0] & 15, stored[1])
    ratio = 13 * (bench.plant.period(stored[0] >> 4 & 7, stored[0] & 15, stored[1] + 1) - 1 / frequency) / TDC_LSB
    assert abs(stored[2] / (controller.ALPHA * 1024 / ratio) - 1) < 0.1, (stored, ratio)
    assert abs(stored[3] / (controller.ALPHA ** 2 / 8 * 65536 / ratio) - 1) < 0.1, (stored, ratio)

    # the stored mode is then requested and locks
    await bench.until(lambda out: out["busy"], 20, mode=5, mode_req=1)
    await bench.run(2, mode_req=0)
    got = await bench.until(lambda out: out["locked"], 600)
    assert got["ndiv"] == 13
