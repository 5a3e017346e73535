from pathlib import Path

import pytest

from anchron import flow
from anchron.flow import FlowError

CASES = Path(__file__).parent / "cases"


def slack(name):
    return flow.read_corner_slack((CASES / name).read_text())


def test_known_answer():
    corners = slack("flow_slack_known.rpt")
    assert corners == {
        "slow": {"setup": pytest.approx(1.631), "hold": pytest.approx(0.272)},
        "fast": {"setup": pytest.approx(1.791), "hold": pytest.approx(0.113)},
    }


@pytest.mark.parametrize("name", ["flow_slack_known.rpt", "flow_slack_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    # setup is worst at slow and hold at fast
    corners = slack(name)
    assert flow.worst_slack(corners, "setup") == pytest.approx(1.631)
    assert flow.worst_slack(corners, "hold") == pytest.approx(0.113)


def test_violated_slack_is_negative():
    text = (CASES / "flow_slack_known.rpt").read_text().replace(
        "0.382    0.130 (MET)", "0.200   -0.052 (VIOLATED)")
    assert flow.worst_slack(flow.read_corner_slack(text), "hold") == pytest.approx(-0.052)


@pytest.mark.parametrize("name", [
    "flow_slack_garbled.rpt",
    "flow_slack_missing_corner.rpt",
    "flow_slack_no_hold.rpt",
])
def test_unreadable_slack_report_fails(name):
    with pytest.raises(FlowError):
        slack(name)


def test_empty_slack_report_fails():
    with pytest.raises(FlowError):
        flow.read_corner_slack("")


@pytest.mark.parametrize("old, new", [
    ("1.631 (MET)", "1.631 (VIOLATED)"),
    ("4.159    2.528    1.631", "4.159    2.528    1.931"),
    ("corner fast", "corner typical"),
])
def test_inconsistent_slack_report_fails(old, new):
    text = (CASES / "flow_slack_known.rpt").read_text().replace(old, new)
    with pytest.raises(FlowError):
        flow.read_corner_slack(text)


def route(report, log):
    return flow.route_violations((CASES / report).read_text(), (CASES / log).read_text())


def test_route_known_answer():
    assert route("flow_route_two.drc", "flow_route_two.log") == 2


def test_clean_route():
    assert route("flow_route_clean.drc", "flow_route_clean.log") == 0


@pytest.mark.parametrize("report, log", [
    ("flow_route_two.drc", "flow_route_clean.log"),
    ("flow_route_clean.drc", "flow_route_two.log"),
    ("flow_route_garbled.drc", "flow_route_two.log"),
    ("flow_route_clean.drc", "flow_route_unfinished.log"),
])
def test_route_reports_that_disagree_or_cannot_be_read_fail(report, log):
    with pytest.raises(FlowError):
        route(report, log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "6_corner_slack.rpt")
