# =============================================================================
# tone.py  Fundamental amplitude of a tone in a time record
# =============================================================================
import numpy as np

from tickpulse.record import checked


class ToneError(ValueError):
    """The record cannot give the tone's amplitude."""


def amplitude(time_s, value, frequency_hz, start_s, stop_s, least_cycles=4):
    """Peak amplitude of the fundamental between start_s and stop_s.

    The window is cut to whole cycles and resampled on a uniform grid, so
    ngspice's uneven steps do not weight the fit.
    """
    time_s, value = checked(time_s, value, ToneError)
    if not frequency_hz > 0:
        raise ToneError("frequency must be positive")
    cycles = int(np.floor((stop_s - start_s) * frequency_hz + 1e-9))
    if cycles < least_cycles:
        raise ToneError(f"window holds {cycles} cycles, fewer than {least_cycles}")
    stop_s = start_s + cycles / frequency_hz
    if start_s < time_s[0] or stop_s > time_s[-1] * (1 + 1e-12):
        raise ToneError("window lies outside the record")

    # uniform grid, 64 points a cycle
    count = 64 * cycles
    grid = start_s + np.arange(count) * (stop_s - start_s) / count
    samples = np.interp(grid, time_s, value)
    phase = 2 * np.pi * frequency_hz * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature))


def compression_point(power_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below that of the
    lowest power, interpolated linearly in dB between the two levels."""
    power_dbm, gain_db = checked(power_dbm, gain_db, ToneError, least=3)
    reference = gain_db[0]
    below = np.nonzero(gain_db <= reference - drop_db)[0]
    if below.size == 0:
        raise ToneError(f"gain never falls {drop_db:g} dB below {reference:.2f} dB up to "
                        f"{power_dbm[-1]:.1f} dBm")
    after = below[0]
    before = after - 1
    share = (reference - drop_db - gain_db[before]) / (gain_db[after] - gain_db[before])
    return float(power_dbm[before] + share * (power_dbm[after] - power_dbm[before]))
