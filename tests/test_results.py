"""Table of results by corner (lasquen.results)."""

from pathlib import Path

import pytest

from lasquen.results import read_rows, read_values, table

CASE = Path(__file__).parent / "cases" / "results"


def lines():
    rows = read_rows(CASE / "signoff" / "case.toml")
    return {line.split(" | ")[0].strip("| "): line
            for line in table(rows, read_values(CASE / "values.csv")).splitlines()[2:]}


def test_rows_come_from_the_included_limits_then_the_configuration():
    names = [spec["name"] for spec in read_rows(CASE / "signoff" / "case.toml")]
    assert names == ["gain", "delay", "leak", "own_gain"]


def test_minimum_row_takes_the_least_in_either_order():
    # tt lists the larger value first, fast_hot the smaller
    assert lines()["gain"] == ("| gain | at least 2 |  | 1.5 |  |  | 1.25 "
                               "| missed at tt, fast_hot |")


def test_maximum_row_takes_the_greatest_in_either_order():
    # tt lists the smaller value first, slow_hot the larger
    assert lines()["delay"] == ("| delay | at most 100 | ns | 80 |  | 120 |  "
                                "| missed at slow_hot |")


def test_row_without_figures_and_stretch_mark():
    assert lines()["leak"] == "| leak | at most 1 (stretch) |  |  |  |  |  | no figure |"
    assert lines()["own_gain"].endswith("| 1.5 |  |  |  | met |")


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ngain,tt,1.5x,,schematic\n",            # not a number
    "row,where,value,unit,netlist\ngain,nokit_corner,1.5,,schematic\n",   # unknown corner
    "name,value\ngain,1.5\n",                                              # wrong header
])
def test_unreadable_values_fail(tmp_path, text):
    bad = tmp_path / "values.csv"
    bad.write_text(text)
    with pytest.raises(ValueError):
        read_values(bad)


def test_figure_for_an_unnamed_row_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nother,tt,1.5,,schematic\n")
    with pytest.raises(ValueError):
        table(read_rows(CASE / "signoff" / "case.toml"), read_values(bad))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_values(CASE / "absent.csv")
