# =============================================================================
# test_tone.py  Tone amplitude reader tests
# =============================================================================
import numpy as np
import pytest

from tickpulse.tone import ToneError, amplitude, compression_point

FREQUENCY = 4e9


def record(amplitude_v, harmonic_v=0.0, offset_v=0.0, stop_s=5e-9):
    # uneven steps, as ngspice takes them
    steps = np.resize([0.7e-12, 2.3e-12, 1.1e-12], 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop_s]
    phase = 2 * np.pi * FREQUENCY * time + 0.4
    return time, offset_v + amplitude_v * np.sin(phase) + harmonic_v * np.sin(3 * phase)


def test_amplitude_of_a_distorted_tone():
    time, value = record(0.25, harmonic_v=0.05, offset_v=0.6)
    assert amplitude(time, value, FREQUENCY, 1e-9, 4e-9) == pytest.approx(0.25, rel=2e-3)


def test_amplitude_scales_with_the_tone():
    time, small = record(0.01)
    _, large = record(0.02)
    ratio = amplitude(time, large, FREQUENCY, 0.5e-9, 4.5e-9) / \
        amplitude(time, small, FREQUENCY, 0.5e-9, 4.5e-9)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_short_window_fails():
    time, value = record(0.1)
    with pytest.raises(ToneError, match="cycles"):
        amplitude(time, value, FREQUENCY, 1e-9, 1.5e-9)


def test_window_outside_record_fails():
    time, value = record(0.1, stop_s=3e-9)
    with pytest.raises(ToneError, match="outside"):
        amplitude(time, value, FREQUENCY, 1e-9, 4e-9)


def test_garbled_record_fails():
    time, value = record(0.1)
    value[100] = np.nan
    with pytest.raises(ToneError):
        amplitude(time, value, FREQUENCY, 1e-9, 4e-9)


def test_compression_point_of_a_known_curve():
    # gain 12 dB falling as 10 log10(1 + (P / P0)^2) around P0 = -10 dBm
    power = np.arange(-30.0, 0.0, 1.0)
    gain = 12 - 10 * np.log10(1 + 10 ** ((power + 10) / 5))
    exact = -10 + 5 * np.log10(10 ** 0.1 - 1)
    assert compression_point(power, gain) == pytest.approx(exact, abs=0.05)


def test_compression_point_takes_the_first_drop():
    power = np.array([-30.0, -20.0, -10.0, 0.0])
    gain = np.array([10.0, 9.5, 8.0, 9.5])
    assert compression_point(power, gain) == pytest.approx(-20 + 10 * 0.5 / 1.5)


def test_compression_not_reached_fails():
    with pytest.raises(ToneError, match="never falls"):
        compression_point([-30.0, -20.0, -10.0], [10.0, 9.8, 9.5])


def test_compression_garbled_input_fails():
    with pytest.raises(ToneError):
        compression_point([-30.0, -20.0, -20.0], [10.0, 9.0, 8.0])
