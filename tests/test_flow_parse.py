import importlib.util
from pathlib import Path

import pytest

CASES = Path("tests/cases/flow")

spec = importlib.util.spec_from_file_location("run_flow", Path("flow/run_flow.py"))
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def text(name):
    return (CASES / name).read_text()


def test_route_violations_are_the_last_iteration_s():
    assert run_flow.parse_route_violations(text("route_3.log")) == 3


def test_garbled_violation_count_fails():
    with pytest.raises(run_flow.FlowError, match="not an integer"):
        run_flow.parse_route_violations(text("route_garbled.log"))


def test_unfinished_route_fails():
    with pytest.raises(run_flow.FlowError, match="did not complete"):
        run_flow.parse_route_violations(text("route_unfinished.log"))


def test_route_log_without_counts_fails():
    with pytest.raises(run_flow.FlowError, match="no 'Number of violations'"):
        run_flow.parse_route_violations(text("sta_slow.log"))


def test_timing_log_gives_its_figures():
    figures = run_flow.parse_sta(text("sta_slow.log"), "slow")
    assert figures == {"setup_slack_ns": 8.8413, "hold_slack_ns": 0.3427, "cells": 2150, "core_area_um2": 66378.0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_picked_in_either_order(order):
    by_corner = {corner: run_flow.parse_sta(text(f"sta_{corner}.log"), corner) for corner in order}
    assert run_flow.worst(by_corner, "setup_slack_ns") == 8.8413
    assert run_flow.worst(by_corner, "hold_slack_ns") == -0.0214


def test_garbled_slack_fails():
    with pytest.raises(run_flow.FlowError, match="not a number"):
        run_flow.parse_sta(text("sta_garbled.log"), "slow")


def test_missing_hold_slack_fails():
    with pytest.raises(run_flow.FlowError, match="no hold_slack_ns"):
        run_flow.parse_sta(text("sta_no_hold.log"), "fast")


def test_infinite_slack_fails():
    with pytest.raises(run_flow.FlowError, match="no constrained path"):
        run_flow.parse_sta(text("sta_unconstrained.log"), "slow")


def test_empty_timing_log_fails():
    with pytest.raises(run_flow.FlowError, match="no setup_slack_ns"):
        run_flow.parse_sta("", "slow")


def test_no_corner_fails():
    with pytest.raises(run_flow.FlowError, match="no corner"):
        run_flow.worst({}, "setup_slack_ns")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError, match="is missing"):
        run_flow.read(tmp_path / "5_2_route.log", "detailed route log")


# parasitics of one made-up net, in the form the flow writes them
PARASITICS = """*SPEF "ieee 1481-1999"
*DESIGN "limos_logic"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET net1 0.0012
*CONN
*I input1:X O
*I place1:A I
*CAP
1 input1:X 0.0006
2 place1:A 0.0006
*RES
1 input1:X place1:A 1.5
*END
"""


def test_capacitance_scales_through_the_unit_line():
    scaled = run_flow.scale_spef(PARASITICS, 1.12)
    assert "*C_UNIT 1.12 PF" in scaled and "*C_UNIT 1 PF" not in scaled
    assert scaled.count("\n") == PARASITICS.count("\n")


def test_parasitics_without_nets_fail():
    with pytest.raises(run_flow.FlowError, match="no routed net"):
        run_flow.scale_spef("*C_UNIT 1 PF\n", 0.88)
