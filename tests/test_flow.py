"""Tests of the report parsing of the flow bench"""

from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# Routing report and metrics
def test_route_violations_are_counted_from_the_report_and_metrics():
    print("two routing violations listed and counted")
    assert flow.route_violations(text("route_drc.rpt"), text("route.json")) == 2


def test_an_empty_routing_report_with_no_errors_counts_zero():
    print("clean routing")
    assert flow.route_violations("", text("route_clean.json")) == 0


def test_a_routing_report_that_disagrees_with_its_metrics_fails():
    print("two listed, none counted")
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(text("route_drc.rpt"), text("route_clean.json"))


def test_a_routing_report_without_violation_lines_fails():
    print("routing report in an unknown form")
    with pytest.raises(flow.FlowError, match="no violation"):
        flow.route_violations("Short on Metal2 at (84.24, 51.66)\n", text("route.json"))


def test_truncated_route_metrics_fail():
    print("truncated route metrics")
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_violations("", text("route_truncated.json"))


def test_route_metrics_without_the_count_fail():
    print("route metrics without the error count")
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations("", '{"detailedroute__route__drc_errors__iter:0": 359}')


def test_antenna_violations_take_the_last_count():
    print("antenna nets after the last repair")
    assert flow.antenna_violations(text("route.json")) == 1


# KLayout rule report
def test_rule_items_split_into_rules_and_density():
    print("three rule items and two density items")
    assert flow.rule_violations(text("rules.lyrdb")) == {"rules": 3, "density": 2}


def test_a_truncated_rule_report_fails():
    print("truncated rule report")
    with pytest.raises(flow.FlowError, match="not a report database"):
        flow.rule_violations(text("rules_truncated.lyrdb"))


def test_an_item_of_an_unknown_rule_fails():
    print("item of a rule the report does not list")
    with pytest.raises(flow.FlowError, match="unknown rule"):
        flow.rule_violations(text("rules_unknown.lyrdb"))


def test_a_report_without_items_fails():
    print("rule report without items")
    with pytest.raises(flow.FlowError, match="no categories or items"):
        flow.rule_violations("<report-database><categories/></report-database>")


# Slack per corner
def test_corner_slacks_are_read():
    print("slack of both corners")
    slacks = flow.corner_slacks(text("corners.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(0.1238)
    assert slacks[("fast", "hold")] == pytest.approx(0.0973)


def test_the_worse_corner_is_taken_in_both_orders():
    print("worse of slow and fast, each way round")
    first = flow.corner_slacks(text("corners.rpt"))
    second = flow.corner_slacks(text("corners_reversed.rpt"))
    assert flow.worst(first, "setup") == pytest.approx(0.1238)
    assert flow.worst(first, "hold") == pytest.approx(0.0973)
    assert flow.worst(second, "setup") == pytest.approx(-0.1238)
    assert flow.worst(second, "hold") == pytest.approx(0.0973)


def test_a_missing_corner_check_fails():
    print("hold at the fast corner missing")
    with pytest.raises(flow.FlowError, match="hold at fast"):
        flow.corner_slacks(text("corners_missing.rpt"))


def test_a_garbled_corner_report_fails():
    print("corner report with an error line")
    with pytest.raises(flow.FlowError, match="unreadable line"):
        flow.corner_slacks(text("corners_garbled.rpt"))


def test_an_unconstrained_corner_fails():
    print("no constrained setup path at the fast corner")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.corner_slacks(text("corners_unconstrained.rpt"))


def test_an_empty_corner_report_fails():
    print("empty corner report")
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.corner_slacks("")


# Derates and agreement
def test_final_constraints_with_both_derates_pass():
    print("early and late derates of 5%")
    flow.check_derates(text("final.sdc"))


def test_final_constraints_without_the_late_derate_fail():
    print("late derate of 1.0")
    with pytest.raises(flow.FlowError, match="late"):
        flow.check_derates(text("final_half_derated.sdc"))


def test_the_flow_worst_setup_slack_agrees_with_the_corners():
    print("final metrics against the corner report")
    flow.check_agreement(flow.corner_slacks(text("corners.rpt")), text("finish.json"))


def test_a_flow_worst_slack_from_one_corner_only_fails():
    print("final metrics that hold the fast corner's slack")
    with pytest.raises(flow.FlowError, match="not that of the corners"):
        flow.check_agreement(flow.corner_slacks(text("corners.rpt")), text("finish_fast_only.json"))


def test_a_missing_report_fails(tmp_path):
    print("report file missing")
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(tmp_path / "6_corners.rpt")
