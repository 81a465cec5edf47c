# ============================================================================
# test_measure.py   tests of the oscillator measurements and the CLI
# ============================================================================

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lasquen import cli
from lasquen.measure import (
    MeasurementError,
    drift,
    envelope,
    frequency,
    out_swing_pct,
    ripple_pct,
    rising_edge,
    start_up,
    swing_pp,
    window_pp,
    t90,
)

F0 = 2.45e9
STEP = 2e-12
ROOT = Path(__file__).resolve().parents[1]


def assert_fails(code, capsys, message):
    """A command that failed with message on stderr and printed no figure."""
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert message in output.err


def timebase(stop, step=STEP):
    return np.arange(0, stop, step)


def growing(tau, start, final, t_enable, stop=200e-9, step=STEP):
    """Sine whose amplitude relaxes from start to final after t_enable."""
    t = timebase(stop, step)
    amplitude = np.where(
        t < t_enable, start,
        final - (final - start) * np.exp(-(t - t_enable) / tau))
    return t, amplitude * np.sin(2 * np.pi * F0 * t)


def two_rate(stop, enable=10e-9, final=0.4, fast_share=0.8,
             fast_tau=3e-9, slow_tau=120e-9, start=1e-3):
    """Sine whose amplitude grows fast to fast_share of final, then creeps."""
    t = timebase(stop)
    after = np.clip(t - enable, 0, None)
    fast = fast_share - (fast_share - start / final) * np.exp(-after / fast_tau)
    slow = (1 - fast_share) * (1 - np.exp(-after / slow_tau))
    return t, final * (fast + slow) * np.sin(2 * np.pi * F0 * t)


def drifting(drift, stop=160e-9, enable=10e-9, window=40e-9):
    """Fast start-up on a line that changes by drift across the last window."""
    t, v = growing(3e-9, 1e-3, 0.4, enable, stop)
    return t, v * (1 + drift * (t - (stop - window / 2)) / window)


def shaped(t, knots_ns, amplitudes):
    amplitude = np.interp(t, np.array(knots_ns) * 1e-9, amplitudes)
    return amplitude * np.sin(2 * np.pi * F0 * t)


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

def test_envelope_is_peak_to_peak_per_cycle():
    t = timebase(20e-9)
    times, amplitude = envelope(t, 0.3 * np.sin(2 * np.pi * F0 * t))
    assert amplitude == pytest.approx(0.6, rel=1e-3)
    assert np.diff(times) == pytest.approx(1 / F0, rel=1e-4)
    assert times.size == math.floor(20e-9 * F0) - 1


def test_envelope_cycles_start_on_rising_crossings():
    t = timebase(5e-9)
    times = envelope(t, np.sin(2 * np.pi * F0 * t + 1.0), centre=0.0)[0]
    first_rising = (1 - 1 / (2 * np.pi)) / F0
    assert times[0] == pytest.approx(first_rising + 0.5 / F0, rel=1e-4)


def test_envelope_about_given_centre():
    t = timebase(20e-9)
    v = 0.9 + 0.25 * np.sin(2 * np.pi * F0 * t)
    assert envelope(t, v, centre=0.9)[1] == pytest.approx(0.5, rel=1e-3)
    assert envelope(t, v, centre=2.0)[1].size == 0


# ----------------------------------------------------------------------------
# Start-up time
# ----------------------------------------------------------------------------

def test_t90_exponential_settling():
    tau, start, final, enable = 4e-9, 1e-3, 0.4, 10e-9
    t, v = growing(tau, start, final, enable)
    expected = tau * math.log((final - start) / (0.1 * final)) * 1e9
    assert t90(t, v, enable) == pytest.approx(expected, abs=0.02)


def test_t90_counts_from_enable():
    tau, final = 3e-9, 0.3
    early = growing(tau, 1e-4, final, 10e-9)
    late = growing(tau, 1e-4, final, 30e-9)
    assert t90(*late, 30e-9) == pytest.approx(t90(*early, 10e-9), abs=0.02)


def test_t90_takes_last_rise():
    t = timebase(150e-9)
    v = shaped(t, [0, 10, 20, 40, 45, 50, 60, 150],
               [1e-3, 1e-3, 0.4, 0.4, 0.2, 0.2, 0.4, 0.4])
    # 0.9 of final is met at 0.8 of the 50 to 60 ns ramp
    assert t90(t, v, 10e-9) == pytest.approx(48.0, abs=0.05)


def test_t90_needs_oscillation():
    t = timebase(100e-9)
    with pytest.raises(MeasurementError, match="no oscillation"):
        t90(t, np.full(t.size, 1e-3), 10e-9)


def test_t90_rejects_decay():
    t = timebase(100e-9)
    v = 0.4 * np.exp(-t / 10e-9) * np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="decays"):
        t90(t, v, 0.0)


def test_t90_rejects_unsettled_run():
    t, v = growing(40e-9, 1e-3, 0.4, 10e-9, stop=100e-9)
    with pytest.raises(MeasurementError, match="inside the last"):
        t90(t, v, 10e-9)


def test_t90_rejects_short_run():
    t, v = growing(2e-9, 1e-3, 0.4, 10e-9, stop=45e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        t90(t, v, 10e-9)


def test_t90_rejects_running_oscillator():
    t, v = growing(2e-9, 0.4, 0.4, 10e-9, stop=100e-9)
    with pytest.raises(MeasurementError, match="no start-up"):
        t90(t, v, 10e-9)


def test_t90_rejects_slow_creep():
    # 80% fast and 20% on 120 ns: t90 read 26 ns here against a true 83 ns
    t, v = two_rate(160e-9)
    with pytest.raises(MeasurementError, match="drifts by \\+2"):
        t90(t, v, 10e-9)


def test_t90_of_slow_creep_once_settled():
    t, v = two_rate(700e-9)

    # final is the mean over 650 to 690 ns after enable, where only the creep moves
    slow_tau, first, last = 120.0, 650.0, 690.0
    mean_decay = slow_tau / (last - first) * (math.exp(-first / slow_tau)
                                              - math.exp(-last / slow_tau))
    final = 1 - 0.2 * mean_decay
    expected = -slow_tau * math.log(1 - (0.9 * final - 0.8) / 0.2)
    assert expected == pytest.approx(82.4, abs=0.1)

    result = start_up(t, v, 10e-9)
    assert result.t90_ns == pytest.approx(expected, abs=0.15)
    assert result.final == pytest.approx(0.8 * final, rel=1e-3)
    assert result.threshold == pytest.approx(0.9 * result.final)
    assert result.crossing == pytest.approx(10e-9 + result.t90_ns * 1e-9)


@pytest.mark.parametrize("drift", [0.0095, -0.0095])
def test_t90_accepts_drift_under_limit(drift):
    t, v = drifting(drift)
    result = start_up(t, v, 10e-9)
    assert result.drift_pct == pytest.approx(drift * 100, abs=0.01)
    assert result.t90_ns == pytest.approx(7.0, abs=1.0)


@pytest.mark.parametrize("drift", [0.0105, -0.0105])
def test_t90_rejects_drift_over_limit(drift):
    t, v = drifting(drift)
    message = re.escape(f"drifts by {drift * 100:+.2f}%")
    with pytest.raises(MeasurementError, match=message):
        t90(t, v, 10e-9)


# ----------------------------------------------------------------------------
# Steady state
# ----------------------------------------------------------------------------

def test_swing_uses_last_window():
    t = timebase(120e-9)
    v = shaped(t, [0, 60, 62, 120], [0.2, 0.2, 0.35, 0.35])
    assert swing_pp(t, v) == pytest.approx(0.7, rel=1e-3)
    assert swing_pp(t, v, window_ns=100) < 0.6


def test_ripple_of_modulated_sine():
    t = timebase(80e-9)
    depth = 0.05
    v = 0.3 * (1 + depth * np.sin(2 * np.pi * 100e6 * t)) * np.sin(2 * np.pi * F0 * t)
    assert ripple_pct(t, v) == pytest.approx(2 * depth * 100, abs=0.3)


def test_ripple_of_steady_sine():
    t = timebase(80e-9)
    assert ripple_pct(t, 0.3 * np.sin(2 * np.pi * F0 * t)) < 0.1


def test_frequency_uses_last_window():
    t = timebase(100e-9)
    rate = np.where(t < 50e-9, 2.0e9, 2.5e9)
    phase = 2 * np.pi * np.cumsum(rate) * STEP
    assert frequency(t, np.sin(phase)) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_needs_ten_cycles():
    t = timebase(100e-9, 10e-12)
    with pytest.raises(MeasurementError, match="cycles"):
        frequency(t, np.sin(2 * np.pi * 200e6 * t))


def test_out_swing_picks_smaller_in_both_orders():
    t = timebase(60e-9)
    wave = np.sin(2 * np.pi * F0 * t)
    full = 0.9 + 0.9 * wave
    partial = 0.9 - 0.6 * wave
    expected = 1.2 / 1.8 * 100
    assert out_swing_pct(t, full, partial, 1.8) == pytest.approx(expected, rel=1e-3)
    assert out_swing_pct(t, partial, full, 1.8) == pytest.approx(expected, rel=1e-3)


def test_out_swing_of_held_output():
    t = timebase(60e-9)
    held = np.full(t.size, 1e-4)
    running = 0.9 + 0.9 * np.sin(2 * np.pi * F0 * t)
    assert out_swing_pct(t, running, held, 1.8) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("measure", [swing_pp, ripple_pct, frequency])
def test_window_longer_than_run(measure):
    t = timebase(30e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        measure(t, np.sin(2 * np.pi * F0 * t))


def test_window_pp():
    t = timebase(60e-9)
    v = 0.3 * np.sin(2 * np.pi * F0 * t) + 0.1 * (t > 30e-9)
    assert window_pp(t, v) == pytest.approx(0.7, rel=1e-3)
    assert window_pp(t, v, window_ns=20) == pytest.approx(0.6, rel=1e-3)


def test_garbled_signal():
    t = timebase(60e-9)
    v = np.sin(2 * np.pi * F0 * t)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        swing_pp(t, v)
    with pytest.raises(MeasurementError, match="shapes"):
        swing_pp(t, v[:-1])


# ----------------------------------------------------------------------------
# Logic edges
# ----------------------------------------------------------------------------

def pulse(t, rises_ns, falls_ns=(), high=1.8, edge=0.1e-9):
    """Logic level with 100 ps ramps that rise at rises_ns and fall at falls_ns."""
    v = np.zeros(t.size)
    for start in rises_ns:
        v += np.clip((t - start * 1e-9) / edge, 0, 1)
    for start in falls_ns:
        v -= np.clip((t - start * 1e-9) / edge, 0, 1)
    return high * v


def test_rising_edge_at_half_level():
    t = timebase(40e-9)
    assert rising_edge(t, pulse(t, [10.0]), 0.9) == pytest.approx(10.05e-9, abs=1e-14)
    assert rising_edge(t, pulse(t, [10.0]), 1.35) == pytest.approx(10.075e-9, abs=1e-14)


def test_rising_edge_takes_first_rise():
    t = timebase(80e-9)
    v = pulse(t, [20.0, 50.0], [30.0])
    assert rising_edge(t, v, 0.9) == pytest.approx(20.05e-9, abs=1e-14)


def test_rising_edge_skips_fall_and_start_high():
    t = timebase(80e-9)
    v = 1.8 - pulse(t, [10.0], [40.0])
    assert rising_edge(t, v, 0.9) == pytest.approx(40.05e-9, abs=1e-14)


@pytest.mark.parametrize("level", [lambda t: np.zeros(t.size), lambda t: np.full(t.size, 1.8),
                                   lambda t: 1.8 - pulse(t, [10.0])])
def test_rising_edge_needs_a_rise(level):
    t = timebase(40e-9)
    with pytest.raises(MeasurementError, match="no rise"):
        rising_edge(t, level(t), 0.9)


def test_rising_edge_garbled():
    t = timebase(40e-9)
    v = pulse(t, [10.0])
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        rising_edge(t, v, 0.9)
    with pytest.raises(MeasurementError, match="shapes"):
        rising_edge(t, v[:-1], 0.9)
    with pytest.raises(MeasurementError, match="level"):
        rising_edge(t, pulse(t, [10.0]), math.nan)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

VECTORS = "time,vp,vn,outp,outn"


def write_startup(path):
    tau, enable, step = 3e-9, 10e-9, 5e-12
    t, tank = growing(tau, 1e-3, 0.4, enable, stop=100e-9, step=step)
    wave = np.sin(2 * np.pi * F0 * t)
    columns = [0.9 + tank / 2, 0.9 - tank / 2, 0.9 + 0.8 * wave, 0.9 - 0.7 * wave]
    table = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(path, table, fmt="%.9e")
    return tau * math.log(0.399 / 0.04) * 1e9


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def run_cli(path, capsys, t, columns, vdd=None):
    """Write columns as wrdata pairs and run the startup command on them."""
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]),
               fmt="%.9e")
    vectors = VECTORS if len(columns) == 4 else "time,vp,vn"
    argv = ["startup", str(path), "--vectors", vectors, "--t-enable", "10e-9"]
    if vdd is not None:
        argv += ["--vdd", str(vdd)]
    code = cli.main(argv)
    return code, capsys.readouterr()


def test_cli_startup(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    expected_t90 = write_startup(path)
    code = cli.main(["startup", str(path), "--vectors", VECTORS,
                     "--t-enable", "10e-9", "--vdd", "1.8"])
    output = capsys.readouterr()
    assert code == 0, output.err
    result = figures(output.out)
    assert list(result) == ["t90_ns", "swing_mv", "ripple_pct", "freq_ghz", "out_swing_pct"]
    assert result["t90_ns"] == pytest.approx(expected_t90, abs=0.05)
    assert result["swing_mv"] == pytest.approx(800, rel=2e-3)
    assert result["ripple_pct"] < 0.5
    assert result["freq_ghz"] == pytest.approx(2.45, rel=1e-5)
    assert result["out_swing_pct"] == pytest.approx(1.4 / 1.8 * 100, rel=2e-3)


def test_cli_startup_without_outputs(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write_startup(path)
    table = np.loadtxt(path)[:, :4]
    np.savetxt(path, table, fmt="%.9e")
    code = cli.main(["startup", str(path), "--vectors", "time,vp,vn",
                     "--t-enable", "10e-9"])
    assert code == 0
    assert "out_swing_pct" not in figures(capsys.readouterr().out)


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x 0 1 0 1\n"])
def test_cli_garbled_file(tmp_path, capsys, text):
    path = tmp_path / "startup.txt"
    path.write_text(text)
    code = cli.main(["startup", str(path), "--vectors", VECTORS,
                     "--t-enable", "10e-9", "--vdd", "1.8"])
    assert_fails(code, capsys, "lasquen")


def test_cli_module_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "lasquen.cli", "startup", str(tmp_path / "absent.txt"),
         "--vectors", VECTORS, "--t-enable", "10e-9", "--vdd", "1.8"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_cli_creeping_run_prints_nothing(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    t, tank = two_rate(160e-9)
    code, output = run_cli(path, capsys, t, [tank / 2, -tank / 2])
    assert code != 0
    assert output.out == ""
    assert "drifts" in output.err


def test_cli_unsettled_run_prints_nothing(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    t, tank = growing(40e-9, 1e-3, 0.4, 10e-9, stop=100e-9, step=5e-12)
    code, output = run_cli(path, capsys, t, [tank / 2, -tank / 2])
    assert code != 0
    assert output.out == ""


def test_cli_dead_tank_prints_swing_alone(tmp_path, capsys):
    # a 1 mV kick that decays, with the outputs held high
    t = timebase(160e-9)
    tank = 1e-3 * np.exp(-(t - 10e-9) / 5e-9) * (t > 10e-9) * np.sin(2 * np.pi * F0 * t)
    held = np.full(t.size, 1.79)
    code, output = run_cli(tmp_path / "startup.txt", capsys, t,
                           [0.9 + tank / 2, 0.9 - tank / 2, held, held], vdd=1.8)
    assert code == 0, output.err
    result = figures(output.out)
    assert list(result) == ["swing_mv", "out_swing_pct"]
    assert result["swing_mv"] < 1e-6
    assert result["out_swing_pct"] == pytest.approx(0.0, abs=1e-6)
    assert "no oscillation" in output.err


def test_cli_small_tank_still_judged(tmp_path, capsys):
    # 20 mV pp is above the dead-tank bound, so t90 must be measured
    path = tmp_path / "startup.txt"
    t, tank = growing(3e-9, 1e-3, 0.02, 10e-9, stop=100e-9, step=5e-12)
    code, output = run_cli(path, capsys, t, [tank / 2, -tank / 2])
    assert code == 0, output.err
    result = figures(output.out)
    assert "t90_ns" in result
    assert result["swing_mv"] == pytest.approx(40, rel=5e-3)


# ----------------------------------------------------------------------------
# Command line, edges from the logic pins
# ----------------------------------------------------------------------------

CTRL_VECTORS = "time,vp,vn,outp,outn,vdd,en,ready"


def write_ctrl_startup(path, enable_ns, ready_ns, final=0.4):
    """startup_ctrl.sp's columns, a tank that starts at the en edge and a
    ready edge. Returns the expected t90 in ns."""
    tau, step = 3e-9, 5e-12
    t, tank = growing(tau, 1e-3, final, enable_ns * 1e-9, stop=160e-9, step=step)
    wave = np.sin(2 * np.pi * F0 * t)
    columns = [0.9 + tank / 2, 0.9 - tank / 2, 0.9 + 0.8 * wave, 0.9 - 0.7 * wave,
               np.full(t.size, 1.8), pulse(t, [enable_ns - 0.05]), pulse(t, [ready_ns - 0.05])]
    table = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(path, table, fmt="%.9e")
    return tau * math.log((final - 1e-3) / (0.1 * final)) * 1e9


def run_ctrl_cli(path, *extra):
    return cli.main(["startup", str(path), "--vectors", CTRL_VECTORS,
                     "--enable", "en", "--ready", "ready", "--vdd", "1.8", *extra])


@pytest.mark.parametrize("enable_ns, ready_ns", [(10.08, 135.06), (12.5, 140.0)])
def test_cli_edges_from_pins(tmp_path, capsys, enable_ns, ready_ns):
    path = tmp_path / "startup.txt"
    expected_t90 = write_ctrl_startup(path, enable_ns, ready_ns)
    code = run_ctrl_cli(path)
    output = capsys.readouterr()
    assert code == 0, output.err
    result = figures(output.out)
    assert list(result) == ["en_edge_ns", "t90_ns", "swing_mv", "ripple_pct", "freq_ghz",
                            "ready_ns", "ready_margin_ns", "out_swing_pct"]
    assert result["en_edge_ns"] == pytest.approx(enable_ns, abs=1e-3)
    assert result["t90_ns"] == pytest.approx(expected_t90, abs=0.05)
    assert result["ready_ns"] == pytest.approx(ready_ns, abs=1e-3)
    assert result["ready_margin_ns"] == pytest.approx(
        ready_ns - enable_ns - expected_t90, abs=0.05)


def test_cli_ready_before_start_is_negative(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    expected_t90 = write_ctrl_startup(path, 10.0, 15.0)
    assert run_ctrl_cli(path) == 0
    result = figures(capsys.readouterr().out)
    assert result["ready_margin_ns"] == pytest.approx(5.0 - expected_t90, abs=0.05)
    assert result["ready_margin_ns"] < 0


def test_cli_edges_need_their_vectors(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write_startup(path)
    code = cli.main(["startup", str(path), "--vectors", VECTORS,
                     "--enable", "en", "--vdd", "1.8"])
    assert_fails(code, capsys, "lacks en")


def test_cli_edges_need_vdd(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write_ctrl_startup(path, 10.0, 135.0)
    table = np.loadtxt(path)
    np.savetxt(path, np.delete(table, [6, 7, 8, 9], axis=1), fmt="%.9e")
    code = cli.main(["startup", str(path), "--vectors", "time,vp,vn,vdd,en,ready",
                     "--enable", "en", "--ready", "ready"])
    assert_fails(code, capsys, "--vdd")


def test_cli_enable_edge_given_once(tmp_path):
    path = tmp_path / "startup.txt"
    write_ctrl_startup(path, 10.0, 135.0)
    with pytest.raises(SystemExit):
        run_ctrl_cli(path, "--t-enable", "10e-9")


def test_cli_en_that_never_rises_prints_nothing(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write_ctrl_startup(path, 10.0, 135.0)
    table = np.loadtxt(path)
    table[:, 11] = 0.0
    np.savetxt(path, table, fmt="%.9e")
    code = run_ctrl_cli(path)
    assert_fails(code, capsys, "no rise")


def test_cli_dead_tank_gives_no_margin(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write_ctrl_startup(path, 10.0, 135.0, final=2e-3)
    code = run_ctrl_cli(path)
    output = capsys.readouterr()
    assert code == 0, output.err
    result = figures(output.out)
    assert "ready_margin_ns" not in result
    assert "t90_ns" not in result


# ----------------------------------------------------------------------------
# Post script of startup_ctrl
# ----------------------------------------------------------------------------

def run_post(folder, *argv):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "startup_post.py"), *argv],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_post_ctrl(tmp_path):
    expected_t90 = write_ctrl_startup(tmp_path / "startup.txt", 10.08, 135.06)
    result = run_post(tmp_path, "--ctrl")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["en_edge_ns"] == pytest.approx(10.08, abs=1e-3)
    assert values["t90_ns"] == pytest.approx(expected_t90, abs=0.05)
    assert values["ready_margin_ns"] == pytest.approx(135.06 - 10.08 - expected_t90, abs=0.05)


def test_post_ctrl_reads_only_its_columns(tmp_path):
    write_startup(tmp_path / "startup.txt")
    result = run_post(tmp_path, "--ctrl")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_ctrl_missing_file(tmp_path):
    result = run_post(tmp_path, "--ctrl")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# ----------------------------------------------------------------------------
# Settling after ready
# ----------------------------------------------------------------------------

def settling(cm, freq, swing, stop=600e-9, enable=10e-9, step=5e-12):
    """Tank nodes whose common mode, frequency and swing step at 300 ns."""
    t = timebase(stop, step)
    late = t >= 300e-9
    frequency = np.where(late, freq[1], freq[0])
    phase = 2 * np.pi * np.cumsum(frequency) * step
    amplitude = np.where(late, swing[1], swing[0])
    amplitude = amplitude * (1 - 0.999 * np.exp(-np.clip(t - enable, 0, None) / 3e-9))
    common = np.where(late, cm[1], cm[0])
    tank = amplitude * np.sin(phase)
    # second harmonic on the common mode, as the tank's nodes carry it
    common = common + 0.02 * np.cos(2 * phase)
    return t, common + tank / 2, common - tank / 2, enable


@pytest.mark.parametrize("order", [1, -1])
def test_drift_known_steps(order):
    cm = (0.90, 0.90 - order * 0.012)
    freq = (2.44e9, 2.44e9 + order * 3e6)
    swing = (0.50, 0.50 + order * 0.01)
    t, vp, vn, enable = settling(cm, freq, swing)
    moved = drift(t, vp, vn, enable)
    assert moved.cm_mv == pytest.approx(12.0, abs=0.1)
    assert moved.freq_mhz == pytest.approx(3.0, abs=0.1)
    assert moved.swing_pct == pytest.approx(1.0 / swing[1], rel=0.02)


def test_drift_of_settled_tank_is_small():
    t, vp, vn, enable = settling((0.9, 0.9), (2.44e9, 2.44e9), (0.5, 0.5))
    moved = drift(t, vp, vn, enable)
    assert moved.cm_mv < 0.05
    assert moved.freq_mhz < 0.05
    assert moved.swing_pct < 0.05


def test_drift_windows_follow_the_enable_edge():
    # with the edge at 150 ns the early window holds the 300 ns step
    t, vp, vn, _ = settling((0.90, 0.92), (2.44e9, 2.44e9), (0.5, 0.5), stop=800e-9)
    moved = drift(t, vp, vn, 150e-9)
    assert 0.0 < moved.cm_mv < 20.0


def test_drift_needs_the_late_window():
    t, vp, vn, enable = settling((0.9, 0.9), (2.44e9, 2.44e9), (0.5, 0.5), stop=400e-9)
    with pytest.raises(MeasurementError, match="does not cover"):
        drift(t, vp, vn, enable)


def test_drift_needs_oscillation():
    t, vp, vn, enable = settling((0.9, 0.9), (2.44e9, 2.44e9), (0.0, 0.0))
    with pytest.raises(MeasurementError, match="cycles"):
        drift(t, vp, vn, enable)


def test_drift_garbled():
    t, vp, vn, enable = settling((0.9, 0.9), (2.44e9, 2.44e9), (0.5, 0.5))
    garbled = vn.copy()
    garbled[1000] = math.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        drift(t, vp, garbled, enable)
    with pytest.raises(MeasurementError, match="order"):
        drift(t, vp, vn, enable, early_ns=(500, 550), late_ns=(150, 200))


def test_cli_startup_drift(tmp_path, capsys):
    t, vp, vn, _ = settling((0.90, 0.88), (2.44e9, 2.445e9), (0.5, 0.51))
    path = tmp_path / "startup.txt"
    code, output = run_cli(path, capsys, t, [vp, vn])
    assert code == 0, output.err
    assert "cm_drift_mv" not in figures(output.out)
    argv = ["startup", str(path), "--vectors", "time,vp,vn", "--t-enable", "10e-9", "--drift"]
    code = cli.main(argv)
    output = capsys.readouterr()
    assert code == 0, output.err
    result = figures(output.out)
    assert result["cm_drift_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["freq_drift_mhz"] == pytest.approx(5.0, abs=0.1)
    assert result["swing_drift_pct"] == pytest.approx(1.0 / 0.51, rel=0.02)
