"""Tests of tools/flow_report.py"""

import os
import shutil
import subprocess
import sys

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "flow_report.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROUTE = os.path.join(CASES, "flow_route.log")
HOLD_WORST = os.path.join(CASES, "flow_finish_hold_worst.rpt")
SETUP_WORST = os.path.join(CASES, "flow_finish_setup_worst.rpt")


def run_tool(route_log, final_report):
    command = [sys.executable, TOOL, "--route-log", str(route_log),
               "--final-report", str(final_report)]
    return subprocess.run(command, capture_output=True, text=True)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


def test_last_pass_and_last_antenna_check_add_up():
    # the first pass leaves 4 and 3 antenna nets, the second 2 and then 1 net
    result = run_tool(ROUTE, HOLD_WORST)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["violations"] == 3


def test_hold_worst_after_a_better_setup_path():
    # setup 4.1022 at fast, then 0.3401 at slow; hold 0.2685 at fast
    result = run_tool(ROUTE, HOLD_WORST)
    assert abs(figures_of(result.stdout)["slack_ns"] - 0.2685) < 1e-9
    assert "setup slack 0.340 ns (slow)" in result.stdout
    assert "hold slack 0.269 ns (fast)" in result.stdout


def test_setup_miss_before_a_better_setup_path():
    # setup -0.1520 at slow, then 4.1022 at fast; hold 0.7222 at slow, then 0.2685 at fast
    result = run_tool(ROUTE, SETUP_WORST)
    assert result.returncode == 0, result.stderr
    assert abs(figures_of(result.stdout)["slack_ns"] + 0.1520) < 1e-9
    assert "setup slack -0.152 ns (slow)" in result.stdout
    assert "hold slack 0.269 ns (fast)" in result.stdout


def test_violated_path_printed_as_zero_is_negative(tmp_path):
    text = open(SETUP_WORST).read()
    text = text.replace("-0.1520   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    report = tmp_path / "6_finish.rpt"
    report.write_text(text)
    slack = figures_of(run_tool(ROUTE, report).stdout)["slack_ns"]
    assert -1e-4 < slack < 0


def test_work_folder_layout(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "codebias_drive" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "codebias_drive" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(ROUTE, logs / "5_2_route.log")
    shutil.copy(SETUP_WORST, reports / "6_finish.rpt")
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"violations": 3, "slack_ns": -0.152}


def test_garbled_slack_fails():
    result = run_tool(ROUTE, os.path.join(CASES, "flow_finish_garbled.rpt"))
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


def test_route_log_cut_short_fails():
    result = run_tool(os.path.join(CASES, "flow_route_garbled.log"), HOLD_WORST)
    assert result.returncode != 0
    assert "violations =" not in result.stdout


def test_report_without_hold_section_fails(tmp_path):
    text = open(HOLD_WORST).read()
    report = tmp_path / "6_finish.rpt"
    report.write_text(text.replace("report_checks -path_delay min", "report_checks -path_delay"))
    result = run_tool(ROUTE, report)
    assert result.returncode != 0
    assert "no hold path" in result.stderr


def test_missing_report_fails(tmp_path):
    result = run_tool(ROUTE, tmp_path / "6_finish.rpt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
