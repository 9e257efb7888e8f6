# Tests of the controller bench summary

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "summary.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import summary  # noqa: E402


def run(*logs):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, logs)], capture_output=True, text=True)


def test_failures_of_both_benches_add_up():
    print("summing 3 controller failures and 1 reset failure")
    lines = summary.summarise(CASES / "logic_controller.log", CASES / "logic_reset.log")
    assert lines[-1] == "failures = 4"
    assert "false_unlocks = 1" in lines
    assert "min_gap_ns = 50.0" in lines


def test_command_prints_the_total_last():
    print("running the summary as a command")
    result = run(CASES / "logic_controller.log", CASES / "logic_reset.log")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "failures = 4"


def test_logs_in_the_wrong_order_fail():
    print("giving the reset log where the controller log belongs")
    with pytest.raises(ValueError, match="false_unlocks"):
        summary.summarise(CASES / "logic_reset.log", CASES / "logic_controller.log")


@pytest.mark.parametrize("case", ["logic_no_count.log", "logic_garbled.log", "logic_twice.log", "absent.log"])
def test_bad_reset_log_fails(case):
    print(f"summing with {case}")
    result = run(CASES / "logic_controller.log", CASES / case)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
