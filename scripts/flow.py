#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LIB = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

# Cells that the flow adds with no logic of their own.
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|diode)_\d+$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# NETLISTS

def cell_counts(path):
    """Instances of each kit cell in a flat gate-level Verilog netlist."""
    if not os.path.exists(path):
        raise FlowError(f"no netlist {path}")
    with open(path) as handle:
        text = handle.read()
    counts = {}
    for cell in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.M):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FlowError(f"{path} holds no kit cell")
    return counts


def netlist_changes(synthesised, routed):
    """Logic cells that the flow added or removed."""
    logic = {cell: count for cell, count in routed.items() if not PHYSICAL.match(cell)}
    cells = set(synthesised) | set(logic)
    return sum(abs(synthesised.get(cell, 0) - logic.get(cell, 0)) for cell in cells)


# REPORTS

def route_violations(path):
    if not os.path.exists(path):
        raise FlowError(f"no detailed-route metrics {path}")
    with open(path) as handle:
        metrics = json.load(handle)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    return int(metrics[key])


def path_slack(text):
    """Slack of one reported path. A latch that borrows time shows a slack of zero, so its
    margin is the borrow it could still take."""
    match = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)", text, re.M)
    if not match:
        raise FlowError("a reported path has no slack line")
    slack = float(match.group(1))
    most = re.search(rf"^max time borrow\s+({NUMBER})", text, re.M)
    actual = re.search(rf"^actual time borrow\s+({NUMBER})", text, re.M)
    if most and actual:
        slack = float(most.group(1)) - float(actual.group(1))
    return slack


def worst_slacks(report):
    """Worst setup and hold slack at each corner from the sections that timing.tcl prints."""
    sections = dict(re.findall(r"^== (\w+ \w+)\n(.*?)(?=^== )", report, re.M | re.S))
    slacks = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            text = sections.get(f"{check} {corner}")
            if text is None:
                raise FlowError(f"the timing report has no {check} section at {corner}")
            paths = re.split(r"^Startpoint:", text, flags=re.M)[1:]
            if not paths:
                raise FlowError(f"the timing report shows no {check} path at {corner}")
            slacks[f"{check}_slack_{corner}_ns"] = min(path_slack(path) for path in paths)
    return slacks


# FLOW

def run(command, log, environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} failed, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route pulse_skip with the stock flow")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/flow)")
    options = parser.parse_args(argv)
    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        out = os.path.abspath(options.out or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "flow"))
        os.makedirs(out, exist_ok=True)
        netlist = os.path.join(ROOT, "build", "pulse_skip.v")
        if not os.path.exists(netlist):
            raise FlowError(f"no synthesised netlist {netlist}: run make")
        library = os.path.join(os.environ["PDK_ROOT"], KIT_LIB)
        environment = dict(os.environ, PROJECT_ROOT=ROOT, WORK_HOME=out, NUM_CORES="2",
                           SLOW_LIB_FILES=os.path.join(library, SLOW_LIB),
                           FAST_LIB_FILES=os.path.join(library, FAST_LIB))

        run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk", "finish"],
            os.path.join(out, "flow.log"), environment)
        results = os.path.join(out, "results", "sky130hd", "pulse_skip", "base")
        logs = os.path.join(out, "logs", "sky130hd", "pulse_skip", "base")

        environment["RESULTS_DIR"] = results
        timing_log = os.path.join(out, "timing.log")
        run(["openroad", "-exit", "-no_init", os.path.join(ROOT, "flow", "timing.tcl")], timing_log, environment)
        with open(timing_log) as handle:
            slacks = worst_slacks(handle.read())

        changes = netlist_changes(cell_counts(netlist), cell_counts(os.path.join(results, "6_final.v")))
        if changes:
            raise FlowError(f"the routed netlist differs from the synthesised one by {changes} cells")
        figures = {
            "route_violations": route_violations(os.path.join(logs, "5_2_route.json")),
            "setup_slack_ns": min(slacks["setup_slack_slow_ns"], slacks["setup_slack_fast_ns"]),
            "hold_slack_ns": min(slacks["hold_slack_slow_ns"], slacks["hold_slack_fast_ns"]),
            "netlist_changes": changes,
            **slacks,
        }
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
