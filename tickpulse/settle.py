# =============================================================================
# settle.py  Settling time of a start-up record
# =============================================================================
"""Time after a reference at which a record stays within a band of its
final value."""

import numpy as np

from tickpulse.record import checked


class SettleError(ValueError):
    """The record cannot give a settling time."""


def settle_time(time_s, value, reference_s, tolerance=0.02, floor=0.0):
    """Seconds from reference_s until value stays within tolerance of its end.

    A record whose final value lies below floor never started, so the whole
    time after the reference is returned, which fails any sensible limit.
    """
    time_s, value = checked(time_s, value, SettleError, least=3)
    if not time_s[0] <= reference_s < time_s[-1]:
        raise SettleError("reference lies outside the record")
    final = value[-1]
    if abs(final) <= floor:
        return float(time_s[-1] - reference_s)
    outside = np.abs(value - final) > tolerance * abs(final)
    after = time_s >= reference_s
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last + 1 >= time_s.size:
        return float(time_s[-1] - reference_s)
    return float(time_s[last + 1] - reference_s)
