# ============================================================================
# test_circuit_sed.py   tests of the run deck circuit filter
# ============================================================================

import pathlib
import subprocess

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "circuit.sed"

DECK = """\
* run at tt, 1.8 V, 27 C
.param vdd=1.8
.include cells.spice
vdd vdd 0 {vdd}
.control
remcirc
source circuit.cir
.endc
rload vdd 0 1k
.CONTROL
tran 4p 160n
.ENDC
.end
"""

CIRCUIT = [
    "* run at tt, 1.8 V, 27 C",
    ".param vdd=1.8",
    ".include cells.spice",
    "vdd vdd 0 {vdd}",
    "rload vdd 0 1k",
    ".end",
]


def run(folder):
    return subprocess.run(["sed", "-n", "-f", str(SCRIPT), "run.sp"], cwd=folder,
                          capture_output=True, text=True)


def test_control_blocks_left_out(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert run(tmp_path).returncode == 0
    assert (tmp_path / "circuit.cir").read_text().splitlines() == CIRCUIT


def test_title_line_stays_first(tmp_path):
    # ngspice reads the first line of a sourced file as its title
    (tmp_path / "run.sp").write_text(DECK)
    run(tmp_path)
    assert (tmp_path / "circuit.cir").read_text().startswith("* run at tt")


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path).returncode != 0
