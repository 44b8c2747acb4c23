"""Tests of bench flow's readings of the OpenROAD flow's reports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from harness import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration_and_matches_the_report():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_clean_route_has_an_empty_report():
    log = case("flow_route.log").replace("= 3.", "= 0.")
    assert flow.route_violations(log, "") == 0


@pytest.mark.parametrize("log", ["flow_route_garbled.log", "flow_route_no_count.log"])
def test_unreadable_route_count_fails(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(log), case("flow_route_drc.rpt"))


def test_route_count_against_a_report_that_disagrees_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route.log"), "")


def test_slack_and_periods():
    report = case("flow_sta_fast.txt")
    assert flow.worst_slack(report, "max") == pytest.approx(994.96)
    assert flow.worst_slack(report, "min") == pytest.approx(28.41)
    periods = flow.clock_periods(report)
    assert periods["clk_div8"] == 1250.0
    assert periods["ctl_clk"] == 10000.0
    assert periods["cmp_clk_out"] == 10000.0
    flow.check_setup_clean(report)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_garbled.txt"), "min")


def test_missing_slack_section_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_sta_no_slack.txt"), "max")


def test_slack_with_no_constrained_path_fails():
    for kind in ("max", "min"):
        with pytest.raises(flow.FlowError):
            flow.worst_slack(case("flow_sta_no_paths.txt"), kind)


def test_missing_clock_section_fails():
    with pytest.raises(flow.FlowError):
        flow.clock_periods(case("flow_sta_no_paths.txt"))


def test_garbled_clock_line_fails():
    report = case("flow_sta_fast.txt").replace("1250.00        0.00", "1250.0O        0.00")
    with pytest.raises(flow.FlowError):
        flow.clock_periods(report)


@pytest.mark.parametrize("report", ["flow_sta_unconstrained.txt", "flow_sta_unclocked.txt"])
def test_check_setup_findings_fail(report):
    with pytest.raises(flow.FlowError):
        flow.check_setup_clean(case(report))


def test_derate_from_written_constraints():
    assert flow.derate_pct(case("flow_final.sdc")) == pytest.approx(5.0)
    assert flow.derate_pct(case("flow_final_split.sdc")) == pytest.approx(3.0)


def test_derate_on_one_side_only_counts_as_none():
    assert flow.derate_pct(case("flow_final_late_only.sdc")) == 0.0
    assert flow.derate_pct("create_clock -name clk_div8 -period 1250.0000 [get_ports {clk_div8}]\n") == 0.0


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(case("flow_final_garbled.sdc"))


def test_derate_on_data_paths_only_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -data -early 0.9500\n")
