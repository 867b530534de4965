import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import read_reports  # noqa: E402


def work_folder(tmp_path, slack="corner_slack_slow_setup.rpt", route="route_clean.log", drc=None,
                finish="finish_clean.rpt", check_setup=""):
    reports = tmp_path / "reports" / read_reports.STAGE
    logs = tmp_path / "logs" / read_reports.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if slack:
        shutil.copy(CASES / slack, reports / "6_corner_slack.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    if finish:
        shutil.copy(CASES / finish, reports / "6_finish.rpt")
    (reports / "6_check_setup.rpt").write_text(check_setup)
    return tmp_path


def figures(folder):
    values = {}
    for line in read_reports.figures(folder):
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# WORST OVER CORNERS

def test_setup_at_slow_hold_at_fast(tmp_path):
    values = figures(work_folder(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(7.22)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["setup_slack_fast_ns"] == pytest.approx(8.77)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.35)


def test_setup_at_fast_hold_at_slow(tmp_path):
    values = figures(work_folder(tmp_path, slack="corner_slack_fast_setup.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(6.41)
    assert values["hold_slack_ns"] == pytest.approx(0.27)
    assert values["setup_slack_slow_ns"] == pytest.approx(9.03)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.52)


def test_violated_hold_is_negative(tmp_path):
    values = figures(work_folder(tmp_path, slack="corner_slack_violated.rpt"))
    assert values["hold_slack_ns"] == pytest.approx(-0.04)


# VIOLATIONS

def test_drc_antenna_and_fanout_add_up(tmp_path):
    folder = work_folder(tmp_path, route="route_two.log", drc="route_drc_two.rpt",
                         finish="finish_fanout.rpt")
    assert figures(folder)["violations"] == 2 + 1 + 3 + 5


def test_drc_report_and_log_must_agree(tmp_path):
    folder = work_folder(tmp_path, route="route_clean.log", drc="route_drc_two.rpt")
    with pytest.raises(read_reports.ReportError, match="route log counts 0"):
        read_reports.figures(folder)


# MISSING OR GARBLED

def test_missing_corner_group_fails(tmp_path):
    folder = work_folder(tmp_path, slack="corner_slack_no_fast_hold.rpt")
    with pytest.raises(read_reports.ReportError, match="no hold slack at the fast corner"):
        read_reports.figures(folder)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(read_reports.ReportError, match="cannot read"):
        read_reports.figures(work_folder(tmp_path, slack=None))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(read_reports.ReportError, match="cannot read"):
        read_reports.figures(work_folder(tmp_path, route=None))


def test_missing_electrical_count_fails(tmp_path):
    with pytest.raises(read_reports.ReportError, match="no max cap violation count"):
        read_reports.figures(work_folder(tmp_path, finish="finish_no_cap.rpt"))


def test_garbled_slack_report_fails(tmp_path):
    folder = work_folder(tmp_path)
    report = folder / "reports" / read_reports.STAGE / "6_corner_slack.rpt"
    report.write_text(report.read_text().replace("(MET)", "(M#T)"))
    with pytest.raises(read_reports.ReportError, match="no setup slack"):
        read_reports.figures(folder)


def test_unconstrained_paths_fail(tmp_path):
    folder = work_folder(tmp_path, check_setup="Warning: There is 1 input port missing set_input_delay.\n")
    with pytest.raises(read_reports.ReportError, match="check_setup"):
        read_reports.figures(folder)


def test_command_exits_non_zero_on_failure(tmp_path):
    folder = work_folder(tmp_path, slack=None)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "read_reports.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
