# ============================================================================
# test_plot.py   tests of the datasheet plots and their marks
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from lasquen import plot
from lasquen.waveform import STARTUP_VECTORS

F0     = 2.45e9
STEP   = 5e-12
ENABLE = 10e-9
TAU    = 3e-9
T90_NS = TAU * math.log(0.399 / 0.04) * 1e9


def write_startup(path, enable=ENABLE, slow_share=0.0):
    """Tank growing from 1 mV to 0.4 V after enable, buffer outputs once it runs."""
    t = np.arange(0, 100e-9, STEP)
    after = np.clip(t - enable, 0, None)
    amplitude = 0.4 - (0.4 - 1e-3) * np.exp(-after / TAU)
    amplitude -= 0.4 * slow_share * np.exp(-after / 120e-9)
    wave = np.sin(2 * np.pi * F0 * t)
    tank = amplitude * wave
    running = amplitude > 0.1
    columns = {
        "vp": 0.9 + tank / 2,
        "vn": 0.9 - tank / 2,
        "outp": np.where(running, 0.9 + 0.9 * np.sign(wave), 1.8),
        "outn": np.where(running, 0.9 - 0.9 * np.sign(wave), 1.8),
        "vdd": np.full(t.size, 1.8),
    }
    table = np.column_stack([x for name in STARTUP_VECTORS for x in (t, columns[name])])
    np.savetxt(path, table, fmt="%.9e")


def lines_by_gid(figure, gid):
    return [line for axes in figure.axes for line in axes.get_lines() if line.get_gid() == gid]


def test_plot_writes_png(tmp_path):
    source, target = tmp_path / "startup.txt", tmp_path / "plots" / "startup.png"
    write_startup(source)
    result = plot.startup(source, target, "synthetic")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert result.t90_ns == pytest.approx(T90_NS, abs=0.05)


def test_marks_come_from_t90(tmp_path):
    source = tmp_path / "startup.txt"
    write_startup(source, enable=20e-9)
    time, data = plot.read_wrdata(source, STARTUP_VECTORS)
    figure, result = plot.startup_figure(time, data, 20e-9)

    assert result.t90_ns == pytest.approx(T90_NS, abs=0.05)
    crossing_ns = 20 + result.t90_ns

    # t90 on the tank, the outputs and the zoom; the enable edge on the first two
    t90_lines = lines_by_gid(figure, "t90")
    assert len(t90_lines) == 3
    for line in t90_lines:
        assert line.get_xdata()[0] == pytest.approx(crossing_ns)
    enable_lines = lines_by_gid(figure, "enable")
    assert len(enable_lines) == 2
    for line in enable_lines:
        assert line.get_xdata()[0] == pytest.approx(20.0)

    # 90% of the final 0.8 V peak-to-peak, drawn as half the envelope in mV
    (level,) = lines_by_gid(figure, "level")
    assert level.get_ydata()[0] == pytest.approx(0.9 * 0.8 / 2 * 1e3, rel=1e-3)

    zoom = figure.axes[2].get_xlim()
    assert zoom == pytest.approx((crossing_ns - plot.ZOOM_BEFORE_NS,
                                  crossing_ns + plot.ZOOM_AFTER_NS))
    labels = [line.get_label() for line in figure.axes[2].get_lines()]
    assert "outp" in labels and "outn" in labels
    plot._pyplot().close(figure)


def test_creeping_run_draws_nothing(tmp_path, capsys):
    source, target = tmp_path / "startup.txt", tmp_path / "startup.png"
    write_startup(source, slow_share=0.2)
    assert plot.main(["startup", str(source), str(target)]) == 1
    assert "drifts" in capsys.readouterr().err
    assert not target.exists()


def test_missing_waveform_fails(tmp_path, capsys):
    target = tmp_path / "startup.png"
    assert plot.main(["startup", str(tmp_path / "absent.txt"), str(target)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


def test_garbled_waveform_fails(tmp_path, capsys):
    source, target = tmp_path / "startup.txt", tmp_path / "startup.png"
    write_startup(source)
    lines = source.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    source.write_text("\n".join(lines) + "\n")
    assert plot.main(["startup", str(source), str(target)]) == 1
    assert "non-numeric" in capsys.readouterr().err
    assert not target.exists()


# ----------------------------------------------------------------------------
# Datasheet plots from a run folder
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "plots"
LABEL = "abc1234"

BAND_MHZ = {
    ("tt", 1.62):        {6: 2470.0, 7: 2445.0},
    ("tt", 1.98):        {6: 2480.0, 7: 2452.0},
    ("slow_cold", 1.62): {2: 2495.0, 3: 2460.0},
    ("slow_cold", 1.98): {3: 2470.0, 4: 2435.0},
}
MODEL_SHIFT_MHZ = {"tt": 0.0, "slow_cold": -80.0}
CORNER_POINTS   = {"tt": (1.8, 27), "slow_cold": (1.62, -40)}
F0_HZ           = {"tx": 2.45e9, "listen": 2.50e9}
PN_1MHZ_DBC     = -116.184  # noise_post.py on the case's figures at 27 C


def write_deck(folder, vdd, temp, name="header.cir"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(f".temp {temp}\n.param vdd={vdd}\n")


def write_tank(path, frequency, vdd):
    t = np.arange(0, 40e-9, 4e-12)
    wave = 0.25 * np.sin(2 * np.pi * frequency * t)
    columns = (0.9 + wave, 0.9 - wave, np.full(t.size, vdd))
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]),
               fmt="%.9e")


def write_loopgain(path, f0):
    frequency = np.linspace(1.8e9, 3.2e9, 141)
    magnitude = 2.0 + (frequency - f0) / 1e9
    phase = -100 * (frequency - f0) / 1e9
    np.savetxt(path, np.column_stack([frequency, magnitude, frequency, phase]), fmt="%.10e")


def write_run(run):
    """A run folder as signoff leaves it, with synthetic data of known figures."""
    netlists = run / "netlists"
    netlists.mkdir(parents=True)
    for cell in ("lasquen_gm", "lasquen_bank"):
        (netlists / f"{cell}.spice").write_text(f"* {cell}, extracted by the project\n")
    (netlists / "lasquen_bias.schematic.spice").write_text("* lasquen_bias\n")
    spec = run / "spec"

    # startup_tx as sign-off names tt at its own supply, startup_listen as signoff sim does
    for bench, name in (("startup_tx", "tt"), ("startup_listen", "tt_vdd_1.8")):
        write_deck(spec / bench / name, 1.8, 27)
        write_startup(spec / bench / name / "startup.txt")

    for (corner, vdd), table in BAND_MHZ.items():
        folder = spec / "band" / f"{corner}_vdd_{vdd:g}"
        write_deck(folder, vdd, CORNER_POINTS[corner][1])
        for code, mhz in table.items():
            write_tank(folder / f"band_{code}.txt", mhz * 1e6, vdd)

    sweep = (CASES / "model_sweep_tt.log").read_text()
    for corner, shift in MODEL_SHIFT_MHZ.items():
        folder = spec / "model_sweep" / corner
        write_deck(folder, *CORNER_POINTS[corner], name="header.spice")
        lines = [f"{name} = {float(value) + shift:g}" if name.startswith("code") else line
                 for line in sweep.splitlines() for name, _, value in [line.partition(" = ")]]
        (folder / "command.log").write_text("\n".join(lines) + "\n")

    for name, f0 in F0_HZ.items():
        folder = spec / f"loopgain_{name}" / "tt_vdd_1.8"
        write_deck(folder, 1.8, 27, name="run.sp")
        write_loopgain(folder / "loopgain.txt", f0)

    write_deck(spec / "noise" / "tt", 1.8, 27)
    shutil.copy(CASES / "noise_figures_tt.txt", spec / "noise" / "tt" / "noise_figures.txt")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff") / "lasquen"
    write_run(folder)
    return folder


@pytest.fixture
def broken_run(run, tmp_path):
    copy = tmp_path / "lasquen"
    shutil.copytree(run, copy)
    return copy


def test_datasheet_writes_every_plot_with_its_run(run, tmp_path):
    target = tmp_path / "plots"
    assert plot.main(["datasheet", str(run), str(target), "--label", LABEL]) == 0
    for name in plot.PLOT_FILES.values():
        image = Image.open(target / name)
        title = image.text["Title"]
        assert LABEL in title
        assert "transconductor and bank extracted" in title
        assert (target / name).stat().st_size < 150e3
    assert "tt, 1.80 V, 27 C" in Image.open(target / "startup_tt.png").text["Title"]
    assert "model" in Image.open(target / "band_codes.png").text["Title"]
    assert "Leeson" in Image.open(target / "noise_tt.png").text["Title"]


def test_startup_marks_in_both_ranges(run):
    runs, where = plot.read_startup(run)
    assert where == "tt, 1.80 V, 27 C"
    figure, results = plot.startup_ranges_figure(runs)
    for name in plot.RANGES:
        assert results[name].t90_ns == pytest.approx(T90_NS, abs=0.05)
        (line,) = lines_by_gid(figure, f"t90-{name}")
        assert line.get_xdata()[0] == pytest.approx((ENABLE * 1e9 + results[name].t90_ns))
        (line,) = lines_by_gid(figure, f"enable-{name}")
        assert line.get_xdata()[0] == pytest.approx(ENABLE * 1e9)
    plot._pyplot().close(figure)


def test_band_figure_data(run):
    corners = plot.read_band(run, plot.CONFIG)
    assert [corner["corner"] for corner in corners] == ["tt", "slow_cold"]
    figure = plot.band_figure(corners)
    model = (CASES / "model_sweep_tt.log").read_text().split()

    (line,) = lines_by_gid(figure, "model-tt")
    assert list(line.get_xdata()) == list(range(16))
    assert line.get_ydata()[0] == pytest.approx(float(model[2]))
    (line,) = lines_by_gid(figure, "model-slow_cold")
    assert line.get_ydata()[0] == pytest.approx(float(model[2]) - 80)

    # tt has no 1.80 V band run, so both supplies are drawn and the legend says so
    for vdd in (1.62, 1.98):
        (line,) = lines_by_gid(figure, f"transistors-tt-{vdd:g}")
        assert list(line.get_ydata()) == pytest.approx(list(BAND_MHZ[("tt", vdd)].values()),
                                                       abs=0.5)
        assert "(no 1.80 V band run)" in line.get_label()

    # slow_cold runs at its own 1.62 V, so 1.98 V is left out
    (line,) = lines_by_gid(figure, "transistors-slow_cold-1.62")
    assert list(line.get_ydata()) == pytest.approx([2495.0, 2460.0], abs=0.5)
    assert "(no" not in line.get_label()
    assert not lines_by_gid(figure, "transistors-slow_cold-1.98")

    edges = {line.get_ydata()[0] for line in lines_by_gid(figure, "band-edge")}
    assert edges == {2400.0, 2483.5}
    plot._pyplot().close(figure)


def test_loopgain_marks_zero_phase(run):
    curves, where = plot.read_loopgain(run)
    assert where == "tt, 1.80 V, 27 C"
    figure, marks = plot.loopgain_figure(curves)
    for name, f0 in F0_HZ.items():
        assert marks[name] == pytest.approx((f0, 2.0))
        (point,) = lines_by_gid(figure, f"gain-{name}")
        assert point.get_xdata()[0] == pytest.approx(f0 * 1e-9)
        assert point.get_ydata()[0] == pytest.approx(2.0)
        assert len(lines_by_gid(figure, f"f0-{name}")) == 2
    plot._pyplot().close(figure)


def test_noise_marks_1mhz_and_the_limit(run):
    figures = plot.runfolder.noise_figures(run / "spec" / "noise" / "tt")
    figure, at_offset = plot.noise_figure(figures, 27, -110)
    assert at_offset == pytest.approx(PN_1MHZ_DBC, abs=0.01)
    (point,) = lines_by_gid(figure, "offset")
    assert point.get_xdata()[0] == 1e6
    assert point.get_ydata()[0] == pytest.approx(PN_1MHZ_DBC, abs=0.01)
    (limit,) = lines_by_gid(figure, "limit")
    assert limit.get_ydata()[0] == -110
    (curve,) = lines_by_gid(figure, "leeson")
    assert curve.get_xdata()[[0, -1]] == pytest.approx([1e4, 1e8])
    # 20 dB a decade inside the resonator's bandwidth
    assert curve.get_ydata()[0] - curve.get_ydata()[40] == pytest.approx(20, abs=0.1)
    plot._pyplot().close(figure)


def test_limit_comes_from_the_configuration():
    assert plot.phase_noise_limit(plot.CONFIG) == -110


def fails_and_writes_nothing(run, tmp_path, capsys, message):
    target = tmp_path / "plots"
    assert plot.main(["datasheet", str(run), str(target), "--label", LABEL]) == 1
    assert message in capsys.readouterr().err
    assert not list(target.glob("*.png"))


def test_missing_run_folder_fails(tmp_path, capsys):
    fails_and_writes_nothing(tmp_path / "absent", tmp_path, capsys, "no such run folder")


def test_missing_bench_writes_no_plot(broken_run, tmp_path, capsys):
    shutil.rmtree(broken_run / "spec" / "noise")
    fails_and_writes_nothing(broken_run, tmp_path, capsys, "no noise bench")


def test_corner_without_model_fails(broken_run, tmp_path, capsys):
    shutil.rmtree(broken_run / "spec" / "model_sweep" / "slow_cold")
    fails_and_writes_nothing(broken_run, tmp_path, capsys, "model_sweep has no run at slow_cold")


def test_garbled_loopgain_fails(broken_run, tmp_path, capsys):
    path = broken_run / "spec" / "loopgain_listen" / "tt_vdd_1.8" / "loopgain.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].rsplit(" ", 1)[0]] + lines[51:]) + "\n")
    fails_and_writes_nothing(broken_run, tmp_path, capsys, "3 columns, expected 4")


def test_band_run_still_starting_fails(broken_run, tmp_path, capsys):
    path = broken_run / "spec" / "band" / "tt_vdd_1.62" / "band_6.txt"
    data = np.loadtxt(path)
    growth = np.linspace(0.2, 1.0, data.shape[0])
    data[:, 1] = 0.9 + (data[:, 1] - 0.9) * growth
    data[:, 3] = 0.9 + (data[:, 3] - 0.9) * growth
    np.savetxt(path, data, fmt="%.9e")
    fails_and_writes_nothing(broken_run, tmp_path, capsys, "not yet in steady oscillation")


def test_missing_netlists_fail(broken_run, tmp_path, capsys):
    shutil.rmtree(broken_run / "netlists")
    fails_and_writes_nothing(broken_run, tmp_path, capsys, "cannot be told apart")
