# =============================================================================
# netlist.py  Transistors of a subcircuit found by their nets
# =============================================================================
"""Extraction renumbers devices, so a bench finds a transistor by its model
and the nets on its terminals, in the schematic and the extraction alike."""

import re


class NetlistError(ValueError):
    """The subcircuit or a device in it cannot be found."""


TERMINALS = ("d", "g", "s", "b")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """The instance lines of subcircuit name, continuation lines joined."""
    body, inside = [], False
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if inside or body:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not body:
        raise NetlistError(f"subcircuit {name} not found or empty")
    return body


def ports(text, name):
    """Port names of subcircuit name, parameters left out."""
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


def transistors(text, name, model, **nets):
    """Instance names in subcircuit name of the given model whose terminals
    (d, g, s, b) are on the given nets. At least one must match."""
    unknown = sorted(set(nets) - set(TERMINALS))
    if unknown:
        raise NetlistError(f"unknown terminals {unknown}")
    found = []
    for line in subcircuit(text, name):
        line = re.sub(r"\s*=\s*", "=", line)
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if words[5].lower() != model.lower():
            continue
        pins = dict(zip(TERMINALS, (word.lower() for word in words[1:5])))
        if all(pins[terminal] == net.lower() for terminal, net in nets.items()):
            found.append(words[0].lower())
    if not found:
        wanted = ", ".join(f"{terminal}={net}" for terminal, net in nets.items())
        raise NetlistError(f"no {model} in {name} with {wanted}")
    return found
