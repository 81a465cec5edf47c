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
EN_RISE, TX_FALL, CODE_SWAP, EN_FALL, STOP = 78e-9, 390e-9, 545e-9, 700e-9, 760e-9
FREQUENCY = {5: 2.5e9, 11: 2.4e9}
AMPLITUDE = {True: 1.2, False: 0.7}


def _logic(time, changes, start=0):
    level = np.full(time.shape, float(start))
    for at, value in changes:
        level = np.where(time >= at, float(value), level)
    return level * SUPPLY


def _run(ready_clocks=4, settle_s=2e-9, code_bit_flip=None, en_falls=True, ready_on_code=True,
         ready_on_en_fall=True, early_tank=0.0):
    time = np.arange(0, STOP, STEP)
    en_fall = EN_FALL if en_falls else np.inf
    transmit = time < TX_FALL
    target = np.where(transmit, AMPLITUDE[True], AMPLITUDE[False]) / 2
    since = np.where(transmit, time - EN_RISE, time - TX_FALL)
    previous = np.where(transmit, 0.0, AMPLITUDE[True] / 2)
    amplitude = target + (previous - target) * np.exp(-np.clip(since, 0, None) / settle_s)
    amplitude = np.where(time < EN_RISE, early_tank, amplitude)
    amplitude = np.where(time > en_fall, 0.0, amplitude)
    code = np.where(time < CODE_SWAP, 5, 11)
    phase = 2 * np.pi * np.cumsum(np.where(code == 5, FREQUENCY[5], FREQUENCY[11])) * STEP

    ready = [(EN_RISE + ready_clocks * PERIOD, 1), (TX_FALL, 0),
             (TX_FALL + ready_clocks * PERIOD, 1)]
    if ready_on_code:
        ready += [(CODE_SWAP, 0), (CODE_SWAP + ready_clocks * PERIOD, 1)]
    if ready_on_en_fall:
        ready += [(EN_FALL, 0)]
    signals = {
        "tank": amplitude * np.sin(phase),
        "en": _logic(time, [(EN_RISE, 1), (en_fall, 0)]),
        "tx": _logic(time, [(TX_FALL, 0)], start=1),
        "ready": _logic(time, ready),
    }
    first = 5 if code_bit_flip is None else 5 ^ (1 << code_bit_flip)
    for bit in range(4):
        signals[f"code{bit}"] = _logic(time, [(CODE_SWAP, (11 >> bit) & 1)], start=(first >> bit) & 1)
        signals[f"dr{bit}"] = _logic(time, [(TX_FALL, (4 >> bit) & 1)], start=(13 >> bit) & 1)
    return time, signals


PHASES = [Phase(0.0, EN_RISE, True, 5, 13, enabled=False),
          Phase(EN_RISE, TX_FALL, True, 5, 13),
          Phase(TX_FALL, CODE_SWAP, False, 5, 4),
          Phase(CODE_SWAP, EN_FALL, False, 11, 4),
          Phase(EN_FALL, STOP, False, 11, 4, enabled=False)]
REFERENCE = {(5, True): (FREQUENCY[5] * 1e-6, AMPLITUDE[True]),
             (5, False): (FREQUENCY[5] * 1e-6, AMPLITUDE[False]),
             (11, False): (FREQUENCY[11] * 1e-6, AMPLITUDE[False])}


def _check(time, signals, reference=REFERENCE, phases=PHASES):
    return sequence.check(time, signals, phases, SUPPLY, PERIOD, reference)


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    wave = np.sin(np.pi * time)
    assert sequence.crossings(time, wave, 0.0, True) == pytest.approx([2.0], abs=1e-6)
    assert sequence.crossings(time, wave, 0.0, False) == pytest.approx([1.0, 3.0], abs=1e-6)


def test_pin_changes_close_together_are_one_event():
    time, signals = _run()
    events = sequence.pin_events(time, signals, SUPPLY / 2)
    # en rise, tx fall, the code change (three bits at once) and en fall
    assert events * 1e9 == pytest.approx([78, 390, 545, 700], abs=0.1)


def test_a_correct_run_has_no_failure():
    assert _check(*_run()) == []


def test_ready_one_clock_early_fails_at_each_change():
    failures = _check(*_run(ready_clocks=3))
    assert sum("3.00 clocks" in failure for failure in failures) == 3
    assert sum("does not rise 4 clocks" in failure for failure in failures) == 3


def test_ready_one_clock_late_fails():
    failures = _check(*_run(ready_clocks=5))
    assert any("5.00 clocks" in failure for failure in failures)
    assert sum("does not rise 4 clocks" in failure for failure in failures) == 3


def test_ready_kept_high_over_a_code_change_fails():
    failures = _check(*_run(ready_on_code=False))
    assert any("stays high over the change at 544.99 ns" in failure for failure in failures)


def test_ready_kept_high_after_en_falls_fails():
    failures = _check(*_run(ready_on_en_fall=False))
    assert any("stays high over the change at 699.99 ns" in failure for failure in failures)
    assert any("high with en low" in failure for failure in failures)


def test_ready_counted_from_an_earlier_change_fails():
    # ready four clocks after en, with the range changed two clocks after en
    time, signals = _run()
    signals["tx"] = _logic(time, [(EN_RISE + 2 * PERIOD, 0)], start=1)
    failures = _check(time, signals)
    assert any("2.00 clocks after the change at 140.49 ns" in failure for failure in failures)


def test_en_that_never_falls_fails():
    failures = _check(*_run(en_falls=False))
    assert any(failure.startswith("en is at 1.00") for failure in failures)
    assert any("tank swings" in failure for failure in failures)


def test_a_tank_running_before_en_fails():
    failures = _check(*_run(early_tank=0.02))
    assert any("tank swings 40.0 mV pp" in failure for failure in failures)
    assert _check(*_run(early_tank=0.002)) == []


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
        assert sum("MHz" in failure for failure in failures) == 3


def test_a_swing_off_the_model_fails():
    reference = dict(REFERENCE)
    reference[(5, False)] = (FREQUENCY[5] * 1e-6, 2 * AMPLITUDE[False])
    failures = _check(*_run(), reference=reference)
    assert any("listen" in failure for failure in failures)


def test_missing_or_short_waveforms_are_refused():
    time, signals = _run()
    del signals["ready"]
    with pytest.raises(sequence.SequenceError):
        _check(time, signals)
    time, signals = _run()
    del signals["en"]
    with pytest.raises(sequence.SequenceError, match="no en"):
        _check(time, signals)
    time, signals = _run()
    signals["tx"] = signals["tx"][:-1]
    with pytest.raises(sequence.SequenceError):
        _check(time, signals)


def test_phases_without_a_quiet_stretch_are_refused():
    with pytest.raises(sequence.SequenceError, match="quiet"):
        _check(*_run(), phases=[phase for phase in PHASES if phase.enabled])


def test_en_that_never_rises_is_refused():
    time, signals = _run()
    signals["en"] = np.zeros_like(time)
    with pytest.raises(sequence.SequenceError, match="never rises"):
        _check(time, signals)
