# ============================================================================
# codestep.py   frequency excursion and settling after bank code steps
# ============================================================================

import math

import numpy as np

from lasquen.measure import MeasurementError, _rising_crossings, _signal, envelope

# code edges of benches/code_step.sp, as (time, code before, code after)
STEPS = ((200e-9, 8, 6), (350e-9, 6, 8), (500e-9, 8, 7), (650e-9, 7, 8))
END = 800e-9

STEADY_NS       = 30.0
SETTLE_MHZ      = 2.0
MINIMUM_CYCLES  = 20
MINIMUM_SWING_V = 0.1


def cycle_frequency(t, v):
    """Cycle end times and per-cycle frequencies in Hz of an oscillation
    about zero, one cycle between adjacent interpolated rising crossings."""
    t, v = _signal(t, v)
    crossing = _rising_crossings(t, v)[1]
    if crossing.size < 2:
        raise MeasurementError("fewer than two rising crossings")
    return crossing[1:], 1.0 / np.diff(crossing)


def _window(ends, values, start, stop):
    keep = (ends > start) & (ends <= stop)
    return ends[keep], values[keep]


def steady_frequency(ends, frequency, stop, window_ns=STEADY_NS):
    """Mean cycle frequency over the window that ends at stop."""
    _, values = _window(ends, frequency, stop - window_ns * 1e-9, stop)
    if values.size < MINIMUM_CYCLES:
        raise MeasurementError(f"{values.size} cycles in the {window_ns:g} ns before "
                               f"{stop * 1e9:.4g} ns, need {MINIMUM_CYCLES}")
    return float(values.mean())


def step_figures(ends, frequency, edge, stop, before_hz, after_hz, settle_mhz=SETTLE_MHZ):
    """Excursion outside the span of before_hz and after_hz, in MHz, and the time
    from edge until the frequency stays within settle_mhz of after_hz, in ns,
    over the cycles that end between edge and stop."""
    times, values = _window(ends, frequency, edge, stop)
    if values.size < MINIMUM_CYCLES:
        raise MeasurementError(f"{values.size} cycles after the edge at {edge * 1e9:.4g} ns")
    low, high = min(before_hz, after_hz), max(before_hz, after_hz)
    outside = np.maximum(values - high, low - values)
    excursion = max(float(outside.max()), 0.0) * 1e-6

    away = np.flatnonzero(np.abs(values - after_hz) > settle_mhz * 1e6)
    settle = 0.0 if away.size == 0 else float(times[away[-1]] - edge) * 1e9
    return excursion, settle


def code_step(t, v, steps=STEPS, end=END):
    """Per-step figures of a differential tank voltage through the code steps.

    Returns a list of (code before, code after, excursion in MHz, settle in
    ns). The tank must oscillate before the first edge.
    """
    t, v = _signal(t, v)
    edges = [edge for edge, _, _ in steps]
    if list(edges) != sorted(edges) or edges[-1] >= end:
        raise MeasurementError(f"step times {edges} are not increasing before {end}")
    if t[0] > edges[0] - STEADY_NS * 1e-9 or t[-1] < end - 1e-12:
        raise MeasurementError(f"run from {t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns "
                               f"does not cover the steps")

    # oscillating before the first step
    lead = (t > edges[0] - STEADY_NS * 1e-9) & (t <= edges[0])
    _, swing = envelope(t[lead], v[lead], centre=0.0)
    if swing.size < MINIMUM_CYCLES or swing.min() < MINIMUM_SWING_V:
        raise MeasurementError("tank not oscillating before the first code step")

    ends, frequency = cycle_frequency(t, v)
    stops = edges[1:] + [end]
    steady = [steady_frequency(ends, frequency, edges[0])]
    steady += [steady_frequency(ends, frequency, stop) for stop in stops]

    figures = []
    for k, (edge, before, after) in enumerate(steps):
        excursion, settle = step_figures(ends, frequency, edge, stops[k],
                                         steady[k], steady[k + 1])
        figures.append((before, after, excursion, settle))
    for value in (x for row in figures for x in row[2:]):
        if not math.isfinite(value):
            raise MeasurementError("a step figure is not finite")
    return figures


def worst(figures):
    """Largest excursion in MHz and longest settle in ns over the steps."""
    if not figures:
        raise MeasurementError("no steps")
    return max(row[2] for row in figures), max(row[3] for row in figures)
