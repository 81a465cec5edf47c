# ============================================================================
# test_sequence.py   tests of the logic bench checks
# ============================================================================

import numpy as np
import pytest

from lasquen import sequence
from lasquen.sequence import Phase

SUPPLY = 1.8
PERIOD = 31.25e-9
STEP = 20e-12
FREQUENCY = 2.5e9
EN_RISE, TX_FALL, EN_FALL, STOP = 78e-9, 390e-9, 700e-9, 720e-9
AMPLITUDE = {True: 1.2, False: 0.7}


def _logic(time, changes, start=0):
    level = np.full(time.shape, float(start))
    for at, value in changes:
        level = np.where(time >= at, float(value), level)
    return level * SUPPLY


def _run(ready_clocks=4, settle_s=2e-9, code_bit_flip=None):
    time = np.arange(0, STOP, STEP)
    transmit = time < TX_FALL
    target = np.where(transmit, AMPLITUDE[True], AMPLITUDE[False]) / 2
    since = np.where(transmit, time - EN_RISE, time - TX_FALL)
    previous = np.where(transmit, 0.0, AMPLITUDE[True] / 2)
    amplitude = target + (previous - target) * np.exp(-np.clip(since, 0, None) / settle_s)
    amplitude = np.where((time < EN_RISE) | (time > EN_FALL), 0.0, amplitude)
    signals = {
        "tank": amplitude * np.sin(2 * np.pi * FREQUENCY * time),
        "en": _logic(time, [(EN_RISE, 1), (EN_FALL, 0)]),
        "tx": _logic(time, [(TX_FALL, 0)], start=1),
        "ready": _logic(time, [(EN_RISE + ready_clocks * PERIOD, 1), (TX_FALL, 0),
                               (TX_FALL + ready_clocks * PERIOD, 1), (EN_FALL, 0)]),
    }
    code = 5 if code_bit_flip is None else 5 ^ (1 << code_bit_flip)
    for bit in range(4):
        signals[f"code{bit}"] = _logic(time, [], start=(code >> bit) & 1)
        signals[f"dr{bit}"] = _logic(time, [(TX_FALL, (4 >> bit) & 1)], start=(13 >> bit) & 1)
    return time, signals


PHASES = [Phase(EN_RISE, TX_FALL, True, 5, 13), Phase(TX_FALL, EN_FALL, False, 5, 4)]
REFERENCE = {(5, True): (FREQUENCY * 1e-6, AMPLITUDE[True]),
             (5, False): (FREQUENCY * 1e-6, AMPLITUDE[False])}


def _check(time, signals, reference=REFERENCE):
    return sequence.check(time, signals, PHASES, SUPPLY, PERIOD, reference)


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    wave = np.sin(np.pi * time)
    assert sequence.crossings(time, wave, 0.0, True) == pytest.approx([2.0], abs=1e-6)
    assert sequence.crossings(time, wave, 0.0, False) == pytest.approx([1.0, 3.0], abs=1e-6)


def test_a_correct_run_has_no_failure():
    assert _check(*_run()) == []


def test_ready_one_clock_early_fails_at_each_edge():
    failures = _check(*_run(ready_clocks=3))
    assert sum("3.00 clocks" in failure for failure in failures) == 2


def test_ready_one_clock_late_fails():
    failures = _check(*_run(ready_clocks=5))
    assert any("5.00 clocks" in failure for failure in failures)


def test_ready_before_the_envelope_settles_fails():
    failures = _check(*_run(settle_s=60e-9))
    assert any("envelope" in failure for failure in failures)


def test_a_wrong_code_pin_fails():
    failures = _check(*_run(code_bit_flip=1))
    assert any(failure.startswith("code1") for failure in failures)


def test_a_frequency_off_the_model_fails_in_either_direction():
    for factor in (1.01, 0.99):
        reference = {key: (megahertz * factor, volts) for key, (megahertz, volts) in REFERENCE.items()}
        failures = _check(*_run(), reference=reference)
        assert sum("MHz" in failure for failure in failures) == 2


def test_a_swing_off_the_model_fails():
    reference = dict(REFERENCE)
    reference[(5, False)] = (FREQUENCY * 1e-6, 2 * AMPLITUDE[False])
    failures = _check(*_run(), reference=reference)
    assert any("listen" in failure for failure in failures)


def test_missing_or_short_waveforms_are_refused():
    time, signals = _run()
    del signals["ready"]
    with pytest.raises(sequence.SequenceError):
        _check(time, signals)
    time, signals = _run()
    signals["tx"] = signals["tx"][:-1]
    with pytest.raises(sequence.SequenceError):
        _check(time, signals)
