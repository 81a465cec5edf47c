"""Deck rewriting of benches/tankloss.py (run record R2)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tankloss", ROOT / "benches" / "tankloss.py")
tankloss = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tankloss)

LINES = (ROOT / "tests" / "cases" / "tankloss_run.sp").read_text().splitlines()


def test_variant_drops_its_part_and_the_code_search():
    text = tankloss.deck(LINES, ["xbuf"], 2.4336e9, 9)
    assert "xbuf" not in text and "xgm a b" in text
    assert "ac lin 201" not in text and "ac lin 1401" not in text
    # the bank is held at the run's code through the code word
    assert "alter vcode = 9\n" in text
    assert "ac lin 3 2.433600e+09 2.433600e+09 1" in text
    assert "set tl = $&v(txlevel)\nalter vtxol = $tl\n" in text
    assert "gm_ms" not in text


def test_complete_deck_keeps_every_instance():
    text = tankloss.deck(LINES, [], 2.45e9, 8)
    assert "xbuf a b" in text and "xgm a b" in text


def test_changed_measurement_block_fails():
    garbled = [l for l in LINES if not l.startswith("set gains")]
    with pytest.raises(SystemExit):
        tankloss.deck(garbled, [], 2.45e9, 8)
