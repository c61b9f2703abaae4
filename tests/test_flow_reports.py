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
    assert flow.worst_slacks(case("flow_slow.rpt")) == (0.6132, 0.2377)
    assert flow.worst_slacks(case("flow_fast.rpt")) == (0.8396, 0.0693)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    slacks = {corner: flow.worst_slacks(case(f"flow_{corner}.rpt")) for corner in order}
    assert flow.worst_over_corners(slacks) == (0.6132, 0.0693)


def test_missing_report():
    with pytest.raises(flow.FlowError, match="missing report"):
        case("flow_absent.rpt")


def test_garbled_slack():
    with pytest.raises(flow.FlowError, match="unreadable slack"):
        flow.worst_slacks(case("flow_garbled.rpt"))


def test_report_without_hold_path():
    text = case("flow_slow.rpt")
    setup_only = text[: text.rindex("Startpoint:")]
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


def test_garbled_drc_count():
    with pytest.raises(flow.FlowError, match="unreadable DRC count"):
        flow.drc_count(case("flow_drc_count_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.drc_count("")
