# =============================================================================
# bias.py  Operating point against the settled transient
# =============================================================================
"""An operating point is trusted only where it equals the state that the
circuit reaches from a ramped supply. Nodes named v(...) are compared in volts
and i(...) as a fraction of the settled current."""

import math

import numpy as np

from tickpulse.record import checked

VOLTAGE_TOLERANCE_V = 5e-3
CURRENT_TOLERANCE = 0.01


class OperatingPointError(ValueError):
    """The operating point differs from the settled state, or cannot be read."""


def _allowed(node, settled, voltage_tolerance, current_tolerance):
    kind = node.strip().lower()[:2]
    if kind == "v(":
        return voltage_tolerance
    if kind == "i(":
        return current_tolerance * abs(settled)
    raise OperatingPointError(f"node {node!r} is neither v(...) nor i(...)")


def compare(static, settled, voltage_tolerance=VOLTAGE_TOLERANCE_V,
            current_tolerance=CURRENT_TOLERANCE):
    """Each node's difference over its allowance; raise where any exceeds 1.

    static and settled map the same node names to values. Returns the
    differences (operating point less settled) and the worst ratio.
    """
    if not static or not settled:
        raise OperatingPointError("no nodes to compare")
    missing = sorted(set(static) ^ set(settled))
    if missing:
        raise OperatingPointError(f"nodes missing on one side: {', '.join(missing)}")

    differences, ratios = {}, {}
    for node in static:
        a, b = static[node], settled[node]
        if not (isinstance(a, (int, float)) and isinstance(b, (int, float))
                and math.isfinite(a) and math.isfinite(b)):
            raise OperatingPointError(f"{node} has no finite value ({a!r}, {b!r})")
        allowed = _allowed(node, b, voltage_tolerance, current_tolerance)
        differences[node] = a - b
        if allowed > 0:
            ratios[node] = abs(a - b) / allowed
        else:
            ratios[node] = 0.0 if a == b else math.inf

    beyond = [node for node in static if ratios[node] > 1.0]
    if beyond:
        detail = ", ".join(f"{node} {static[node]:.4g} against {settled[node]:.4g}"
                           for node in beyond)
        raise OperatingPointError(f"operating point is not the settled state: {detail}")
    return differences, max(ratios.values())


# =============================================================================
# Walk through states from one ramped supply
# =============================================================================
# Each state is read at the end of its hold, after the supply ramp for the
# first and after a step of the pins for the others. A state counts as
# settled where no node moved more than a tenth of the comparison's
# tolerance over the last WINDOW_S of its hold.
WINDOW_S = 0.1e-6
DRIFT_V = VOLTAGE_TOLERANCE_V / 10
DRIFT_RATIO = CURRENT_TOLERANCE / 10


def walk_ends(count, ramp_s, first_s, later_s):
    """End of each state's hold: the first after the ramp and first_s, each
    later one later_s after the one before."""
    if count < 1:
        raise OperatingPointError("a walk needs at least one state")
    if min(ramp_s, first_s, later_s) <= 0:
        raise OperatingPointError("ramp and holds must be positive")
    return [ramp_s + first_s + index * later_s for index in range(count)]


def pin_wave(levels, ramp_s, ends_s, edge_s):
    """PWL points (time, level) of a pin that follows the supply ramp to its
    first level and steps to each next level in edge_s at the end of a hold."""
    if len(levels) != len(ends_s):
        raise OperatingPointError(f"{len(levels)} levels for {len(ends_s)} states")
    if not 0 < edge_s < min(b - a for a, b in zip([ramp_s, *ends_s], ends_s)):
        raise OperatingPointError("the pin's edge must be shorter than every hold")
    points = [(0.0, 0.0), (ramp_s, levels[0])]
    for before, after, end in zip(levels, levels[1:], ends_s):
        points += [(end, before), (end + edge_s, after)]
    return points


def drift(time_s, value, end_s, window_s=WINDOW_S):
    """Largest less least value over the window that closes at end_s."""
    start = end_s - window_s
    if not time_s[0] <= start < end_s <= time_s[-1]:
        raise OperatingPointError(f"the window {start:.4g} to {end_s:.4g} s lies outside the record")
    inside = value[(time_s > start) & (time_s < end_s)]
    ends = np.interp([start, end_s], time_s, value)
    window = np.concatenate([ends, inside])
    return float(window.max() - window.min())


def sample(time_s, records, ends_s, window_s=WINDOW_S, drift_v=DRIFT_V, drift_ratio=DRIFT_RATIO):
    """Every node's level at the end of each hold, and each state's worst
    drift over its allowance; raise where a node has not settled.

    records maps v(...) and i(...) node names to their values over time_s.
    """
    if not records:
        raise OperatingPointError("no nodes to sample")
    levels, worst = [{} for _ in ends_s], [0.0 for _ in ends_s]
    for node, value in records.items():
        time, value = checked(time_s, value, OperatingPointError)
        for index, end in enumerate(ends_s):
            level = float(np.interp(end, time, value))
            allowed = _allowed(node, level, drift_v, drift_ratio)
            moved = drift(time, value, end, window_s)
            ratio = moved / allowed if allowed > 0 else (0.0 if moved == 0 else math.inf)
            if ratio > 1.0:
                raise OperatingPointError(
                    f"{node} moved {moved:.4g} over the {window_s * 1e6:.3g} us before "
                    f"{end * 1e6:.4g} us, more than {allowed:.4g}, so state {index} has not settled")
            levels[index][node] = level
            worst[index] = max(worst[index], ratio)
    return levels, worst
