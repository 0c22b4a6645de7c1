# =============================================================================
# lna_core.py  Layout of the LNA gain core, sized from its netlist
# =============================================================================

import heapq
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "lna_core.spice")
BUILD = os.path.join(ROOT, "build", "layout")
PCELL_DIR = os.path.join(BUILD, "pcells")
OUTPUT = os.path.join(BUILD, "lna_core.gds")
PORTS = "inp inn outp outn ldp ldn vbias vcas vbleed range_lo vdd vss".split()

# -----------------------------------------------------------------------------
# Kit layers and rules (um)
# -----------------------------------------------------------------------------
LAYER = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
TEXT_TYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}

# size, space, enclosure below, enclosure above
VIA_RULE = {
    "Cont":    (0.16, 0.20, 0.07, 0.06),
    "Via1":    (0.19, 0.29, 0.06, 0.06),
    "Via2":    (0.19, 0.29, 0.06, 0.06),
    "Via3":    (0.19, 0.29, 0.06, 0.06),
    "Via4":    (0.19, 0.29, 0.06, 0.06),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

# Sheet resistance in ohm per square at the high-end corner, from the
# resistance classes of the kit's Magic extraction rules (ihp-sg13g2 tech,
# extract section, high-end style).
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
         "Metal5": 0.103, "TopMetal1": 0.021}

# Width per mA kept on every current-carrying strap
WIDTH_PER_MA = 1.0
ROUTE_LIMIT = 0.1
ROUTE_TARGET = 0.05

GRID = 0.8
WIRE = 0.4
GRID_LAYERS = ["Metal3", "Metal4"]

GATE_RAIL = 1.0
TIE_WIDTH = 1.0
RING_SEGMENT = 60.0


def snap(value, step=0.005):
    return round(round(value / step) * step, 4)


def fail(message):
    sys.exit(f"lna_core.py: {message}")


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        fail(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    params: dict
    role: str = ""
    side: str = ""

    def um(self, key):
        return number(self.params[key]) * 1e6


KINDS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "rsil": 3,
         "cap_cmim": 2, "isolbox": 3, "cparasitic": 2}

# instance name (without the side letter) to its place in the floor plan
ROLES = {
    "xm1": "input_pair", "xm2": "cascode", "xiso2": "cascode_well",
    "xmbl": "bleed", "xrl": "load",
    "xc1": "cap", "xcf": "cap", "xcl": "cap", "xcfa": "cap", "xcfb": "cap",
    "xrin": "resistor", "xrb": "resistor", "xrf": "resistor", "xrll": "resistor",
    "xrhl": "resistor", "xrfl": "resistor", "xrhfa": "resistor", "xrhfb": "resistor",
    "xmsl": "switch", "xmsf": "switch",
}
CENTRE_ROLES = {"xccas": "centre_cap", "xmbn1": "buffer", "xmbp1": "buffer",
                "xmbn2": "buffer", "xmbp2": "buffer"}


def read_netlist(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";")[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.lstrip().startswith("+") and lines:
                lines[-1] += " " + text.lstrip()[1:]
            else:
                lines.append(text.strip())
    inside, devices = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "lna_core":
            inside, ports = True, words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        kind = plain[-1]
        if kind not in KINDS:
            fail(f"{words[0]}: device type '{kind}' is not known to the layout")
        device = Device(words[0].lower(), kind, plain[:-1], params)
        if len(device.nodes) != KINDS[kind]:
            fail(f"{device.name}: {kind} needs {KINDS[kind]} nodes, found {len(device.nodes)}")
        devices.append(device)
    if ports != PORTS:
        fail(f"port list {' '.join(ports)} differs from {' '.join(PORTS)}")
    return devices


def assign_roles(devices):
    drawn = []
    for device in devices:
        if device.kind == "cparasitic":
            print(f"lna_core.py: {device.name} is an estimated wire load, not drawn; "
                  "remove it from the netlist before LVS")
            continue
        base, side = device.name[:-1], device.name[-1]
        if device.name in CENTRE_ROLES:
            device.role = CENTRE_ROLES[device.name]
        elif side in "pn" and base in ROLES:
            device.role, device.side = ROLES[base], side
        else:
            fail(f"{device.name} ({device.kind}) has no place in the floor plan; "
                 "add it to ROLES in layout/lna_core.py")
        drawn.append(device)
    return drawn


# -----------------------------------------------------------------------------
# Kit PCells, made one at a time in KLayout
# -----------------------------------------------------------------------------
PCELL_OF = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rhigh": "rhigh",
            "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim", "isolbox": "isolbox",
            "ptap1": "ptap1"}


def microns(value):
    return f"{snap(value, 0.001):g}u"


class PCells:
    def __init__(self):
        self.wanted = {}
        self.cells = {}

    def request(self, pcell, params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "", key.replace(".", "p"))
        self.wanted[name] = (pcell, params)
        return name

    def build(self):
        os.makedirs(PCELL_DIR, exist_ok=True)
        jobs = []
        for name, (pcell, params) in self.wanted.items():
            path = os.path.join(PCELL_DIR, name + ".gds")
            if not os.path.exists(path):
                jobs.append({"name": name, "pcell": pcell, "params": params, "gds": path})
        if jobs:
            requests = os.path.join(PCELL_DIR, "requests.json")
            with open(requests, "w") as handle:
                json.dump(jobs, handle, indent=1)
            environment = dict(os.environ)
            kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
            environment["KLAYOUT_PATH"] = kit
            result = subprocess.run(
                ["klayout", "-zz", "-rd", f"requests={requests}", "-r",
                 os.path.join(ROOT, "layout", "pcells.py")],
                env=environment, capture_output=True, text=True)
            missing = [job["name"] for job in jobs if not os.path.exists(job["gds"])]
            if result.returncode or missing:
                fail(f"KLayout PCells failed ({', '.join(missing)}):\n{result.stdout}{result.stderr}")
        for name in self.wanted:
            if name in self.cells:
                continue
            library = gdstk.read_gds(os.path.join(PCELL_DIR, name + ".gds"))
            cell = next(c for c in library.cells if c.name == name)
            # the PCells' own text marks would name nets in extraction
            cell.remove(*[label for label in cell.labels])
            for polygon in list(cell.polygons):
                if (polygon.layer, polygon.datatype) == (63, 0):
                    cell.remove(polygon)
            self.cells[name] = cell

    def get(self, pcell, params):
        name = self.request(pcell, params)
        if name not in self.cells:
            self.build()
        return name

    def shapes(self, name, layer):
        number_, datatype = LAYER[layer]
        boxes = []
        for polygon in self.cells[name].polygons:
            if polygon.layer == number_ and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
        return boxes


# -----------------------------------------------------------------------------
# Drawing frame: local coordinates, mirrored in x and y
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.top = gdstk.Cell("lna_core")
        self.shapes = []          # (layer, box, net)
        self.labels = []

    def rect(self, layer, box, net=None):
        x0, y0, x1, y1 = box
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            return box
        number_, datatype = LAYER[layer]
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=number_, datatype=datatype))
        self.shapes.append((layer, box, net))
        return box

    def label(self, layer, text, point):
        number_, _ = LAYER[layer]
        self.top.add(gdstk.Label(text, (snap(point[0]), snap(point[1])), layer=number_, texttype=TEXT_TYPE))
        self.labels.append((layer, text, point))


class Frame:
    def __init__(self, drawing, ox=0.0, oy=0.0, mx=1, my=1):
        self.drawing, self.ox, self.oy, self.mx, self.my = drawing, ox, oy, mx, my

    def point(self, x, y):
        return (self.ox + self.mx * x, self.oy + self.my * y)

    def box(self, box):
        x0, y0 = self.point(box[0], box[1])
        x1, y1 = self.point(box[2], box[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def rect(self, layer, box, net=None):
        return self.drawing.rect(layer, self.box(box), net)

    def sub(self, x, y, mx=1, my=1):
        ox, oy = self.point(x, y)
        return Frame(self.drawing, ox, oy, self.mx * mx, self.my * my)

    def place(self, cell, x=0.0, y=0.0):
        ox, oy = self.point(x, y)
        ox, oy = snap(ox), snap(oy)
        if (self.mx, self.my) == (1, 1):
            reference = gdstk.Reference(cell, (ox, oy))
        elif (self.mx, self.my) == (1, -1):
            reference = gdstk.Reference(cell, (ox, oy), x_reflection=True)
        elif (self.mx, self.my) == (-1, 1):
            reference = gdstk.Reference(cell, (ox, oy), rotation=math.pi, x_reflection=True)
        else:
            reference = gdstk.Reference(cell, (ox, oy), rotation=math.pi)
        self.drawing.top.add(reference)
        return reference


def via_array(frame, via, box, net=None):
    size, space, _, _ = VIA_RULE[via]
    x0, y0, x1, y1 = box
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        fail(f"{via} does not fit in {box}")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap(x0 + (x1 - x0 - width) / 2)
    bottom = snap(y0 + (y1 - y0 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            frame.rect(via, (x, y, x + size, y + size), net)


def stack(frame, box, low, high, net=None):
    """Metal rectangles from layer low to high over box, joined by via arrays."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        frame.rect(METALS[index], box, net)
    for index in range(first + 1, last + 1):
        via = VIA_BELOW[METALS[index]]
        _, space, below, above = VIA_RULE[via]
        # half a via space as margin, so that abutting stacks keep their vias apart
        margin = max(below, above, space / 2 + 0.005)
        inner = (box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin)
        via_array(frame, via, inner, net)


def sheet_parallel(layers):
    return 1.0 / sum(1.0 / SHEET[layer] for layer in layers)


# -----------------------------------------------------------------------------
# Router: pins and a grid over Metal3 and Metal4
# -----------------------------------------------------------------------------
@dataclass
class Pin:
    net: str
    layer: str                  # Metal2 reaches the grid through Via2, Metal3 and Metal4 directly
    box: tuple
    name: str = ""


class Router:
    def __init__(self, drawing):
        self.drawing = drawing
        self.pins = {}

    def add(self, pin):
        self.pins.setdefault(pin.net, []).append(pin)

    def node_xy(self, node):
        return (node[0] * GRID, node[1] * GRID)

    def candidates(self, pin):
        x0, y0, x1, y1 = pin.box
        margin = {"Metal2": 0.1, "Metal4v": 0.16}.get(pin.layer, WIRE / 2)
        nodes = []
        for i in range(math.ceil((x0 + margin) / GRID), math.floor((x1 - margin) / GRID) + 1):
            for j in range(math.ceil((y0 + margin) / GRID), math.floor((y1 - margin) / GRID) + 1):
                nodes.append((i, j, 0 if pin.layer in ("Metal2", "Metal3") else 1))
        return nodes

    def build_blockage(self):
        blocked = [dict(), dict()]
        for layer, box, net in self.drawing.shapes:
            if layer not in GRID_LAYERS:
                continue
            level = GRID_LAYERS.index(layer)
            wide = min(box[2] - box[0], box[3] - box[1]) > 10
            clearance = WIRE / 2 + (0.65 if wide else 0.3)
            for i in range(math.ceil((box[0] - clearance) / GRID), math.floor((box[2] + clearance) / GRID) + 1):
                for j in range(math.ceil((box[1] - clearance) / GRID), math.floor((box[3] + clearance) / GRID) + 1):
                    owner = blocked[level].get((i, j))
                    blocked[level][(i, j)] = net if owner in (None, net) else "*"
        self.blocked = blocked

    def usable(self, node, net):
        owner = self.blocked[node[2]].get((node[0], node[1]))
        return owner is None or owner == net

    def claim(self, node, net):
        owner = self.blocked[node[2]].get((node[0], node[1]))
        self.blocked[node[2]][(node[0], node[1])] = net if owner in (None, net) else "*"

    def search(self, sources, targets, net, bounds):
        target_set = set(targets)
        if not target_set:
            return None
        txs = [t[0] for t in target_set]
        tys = [t[1] for t in target_set]
        tx0, tx1, ty0, ty1 = min(txs), max(txs), min(tys), max(tys)

        def estimate(node):
            dx = max(tx0 - node[0], 0, node[0] - tx1)
            dy = max(ty0 - node[1], 0, node[1] - ty1)
            return dx + dy

        queue, cost, parent = [], {}, {}
        for node in sources:
            cost[node] = 0.0
            parent[node] = None
            heapq.heappush(queue, (estimate(node), 0.0, node))
        i0, j0, i1, j1 = bounds
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, 1e18):
                continue
            if node in target_set:
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            i, j, level = node
            horizontal = level == 0
            steps = [((i + 1, j, level), 1.0 if horizontal else 3.0),
                     ((i - 1, j, level), 1.0 if horizontal else 3.0),
                     ((i, j + 1, level), 3.0 if horizontal else 1.0),
                     ((i, j - 1, level), 3.0 if horizontal else 1.0),
                     ((i, j, 1 - level), 2.0)]
            for step, price in steps:
                if not (i0 <= step[0] <= i1 and j0 <= step[1] <= j1):
                    continue
                if step not in target_set and not self.usable(step, net):
                    continue
                if step[2] != level and not (self.usable((i, j, 1 - level), net) or step in target_set):
                    continue
                total = spent + price
                if total < cost.get(step, 1e18):
                    cost[step] = total
                    parent[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        return None

    def route(self, bounds):
        self.build_blockage()
        failures = []
        nets = sorted(self.pins, key=lambda n: -len(self.pins[n]))
        # every candidate is held for its own net, so that no other net covers a pin
        for net in nets:
            for pin in self.pins[net]:
                for node in self.candidates(pin):
                    if self.usable(node, net):
                        self.claim(node, net)
        for net in nets:
            pins = self.pins[net]
            reachable = [(pin, [n for n in self.candidates(pin) if self.usable(n, net)]) for pin in pins]
            for pin, nodes in reachable:
                if not nodes:
                    failures.append(f"{net}: pin {pin.name} has no free grid node")
            reachable = [(pin, nodes) for pin, nodes in reachable if nodes]
            if len(reachable) < 2:
                for pin, nodes in reachable:
                    self.drop(pin, nodes[0])
                continue
            tree = set()
            first_pin, first_nodes = reachable[0]
            centre = sum(n[0] for n in first_nodes) / len(first_nodes)
            start = min(first_nodes, key=lambda n: abs(n[0] - centre))
            tree.add(start)
            self.drop(first_pin, start)
            for pin, nodes in reachable[1:]:
                if tree & set(nodes):
                    self.drop(pin, next(iter(tree & set(nodes))))
                    continue
                path = self.search(list(tree), nodes, net, bounds)
                if path is None:
                    failures.append(f"{net}: no route to pin {pin.name}")
                    continue
                self.draw_path(path, net)
                self.drop(pin, path[-1])
                tree.update(path)
        return failures

    def drop(self, pin, node):
        x, y = self.node_xy(node)
        half = WIRE / 2
        pad = (x - half, y - half, x + half, y + half)
        frame = Frame(self.drawing)
        if pin.layer == "Metal2":
            frame.rect("Metal3", pad, pin.net)
            frame.rect("Via2", (x - 0.095, y - 0.095, x + 0.095, y + 0.095), pin.net)
        elif pin.layer == "Metal4v":
            frame.rect("Metal4", pad, pin.net)
            frame.rect("Via4", (x - 0.095, y - 0.095, x + 0.095, y + 0.095), pin.net)
        else:
            frame.rect(GRID_LAYERS[node[2]], pad, pin.net)
        self.claim(node, pin.net)

    def draw_path(self, path, net):
        frame = Frame(self.drawing)
        half = WIRE / 2
        for a, b in zip(path, path[1:]):
            (xa, ya), (xb, yb) = self.node_xy(a), self.node_xy(b)
            if a[2] == b[2]:
                frame.rect(GRID_LAYERS[a[2]], (min(xa, xb) - half, min(ya, yb) - half,
                                               max(xa, xb) + half, max(ya, yb) + half), net)
            else:
                for level in (0, 1):
                    frame.rect(GRID_LAYERS[level], (xa - half, ya - half, xa + half, ya + half), net)
                frame.rect("Via3", (xa - 0.095, ya - 0.095, xa + 0.095, ya + 0.095), net)
            self.claim(a, net)
            self.claim(b, net)


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
UNIT_GAP = 1.0
STRIP_DROP = 0.4            # source strips down to the source bus
DRAIN_RISE = 1.4            # drain bus Metal1 clear of the gate rail above it
DRAIN_BUS = 2.0
DRAIN_M2 = 1.75             # 0.6 um from the gate rail, as the drain bus may join a wide strap
BUS_TIE_ENCLOSURE = 0.18


@dataclass
class Unit:
    cell: str
    drain: str
    gate: str
    dummy: bool = False


@dataclass
class Row:
    units: list
    gates: list = field(default_factory=list)     # global gate rail boxes
    drains: list = field(default_factory=list)    # global drain bus boxes (Metal2)
    spans: list = field(default_factory=list)     # local x ranges of the units


def unit_geometry(pcells, name):
    activ = max(pcells.shapes(name, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    finger = activ[3] - activ[1]
    strips = sorted(b for b in pcells.shapes(name, "Metal1") if abs((b[3] - b[1]) - finger) < 0.01)
    unique = []
    for strip in strips:
        if not unique or abs(strip[0] - unique[-1][0]) > 0.01:
            unique.append(strip)
    gates = sorted(pcells.shapes(name, "GatPoly"))
    return activ, finger, unique, gates


def draw_unit(frame, pcells, unit):
    """One transistor PCell with its gate contacts, strip extensions and drain bus.

    The frame's origin is the lower-left corner of the active area; the source
    bus lies below y = -STRIP_DROP and the drain bus above the gate rail.
    """
    activ, finger, strips, gates = unit_geometry(pcells, unit.cell)
    width = activ[2]
    frame.place(pcells.cells[unit.cell])
    sources = strips[0::2]
    drains = strips[1::2]
    centres = [(s[0] + s[2]) / 2 for s in sources]

    # strip extensions
    for strip in (strips if unit.dummy else sources):
        frame.rect("Metal1", (strip[0], -STRIP_DROP, strip[2], 0.0), "source")
    if not unit.dummy:
        for strip in drains:
            frame.rect("Metal1", (strip[0], finger, strip[2], finger + DRAIN_RISE), unit.drain)

    # gate bar and contacts
    left = min(min(g[0] for g in gates), min(centres) - 0.15)
    right = max(max(g[2] for g in gates), max(centres) + 0.15)
    frame.rect("GatPoly", (left, finger + 0.17, right, finger + 0.52))
    for centre in centres:
        frame.rect("Cont", (centre - 0.08, finger + 0.27, centre + 0.08, finger + 0.43))
        frame.rect("Metal1", (centre - 0.145, finger + 0.19, centre + 0.145, finger + 0.51), unit.gate)
        if not unit.dummy:
            frame.rect("Via1", (centre - 0.095, finger + 0.255, centre + 0.095, finger + 0.445))
    if unit.dummy:
        frame.rect("Metal1", (strips[0][0], finger, strips[-1][2], finger + 0.51), "source")
        return width, finger, None, None

    # gate rail and drain bus
    rail = frame.rect("Metal2", (0.0, finger + 0.15, width, finger + 0.15 + GATE_RAIL), unit.gate)
    top = finger + DRAIN_RISE + DRAIN_BUS
    frame.rect("Metal1", (0.0, finger + DRAIN_RISE, width, top), unit.drain)
    bus = frame.rect("Metal2", (0.0, finger + DRAIN_M2, width, top), unit.drain)
    via_array(frame, "Via1", (0.06, finger + DRAIN_M2 + 0.06, width - 0.06, top - 0.06))
    return width, finger, rail, bus


def draw_tie(frame, box, kind):
    """Substrate or well tie strip inside a source bus (Metal1 comes with the bus)."""
    frame.rect("Activ", box)
    if kind == "p":
        e = BUS_TIE_ENCLOSURE
        frame.rect("pSD", (box[0] - e, box[1] - e, box[2] + e, box[3] + e))
    size, space, enclosure, _ = VIA_RULE["Cont"]
    via_array(frame, "Cont", (box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure))


def draw_rows(frame, pcells, rows, bus_height, source_net, tie, bus_top="Metal2"):
    """Rows of units around one source bus: row 0 above it, row 1 mirrored below.

    Returns the width, the global source bus box and the rows with their pins.
    """
    width = 0.0
    for row in rows:
        x = 0.0
        for unit in row.units:
            activ, _, _, _ = unit_geometry(pcells, unit.cell)
            row.spans.append((x, x + activ[2]))
            x += activ[2] + UNIT_GAP
        width = max(width, x - UNIT_GAP)
    width = max(width, 1.6)
    half = bus_height / 2
    for index, row in enumerate(rows):
        row_frame = frame.sub(0.0, half + STRIP_DROP, 1, 1) if index == 0 else frame.sub(0.0, -half - STRIP_DROP, 1, -1)
        for unit, (x0, _) in zip(row.units, row.spans):
            _, finger, rail, bus = draw_unit(row_frame.sub(x0, 0.0), pcells, unit)
            row.gates.append(rail)
            row.drains.append(bus)
        row.finger = finger
        row.frame = row_frame
    bus = (0.0, -half, width, half)
    stack(frame, bus, "Metal1", bus_top, source_net)
    if tie:
        margin = 0.3
        draw_tie(frame, (margin, -TIE_WIDTH / 2, width - margin, TIE_WIDTH / 2), tie)
    return width, frame.box(bus)


def mos_units(device, pieces):
    """Split a transistor into equal PCell units, finger width from w/ng."""
    width, length, fingers = device.um("w"), device.um("l"), int(device.params.get("ng", "1"))
    finger = width / fingers
    if abs(finger * 1000 / 10 - round(finger * 1000 / 10)) > 1e-6:
        fail(f"{device.name}: finger width {finger:.4f} um is no multiple of 10 nm")
    if fingers % pieces:
        fail(f"{device.name}: {fingers} fingers do not split into {pieces} equal units")
    each = fingers // pieces
    return finger, length, each


def mos_cell(pcells, kind, finger, length, fingers):
    pcell = "nmos" if kind == "sg13_lv_nmos" else "pmos"
    return pcells.request(pcell, {"w": microns(finger * fingers), "l": microns(length), "ng": fingers})


# -----------------------------------------------------------------------------
# Passive devices
# -----------------------------------------------------------------------------
def resistor_pads(pcells, name):
    pads = sorted(pcells.shapes(name, "Metal1"), key=lambda b: b[1])
    return pads[0], pads[-1]


def pad_pin(frame, router, pad, net, name, away):
    """Via1 row on a resistor's Metal1 pad and a Metal2 landing for the grid.

    The landing of a short resistor leans away from the body (away = -1 below,
    +1 above), because centred landings at l = 0.5 um sat 0.06 um apart (M2.b).
    """
    x0, y0, x1, y1 = pad
    yc = (y0 + y1) / 2
    via_array(frame, "Via1", (x0 + 0.06, yc - 0.095, x1 - 0.06, yc + 0.095))
    half = max(GATE_RAIL / 2, 0.5)
    shift = away * (half - 0.15)
    xc = (x0 + x1) / 2
    span = max((x1 - x0) / 2, 0.5)
    box = frame.rect("Metal2", (xc - span, yc - half + shift, xc + span, yc + half + shift), net)
    router.add(Pin(net, "Metal2", box, name))
    return box


CAP_TAB = 2.0          # TopMetal1 tab width
CAP_ISLAND = 1.4
CAP_REACH = 3.6        # tab length beyond the MIM edge


def cap_body(frame, pcells, router, device, name):
    size_x, size_y = device.um("w"), device.um("l")
    frame.place(pcells.cells[name])
    top, bottom = device.nodes[0], device.nodes[1]
    yc = size_y / 2

    # top plate: TopMetal1 tab to a Metal5 island
    frame.rect("TopMetal1", (size_x - 1.0, yc - CAP_TAB / 2, size_x + CAP_REACH, yc + CAP_TAB / 2), top)
    island_x = size_x + CAP_REACH - CAP_ISLAND / 2 - 0.3
    island = (island_x - CAP_ISLAND / 2, yc - CAP_ISLAND / 2, island_x + CAP_ISLAND / 2, yc + CAP_ISLAND / 2)
    frame.rect("Metal5", island, top)
    frame.rect("TopVia1", (island_x - 0.21, yc - 0.21, island_x + 0.21, yc + 0.21), top)
    land(frame, router, island, top, f"{device.name}.top")

    # bottom plate: Metal5 tab
    tab = (-0.6 - 2.0, yc - CAP_ISLAND / 2, -0.5, yc + CAP_ISLAND / 2)
    frame.rect("Metal5", tab, bottom)
    land(frame, router, (tab[0], tab[1], tab[0] + CAP_ISLAND, tab[3]), bottom, f"{device.name}.bottom")


def land(frame, router, box, net, name):
    """A Metal4 pin under a Metal5 landing; the router drops Via4 at its node."""
    global_box = frame.box(box)
    router.add(Pin(net, "Metal4v", global_box, name))


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
class Floorplan:
    def __init__(self, devices):
        self.devices = devices
        self.by_name = {d.name: d for d in devices}
        self.pcells = PCells()
        self.drawing = Drawing()
        self.router = Router(self.drawing)
        self.report = []

    def side(self, role, side):
        return [d for d in self.devices if d.role == role and d.side == side]

    def one(self, base, side=""):
        name = base + side
        if name not in self.by_name:
            fail(f"the floor plan needs {name}, which the netlist does not hold")
        return self.by_name[name]

    # -------------------------------------------------------------------------
    def transistor(self, device, pieces=1):
        finger, length, each = mos_units(device, pieces)
        return mos_cell(self.pcells, device.kind, finger, length, each), finger

    def resistor(self, device):
        pcell = {"rhigh": "rhigh", "rppd": "rppd", "rsil": "rsil"}[device.kind]
        params = {"w": microns(device.um("w")), "l": microns(device.um("l"))}
        if pcell != "rsil":
            params["b"] = 0
        return self.pcells.request(pcell, params)

    def capacitor(self, device):
        return self.pcells.request("cmim", {"w": microns(device.um("w")), "l": microns(device.um("l"))})

    def request_all(self):
        self.cell = {}
        for device in self.devices:
            if device.kind in ("rhigh", "rppd", "rsil"):
                self.cell[device.name] = self.resistor(device)
            elif device.kind == "cap_cmim":
                self.cell[device.name] = self.capacitor(device)
            elif device.kind.startswith("sg13_lv") and device.role != "input_pair":
                self.cell[device.name] = self.transistor(device)[0]
        m1, partner = self.one("xm1", "p"), self.one("xm1", "n")
        if m1.params != partner.params:
            fail(f"{m1.name} and {partner.name} differ in size, which the common centroid cannot hold")
        fingers = int(m1.params.get("ng", "1"))
        if fingers % 2 or fingers < 4:
            fail(f"{m1.name}: {fingers} fingers do not split into four units in common centroid")
        finger, length, _ = mos_units(m1, 1)
        # units in the outer places of one row take the odd pair of fingers
        inner = fingers // 4
        outer = (fingers - 2 * inner) // 2
        self.cell["m1_outer"] = mos_cell(self.pcells, m1.kind, finger, length, outer)
        self.cell["m1_inner"] = mos_cell(self.pcells, m1.kind, finger, length, inner)
        self.cell["m1_dummy"] = mos_cell(self.pcells, m1.kind, finger, length, 2)
        self.pcells.build()

    # -------------------------------------------------------------------------
    def single_block(self, frame, device, bus_height=2.0, bus_top="Metal2", flip=False, own_tie=True):
        """One transistor in one row on its own source bus; pins go to the router."""
        drain, gate, source, bulk = device.nodes
        tie = None
        if source == bulk and own_tie:
            tie = "p" if device.kind == "sg13_lv_nmos" else "n"
        row = Row([Unit(self.cell[device.name], drain, gate)])
        block = frame.sub(0.0, 0.0, 1, -1) if flip else frame
        width, bus = draw_rows(block, self.pcells, [row], bus_height, source, tie, bus_top)
        self.router.add(Pin(gate, "Metal2", row.gates[0], device.name + ".g"))
        self.router.add(Pin(drain, "Metal2", row.drains[0], device.name + ".d"))
        if bus_top == "Metal2":
            self.router.add(Pin(source, "Metal2", (bus[0] + 0.2, bus[1], bus[2] - 0.2, bus[3]), device.name + ".s"))
        height = bus_height / 2 + STRIP_DROP + row.finger + DRAIN_RISE + DRAIN_BUS
        if device.kind == "sg13_lv_pmos":
            block.rect("NWell", (-0.6, -bus_height / 2, width + 0.6, bus_height / 2 + STRIP_DROP + row.finger + 0.31))
        if tie is None and own_tie:
            strip = self.pcells.cells[self.tie_cell(width)]
            base = -bus_height / 2 - 1.6
            block.place(strip, 0.0, base)
            block.rect("Via1", (width / 2 - 0.095, base + 0.405, width / 2 + 0.095, base + 0.595))
            pad = block.rect("Metal2", (width / 2 - 0.5, base, width / 2 + 0.5, base + 1.0), bulk)
            self.router.add(Pin(bulk, "Metal2", pad, device.name + ".tie"))
        return width, height, row

    def tie_cell(self, length, height=1.0):
        return self.pcells.get("ptap1", {"w": microns(snap(length, 0.01)), "l": microns(snap(height, 0.01))})

    # -------------------------------------------------------------------------
    def draw(self):
        drawing, router, pcells = self.drawing, self.router, self.pcells
        world = Frame(drawing)

        # ---------------------------------------------------------------------
        # Input pair in common centroid
        # ---------------------------------------------------------------------
        m1p, m1n = self.one("xm1", "p"), self.one("xm1", "n")
        for device in (m1p, m1n):
            if device.nodes[2] != "vss" or device.nodes[3] != "vss":
                fail(f"{device.name}: the common-centroid block needs source and bulk on vss")
        outer, inner, dummy = self.cell["m1_outer"], self.cell["m1_inner"], self.cell["m1_dummy"]
        a = Unit(outer, m1p.nodes[0], m1p.nodes[1])
        a_inner = Unit(inner, m1p.nodes[0], m1p.nodes[1])
        b = Unit(outer, m1n.nodes[0], m1n.nodes[1])
        b_inner = Unit(inner, m1n.nodes[0], m1n.nodes[1])
        d = Unit(dummy, "vss", "vss", True)
        rows = [Row([d, a, b_inner, b_inner, a, d]), Row([d, b, a_inner, a_inner, b, d])]
        outer_width = unit_geometry(pcells, outer)[0][2]
        inner_width = unit_geometry(pcells, inner)[0][2]
        dummy_width = unit_geometry(pcells, dummy)[0][2]
        width1 = 2 * dummy_width + 2 * outer_width + 2 * inner_width + 5 * UNIT_GAP
        reach1 = width1 / 2 - dummy_width - UNIT_GAP - outer_width / 2
        source_stack = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        bus1 = max(2.0, snap(reach1 * sheet_parallel(source_stack) / ROUTE_TARGET, 0.1))
        block1 = world.sub(-width1 / 2, 0.0)
        width1, vss_bus = draw_rows(block1, pcells, rows, bus1, "vss", "p", "TopMetal1")
        drawing.label("Metal2", "vss", (0.0, 0.0))
        self.report.append(("M1 source (vss bus)", reach1, bus1, source_stack))
        router.add(Pin("vss", "Metal4", (vss_bus[0] + 1, vss_bus[1], vss_bus[2] - 1, vss_bus[3]), "m1.vss"))

        finger1 = rows[0].finger
        band = max(2.0, 10.0 * WIDTH_PER_MA / 2)
        band0 = finger1 + DRAIN_RISE + DRAIN_BUS + 0.6
        band1 = band0 + band + 2.0
        spine = band
        # Each drain takes the inner band in one row and the outer band in the
        # other, so both halves see the same band length and crossings.
        plans = [{a.drain: (band0, -1), b.drain: (band1, +1)},
                 {a.drain: (band1, -1), b.drain: (band0, +1)}]
        for row, nets in zip(rows, plans):
            for net, (low, side) in nets.items():
                spans = [s for s, u in zip(row.spans, row.units) if u.drain == net]
                if side < 0:
                    x0, x1 = -1.0 - spine, max(s[1] for s in spans)
                else:
                    x0, x1 = min(s[0] for s in spans), width1 + 1.0 + spine
                row.frame.rect("Metal3", (x0, low, x1, low + band), net)
            for (x0, x1), unit_ in zip(row.spans, row.units):
                if unit_.dummy:
                    continue
                low, _ = nets[unit_.drain]
                if low == band1:
                    # narrow neck under the other drain's band, to keep the halves' coupling down
                    centre = (x0 + x1) / 2
                    row.frame.rect("Metal2", (x0, finger1 + DRAIN_M2, x1, band0 - 0.4), unit_.drain)
                    row.frame.rect("Metal2", (centre - 1.0, band0 - 0.4, centre + 1.0, band1 + 0.4), unit_.drain)
                    row.frame.rect("Metal2", (x0, band1 - 0.4, x1, low + band), unit_.drain)
                else:
                    row.frame.rect("Metal2", (x0, finger1 + DRAIN_M2, x1, low + band), unit_.drain)
                via_array(row.frame, "Via2", (x0 + 0.06, low + 0.06, x1 - 0.06, low + band - 0.06))
            for rail, unit_ in zip(row.gates, row.units):
                if not unit_.dummy:
                    router.add(Pin(unit_.gate, "Metal2", rail, "m1." + unit_.gate))
        top_y = bus1 / 2 + STRIP_DROP + band1 + band
        inner_y = bus1 / 2 + STRIP_DROP + band0 + band
        block1.rect("Metal3", (-1.0 - spine, -top_y, -1.0, inner_y), a.drain)
        block1.rect("Metal3", (width1 + 1.0, -inner_y, width1 + 1.0 + spine, top_y), b.drain)
        self.m1_top = top_y

        # ---------------------------------------------------------------------
        # Each side: cascode in its well, bleed, load, then the small parts
        # ---------------------------------------------------------------------
        self.side_extent = {}
        for side, mirror in (("p", -1), ("n", 1)):
            self.draw_side(world.sub(0.0, 0.0, mirror, 1), side, width1 / 2 + 1.0 + spine, spine)

        # ---------------------------------------------------------------------
        # vcas decoupling under the pair, range buffer beside the ring
        # ---------------------------------------------------------------------
        floor = min(-self.m1_top, min(e[1] for e in self.side_extent.values())) - 4.0
        ccas = self.one("xccas")
        origin = (-ccas.um("w") / 2, floor - 0.6 - ccas.um("l"))
        cap_body(world.sub(*origin), pcells, router, ccas, self.cell[ccas.name])

        # The buffer's NMOS carry no tie of their own, so the bottom strip of
        # the ring is their only substrate tie within 20 um.
        buffer = [self.one(n) for n in ("xmbn1", "xmbp1", "xmbn2", "xmbp2")]
        widths = [unit_geometry(pcells, self.cell[device.name])[0][2] for device in buffer]
        total = sum(widths) + 4.0 * (len(widths) - 1)
        x = -total / 2
        top = origin[1] - 0.6 - 3.0
        for device, width in zip(buffer, widths):
            self.single_block(world.sub(x, top), device, flip=True, own_tie=device.kind != "sg13_lv_nmos")
            x += width + 4.0

    # -------------------------------------------------------------------------
    def draw_side(self, side_frame, side, inner, spine):
        drawing, router, pcells = self.drawing, self.router, self.pcells
        m2 = self.one("xm2", side)
        iso = self.one("xiso2", side)
        bleed = self.one("xmbl", side)
        load = self.one("xrl", side)
        drain, gate, source, bulk = m2.nodes
        if source != self.one("xm1", side).nodes[0]:
            fail(f"{m2.name}: source {source} is not the input transistor's drain")
        if bulk != source or iso.nodes[0] != source:
            fail(f"{m2.name}: the cascode well expects bulk, source and isolbox well on one net")

        # cascode row on its source bus, inside the isolbox
        origin2 = inner + 3.6
        frame2 = side_frame.sub(origin2, 0.0)
        bus2 = 3.0
        row2 = Row([Unit(self.cell[m2.name], drain, gate)])
        width2, bus_box = draw_rows(frame2, pcells, [row2], bus2, source, "p", "Metal3")
        router.add(Pin(gate, "Metal2", row2.gates[0], m2.name + ".g"))
        top2 = bus2 / 2 + STRIP_DROP + row2.finger + DRAIN_RISE + DRAIN_BUS
        side_frame.rect("Metal3", (inner - 0.5, -bus2 / 2, origin2 + 0.5, bus2 / 2), source)

        inner_box = (-1.0, -bus2 / 2 - 1.0, width2 + 1.0, top2 + 1.0)
        length = snap(inner_box[2] - inner_box[0] + 2.1, 0.01)
        height = snap(inner_box[3] - inner_box[1] + 2.1, 0.01)
        well = pcells.request("isolbox", {"w": microns(height), "l": microns(length), "cont_ring": "O"})
        pcells.build()
        frame2.place(pcells.cells[well], inner_box[0], inner_box[1])
        iso_top = inner_box[1] + height - 1.05
        iso_right = inner_box[0] + length - 1.05
        drawn = (length, height)
        listed = (iso.um("l"), iso.um("w"))
        if abs(drawn[0] - listed[0]) > 0.01 or abs(drawn[1] - listed[1]) > 0.01:
            print(f"lna_core.py: {iso.name} drawn l={drawn[0]:.2f}u w={drawn[1]:.2f}u "
                  f"(netlist l={listed[0]:g}u w={listed[1]:g}u)")
        ring_x = inner_box[2] + 0.555
        ring_y = (inner_box[1] + inner_box[3]) / 2
        frame2.rect("Via1", (ring_x - 0.095, ring_y - 0.095, ring_x + 0.095, ring_y + 0.095))
        pad = frame2.rect("Metal2", (ring_x - 0.5, ring_y - 0.5, ring_x + 0.5, ring_y + 0.5), iso.nodes[1])
        router.add(Pin(iso.nodes[1], "Metal2", pad, iso.name + ".nwell"))

        # bleed above, drain bus facing the cascode drain
        bleed_drain, bleed_gate, bleed_source, _ = bleed.nodes
        if bleed_drain != drain:
            fail(f"{bleed.name}: drain {bleed_drain} is not the cascode drain {drain}")
        bleed_width = unit_geometry(pcells, self.cell[bleed.name])[0][2]
        bleed_finger, _, _ = mos_units(bleed, 1)
        rl_width, rl_length = load.um("w"), load.um("l")
        rl_x = max(iso_right, bleed_width) + 2.0
        supply_stack = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        supply_reach = origin2 + bleed_width / 2
        supply = max(2.0, snap(supply_reach * sheet_parallel(supply_stack) / ROUTE_TARGET, 0.1))
        out_stack = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        out_reach = rl_x + rl_width / 2 - width2 / 2
        strap = max(iso_top - top2 + 2.5, snap(out_reach * sheet_parallel(out_stack) / ROUTE_TARGET, 0.1))
        bleed_depth = supply / 2 + STRIP_DROP + bleed_finger + DRAIN_RISE + DRAIN_BUS
        bleed_bus = max(top2 + strap + bleed_depth, self.m1_top + 4.0 + supply / 2)
        strap = bleed_bus - bleed_depth - top2
        bleed_frame = frame2.sub(0.0, bleed_bus, 1, -1)
        row_b = Row([Unit(self.cell[bleed.name], bleed_drain, bleed_gate)])
        draw_rows(bleed_frame, pcells, [row_b], supply, bleed_source, "n", "TopMetal1")
        bleed_frame.rect("NWell", (-0.6, -supply / 2 - 0.4, bleed_width + 0.6,
                                   supply / 2 + STRIP_DROP + row_b.finger + 0.31))
        router.add(Pin(bleed_gate, "Metal2", row_b.gates[0], bleed.name + ".g"))
        stack(side_frame, (0.0, bleed_bus - supply / 2, origin2 + 0.1, bleed_bus + supply / 2),
              "Metal1", "TopMetal1", bleed_source)
        self.vdd_bar = (bleed_bus, supply)
        if side == "n":
            drawing.label("Metal2", bleed_source, (0.0, bleed_bus))
            router.add(Pin(bleed_source, "Metal4", (-4.0, bleed_bus - supply / 2, 4.0, bleed_bus + supply / 2), "vdd.bar"))
            self.report.append(("supply (vdd bar)", supply_reach, supply, supply_stack))
            self.report.append(("out_core (strap)", out_reach, strap, out_stack))

        # out_core strap with the load at its outer end
        strap_box = (0.0, top2, rl_x + rl_width, top2 + strap)
        stack(frame2, strap_box, "Metal2", "TopMetal1", drain)
        router.add(Pin(drain, "Metal4", frame2.box((width2 + 0.5, top2 + 0.3, rl_x - 0.3, top2 + strap - 0.3)),
                       m2.name + ".d"))
        label_point = frame2.point(width2 / 2, top2 + strap / 2)
        drawing.label("Metal2", drain, label_point)
        rl_cell = pcells.cells[self.cell[load.name]]
        rl_y = top2 + 1.2
        frame2.place(rl_cell, rl_x, rl_y)
        low_pad, high_pad = resistor_pads(pcells, self.cell[load.name])
        via_array(frame2, "Via1", (rl_x + low_pad[0] + 0.06, rl_y + (low_pad[1] + low_pad[3]) / 2 - 0.095,
                                   rl_x + low_pad[2] - 0.06, rl_y + (low_pad[1] + low_pad[3]) / 2 + 0.095))
        top_pad = (rl_x + high_pad[0], rl_y + high_pad[1], rl_x + high_pad[2], rl_y + high_pad[3])
        via_array(frame2, "Via1", (top_pad[0] + 0.06, (top_pad[1] + top_pad[3]) / 2 - 0.095,
                                   top_pad[2] - 0.06, (top_pad[1] + top_pad[3]) / 2 + 0.095))
        ld_box = frame2.rect("Metal2", (top_pad[0], top_pad[1] - 0.4, top_pad[2], top_pad[3] + 0.6), load.nodes[1])
        drawing.label("Metal2", load.nodes[1], ((ld_box[0] + ld_box[2]) / 2, (ld_box[1] + ld_box[3]) / 2))
        top_extent = max(bleed_bus + supply / 2, rl_y + rl_length + 1.0)

        # small parts in columns beyond the load
        column_x = origin2 + rl_x + rl_width + 4.0
        low = -bus2 / 2 - 1.0 - 1.05 - 30.0
        items = []
        for device in self.side("resistor", side):
            items.append(("resistor", device))
        for device in self.side("switch", side):
            items.append(("switch", device))
        for device in self.side("cap", side):
            items.append(("cap", device))
        y = low
        column_width = 0.0
        for kind, device in items:
            if kind == "resistor":
                cell = pcells.cells[self.cell[device.name]]
                (bx0, by0), (bx1, by1) = cell.bounding_box()
                by0, by1 = by0 - 0.6, by1 + 0.6
            elif kind == "switch":
                width = unit_geometry(pcells, self.cell[device.name])[0][2]
                finger, _, _ = mos_units(device, 1)
                bx0, bx1 = -0.6, width + 0.6
                by0 = -1.0 - 1.6 - 0.2 if device.nodes[2] != device.nodes[3] else -1.0
                by1 = 1.0 + STRIP_DROP + finger + DRAIN_RISE + DRAIN_BUS
            else:
                bx0, bx1 = -2.6, device.um("w") + CAP_REACH
                by0, by1 = -0.6, device.um("l") + 0.6
            if y + (by1 - by0) > top_extent and y > low:
                column_x += column_width + 4.0
                column_width = 0.0
                y = low
            frame = side_frame.sub(column_x - bx0, y - by0)
            if kind == "resistor":
                frame.place(cell)
                first, second = resistor_pads(pcells, self.cell[device.name])
                # lean the landings apart only where centred ones would break M2.b
                gap = (second[1] + second[3]) / 2 - (first[1] + first[3]) / 2 - 2 * max(GATE_RAIL / 2, 0.5)
                lean = 1 if gap < 0.25 else 0
                pad_pin(frame, router, first, device.nodes[0], device.name + ".a", -lean)
                pad_pin(frame, router, second, device.nodes[1], device.name + ".b", lean)
            elif kind == "switch":
                self.single_block(frame, device)
            else:
                cap_body(frame, pcells, router, device, self.cell[device.name])
            column_width = max(column_width, bx1 - bx0)
            y += (by1 - by0) + (4.0 if kind == "cap" else 2.0)
        right = column_x + column_width
        self.side_extent[side] = (right, low, top_extent)

    # -------------------------------------------------------------------------
    def ring(self):
        """Substrate ties around the core, one ptap1 strip per call."""
        (x0, y0), (x1, y1) = self.drawing.top.bounding_box()
        margin = 2.0
        x0, y0 = math.floor((x0 - margin - 1.0) / GRID) * GRID, math.floor((y0 - margin - 1.0) / GRID) * GRID
        x1, y1 = math.ceil((x1 + margin + 1.0) / GRID) * GRID, math.ceil((y1 + margin + 1.0) / GRID) * GRID
        strips = []
        for name, start, stop, fixed, horizontal in (("bottom", x0, x1, y0, True), ("top", x0, x1, y1 - 1.0, True),
                                                     ("left", y0 + 1.0, y1 - 1.0, x0, False),
                                                     ("right", y0 + 1.0, y1 - 1.0, x1 - 1.0, False)):
            # an odd count puts one whole strip under the range buffer on the centre line
            count = max(1, math.floor((stop - start) / RING_SEGMENT))
            count -= 1 if count % 2 == 0 else 0
            step = snap((stop - start) / count, 0.01)
            for index in range(count):
                begin = start + index * step
                end = stop if index == count - 1 else begin + step
                strips.append((f"{name}_{index}", horizontal, begin, end, fixed))
        for strip in strips:
            self.tie_strip(*strip)
        self.bounds = (x0, y0, x1, y1)

    def tie_strip(self, name, horizontal, begin, end, fixed):
        world = Frame(self.drawing)
        length = snap(end - begin, 0.01)
        if horizontal:
            cell = self.tie_cell(length, 1.0)
            world.place(self.pcells.cells[cell], begin, fixed)
            for joint in (begin, begin + length):
                world.rect("Metal1", (joint - 0.3, fixed + 0.11, joint + 0.3, fixed + 0.89), "vss")
            centre = (begin + length / 2, fixed + 0.5)
        else:
            cell = self.tie_cell(1.0, length)
            world.place(self.pcells.cells[cell], fixed, begin)
            for joint in (begin, begin + length):
                world.rect("Metal1", (fixed + 0.08, joint - 0.3, fixed + 0.92, joint + 0.3), "vss")
            centre = (fixed + 0.5, begin + length / 2)
        if name in ("bottom_0", "top_0", "left_0", "right_0"):
            x, y = centre
            world.rect("Via1", (x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            pad = world.rect("Metal2", (x - 0.5, y - 0.5, x + 0.5, y + 0.5), "vss")
            self.router.add(Pin("vss", "Metal2", pad, "ring." + name))

    # -------------------------------------------------------------------------
    def finish(self):
        x0, y0, x1, y1 = self.bounds
        bounds = (math.floor(x0 / GRID), math.floor(y0 / GRID), math.ceil(x1 / GRID), math.ceil(y1 / GRID))
        failures = self.router.route(bounds)
        for net in ("inp", "inn", "vbias", "vcas", "vbleed", "range_lo"):
            pins = [p for p in self.router.pins.get(net, []) if p.layer == "Metal2"]
            if not pins:
                fail(f"port {net} has no pin to carry its label")
            box = pins[0].box
            self.drawing.label("Metal2", net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        return failures


def main():
    global OUTPUT
    arguments = sys.argv[1:]
    netlist = arguments[0] if arguments else NETLIST
    if len(arguments) > 1:
        OUTPUT = os.path.abspath(arguments[1])
    devices = assign_roles(read_netlist(netlist))
    plan = Floorplan(devices)
    plan.request_all()
    plan.draw()
    plan.ring()
    failures = plan.finish()

    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(plan.drawing.top, *plan.drawing.top.dependencies(True))
    os.makedirs(BUILD, exist_ok=True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)

    (x0, y0), (x1, y1) = plan.drawing.top.bounding_box()
    print(f"lna_core.py: wrote {os.path.relpath(OUTPUT, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um "
          f"({(x1 - x0) * (y1 - y0):.0f} um2)")
    print(f"{'route':<24}{'length um':>10}{'width um':>10}{'ohm/sq':>9}{'ohm':>8}  layers")
    worst = 0.0
    for name, length, width, layers in plan.report:
        sheet = sheet_parallel(layers)
        ohms = length / width * sheet
        worst = max(worst, ohms)
        print(f"{name:<24}{length:>10.1f}{width:>10.1f}{sheet:>9.4f}{ohms:>8.3f}  {'+'.join(layers)}")
    for failure in failures:
        print("lna_core.py: unrouted " + failure)
    if failures:
        sys.exit(1)
    if worst >= ROUTE_LIMIT:
        fail(f"a route is {worst:.3f} ohm, above {ROUTE_LIMIT} ohm")


if __name__ == "__main__":
    main()
