import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "tests" / "controller"
SETUP = json.loads((ROOT / "tests" / "cases" / "logic.json").read_text())
CASES = SETUP["cases"]

sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "model")]


def test_rtl_present():
    names = {path.name for path in RTL}
    assert "larvet_ctrl.sv" in names
    for path in RTL:
        assert path.read_text().lstrip().startswith("`timescale"), f"{path.name} has no timescale first"


def test_compiles_without_warning():
    BUILD.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "larvet_ctrl", "-o", str(BUILD / "lint.vvp"), *map(str, RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == ""


def test_reset_leaves_no_unknown_output():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "larvet_ctrl_reset_tb", "-o", str(image),
                                  *map(str, RTL), str(ROOT / "tb" / "larvet_ctrl_reset_tb.sv")],
                                 capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    assert len(figures) == 1, run.stdout
    assert int(figures[0]) == 0


@pytest.fixture(scope="module")
def runner():
    from cocotb_tools.runner import get_runner

    import larvet_ctrl_bench

    simulator = get_runner("icarus")
    simulator.build(sources=RTL, hdl_toplevel="larvet_ctrl", build_dir=BUILD / "cocotb", always=True,
                    timescale=("1ns", "1ps"), build_args=["-Wall"], parameters=larvet_ctrl_bench.SHORT)
    return simulator


@pytest.mark.parametrize("case", CASES)
def test_cocotb(runner, case):
    from cocotb_tools.runner import get_results

    results = BUILD / "cocotb" / f"{case}.xml"
    runner.test(hdl_toplevel="larvet_ctrl", test_module="larvet_ctrl_cases", testcase=case,
                test_dir=BUILD / "cocotb", results_xml=str(results), seed=1,
                extra_env={"PYTHONPATH": f"{ROOT / 'tb'}:{ROOT / 'model'}", "LARVET_SHIPPED": "0"})
    assert get_results(results) == (1, 0)


@pytest.fixture(scope="module")
def shipped_runner():
    from cocotb_tools.runner import get_runner

    simulator = get_runner("icarus")
    simulator.build(sources=RTL, hdl_toplevel="larvet_ctrl", build_dir=BUILD / "cocotb_shipped", always=True,
                    timescale=("1ns", "1ps"), build_args=["-Wall"])
    return simulator


@pytest.mark.parametrize("case", SETUP["shipped"])
def test_cocotb_shipped(shipped_runner, case):
    from cocotb_tools.runner import get_results

    results = BUILD / "cocotb_shipped" / f"{case}.xml"
    shipped_runner.test(hdl_toplevel="larvet_ctrl", test_module="larvet_ctrl_cases", testcase=case,
                        test_dir=BUILD / "cocotb_shipped", results_xml=str(results), seed=1,
                        extra_env={"PYTHONPATH": f"{ROOT / 'tb'}:{ROOT / 'model'}", "LARVET_SHIPPED": "1"})
    assert get_results(results) == (1, 0)


def test_cosim_smoke_moves_fine_up():
    import controller
    import numpy as np

    build = subprocess.run(["sh", str(ROOT / "bench" / "cosim" / "build.sh")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    table = ROOT / "build" / "rtl" / "smoke.txt"
    table.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "bench/cosim/smoke.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"^\s*Error", run.stdout + run.stderr, re.M), run.stdout[-2000:]
    data = np.loadtxt(table)
    time = data[:, 0]
    released, fine, hdr, lines, ndiv, locked, trim = (data[:, 2 * index + 1] for index in range(7))

    def at(values, moment):
        return round(float(values[np.searchsorted(time, moment)]))

    # the restored codes hold from reset to the release and after it
    release = time[np.argmax((time > 40e-9) & (released < 0.5))]
    assert 200e-9 < release < 600e-9
    for moment in (50e-9, release - 10e-9, release + 10e-9):
        assert (at(hdr, moment), at(lines, moment), at(ndiv, moment)) == (10, 12, 16), moment
    assert at(fine, release - 10e-9) == 64
    assert {at(trim, moment) for moment in (50e-9, release, 1.99e-6)} == {2}

    # after the release, fine follows the reference for a constant e = +3, one REF edge at a time
    model = controller.Controller(BIAS_CYCLES=2, HEADER_CYCLES=1, REALIGN_CYCLES=2, TRIM_TRIES=0, TRIM_CYCLES=0)
    model.reset()
    steps = [model.step(0, rst_n=1) for _ in range(3)]
    for word, value in ((1, 64), (2, 338), (3, 2048), (0, 1 << 15 | 10 << 4 | 12)):
        model.step(0, reg_addr=120 | word, reg_wdata=value, reg_we=1)
    code = controller.thermometer(11)
    steps = [model.step(code, en=1, mode=8, mode_req=1) for _ in range(60)]
    first = next(index for index, out in enumerate(steps) if out["div_rst"] == 0)
    expected = [controller.fine_code(out) for out in steps[first:]]
    measured = [at(fine, release + 10e-9 + 20e-9 * index) for index in range(len(expected))]
    assert measured == expected
    assert expected[-1] > expected[10] > 64
    assert at(locked, 1.99e-6) == 0


def test_synthesises_without_latch():
    result = subprocess.run(["yosys", "-p", "read_slang rtl/*.sv; synth -top larvet_ctrl; check -assert; stat"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert not re.search(r"\$_DLATCH|\$dlatch|\$sr\b", result.stdout)
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.M)
    assert cells and int(cells[-1]) > 0


def test_reference_rejects_garbled_input():
    import controller

    model = controller.Controller()
    with pytest.raises(ValueError):
        model.step(1 << 16)
    with pytest.raises(ValueError):
        model.step(0, edges=-1)
    with pytest.raises(ValueError):
        model.step(0, mode=16)
    with pytest.raises(ValueError):
        controller.Controller(LOCK_CYCLES=-1)
    with pytest.raises(ValueError):
        controller.Controller(NO_SUCH_WAIT=3)
    with pytest.raises(ValueError):
        controller.Controller(BAND_WINDOW=100)
    with pytest.raises(ValueError):
        controller.Controller(TRIM_TYPICAL=1600)
    with pytest.raises(ValueError):
        controller.Controller(TRIM_SLOW=1200)
    with pytest.raises(ValueError):
        controller.Controller(HDR_START=16)


def test_reference_error_and_codes():
    import controller

    assert [controller.error(controller.thermometer(taps)) for taps in (0, 8, 11, 16)] == [-8, 0, 3, 8]
    assert controller.error(0b0000_0000_0101_1111) == -2
    assert controller.coarse_lines(0) == 0 and controller.coarse_lines(15) == 0x7FFF
    assert bin(controller.coarse_lines(9) ^ controller.coarse_lines(10)).count("1") == 1
    entry = dict(controller.empty_entry(), hdr=13, coarse=11, fine=97, kp=0xABC, ki=0x123, cal_fail=1, valid=1)
    assert [controller.encode(entry, word) for word in range(8)] == [0xA0DB, 97, 0xABC, 0x123, 0, 0, 0, 0]


def test_reference_bias_wait_and_first_search():
    import controller

    model = controller.Controller(BIAS_CYCLES=40)
    model.reset()
    outputs = [model.step(0, en=1) for _ in range(60)]
    bias = next(index for index, out in enumerate(outputs) if out["bias_en"])
    release = next(index for index, out in enumerate(outputs) if not out["div_rst"])
    assert release - bias == 42
    assert (outputs[release]["hdr"], outputs[release]["c"], outputs[release]["ndiv"]) == (9, 0xFF, 16)
    assert all(out["trim"] == 1 for out in outputs)
    assert controller.fine_code(outputs[release]) == 64 and not outputs[release]["locked"]
    assert (outputs[release]["fb"], outputs[release]["fu"]) == (0, 0b1111)


def warm_model(code, fine=40, kp=256, ki=0, **parameters):
    """The reference with mode 0 restored and requested, stepped with CODE until its pull-in has loaded fine."""
    import controller

    model = controller.Controller(BIAS_CYCLES=2, HEADER_CYCLES=1, TRIM_TRIES=0, TRIM_CYCLES=0, **parameters)
    model.reset()
    for _ in range(3):
        model.step(0, en=0)
    entry = dict(controller.empty_entry(), hdr=4, coarse=8, fine=fine, kp=kp, ki=ki, valid=1)
    for word in (1, 2, 3, 0):
        model.step(0, en=0, reg_addr=120 | word, reg_wdata=controller.encode(entry, word), reg_we=1)
    for _ in range(40):
        out = model.step(code, edges=1, mode=0, mode_req=1)
        if model.state == controller.PULL and model.pull == controller.TRACKING:
            break
    else:
        raise AssertionError("no pull-in")
    return model


def test_reference_sigma_delta_mean():
    import controller

    code = controller.thermometer(9)
    model = warm_model(code)
    fines = [controller.fine_code(model.step(code, edges=1)) for _ in range(1030)][6:]
    assert set(fines) == {40, 41}
    assert sum(fines) / len(fines) == pytest.approx(40.25, abs=0.002)


def test_reference_integral_clamps_at_both_rails():
    import controller

    top, bottom = controller.thermometer(16), controller.thermometer(0)
    model = warm_model(controller.thermometer(9), ki=4095, kp=100)
    for _ in range(250):
        model.step(top, edges=1)
    assert model.integral == controller.INTEGRAL_MAX and model.fine == 127

    # one update off the rail shows that no wind-up was stored, two edges after the code
    model.step(bottom, edges=1)
    model.step(bottom, edges=1)
    assert model.integral == controller.INTEGRAL_MAX - 8 * 4095
    for _ in range(300):
        model.step(bottom, edges=1)
    assert model.integral == 0 and model.fine == 0


def test_reference_lock_timing():
    import controller

    inside, saturated = controller.thermometer(9), controller.thermometer(16)
    model = warm_model(inside, kp=0)
    steps = 0
    while not model.step(inside, edges=1)["locked"]:
        steps += 1
        assert steps < 70
    assert steps >= 60
    # seven saturated codes leave the lock, the eighth in a row drops it
    for _ in range(7):
        out = model.step(saturated, edges=1)
        assert out["locked"] and not out["lock_lost"]
    out = model.step(saturated, edges=1)
    assert not out["locked"] and out["lock_lost"]


def test_reference_lock_fail_after_pull_in_time():
    import controller

    far = controller.thermometer(5)
    model = warm_model(far, kp=0, PULL_IN_CYCLES=100)
    outs = [model.step(far, edges=1) for _ in range(110)]
    first = next(index for index, out in enumerate(outs) if out["lock_fail"])
    assert 90 <= first <= 100 and not any(out["locked"] for out in outs)


def test_reference_pull_in_takes_two_codes_or_more_as_a_frequency_error():
    import controller

    for first, second, slope in ((5, 6, 0), (6, 5, 0), (5, 5, 0), (5, 7, 2), (7, 5, -2), (-3, 1, 4)):
        model = controller.Controller()
        model.pull = controller.SLEWING
        assert model.pull_in(first) is None and model.pull == controller.ESTIMATE
        assert model.pull_in(second) is None and model.pull == controller.CORRECT
        assert model.slope == slope, (first, second)


def test_fine_code_splits_into_binary_and_thermometer_lines():
    import controller

    assert controller.fine_lines(0) == (0, 0)
    assert controller.fine_lines(15) == (0xF, 0)
    assert controller.fine_lines(16) == (0, 0b1)
    assert controller.fine_lines(100) == (4, 0b111111)
    assert controller.fine_lines(127) == (0xF, 0x7F)
    for code in range(128):
        fb, fu = controller.fine_lines(code)
        assert controller.fine_code({"fb": fb, "fu": fu}) == code
    for fb, fu in ((0, 0b110), (0, 0b1011), (16, 0), (0, 0xFF)):
        with pytest.raises(ValueError):
            controller.fine_code({"fb": fb, "fu": fu})


def trim_after(counts, **parameters):
    """The reference's trim code after its trim rule has read each of counts in turn, one count a window."""
    import controller

    model = controller.Controller(BIAS_CYCLES=2, HEADER_CYCLES=1, TRIM_CYCLES=5, **parameters)
    model.reset()
    windows = list(counts)
    for _ in range(4000):
        if model.state == controller.DECIDE and model.stage == controller.STAGE_TRIM:
            if not windows:
                raise AssertionError("the trim rule counted more windows than given")
            model.count, model.seen = windows.pop(0), 1
        model.step(0, en=1)
        if model.state == controller.SCAN:
            assert not windows, "the trim rule ended before every count was read"
            return model.trim
    raise AssertionError("the trim rule never ended")


def test_reference_trim_thresholds():
    for count, code in ((5000, 0), (1600, 0), (1599, 1), (1114, 1), (1113, 2), (832, 2), (831, 3), (1, 3)):
        assert trim_after([count]) == code, count


def test_reference_trim_retries_a_dead_ring_then_falls_back():
    assert trim_after([0, 0, 0]) == 1
    assert trim_after([0, 0, 1700]) == 0
    assert trim_after([0, 900]) == 2
    assert trim_after([0], TRIM_TRIES=1) == 1
    assert trim_after([], TRIM_TRIES=0) == 1
