"""Self-checking bench of larvet_ctrl around the sampled loop model, and its Icarus reset test."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
SETUP = ROOT / "tests" / "cases" / "logic.json"


class BenchError(Exception):
    pass


def read_setup(path):
    try:
        setup = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the bench setup {path}: {error}") from error
    cases, parameters, shipped = setup.get("cases"), setup.get("parameters"), setup.get("shipped", [])
    if not cases or not isinstance(cases, list) or len(set(cases)) != len(cases):
        raise BenchError(f"{path} lists no cases, or one twice")
    if not isinstance(shipped, list) or len(set(shipped)) != len(shipped) or set(shipped) & set(cases):
        raise BenchError(f"{path} lists a case at the shipped parameters twice, or also among the short cases")
    if not isinstance(parameters, dict) or not all(isinstance(value, int) for value in parameters.values()):
        raise BenchError(f"{path} has no integer parameters")
    return setup


def case_results(path, expected):
    """Name and pass of every expected case in a cocotb results file; a case that did not run is a failure."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read the results {path}: {error}") from error
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path} holds a case with no name")
        if name in found:
            raise BenchError(f"{path} holds case {name} twice")
        found[name] = case.find("failure") is None and case.find("error") is None and case.find("skipped") is None
    unknown = set(found) - set(expected)
    if unknown:
        raise BenchError(f"{path} holds cases that the setup does not list: {sorted(unknown)}")
    return {name: found.get(name, False) for name in expected}


def unknown_outputs(log):
    figures = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    if len(figures) != 1:
        raise BenchError(f"the reset test printed {len(figures)} unknown_outputs lines, not one")
    return int(figures[0])


def run_cases(parameters, cases, folder, seed=1, shipped=False):
    """Results of cases on a build with parameters; the shipped build keeps the RTL's own."""
    from cocotb_tools.runner import get_runner

    # the runner hands its own search path to the simulator's Python
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT / "model")]

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("rtl/ holds no SystemVerilog")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="larvet_ctrl", build_dir=folder, always=True, timescale=("1ns", "1ps"),
                 build_args=["-Wall"], parameters={} if shipped else parameters)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(hdl_toplevel="larvet_ctrl", test_module="larvet_ctrl_cases", testcase=cases, test_dir=folder,
                results_xml=str(results), seed=seed, extra_env={"LARVET_SHIPPED": "1" if shipped else "0"})
    return case_results(results, cases)


def run_reset(folder):
    image = folder / "reset_tb.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "larvet_ctrl_reset_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "larvet_ctrl_reset_tb", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"the reset test does not compile: {build.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    if run.returncode or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the reset test failed: {(run.stdout + run.stderr)[-2000:]}")
    return unknown_outputs(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setup = read_setup(SETUP)
    seed = setup.get("seed", 1)
    results = run_cases(setup["parameters"], setup["cases"], folder / "cocotb", seed)
    if setup.get("shipped"):
        results |= run_cases(setup["parameters"], setup["shipped"], folder / "cocotb_shipped", seed, shipped=True)
    misses = [name for name, passed in results.items() if not passed]
    unknown = run_reset(folder)

    for name in misses:
        print(f"miss: {name}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
