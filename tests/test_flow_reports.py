"""Tests of the flow report reader and the flow script"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from flow.flow_reports import FlowReportError, corner_slack, read_text, route_violations

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return read_text(CASES / name)


# Detailed routing
def test_route_clean():
    assert route_violations(case("flow_route_good.log"), case("flow_route_good_drc.rpt")) == 0


def test_route_with_violations():
    log = case("flow_route_violations.log")
    assert route_violations(log, case("flow_route_violations_drc.rpt")) == 31


def test_route_count_disagrees_with_report():
    with pytest.raises(FlowReportError, match="log gives 31 violations and the DRC report 30"):
        route_violations(case("flow_route_violations.log"), case("flow_route_short_drc.rpt"))
    with pytest.raises(FlowReportError, match="log gives 0 violations and the DRC report 31"):
        route_violations(case("flow_route_good.log"), case("flow_route_violations_drc.rpt"))


def test_route_truncated_log():
    with pytest.raises(FlowReportError, match="never completes detailed routing"):
        route_violations(case("flow_route_truncated.log"), case("flow_route_good_drc.rpt"))


def test_route_garbled_report():
    with pytest.raises(FlowReportError, match="not understood"):
        route_violations(case("flow_route_violations.log"), case("flow_route_garbled_drc.rpt"))


def test_route_truncated_report():
    text = case("flow_route_violations_drc.rpt")
    cut = text[:text.rindex("bbox")]
    with pytest.raises(FlowReportError, match="ends inside a marker"):
        route_violations(case("flow_route_violations.log"), cut)


def test_route_empty_log():
    with pytest.raises(FlowReportError):
        route_violations("", "")


# Corner slack
def test_slack_known_values():
    worst, slacks = corner_slack(case("flow_slack_good.rpt"))
    assert worst == {"setup": pytest.approx(0.8123), "hold": pytest.approx(0.0915)}
    assert slacks[("fast", "setup")] == pytest.approx(2.9070)
    assert slacks[("slow", "hold")] == pytest.approx(0.2410)


def test_slack_worst_in_both_orders():
    # slow has the worse setup and fast the worse hold in the first case, and the other way
    # round in the second, whose lines also come fast first
    worst, _ = corner_slack(case("flow_slack_good.rpt"))
    swapped, _ = corner_slack(case("flow_slack_swapped.rpt"))
    assert worst == {"setup": pytest.approx(0.8123), "hold": pytest.approx(0.0915)}
    assert swapped == {"setup": pytest.approx(0.8123), "hold": pytest.approx(0.0915)}
    text = case("flow_slack_swapped.rpt")
    assert text.index("fast") < text.index("slow")


def test_slack_negative_is_kept():
    worst, _ = corner_slack("slow setup -0.3760\nslow hold 0.3639\nfast setup 1.3800\nfast hold -0.0200\nend\n")
    assert worst == {"setup": pytest.approx(-0.376), "hold": pytest.approx(-0.02)}


def test_slack_truncated():
    with pytest.raises(FlowReportError, match="truncated"):
        corner_slack(case("flow_slack_truncated.rpt"))


def test_slack_missing_corner():
    with pytest.raises(FlowReportError, match="no slack for fast hold"):
        corner_slack("slow setup 1.0\nslow hold 0.2\nfast setup 2.0\nend\n")


def test_slack_garbled():
    with pytest.raises(FlowReportError, match="no number"):
        corner_slack(case("flow_slack_garbled.rpt"))
    with pytest.raises(FlowReportError, match="not understood"):
        corner_slack("slow setup 1.0 ns\nend\n")


def test_slack_untimed():
    with pytest.raises(FlowReportError, match="no path was timed"):
        corner_slack("slow setup 1.0\nslow hold 0.2\nfast setup 1e+30\nfast hold 0.1\nend\n")


def test_missing_report(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        read_text(tmp_path / "6_corner_slack.rpt")


# Flow script
def run_script(tmp_path, makefile):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    work = tmp_path / "work"
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_failed_step(tmp_path):
    result = run_script(tmp_path, "all:\n\t@echo Running floorplan.tcl, stage 2_1_floorplan\n\t@exit 2\n")
    assert result.returncode != 0
    assert "stopped with exit" in result.stderr
    assert "= " not in result.stdout


def test_script_missing_reports(tmp_path):
    result = run_script(tmp_path, "all:\n\t@true\n")
    assert result.returncode != 0
    assert "5_2_route.log: missing" in result.stderr
    assert "= " not in result.stdout


def test_script_without_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
