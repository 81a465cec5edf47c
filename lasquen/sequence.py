# ============================================================================
# sequence.py   checks of lasquen_ctrl driving the oscillator model
# ============================================================================

from dataclasses import dataclass

import numpy as np

from lasquen.measure import envelope, frequency, swing_pp

READY_CLOCKS     = 4
FALL_LIMIT_S     = 2e-9
SETTLED_FRACTION = 0.1
FINAL_WINDOW_NS  = 50.0
FREQUENCY_PCT    = 0.2
SWING_PCT        = 3.0
PINS             = ("tx", "code0", "code1", "code2", "code3", "dr0", "dr1", "dr2", "dr3")


class SequenceError(ValueError):
    """Waveforms that cannot be checked."""


@dataclass
class Phase:
    """A stretch of the run with one range and code, ending at end_s."""
    start_s: float
    end_s: float
    transmit: bool
    code: int
    dr: int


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


def check(time, signals, phases, supply, clock_period, reference):
    """Failures of one run, as sentences.

    signals holds the tank differential ("tank"), the pins en, tx, code0..3
    and dr0..3 at the oscillator, and ready. reference maps (code, transmit)
    to the frequency in MHz and swing in V of the model run alone.
    """
    time = np.asarray(time, dtype=float)
    for name in ("tank", "en", "ready") + PINS:
        if name not in signals:
            raise SequenceError(f"no {name} waveform")
        if np.shape(signals[name]) != time.shape:
            raise SequenceError(f"{name} and time differ in length")
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise SequenceError("time is not increasing")
    half = supply / 2
    failures = []

    # ready against the edges that must restart its count
    en_rise = crossings(time, signals["en"], half, True)
    en_fall = crossings(time, signals["en"], half, False)
    tx_edges = np.sort(np.concatenate([crossings(time, signals["tx"], half, True),
                                       crossings(time, signals["tx"], half, False)]))
    ready_rise = crossings(time, signals["ready"], half, True)
    ready_fall = crossings(time, signals["ready"], half, False)
    if en_rise.size == 0:
        raise SequenceError("en never rises")
    triggers = np.sort(np.concatenate([en_rise, tx_edges[tx_edges > en_rise[0]]]))
    if ready_rise.size != triggers.size:
        failures.append(f"ready rises {ready_rise.size} times for {triggers.size} "
                        "enable and range edges")
    for trigger in triggers:
        later = ready_rise[ready_rise > trigger]
        if later.size == 0:
            failures.append(f"ready never rises after the edge at {trigger * 1e9:.2f} ns")
            continue
        clocks = (later[0] - trigger) / clock_period
        if abs(clocks - READY_CLOCKS) > 0.25:
            failures.append(f"ready rises {clocks:.2f} clocks after the edge at "
                            f"{trigger * 1e9:.2f} ns, not {READY_CLOCKS}")
    for edge in np.concatenate([tx_edges[tx_edges > en_rise[0]], en_fall]):
        if not np.any((ready_fall >= edge - FALL_LIMIT_S) & (ready_fall <= edge + FALL_LIMIT_S)):
            if _level_at(time, signals["ready"], edge + FALL_LIMIT_S) > half:
                failures.append(f"ready stays high over the edge at {edge * 1e9:.2f} ns")

    # envelope and pins in each phase
    cycle_time, swing = envelope(time, signals["tank"])
    for phase in phases:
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

        at = phase.end_s - 5e-9
        expected = {"tx": int(phase.transmit)}
        expected.update({f"code{bit}": (phase.code >> bit) & 1 for bit in range(4)})
        expected.update({f"dr{bit}": (phase.dr >> bit) & 1 for bit in range(4)})
        for pin, bit in expected.items():
            level = _level_at(time, signals[pin], at) / supply
            if abs(level - bit) > 0.1:
                failures.append(f"{pin} is at {level:.2f} of the supply at {at * 1e9:.1f} ns, "
                                f"not {bit}")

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
