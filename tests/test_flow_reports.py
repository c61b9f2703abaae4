import json
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))

import sequencer_flow as flow  # noqa: E402


def case(name):
    return flow.read_report(os.path.join(CASES, name))


def test_corner_report():
    # Each kind has two paths, the en bound first and the worse clk path second.
    assert flow.worst_slacks(case("flow_slow.rpt")) == (0.6132, 0.2376)
    assert flow.worst_slacks(case("flow_fast.rpt")) == (0.8396, 0.0692)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    slacks = {corner: flow.worst_slacks(case(f"flow_{corner}.rpt")) for corner in order}
    assert flow.worst_over_corners(slacks) == (0.6132, 0.0692)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_against_their_names(order):
    # fast has the worse setup and slow the worse hold
    pair = {"slow": (0.8396, 0.0692), "fast": (0.6132, 0.2376)}
    slacks = {corner: pair[corner] for corner in order}
    assert flow.worst_over_corners(slacks) == (0.6132, 0.0692)


def test_missing_report():
    with pytest.raises(flow.FlowError, match="missing report"):
        case("flow_absent.rpt")


def test_garbled_slack():
    with pytest.raises(flow.FlowError, match="unreadable slack"):
        flow.worst_slacks(case("flow_garbled.rpt"))


def test_report_without_hold_path():
    text = case("flow_slow.rpt")
    setup_only = text[: text.rindex("Startpoint:", 0, text.index("Path Type: min"))]
    with pytest.raises(flow.FlowError, match="no hold path"):
        flow.worst_slacks(setup_only)


def test_path_cut_before_slack():
    text = case("flow_slow.rpt")
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.worst_slacks(text[: text.rindex("data required time")])


def test_routing_and_drc_counts():
    assert flow.routing_violations(case("flow_route_drc.rpt")) == 4
    assert flow.routing_violations("") == 0
    assert flow.drc_count(case("flow_drc_count.rpt")) == 13


def test_garbled_route_report():
    with pytest.raises(flow.FlowError, match="line 1: unreadable route report line"):
        flow.routing_violations(case("flow_route_garbled.rpt"))
    details_only = "".join(case("flow_route_drc.rpt").splitlines(True)[1:3])
    with pytest.raises(flow.FlowError, match="lists no violation"):
        flow.routing_violations(details_only)
    for line in ("violation type:  Short", "violation type:Short", "violation type: "):
        with pytest.raises(flow.FlowError, match="unreadable route report line"):
            flow.routing_violations(line + "\n")


def test_route_report_against_router_count():
    metrics = case("flow_route_metrics.json")
    assert flow.checked_routing_violations("", metrics) == 0
    with pytest.raises(flow.FlowError, match="lists 4 violations, the router counted 0"):
        flow.checked_routing_violations(case("flow_route_drc.rpt"), metrics)
    four = json.dumps({"detailedroute__route__drc_errors": 4})
    assert flow.checked_routing_violations(case("flow_route_drc.rpt"), four) == 4
    with pytest.raises(flow.FlowError, match="lists 0 violations, the router counted 4"):
        flow.checked_routing_violations("", four)


def test_unreadable_router_count():
    with pytest.raises(flow.FlowError, match="unreadable route metrics"):
        flow.router_count(case("flow_route_metrics.json")[:-40])
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.router_count(json.dumps({"detailedroute__route__drc_errors__iter:0": 4}))
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.router_count(json.dumps({"detailedroute__route__drc_errors": "0"}))


def test_garbled_drc_count():
    with pytest.raises(flow.FlowError, match="unreadable DRC count"):
        flow.drc_count(case("flow_drc_count_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.drc_count("")
