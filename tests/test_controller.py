import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "tests" / "controller"
CASES = [
    "ones_count_with_bubble",
    "pi_update_matches_model",
    "integral_clamp",
    "sigma_delta_mean",
    "positive_error_raises_fine",
    "lock_and_lock_lost_timing",
    "lock_fail_timeout",
]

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

    simulator = get_runner("icarus")
    simulator.build(sources=RTL, hdl_toplevel="larvet_ctrl", build_dir=BUILD / "cocotb", always=True,
                    timescale=("1ns", "1ps"), build_args=["-Wall"])
    return simulator


@pytest.mark.parametrize("case", CASES)
def test_cocotb(runner, case):
    from cocotb_tools.runner import get_results

    results = BUILD / "cocotb" / f"{case}.xml"
    runner.test(hdl_toplevel="larvet_ctrl", test_module="larvet_ctrl_cases", testcase=case,
                test_dir=BUILD / "cocotb", results_xml=str(results), seed=1)
    assert get_results(results) == (1, 0)


def test_cosim_smoke_moves_fine_up():
    import controller

    build = subprocess.run(["sh", str(ROOT / "bench" / "cosim" / "build.sh")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["ngspice", "-b", "bench/cosim/smoke.sp"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"^\s*Error", run.stdout + run.stderr, re.M), run.stdout[-2000:]
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", run.stdout, re.M)}

    # updates land at the REF edges 485 ns + 20 ns * k for the constant e = +3
    model = controller.Controller(338, 2048, 64)
    fine = [model.step(controller.thermometer(11)) for _ in range(76)]
    expected = {"hdr_out": 6, "c_out": 12, "ndiv_out": 16, "fine_held": 64,
                "fine_first": fine[0], "fine_1us": fine[25], "fine_2us": fine[75], "locked_2us": 0}
    for name, value in expected.items():
        assert measured.get(name) == pytest.approx(value, abs=0.01), f"{name}: {measured.get(name)} against {value}"
    assert measured["div_release"] == pytest.approx(445.2e-9, abs=0.5e-9)
    assert fine[75] > fine[25] > fine[0] > 64


def test_synthesises_without_latch():
    result = subprocess.run(["yosys", "-p", "read_slang rtl/*.sv; synth -top larvet_ctrl; check -assert; stat"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert not re.search(r"\$_DLATCH|\$dlatch|\$sr\b", result.stdout)
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.M)
    assert cells and int(cells[-1]) > 0
