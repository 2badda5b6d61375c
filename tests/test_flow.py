import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def report():
    with open(os.path.join(CASES, "flow_timing.txt")) as handle:
        return handle.read()


# SLACK

def test_worst_slacks_of_known_report():
    slacks = flow.worst_slacks(report())
    assert slacks["setup_slack_slow_ns"] == pytest.approx(27.92)
    assert slacks["setup_slack_fast_ns"] == pytest.approx(-1.25)
    assert slacks["hold_slack_slow_ns"] == pytest.approx(0.58)
    assert slacks["hold_slack_fast_ns"] == pytest.approx(0.18)


def test_borrowing_latch_keeps_its_remaining_borrow():
    text = report().split("== hold slow")[0]
    first = text.split("Startpoint:")[1]
    assert flow.path_slack(first) == pytest.approx(49.82 - 20.66)


def test_worst_is_taken_in_either_order():
    text = report()
    swapped = text.replace("0.58   slack", "X").replace("6.32   slack", "0.58   slack").replace("X", "6.32   slack")
    assert flow.worst_slacks(swapped)["hold_slack_slow_ns"] == pytest.approx(0.58)


def test_missing_section_fails():
    text = report().replace("== hold fast", "== other fast")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_path_without_slack_fails():
    text = report().replace("0.18   slack (MET)", "0.18")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


# NETLIST AND ROUTING

def test_netlist_changes_ignore_physical_cells():
    synthesised = {"sky130_fd_sc_hd__and2_0": 3, "sky130_fd_sc_hd__buf_2": 2}
    routed = {"sky130_fd_sc_hd__and2_0": 3, "sky130_fd_sc_hd__buf_2": 2,
              "sky130_fd_sc_hd__tapvpwrvgnd_1": 40, "sky130_fd_sc_hd__fill_2": 9}
    assert flow.netlist_changes(synthesised, routed) == 0


def test_netlist_changes_count_inserted_and_removed_cells():
    synthesised = {"sky130_fd_sc_hd__and2_0": 3, "sky130_fd_sc_hd__buf_2": 2}
    routed = {"sky130_fd_sc_hd__and2_0": 3, "sky130_fd_sc_hd__clkbuf_8": 7}
    assert flow.netlist_changes(synthesised, routed) == 9


def test_route_violations_read_and_missing(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(str(path)) == 3
    path.write_text(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(str(path))
    with pytest.raises(flow.FlowError):
        flow.route_violations(str(tmp_path / "absent.json"))


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("module pulse_skip();\nendmodule\n")
    with pytest.raises(flow.FlowError):
        flow.cell_counts(str(path))
