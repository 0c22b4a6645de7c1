# =============================================================================
# pulse.py  BPSK IR-UWB pulse train source and correlator
# =============================================================================
"""Gaussian-envelope BPSK pulses on a carrier, and a correlating receiver
that gives each pulse's complex amplitude."""

import numpy as np

from tickpulse.record import checked


class PulseError(ValueError):
    """The record cannot be judged."""


def train(time_s, starts_s, bits, carrier_hz, sigma_s, amplitude_v):
    """The pulse train at the given times (the source's open-circuit voltage)."""
    time_s = np.asarray(time_s, dtype=float)
    envelope = np.zeros_like(time_s)
    for start, bit in zip(starts_s, bits):
        envelope += (1 if bit else -1) * np.exp(-((time_s - start) / sigma_s) ** 2)
    return amplitude_v * envelope * np.sin(2 * np.pi * carrier_hz * time_s)


def spice_expression(starts_s, bits, carrier_hz, sigma_s, amplitude_v):
    """The same train as an ngspice B-source expression, free of breakpoints."""
    terms = [f"{'+' if bit else '-'}exp(-((time-{start:.6e})/{sigma_s:.6e})^2)"
             for start, bit in zip(starts_s, bits)]
    return (f"{amplitude_v:.6e}*sin({2 * np.pi * carrier_hz:.9e}*time)*("
            + "".join(terms) + ")")


def _uniform(time_s, value, carrier_hz):
    time_s, value = checked(time_s, value, PulseError)
    step = 1 / (32 * carrier_hz)
    grid = np.arange(time_s[0], time_s[-1], step)
    return grid, np.interp(grid, time_s, value)


def amplitudes(time_s, value, starts_s, carrier_hz, sigma_s, max_lag_s=1e-9):
    """Complex amplitude of each pulse, with the lag that best aligns them.

    For v = A g(t) sin(w t + phi) the estimate is A exp(j phi), with g the
    Gaussian envelope, so its magnitude is the pulse's peak and its angle
    the carrier phase.
    """
    grid, samples = _uniform(time_s, value, carrier_hz)
    span = 4 * sigma_s
    if starts_s[0] - span < grid[0] or starts_s[-1] + span + max_lag_s > grid[-1]:
        raise PulseError("record does not cover every pulse")
    phasor = np.exp(-2j * np.pi * carrier_hz * grid)
    step = grid[1] - grid[0]

    def at_lag(lag):
        result = []
        for start in starts_s:
            window = slice(int((start + lag - span - grid[0]) / step),
                           int((start + lag + span - grid[0]) / step) + 1)
            envelope = np.exp(-((grid[window] - start - lag) / sigma_s) ** 2)
            product = samples[window] * envelope * phasor[window]
            result.append(2j * product.sum() / (envelope ** 2).sum())
        return np.array(result)

    lags = np.arange(0.0, max_lag_s + step / 2, 10e-12)
    best = max(lags, key=lambda lag: np.abs(at_lag(lag)).sum())
    return at_lag(best), float(best)


def judge(pulse_amplitudes, bits, ranges, source_v, floor_db):
    """Gain of each range and the count of pulses lost or inverted.

    ranges gives each pulse's range name; floor_db maps a range to the gain
    below which its pulse counts as lost. The carrier phase of each range is
    taken from its own pulses, so an inversion shows against the majority.
    """
    pulse_amplitudes = np.asarray(pulse_amplitudes)
    if not (len(pulse_amplitudes) == len(bits) == len(ranges)) or len(bits) == 0:
        raise PulseError("amplitudes, bits and ranges differ in length")
    if source_v <= 0:
        raise PulseError("source amplitude must be positive")
    unknown = set(ranges) - set(floor_db)
    if unknown:
        raise PulseError(f"no floor for range {sorted(unknown)}")
    signs = np.array([1 if bit else -1 for bit in bits])
    gains_db = 20 * np.log10(np.maximum(np.abs(pulse_amplitudes), 1e-30) / (source_v / 2))
    aligned = pulse_amplitudes * signs
    result = {"errors": 0, "gain_db": {}}
    for name in dict.fromkeys(ranges):
        members = np.array([label == name for label in ranges])
        reference = aligned[members].sum()
        phase = np.exp(-1j * np.angle(reference)) if abs(reference) > 0 else 1.0
        inverted = (aligned[members] * phase).real < 0
        lost = gains_db[members] < floor_db[name]
        result["errors"] += int(np.count_nonzero(inverted | lost))
        mean = np.abs(pulse_amplitudes[members]).mean()
        result["gain_db"][name] = float(20 * np.log10(max(mean, 1e-30) / (source_v / 2)))
    return result
