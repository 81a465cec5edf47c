# ============================================================================
# test_results.py   tests of the results table
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from lasquen import results
from lasquen.results import (
    Point,
    ResultsError,
    expected_points,
    parse_where,
    read_config,
    read_values,
    table,
    typical_benches,
)

ROOT   = Path(__file__).resolve().parents[1]
CASE   = ROOT / "tests" / "cases" / "results"
CONFIG = CASE / "signoff" / "case.toml"
HEADER = "row,where,value,unit,netlist\n"


def cells(typical=CASE / "typical.csv"):
    config = read_config(CONFIG)
    run = read_values(CASE / "values.csv")
    text = table(config, run, read_values(typical) if typical else None)
    rows = {}
    for line in text.splitlines()[4:]:
        fields = [field.strip() for field in line.strip("|").split("|")]
        rows[fields[0]] = dict(zip(["limit", "unit", "netlist", "typical", "from",
                                    "tt", "slow_hot", "fast_hot", "status"], fields[1:]))
    return rows


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Configuration and points
# ----------------------------------------------------------------------------

def test_rows_and_corners_come_from_the_included_limits_then_the_configuration():
    config = read_config(CONFIG)
    assert [spec["name"] for spec in config.rows] == [
        "gain", "delay", "leak", "offset", "offset_mismatch", "own_gain", "current"]
    assert config.corner_names() == ["tt", "slow_hot", "fast_hot"]


def test_expected_points():
    config = read_config(CONFIG)
    rows = {spec["name"]: spec for spec in config.rows}
    assert expected_points(config, rows["gain"]) == [
        Point(corner, (("vdd", vdd),), None)
        for corner in ("tt", "slow_hot", "fast_hot") for vdd in (1.62, 1.98)]
    assert expected_points(config, rows["leak"]) == [
        Point(corner, (("temp", 85.0),), None) for corner in ("tt", "slow_hot", "fast_hot")]
    assert expected_points(config, rows["offset_mismatch"]) == [
        Point("tt", (), 1), Point("tt", (), 2)]
    assert expected_points(config, rows["current"]) == [Point("tt", (), None)]
    assert len(expected_points(config, rows["own_gain"])) == 3


def test_where_fields():
    assert parse_where("tt vdd=1.62") == Point("tt", (("vdd", 1.62),), None)
    assert parse_where("tt temp=85 vdd=1.8") == parse_where("tt vdd=1.8 temp=85")
    assert parse_where("tt vdd=1.8 sample 3") == Point("tt", (("vdd", 1.8),), 3)
    assert parse_where("fast_hot") == Point("fast_hot", (), None)


def test_typical_benches_are_those_of_rows_moving_vdd():
    assert typical_benches(read_config(CONFIG)) == ["b", "m"]


# ----------------------------------------------------------------------------
# Worst figures and status
# ----------------------------------------------------------------------------

def test_minimum_row_takes_the_least_in_either_order():
    # tt lists the larger value first, fast_hot the smaller
    row = cells()["gain"]
    assert (row["tt"], row["slow_hot"], row["fast_hot"]) == ("1.5", "2.25", "1.25")
    assert row["status"] == "missed at tt, fast_hot"


def test_maximum_row_takes_the_greatest_in_either_order():
    # tt lists the smaller value first, slow_hot the larger
    row = cells()["offset"]
    assert (row["tt"], row["slow_hot"], row["fast_hot"]) == ("3", "4", "2.5")
    assert row["status"] == "met"


def test_missing_points_are_printed():
    row = cells()["delay"]
    assert (row["tt"], row["slow_hot"], row["fast_hot"]) == ("80", "120", "missing")
    assert row["status"] == ("missed at slow_hot; missing slow_hot vdd=1.98, "
                             "fast_hot vdd=1.62, fast_hot vdd=1.98")


def test_missing_sample_is_printed(tmp_path):
    sample = "offset_mismatch,tt sample 2,4.5,mV,schematic\n"
    text = (CASE / "values.csv").read_text().replace(sample, "")
    table_text = table(read_config(CONFIG), read_values(write(tmp_path, text)))
    (line,) = [line for line in table_text.splitlines() if line.startswith("| offset_mismatch ")]
    assert line.endswith("| 3.5 |  |  | missing tt sample 2 |")


@pytest.mark.parametrize("first, second", [("3.5", "4.5"), ("4.5", "3.5")])
def test_samples_take_the_worst_in_either_order(tmp_path, first, second):
    text = (CASE / "values.csv").read_text()
    text = text.replace("tt sample 1,3.5", f"tt sample 1,{first}")
    text = text.replace("tt sample 2,4.5", f"tt sample 2,{second}")
    table_text = table(read_config(CONFIG), read_values(write(tmp_path, text)))
    (line,) = [line for line in table_text.splitlines() if line.startswith("| offset_mismatch ")]
    assert line.endswith("| 4.5 |  |  | met |")


def test_row_without_figures_and_stretch_mark():
    row = cells()["leak"]
    assert row["limit"] == "at most 1 (stretch)"
    assert row["status"] == "no figure"
    assert row["tt"] == row["typical"] == ""
    assert row["from"] == "none"


def test_rows_at_some_corners():
    row = cells()["current"]
    assert (row["tt"], row["slow_hot"], row["fast_hot"]) == ("7.5", "", "")
    assert row["status"] == "met"
    assert row["netlist"] == "schematic"


# ----------------------------------------------------------------------------
# Typical column
# ----------------------------------------------------------------------------

def test_typical_comes_from_the_sign_off_run_where_it_has_the_point():
    # gain has no tt 1.80 V point of its own, own_gain has one on the same figure
    rows = cells()
    assert (rows["gain"]["typical"], rows["gain"]["from"]) == ("1.5", "sign-off")
    assert (rows["own_gain"]["typical"], rows["own_gain"]["from"]) == ("1.5", "sign-off")
    assert (rows["current"]["typical"], rows["current"]["from"]) == ("7.5", "sign-off")


def test_typical_comes_from_the_typical_run_otherwise():
    rows = cells()
    assert (rows["delay"]["typical"], rows["delay"]["from"]) == ("75", "typical")
    assert (rows["offset"]["typical"], rows["offset"]["from"]) == ("2.75", "typical")
    assert (rows["offset_mismatch"]["typical"], rows["offset_mismatch"]["from"]) == (
        "2.75", "typical")


def test_typical_left_empty_without_the_typical_run():
    rows = cells(typical=None)
    assert (rows["delay"]["typical"], rows["delay"]["from"]) == ("", "none")
    assert rows["gain"]["from"] == "sign-off"


@pytest.mark.parametrize("first, second", [("70", "75"), ("75", "70")])
@pytest.mark.parametrize("sense, expected", [("max", "75"), ("min", "70")])
def test_typical_takes_the_worst_in_either_order(tmp_path, first, second, sense, expected):
    config = write(tmp_path, f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                             f'[[spec]]\nname = "r"\nfigure = "b.x"\n{sense} = 72\n'
                             f'at = {{vdd = [1.62]}}\n', "case.toml")
    signoff = write(tmp_path, HEADER + "r,tt vdd=1.62,71,,schematic\n")
    typical = write(tmp_path, HEADER + f"r,tt vdd=1.8,{first},,schematic\n"
                                       f"r,tt temp=85 vdd=1.8,1,,schematic\n"
                                       f"r,tt vdd=1.8,{second},,schematic\n", "typical.csv")
    text = table(read_config(config), read_values(signoff), read_values(typical))
    assert f"| {expected} | typical | 71 |" in text.splitlines()[-1]


def test_table_names_both_runs():
    text = table(read_config(CONFIG), read_values(CASE / "values.csv"),
                 read_values(CASE / "typical.csv"))
    first = text.splitlines()[0]
    assert str(CASE / "values.csv") in first and str(CASE / "typical.csv") in first
    assert "tt, 1.80 V and 27 C" in first


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    HEADER + "gain,tt vdd=1.62,1.5x,,schematic\n",     # not a number
    HEADER + "gain,tt vdd=1.62,nan,,schematic\n",      # not finite
    HEADER + "gain,,1.5,,schematic\n",                 # no point
    HEADER + "gain,tt vdd,1.5,,schematic\n",           # condition without a value
    HEADER + "gain,tt sample x,1.5,,schematic\n",      # sample without a number
    HEADER + "gain,tt vdd=1.62\n",                     # short line
    "name,value\ngain,1.5\n",                          # wrong header
    "",                                                # empty file
])
def test_unreadable_values_fail(tmp_path, text):
    with pytest.raises(ResultsError):
        read_values(write(tmp_path, text))


@pytest.mark.parametrize("line", [
    "other,tt,1.5,,schematic",                 # row the configuration does not name
    "gain,nokit_corner vdd=1.62,1.5,,schematic",  # unknown corner
    "gain,tt vdd=1.8,1.5,,schematic",          # supply the row does not ask for
    "gain,tt vdd=1.62 sample 1,1.5,,schematic",   # sample on a row without samples
    "current,slow_hot,7,mA,schematic",         # corner outside the row's list
])
def test_figure_the_configuration_does_not_ask_for_fails(tmp_path, line):
    path = write(tmp_path, (CASE / "values.csv").read_text() + line + "\n")
    with pytest.raises(ResultsError):
        table(read_config(CONFIG), read_values(path))


def test_typical_run_with_unnamed_row_fails(tmp_path):
    typical = write(tmp_path, HEADER + "other,tt vdd=1.8,1,,schematic\n")
    with pytest.raises(ResultsError):
        table(read_config(CONFIG), read_values(CASE / "values.csv"), read_values(typical))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_values(CASE / "absent.csv")


def test_no_sign_off_run_is_one_sentence(tmp_path, capsys):
    code = results.main(["table", str(tmp_path / "values.csv"), str(CONFIG)])
    output = capsys.readouterr()
    assert code == 1
    assert output.out == ""
    assert output.err.strip() == (f"There is no sign-off run to tabulate, because "
                                  f"{tmp_path / 'values.csv'} does not exist.")


def test_missing_typical_run_fails(tmp_path, capsys):
    code = results.main(["table", str(CASE / "values.csv"), str(CONFIG),
                         "--typical", str(tmp_path / "typical.csv")])
    assert code == 1
    assert "no typical run" in capsys.readouterr().err


def test_module_prints_the_table():
    result = subprocess.run(
        [sys.executable, "-m", "lasquen.results", "table", str(CASE / "values.csv"),
         str(CONFIG), "--typical", str(CASE / "typical.csv")],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "| delay | at most 100 | ns | schematic | 75 | typical | 80 | 120 | missing |" \
        in result.stdout


# ----------------------------------------------------------------------------
# Netlist label
# ----------------------------------------------------------------------------

def _run_folder(tmp_path, headers):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    netlists = tmp_path / "run" / "netlists"
    netlists.mkdir()
    for name, first in headers.items():
        (netlists / name).write_text(first + "\n.subckt x a\n.ends x\n")
    values = spec / "values.csv"
    values.write_text(HEADER + "r,tt,1,,schematic\n")
    return values


def test_project_extraction_is_labelled_extracted(tmp_path):
    values = _run_folder(tmp_path, {
        "lasquen_gm.spice": "* lasquen_gm, extracted by the project",
        "lasquen_buf.schematic.spice": "* lasquen_buf"})
    run = read_values(values)
    assert run.extracted == ["lasquen_gm"]
    assert run.netlists["r"] == {"extracted"}


def test_schematic_run_keeps_its_label(tmp_path):
    values = _run_folder(tmp_path, {"lasquen_buf.schematic.spice": "* lasquen_buf"})
    run = read_values(values)
    assert run.extracted == []
    assert run.netlists["r"] == {"schematic"}


# ----------------------------------------------------------------------------
# Datasheet table and netlist kinds
# ----------------------------------------------------------------------------

def _sheet(typical=CASE / "typical.csv"):
    config = read_config(CONFIG)
    text = results.datasheet(config, read_values(CASE / "values.csv"),
                             read_values(typical) if typical else None)
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) <= {"=", " "}
    return {line.split()[0]: line.split() for line in lines[3:-1]}


def test_datasheet_gives_least_typical_and_greatest():
    rows = _sheet()
    assert rows["gain"][1:4] == ["1.25", "1.5", "3.5"]
    assert rows["delay"][1:5] == ["ns", "40", "75", "120"]


def test_datasheet_leaves_out_rows_without_figures():
    rows = _sheet()
    assert all(name in {spec["name"] for spec in read_config(CONFIG).rows} for name in rows)
    assert "gain" in rows


def test_model_bench_rows_say_model(tmp_path):
    spec = {"name": "band_model", "figure": "model_sweep.margin_mhz", "min": 0}
    run = read_values(write(tmp_path, HEADER + "gain,tt vdd=1.62,2.5,,schematic\n"))
    assert results.netlist_kind(spec, run) == "model"
    spec = {"name": "logic_reset", "figure": "logic.unknown_outputs", "max": 0}
    assert results.netlist_kind(spec, run) == "RTL"
    spec = {"name": "logic_bench", "figure": "logic.failures", "max": 0}
    assert results.netlist_kind(spec, run) == "RTL and model"
    spec = {"name": "gain", "figure": "loopgain_tx.gain", "min": 2}
    assert results.netlist_kind(spec, run) == "schematic"


def test_datasheet_with_no_figures_fails(tmp_path):
    config = read_config(CONFIG)
    run = read_values(write(tmp_path, HEADER))
    with pytest.raises(ResultsError):
        results.datasheet(config, run)
