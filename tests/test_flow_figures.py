from pathlib import Path

import pytest

import flow_figures
from flow_figures import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return str(CASES / name)


# ROUTING

def test_drc_markers_counted_against_the_last_iteration():
    assert flow_figures.drc_violations(case("drc_two.rpt"), case("route_two.log")) == 2
    assert flow_figures.drc_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_drc_report_must_match_the_log():
    with pytest.raises(FlowReportError):
        flow_figures.drc_violations(case("drc_clean.rpt"), case("route_two.log"))
    with pytest.raises(FlowReportError):
        flow_figures.drc_violations(case("drc_two.rpt"), case("route_clean.log"))


def test_drc_garbled_or_missing_fails():
    with pytest.raises(FlowReportError):
        flow_figures.drc_violations(case("drc_garbled.rpt"), case("route_two.log"))
    with pytest.raises(FlowReportError):
        flow_figures.drc_violations(case("no_such.rpt"), case("route_clean.log"))
    with pytest.raises(FlowReportError):
        flow_figures.drc_violations(case("drc_clean.rpt"), case("antenna_clean.rpt"))


def test_antenna_takes_the_last_check():
    assert flow_figures.antenna_violations(case("antenna_one.rpt"), case("route_one.log")) == 1
    assert flow_figures.antenna_violations(case("antenna_clean.rpt"), case("route_clean.log")) == 0


def test_antenna_report_must_match_the_log():
    with pytest.raises(FlowReportError):
        flow_figures.antenna_violations(case("antenna_clean.rpt"), case("route_one.log"))
    with pytest.raises(FlowReportError):
        flow_figures.antenna_violations(case("antenna_one.rpt"), case("route_clean.log"))


def test_antenna_without_a_check_fails():
    with pytest.raises(FlowReportError):
        flow_figures.antenna_violations(case("antenna_clean.rpt"), case("route_unchecked.log"))
    with pytest.raises(FlowReportError):
        flow_figures.antenna_violations(case("no_such.rpt"), case("route_clean.log"))


# DESIGN

def test_design_cells_exclude_fillers():
    found = flow_figures.design(case("final_report.log"))
    assert found["cells"] == 41735 - 33566
    assert found["area_um2"] == pytest.approx(127610)
    assert found["utilization_pct"] == pytest.approx(52)


def test_design_without_area_fails():
    for name in ("final_unfinished.log", "no_such.log"):
        with pytest.raises(FlowReportError):
            flow_figures.design(case(name))


# TIMING

def test_corner_slack_signs_and_checks():
    slow = flow_figures.corner_slack(case("slack_slow.rpt"))
    assert slow["setup"] == pytest.approx(0.412)
    assert slow["hold"] == pytest.approx(0.087)
    fast = flow_figures.corner_slack(case("slack_fast.rpt"))
    assert fast["setup"] == pytest.approx(-0.25)
    assert fast["setup_tns"] == pytest.approx(-1.73)
    assert fast["hold"] == pytest.approx(0.031)


def test_corner_slack_garbled_repeated_or_missing_fails():
    for name in ("slack_garbled.rpt", "slack_two_runs.rpt", "no_such.rpt", "drc_two.rpt"):
        with pytest.raises(FlowReportError):
            flow_figures.corner_slack(case(name))


# COMMAND

def test_main_prints_each_corner_under_its_own_name(capsys):
    status = flow_figures.main(["--drc", case("drc_two.rpt"), "--antenna", case("antenna_one.rpt"),
                                "--route-log", case("route_two.log"), "--final-log", case("final_report.log"),
                                "--corner", "slow", case("slack_slow.rpt"),
                                "--corner", "fast", case("slack_fast.rpt")])
    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 3" in lines
    assert "cells = 8169" in lines
    assert "setup_slack_slow_ns = 0.412" in lines
    assert "hold_slack_slow_ns = 0.087" in lines
    assert "setup_slack_fast_ns = -0.25" in lines
    assert "hold_slack_fast_ns = 0.031" in lines


def test_main_fails_on_a_missing_corner_report(capsys):
    status = flow_figures.main(["--drc", case("drc_clean.rpt"), "--antenna", case("antenna_clean.rpt"),
                                "--route-log", case("route_clean.log"), "--final-log", case("final_report.log"),
                                "--corner", "slow", case("slack_slow.rpt"),
                                "--corner", "fast", case("no_such.rpt")])
    assert status != 0
    assert "=" not in capsys.readouterr().out
