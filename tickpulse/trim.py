# =============================================================================
# trim.py  Gain trim code picker
# =============================================================================
"""Pick the trim code whose high-range gain at 4 GHz is nearest the target.

The gains are read at 27 C and 1.2 V at the corner's process; the code is
then held over supply and temperature.
"""

import math

CODES = range(16)
# Above 13 dB so that the held code centres the spread over supply and
# temperature: from 27 C and 1.2 V the gain falls about 2.2 dB at ss_hot_rc
# and rises about 1.3 dB at ff_cold.
TARGET_DB = 13.2


class TrimError(ValueError):
    """The gain table cannot be trimmed from."""


def pick_code(gains_db, target_db=TARGET_DB):
    """Return the code nearest target_db; a tie goes to the lower code."""
    if not isinstance(gains_db, dict):
        raise TrimError("gains must map code to gain in dB")
    missing = [code for code in CODES if code not in gains_db]
    extra = [code for code in gains_db if code not in CODES]
    if missing or extra:
        raise TrimError(f"need codes 0 to 15 exactly; missing {missing}, unexpected {extra}")
    for code, gain in gains_db.items():
        if not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise TrimError(f"code {code} has no finite gain ({gain!r})")
    return min(CODES, key=lambda code: (abs(gains_db[code] - target_db), code))


def code_bits(code):
    """Pin levels trim3..trim0 of a code, MSB first."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to 15")
    return tuple((code >> bit) & 1 for bit in (3, 2, 1, 0))


def span(gains_db, target_db=TARGET_DB):
    """How the 16 codes sit about the target.

    inside_db is the target's distance inside the nearer end of the span
    (negative where the span misses it), and the steps are between
    neighbouring codes, the least one negative where the gain falls.
    """
    pick_code(gains_db, target_db)
    ordered = [gains_db[code] for code in CODES]
    steps = [high - low for low, high in zip(ordered, ordered[1:])]
    return {"inside_db": min(target_db - ordered[0], ordered[-1] - target_db),
            "largest_step_db": max(steps),
            "least_step_db": min(steps)}
