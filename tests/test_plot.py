# ============================================================================
# test_plot.py   tests of the start-up plot and its marks
# ============================================================================

import math

import numpy as np
import pytest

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
