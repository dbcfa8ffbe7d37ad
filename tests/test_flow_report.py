from pathlib import Path

import pytest

from dilvex.errors import DilvexError, FlowReportError
from dilvex.flow_report import corner_slack, flow_variables, read_report, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return read_report(CASES / name)


def with_slacks(setup, hold, hold_first=False):
    text = case("slow.rpt").replace("worst slack max 7.8461\nworst slack min 0.8898\n", "")
    lines = [f"worst slack max {setup}\n", f"worst slack min {hold}\n"]
    return text + "".join(reversed(lines) if hold_first else lines)


def test_known_route_violations():
    assert route_violations(case("route_drc.rpt"), case("route.log")) == 2


def test_clean_route_has_an_empty_report():
    log = case("route.log").replace("= 2.", "= 0.")
    assert route_violations("", log) == 0


def test_known_corner_slack():
    assert worst_slacks(case("slow.rpt")) == {"setup": pytest.approx(7.8461), "hold": pytest.approx(0.8898)}
    assert corner_slack(case("slow.rpt")) == pytest.approx(0.8898)


@pytest.mark.parametrize("hold_first", [False, True])
def test_worst_of_unequal_slacks_in_both_orders(hold_first):
    assert corner_slack(with_slacks("0.2500", "1.7500", hold_first)) == pytest.approx(0.25)
    assert corner_slack(with_slacks("1.7500", "0.2500", hold_first)) == pytest.approx(0.25)
    assert corner_slack(with_slacks("-0.1200", "0.0400", hold_first)) == pytest.approx(-0.12)


def test_missing_report_fails():
    with pytest.raises(FlowReportError, match="no report"):
        read_report(CASES / "absent.rpt")
    assert issubclass(FlowReportError, DilvexError)


@pytest.mark.parametrize("text", [
    "",
    "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    with_slacks("7.8461", "0.8898").replace("worst slack min 0.8898\n", ""),
    with_slacks("7.8x61", "0.8898"),
    with_slacks("7.8461", "INF"),
    with_slacks("7.8461", "1e+30"),
    with_slacks("7.8461", "0.8898") + "worst slack min 0.5000\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(FlowReportError):
        corner_slack(text)


@pytest.mark.parametrize("old, new", [
    ("Found 0 unannotated", "Found 3 unannotated"),
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_parasitics_not_annotated_fails(old, new):
    with pytest.raises(FlowReportError):
        corner_slack(case("slow.rpt").replace(old, new))


def test_garbled_route_report_fails():
    with pytest.raises(FlowReportError, match="unread line"):
        route_violations(case("route_drc.rpt") + "Short at met1\n", case("route.log"))


def test_route_counts_that_disagree_fail():
    with pytest.raises(FlowReportError, match="last count is 4"):
        route_violations(case("route_drc.rpt"), case("route.log").replace("= 2.", "= 4."))


def test_route_log_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_flow_variables():
    text = "SLOW_LIB_FILES: /kit/ss.lib\nRESULTS_DIR: /work/results\nFAST_LIB_FILES: \n"
    assert flow_variables(text, ["SLOW_LIB_FILES", "RESULTS_DIR"]) == {"SLOW_LIB_FILES": "/kit/ss.lib",
                                                                      "RESULTS_DIR": "/work/results"}
    with pytest.raises(FlowReportError, match="FAST_LIB_FILES"):
        flow_variables(text, ["FAST_LIB_FILES"])


def test_garbled_route_count_fails():
    with pytest.raises(FlowReportError, match="not a number"):
        route_violations(case("route_drc.rpt"), case("route.log").replace("= 2.", "= two."))
