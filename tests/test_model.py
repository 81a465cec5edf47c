# ============================================================================
# test_model.py   tests of the model parameter fits
# ============================================================================

import math

import numpy as np
import pytest

from lasquen import model

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
CORE = {"g": 0.1e-3, "c": 600e-15, "gm": 10e-3, "tau": 40e-12, "imax": 1.5e-3}
AMPLITUDES = (0, 0.2, 0.4, 0.6, 0.8)


# ----------------------------------------------------------------------------
# Fundamental and describing function
# ----------------------------------------------------------------------------
def test_fundamental_of_a_sine_and_a_cosine():
    time = np.linspace(0, 5 / FREQUENCY, 2001)
    sine = model.fundamental(time, 0.3 * np.sin(OMEGA * time), FREQUENCY, 4)
    cosine = model.fundamental(time, 0.3 * np.cos(OMEGA * time), FREQUENCY, 4)
    assert sine == pytest.approx(-0.3j, abs=1e-4)
    assert cosine == pytest.approx(0.3, abs=1e-4)


def test_fundamental_ignores_offset_and_harmonic():
    time = np.linspace(0, 5 / FREQUENCY, 4001)
    signal = 1.0 + 0.2 * np.cos(OMEGA * time) + 0.1 * np.cos(3 * OMEGA * time)
    assert model.fundamental(time, signal, FREQUENCY, 4) == pytest.approx(0.2, abs=1e-4)


def test_fundamental_refuses_a_short_run():
    time = np.linspace(0, 2 / FREQUENCY, 101)
    with pytest.raises(model.ModelError):
        model.fundamental(time, np.sin(OMEGA * time), FREQUENCY, 4)
    with pytest.raises(model.ModelError):
        model.fundamental(time, np.sin(OMEGA * time)[:-1], FREQUENCY, 1)


def test_tanh_gain_limits():
    small, large = model.tanh_gain([1e-4, 1000.0])
    assert small == pytest.approx(1.0, abs=1e-6)
    assert large == pytest.approx(4 / (math.pi * 1000.0), rel=5e-3)


def test_tanh_gain_falls_with_drive():
    gains = model.tanh_gain([0.5, 1.0, 2.0])
    assert gains[0] > gains[1] > gains[2]
    with pytest.raises(model.ModelError):
        model.tanh_gain(-1.0)


# ----------------------------------------------------------------------------
# Transconductor fit
# ----------------------------------------------------------------------------
def test_core_admittance_small_signal():
    admittance = model.core_admittance(CORE, OMEGA, [0.0])[0]
    expected = CORE["g"] + 1j * OMEGA * CORE["c"] - CORE["gm"] / (1 + 1j * OMEGA * CORE["tau"])
    assert admittance == pytest.approx(expected, rel=1e-9)
    assert admittance.real < 0


def test_fit_core_recovers_known_parameters():
    admittances = model.core_admittance(CORE, OMEGA, AMPLITUDES)
    fit = model.fit_core(FREQUENCY, AMPLITUDES, admittances)
    for key in ("c", "gm", "tau", "imax"):
        assert fit[key] == pytest.approx(CORE[key], rel=0.02), key
    assert fit["g"] == pytest.approx(CORE["g"], abs=0.02e-3)


def test_fit_core_follows_a_doubled_imax():
    doubled = dict(CORE, imax=2 * CORE["imax"])
    fit = model.fit_core(FREQUENCY, AMPLITUDES, model.core_admittance(doubled, OMEGA, AMPLITUDES))
    assert fit["imax"] == pytest.approx(2 * CORE["imax"], rel=0.02)


def test_fit_core_refuses_a_block_without_gain():
    admittances = CORE["g"] + 1j * OMEGA * CORE["c"] + np.full(len(AMPLITUDES), 5e-3)
    with pytest.raises(model.ModelError):
        model.fit_core(FREQUENCY, AMPLITUDES, admittances)


def test_fit_core_refuses_a_reversed_transconductance():
    reversed_sign = dict(CORE, gm=-CORE["gm"], imax=-CORE["imax"])
    admittances = model.core_admittance(reversed_sign, OMEGA, AMPLITUDES)
    with pytest.raises(model.ModelError):
        model.fit_core(FREQUENCY, AMPLITUDES, admittances)


def test_fit_core_refuses_garbled_input():
    admittances = model.core_admittance(CORE, OMEGA, AMPLITUDES)
    with pytest.raises(model.ModelError):
        model.fit_core(FREQUENCY, AMPLITUDES[:2], admittances[:2])
    garbled = admittances.copy()
    garbled[2] = complex("nan")
    with pytest.raises(model.ModelError):
        model.fit_core(FREQUENCY, AMPLITUDES, garbled)


# ----------------------------------------------------------------------------
# Bank, centre tap and card
# ----------------------------------------------------------------------------
def test_fit_shunt_known_values():
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    admittance = 50e-6 + 2j * math.pi * frequency * 0.9e-12
    conductance, capacitance = model.fit_shunt(frequency, admittance)
    assert conductance == pytest.approx(50e-6)
    assert capacitance == pytest.approx(0.9e-12)


def test_fit_shunt_refuses_an_inductive_or_negative_branch():
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    with pytest.raises(model.ModelError):
        model.fit_shunt(frequency, 50e-6 - 2j * math.pi * frequency * 0.9e-12)
    with pytest.raises(model.ModelError):
        model.fit_shunt(frequency, -50e-6 + 2j * math.pi * frequency * 0.9e-12)


def test_thevenin_known_slope_and_sign():
    assert model.thevenin([-10e-6, 10e-6], [0.8, 0.82]) == pytest.approx(1000.0)
    with pytest.raises(model.ModelError):
        model.thevenin([-10e-6, 10e-6], [0.82, 0.8])
    with pytest.raises(model.ModelError):
        model.thevenin([0.0], [0.8])


def test_model_card_names_each_run():
    card = model.model_card("fit", {"gm_tx": 0.01, "r_ctap": 1000.0},
                            {"gm_tx": "run a", "r_ctap": "run b"})
    lines = card.splitlines()
    assert lines[0] == ".model fit lasquen_osc"
    assert lines[1].startswith("+ gm_tx ") and lines[1].endswith("$ run a")
    assert "1.000000e+03" in lines[2]
    with pytest.raises(model.ModelError):
        model.model_card("fit", {"gm_tx": float("inf")}, {"gm_tx": "run a"})
