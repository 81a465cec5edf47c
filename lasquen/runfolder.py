# ============================================================================
# runfolder.py   bench data from a sign-off run folder
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lasquen.band import tank_frequency_mhz
from lasquen.model import CODES
from lasquen.results import extracted_cells
from lasquen.waveform import read_wrdata

BLOCK_NAMES = {
    "lasquen_gm":   "transconductor",
    "lasquen_bank": "bank",
    "lasquen_bias": "bias",
    "lasquen_ctap": "centre tap",
    "lasquen_buf":  "buffer",
}

DECKS        = ("header.cir", "header.spice", "run.sp")
LOOPGAIN     = "loopgain.txt"
NOISE        = "noise_figures.txt"
NOISE_FIELDS = ("f0_hz", "q_loaded", "output_noise_v2_hz", "rp_ohm", "p_sig_w")
SUPPLY_TOL_V = 1e-3


class RunFolderError(ValueError):
    """A run folder that lacks the data a plot needs, or holds it garbled."""


@dataclass
class Point:
    folder: Path
    corner: str
    vdd: float
    temp: float

    def where(self):
        return f"{self.corner}, {self.vdd:.2f} V, {self.temp:g} C"


# ----------------------------------------------------------------------------
# Run and points
# ----------------------------------------------------------------------------

def spec_folder(run):
    run = Path(run)
    if not run.is_dir():
        raise RunFolderError(f"{run}: no such run folder")
    spec = run / "spec"
    if not spec.is_dir():
        raise RunFolderError(f"{run}: no spec/ folder, so not a sign-off run")
    return spec


def netlist_kind(run):
    """'schematic', or which blocks the run simulated from their extraction.

    signoff writes 'schematic' in values.csv for netlists that the project
    extracts itself, so the netlists kept beside spec/ decide.
    """
    run = Path(run)
    spec_folder(run)
    if not (run / "netlists").is_dir():
        raise RunFolderError(f"{run}: no netlists/ folder, so schematic and extracted "
                             "blocks cannot be told apart")
    cells = extracted_cells(run / "spec" / "values.csv")
    if not cells:
        return "schematic"
    names = [BLOCK_NAMES.get(cell, cell) for cell in cells]
    names.sort(key=lambda name: name != "transconductor")
    return " and ".join(names) + " extracted, other blocks schematic"


def deck_conditions(folder):
    """Supply and temperature of the deck that ran in a point folder."""
    for name in DECKS:
        path = folder / name
        if path.is_file():
            text = path.read_text(errors="replace")
            supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
            temps = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
            if not supplies or not temps:
                raise RunFolderError(f"{path}: no .param vdd or .temp line")
            try:
                return float(supplies[-1]), float(temps[-1])
            except ValueError:
                raise RunFolderError(f"{path}: cannot read vdd {supplies[-1]!r} "
                                     f"or temp {temps[-1]!r}") from None
    raise RunFolderError(f"{folder}: none of {', '.join(DECKS)}, so its supply is unknown")


def points(run, bench):
    """Every point folder of a bench, as signoff names them (tt, tt_vdd_1.62)."""
    folder = spec_folder(run) / bench
    if not folder.is_dir():
        raise RunFolderError(f"{Path(run)}: the run has no {bench} bench")
    found = []
    for path in sorted(folder.iterdir()):
        if path.is_dir():
            corner = re.sub(r"(_(vdd|temp)_[-+0-9.e]+)+$", "", path.name)
            found.append(Point(path, corner, *deck_conditions(path)))
    if not found:
        raise RunFolderError(f"{folder}: no run folders")
    return found


def point(run, bench, corner, vdd):
    """The folder of one bench at one corner and supply."""
    for candidate in points(run, bench):
        if candidate.corner == corner and abs(candidate.vdd - vdd) < SUPPLY_TOL_V:
            return candidate
    raise RunFolderError(f"{Path(run)}: {bench} has no run at {corner} and {vdd:.2f} V")


# ----------------------------------------------------------------------------
# Bench data
# ----------------------------------------------------------------------------

def printed_figures(path):
    """'name = value' lines of a bench's log, in order."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunFolderError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunFolderError(f"{path}: {match.group(1)} = {match.group(2)!r} "
                                     "is not a number") from None
    return figures


def model_sweep_mhz(folder):
    """Model frequency in MHz by bank code from the model_sweep bench's log."""
    path = folder / "command.log"
    figures = printed_figures(path)
    missing = [code for code in CODES if f"code{code}_mhz" not in figures]
    if missing:
        raise RunFolderError(f"{path}: no frequency for codes {missing}")
    table = {code: figures[f"code{code}_mhz"] for code in CODES}
    if not all(math.isfinite(value) and value > 0 for value in table.values()):
        raise RunFolderError(f"{path}: a code frequency is not a positive number")
    return table


def band_mhz(folder):
    """Transistor frequency in MHz by bank code, measured as freq_post.py does."""
    files = {}
    for path in folder.glob("band_*.txt"):
        code = path.stem.split("_")[1]
        if code.isdigit():
            files[int(code)] = path
    if not files:
        raise RunFolderError(f"{folder}: no band_CODE.txt files")
    return {code: tank_frequency_mhz(path)[0] for code, path in sorted(files.items())}


def loopgain_curve(folder):
    """Frequency in Hz, opened-loop magnitude and phase in degrees."""
    frequency, data = read_wrdata(folder / LOOPGAIN, ("hm", "ph"))
    if frequency.size < 3:
        raise RunFolderError(f"{folder / LOOPGAIN}: {frequency.size} points")
    return frequency, data["hm"], data["ph"]


def zero_phase(frequency, magnitude, phase):
    """Frequency and magnitude where the phase first crosses zero.

    Both are interpolated linearly between points, as ngspice's meas does
    for 'when ph=0' and 'find hm at=f0'.
    """
    sign = np.sign(phase)
    crossings = np.flatnonzero((sign[:-1] == 0) | (sign[:-1] * sign[1:] < 0))
    if crossings.size == 0:
        raise RunFolderError("the opened-loop phase never crosses zero")
    index = crossings[0]
    if phase[index] == 0:
        return float(frequency[index]), float(magnitude[index])
    share = phase[index] / (phase[index] - phase[index + 1])
    f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
    gain = magnitude[index] + share * (magnitude[index + 1] - magnitude[index])
    return float(f0), float(gain)


def noise_figures(folder):
    """The five figures of the noise bench, by name."""
    path = folder / NOISE
    try:
        fields = path.read_text().split()
    except OSError as error:
        raise RunFolderError(f"{path}: cannot read ({error.strerror})") from None
    if len(fields) != len(NOISE_FIELDS):
        raise RunFolderError(f"{path}: {len(fields)} fields, expected {len(NOISE_FIELDS)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RunFolderError(f"{path}: a field is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise RunFolderError(f"{path}: a figure is not a positive number")
    return dict(zip(NOISE_FIELDS, values))
