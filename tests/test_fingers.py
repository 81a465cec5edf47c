# ============================================================================
# test_fingers.py   parallel finger merge of extracted netlists
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from lasquen.fingers import merge_fingers, spice_number

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """\
* extracted
.subckt pair a b g vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0 w=5 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.18
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X4 a b vss sky130_fd_pr__res_high_po w=0.35 l=10
C0 a b 1e-15
.ends pair
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xf")]


def params(words):
    return dict(word.split("=") for word in words[6:])


def test_swapped_fingers_merge_with_their_areas():
    merged = merge_fingers(NETLIST.splitlines())
    found = devices(merged)
    assert len(found) == 3
    pair = [words for words in found if params(words)["l"] == "0.15"
            and words[1:4] == ["a", "g", "s"]]
    assert len(pair) == 1
    values = params(pair[0])
    assert values["w"] == "5"
    assert values["m"] == "2" and values["mult"] == "2"
    assert "nf" not in values
    # X1 is drawn source first, so its source area lands on the drain side
    assert float(values["ad"]) == pytest.approx((1 + 0) / 2)
    assert float(values["as"]) == pytest.approx((2 + 3) / 2)
    assert float(values["pd"]) == pytest.approx((4 + 0) / 2)
    assert float(values["ps"]) == pytest.approx((6 + 8) / 2)


def test_suffixed_areas_are_scaled():
    # Magic writes the area of a large shared diffusion with a k suffix
    lines = ["X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=478.7 ps=3.14636k w=5 l=0.15",
             "X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0 ps=0 w=5 l=0.15"]
    values = params(devices(merge_fingers(lines))[0])
    assert float(values["ps"]) == pytest.approx(3146.36 / 2)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3M") == pytest.approx(3e-3)
    assert spice_number("15f") == pytest.approx(15e-15)
    with pytest.raises(ValueError):
        spice_number("1x")


def test_other_length_or_net_stays_apart():
    found = devices(merge_fingers(NETLIST.splitlines()))
    assert sorted(params(words)["m"] for words in found) == ["1", "1", "2"]
    assert any(words[1] == "b" for words in found)


def test_passive_lines_pass_through():
    merged = merge_fingers(NETLIST.splitlines())
    assert "X4 a b vss sky130_fd_pr__res_high_po w=0.35 l=10" in merged
    assert "C0 a b 1e-15" in merged
    assert merged[1].startswith(".subckt") and merged[-1] == ".ends pair"


@pytest.mark.parametrize("text", [None, "* no subcircuit\nC0 a b 1f\n"])
def test_missing_or_empty_input_fails(tmp_path, text):
    source = tmp_path / "in.spice"
    if text is not None:
        source.write_text(text)
    result = subprocess.run([sys.executable, "-m", "lasquen.fingers", str(source),
                             str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
