#!/usr/bin/env python3
"""Controller flow figures"""

import argparse
import math
import os
import re
import subprocess
import sys

DESIGN = "sky130hd/test_controller/base"
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = (
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
)
TIMING_NAMES = ("setup_paths", "hold_paths", "setup_slack", "hold_slack")
LARGEST_SLACK_NS = 1e4


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"no file at {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} in the route log")
    return int(counts[-1])


def route_violations(log_text):
    return last_count(log_text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "final violation count")


def antenna_violations(log_text):
    nets = last_count(log_text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna net count")
    pins = last_count(log_text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$",
                      "antenna pin count")
    if pins and not nets:
        raise FlowError(f"the route log gives {pins} antenna pins on no net")
    return nets


def drc_report_count(report_text):
    return len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))


def violations(log_text, report_text):
    routed = route_violations(log_text)
    listed = drc_report_count(report_text)
    if routed != listed:
        raise FlowError(f"the route log counts {routed} violations and the DRC report lists {listed}")
    return routed + antenna_violations(log_text)


def parse_timing(text):
    figures = {}
    for name in TIMING_NAMES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one {name} line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {values[0]!r}")
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite")
        figures[name] = value
    for kind in ("setup", "hold"):
        if figures[f"{kind}_paths"] < 1:
            raise FlowError(f"no {kind} path was timed")
        if abs(figures[f"{kind}_slack"]) > LARGEST_SLACK_NS:
            raise FlowError(f"{kind} slack of {figures[kind + '_slack']} ns means no constrained path")
    return figures


def worst(per_corner, name):
    if not per_corner:
        raise FlowError("no corner was timed")
    corner = min(per_corner, key=lambda key: per_corner[key][name])
    return corner, per_corner[corner][name]


def time_corner(corner, liberty, results, sdc, log_path):
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_RESULTS=results, FLOW_SDC=sdc)
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "flow_timing.tcl")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", script],
                         env=environment, capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"openroad failed at the {corner} corner, see {log_path}")
    return parse_timing(run.stdout)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow")
    parser.add_argument("--sdc", default="flow/test_controller.sdc")
    arguments = parser.parse_args(argv)

    results = os.path.join(arguments.work, "results", DESIGN)
    logs = os.path.join(arguments.work, "logs", DESIGN)
    reports = os.path.join(arguments.work, "reports", DESIGN)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    out = os.environ.get("SIGNOFF_DIR", arguments.work)

    try:
        # Count routing and antenna violations
        for name in ("6_final.odb", "6_final.spef"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError(f"no {name} in {results}")
        count = violations(read_text(os.path.join(logs, "5_2_route.log")),
                           read_text(os.path.join(reports, "5_route_drc.rpt")))
        print(f"flow: {count} routing and antenna violations")

        # Time each corner in its own session
        per_corner = {}
        for corner, liberty in CORNERS:
            liberty_path = os.path.join(kit, LIBERTY_DIR, liberty)
            if not os.path.isfile(liberty_path):
                raise FlowError(f"no Liberty at {liberty_path}")
            log_path = os.path.join(out, f"timing_{corner}.log")
            figures = time_corner(corner, liberty_path, results, arguments.sdc, log_path)
            per_corner[corner] = figures
            print(f"flow: {corner} corner, setup slack {figures['setup_slack']:.3f} ns over "
                  f"{figures['setup_paths']:.0f} paths, hold slack {figures['hold_slack']:.3f} ns")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the worst figures
    setup_corner, setup = worst(per_corner, "setup_slack")
    hold_corner, hold = worst(per_corner, "hold_slack")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
