# ============================================================================
# test_header_sed.py   tests of the run deck header filter
# ============================================================================

import pathlib
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "header.sed"

DECK = """\
* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.option seed=1
.temp 27
.include cells.spice
.subckt lasquen_coil a b ct
.param inner = 2
lhalfa a ct 1.174n
.ends lasquen_coil
.param txlevel = {vdd}
.csparam fine = {fine}
vdd vdd 0 {vdd}
.options vntol=1e-9 abstol=1e-14
.control
.include not_in_control.spice
op
.endc
.PARAM vdd=1.62
.end
"""

HEADER = [
    ".param MC_MM_SWITCH=0",
    ".include /kit/models_fet.spice",
    ".option seed=1",
    ".temp 27",
    ".include cells.spice",
    ".param txlevel = {vdd}",
    ".options vntol=1e-9 abstol=1e-14",
    ".PARAM vdd=1.62",
]


def run(folder, deck):
    return subprocess.run(["sed", "-n", "-f", str(SCRIPT), deck], cwd=folder,
                          capture_output=True, text=True)


def test_header_lines_in_order(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert run(tmp_path, "run.sp").returncode == 0
    assert (tmp_path / "header.cir").read_text().splitlines() == HEADER


def test_late_parameter_follows_early(tmp_path):
    # a parameter given again after the deck body must stay last, so it wins
    (tmp_path / "run.sp").write_text(DECK)
    run(tmp_path, "run.sp")
    lines = (tmp_path / "header.cir").read_text().splitlines()
    assert lines.index(".PARAM vdd=1.62") > lines.index(".param txlevel = {vdd}")


@pytest.mark.parametrize("text", ["", "* title only\nvdd vdd 0 1.8\n.end\n"])
def test_deck_without_header_gives_nothing(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    run(tmp_path, "run.sp")
    assert (tmp_path / "header.cir").read_text() == ""


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, "run.sp").returncode != 0
