# ============================================================================
# measure.py   oscillator start-up and steady-state measurements
# ============================================================================

from dataclasses import dataclass

import numpy as np

MINIMUM_CYCLES  = 10
T90_FRACTION    = 0.9
DECAY_FRACTION  = 0.5
DRIFT_LIMIT_PCT = 1.0


class MeasurementError(ValueError):
    """A waveform from which the figure cannot be measured."""


# ----------------------------------------------------------------------------
# Cycle detection
# ----------------------------------------------------------------------------

def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and signal shapes differ: {t.shape} {v.shape}")
    if t.size < 3:
        raise MeasurementError("fewer than three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time not increasing")
    return t, v


def _rising_crossings(t, x):
    """Sample indices just before each rising zero crossing, and the
    interpolated crossing times."""
    index = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    fraction = -x[index] / (x[index + 1] - x[index])
    return index, t[index] + fraction * (t[index + 1] - t[index])


def envelope(t, v, centre=None):
    """Per-cycle peak-to-peak of an oscillation.

    A cycle runs from one rising crossing of v - centre to the next, and its
    peak-to-peak is the largest minus the smallest sample inside it. centre
    defaults to the mean of v over the run. Returns the cycle mid-times and
    the peak-to-peak values, in the units of t and v.
    """
    t, v = _signal(t, v)
    x = v - (np.mean(v) if centre is None else float(centre))
    index, crossing = _rising_crossings(t, x)
    if index.size < 2:
        return np.empty(0), np.empty(0)

    # samples index[k]+1 .. index[k+1] form cycle k
    starts = index[:-1] + 1
    span = x[: index[-1] + 1]
    peak = np.maximum.reduceat(span, starts)
    trough = np.minimum.reduceat(span, starts)
    return 0.5 * (crossing[:-1] + crossing[1:]), peak - trough


def _last_window(t, v, window_ns):
    t, v = _signal(t, v)
    window = window_ns * 1e-9
    if window <= 0:
        raise MeasurementError(f"window of {window_ns} ns")
    if t[-1] - t[0] < window:
        raise MeasurementError(
            f"run of {(t[-1] - t[0]) * 1e9:.3g} ns is shorter than the {window_ns} ns window"
        )
    keep = t >= t[-1] - window
    return t[keep], v[keep]


def _window_envelope(t, v, window_ns):
    t, v = _last_window(t, v, window_ns)
    times, amplitude = envelope(t, v)
    if times.size < MINIMUM_CYCLES:
        raise MeasurementError(
            f"{times.size} cycles in the last {window_ns} ns, need {MINIMUM_CYCLES}"
        )
    return times, amplitude


# ----------------------------------------------------------------------------
# Logic edges
# ----------------------------------------------------------------------------

def rising_edge(t, v, level):
    """Time of the first rise of v through level, interpolated between samples.

    A signal that starts at or above level has no rise until it has fallen
    below it, so a pin that is high from the start does not give an edge at
    the first sample.
    """
    t, v = _signal(t, v)
    if not np.isfinite(level):
        raise MeasurementError(f"level of {level}")
    index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if index.size == 0:
        raise MeasurementError(f"no rise through {level:.4g}")
    first = index[0]
    fraction = (level - v[first]) / (v[first + 1] - v[first])
    return float(t[first] + fraction * (t[first + 1] - t[first]))


# ----------------------------------------------------------------------------
# Steady state
# ----------------------------------------------------------------------------

def swing_pp(t, v, window_ns=40):
    """Mean per-cycle peak-to-peak over the last window, in the units of v."""
    return float(np.mean(_window_envelope(t, v, window_ns)[1]))


def window_pp(t, v, window_ns=40):
    """Maximum minus minimum over the last window, in the units of v."""
    return float(np.ptp(_last_window(t, v, window_ns)[1]))


def ripple_pct(t, v, window_ns=40):
    """Envelope ripple over the last window, (max - min) / mean in percent."""
    amplitude = _window_envelope(t, v, window_ns)[1]
    return float((amplitude.max() - amplitude.min()) / amplitude.mean() * 100)


def frequency(t, v, window_ns=40):
    """Mean frequency in Hz from the rising crossings in the last window."""
    t, v = _last_window(t, v, window_ns)
    crossing = _rising_crossings(t, v - np.mean(v))[1]
    cycles = crossing.size - 1
    if cycles < MINIMUM_CYCLES:
        raise MeasurementError(
            f"{max(cycles, 0)} cycles in the last {window_ns} ns, need {MINIMUM_CYCLES}"
        )
    return float(cycles / (crossing[-1] - crossing[0]))


def out_swing_pct(t, outp, outn, vdd, window_ns=40):
    """Smaller of the two outputs' mean peak-to-peak, in percent of vdd.

    An output that makes fewer than the minimum number of cycles in the
    window is taken at its window maximum minus minimum, so that a held
    output reads near zero instead of failing.
    """
    if not vdd > 0:
        raise MeasurementError(f"vdd of {vdd}")
    swings = []
    for v in (outp, outn):
        window_t, window_v = _last_window(t, v, window_ns)
        amplitude = envelope(window_t, window_v)[1]
        if amplitude.size >= MINIMUM_CYCLES:
            swings.append(np.mean(amplitude))
        else:
            swings.append(np.ptp(window_v))
    return float(min(swings) / vdd * 100)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class StartUp:
    t90_ns: float
    final: float
    threshold: float
    crossing: float
    drift_pct: float


def _drift_pct(times, amplitude, window):
    offset = times - times.mean()
    slope = np.sum(offset * (amplitude - amplitude.mean())) / np.sum(offset * offset)
    return float(slope * window / amplitude.mean() * 100)


def start_up(t, v, t_enable, window_ns=40, centre=None):
    """The measurement behind t90, with its intermediate values.

    Returns a StartUp with t90_ns, the final amplitude and the 90% threshold
    (in the units of v), the crossing time (in the units of t) and the drift
    in percent. It raises MeasurementError where t90 does.
    """
    t, v = _signal(t, v)
    window = window_ns * 1e-9
    if not t[0] <= t_enable < t[-1]:
        raise MeasurementError(f"enable at {t_enable} s lies outside the run")
    if window <= 0 or t[-1] - t_enable < window:
        raise MeasurementError(
            f"run after enable is shorter than the {window_ns} ns window"
        )

    times, amplitude = envelope(t, v, centre)
    last = times >= t[-1] - window
    final_times, final_amplitude = times[last], amplitude[last]
    if final_amplitude.size < MINIMUM_CYCLES:
        raise MeasurementError(f"no oscillation in the last {window_ns} ns")
    final = float(np.mean(final_amplitude))

    after = times > t_enable
    times, amplitude = times[after], amplitude[after]
    if final < DECAY_FRACTION * amplitude.max():
        raise MeasurementError("oscillation decays, no sustained amplitude")

    # last cycle below threshold
    threshold = T90_FRACTION * final
    below = np.flatnonzero(amplitude < threshold)
    if below.size == 0:
        raise MeasurementError("envelope above 90% from the first cycle, no start-up seen")
    index = below[-1]
    if index == amplitude.size - 1:
        raise MeasurementError("final amplitude not reached")

    fraction = (threshold - amplitude[index]) / (amplitude[index + 1] - amplitude[index])
    crossing = times[index] + fraction * (times[index + 1] - times[index])
    if crossing > t[-1] - window:
        raise MeasurementError(
            f"envelope below 90% of its final value inside the last {window_ns} ns"
        )

    drift = _drift_pct(final_times, final_amplitude, window)
    if abs(drift) > DRIFT_LIMIT_PCT:
        raise MeasurementError(
            f"envelope drifts by {drift:+.2f}% across the last {window_ns} ns, "
            f"more than {DRIFT_LIMIT_PCT:g}%, so the oscillation has not settled"
        )
    return StartUp(float((crossing - t_enable) * 1e9), final, float(threshold),
                   float(crossing), drift)


def t90(t, v, t_enable, window_ns=40, centre=None):
    """Start-up time in ns from t_enable to 90% of the final amplitude.

    The final amplitude is the mean per-cycle peak-to-peak over the last
    window. The result is the last rise of the envelope through 90% of it,
    interpolated between cycles, so the envelope stays above from then on.

    The final window must be settled. Its drift is the change of the
    least-squares line through the per-cycle peak-to-peak values (against
    cycle mid-time) across the window length, divided by their mean. A drift
    beyond 1% either way raises MeasurementError, because the mean of an
    envelope still on the move is not its settled value, and the crossing
    moves with it.
    """
    return start_up(t, v, t_enable, window_ns, centre).t90_ns


# ----------------------------------------------------------------------------
# Settling after ready
# ----------------------------------------------------------------------------

EARLY_WINDOW_NS = (150.0, 200.0)
LATE_WINDOW_NS  = (500.0, 550.0)


@dataclass(frozen=True)
class Drift:
    cm_mv: float
    freq_mhz: float
    swing_pct: float


def _between(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    return t[keep], v[keep]


def _window_figures(t, vp, vn, start, stop):
    time, tank = _between(t, vp - vn, start, stop)
    _, common = _between(t, 0.5 * (vp + vn), start, stop)
    if time.size < 3 or time[-1] - time[0] < 0.9 * (stop - start):
        raise MeasurementError(
            f"the run does not cover {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    crossing = _rising_crossings(time, tank - np.mean(tank))[1]
    cycles = crossing.size - 1
    if cycles < MINIMUM_CYCLES:
        raise MeasurementError(
            f"{max(cycles, 0)} cycles from {start * 1e9:.4g} to {stop * 1e9:.4g} ns, "
            f"need {MINIMUM_CYCLES}")
    amplitude = envelope(time, tank)[1]

    # The common mode is averaged over whole cycles, so the second harmonic
    # that rides on it does not depend on where the window ends.
    whole = (time >= crossing[0]) & (time <= crossing[-1])
    cm = np.trapezoid(common[whole], time[whole]) / (time[whole][-1] - time[whole][0])
    return float(cm), float(cycles / (crossing[-1] - crossing[0])), float(np.mean(amplitude))


def drift(t, vp, vn, t_enable, early_ns=EARLY_WINDOW_NS, late_ns=LATE_WINDOW_NS):
    """Movement of the tank between a window just after ready and a late one.

    The windows are in ns after t_enable. Returns the common-mode change in
    mV, the frequency change in MHz and the swing change in percent of the
    late swing, each as a magnitude.
    """
    t, vp = _signal(t, vp)
    _, vn = _signal(t, vn)
    if not (early_ns[0] < early_ns[1] <= late_ns[0] < late_ns[1]):
        raise MeasurementError(f"windows {early_ns} and {late_ns} ns are not in order")
    figures = []
    for start, stop in (early_ns, late_ns):
        figures.append(_window_figures(t, vp, vn, t_enable + start * 1e-9,
                                       t_enable + stop * 1e-9))
    (cm0, f0, a0), (cm1, f1, a1) = figures
    if a1 <= 0:
        raise MeasurementError("no swing in the late window")
    return Drift(abs(cm1 - cm0) * 1e3, abs(f1 - f0) * 1e-6, abs(a1 - a0) / a1 * 100)
