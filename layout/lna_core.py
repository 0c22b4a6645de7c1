# =============================================================================
# lna_core.py  Layout of the LNA gain core, sized from its netlist
# =============================================================================

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tickpulse.netlist import Device, NetlistError, instance, number, ports, subcircuit    # noqa: E402

NETLIST = os.path.join(ROOT, "cells", "lna_core.spice")
PCELL_DIR = os.path.join(ROOT, "build", "layout", "pcells")
OUTPUT = os.path.join(ROOT, "build", "layout", "lna_core.gds")
PORTS = "inp inn outp outn ldp ldn vbias vcas range_lo vdd vss".split()

# -----------------------------------------------------------------------------
# Kit layers and rules (um)
# -----------------------------------------------------------------------------
LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
         "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
         "TopVia1": 125, "TopMetal1": 126}
TEXT_TYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# size, space, margin of an array inside its metal
VIA = {"Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.29, 0.15), "Via2": (0.19, 0.29, 0.15),
       "Via3": (0.19, 0.29, 0.15), "Via4": (0.19, 0.29, 0.15), "TopVia1": (0.42, 0.42, 0.42)}

# Sheet resistance in ohm per square at the high-end corner, from the
# resistance classes of the kit's Magic technology (extract section,
# high-end style).
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
         "Metal5": 0.103, "TopMetal1": 0.021}

# Strap widths follow their current, summed over the layers of a stack
WIDTH_PER_MA = 1.0
M1_MA        = 10.0         # M1 drain current at the top trim code, with margin
ROUTE_LIMIT  = 0.1
ROUTE_TARGET = 0.05

UNIT_GAP     = 1.0
STRIP_DROP   = 0.4          # source strips down to the source bus
DRAIN_M2     = 1.75         # drain bus clear of the gate rail below it
SHORT_RISE   = 0.3          # drain bus right over the active, gate on the source side
DRAIN_BUS    = 2.0
OUT_DROP     = 6.3          # out_core line below the supply bar
OUT_GAP      = 0.6          # cascode drain bus below the out_core line
GATE_BAR     = (0.17, 0.52) # gate bar beyond the active
GATE_RAIL    = 1.0
CASCODE_RAIL = 0.5
PAIR_RAIL    = 2.0          # holds the two gate lines of the pair apart
GATE_GAP     = 1.0          # gate rail to the source bus, gate on the source side
TIE_WIDTH    = 1.0
TIE_PSD      = 0.18
RING_SEGMENT = 60.0
JOINT_GAP    = 0.05         # tie strip short of its neighbour, filled with p+ active
LINE         = 0.8          # lines without DC current
CAP_TAB      = 2.0
CAP_ISLAND   = 1.4
CAP_REACH    = 3.6          # plate tab beyond the MIM edge

# isolation well of the cascode, at the kit's least enclosures
WELL_RING    = 1.05         # isolbox ring, the kit's default well width
WELL_ACTIVE  = 0.59         # nmosi.b, active to the ring, whose nBuLay reaches 0.65 into it
TIE_GATE     = 0.30         # pSD.j, tie's pSD to the gate
TIE_ENCLOSE  = 0.03         # pSD.c1
TIE_HEIGHT   = 0.30
TIE_METAL    = 0.28         # tie strip's Metal1 below the drain strips
RING_TIE     = 10.0         # contacts along the ring's open side, LU.d allows 12


def snap(value, step=0.005):
    return round(round(value / step) * step, 4)


def fail(message):
    sys.exit(f"lna_core.py: {message}")


def strap(milliamps, layers=1):
    return snap(max(LINE, milliamps * WIDTH_PER_MA / layers), 0.1)


def span(low, high):
    return METALS[METALS.index(low):METALS.index(high) + 1]


def sheet(layers):
    return 1.0 / sum(1.0 / SHEET[layer] for layer in layers)


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
NODES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rhigh": 3, "rppd": 3, "rsil": 3, "cap_cmim": 2, "isolbox": 3}


class Part(Device):
    def um(self, key):
        text = self.param(key)
        if text is None:
            fail(f"{self.name}: no {key}")
        return number(text) * 1e6

    def fingers(self):
        """Drawn finger width, length and finger count."""
        if self.param("m") is not None:
            return self.um("w"), self.um("l"), self.count
        count = self.whole("ng")
        return self.um("w") / count, self.um("l"), count


def read_netlist(path):
    with open(path) as handle:
        text = handle.read()
    devices = {}
    try:
        listed = ports(text, "lna_core")
        for line in subcircuit(text, "lna_core"):
            device = instance(line, NODES)
            name = device.name.lower()
            if name in devices:
                fail(f"{name} is in the netlist twice")
            devices[name] = Part(name, device.nodes, device.model, device.params)
    except NetlistError as error:
        fail(str(error))
    if listed != PORTS:
        fail(f"port list {' '.join(listed)} differs from {' '.join(PORTS)}")
    return devices


# -----------------------------------------------------------------------------
# Kit PCells, made one at a time in KLayout
# -----------------------------------------------------------------------------
def microns(value):
    return f"{snap(value, 0.001):g}u"


class PCells:
    def __init__(self):
        self.cells = {}

    def get(self, pcell, params):
        key = pcell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "", key.replace(".", "p"))
        path = os.path.join(PCELL_DIR, name + ".gds")
        if name in self.cells:
            return name
        if not os.path.exists(path):
            os.makedirs(PCELL_DIR, exist_ok=True)
            requests = os.path.join(PCELL_DIR, "requests.json")
            with open(requests, "w") as handle:
                json.dump([{"name": name, "pcell": pcell, "params": params, "gds": path}], handle)
            environment = dict(os.environ, KLAYOUT_PATH=os.path.join(
                os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
            result = subprocess.run(["klayout", "-zz", "-rd", f"requests={requests}", "-r",
                                     os.path.join(ROOT, "layout", "pcells.py")],
                                    env=environment, capture_output=True, text=True)
            if result.returncode or not os.path.exists(path):
                fail(f"KLayout PCell {name} failed:\n{result.stdout}{result.stderr}")
        cell = next(c for c in gdstk.read_gds(path).cells if c.name == name)
        # the PCells' own text marks would name nets in extraction
        cell.remove(*cell.labels, *[p for p in cell.polygons if (p.layer, p.datatype) == (63, 0)])
        self.cells[name] = cell
        return name

    def shapes(self, name, layer):
        return [tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                for p in self.cells[name].polygons if (p.layer, p.datatype) == (LAYER[layer], 0)]


# -----------------------------------------------------------------------------
# Drawing frame: local coordinates, mirrored in x and y
# -----------------------------------------------------------------------------
class Frame:
    def __init__(self, cell, ox=0.0, oy=0.0, mx=1, my=1):
        self.cell, self.ox, self.oy, self.mx, self.my = cell, ox, oy, mx, my

    def world(self, box):
        x0, x1 = sorted((self.ox + self.mx * box[0], self.ox + self.mx * box[2]))
        y0, y1 = sorted((self.oy + self.my * box[1], self.oy + self.my * box[3]))
        return tuple(snap(v) for v in (x0, y0, x1, y1))

    def rect(self, layer, box):
        x0, y0, x1, y1 = self.world(box)
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer]))
        return box

    def label(self, layer, text, box):
        x0, y0, x1, y1 = self.world(box)
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=LAYER[layer], texttype=TEXT_TYPE))

    def sub(self, x, y, mx=1, my=1):
        x0, y0, _, _ = self.world((x, y, x, y))
        return Frame(self.cell, x0, y0, self.mx * mx, self.my * my)

    def place(self, cell, x=0.0, y=0.0):
        x0, y0, _, _ = self.world((x, y, x, y))
        turn = {(1, 1): (0, False), (1, -1): (0, True), (-1, 1): (math.pi, True), (-1, -1): (math.pi, False)}
        rotation, reflection = turn[(self.mx, self.my)]
        self.cell.add(gdstk.Reference(cell, (x0, y0), rotation=rotation, x_reflection=reflection))


def via_array(frame, via, box):
    """Vias on a lattice fixed in the top cell, so that overlapping arrays coincide."""
    size, space, _ = VIA[via]
    pitch = size + space
    x0, y0, x1, y1 = frame.world(box)
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        fail(f"{via} does not fit in {box}")

    def places(low, high):
        first, last = math.ceil((low + 0.05) / pitch), math.floor((high - 0.05 - size) / pitch)
        return [k * pitch for k in range(first, last + 1)] or [snap((low + high - size) / 2)]

    top = Frame(frame.cell)
    for x in places(x0, x1):
        for y in places(y0, y1):
            top.rect(via, (x, y, x + size, y + size))


def stack(frame, box, low, high):
    """Metal from layer low to high over box, joined by via arrays."""
    for index in range(METALS.index(low), METALS.index(high) + 1):
        frame.rect(METALS[index], box)
        if METALS[index] != low:
            margin = VIA[VIAS[index - 1]][2]
            via_array(frame, VIAS[index - 1], (box[0] + margin, box[1] + margin, box[2] - margin, box[3] - margin))
    return box


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
@dataclass
class Unit:
    cell: str
    drain: str
    gate: str
    dummy: bool = False
    rail: float = GATE_RAIL
    contacts: int = 1           # a gate contact on every contacts-th strip


@dataclass
class Row:
    units: list
    gates: list = field(default_factory=list)     # gate rails, in the row frame
    spans: list = field(default_factory=list)     # x ranges of the units


def unit_geometry(pcells, name):
    activ = max(pcells.shapes(name, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    finger = activ[3] - activ[1]
    strips = []
    for strip in sorted(b for b in pcells.shapes(name, "Metal1") if abs(b[3] - b[1] - finger) < 0.01):
        if not strips or abs(strip[0] - strips[-1][0]) > 0.01:
            strips.append(strip)
    return activ[2], finger, strips, sorted(pcells.shapes(name, "GatPoly"))


def draw_unit(frame, pcells, unit, gate_low=False):
    """Transistor PCell, origin at its active's lower-left, with gate bar, rail and drain bus.

    The gate sits on the drain side, or with gate_low on the source side, and
    the strips of that side pass it to reach their bus.
    """
    width, finger, strips, gates = unit_geometry(pcells, unit.cell)
    frame.place(pcells.cells[unit.cell])
    sources, drains = strips[0::2], strips[1::2]
    through, short = (sources, drains) if gate_low else (drains, sources)
    edge, sign = (0.0, -1) if gate_low else (finger, 1)

    def box(x0, x1, a, b):
        y0, y1 = sorted((edge + sign * a, edge + sign * b))
        return (x0, y0, x1, y1)

    # strip extensions, a dummy's all toward its source bus
    pad = finger + (SHORT_RISE if gate_low else DRAIN_M2)
    stubs, passes = short, through
    if unit.dummy:
        stubs, passes = ([], strips) if gate_low else (strips, [])
    for strip in stubs:
        frame.rect("Metal1", (strip[0], finger, strip[2], pad + 0.29) if gate_low else (strip[0], -STRIP_DROP, strip[2], 0.0))
    for strip in passes:
        frame.rect("Metal1", box(strip[0], strip[2], 0.0, unit.rail + GATE_GAP if gate_low else pad + 0.29 - finger))

    # gate bar and contacts
    centres = [(s[0] + s[2]) / 2 for s in short]
    frame.rect("GatPoly", box(min(gates[0][0], centres[0] - 0.15), max(gates[-1][2], centres[-1] + 0.15), *GATE_BAR))
    for centre in centres[::unit.contacts]:
        frame.rect("Cont", box(centre - 0.08, centre + 0.08, 0.27, 0.43))
        frame.rect("Metal1", box(centre - 0.145, centre + 0.145, 0.19, 0.51))
        if not unit.dummy:
            frame.rect("Via1", box(centre - 0.095, centre + 0.095, 0.255, 0.445))
    if unit.dummy:
        frame.rect("Metal1", box(strips[0][0], strips[-1][2], 0.0, 0.51))
        return None, None

    # The drain bus is Metal2 on one Via1 pad per strip. A Metal1 bus puts
    # about twice the area capacitance on the drain.
    rail = frame.rect("Metal2", box(0.0, width, 0.15, 0.15 + unit.rail))
    for strip in drains:
        centre = (strip[0] + strip[2]) / 2
        frame.rect("Metal1", (centre - 0.145, pad, centre + 0.145, pad + 0.29))
        frame.rect("Via1", (centre - 0.095, pad + 0.05, centre + 0.095, pad + 0.24))
    return rail, frame.rect("Metal2", (0.0, pad, width, pad + DRAIN_BUS))


def draw_rows(frame, pcells, rows, bus_height, tie, bus_top="Metal2", gate_low=False):
    """Rows of units around one source bus at y = 0, row 1 mirrored below; returns the width."""
    width = 0.0
    for row in rows:
        x = 0.0
        for unit in row.units:
            row.spans.append((x, x + unit_geometry(pcells, unit.cell)[0]))
            x = row.spans[-1][1] + UNIT_GAP
        width = max(width, x - UNIT_GAP, 1.6)
    offset = bus_height / 2 + (rows[0].units[0].rail + GATE_GAP if gate_low else STRIP_DROP)
    for index, row in enumerate(rows):
        row.frame = frame.sub(0.0, offset) if index == 0 else frame.sub(0.0, -offset, 1, -1)
        for unit, (x0, _) in zip(row.units, row.spans):
            rail, _ = draw_unit(row.frame.sub(x0, 0.0), pcells, unit, gate_low)
            row.gates.append(rail and (rail[0] + x0, rail[1], rail[2] + x0, rail[3]))
        row.finger = unit_geometry(pcells, row.units[0].cell)[1]
        row.top = row.finger + (SHORT_RISE if gate_low else DRAIN_M2) + DRAIN_BUS
    stack(frame, (0.0, -bus_height / 2, width, bus_height / 2), "Metal1", bus_top)

    # substrate or well tie along the bus
    if tie:
        x0, y0, x1, y1 = 0.3, -TIE_WIDTH / 2, width - 0.3, TIE_WIDTH / 2
        frame.rect("Activ", (x0, y0, x1, y1))
        if tie == "p":
            frame.rect("pSD", (x0 - TIE_PSD, y0 - TIE_PSD, x1 + TIE_PSD, y1 + TIE_PSD))
        via_array(frame, "Cont", (x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07))
    return width


def turn(box, side, size):
    """A box drawn for a tab leaving east, turned to leave on side of a square of size."""
    x0, y0, x1, y1 = box
    return {"e": box, "w": (size - x1, y0, size - x0, y1),
            "n": (y0, x0, y1, x1), "s": (y0, size - x1, y1, size - x0)}[side]


# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
class Core:
    def __init__(self, devices):
        self.devices, self.placed = devices, set()
        self.pcells = PCells()
        self.world = Frame(gdstk.Cell("lna_core"))
        self.report, self.taps = [], []

    def device(self, name):
        if name not in self.devices:
            fail(f"the floor plan needs {name}, which the netlist does not hold")
        self.placed.add(name)
        return self.devices[name]

    def expect(self, device, *nodes):
        for index, node in enumerate(nodes):
            if node is not None and device.nodes[index] != node:
                fail(f"{device.name}: node {index + 1} is {device.nodes[index]}, the floor plan expects {node}")

    def mos(self, device, count=None):
        finger, length, fingers = device.fingers()
        count = count or fingers
        return self.pcells.get("nmos" if device.model == "sg13_lv_nmos" else "pmos",
                               {"w": microns(finger * count), "l": microns(length), "ng": count})

    def tie_cell(self, length, height=1.0):
        return self.pcells.get("ptap1", {"w": microns(snap(length, 0.01)), "l": microns(snap(height, 0.01))})

    def resistor(self, frame, device, x, y, hang=False):
        """Resistor upward, its lower pad (upper, to hang) at height y; returns both Metal2 landings."""
        params = {"w": microns(device.um("w")), "l": microns(device.um("l"))}
        if device.model != "rsil":
            params["b"] = 0
        name = self.pcells.get(device.model, params)
        pads = sorted(self.pcells.shapes(name, "Metal1"), key=lambda b: b[1])
        pads = (pads[0], pads[-1])
        y -= (pads[hang][1] + pads[hang][3]) / 2
        frame.place(self.pcells.cells[name], x, y)
        landings = []
        for pad in pads:
            middle = (pad[1] + pad[3]) / 2 + y
            via_array(frame, "Via1", (x + pad[0] + 0.06, middle - 0.095, x + pad[2] - 0.06, middle + 0.095))
            landings.append(frame.rect("Metal2", (x + pad[0], middle - 0.25, x + pad[2], middle + 0.25)))
        return landings

    def cap(self, frame, device, x, y, tops, bottoms, land=None):
        """MIM cap at (x, y) with plate tabs on the given sides; returns the landings by side, top plate first."""
        size = device.um("w")
        if abs(device.um("l") - size) > 1e-6:
            fail(f"{device.name}: the floor plan holds square caps only")
        frame.place(self.pcells.cells[self.pcells.get("cmim", {"w": microns(size), "l": microns(size)})], x, y)
        local, middle, reach = frame.sub(x, y), size / 2, size + CAP_REACH
        island = (reach - CAP_ISLAND, middle - CAP_ISLAND / 2, reach, middle + CAP_ISLAND / 2)
        landings = ({}, {})
        for plate, sides in enumerate((tops, bottoms)):
            for side in sides:
                if plate == 0:
                    tab = (size - 1.0, middle - CAP_TAB / 2, reach, middle + CAP_TAB / 2)
                    local.rect("TopMetal1", turn(tab, side, size))
                    via = (island[0] + 0.49, middle - 0.21, island[0] + 0.91, middle + 0.21)
                    local.rect("TopVia1", turn(via, side, size))
                else:
                    local.rect("Metal5", turn((size + 0.5, island[1], reach, island[3]), side, size))
                box = stack(local, turn(island, side, size), (land or {}).get(side, "Metal2"), "Metal5")
                landings[plate][side] = (box[0] + x, box[1] + y, box[2] + x, box[3] + y)
        return landings

    def single(self, frame, device, tie=True):
        """One transistor on its own 2 um source bus at y = 0, drain bus above."""
        drain, gate, source, bulk = device.nodes
        row = Row([Unit(self.mos(device), drain, gate)])
        nmos = device.model == "sg13_lv_nmos"
        width = draw_rows(frame, self.pcells, [row], 2.0, ("p" if nmos else "n") if tie and source == bulk else None)
        if not nmos:
            frame.rect("NWell", (-0.6, -1.4, width + 0.6, 1.0 + STRIP_DROP + row.finger + 0.31))
        if tie and source != bulk:
            frame.place(self.pcells.cells[self.tie_cell(width)], 0.0, -2.6)
        return width, row

    def tap(self, frame, box, direction, metal1=False):
        """A vss landing, strapped out to the tie ring once the ring is drawn."""
        mirrored = frame.mx < 0 if direction in "ew" else frame.my < 0
        self.taps.append((frame.world(box), {"e": "w", "w": "e", "n": "s", "s": "n"}[direction] if mirrored
                          else direction, metal1))

    # -------------------------------------------------------------------------
    # Input pair in common centroid, source bus on the centre line
    # -------------------------------------------------------------------------
    def input_pair(self):
        m1 = {side: self.device("xm1" + side) for side in "pn"}
        for device in m1.values():
            self.expect(device, None, None, "vss", "vss")
        if dict(m1["p"].params) != dict(m1["n"].params):
            fail("xm1p and xm1n differ in size, which the common centroid cannot hold")
        count = m1["p"].fingers()[2]
        inner = count // 4
        outer = count // 2 - inner
        if count % 2 or inner < 1:
            fail(f"xm1p: {count} fingers do not split into four units in common centroid")
        cell = {"outer": self.mos(m1["p"], outer), "inner": self.mos(m1["p"], inner), "dummy": self.mos(m1["p"], 2)}
        net = {side: m1[side].nodes[:2] for side in "pn"}
        unit = lambda size, side: Unit(cell[size], *net[side], rail=PAIR_RAIL)
        d = Unit(cell["dummy"], "vss", "vss", True, PAIR_RAIL)
        rows = [Row([d, unit("outer", "p"), unit("inner", "n"), unit("inner", "n"), unit("outer", "p"), d]),
                Row([d, unit("outer", "n"), unit("inner", "p"), unit("inner", "p"), unit("outer", "n"), d])]

        widths = {k: unit_geometry(self.pcells, c)[0] for k, c in cell.items()}
        width = 2 * sum(widths.values()) + 5 * UNIT_GAP
        reach = width / 2 - widths["dummy"] - UNIT_GAP - widths["outer"] / 2
        layers = span("Metal1", "TopMetal1")
        bus = max(2.0, snap(reach * sheet(layers) / ROUTE_TARGET, 0.1))
        # gate on the source side, so that the rails stay off the cascode node
        block = self.world.sub(-width / 2, 0.0)
        draw_rows(block, self.pcells, rows, bus, "p", "TopMetal1", gate_low=True)
        block.label("Metal2", "vss", (width / 2, 0, width / 2, 0))
        self.report.append(("M1 source (vss bus)", reach, bus, layers))

        # Each drain takes the inner band in one row and the outer band in the
        # other, so both halves see the same band length and crossings.
        band = strap(M1_MA * 2 * outer / count, 2)
        band0 = rows[0].top + 0.6
        band1 = band0 + band + 2.0
        spine = strap(M1_MA, 2)
        base = bus / 2 + PAIR_RAIL + GATE_GAP
        lines = {side: [] for side in "pn"}
        for index, row in enumerate(rows):
            low = {net["p"][0]: (band0, band1)[index], net["n"][0]: (band1, band0)[index]}
            # gate lines over the rails, the far one changing sides between rows
            line = {net["p"][1]: (-1.6, -0.5)[index], net["n"][1]: (-0.5, -1.6)[index]}
            for side, (drain, gate) in net.items():
                spans = [s for s, u in zip(row.spans, row.units) if u.drain == drain]
                if side == "p":
                    x0, x1 = -2.0 - spine, max(s[1] for s in spans)
                else:
                    x0, x1 = min(s[0] for s in spans), width + 2.0 + spine
                stack(row.frame, (x0, low[drain], x1, low[drain] + band), "Metal3", "Metal4")
                x0, x1 = (-1.4, x1) if side == "p" else (x0, width + 1.4)
                row.frame.rect("Metal3", (x0, line[gate], x1, line[gate] + 0.35))
                y = base + line[gate]
                lines[side].append((y, y + 0.35) if index == 0 else (-y - 0.35, -y))
            for (x0, x1), u in zip(row.spans, row.units):
                if u.dummy:
                    continue
                centre = (x0 + x1) / 2
                neck = strap(M1_MA * (outer if u.cell == cell["outer"] else inner) / count) / 2
                row.frame.rect("Metal2", (centre - neck, row.finger + SHORT_RISE, centre + neck, low[u.drain] + band))
                via_array(row.frame, "Via2", (centre - neck + 0.06, low[u.drain] + 0.06,
                                              centre + neck - 0.06, low[u.drain] + band - 0.06))
                row.frame.rect("Via2", (centre - 0.095, line[u.gate] + 0.08, centre + 0.095, line[u.gate] + 0.27))
        self.m1 = {"width": width, "bus": bus, "spine": spine, "lines": lines, "net": net,
                   "top": base + band1 + band}

    # -------------------------------------------------------------------------
    # One half, mirrored about the centre line: x grows outward
    # -------------------------------------------------------------------------
    def half(self, side):
        half = self.world.sub(0.0, 0.0, -1 if side == "p" else 1, 1)
        m1, m2, iso = self.m1, self.device("xm2" + side), self.device("xiso2" + side)
        load = self.device("xrl" + side)
        drain_m1 = m1["net"][side][0]
        out, vcas = m2.nodes[:2]
        self.expect(m2, None, None, drain_m1, drain_m1)
        self.expect(iso, drain_m1, "vdd", "vss")
        self.expect(load, out)
        edge, top = m1["width"] / 2, m1["top"]

        # gate and drain spines beside the pair
        x_spine, x_drain = edge + 2.0, edge + 2.0 + m1["spine"]
        stack(half, (x_spine, -top, x_drain, top), "Metal3", "Metal4")
        gate_y = -top - 4.0
        half.rect("Metal2", (edge + 0.6, gate_y - 0.4, edge + 1.4, m1["lines"][side][0][1]))
        half.rect("Metal3", (edge + 0.6, gate_y - 0.4, edge + 1.4, gate_y + 0.4))
        for y in [sum(line) / 2 for line in m1["lines"][side]] + [gate_y]:
            half.rect("Via2", (edge + 0.905, y - 0.095, edge + 1.095, y + 0.095))

        # heights from the supply bar down: out_core line, drain bus, cascode
        bar = self.bar_bottom = top + 3.0
        out_y = bar - OUT_DROP
        m2_cell = self.mos(m2)
        width2, m2_finger = unit_geometry(self.pcells, m2_cell)[:2]
        top2 = out_y - OUT_GAP
        y2 = top2 - DRAIN_BUS - DRAIN_M2 - m2_finger
        x2 = x_drain + 2.4 + WELL_RING + WELL_ACTIVE
        xc = x2 + width2 / 2

        # The cascode keeps its gate on the drain side, unlike the pair. On the
        # source side its rail put about 14 fF on the cascode node, against
        # 10 fF on out_core here, and the node has less room.
        cascode = half.sub(x2, y2)
        draw_unit(cascode, self.pcells, Unit(m2_cell, out, vcas, rail=CASCODE_RAIL, contacts=2))
        bus = self.cascode_well(cascode, iso, m2_cell, bar + 2.0 - y2)
        stack(half, (x_spine + 0.5, y2 + bus[1], x2 + 1.0, y2 + bus[3]), "Metal3", "Metal4")

        # The drain bus feeds the out_core strap at its centre, so it takes a
        # layer more wherever its current passes what the layers below carry.
        out_strap = strap(M1_MA, 2)
        stack(half, (xc - out_strap / 2, top2 - DRAIN_BUS, xc + out_strap / 2, out_y + 1.65), "Metal2", "Metal3")
        for layers, layer in enumerate(("Metal3", "Metal4"), 1):
            reach = width2 / 2 * (1 - layers * DRAIN_BUS / (M1_MA / 2 * WIDTH_PER_MA))
            if reach > 0:
                stack(half, (xc - reach, top2 - DRAIN_BUS, xc + reach, top2), "Metal2", layer)

        # vcas from the rail past the spine, down to the decoupling cap
        rail = y2 + m2_finger + 0.15
        x_vcas = x_drain + 0.8
        half.rect("Metal2", (x_vcas, rail, x2 + 0.5, rail + CASCODE_RAIL))
        half.rect("Metal2", (x_vcas, self.vcas_y - 0.4, x_vcas + LINE, rail + CASCODE_RAIL))
        via_array(half, "Via2", (x_vcas + 0.06, self.vcas_y - 0.34, x_vcas + LINE - 0.06, self.vcas_y + 0.34))
        half.rect("Metal3", (self.vcas_x, self.vcas_y - 0.4, x_vcas + LINE, self.vcas_y + 0.4))

        # out_core line from the drain strap over the load to the feedback parts
        x_feedback = xc + load.um("w") / 2 + 2.0
        half.rect("Metal2", (xc - out_strap / 2, out_y, x_feedback - 2.0, out_y + DRAIN_BUS))
        low, high = self.resistor(half, load, xc - load.um("w") / 2, out_y + 1.0)
        half.label("Metal2", out, (xc - 1, out_y, xc + 1, out_y + 1.65))
        half.label("Metal2", load.nodes[1], high)
        self.bar_end = x_feedback - 1.0
        self.bar_height = max(4.0, snap(xc * sheet(span("Metal3", "TopMetal1")) / ROUTE_TARGET, 0.1))
        if side == "n":
            half.label("Metal2", vcas, (x_vcas, rail, x_vcas + LINE, rail))
            half.label("Metal3", "vdd", (0, bar, 0, bar + self.bar_height))
            reach = out_y + 1.0 - top2 + DRAIN_BUS
            self.report.append(("out_core (strap)", reach, out_strap, span("Metal2", "Metal3")))
            self.report.append(("supply (vdd bar)", xc, self.bar_height, span("Metal3", "TopMetal1")))
        self.feedback(half, side, out_y, x_feedback, gate_y, x2 + width2 + WELL_ACTIVE + WELL_RING)

    def cascode_well(self, frame, iso, cell, strap_top):
        """Tie, source bus and isolation well of the cascode, frame at its active's lower-left.

        The well holds only the active, the gate bar and the tie. The source bus
        lies over the tie and the ring below it, the drain bus beyond the ring
        above. Returns the source bus.
        """
        width, finger, strips, _ = unit_geometry(self.pcells, cell)

        # p-well tie under the fingers, the source stubs on its Metal1
        tie = (0.3, -TIE_GATE - TIE_ENCLOSE - TIE_HEIGHT, width - 0.3, -TIE_GATE - TIE_ENCLOSE)
        frame.rect("Activ", tie)
        frame.rect("pSD", (tie[0] - TIE_ENCLOSE, tie[1] - TIE_ENCLOSE, tie[2] + TIE_ENCLOSE, tie[3] + TIE_ENCLOSE))
        via_array(frame, "Cont", (tie[0] + 0.07, tie[1] + 0.07, tie[2] - 0.07, tie[3] - 0.07))
        frame.rect("Metal1", (0.07, tie[1], width - 0.07, -TIE_METAL))
        via_array(frame, "Via1", (tie[0], tie[1], tie[2], -TIE_METAL))
        bus = stack(frame, (0.0, -TIE_METAL - strap(M1_MA, 2), width, -TIE_METAL), "Metal2", "Metal3")

        # isolbox around the active, the gate bar and the tie, its contact
        # ring open on the drain side
        top = finger + max(WELL_ACTIVE, GATE_BAR[1])
        hole = (-WELL_ACTIVE, tie[1] - WELL_ACTIVE, width + WELL_ACTIVE, top)
        length = snap(hole[2] - hole[0] + 2 * WELL_RING, 0.01)
        height = snap(hole[3] - hole[1] + 2 * WELL_RING, 0.01)
        if abs(length - iso.um("l")) > 0.005 or abs(height - iso.um("w")) > 0.005:
            fail(f"{iso.name} is drawn w={height:g}u l={length:g}u, the netlist has "
                 f"w={iso.um('w'):g}u l={iso.um('l'):g}u; set the netlist to the drawn size")
        if finger + DRAIN_M2 < top + WELL_RING:
            fail(f"{iso.name}: the drain bus of the cascode lies over its ring")
        name = self.pcells.get("isolbox", {"w": microns(height), "l": microns(length), "cont_ring": "U"})
        frame.place(self.pcells.cells[name], hole[0], hole[1])

        # ring to vdd from the top of its inner contact column, between the
        # vcas rail and the drain bus
        column = min(self.pcells.shapes(name, "Metal1"), key=lambda b: (b[0], -b[3]))
        x0, x1 = hole[0] + column[0], hole[0] + column[2]
        middle = (x0 + x1) / 2
        pad = (middle - 0.5, finger + 0.15 + CASCODE_RAIL + 0.24, middle + 0.5, top + WELL_RING)
        via_array(frame, "Via1", (x0, pad[1] + 0.05, x1, hole[1] + column[3]))
        stack(frame, pad, "Metal2", "Metal5")
        frame.rect("Metal4", (pad[0], pad[1], pad[2], strap_top))

        # Contacts on the open side, between the drain strips on their way to
        # the drain bus, hold all of it within the 6 um of LU.d. They reach
        # vdd through via stacks and a Metal5 line, because the layers below
        # carry the gate and the drain there.
        row = top + hole[0] - middle
        sources = [(strip[0] + strip[2]) / 2 for strip in strips[0::2]]
        count = max(1, math.ceil((hole[2] - hole[0] + 2 * (hole[0] - middle)) / RING_TIE) - 1)
        places = [min(sources, key=lambda x: abs(x - width * (index + 1) / (count + 1))) for index in range(count)]
        for x in places:
            frame.rect("Metal1", (x - 0.105, row - 0.225, x + 0.105, row + 0.225))
            frame.rect("Cont", (x - 0.08, row - 0.08, x + 0.08, row + 0.08))
            for metal in ("Metal2", "Metal3", "Metal4"):
                frame.rect(metal, (x - 0.19, row - 0.19, x + 0.19, row + 0.19))
            for via in ("Via1", "Via2", "Via3", "Via4"):
                frame.rect(via, (x - 0.095, row - 0.095, x + 0.095, row + 0.095))
        frame.rect("Metal5", (pad[0], row - 0.15, places[-1] + 0.19, row + 0.15))
        return bus

    # -------------------------------------------------------------------------
    # Feedback and range parts beside out_core, input cap under the cascode
    # -------------------------------------------------------------------------
    def feedback(self, half, side, out_y, x, gate_y, well_edge):
        names = "xrf xrfl xrll xcf xcfa xcfb xcl xc1 xmsf xmsl xrhfa xrhfb xrhl xrin xrb".split()
        rf, rfl, rll, cf, cfa, cfb, cl, c1, msf, msl, rhfa, rhfb, rhl, rin, rb = (self.device(n + side) for n in names)
        self.expect(msf, None, self.rangeon, None, "vss")
        self.expect(msl, None, self.rangeon, "vss", "vss")

        # Rf, RL_lo and Rf_lo on the out_core line, far ends upward; RL_lo
        # before Rf_lo, so that its landing can rise past Rf_lo's
        start, landings = x, []
        for device in (rf, rll, rfl):
            landings.append(self.resistor(half, device, x, out_y + 1.0)[1])
            x += device.um("w") + 2.0
        half.rect("Metal2", (start - 2.5, out_y + 0.6, x - 2.0, out_y + 1.4))
        feed, loadtop, fbtop = landings

        # outer columns: caps, feedback line, switches with the fbbot line, rangeon
        xo = max(well_edge, x) + 3.0
        x_cap, x_feed, x_switch, x_fbbot = xo + 4.0, xo + 30.5, xo + 32.5, xo + 33.0
        self.rangeon_x = xo + 42.0

        # low-range feedback: Cfa and its switch, then Cf and Cfb below
        fb_y = (fbtop[1] + fbtop[3]) / 2
        sw = self.cap(half, cfa, x_cap, fb_y - cfa.um("w") / 2, "w", "e")[1]["e"]
        half.rect("Metal2", (fbtop[0], fbtop[1], xo + 1.0, fbtop[3]))
        rail, bus_y, width = self.switch(half, msf, x_switch, sw)
        self.rangeon_low = rail
        self.tap(half, (x_switch, bus_y - 2.6, x_switch + width, bus_y - 1.6), "e", True)
        self.tap(half, self.resistor(half, rhfa, sw[0] + 0.3, sw[1] - 0.05, True)[0], "e")
        cf_y = out_y - 12.0 - cf.um("w")
        gate_f, feed_f = self.cap(half, cf, x_cap, cf_y, "w", "e")
        gate_b, bot_b = self.cap(half, cfb, x_cap, cf_y - 3.0 - cfb.um("w"), "w", "e")
        bot_b = bot_b["e"]
        half.rect("Metal3", (xo + 0.4, gate_b["w"][1], xo + 1.8, gate_f["w"][3]))
        half.rect("Metal3", (self.m1["width"] / 2 + 0.6, gate_y - 0.4, xo + 1.8, gate_y + 0.4))
        via_array(half, "Via2", (x_fbbot, bus_y - 0.9, x_fbbot + LINE, bus_y + 0.9))
        half.rect("Metal3", (bot_b[0], bot_b[1], x_fbbot + LINE, bot_b[3]))
        half.rect("Metal3", (x_fbbot, bot_b[1], x_fbbot + LINE, bus_y + 0.9))
        low, high = self.resistor(half, rhfb, bot_b[0] + 0.3, bot_b[1] - 0.25, True)
        half.rect("Metal2", (high[0], high[1], high[2], bot_b[1] + 0.2))
        self.tap(half, low, "e")

        # feedback Rf to Cf on Metal3, 2 um above the Cfa landings that it
        # passes (Rf no longer than Rf_lo rises on Metal2 to that height)
        rise = max(0.0, fb_y + 2.0 - (feed[1] + feed[3]) / 2)
        if rise:
            half.rect("Metal2", (feed[0], feed[1], feed[2], feed[3] + rise))
        feed = (feed[0], feed[1] + rise, feed[2], feed[3] + rise)
        via_array(half, "Via2", (feed[0] + 0.1, feed[1] + 0.06, feed[2] - 0.1, feed[3] - 0.06))
        half.rect("Metal3", (feed[0], feed[1] - 0.15, x_feed + LINE, feed[3] + 0.15))
        half.rect("Metal3", (x_feed, feed_f["e"][1], x_feed + LINE, feed[3] + 0.15))
        half.rect("Metal3", (feed_f["e"][0], feed_f["e"][1], x_feed + LINE, feed_f["e"][3]))

        # low-range load: Cl at the top of RL_lo, its switch and rhigh beside
        # At 3 um above Cfa the two switches met, 8 um clears them; a short
        # RL_lo rises to there on Metal2
        load_y = (loadtop[1] + loadtop[3]) / 2
        lowest = fb_y + cfa.um("w") / 2 + 8.0 + cl.um("w") / 2
        if load_y < lowest:
            rim = (loadtop[3] - loadtop[1]) / 2
            half.rect("Metal2", (loadtop[0], loadtop[1], loadtop[2], lowest + rim))
            loadtop, load_y = (loadtop[0], lowest - rim, loadtop[2], lowest + rim), lowest
        sw = self.cap(half, cl, x_cap, load_y - cl.um("w") / 2, "w", "e")[1]["e"]
        half.rect("Metal2", (loadtop[0], loadtop[1], xo + 1.0, loadtop[3]))
        rail, bus_y, width = self.switch(half, msl, sw[2] + 2.4, sw)
        self.rangeon_high = rail + GATE_RAIL
        self.tap(half, (sw[2] + 2.4, bus_y - 1.0, sw[2] + 2.4 + width, bus_y + 1.0), "e")
        self.tap(half, self.resistor(half, rhl, sw[0] + 0.3, sw[1] - 0.05, True)[0], "e")

        # input cap under the cascode, gate plate up to the gate line
        x1 = self.m1["width"] / 2 + self.m1["spine"] + 7.5
        inp = self.cap(half, c1, x1 + 3.0, gate_y - 2.9 - c1.um("w"), "s", "n")[0]["s"]
        half.label("Metal2", c1.nodes[0], inp)
        low, high = self.resistor(half, rin, inp[0] + 0.45, inp[1] - 0.04, True)
        half.rect("Metal2", (high[0], high[1], high[2], inp[1] + 0.2))
        self.tap(half, low, "s")
        low, high = self.resistor(half, rb, x1, gate_y, True)
        middle = (high[0] + high[2]) / 2
        half.rect("Via2", (middle - 0.095, gate_y - 0.095, middle + 0.095, gate_y + 0.095))
        stack(half, (low[0] - 0.2, low[1] - 0.3, low[2] + 0.2, low[3] + 0.3), "Metal2", "Metal4")
        half.rect("Metal4", (-0.5, low[1] - 0.3, low[2] + 0.2, low[3] + 0.3))
        if side == "n":
            half.label("Metal4", rb.nodes[0], (0, low[1], 0, low[3]))

    def switch(self, half, device, x, drain):
        """Range switch with its drain bus on a cap landing and its rail out to rangeon."""
        finger = device.fingers()[0]
        y = (drain[1] + drain[3]) / 2 - 1.0 - STRIP_DROP - finger - DRAIN_M2 - DRAIN_BUS / 2
        width, row = self.single(half.sub(x, y), device)
        half.rect("Metal2", (drain[0], drain[1], x + 0.5, drain[3]))
        rail = y + 1.0 + STRIP_DROP + row.gates[0][1]
        half.rect("Metal2", (x + width, rail, self.rangeon_x + 0.8, rail + GATE_RAIL))
        via_array(half, "Via2", (self.rangeon_x + 0.06, rail + 0.06, self.rangeon_x + 0.74, rail + GATE_RAIL - 0.06))
        return rail, y, width

    # -------------------------------------------------------------------------
    # vcas decoupling under the pair, its bottom plate on the M1 source bus
    # -------------------------------------------------------------------------
    def decoupling(self):
        ccas = self.device("xccas")
        self.expect(ccas, None, "vss")
        size = ccas.um("w")
        y = -self.m1["top"] - 4.6 - size
        lands = {"w": "Metal3", "e": "Metal3", "n": "Metal5"}
        tops, bottoms = self.cap(self.world, ccas, -size / 2, y, "we", "ns", lands)
        middle = (bottoms["n"][1] + bottoms["n"][3]) / 2
        self.world.rect("TopVia1", (-0.21, middle - 0.21, 0.21, middle + 0.21))
        self.world.rect("TopMetal1", (-1.0, middle - 0.63, 1.0, -self.m1["bus"] / 2 + 0.5))
        self.tap(self.world, bottoms["s"], "s")
        self.vcas_x, self.vcas_y = tops["e"][0], y + size / 2

    # -------------------------------------------------------------------------
    # Range buffer over the supply bar, NMOS under the top tie strip
    # -------------------------------------------------------------------------
    def buffer(self):
        n1, p1, n2, p2 = (self.device(name) for name in ("xmbn1", "xmbp1", "xmbn2", "xmbp2"))
        rangeb, range_lo = n1.nodes[:2]
        for device, nodes in ((n1, (None, None, "vss", "vss")), (p1, (rangeb, range_lo, "vdd", "vdd")),
                              (n2, (self.rangeon, rangeb, "vss", "vss")), (p2, (self.rangeon, rangeb, "vdd", "vdd"))):
            self.expect(device, *nodes)
        world, bar = self.world, self.bar_bottom + self.bar_height
        low = bar + 1.0 + STRIP_DROP + max(p1.fingers()[0], p2.fingers()[0]) + DRAIN_M2 + DRAIN_BUS
        high, middle = low + 1.5, low + 0.75
        joins = []
        for x, pmos, nmos in ((-6.0, p1, n1), (1.0, p2, n2)):
            wp, rowp = self.single(world.sub(x, bar), pmos)
            via_array(world, "Via2", (x + 0.1, bar - 0.9, x + wp - 0.1, bar - 0.1))
            y = high + DRAIN_BUS + DRAIN_M2 + nmos.fingers()[0] + STRIP_DROP + 1.0
            wn, rown = self.single(world.sub(x, y, 1, -1), nmos, tie=False)
            self.tap(world, (x, y - 1.0, x + wn, y + 1.0), "n")
            rail_p, rail_n = bar + 1.0 + STRIP_DROP + rowp.gates[0][1], y - 1.0 - STRIP_DROP - rown.gates[0][1]
            world.rect("Metal2", (x - 1.6, rail_p, x, rail_p + GATE_RAIL))
            world.rect("Metal2", (x - 1.6, rail_n - GATE_RAIL, x, rail_n))
            joins.append((world.rect("Metal2", (x, low - DRAIN_BUS, x + min(wp, wn), high + DRAIN_BUS)),
                          world.rect("Metal2", (x - 1.6, rail_p, x - 0.8, rail_n))))
        world.label("Metal2", range_lo, joins[0][1])
        world.rect("Metal2", (joins[0][0][2] - 0.1, low + 0.35, joins[1][1][0] + 0.1, high - 0.35))
        via_array(world, "Via2", (joins[1][0][0] + 0.06, middle - 0.34, joins[1][0][2] - 0.06, middle + 0.34))
        world.rect("Metal3", (-self.rangeon_x - 0.8, middle - 0.4, self.rangeon_x + 0.8, middle + 0.4))
        for mirror in (-1, 1):
            world.rect("Metal3", (mirror * self.rangeon_x, self.rangeon_low, mirror * (self.rangeon_x + 0.8),
                                  max(self.rangeon_high, middle + 0.4)))

    # -------------------------------------------------------------------------
    # Substrate-tie ring of separate strips, and the vss straps out to it
    # -------------------------------------------------------------------------
    def ring(self):
        (x0, y0), (x1, y1) = self.world.cell.bounding_box()
        x0, y0, x1, y1 = snap(x0 - 3.0, 0.1), snap(y0 - 3.0, 0.1), snap(x1 + 3.0, 0.1), snap(y1 + 3.0, 0.1)
        strips = []
        for name, start, stop, fixed in (("bottom", x0, x1, y0), ("top", x0, x1, y1 - 1.0),
                                         ("left", y0 + 1.0, y1 - 1.0, x0), ("right", y0 + 1.0, y1 - 1.0, x1 - 1.0)):
            # an odd count puts one whole strip on the centre line, over the range buffer
            count = max(1, math.floor((stop - start) / RING_SEGMENT))
            count -= 1 - count % 2
            step = snap((stop - start) / count, 0.01)
            for index in range(count):
                begin = start + index * step
                strips.append((name, begin, stop if index == count - 1 else begin + step, fixed))
        for name, begin, end, fixed in strips:
            # Each strip stops short of the one it meets, since the PCell's
            # contacts may sit 0.07 um from its end, against 0.18 um of Cnt.b
            # across the joint; plain p+ active fills the gap
            cut = [JOINT_GAP if meets else 0.0 for meets in
                   (name in ("left", "right") or begin > x0, name in ("left", "right") or end < x1)]
            for low, high in ((begin, begin + cut[0]), (end - cut[1], end)):
                if high > low:
                    gap = (low, fixed, high, fixed + 1.0) if name in ("bottom", "top") else (fixed, low, fixed + 1.0, high)
                    self.world.rect("Activ", gap)
                    self.world.rect("pSD", (gap[0] - TIE_ENCLOSE, gap[1] - TIE_ENCLOSE, gap[2] + TIE_ENCLOSE, gap[3] + TIE_ENCLOSE))
            begin, end = begin + cut[0], end - cut[1]
            length = snap(end - begin, 0.01)
            if name in ("bottom", "top"):
                self.world.place(self.pcells.cells[self.tie_cell(length)], begin, fixed)
                joints = [(joint - 0.3, fixed + 0.11, joint + 0.3, fixed + 0.89) for joint in (begin, begin + length)]
            else:
                self.world.place(self.pcells.cells[self.tie_cell(1.0, length)], fixed, begin)
                joints = [(fixed + 0.08, joint - 0.3, fixed + 0.92, joint + 0.3) for joint in (begin, begin + length)]
            for joint in joints:
                self.world.rect("Metal1", joint)

        for box, direction, metal1 in self.taps:
            if direction in "ew":
                edge = x1 - 1.0 if direction == "e" else x0
                middle, half = (box[1] + box[3]) / 2, max(LINE / 2, min(1.0, (box[3] - box[1]) / 2))
                far = (edge, middle - half, edge + 1.0, middle + half)
                joint = (min(box[0], edge), far[1], max(box[2], edge + 1.0), far[3])
            else:
                edge = y1 - 1.0 if direction == "n" else y0
                middle, half = (box[0] + box[2]) / 2, max(LINE / 2, min(1.0, (box[2] - box[0]) / 2))
                far = (middle - half, edge, middle + half, edge + 1.0)
                joint = (far[0], min(box[1], edge), far[2], max(box[3], edge + 1.0))
            self.world.rect("Metal2", joint)
            via_array(self.world, "Via1", (far[0] + 0.15, far[1] + 0.15, far[2] - 0.15, far[3] - 0.15))
            if metal1:
                via_array(self.world, "Via1", (max(box[0], joint[0]) + 0.15, max(box[1], joint[1]) + 0.15,
                                               min(box[2], joint[2]) - 0.15, min(box[3], joint[3]) - 0.15))

    # -------------------------------------------------------------------------
    def draw(self):
        self.rangeon = self.device("xmbn2").nodes[0]
        self.input_pair()
        self.decoupling()
        for side in "pn":
            self.half(side)
        stack(self.world, (-self.bar_end, self.bar_bottom, self.bar_end, self.bar_bottom + self.bar_height),
              "Metal3", "TopMetal1")
        self.buffer()
        self.ring()
        unplaced = sorted(set(self.devices) - self.placed)
        if unplaced:
            fail(f"no place in the floor plan for {', '.join(unplaced)}")


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    output = sys.argv[2] if len(sys.argv) > 2 else OUTPUT
    core = Core(read_netlist(netlist))
    core.draw()
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(core.world.cell, *core.world.cell.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    library.write_gds(output)

    (x0, y0), (x1, y1) = core.world.cell.bounding_box()
    print(f"lna_core.py: wrote {os.path.relpath(output, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    print(f"{'route':<24}{'length um':>10}{'width um':>10}{'ohm/sq':>9}{'ohm':>8}  layers")
    worst = 0.0
    for name, length, width, layers in core.report:
        ohms = length / width * sheet(layers)
        worst = max(worst, ohms)
        print(f"{name:<24}{length:>10.1f}{width:>10.1f}{sheet(layers):>9.4f}{ohms:>8.3f}  {'+'.join(layers)}")
    if worst >= ROUTE_LIMIT:
        fail(f"a route is {worst:.3f} ohm, at or above {ROUTE_LIMIT} ohm")


if __name__ == "__main__":
    main()
