# =============================================================================
# record.py  Checks on a simulated time record
# =============================================================================
import numpy as np


def checked(time_s, value, error, least=2):
    """The record as float arrays, or error raised on a garbled one."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < least:
        raise error(f"time and value must be one-dimensional, of equal length "
                    f"and at least {least} samples long")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise error("record has non-finite samples")
    if np.any(np.diff(time_s) <= 0):
        raise error("time must increase")
    return time_s, value
