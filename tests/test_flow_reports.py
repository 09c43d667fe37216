# ============================================================================
# test_flow_reports.py      Slack and router figures from flow reports
# ============================================================================
from pathlib import Path

import pytest

from filca import flow_reports

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_slacks_of_a_met_log():
    slacks = flow_reports.sta_slacks(text("sta_met.log"))
    assert slacks == {"max": pytest.approx(392.6903), "min": pytest.approx(0.1137)}


def test_negative_slack_keeps_its_sign():
    slacks = flow_reports.sta_slacks(text("sta_violated.log"))
    assert slacks["min"] == pytest.approx(-0.042)
    assert slacks["max"] == pytest.approx(12.5)


def test_max_and_min_are_not_swapped():
    swapped = "worst slack min 392.6903\nworst slack max 0.1137\n"
    assert flow_reports.sta_slacks(swapped) == {"max": pytest.approx(0.1137), "min": pytest.approx(392.6903)}


@pytest.mark.parametrize("log", [
    "",
    "worst slack max 392.6903\n",
    "worst slack min 0.1137\n",
    "worst slack max 392.6903\nworst slack min INF\n",
    "worst slack max 392.6903\nworst slack min 1e+30\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "Error: link_design failed\nworst slack max 1.0\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(ValueError):
        flow_reports.sta_slacks(log)


def test_unconstrained_endpoints_fail():
    with pytest.raises(ValueError, match="unconstrained"):
        flow_reports.sta_slacks(text("sta_unconstrained.log"))


def test_route_violations_counted():
    assert flow_reports.route_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2
    assert flow_reports.route_violations("", text("route_clean.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError):
        flow_reports.route_violations("", text("route_two.log"))
    with pytest.raises(ValueError):
        flow_reports.route_violations(text("route_drc_two.rpt"), text("route_clean.log"))


@pytest.mark.parametrize("report, log", [(None, "Number of violations = 0."), ("", None), ("", "Complete detail routing.")])
def test_missing_route_files_fail(report, log):
    with pytest.raises(ValueError):
        flow_reports.route_violations(report, log)
