# ============================================================================
# __init__.py   Lasquen measurement package
# ============================================================================

from lasquen.leeson import leeson
from lasquen.measure import (
    MeasurementError,
    StartUp,
    envelope,
    frequency,
    out_swing_pct,
    ripple_pct,
    start_up,
    swing_pp,
    t90,
    window_pp,
)
from lasquen.waveform import WaveformError, read_wrdata

__all__ = [
    "MeasurementError",
    "StartUp",
    "WaveformError",
    "envelope",
    "frequency",
    "leeson",
    "out_swing_pct",
    "read_wrdata",
    "ripple_pct",
    "start_up",
    "swing_pp",
    "t90",
    "window_pp",
]
