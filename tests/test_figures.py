# ============================================================================
# test_figures.py   tests of the figure lines
# ============================================================================

import io
import math

import pytest

from lasquen.figures import print_figures


def test_figures_print_in_order():
    stream = io.StringIO()
    print_figures([("t90_ns", 16.5249), ("failures", 0)], stream)
    assert stream.getvalue() == "t90_ns = 16.5249\nfailures = 0\n"


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_a_value_that_is_not_finite_prints_nothing(bad):
    stream = io.StringIO()
    with pytest.raises(ValueError):
        print_figures([("swing_mv", 600.0), ("freq_ghz", bad)], stream)
    assert stream.getvalue() == ""
