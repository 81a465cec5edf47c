# ============================================================================
# test_logic.py   tests of the reset test reader
# ============================================================================

import pathlib

import pytest

from lasquen.logic import LogicError, reset_unknowns

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "logic"


def read(name):
    return (CASE / name).read_text()


def test_clean_reset_has_no_unknown_output():
    assert reset_unknowns(read("reset_clean.txt")) == 0


def test_ready_left_out_of_reset_counts_five():
    # ready unknown at the asynchronous check and at four clocks in reset
    assert reset_unknowns(read("reset_unknown_ready.txt")) == 5


def test_garbled_count_is_refused():
    with pytest.raises(LogicError, match="line 4"):
        reset_unknowns(read("reset_garbled.txt"))


def test_missing_check_is_refused():
    with pytest.raises(LogicError, match="expected 2"):
        reset_unknowns(read("reset_gap.txt"))


def test_output_without_closing_line_is_refused():
    with pytest.raises(LogicError, match="no closing line"):
        reset_unknowns(read("reset_truncated.txt"))


def test_missing_output_is_refused():
    with pytest.raises(LogicError):
        reset_unknowns("")
    with pytest.raises(FileNotFoundError):
        read("reset_absent.txt")


def test_closing_totals_must_match_the_lines():
    text = read("reset_clean.txt").replace("checks 15 unknown 0", "checks 15 unknown 2")
    with pytest.raises(LogicError, match="closing line"):
        reset_unknowns(text)


def test_run_phase_is_required():
    lines = [line for line in read("reset_clean.txt").splitlines() if " run " not in line]
    lines[-1] = "reset_done checks 5 unknown 0"
    with pytest.raises(LogicError, match="no run check"):
        reset_unknowns("\n".join(lines))
