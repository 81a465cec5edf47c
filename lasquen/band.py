# ============================================================================
# band.py   band margin, code step and supply pushing
# ============================================================================

import math

BAND_LOW_MHZ = 2400.0
BAND_HIGH_MHZ = 2483.5


def _check(values, name):
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a value that is not finite")


def band_figures(frequency_by_code):
    """Margin of the best code inside the band and the largest adjacent step, in MHz.

    A negative margin means no code lands in the band.
    """
    if len(frequency_by_code) < 2:
        raise ValueError(f"band needs at least two codes, got {len(frequency_by_code)}")
    codes = sorted(frequency_by_code)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"band codes are not adjacent: {codes}")
    values = [frequency_by_code[code] for code in codes]
    _check(values, "frequency_by_code")
    margin = max(min(f - BAND_LOW_MHZ, BAND_HIGH_MHZ - f) for f in values)
    step = max(abs(b - a) for a, b in zip(values, values[1:]))
    return margin, step


def pushing_mhz_per_v(points):
    """Supply pushing from two (supply in V, frequency in MHz) points."""
    if len(points) != 2:
        raise ValueError(f"pushing needs two supply points, got {len(points)}")
    (v_a, f_a), (v_b, f_b) = sorted(points)
    _check([v_a, f_a, v_b, f_b], "points")
    if v_b - v_a < 0.1:
        raise ValueError("supply points are less than 0.1 V apart")
    return abs(f_b - f_a) / (v_b - v_a)
