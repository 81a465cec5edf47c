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


def test_ready_left_out_of_reset_counts_eight():
    # ready unknown at the asynchronous check and at four clocks in reset,
    # then still high at the three checks of the second reset
    assert reset_unknowns(read("reset_unknown_ready.txt")) == 8


def test_wrong_transmit_trim_in_reset_counts():
    # dr_tx resets to 9: bit 0 is wrong at each of the eight checks in reset
    assert reset_unknowns(read("reset_wrong_dr_tx.txt")) == 8


def test_wrong_count_is_summed_with_unknown_bits():
    text = read("reset_clean.txt").replace("reset 2 unknown 0 wrong 0", "reset 2 unknown 1 wrong 3")
    text = text.replace("checks 18 unknown 0 wrong 0", "checks 18 unknown 1 wrong 3")
    assert reset_unknowns(text) == 4


def test_reset_check_without_wrong_count_is_refused():
    text = read("reset_clean.txt").replace("again 1 unknown 0 wrong 0", "again 1 unknown 0")
    with pytest.raises(LogicError, match="without a wrong count"):
        reset_unknowns(text)
    text = read("reset_clean.txt").replace("run 3 unknown 0", "run 3 unknown 0 wrong 0")
    with pytest.raises(LogicError, match="with a wrong count"):
        reset_unknowns(text)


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
    for closing in ("checks 18 unknown 2 wrong 0", "checks 18 unknown 0 wrong 1",
                    "checks 17 unknown 0 wrong 0"):
        text = read("reset_clean.txt").replace("checks 18 unknown 0 wrong 0", closing)
        with pytest.raises(LogicError, match="closing line"):
            reset_unknowns(text)


def test_every_phase_is_required():
    for phase, checks in (("run", 8), ("again", 15)):
        lines = [line for line in read("reset_clean.txt").splitlines()
                 if f" {phase} " not in line]
        lines[-1] = f"reset_done checks {checks} unknown 0 wrong 0"
        with pytest.raises(LogicError, match=f"no {phase} check"):
            reset_unknowns("\n".join(lines))


def test_phases_out_of_order_are_refused():
    lines = read("reset_clean.txt").splitlines()
    reordered = lines[5:15] + lines[:5] + lines[15:]
    with pytest.raises(LogicError, match="after the run phase"):
        reset_unknowns("\n".join(reordered))
