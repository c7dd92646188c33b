# ----------------------------------------------------------------------------
# test_flow_figures.py  known-answer tests of the flow figures
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SCRIPT = ROOT / "flow" / "flow_figures.py"

sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402


def place(work, route_json="route_two.json", drc_report="route_drc_two.rpt",
          slack_report="slack_slow_worse.rpt"):
    logs = work / "logs" / "ihp-sg13g2" / "urbal_seq" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "urbal_seq" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route_json:
        shutil.copy(CASES / route_json, logs / "5_2_route.json")
    if drc_report:
        shutil.copy(CASES / drc_report, reports / "5_route_drc.rpt")
    if slack_report:
        shutil.copy(CASES / slack_report, reports / "6_corner_slack.rpt")


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_run(tmp_path):
    place(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "drc_violations = 2",
        "antenna_violations = 3",
        "setup_slack_ns = 12.5000",
        "hold_slack_ns = 0.0400",
    ]


def test_slow_corner_worse():
    slacks = flow_figures.corner_slacks(CASES / "slack_slow_worse.rpt")
    assert flow_figures.worst_slack(slacks, "setup") == 12.5
    assert flow_figures.worst_slack(slacks, "hold") == 0.04


def test_fast_corner_worse():
    slacks = flow_figures.corner_slacks(CASES / "slack_fast_worse.rpt")
    assert flow_figures.worst_slack(slacks, "setup") == -1.75
    assert flow_figures.worst_slack(slacks, "hold") == 0.04


def test_negative_slack_is_printed(tmp_path):
    place(tmp_path, slack_report="slack_fast_worse.rpt")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "setup_slack_ns = -1.7500" in result.stdout.splitlines()


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", [
    "slack_no_fast_hold.rpt",
    "slack_garbled.rpt",
    "slack_unconstrained.rpt",
])
def test_bad_slack_report_fails(tmp_path, case):
    place(tmp_path, slack_report=case)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["route_json", "drc_report", "slack_report"])
def test_missing_report_fails(tmp_path, missing):
    place(tmp_path, **{missing: None})
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_missing_drc_metric_fails(tmp_path):
    place(tmp_path, route_json="route_no_drc.json")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "drc_errors" in result.stderr


def test_report_and_metric_must_agree(tmp_path):
    place(tmp_path)
    report = tmp_path / "reports" / "ihp-sg13g2" / "urbal_seq" / "base" / "5_route_drc.rpt"
    report.write_text("")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_metrics_fail(tmp_path):
    place(tmp_path)
    metrics = tmp_path / "logs" / "ihp-sg13g2" / "urbal_seq" / "base" / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0,')
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
