# Flow report readers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow_reports  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow_reports"


# Detailed-route DRC report

def test_drc_clean_report_counts_zero():
    assert flow_reports.drc_violations(CASES / "drc_clean.rpt") == 0


def test_drc_entries_are_counted():
    assert flow_reports.drc_violations(CASES / "drc_three.rpt") == 3


def test_drc_garbled_report_fails():
    with pytest.raises(flow_reports.ReportError, match="unrecognised"):
        flow_reports.drc_violations(CASES / "drc_garbled.rpt")


def test_drc_missing_report_fails():
    with pytest.raises(flow_reports.ReportError, match="not found"):
        flow_reports.drc_violations(CASES / "no_such.rpt")


# Detailed-route log

def test_route_log_takes_the_final_iteration():
    assert flow_reports.route_log_violations(CASES / "route_clean.log") == (0, 0)


def test_route_log_takes_the_last_antenna_check():
    assert flow_reports.route_log_violations(CASES / "route_violations.log") == (3, 2)


def test_route_log_unfinished_fails():
    with pytest.raises(flow_reports.ReportError, match="did not complete"):
        flow_reports.route_log_violations(CASES / "route_unfinished.log")


def test_route_violations_add_drc_and_antenna():
    total = flow_reports.route_violations(CASES / "drc_three.rpt", CASES / "route_violations.log")
    assert total == 5


def test_route_violations_fail_when_report_and_log_disagree():
    with pytest.raises(flow_reports.ReportError, match="the log counts"):
        flow_reports.route_violations(CASES / "drc_clean.rpt", CASES / "route_violations.log")


# Timing report

def test_worst_slack_is_setup_when_setup_is_worse():
    assert flow_reports.worst_slack(CASES / "timing_setup_worse.rpt") == pytest.approx(0.15)


def test_worst_slack_is_hold_when_hold_is_worse():
    assert flow_reports.worst_slack(CASES / "timing_hold_worse.rpt") == pytest.approx(-0.0316)


def test_worst_slack_without_hold_fails():
    with pytest.raises(flow_reports.ReportError, match="worst slack min"):
        flow_reports.worst_slack(CASES / "timing_no_hold.rpt")


def test_worst_slack_untimed_fails():
    with pytest.raises(flow_reports.ReportError, match="no path is timed"):
        flow_reports.worst_slack(CASES / "timing_untimed.rpt")


def test_worst_slack_missing_report_fails():
    with pytest.raises(flow_reports.ReportError, match="not found"):
        flow_reports.worst_slack(CASES / "no_such.rpt")
