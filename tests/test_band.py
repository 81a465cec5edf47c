# ============================================================================
# test_band.py   tests of band margin, step and pushing
# ============================================================================

import pytest

from lasquen.band import band_figures, pushing_mhz_per_v


def test_band_margin_and_step_known_values():
    margin, step = band_figures({6: 2470.0, 7: 2440.0, 8: 2405.0})
    assert margin == pytest.approx(40.0)
    assert step == pytest.approx(35.0)


def test_band_step_is_the_largest_in_either_order():
    assert band_figures({3: 2500.0, 4: 2480.0, 5: 2430.0})[1] == pytest.approx(50.0)
    assert band_figures({3: 2500.0, 4: 2450.0, 5: 2430.0})[1] == pytest.approx(50.0)


def test_band_margin_negative_when_no_code_lands():
    margin, _ = band_figures({0: 2380.0, 1: 2360.0})
    assert margin == pytest.approx(-20.0)


def test_band_margin_near_upper_edge():
    margin, _ = band_figures({0: 2480.0, 1: 2530.0})
    assert margin == pytest.approx(3.5)


@pytest.mark.parametrize("table", [{}, {4: 2440.0}, {1: 2400.0, 3: 2450.0},
                                   {1: 2400.0, 2: float("nan")}])
def test_band_rejects_bad_input(table):
    with pytest.raises(ValueError):
        band_figures(table)


def test_pushing_known_value_in_both_orders():
    assert pushing_mhz_per_v([(1.62, 2440.0), (1.98, 2458.0)]) == pytest.approx(50.0)
    assert pushing_mhz_per_v([(1.98, 2458.0), (1.62, 2440.0)]) == pytest.approx(50.0)
    assert pushing_mhz_per_v([(1.62, 2458.0), (1.98, 2440.0)]) == pytest.approx(50.0)


@pytest.mark.parametrize("points", [[], [(1.62, 2440.0)], [(1.8, 2440.0), (1.85, 2441.0)],
                                    [(1.62, 2440.0), (1.98, float("inf"))]])
def test_pushing_rejects_bad_input(points):
    with pytest.raises(ValueError):
        pushing_mhz_per_v(points)
