# =============================================================================
# bias.py  Operating point against the settled transient
# =============================================================================
"""An operating point is trusted only where it equals the state that the
circuit reaches from a ramped supply. Nodes named v(...) are compared in volts
and i(...) as a fraction of the settled current."""

import math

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
