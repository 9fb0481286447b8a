import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_slacks_of_one_corner():
    assert flow.worst_slacks(case("flow_timing_slow.log")) == (3.9021, 0.3317)
    assert flow.worst_slacks(case("flow_timing_fast.log")) == (4.6550, 0.1480)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(case("flow_timing_negative.log")) == (-1.25, -0.03)


def test_unconstrained_or_missing_slack_fails():
    with pytest.raises(flow.FlowError, match="nothing is constrained"):
        flow.worst_slacks(case("flow_timing_unconstrained.log"))
    with pytest.raises(flow.FlowError, match="worst slack min"):
        flow.worst_slacks(case("flow_timing_no_hold.log"))
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")
    with pytest.raises(flow.FlowError, match="reads"):
        flow.worst_slacks("worst slack max 4.1ns\nworst slack min 0.2\n")


def test_two_reports_in_one_log_fail():
    with pytest.raises(flow.FlowError, match="two"):
        flow.worst_slacks(case("flow_timing_slow.log") + case("flow_timing_fast.log"))


# WORST OF TWO CORNERS
def test_worst_of_picks_each_figure_from_its_own_corner():
    slow = flow.worst_slacks(case("flow_timing_slow.log"))
    fast = flow.worst_slacks(case("flow_timing_fast.log"))
    assert flow.worst_of({"slow": slow, "fast": fast}) == (3.9021, "slow", 0.1480, "fast")
    assert flow.worst_of({"fast": fast, "slow": slow}) == (3.9021, "slow", 0.1480, "fast")


def test_worst_of_follows_swapped_values():
    slow = flow.worst_slacks(case("flow_timing_slow.log"))
    fast = flow.worst_slacks(case("flow_timing_fast.log"))
    assert flow.worst_of({"slow": fast, "fast": slow}) == (3.9021, "fast", 0.1480, "slow")
    assert flow.worst_of({"fast": slow, "slow": fast}) == (3.9021, "fast", 0.1480, "slow")


def test_worst_of_negative_slack():
    negative = flow.worst_slacks(case("flow_timing_negative.log"))
    fast = flow.worst_slacks(case("flow_timing_fast.log"))
    assert flow.worst_of({"slow": negative, "fast": fast}) == (-1.25, "slow", -0.03, "slow")
    assert flow.worst_of({"slow": fast, "fast": negative}) == (-1.25, "fast", -0.03, "fast")


def test_worst_of_one_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({"slow": (3.9, 0.3)})


# ROUTE VIOLATIONS
def test_clean_route():
    assert flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_three_violations():
    assert flow.route_violations(case("flow_drc_three.rpt"), case("flow_route_three.log")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError, match="ends at 0"):
        flow.route_violations(case("flow_drc_three.rpt"), case("flow_route_clean.log"))
    with pytest.raises(flow.FlowError, match="ends at 3"):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_three.log"))


def test_garbled_or_missing_route_reports_fail():
    with pytest.raises(flow.FlowError, match="boxes"):
        flow.route_violations(case("flow_drc_garbled.rpt"), case("flow_route_three.log"))
    with pytest.raises(flow.FlowError, match="without"):
        flow.route_violations("detail routing aborted\n", case("flow_route_clean.log"))
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("flow_drc_clean.rpt"), "")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(CASES / "flow_drc_missing.rpt")
