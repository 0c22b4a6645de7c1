# =============================================================================
# test_pulse.py  Pulse correlator tests
# =============================================================================
import numpy as np
import pytest

from tickpulse.pulse import PulseError, amplitudes, judge, train

CARRIER = 3993.6e6
SIGMA = 0.6e-9
STARTS = 10e-9 + 8e-9 * np.arange(6)
BITS = [1, 0, 0, 1, 1, 0]
RANGES = ["high", "high", "low", "low", "high", "high"]


def record(gain_by_pulse, delay=0.2e-9, phase=0.7):
    time = np.arange(0, 70e-9, 3e-12)
    value = np.zeros_like(time)
    for start, bit, gain in zip(STARTS, BITS, gain_by_pulse):
        envelope = np.exp(-((time - start - delay) / SIGMA) ** 2)
        value += gain * (1 if bit else -1) * envelope * np.sin(
            2 * np.pi * CARRIER * (time - delay) + phase)
    return time, value


def test_amplitude_and_lag_of_a_known_train():
    time, value = record([0.05] * 6, delay=0.2e-9)
    found, lag = amplitudes(time, value, STARTS, CARRIER, SIGMA)
    assert lag == pytest.approx(0.2e-9, abs=15e-12)
    assert np.allclose(np.abs(found), 0.05, rtol=0.01)
    signs = np.angle(found * np.array([1 if b else -1 for b in BITS]))
    assert np.allclose(signs, signs[0], atol=0.05)


def test_source_train_gives_its_amplitude():
    time = np.arange(0, 70e-9, 3e-12)
    value = train(time, STARTS, BITS, CARRIER, SIGMA, 0.01)
    found, lag = amplitudes(time, value, STARTS, CARRIER, SIGMA)
    assert lag == pytest.approx(0, abs=15e-12)
    assert np.allclose(np.abs(found), 0.01, rtol=0.01)


def test_judge_gain_of_each_range():
    # source 10 mV, so half is 5 mV; 22.4 mV is 13 dB and 2.24 mV is -7 dB
    found = np.array([0.0224, -0.0224, -0.00224, 0.00224, 0.0224, -0.0224]) * 1j
    result = judge(found, BITS, RANGES, 0.01, {"high": 4.0, "low": -12.0})
    assert result["gain_db"]["high"] == pytest.approx(13.0, abs=0.05)
    assert result["gain_db"]["low"] == pytest.approx(-7.0, abs=0.05)
    assert result["errors"] == 0


def test_judge_counts_inverted_pulse_in_either_range():
    base = np.array([1, -1, -1, 1, 1, -1], dtype=complex) * 0.02
    for flipped in (1, 3):
        found = base.copy()
        found[flipped] *= -1
        assert judge(found, BITS, RANGES, 0.01, {"high": 4.0, "low": -12.0})["errors"] == 1


def test_judge_counts_lost_pulse():
    found = np.array([1, -1, -1, 1, 1, -1], dtype=complex) * 0.02
    found[4] = 0.0001
    assert judge(found, BITS, RANGES, 0.01, {"high": 4.0, "low": -12.0})["errors"] == 1


def test_correlator_finds_inversion_in_waveform():
    time, value = record([0.05, 0.05, -0.01, 0.01, 0.05, 0.05])
    found, _ = amplitudes(time, value, STARTS, CARRIER, SIGMA)
    assert judge(found, BITS, RANGES, 0.01, {"high": 4.0, "low": -12.0})["errors"] == 1


@pytest.mark.parametrize("time, value", [
    (np.arange(0, 30e-9, 3e-12), np.zeros(10000)),
    (np.arange(0, 30e-9, 3e-12)[::-1], np.zeros(10000)),
])
def test_garbled_records_fail(time, value):
    with pytest.raises(PulseError):
        amplitudes(time, value[:time.size] if time.size <= value.size else value,
                   STARTS, CARRIER, SIGMA)


def test_record_not_covering_pulses_fails():
    time = np.arange(0, 30e-9, 3e-12)
    with pytest.raises(PulseError):
        amplitudes(time, np.zeros_like(time), STARTS, CARRIER, SIGMA)


def test_judge_garbled_input_fails():
    with pytest.raises(PulseError):
        judge(np.ones(5), BITS, RANGES, 0.01, {"high": 4.0, "low": -12.0})
    with pytest.raises(PulseError):
        judge(np.ones(6), BITS, RANGES, 0.01, {"high": 4.0})
