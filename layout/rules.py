# =============================================================================
# rules.py  Latch-up tie distance and wide-metal spacing
# =============================================================================
"""Counts LU.b and wide-metal spacing violations in a GDS of the IHP SG13G2
layer map and prints them as 'name = value'.

LU.b: every part of an N+ area outside a well (NWell, or an isolated p-well
over NBuLay) lies within 20 um of a substrate tie, P+ Activ outside every
well with a contact on it.

Wide-metal spacing: beside a line wider than the width, over a parallel run
longer than the run, the space is at least the value in SPACING.
"""

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tickpulse.netlist import NetlistError, ports    # noqa: E402

LAYERS = {"activ": (1, 0), "cont": (6, 0), "nsd_block": (7, 21), "psd": (14, 0),
          "nwell": (31, 0), "nbulay": (32, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# layer: (wider than, run above, least space), all in um
SPACING = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# a reach circle of this many points lies within 0.01% of the true radius
CIRCLE_POINTS = 256


class RulesError(RuntimeError):
    """The layout cannot be judged."""


# =============================================================================
# Layout
# =============================================================================

class Layout:
    def __init__(self, path, top=None):
        path = pathlib.Path(path)
        if not path.is_file():
            raise RulesError(f"no layout at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RulesError(f"cannot read {path}: {error}") from error
        tops = list(self.layout.top_cells())
        if top is not None:
            matches = [cell for cell in tops if cell.name == top]
            if not matches:
                raise RulesError(f"no top cell {top} in {path}")
            self.top = matches[0]
        elif len(tops) == 1:
            self.top = tops[0]
        else:
            raise RulesError(f"{path} has {len(tops)} top cells; name one")
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, um):
        return int(round(um / self.dbu))


# =============================================================================
# LU.b
# =============================================================================

def latchup_violations(layout):
    """Pieces of N+ outside the wells that lie beyond the tie reach."""
    activ = layout.region("activ")
    if activ.is_empty():
        raise RulesError("the layout has no Activ, so LU.b has nothing to judge")
    wells = layout.region("nwell") + layout.region("nbulay")
    plus = layout.region("psd")
    nplus = (activ - plus - layout.region("nsd_block")) - wells
    ties = ((activ & plus) - wells).interacting(layout.region("cont"))

    reach = layout.units(TIE_REACH_UM)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = nplus - covered
    far.merge()
    pieces = [polygon for polygon in far.each() if polygon.area() > 0]
    return {"lu_b_violations": len(pieces),
            "nplus_outside_wells": nplus.count(),
            "substrate_ties": ties.count()}


# =============================================================================
# Wide-metal spacing
# =============================================================================

def _edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def spacing_violations(layout):
    """Edge pairs closer than the least space beside a wide line, by layer."""
    counts, metal_found = {}, False
    for name, rules in SPACING.items():
        metal = layout.region(name)
        metal_found |= not metal.is_empty()
        total = 0
        for width, run, space in rules:
            half = layout.units(width / 2)
            # opening by half the width keeps the parts wider than the width
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # Coincident edges of the metal and its wide part shield each
            # other, so shielding is off and a gap between two wide lines,
            # found from both sides, is counted once.
            pairs = metal.separation_check(wide, layout.units(space), False,
                                           db.Region.Euclidian, None,
                                           layout.units(run) + 1, None, False)
            gaps = {frozenset((_edge_key(pair.first), _edge_key(pair.second))) for pair in pairs.each()}
            total += len(gaps)
        counts[name] = total
    if not metal_found:
        raise RulesError("the layout has no metal, so the spacing rule has nothing to judge")
    return counts


# =============================================================================
# Report
# =============================================================================

def subcircuit_ports(netlist, cell):
    """Ports of .subckt cell in a SPICE netlist, continuation lines joined."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise RulesError(f"no netlist at {path}")
    try:
        return ports(path.read_text(), cell)
    except NetlistError as error:
        raise RulesError(f"no subcircuit {cell} in {path}") from error


def port_labels(layout, ports):
    """Every port of the netlist's cell must be labelled in the top cell, so
    the figures belong to the layout of that circuit."""
    labels = set()
    for index in layout.layout.layer_indexes():
        for shape in layout.top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RulesError(f"ports not labelled in {layout.top.name}: {', '.join(missing)}")
    return len(ports)


def measure(path, top=None, netlist=None):
    layout = Layout(path, top)
    figures = {}
    if netlist is not None:
        figures["ports_labelled"] = port_labels(layout, subcircuit_ports(netlist, layout.top.name))
    figures.update(latchup_violations(layout))
    per_layer = spacing_violations(layout)
    figures["wide_space_violations"] = sum(per_layer.values())
    for name, count in per_layer.items():
        figures[f"wide_space_{name.lower()}"] = count
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file has several")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the top cell's name "
                                          "must have every port labelled")
    args = parser.parse_args()
    try:
        figures = measure(args.gds, args.top, args.netlist)
    except RulesError as error:
        sys.exit(f"rules: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
