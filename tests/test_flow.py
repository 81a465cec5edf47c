# ============================================================================
# test_flow.py   tests of the flow report readers
# ============================================================================

import importlib.util
import pathlib

import re

import pytest

from lasquen.flow import (FlowError, drc_markers, make_variables, read_report,
                          route_metrics, route_violations, slack_figures, worst_slacks)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
_spec = importlib.util.spec_from_file_location("pin_loads", ROOT / "flow" / "pin_loads.py")
pin_loads = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pin_loads)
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


def _sessions(setup_hot, setup_cold, hold_hot, hold_cold):
    return {"setup_slack_slow_hot_ns": setup_hot, "setup_slack_slow_cold_ns": setup_cold,
            "hold_slack_slow_hot_ns": hold_hot, "hold_slack_slow_cold_ns": hold_cold,
            "setup_slack_fast_ns": 20.0, "hold_slack_fast_ns": 0.3}


def test_slow_figures_are_the_worse_of_both_ss_views_in_either_order():
    groups = {"slow": ("slow_hot", "slow_cold"), "fast": ("fast",)}
    worst = worst_slacks(_sessions(16.5, 15.66, 0.379, 0.45), groups)
    assert worst == {"setup_slack_slow_ns": 15.66, "hold_slack_slow_ns": 0.379,
                     "setup_slack_fast_ns": 20.0, "hold_slack_fast_ns": 0.3}
    worst = worst_slacks(_sessions(15.66, 16.5, 0.45, 0.379), groups)
    assert worst["setup_slack_slow_ns"] == 15.66 and worst["hold_slack_slow_ns"] == 0.379


def test_a_negative_slack_is_the_worst():
    worst = worst_slacks(_sessions(-0.2, 3.0, 0.1, -0.05), {"slow": ("slow_hot", "slow_cold")})
    assert worst == {"setup_slack_slow_ns": -0.2, "hold_slack_slow_ns": -0.05}


def test_a_missing_session_is_refused():
    figures = _sessions(16.5, 15.66, 0.379, 0.45)
    del figures["hold_slack_slow_cold_ns"]
    with pytest.raises(FlowError, match="hold_slack_slow_cold_ns"):
        worst_slacks(figures, {"slow": ("slow_hot", "slow_cold")})
    with pytest.raises(FlowError, match="no timing session"):
        worst_slacks(figures, {"slow": ()})


# ----------------------------------------------------------------------------
# Output loads
# ----------------------------------------------------------------------------

def _small():
    return pin_loads.read_subcircuits([read("pins_small.spice")])


def test_gate_capacitance_of_known_devices():
    # 2 x 0.15 nfet: 0.3 um2 at 8.325 fF/um2 and 2 um of 0.49 fF/um overlap
    assert pin_loads.gate_capacitance("sky130_fd_pr__nfet_01v8", 2, 0.15) \
        == pytest.approx(2.4975e-15 + 0.9796e-15, rel=1e-3)
    # 4 x 0.5 pfet: 2 um2 at 8.163 fF/um2 and 4 um of 0.105 fF/um overlap
    assert pin_loads.gate_capacitance("sky130_fd_pr__pfet_01v8", 4, 0.5) \
        == pytest.approx(16.326e-15 + 0.420e-15, rel=1e-3)


def test_gates_found_through_the_hierarchy_with_comments_and_continuations():
    found = pin_loads.pin_gates(_small(), "top", ("en", "tx"))
    assert sorted((path, w, l) for path, _, w, l in found["en"]) == \
        [("top/xi/xp", 4.0, 0.5), ("top/xn", 2.0, 0.15)]
    assert [(path, w) for path, _, w, _ in found["tx"]] == [("top/xnt", 1.0)]


def test_a_pin_on_a_drain_or_on_nothing_is_refused():
    text = read("pins_small.spice").replace("xr  y vss", "xr  a vss")
    with pytest.raises(pin_loads.LoadError, match="not a MOSFET gate"):
        pin_loads.pin_gates(pin_loads.read_subcircuits([text]), "top", ("en",))
    text = read("pins_small.spice").replace("xnt out tx", "xnt out vdd")
    with pytest.raises(pin_loads.LoadError, match="no device on tx"):
        pin_loads.pin_gates(pin_loads.read_subcircuits([text]), "top", ("en", "tx"))


def test_garbled_netlists_are_refused():
    with pytest.raises(pin_loads.LoadError, match="no .ends"):
        pin_loads.read_subcircuits([read("pins_small.spice").replace(".ends top", "")])
    text = read("pins_small.spice").replace("w=2 l=0.15", "w=2u0 l=0.15")
    with pytest.raises(pin_loads.LoadError, match="plain number"):
        pin_loads.pin_gates(pin_loads.read_subcircuits([text]), "top", ("en",))
    text = read("pins_small.spice").replace("xi  vdd vss en out inner", "xi  vdd vss en inner")
    with pytest.raises(pin_loads.LoadError, match="gives 3 nodes"):
        pin_loads.pin_gates(pin_loads.read_subcircuits([text]), "top", ("en",))


def test_macro_pin_gates_are_in_the_expected_range():
    loads, gates = pin_loads.output_loads(pin_loads.macro_subcircuits())
    assert 30e-15 < gates["en"] < 45e-15
    assert gates["dr3"] == pytest.approx(8 * gates["dr0"], rel=0.01)
    assert gates["dr3"] == pytest.approx(2 * gates["dr2"], rel=0.01)
    assert gates["code0"] == pytest.approx(gates["code3"])


def test_the_sdc_carries_the_calculated_loads():
    loads, _ = pin_loads.output_loads(pin_loads.macro_subcircuits())
    assert pin_loads.sdc_differences(pin_loads.SDC.read_text(), loads) == []


def test_an_sdc_load_off_the_calculation_or_missing_is_found():
    loads, _ = pin_loads.output_loads(pin_loads.macro_subcircuits())
    text = pin_loads.SDC.read_text()
    moved = re.sub(r"set_load \S+ \[get_ports \{dr\[3\]\}\]", "set_load 0.005 [get_ports {dr[3]}]", text)
    assert moved != text
    assert any("dr[3] with 5.0 fF" in line for line in pin_loads.sdc_differences(moved, loads))
    dropped = re.sub(r"set_load \S+ \[get_ports \{en\}\]\n", "", text)
    assert pin_loads.sdc_differences(dropped, loads) == ["the SDC sets no load on en"]
    with pytest.raises(pin_loads.LoadError, match="not of the form"):
        pin_loads.sdc_loads("set_load 0.005 [all_outputs]\n")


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
