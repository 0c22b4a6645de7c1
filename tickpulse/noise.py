# =============================================================================
# noise.py  Output noise split by contributor group
# =============================================================================

import bisect
import math
import re

PREFIX = "onoise_"
TOTAL = "onoise_spectrum"

# parts against the whole, in output noise power
TOLERANCE = 1e-3


class NoiseError(ValueError):
    """The noise summary cannot be split."""


def density(name, value):
    """One output noise density in V/sqrt(Hz), finite and not negative."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: cannot read the density {value!r}") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{name}: density {value} is not finite and at least zero")
    return value


def agrees(parts, whole):
    return abs(parts - whole) <= TOLERANCE * whole


# -----------------------------------------------------------------------------
# Generators of a noise summary
# -----------------------------------------------------------------------------
def generators(vectors):
    """Generator densities and the total output density from the vectors of
    an ngspice noise summary at one frequency (name -> V/sqrt(Hz)).

    ngspice writes each device's total beside its generators (onoise_rsrcp
    beside onoise_rsrcp_thermal and onoise_rsrcp_1overf). A name that others
    extend by '_' is such a total, so it is left out once the generators under
    it reproduce it, and nothing is counted twice. Generator names lose the
    onoise_ prefix."""
    if TOTAL not in vectors:
        raise NoiseError(f"no {TOTAL} among the noise vectors")
    total = density(TOTAL, vectors[TOTAL])
    found = {name[len(PREFIX):]: density(name, value) for name, value in vectors.items()
             if name.startswith(PREFIX) and name != TOTAL}
    if not found:
        raise NoiseError("no generator among the noise vectors; was the summary asked for?")

    # the names under a total sort in one run, from 'name_' up to 'name`'
    names = sorted(found)
    under = {}
    for name in names:
        first = bisect.bisect_left(names, name + "_")
        last = bisect.bisect_left(names, name + "`")
        if last > first:
            under[name] = names[first:last]
    parts = {name: value for name, value in found.items() if name not in under}
    for name, below in under.items():
        power = sum(parts[each] ** 2 for each in below if each in parts)
        if not agrees(power, found[name] ** 2):
            raise NoiseError(f"the generators under {name} give {math.sqrt(power):.4g} V/sqrt(Hz), "
                             f"its total {found[name]:.4g}")
    return parts, total


# -----------------------------------------------------------------------------
# Split
# -----------------------------------------------------------------------------
def split(densities, rules, total):
    """Share of the total output noise power of each group, as a fraction.

    densities maps each generator's name to its output density, rules is an
    ordered list of (group, pattern) and total is the output density that the
    generators must reproduce. A generator goes to the group of the first
    pattern found in its name. A group may have several rules, and every group
    named in rules is returned, in their order."""
    total = density("total", total)
    if total == 0:
        raise NoiseError("the total output noise is zero")
    if not densities:
        raise NoiseError("no generators to split")
    compiled = [(group, re.compile(pattern)) for group, pattern in rules]
    if not compiled:
        raise NoiseError("no rules to split by")

    power = dict.fromkeys((group for group, _ in compiled), 0.0)
    for name, value in densities.items():
        value = density(name, value)
        group = next((group for group, pattern in compiled if pattern.search(name)), None)
        if group is None:
            raise NoiseError(f"no group takes the generator {name}")
        power[group] += value ** 2

    whole = sum(power.values())
    if not agrees(whole, total ** 2):
        raise NoiseError(f"the generators give {math.sqrt(whole):.6g} V/sqrt(Hz), "
                         f"the total is {total:.6g}")
    return {group: value / total ** 2 for group, value in power.items()}


# -----------------------------------------------------------------------------
# Devices by model and nets
# -----------------------------------------------------------------------------
def place(devices, table):
    """Group of each device, by lower-case instance name.

    table lists (group, model, nets), where nets holds a pattern for each of
    the device's first nodes in order. With two patterns the ends may also be
    swapped, because extraction writes a resistor or capacitor either way
    round. The first row that matches wins, and a device that none matches
    is an error."""
    groups = {}
    for device in devices:
        nodes = [node.lower() for node in device.nodes]
        for group, model, nets in table:
            if device.model.lower() != model.lower() or len(nets) > len(nodes):
                continue
            orders = [nodes]
            if len(nets) == 2:
                orders.append([nodes[1], nodes[0]])
            if any(all(re.fullmatch(net, node, re.IGNORECASE) for net, node in zip(nets, order))
                   for order in orders):
                groups[device.name.lower()] = group
                break
        else:
            raise NoiseError(f"no group takes the device {device.name} "
                             f"({device.model} on {' '.join(device.nodes)})")
    return groups
