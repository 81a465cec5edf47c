# ============================================================================
# test_codestep.py   tests of the code step excursion and settling figures
# ============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from lasquen.codestep import STEPS, code_step, worst
from lasquen.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "code_step_post.py"
STEADY = {8: 2430e6, 6: 2485e6, 7: 2458e6}
DT = 4e-12


def tank(overshoot=None, tau=20e-9, amplitude=0.5, end=800e-9):
    """Differential tank voltage whose frequency steps through STEPS. After the
    edge of step k it moves to the new code's frequency plus overshoot[k] MHz,
    away from the old one, decaying with tau."""
    overshoot = overshoot or {}
    t = np.arange(0, end + DT, DT)
    f = np.full(t.shape, STEADY[STEPS[0][1]])
    for k, (edge, before, after) in enumerate(STEPS):
        later = t >= edge
        away = np.sign(STEADY[after] - STEADY[before])
        f[later] = STEADY[after] + away * overshoot.get(k, 0.0) * 1e6 * np.exp(-(t[later] - edge) / tau)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * DT)))
    return t, amplitude * np.sin(phase)


def test_clean_steps_give_no_excursion_and_settle_at_once():
    figures = code_step(*tank())
    assert [row[:2] for row in figures] == [(8, 6), (6, 8), (8, 7), (7, 8)]
    for _, _, excursion, settle in figures:
        assert excursion == pytest.approx(0.0, abs=0.2)
        assert settle < 1.0


def test_known_overshoot_and_settle():
    excursion, settle = code_step(*tank({0: 20.0}))[0][2:]
    # 20 MHz decaying with 20 ns passes 2 MHz at 20 ns x ln(10) = 46.1 ns
    assert excursion == pytest.approx(20.0, abs=1.0)
    assert settle == pytest.approx(46.1, abs=1.0)


def test_approach_from_inside_is_no_excursion():
    excursion, settle = code_step(*tank({1: -20.0}))[1][2:]
    assert excursion == pytest.approx(0.0, abs=0.2)
    assert settle == pytest.approx(46.1, abs=1.0)


def test_falling_step_overshoot_below_the_span():
    excursion = code_step(*tank({3: 30.0}))[3][2]
    assert excursion == pytest.approx(30.0, abs=1.5)


@pytest.mark.parametrize("first, last", [(12.0, 35.0), (35.0, 12.0)])
def test_worst_over_the_steps_in_either_order(first, last):
    excursion, settle = worst(code_step(*tank({0: first, 3: last})))
    assert excursion == pytest.approx(35.0, abs=1.5)
    assert settle == pytest.approx(20e-9 * np.log(35.0 / 2) * 1e9, abs=1.0)


def test_quiet_tank_before_the_first_step_fails():
    t, v = tank()
    v[t < 200e-9] = 0.0
    with pytest.raises(MeasurementError):
        code_step(t, v)


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        code_step(*tank(end=700e-9))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=env, capture_output=True, text=True)


def test_post_prints_the_worst(tmp_path):
    t, v = tank({2: 15.0})
    rows = np.column_stack([t, v / 2, t, -v / 2])
    np.savetxt(tmp_path / "code_step.txt", rows[::2])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_excursion_mhz"]) == pytest.approx(15.0, abs=1.0)
    assert float(figures["excursion_8_7_mhz"]) == pytest.approx(15.0, abs=1.0)


def test_post_fails_without_data(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "step_excursion_mhz" not in result.stdout


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "code_step.txt").write_text("0 0.1 0 -0.1\n1e-12 x 1e-12 -0.1\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
