"""Tests of the switch leakage bench's netlist search and figure reading"""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import leakage_bench  # noqa: E402


def netlist(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def test_extracted_switch_found_across_continuation():
    assert leakage_bench.find_switch(netlist("leakage_extracted.spice")) == "x2"


def test_other_subcircuit_ignored():
    # The buffer's device from SW_INJ onto PD must not count
    assert leakage_bench.find_switch(netlist("leakage_extracted.spice")) != "x0"


def test_schematic_switch_found_with_drain_on_pd():
    assert leakage_bench.find_switch(netlist("leakage_schematic.spice")) == "xms1a"


def test_two_candidates_fail():
    with pytest.raises(leakage_bench.LeakageError, match="found 2"):
        leakage_bench.find_switch(netlist("leakage_two_switches.spice"))


def test_wrong_gate_or_model_fails():
    with pytest.raises(leakage_bench.LeakageError, match="found 0"):
        leakage_bench.find_switch(netlist("leakage_no_switch.spice"))


def test_missing_core_fails():
    with pytest.raises(leakage_bench.LeakageError, match="no subcircuit"):
        leakage_bench.find_switch(".subckt buffer A B\n.ends\n")


def test_figure_read_last_value():
    log = "ileak_pa = 5.0\nother = 1\nileak_pa = 2.1671\n"
    assert leakage_bench.read_figure(log, "ileak_pa") == pytest.approx(2.1671)


def test_missing_figure_fails():
    with pytest.raises(leakage_bench.LeakageError, match="printed no"):
        leakage_bench.read_figure("Error: no such vector ileak\n", "ileak_pa")


def test_garbled_figure_fails():
    with pytest.raises(leakage_bench.LeakageError, match="cannot read"):
        leakage_bench.read_figure("ileak_pa = nan(ind)x\n", "ileak_pa")


def test_not_a_number_fails():
    with pytest.raises(leakage_bench.LeakageError, match="not a number"):
        leakage_bench.read_figure("ileak_pa = nan\n", "ileak_pa")
