# =============================================================================
# test_settle.py  Settling time reader tests
# =============================================================================
import numpy as np
import pytest

from tickpulse.settle import SettleError, settle_time


def test_exponential_settling():
    time = np.linspace(0, 10e-6, 10001)
    ramp_end = 1e-6
    value = np.where(time < ramp_end, 0.0, 1 - np.exp(-(time - ramp_end) / 0.2e-6))
    # within 2% after ln(50) time constants
    assert settle_time(time, value, ramp_end) == pytest.approx(0.2e-6 * np.log(50), rel=0.01)


def test_overshoot_counts():
    time = np.linspace(0, 10e-6, 10001)
    value = np.ones_like(time)
    value[(time > 3e-6) & (time < 3.5e-6)] = 1.1
    assert settle_time(time, value, 1e-6) == pytest.approx(2.5e-6, abs=2e-9)


def test_falling_record():
    time = np.linspace(0, 10e-6, 10001)
    value = 0.5 + 0.5 * np.exp(-time / 1e-6)
    expected = np.log(0.5 / (0.02 * 0.5)) * 1e-6 - 1e-6
    assert settle_time(time, value, 1e-6) == pytest.approx(expected, rel=0.01)


def test_dead_record_fails_any_limit():
    time = np.linspace(0, 10e-6, 1001)
    assert settle_time(time, np.full_like(time, 1e-9), 1e-6, floor=1e-6) == pytest.approx(9e-6)


@pytest.mark.parametrize("time, value, reference", [
    (np.linspace(0, 1, 10), np.ones(9), 0.5),
    (np.linspace(0, 1, 10), np.full(10, np.nan), 0.5),
    (np.linspace(0, 1, 10)[::-1], np.ones(10), 0.5),
    (np.linspace(0, 1, 10), np.ones(10), 2.0),
])
def test_garbled_input_fails(time, value, reference):
    with pytest.raises(SettleError):
        settle_time(time, value, reference)
