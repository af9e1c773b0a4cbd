"""Suklat flow script tests."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return run_flow.read_report(os.path.join(CASES, name))


def corner_slack(name):
    return run_flow.worst(*run_flow.worst_slacks(case(name)))


def test_setup_and_hold_slack_of_a_timing_report():
    assert run_flow.worst_slacks(case("flow_timing_setup_worse.log")) == (0.0737, 0.2911)


def test_corner_figure_is_the_worse_of_setup_and_hold():
    assert corner_slack("flow_timing_setup_worse.log") == 0.0737
    assert corner_slack("flow_timing_hold_worse.log") == 0.1233
    assert corner_slack("flow_timing_negative.log") == -0.1751
    assert run_flow.worst(0.2, -0.1) == run_flow.worst(-0.1, 0.2) == -0.1


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_cut.log"])
def test_timing_report_without_two_numbers_fails(name):
    with pytest.raises(FlowError):
        run_flow.worst_slacks(case(name))


def test_unbounded_slack_fails():
    with pytest.raises(FlowError):
        run_flow.worst(float("inf"), 0.1)


def test_drc_report_counts_each_violation():
    assert run_flow.drc_count(case("flow_drc_two.rpt")) == 2
    assert run_flow.drc_count(case("flow_drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        run_flow.drc_count(case("flow_drc_garbled.rpt"))


def test_antenna_count_is_the_net_count():
    assert run_flow.antenna_count(case("flow_checks.log")) == 3


def test_log_without_antenna_count_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_count(case("flow_checks_no_antennas.log"))


def test_missing_report_fails():
    with pytest.raises(FlowError):
        case("flow_timing_missing.log")


def test_cores_follow_the_cap(monkeypatch):
    monkeypatch.setenv("FLOW_MAX_CORES", "1")
    assert run_flow.core_count() == 1
    monkeypatch.setenv("FLOW_MAX_CORES", "all")
    with pytest.raises(FlowError):
        run_flow.core_count()
