# ============================================================================
# test_bank_step.py   tests of the bank capacitance step figure
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("bank_step_post", ROOT / "benches" / "bank_step_post.py")
bank_step_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bank_step_post)


def ladder(step=38.0, base=1100.0, code=None, extra=0.0):
    table = {k: base + step * k for k in range(16)}
    if code is not None:
        for k in range(code, 16):
            table[k] += extra
    return table


def test_uniform_ladder_gives_its_step():
    assert bank_step_post.largest_step(ladder(38.0)) == pytest.approx(38.0)


def test_largest_step_found_anywhere():
    assert bank_step_post.largest_step(ladder(38.0, code=8, extra=40.0)) == pytest.approx(78.0)
    assert bank_step_post.largest_step(ladder(38.0, code=1, extra=40.0)) == pytest.approx(78.0)


def test_step_is_not_halved_or_doubled():
    table = ladder(30.0)
    assert bank_step_post.largest_step(table) == pytest.approx(30.0)
    assert bank_step_post.largest_step({k: 2 * v for k, v in table.items()}) == pytest.approx(60.0)


@pytest.mark.parametrize("table", [
    {},
    {k: 1000.0 + 38 * k for k in range(15)},
    {k: 1000.0 - 38 * k for k in range(16)},
    ladder(38.0, code=8, extra=-60.0),
])
def test_bad_tables_are_refused(table):
    with pytest.raises(ValueError):
        bank_step_post.largest_step(table)


def test_read_table_round_trip(tmp_path):
    path = tmp_path / "bank_c.txt"
    path.write_text("# code cdiff_ff\n" + "".join(f"{k} {1100 + 40 * k}\n" for k in range(16)))
    assert bank_step_post.largest_step(bank_step_post.read_table(path)) == pytest.approx(40.0)


@pytest.mark.parametrize("text", ["0 12 13\n", "0 abc\n", "x 12\n", "0 nan\n", "0 12\n0 13\n"])
def test_read_table_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "bank_c.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        bank_step_post.read_table(path)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_step_post.main() == 1
    assert "bank_step_post" in capsys.readouterr().err


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "bank_c.txt").write_text("".join(f"{k} {1200 + 41.5 * k}\n" for k in range(16)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank_step_post.main() == 0
    assert capsys.readouterr().out.strip() == "step_ff = 41.5"
