# ============================================================================
# test_coil.py   fit check of the lumped coil model
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lasquen.waveform import read_wrdata

COIL = Path(__file__).resolve().parents[1] / "spice" / "lasquen_coil.spice"
FREQUENCY = 2.4e9
INDUCTANCE = 2.42e-9
QUALITY = 9.3
SELF_RESONANCE_MINIMUM = 10e9

# ct is held by an ideal source, and the floating 1 A drive between a and b
# is balanced by the symmetry of the model.
DECK = """\
lasquen_coil differential impedance
.option num_threads=1
.include {coil}
xcoil a b ct lasquen_coil
vct   ct 0 dc 0.9
idrv  b  a dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
let zr = real(v(a) - v(b))
let zi = imag(v(a) - v(b))
wrdata {spot} zr zi
ac lin 3901 1g 40g
let zi = imag(v(a) - v(b))
wrdata {sweep} zi
.endc
.end
"""


def run_coil(folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    spot, sweep = folder / "spot.txt", folder / "sweep.txt"
    deck = folder / "coil.sp"
    deck.write_text(DECK.format(coil=COIL, frequency=FREQUENCY, spot=spot, sweep=sweep))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice exit {result.returncode}\n{result.stdout}\n{result.stderr}")
    return read_wrdata(spot, ["zr", "zi"]), read_wrdata(sweep, ["zi"])


@pytest.fixture(scope="module")
def coil(tmp_path_factory):
    return run_coil(tmp_path_factory.mktemp("coil"))


def test_inductance_and_q(coil):
    (frequency, spot), _ = coil
    assert frequency == pytest.approx([FREQUENCY])
    resistance, reactance = spot["zr"][0], spot["zi"][0]
    assert reactance / (2 * math.pi * FREQUENCY) == pytest.approx(INDUCTANCE, rel=0.01)
    assert reactance / resistance == pytest.approx(QUALITY, rel=0.01)


def test_self_resonance(coil):
    _, (frequency, sweep) = coil
    reactance = sweep["zi"]
    falling = np.flatnonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))
    assert falling.size > 0, "no self-resonance below 40 GHz"
    k = falling[0]
    resonance = frequency[k] + reactance[k] / (reactance[k] - reactance[k + 1]) * (
        frequency[k + 1] - frequency[k])
    assert resonance > SELF_RESONANCE_MINIMUM
