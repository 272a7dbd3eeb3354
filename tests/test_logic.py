import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402


def test_failed_and_missing_cases_count_as_misses():
    expected = ["register_port", "warm_start_locks", "cold_start_one_mode", "drift_across_temperature"]
    results = logic.case_results(CASES / "logic_results.xml", expected)
    assert results == {"register_port": True, "warm_start_locks": False, "cold_start_one_mode": True,
                       "drift_across_temperature": False}


def test_results_order_does_not_matter():
    forward = logic.case_results(CASES / "logic_results.xml", ["register_port", "warm_start_locks", "cold_start_one_mode"])
    backward = logic.case_results(CASES / "logic_results.xml", ["cold_start_one_mode", "warm_start_locks", "register_port"])
    assert forward == backward
    assert [name for name, passed in backward.items() if not passed] == ["warm_start_locks"]


def test_garbled_missing_or_foreign_results_fail():
    with pytest.raises(logic.BenchError):
        logic.case_results(CASES / "logic_garbled.xml", ["register_port"])
    with pytest.raises(logic.BenchError):
        logic.case_results(CASES / "no_such_results.xml", ["register_port"])
    with pytest.raises(logic.BenchError):
        logic.case_results(CASES / "logic_results.xml", ["register_port"])


def test_reset_log():
    assert logic.unknown_outputs((CASES / "logic_reset.log").read_text()) == 3
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("outputs sampled 10 times\n")
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_setup_lists_every_case_once(tmp_path):
    setup = logic.read_setup(logic.SETUP)
    assert len(setup["cases"]) >= 10
    broken = tmp_path / "setup.json"
    broken.write_text(json.dumps({"parameters": {"BIAS_CYCLES": 20}, "cases": ["a", "a"]}))
    with pytest.raises(logic.BenchError):
        logic.read_setup(broken)
    broken.write_text("{")
    with pytest.raises(logic.BenchError):
        logic.read_setup(broken)
    for shipped in (["a"], ["b", "b"], "b"):
        broken.write_text(json.dumps({"parameters": {"BIAS_CYCLES": 20}, "cases": ["a"], "shipped": shipped}))
        with pytest.raises(logic.BenchError):
            logic.read_setup(broken)


def test_setup_runs_a_case_at_the_shipped_parameters():
    setup = logic.read_setup(logic.SETUP)
    assert setup["shipped"] and not set(setup["shipped"]) & set(setup["cases"])
