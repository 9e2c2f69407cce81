"""Tests of the report reading in flow/run.py."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def lay_out_run(work, slack="flow_slack.rpt", drc="flow_drc_three.rpt", route="flow_route.log"):
    """Case files placed where the stock flow writes its reports and logs."""
    reports = work / "reports" / flow_run.RUN_FOLDER
    logs = work / "logs" / flow_run.RUN_FOLDER
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.log")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


# known answers
def test_slack_by_corner():
    slack = flow_run.read_slack(CASES / "flow_slack.rpt")
    assert slack == {
        ("slow", "setup"): 496.9501, ("slow", "hold"): 0.6438,
        ("fast", "setup"): 498.8680, ("fast", "hold"): 0.1922,
    }


def test_drc_entries_counted():
    assert flow_run.count_drc(CASES / "flow_drc_three.rpt") == 3


def test_clean_route_has_no_drc():
    assert flow_run.count_drc(CASES / "flow_drc_clean.rpt") == 0


def test_last_antenna_check_counts():
    assert flow_run.count_antenna(CASES / "flow_route.log") == 1


def test_figures_of_a_run(tmp_path):
    lay_out_run(tmp_path)
    assert flow_run.figures(tmp_path) == {"setup_slack_ns": 496.9501, "hold_slack_ns": 0.1922, "violations": 4}


def test_script_prints_three_figures(tmp_path):
    lay_out_run(tmp_path)
    result = run_script("--read", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 496.9501", "hold_slack_ns = 0.1922", "violations = 4"]


# worst corner, both ways round
@pytest.mark.parametrize("case, setup, hold", [
    ("flow_slack_slow_worse.rpt", 12.5, -0.04),
    ("flow_slack_fast_worse.rpt", 7.25, 0.03),
])
def test_worst_corner(case, setup, hold):
    worst = flow_run.worst_slack(flow_run.read_slack(CASES / case))
    assert worst == {"setup": setup, "hold": hold}


# missing and garbled reports
@pytest.mark.parametrize("reader, case", [
    (flow_run.read_slack, "flow_slack_garbled.rpt"),
    (flow_run.read_slack, "flow_slack_no_fast_hold.rpt"),
    (flow_run.read_slack, "flow_slack_untimed.rpt"),
    (flow_run.count_drc, "flow_drc_garbled.rpt"),
    (flow_run.count_antenna, "flow_route_no_antenna.log"),
])
def test_bad_report_fails(reader, case):
    with pytest.raises(ReportError):
        reader(CASES / case)


@pytest.mark.parametrize("reader", [flow_run.read_slack, flow_run.count_drc, flow_run.count_antenna])
def test_missing_report_fails(reader, tmp_path):
    with pytest.raises(ReportError):
        reader(tmp_path / "absent.rpt")


def test_script_fails_on_a_missing_report(tmp_path):
    lay_out_run(tmp_path)
    (tmp_path / "reports" / flow_run.RUN_FOLDER / "5_route_drc.rpt").unlink()
    result = run_script("--read", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_a_garbled_line(tmp_path):
    lay_out_run(tmp_path, slack="flow_slack_garbled.rpt")
    result = run_script("--read", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
