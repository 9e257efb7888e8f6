"""Tests of the controller flow figures"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow_figures  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


# Count violations

def test_clean_route_counts_zero():
    assert flow_figures.violations(case("flow_route_clean.log"), case("flow_drc_empty.rpt")) == 0


def test_last_iteration_and_antenna_nets_add_up():
    assert flow_figures.violations(case("flow_route_dirty.log"), case("flow_drc_two.rpt")) == 3


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow_figures.FlowError, match="DRC report lists"):
        flow_figures.violations(case("flow_route_dirty.log"), case("flow_drc_empty.rpt"))


def test_route_log_without_final_count_fails():
    with pytest.raises(flow_figures.FlowError, match="final violation count"):
        flow_figures.violations(case("flow_route_cut.log"), case("flow_drc_empty.rpt"))


def test_garbled_antenna_count_fails():
    with pytest.raises(flow_figures.FlowError, match="antenna net count"):
        flow_figures.violations(case("flow_route_garbled.log"), case("flow_drc_empty.rpt"))


# Read the timing of one corner

def test_timing_known_answer():
    figures = flow_figures.parse_timing(case("flow_timing_slow.txt"))
    assert figures["setup_slack"] == pytest.approx(17.4541)
    assert figures["hold_slack"] == pytest.approx(1.0162)
    assert figures["setup_paths"] == 44


def test_negative_slack_keeps_its_sign():
    assert flow_figures.parse_timing(case("flow_timing_fast.txt"))["hold_slack"] == pytest.approx(-0.0415)


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.txt", "flow_timing_garbled.txt",
                                  "flow_timing_no_hold.txt"])
def test_unusable_timing_fails(name):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_timing(case(name))


# Pick the worst corner

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_is_the_smallest_in_either_order(order):
    texts = {"slow": case("flow_timing_slow.txt"), "fast": case("flow_timing_fast.txt")}
    per_corner = {corner: flow_figures.parse_timing(texts[corner]) for corner in order}
    assert flow_figures.worst(per_corner, "setup_slack") == ("slow", pytest.approx(17.4541))
    assert flow_figures.worst(per_corner, "hold_slack") == ("fast", pytest.approx(-0.0415))


def test_no_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst({}, "setup_slack")


# Run the script on missing results

def test_missing_results_fail_without_figures(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path / "absent")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "violations =" not in run.stdout
    assert "slack_ns =" not in run.stdout


def test_missing_drc_report_fails(tmp_path):
    design = os.path.join("sky130hd", "test_controller", "base")
    for folder, name, text in (("results", "6_final.odb", "x"), ("results", "6_final.spef", "x"),
                               ("logs", "5_2_route.log", case("flow_route_clean.log"))):
        path = tmp_path / folder / design
        path.mkdir(parents=True, exist_ok=True)
        (path / name).write_text(text)
    run = subprocess.run([sys.executable, SCRIPT, "--work", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "5_route_drc.rpt" in run.stderr
    assert "violations =" not in run.stdout
