# ============================================================================
# sequence.py   checks of lasquen_ctrl driving the oscillator model
# ============================================================================

from dataclasses import dataclass

import numpy as np

from lasquen.measure import envelope, frequency, swing_pp

READY_CLOCKS     = 4
CLOCK_TOLERANCE  = 0.25
FALL_LIMIT_S     = 2e-9
MERGE_S          = 5e-9
SETTLED_FRACTION = 0.1
FINAL_WINDOW_NS  = 50.0
FREQUENCY_PCT    = 0.2
SWING_PCT        = 3.0
QUIET_DELAY_S    = 15e-9
QUIET_PP_V       = 10e-3
TRIGGERS         = ("en", "tx", "code0", "code1", "code2", "code3")
PINS             = ("en", "tx", "code0", "code1", "code2", "code3", "dr0", "dr1", "dr2", "dr3")


class SequenceError(ValueError):
    """Waveforms that cannot be checked."""


@dataclass
class Phase:
    """A stretch of the run with one state of the pins, ending at end_s.

    An enabled phase must oscillate as the model alone does at its code and
    range. A phase with enabled False must hold a quiet tank from
    QUIET_DELAY_S after its start.
    """
    start_s: float
    end_s: float
    transmit: bool
    code: int
    dr: int
    enabled: bool = True


def crossings(time, signal, level, rising):
    """Interpolated times where signal crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if not rising:
        signal = -signal
    index = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _level_at(time, signal, at):
    return float(np.interp(at, time, signal))


def pin_events(time, signals, level):
    """Times at which en, tx or a code pin changes, edges within MERGE_S of
    the first of a group taken as one event."""
    edges = np.sort(np.concatenate([crossings(time, signals[name], level, rising)
                                    for name in TRIGGERS for rising in (True, False)]))
    events = []
    for edge in edges:
        if not events or edge - events[-1] > MERGE_S:
            events.append(float(edge))
    return np.array(events)


def _ready_failures(time, signals, half, clock_period):
    """ready against the pin changes that must restart its count."""
    failures = []
    events = pin_events(time, signals, half)
    ready_rise = crossings(time, signals["ready"], half, True)
    en = signals["en"]
    if not np.any(en > half):
        raise SequenceError("en never rises")
    tolerance = CLOCK_TOLERANCE * clock_period
    wait = READY_CLOCKS * clock_period

    # ready falls within FALL_LIMIT_S of every change
    for event in events:
        if _level_at(time, signals["ready"], event + FALL_LIMIT_S) > half:
            failures.append(f"ready stays high over the change at {event * 1e9:.2f} ns")

    # exactly READY_CLOCKS after the last change while enabled, and only then
    expected = []
    for index, event in enumerate(events):
        following = events[index + 1] if index + 1 < events.size else np.inf
        enabled = _level_at(time, en, event + FALL_LIMIT_S) > half
        if enabled and following > event + wait + tolerance and time[-1] > event + wait + tolerance:
            expected.append(event + wait)
    for rise in ready_rise:
        before = events[events < rise]
        if before.size == 0:
            failures.append(f"ready rises at {rise * 1e9:.2f} ns before any pin change")
            continue
        clocks = (rise - before[-1]) / clock_period
        if abs(clocks - READY_CLOCKS) > CLOCK_TOLERANCE:
            failures.append(f"ready rises {clocks:.2f} clocks after the change at "
                            f"{before[-1] * 1e9:.2f} ns, not {READY_CLOCKS}")
        if _level_at(time, en, rise) < half:
            failures.append(f"ready rises at {rise * 1e9:.2f} ns with en low")
    for at in expected:
        if not np.any(np.abs(ready_rise - at) <= tolerance):
            failures.append(f"ready does not rise {READY_CLOCKS} clocks after the change at "
                            f"{(at - wait) * 1e9:.2f} ns")

    # ready low wherever en is low
    en_fall = crossings(time, en, half, False)
    low = en < half
    for fall in en_fall:
        low &= ~((time >= fall) & (time <= fall + FALL_LIMIT_S))
    if np.any(signals["ready"][low] > half):
        first = time[low][np.argmax(signals["ready"][low] > half)]
        failures.append(f"ready is high with en low at {first * 1e9:.2f} ns")
    return failures, ready_rise


def _pin_failures(time, signals, phase, supply):
    at = phase.end_s - 5e-9
    expected = {"en": int(phase.enabled), "tx": int(phase.transmit)}
    expected.update({f"code{bit}": (phase.code >> bit) & 1 for bit in range(4)})
    expected.update({f"dr{bit}": (phase.dr >> bit) & 1 for bit in range(4)})
    failures = []
    for pin, bit in expected.items():
        level = _level_at(time, signals[pin], at) / supply
        if abs(level - bit) > 0.1:
            failures.append(f"{pin} is at {level:.2f} of the supply at {at * 1e9:.1f} ns, "
                            f"not {bit}")
    return failures


def _quiet_failures(time, tank, phase):
    keep = (time >= phase.start_s + QUIET_DELAY_S) & (time <= phase.end_s)
    if np.count_nonzero(keep) < 10:
        raise SequenceError(f"the quiet phase ending at {phase.end_s * 1e9:.1f} ns is shorter "
                            f"than {QUIET_DELAY_S * 1e9:.0f} ns")
    swing = float(np.max(tank[keep]) - np.min(tank[keep]))
    if swing > QUIET_PP_V:
        return [f"the tank swings {swing * 1e3:.1f} mV pp with en low from "
                f"{(phase.start_s + QUIET_DELAY_S) * 1e9:.1f} to {phase.end_s * 1e9:.1f} ns"]
    return []


def check(time, signals, phases, supply, clock_period, reference):
    """Failures of one run, as sentences.

    signals holds the tank differential ("tank"), the pins en, tx, code0..3
    and dr0..3 at the oscillator, and ready. reference maps (code, transmit)
    to the frequency in MHz and swing in V of the model run alone.
    """
    time = np.asarray(time, dtype=float)
    for name in ("tank", "ready") + PINS:
        if name not in signals:
            raise SequenceError(f"no {name} waveform")
        if np.shape(signals[name]) != time.shape:
            raise SequenceError(f"{name} and time differ in length")
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise SequenceError("time is not increasing")
    signals = {name: np.asarray(signals[name], dtype=float) for name in ("tank", "ready") + PINS}
    if not phases or not any(phase.enabled for phase in phases) \
            or all(phase.enabled for phase in phases):
        raise SequenceError("the phases must hold both enabled and quiet stretches")
    half = supply / 2
    failures, ready_rise = _ready_failures(time, signals, half, clock_period)

    # envelope and pins in each phase
    cycle_time, swing = envelope(time, signals["tank"])
    for phase in phases:
        failures += _pin_failures(time, signals, phase, supply)
        if not phase.enabled:
            failures += _quiet_failures(time, signals["tank"], phase)
            continue

        final_start = phase.end_s - FINAL_WINDOW_NS * 1e-9
        keep = (time >= final_start) & (time <= phase.end_s)
        inside = (cycle_time >= final_start) & (cycle_time <= phase.end_s)
        if np.count_nonzero(inside) < 10:
            raise SequenceError(f"the phase ending at {phase.end_s * 1e9:.1f} ns holds "
                                "fewer than ten cycles in its final window")
        final = float(np.mean(swing[inside]))

        rises = ready_rise[(ready_rise > phase.start_s) & (ready_rise < phase.end_s)]
        for rise in rises:
            after = (cycle_time >= rise) & (cycle_time <= phase.end_s)
            worst = float(np.max(np.abs(swing[after] / final - 1))) if np.any(after) else 1.0
            if worst > SETTLED_FRACTION:
                failures.append(f"ready rises at {rise * 1e9:.2f} ns with the envelope "
                                f"{worst * 100:.1f}% from its final value")

        window = 0.9 * FINAL_WINDOW_NS
        megahertz = frequency(time[keep], signals["tank"][keep], window) * 1e-6
        volts = swing_pp(time[keep], signals["tank"][keep], window)
        want_mhz, want_volts = reference[(phase.code, phase.transmit)]
        if abs(megahertz / want_mhz - 1) * 100 > FREQUENCY_PCT:
            failures.append(f"{megahertz:.1f} MHz at code {phase.code}, the model alone "
                            f"gives {want_mhz:.1f} MHz")
        if abs(volts / want_volts - 1) * 100 > SWING_PCT:
            failures.append(f"{volts * 1e3:.0f} mV pp in {'transmit' if phase.transmit else 'listen'}"
                            f", the model alone gives {want_volts * 1e3:.0f} mV pp")
    return failures
