# ============================================================================
# test_flow.py   tests of the flow report readers
# ============================================================================

import pathlib

import pytest

from lasquen.flow import (FlowError, drc_markers, make_variables, read_report,
                          route_metrics, route_violations, slack_figures)

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
SLOW = ["setup_slack_slow_ns", "hold_slack_slow_ns"]
CLEAN_METRICS = ('{"detailedroute__route__drc_errors": 0, '
                 '"detailedroute__antenna__violating__nets": 0}')


def read(name):
    return read_report(CASE / name)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_two_markers_and_one_antenna_net():
    assert drc_markers(read("route_drc_two.rpt")) == 2
    assert route_metrics(read("route_metrics_two.json")) == (2, 1)
    assert route_violations(read("route_drc_two.rpt"), read("route_metrics_two.json")) == 3


def test_empty_report_is_clean_routing():
    assert route_violations("", CLEAN_METRICS) == 0


def test_garbled_report_is_refused():
    with pytest.raises(FlowError):
        drc_markers(read("route_drc_garbled.rpt"))


def test_missing_report_is_refused():
    with pytest.raises(FlowError, match="left no"):
        read("route_drc_absent.rpt")


def test_report_and_metrics_must_agree():
    with pytest.raises(FlowError, match="0 markers"):
        route_violations("", read("route_metrics_two.json"))


def test_metrics_without_drc_count_are_refused():
    with pytest.raises(FlowError, match="drc_errors"):
        route_metrics('{"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(FlowError, match="not JSON"):
        route_metrics("drc_errors 0")


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_slacks_read_from_timing_log():
    figures = slack_figures(read("timing_slow.log"), SLOW)
    assert figures == {"setup_slack_slow_ns": pytest.approx(15.9415),
                       "hold_slack_slow_ns": pytest.approx(0.5005)}


def test_missing_slack_is_refused():
    text = read("timing_slow.log").replace("hold_slack_slow_ns", "hold_slack")
    with pytest.raises(FlowError, match="hold_slack_slow_ns"):
        slack_figures(text, SLOW)


def test_garbled_or_infinite_slack_is_refused():
    text = read("timing_slow.log")
    with pytest.raises(FlowError, match="as"):
        slack_figures(text.replace("= 0.5005", "= 0.5O05"), SLOW)
    with pytest.raises(FlowError, match="no path"):
        slack_figures(text.replace("= 0.5005", "= 1e+21"), SLOW)


def test_repeated_slack_is_refused():
    text = read("timing_slow.log") + "hold_slack_slow_ns = 0.4\n"
    with pytest.raises(FlowError, match="twice"):
        slack_figures(text, SLOW)


# ----------------------------------------------------------------------------
# Make variables
# ----------------------------------------------------------------------------

def test_make_variables_known_values():
    values = make_variables(read("variables.log"), ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values["RESULTS_DIR"].endswith("results/sky130hd/lasquen_ctrl/base")
    assert values["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")


def test_make_variable_missing_is_refused():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        make_variables(read("variables.log"), ["RESULTS_DIR", "FAST_LIB_FILES"])
