# =============================================================================
# admittance.py  Branch currents at a node, and their admittances
# =============================================================================
"""probe() puts a zero-volt source between a node and each instance on it,
inside one subcircuit, so that an AC run gives every branch's current.
differential() turns those currents, on both sides of a differential pair
of nodes, into one admittance per branch and checks that the branches sum
to zero, so that no current is lost unseen."""

import math
import re
from dataclasses import dataclass

import numpy as np

from tickpulse import netlist


class AdmittanceError(ValueError):
    """A node cannot be probed, or its branch currents do not add up."""


PROBE = "vprobe"
# Node counts of the primitive elements; an X line's nodes are the words
# before its subcircuit name.
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "l": 2,
               "m": 4, "r": 2, "v": 2}
# A branch's rows must sum to zero within this share of the largest row.
KCL_LIMIT = 1e-3


# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------
def _element(line):
    """Name, nodes and model of an element line, or None for a kind whose
    nodes cannot be told. model is the subcircuit of an X line and the
    element letter otherwise."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = []
        for word in words:
            if "=" in word or word.lower() == "params:":
                break
            plain.append(word)
        if len(plain) < 3:
            raise AdmittanceError(f"cannot read the instance '{line}'")
        return netlist.Device(words[0], plain[1:-1], plain[-1].lower(), [])
    if kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(words) < 1 + count:
            raise AdmittanceError(f"cannot read the element '{line}'")
        return netlist.Device(words[0], words[1:1 + count], kind, [])
    return None


def _tokens(lines, first, stop):
    """(line index, start, end) of each word of a logical line in its
    physical lines, the continuation marks left out."""
    found = []
    for index in range(first, stop):
        text = netlist.code(lines[index])
        if not text.strip():
            continue
        if index > first:
            mark = text.index("+")
            text = " " * (mark + 1) + text[mark + 1:]
        found += [(index, match.start(), match.end()) for match in re.finditer(r"\S+", text)]
    return found


def _subcircuit_span(statements, subckt):
    """Indexes into statements of the body of subckt."""
    span, start = None, None
    for position, (_, _, line) in enumerate(statements):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt.lower():
            if span is not None or start is not None:
                raise AdmittanceError(f"subcircuit {subckt} is defined twice")
            start = position + 1
        elif words[0] == ".subckt" and start is not None and span is None:
            raise AdmittanceError(f"subcircuit {subckt} holds another definition")
        elif words[0] == ".ends" and start is not None and span is None:
            span = range(start, position)
    if start is None:
        raise AdmittanceError(f"no subcircuit {subckt}")
    if span is None:
        raise AdmittanceError(f"subcircuit {subckt} has no .ends")
    return span


def probe(text, subckt, node, classify):
    """Text in which, inside subckt only, each instance with a terminal on
    node reaches it through its own zero-volt source vprobe_<node>_<k>,
    and a map from each source's name to its branch label.

    classify(device) gives the label of a netlist.Device (name, nodes,
    model: the subcircuit of an X line, else the element letter), whose
    nodes are those of the original netlist even where an earlier probe
    moved them. Several instances may share a label; an instance that it
    cannot place (None) fails, so that no current is lost unseen. An
    instance with several terminals on node gets one source. The source's
    current is the current from node into the instance."""
    node = node.lower()
    lines = text.splitlines()
    statements = netlist.statements(text)
    span = _subcircuit_span(statements, subckt)

    elements, moved, words_used = [], {}, set()
    for position in span:
        first, stop, line = statements[position]
        words_used.update(word.lower() for word in re.split(r"[\s=]+", line) if word)
        if line.startswith("."):
            continue
        device = _element(line)
        if device is None:
            if node in (word.lower() for word in line.split()):
                raise AdmittanceError(f"{subckt}: cannot tell the nodes of '{line}'")
            continue
        if device.name.lower().startswith(PROBE + "_") and device.model == "v":
            # a source left by an earlier probe: its inner net is its node
            outer, inner = (name.lower() for name in device.nodes)
            if outer == node:
                raise AdmittanceError(f"{node} in {subckt} is probed already")
            moved[inner] = outer
            continue
        elements.append((first, stop, device))

    inserts, labels, count = {}, {}, 0
    for first, stop, device in elements:
        places = [index for index, name in enumerate(device.nodes) if name.lower() == node]
        if not places:
            continue
        original = netlist.Device(device.name, [moved.get(name.lower(), name) for name in device.nodes],
                                  device.model, device.params)
        label = classify(original)
        if not label:
            raise AdmittanceError(f"{device.name} on {node} in {subckt} belongs to no branch")
        source, inner = f"{PROBE}_{node}_{count}", f"{node}_probe{count}"
        for name in (source, inner):
            if name in words_used:
                raise AdmittanceError(f"{name} is already a name in {subckt}")
        count += 1

        tokens = _tokens(lines, first, stop)
        for index in sorted(places, reverse=True):
            row, start, end = tokens[1 + index]
            if lines[row][start:end].lower() != node:
                raise AdmittanceError(f"{device.name}: cannot find its node {node}")
            lines[row] = lines[row][:start] + inner + lines[row][end:]
        inserts.setdefault(stop - 1, []).append(f"{source} {node} {inner} 0")
        labels[source] = label
    if not labels:
        raise AdmittanceError(f"no instance on {node} in {subckt}")

    out = []
    for index, line in enumerate(lines):
        out.append(line)
        out += inserts.get(index, [])
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), labels


# -----------------------------------------------------------------------------
# Admittances
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    g_ms: float
    b_ms: float

    @property
    def siemens(self):
        return complex(self.g_ms, self.b_ms) * 1e-3


def _value(name, value):
    try:
        array = np.asarray(value, dtype=complex).ravel()
    except (TypeError, ValueError):
        raise AdmittanceError(f"{name}: no number ({value!r})") from None
    if array.size != 1 or not np.all(np.isfinite(array)):
        raise AdmittanceError(f"{name}: no single finite value ({value!r})")
    return complex(array[0])


def differential(currents, labels_p, labels_n, v_p, v_n):
    """Differential admittance of each branch, Y = (I_p - I_n) / (V_p - V_n)
    with I summed over the branch's sources on each side, as Rows of G and
    B in mS, and the KCL residual (the sum of all rows over the largest).

    currents maps each source to its AC current, from the node into the
    branch; labels_p and labels_n map the sources of each side to their
    branches. Fails unless both sides have the same branches, or when the
    residual exceeds KCL_LIMIT, because a branch was then missed."""
    if not labels_p or not labels_n:
        raise AdmittanceError("a side has no sources")
    both = sorted(set(labels_p) & set(labels_n))
    if both:
        raise AdmittanceError(f"sources on both sides: {', '.join(both)}")
    odd = sorted(set(labels_p.values()) ^ set(labels_n.values()))
    if odd:
        raise AdmittanceError(f"branches on one side only: {', '.join(odd)}")
    missing = sorted((set(labels_p) | set(labels_n)) - set(currents))
    if missing:
        raise AdmittanceError(f"no current for {', '.join(missing)}")
    voltage = _value("V_p", v_p) - _value("V_n", v_n)
    if voltage == 0:
        raise AdmittanceError("no differential voltage")

    sums = {}
    for labels, sign in ((labels_p, 1), (labels_n, -1)):
        for source, label in labels.items():
            sums[label] = sums.get(label, 0) + sign * _value(source, currents[source])
    admittance = {label: total / voltage for label, total in sums.items()}
    largest = max(abs(value) for value in admittance.values())
    if largest == 0:
        raise AdmittanceError("every branch current is zero")
    residual = abs(sum(admittance.values())) / largest
    if not math.isfinite(residual) or residual > KCL_LIMIT:
        raise AdmittanceError(f"branches sum to {residual:.3g} of the largest, "
                              f"more than {KCL_LIMIT:g}: a branch is missed")
    rows = {label: Row(value.real * 1e3, value.imag * 1e3) for label, value in admittance.items()}
    return rows, residual
