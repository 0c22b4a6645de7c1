# =============================================================================
# netlist.py  SPICE netlist lines, numbers and device instances
# =============================================================================

import re
from dataclasses import dataclass


class NetlistError(ValueError):
    """The netlist cannot be read, or a subcircuit or device in it cannot be found."""


TERMINALS = ("d", "g", "s", "b")

SUFFIX = {"t":   1e12,
          "g":   1e9,
          "meg": 1e6,
          "k":   1e3,
          "m":   1e-3,
          "u":   1e-6,
          "n":   1e-9,
          "p":   1e-12,
          "f":   1e-15,
          "a":   1e-18}

# SPICE skips letters after the scale suffix (2.5um), but they are refused
# here, so that a misspelt size such as 2.5mu fails instead of reading as 2.5m.
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")


# -----------------------------------------------------------------------------
# Lines and numbers
# -----------------------------------------------------------------------------
def code(raw):
    """The part of one physical line before its comment, '' for a comment line."""
    return raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""


def statements(text):
    """Each logical line as (first, stop, line): the physical lines
    first to stop - 1 that it spans (comment lines between them included),
    and the line without comments, continuation lines joined."""
    found = []
    for index, raw in enumerate(text.splitlines()):
        line = code(raw)
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index + 1, joined + " " + line.lstrip()[1:])
        else:
            found.append((index, index + 1, line.strip()))
    return found


def logical_lines(text):
    """Lines without comments, continuation lines joined."""
    return [line for _, _, line in statements(text)]


def number(text):
    """A SPICE number with its scale suffix, in either case."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# -----------------------------------------------------------------------------
# Device instances
# -----------------------------------------------------------------------------
@dataclass
class Device:
    name:   str
    nodes:  list
    model:  str
    params: list

    def param(self, key):
        for name, text in self.params:
            if name == key:
                return text
        return None

    def whole(self, key, default=1):
        text = self.param(key)
        if text is None:
            return default
        count = number(text)
        if count != int(count) or count < 1:
            raise NetlistError(f"{self.name}: {key}={text} is no whole count")
        return int(count)

    @property
    def count(self):
        return self.whole("m")

    def line(self, count=None):
        params = [(name, text) for name, text in self.params if name != "m" or count is None]
        if count is not None and count > 1:
            params.append(("m", str(count)))
        return " ".join([self.name, *self.nodes, self.model, *(f"{name}={text}" for name, text in params)])


def instance(line, models):
    """The device on an instance line. models maps each model name to its
    node count. Every parameter must be a number, and m and ng whole."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2 or any("=" in word for word in words[:len(plain)]):
        raise NetlistError(f"cannot read the instance '{line}'")
    model, nodes = plain[-1].lower(), plain[1:-1]
    if model not in models:
        raise NetlistError(f"{words[0]}: unknown model '{plain[-1]}'")
    if len(nodes) != models[model]:
        raise NetlistError(f"{words[0]}: {len(nodes)} nodes, {model} has {models[model]}")
    params = []
    for word in words[len(plain):]:
        name, _, text = word.partition("=")
        if not name or not text:
            raise NetlistError(f"{words[0]}: cannot read '{word}'")
        number(text)
        params.append((name.lower(), text))
    device = Device(words[0], nodes, model, params)
    for key in ("m", "ng"):
        device.whole(key)
    return device


# -----------------------------------------------------------------------------
# Subcircuits
# -----------------------------------------------------------------------------
def subcircuit(text, name):
    """The instance lines of subcircuit name, continuation lines joined."""
    body, inside = [], False
    for line in logical_lines(text):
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
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no subcircuit {name}")


# Extraction renumbers devices, so a bench finds a transistor by its model
# and the nets on its terminals, in the schematic and the extraction alike.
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


def elements(text, name, models):
    """Every device of subcircuit name. Kit instances are read by instance(),
    and plain resistors, capacitors and inductors (R1 a b 1k) become
    two-node devices with their letter as model and their value as 'value'."""
    devices = []
    for line in subcircuit(text, name):
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            devices.append(instance(line, models))
        elif letter in "rcl" and len(words) == 4:
            number(words[3])
            devices.append(Device(words[0], words[1:3], letter, [("value", words[3])]))
        else:
            raise NetlistError(f"cannot read the device '{line}'")
    return devices
