# ============================================================================
# test_waveform.py   tests of the ngspice wrdata reader
# ============================================================================

import numpy as np
import pytest

from lasquen.waveform import WaveformError, read_wrdata

GOOD = """\
 0.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e+00
 1.00000000e-12  2.00000000e+00  1.00000000e-12 -2.00000000e+00
 2.00000000e-12  3.00000000e+00  2.00000000e-12 -3.00000000e+00
"""


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    time, data = read_wrdata(write(tmp_path, GOOD), ["vp", "vn"])
    assert np.array_equal(time, [0, 1e-12, 2e-12])
    assert np.array_equal(data["vp"], [1, 2, 3])
    assert np.array_equal(data["vn"], [-1, -2, -3])


def test_header_accepted(tmp_path):
    header = " time  v(tankp)  time  v(tankn)\n"
    time, data = read_wrdata(write(tmp_path, header + GOOD), ["vp", "vn"])
    assert time.size == 3
    assert data["vn"][-1] == -3


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["vp", "vn"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


def test_non_numeric_line(tmp_path):
    text = GOOD.replace("2.00000000e+00  1.00000000e-12", "2.0x  1.00000000e-12")
    with pytest.raises(WaveformError, match="non-numeric"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


def test_short_line(tmp_path):
    text = GOOD + " 3.00000000e-12  4.0  3.00000000e-12\n"
    with pytest.raises(WaveformError, match=":4: 3 columns"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


def test_time_not_increasing(tmp_path):
    text = GOOD + " 1.50000000e-12  4.0  1.50000000e-12  -4.0\n"
    with pytest.raises(WaveformError, match="not increasing at data row 4"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


def test_repeated_time(tmp_path):
    text = GOOD + " 2.00000000e-12  4.0  2.00000000e-12  -4.0\n"
    with pytest.raises(WaveformError, match="not increasing"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


@pytest.mark.parametrize("names", [["vp"], ["vp", "vn", "outp"]])
def test_column_count_mismatch(tmp_path, names):
    with pytest.raises(WaveformError, match="columns, expected"):
        read_wrdata(write(tmp_path, GOOD), names)


def test_scale_columns_disagree(tmp_path):
    text = GOOD.replace("1.00000000e-12 -2", "1.10000000e-12 -2")
    with pytest.raises(WaveformError, match="scale columns"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])


def test_header_wrong_width(tmp_path):
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(write(tmp_path, " time v(tankp)\n" + GOOD), ["vp", "vn"])


def test_nan_rejected(tmp_path):
    text = GOOD.replace("3.00000000e+00  2", "nan  2")
    with pytest.raises(WaveformError, match="non-finite"):
        read_wrdata(write(tmp_path, text), ["vp", "vn"])
