# ============================================================================
# test_logic_cosim.py   logic bench's d_cosim image from a mixed-case path
# ============================================================================

import importlib.util
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest

from lasquen.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_bench)

# The bench's own requests, clock and bridges, without the model, up to just
# past the first ready edge (edge 11, 359.4 ns).
STOP_NS = 400
CONTROL = f"""\
.control
tran 1n {STOP_NS}n
wrdata pins.txt v(enp) v(txp) v(ready)
echo "cosim pins done"
.endc
.end
"""


def run_logic(folder, netlist):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    (folder / "run.sp").write_text("* logic netlist from a mixed-case folder\n"
                                   ".param vdd = 1.8\n" + netlist + CONTROL)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=20)
    if result.returncode != 0 or "cosim pins done" not in result.stdout:
        pytest.fail(f"ngspice exit {result.returncode}\n{result.stdout}\n{result.stderr}")
    time, pins = read_wrdata(folder / "pins.txt", ["en", "tx", "ready"])
    return np.asarray(time), pins


def _rises(time, signal):
    high = np.asarray(signal) > 0.9
    return time[1:][high[1:] & ~high[:-1]]


def test_image_is_loaded_from_a_path_with_capitals(tmp_path):
    folder = tmp_path / "LogicBench" / "Sequence"
    logic_bench.compile_cosim(folder)
    time, pins = run_logic(folder, logic_bench.logic_netlist())
    en_edge = logic_bench.edge(logic_bench.EN_ON) * 1e9
    ready_edge = logic_bench.edge(logic_bench.TX_OFF + 4) * 1e9
    assert _rises(time, pins["en"])[0] * 1e9 == pytest.approx(en_edge, abs=1.5)
    assert _rises(time, pins["ready"]) * 1e9 == pytest.approx([ready_edge], abs=1.5)


def test_an_absolute_image_path_with_capitals_is_lost(tmp_path):
    # The form the bench must avoid, as a check that the test above can fail.
    # Icarus reports the folded name and ngspice then waits on it for ever,
    # so the run is stopped once the report is seen.
    folder = tmp_path / "LogicBench" / "Sequence"
    image = logic_bench.compile_cosim(folder)
    netlist = logic_bench.logic_netlist().replace(f'["{logic_bench.COSIM_IMAGE}"]',
                                                  f'["{image}"]')
    assert str(image) in netlist
    (folder / "run.sp").write_text("* absolute image path\n.param vdd = 1.8\n" + netlist + CONTROL)
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    timer = threading.Timer(10, process.kill)
    timer.start()
    try:
        report = process.stderr.readline()
    finally:
        timer.cancel()
        process.kill()
        process.wait(timeout=10)
    assert f"{str(image).lower()}: Unable to open input file" in report
