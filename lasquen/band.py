# ============================================================================
# band.py   band margin, code step and supply pushing
# ============================================================================

import math
from pathlib import Path

from lasquen.measure import frequency, ripple_pct
from lasquen.waveform import read_wrdata

BAND_LOW_MHZ      = 2400.0
BAND_HIGH_MHZ     = 2483.5
WINDOW_NS         = 30.0
STEADY_RIPPLE_PCT = 10.0


def _check(values, name):
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"{name} holds a value that is not finite")


def tank_frequency_mhz(path, window_ns=WINDOW_NS):
    """Frequency in MHz and mean supply of a wrdata file of v(tankp) v(tankn) v(vdd).

    The frequency is taken over the last window_ns of the file, or over the
    whole file when window_ns is None, for a run that saved its window alone.
    """
    path = Path(path)
    time, data = read_wrdata(path, ["vp", "vn", "vdd"])
    tank = data["vp"] - data["vn"]
    # The whole file's span, a part in 1e9 short so that rounding in the
    # conversion to ns cannot make it longer than the run.
    if window_ns is None:
        window_ns = (time[-1] - time[0]) * 1e9 * (1 - 1e-9) if len(time) > 1 else 0.0

    # A run still starting up reads low, so refuse it instead of reporting it.
    ripple = ripple_pct(time, tank, window_ns)
    if ripple > STEADY_RIPPLE_PCT:
        raise ValueError(f"{path.name}: envelope moves {ripple:.3g}% in the last "
                         f"{window_ns:g} ns, not yet in steady oscillation")
    return frequency(time, tank, window_ns) * 1e-6, float(data["vdd"].mean())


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
