# ============================================================================
# test_runfolder.py   tests of the run folder readers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from lasquen import runfolder
from lasquen.waveform import read_wrdata

CASES = Path(__file__).parent / "cases" / "plots"

# printed by loopgain_tx at tt and 1.80 V for the case file's run
LOOPGAIN_TX_F0   = 2.452839e9
LOOPGAIN_TX_GAIN = 2.296294


def write_header(folder, vdd, temp, name="header.cir"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(f".temp {temp}\n.param vdd={vdd}\n.include cells.spice\n"
                               f".param vdd={vdd}\n")


def write_netlists(run, extracted=("lasquen_bank", "lasquen_gm")):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    folder = run / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("lasquen_bank", "lasquen_gm"):
        first = f"* {cell}, extracted by the project" if cell in extracted else f"* {cell}"
        (folder / f"{cell}.spice").write_text(f"{first}\n.subckt {cell} a b\n.ends\n")
    (folder / "lasquen_bias.schematic.spice").write_text("* lasquen_bias\n")


# ----------------------------------------------------------------------------
# Run and points
# ----------------------------------------------------------------------------

def test_points_take_supply_and_temperature_from_the_deck(tmp_path):
    write_header(tmp_path / "spec" / "band" / "slow_cold_vdd_1.62", 1.62, -40)
    write_header(tmp_path / "spec" / "band" / "tt", 1.8, 27, "run.sp")
    found = runfolder.points(tmp_path, "band")
    assert [(p.corner, p.vdd, p.temp) for p in found] == [("slow_cold", 1.62, -40.0),
                                                          ("tt", 1.8, 27.0)]
    assert runfolder.point(tmp_path, "band", "tt", 1.8).folder.name == "tt"


def test_point_at_another_supply_is_refused(tmp_path):
    write_header(tmp_path / "spec" / "noise" / "tt", 1.62, 27)
    with pytest.raises(runfolder.RunFolderError, match="no run at tt and 1.80 V"):
        runfolder.point(tmp_path, "noise", "tt", 1.8)


def test_missing_run_bench_or_deck_fails(tmp_path):
    with pytest.raises(runfolder.RunFolderError, match="no such run folder"):
        runfolder.points(tmp_path / "absent", "band")
    with pytest.raises(runfolder.RunFolderError, match="no spec/"):
        runfolder.points(tmp_path, "band")
    (tmp_path / "spec" / "band" / "tt").mkdir(parents=True)
    with pytest.raises(runfolder.RunFolderError, match="no noise bench"):
        runfolder.points(tmp_path, "noise")
    with pytest.raises(runfolder.RunFolderError, match="supply is unknown"):
        runfolder.points(tmp_path, "band")


def test_garbled_deck_fails(tmp_path):
    folder = tmp_path / "spec" / "band" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.cir").write_text(".temp 27\n.param vdd=high\n")
    with pytest.raises(runfolder.RunFolderError, match="cannot read vdd"):
        runfolder.points(tmp_path, "band")


def test_netlist_kind(tmp_path):
    write_netlists(tmp_path)
    assert runfolder.netlist_kind(tmp_path) == \
        "transconductor and bank extracted, other blocks schematic"
    other = tmp_path / "other"
    write_netlists(other, extracted=())
    assert runfolder.netlist_kind(other) == "schematic"
    bare = tmp_path / "bare"
    (bare / "spec").mkdir(parents=True)
    with pytest.raises(runfolder.RunFolderError, match="no netlists/"):
        runfolder.netlist_kind(bare)


# ----------------------------------------------------------------------------
# Bench data
# ----------------------------------------------------------------------------

def _sweep_folder(tmp_path, text=None):
    folder = tmp_path / "model_sweep"
    folder.mkdir(exist_ok=True)
    text = (CASES / "model_sweep_tt.log").read_text() if text is None else text
    (folder / "command.log").write_text(text)
    return folder


def test_model_sweep_reads_every_code(tmp_path):
    table = runfolder.model_sweep_mhz(_sweep_folder(tmp_path))
    assert len(table) == 16
    assert table[0] == pytest.approx(2688.23)
    assert table[15] == pytest.approx(2280.85)
    assert all(table[code] > table[code + 1] for code in range(15))


def test_model_sweep_missing_code_fails(tmp_path):
    text = (CASES / "model_sweep_tt.log").read_text().replace("code7_mhz", "code7")
    with pytest.raises(runfolder.RunFolderError, match=r"codes \[7\]"):
        runfolder.model_sweep_mhz(_sweep_folder(tmp_path, text))


def test_model_sweep_garbled_value_fails(tmp_path):
    text = (CASES / "model_sweep_tt.log").read_text().replace("= 2441", "= 24x1")
    with pytest.raises(runfolder.RunFolderError, match="not a number"):
        runfolder.model_sweep_mhz(_sweep_folder(tmp_path, text))


def test_model_sweep_missing_log_fails(tmp_path):
    with pytest.raises(runfolder.RunFolderError, match="cannot read"):
        runfolder.model_sweep_mhz(tmp_path)


def test_zero_phase_matches_the_bench():
    frequency, data = read_wrdata(CASES / "loopgain_tx_tt.txt", ("hm", "ph"))
    f0, gain = runfolder.zero_phase(frequency, data["hm"], data["ph"])
    assert f0 == pytest.approx(LOOPGAIN_TX_F0, rel=1e-6)
    assert gain == pytest.approx(LOOPGAIN_TX_GAIN, rel=1e-5)


def test_zero_phase_takes_the_first_crossing_either_way():
    frequency = np.linspace(2e9, 3e9, 11)
    magnitude = np.linspace(1.0, 3.0, 11)
    falling = np.array([40, 30, 20, 10, -10, -20, -30, 10, 20, 30, 40], dtype=float)
    assert runfolder.zero_phase(frequency, magnitude, falling) == \
        pytest.approx((2.35e9, 1.7))
    assert runfolder.zero_phase(frequency, magnitude, -falling) == \
        pytest.approx((2.35e9, 1.7))
    with pytest.raises(runfolder.RunFolderError, match="never crosses"):
        runfolder.zero_phase(frequency, magnitude, np.abs(falling))


def _noise(tmp_path, text=None):
    text = (CASES / "noise_figures_tt.txt").read_text() if text is None else text
    (tmp_path / "noise_figures.txt").write_text(text)
    return tmp_path


def test_noise_figures(tmp_path):
    figures = runfolder.noise_figures(_noise(tmp_path))
    assert figures["f0_hz"] == pytest.approx(2.45284e9)
    assert figures["q_loaded"] == pytest.approx(6.16614)
    assert figures["rp_ohm"] == pytest.approx(268.296)


@pytest.mark.parametrize("text, message", [
    ("2.45E+09 6.17 1.8E-17 268.3\n", "4 fields"),
    ("2.45E+09 6.17 1.8E-17 268.3 nan-ish\n", "not a number"),
    ("2.45E+09 6.17 1.8E-17 -268.3 0.00056\n", "not a positive"),
])
def test_garbled_noise_figures_fail(tmp_path, text, message):
    with pytest.raises(runfolder.RunFolderError, match=message):
        runfolder.noise_figures(_noise(tmp_path, text))
