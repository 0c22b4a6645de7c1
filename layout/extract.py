# =============================================================================
# extract.py  Own extraction of lna_core with its isolation wells
# =============================================================================

import argparse
import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tickpulse.netlist import _logical_lines    # noqa: E402

TOP       = "lna_core"
GDS       = ROOT / "build" / "layout" / "lna_core.gds"
OUT       = ROOT / "build" / "layout" / "lna_core.extracted.spice"
SCHEMATIC = ROOT / "cells" / "lna_core.spice"
CONFIG    = ROOT / "layout" / "extract.toml"
MAGICRC   = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic"
             / "ihp-sg13g2.magicrc")

NWELL  = (31, 0)
NBULAY = (32, 0)

SIZE_TOLERANCE_UM = 0.01
SIGNOFF_TIMEOUT_S = 600
MAGIC_TIMEOUT_S   = 300

WIRING_NETS = ("outp", "outn", "drainp", "drainn", "gatep", "gaten")

# kit devices that Magic writes, with their node counts
DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
           "rhigh":        3, "rppd":         3, "rsil": 3,
           "cap_cmim":     2}
MOS     = {"sg13_lv_nmos", "sg13_lv_pmos"}
WRITTEN = {**DEVICES, "isolbox": 3}

# source-side parameters and their drain-side twins
SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class ExtractError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if match is None:
        raise ExtractError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def micron(number):
    return f"{number:.3f}".rstrip("0").rstrip(".") + "u"


def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# -----------------------------------------------------------------------------
# Netlist lines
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

    @property
    def count(self):
        text = self.param("m")
        if text is None:
            return 1
        number = value(text)
        if number != int(number) or number < 1:
            raise ExtractError(f"{self.name}: m={text} is no whole count")
        return int(number)

    def line(self, count=None):
        params = [(name, text) for name, text in self.params if name != "m" or count is None]
        if count is not None and count > 1:
            params.append(("m", str(count)))
        return " ".join([self.name, *self.nodes, self.model, *(f"{name}={text}" for name, text in params)])


def instance(line, models):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2 or any("=" in word for word in words[:len(plain)]):
        raise ExtractError(f"cannot read the instance '{line}'")
    model, nodes = plain[-1].lower(), plain[1:-1]
    if model not in models:
        raise ExtractError(f"{words[0]}: unknown model '{plain[-1]}'")
    if len(nodes) != models[model]:
        raise ExtractError(f"{words[0]}: {len(nodes)} nodes, {model} has {models[model]}")
    params = []
    for word in words[len(plain):]:
        name, _, text = word.partition("=")
        if not name or not text:
            raise ExtractError(f"{words[0]}: cannot read '{word}'")
        value(text)
        params.append((name.lower(), text))
    return Device(words[0], nodes, model, params)


# -----------------------------------------------------------------------------
# Schematic copy
# -----------------------------------------------------------------------------
# Every line of the schematic is carried over, the isolboxes apart. Comments
# are lost on the way, because the copy is built from joined lines.
def schematic_copy(text, source=SCHEMATIC, top=TOP):
    kept, boxes, inside, closed = [], [], False, False
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword.startswith("x") and "isolbox" in (word.lower() for word in words):
            boxes.append(instance(line, {"isolbox": 3}))
            continue
        kept.append(line)
    if not closed:
        raise ExtractError(f"no complete .subckt {top} in {shown(source)}")
    for box in boxes:
        for key in ("w", "l"):
            if box.param(key) is None:
                raise ExtractError(f"{box.name}: no {key}")
    header = [f"* {top} without its isolation wells",
              f"* Generated by layout/extract.py from {shown(source)}, do not edit.", ""]
    return "\n".join(header + kept) + "\n", boxes


# -----------------------------------------------------------------------------
# Magic's netlist
# -----------------------------------------------------------------------------
@dataclass
class Extraction:
    subckt:     str
    devices:    list
    capacitors: list
    floats:     list


def read_extraction(text, top=TOP, models=DEVICES):
    subckt, devices, capacitors, floats, state = None, [], [], [], "before"
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if state == "before":
            if keyword != ".subckt" or len(words) < 2 or words[1] != top:
                raise ExtractError(f"'{line}' ahead of .subckt {top}")
            subckt, state = line, "inside"
        elif state == "after":
            if keyword != ".end":
                raise ExtractError(f"'{line}' after .ends {top}")
        elif keyword == ".ends":
            state = "after"
        elif keyword.startswith("x"):
            devices.append(instance(line, models))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise ExtractError(f"cannot read the capacitor '{line}'")
            value(words[3])
            capacitors.append(line)
        elif keyword.startswith("rfloat"):
            if len(words) != 4:
                raise ExtractError(f"cannot read the resistor '{line}'")
            value(words[3])
            floats.append(line)
        else:
            raise ExtractError(f"cannot read '{line}'")
    if state != "after":
        raise ExtractError(f"no complete .subckt {top} in the extracted netlist")
    if not devices:
        raise ExtractError("the extracted netlist holds no device")
    return Extraction(subckt, devices, capacitors, floats)


# -----------------------------------------------------------------------------
# Folding
# -----------------------------------------------------------------------------
def identity(device):
    def key(nodes, params):
        numbers = [(name, f"{value(text):.6e}") for name, text in params if name != "m"]
        return (device.model, tuple(node.lower() for node in nodes), tuple(sorted(numbers)))

    keys = [key(device.nodes, device.params)]
    if device.model in MOS:
        drain, gate, source, bulk = device.nodes
        swapped = [(SWAP.get(name, name), text) for name, text in device.params]
        keys.append(key([source, gate, drain, bulk], swapped))
    return min(keys)


# Fingers fold into one instance with m, never into one device of summed w
# and ng, because the kit divides the outer fringe by ng.
def fold(devices):
    groups = {}
    for device in devices:
        group = groups.setdefault(identity(device), [device, 0])
        group[1] += device.count
    return [(first, count) for first, count in groups.values()]


# A folded transistor takes the schematic's drain and source, so that the
# benches find it by its nets as in the schematic.
def orient(folded, schematic):
    listed = {(device.model, *(node.lower() for node in device.nodes)) for device in schematic}
    oriented = []
    for device, count in folded:
        if device.model in MOS:
            drain, gate, source, bulk = device.nodes
            as_drawn = (device.model, *(node.lower() for node in device.nodes))
            swapped = (device.model, *(node.lower() for node in (source, gate, drain, bulk)))
            if as_drawn not in listed and swapped in listed:
                device = Device(device.name, [source, gate, drain, bulk], device.model,
                                [(SWAP.get(name, name), text) for name, text in device.params])
        oriented.append((device, count))
    return oriented


# -----------------------------------------------------------------------------
# Resistor bodies
# -----------------------------------------------------------------------------
# The match leaves resistor bodies out, so each drawn resistor's body is
# compared here with the schematic's resistors between the same two nets.
RESISTORS = {"rhigh", "rppd", "rsil"}


def body_failures(devices, schematic):
    bodies = collections.defaultdict(set)
    for device in schematic:
        if device.model in RESISTORS:
            ends = frozenset(node.lower() for node in device.nodes[:2])
            bodies[(device.model, ends)].add(device.nodes[2].lower())
    failures = []
    for device in devices:
        if device.model not in RESISTORS:
            continue
        ends = frozenset(node.lower() for node in device.nodes[:2])
        listed = bodies.get((device.model, ends))
        body = device.nodes[2].lower()
        if listed is None:
            failures.append(f"{device.name}: no {device.model} between {' and '.join(sorted(ends))} "
                            f"in the schematic")
        elif body not in listed:
            failures.append(f"{device.name}: {device.model} body on {body}, the schematic has "
                            f"{' '.join(sorted(listed))}")
    return failures


# -----------------------------------------------------------------------------
# Isolation wells
# -----------------------------------------------------------------------------
@dataclass
class Well:
    l:           float
    w:           float
    pwell_point: tuple
    ring_point:  tuple
    pwell_net:   str = None
    ring_net:    str = None

    @property
    def place(self):
        return f"({self.ring_point[0]:.2f}, {self.ring_point[1]:.2f})"


def inner_point(region, dbu):
    boxes = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]
    if not boxes:
        return None
    box = max(boxes, key=lambda item: (item.area(), -item.left, -item.bottom))
    return (box.center().x * dbu, box.center().y * dbu)


# A well is an NWell ring whose hole holds NBuLay. Its p-well is probed
# inside the hole off the NWell, its ring on the ring itself.
def read_wells(gds, top=TOP):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"cannot read {shown(gds)}: {error}")
    cell = layout.cell(top)
    if cell is None:
        raise ExtractError(f"no cell {top} in {shown(gds)}")
    dbu = layout.dbu
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    nbulay = db.Region(cell.begin_shapes_rec(layout.layer(*NBULAY))).merged()

    wells, holes = [], db.Region()
    for ring in nwell.each():
        if ring.holes() == 0:
            continue
        hole = db.Region(ring).holes()
        pwell = (hole & nbulay) - nwell
        if pwell.is_empty():
            continue
        holes += hole
        outer = ring.bbox()
        wells.append(Well(l=outer.width() * dbu, w=outer.height() * dbu,
                          pwell_point=inner_point(pwell, dbu), ring_point=inner_point(db.Region(ring), dbu)))
    stray = nbulay.not_interacting(holes)
    if not stray.is_empty():
        corner = stray.bbox().p1 * dbu
        raise ExtractError(f"NBuLay at ({corner.x:.2f}, {corner.y:.2f}) lies in no NWell ring")
    return sorted(wells, key=lambda well: (well.ring_point[1], well.ring_point[0]))


# -----------------------------------------------------------------------------
# Magic nets of the wells
# -----------------------------------------------------------------------------
# Magic names an unlabelled node after one of its tiles, and getnode picks
# another tile than the extraction does. Each well therefore gets a label on
# its p-well and on its ring, and the extraction of that copy is read.
def probe_script(gds, cell, wells):
    lines = ["crashbackups stop", "drc off", "if {[catch {",
             f'gds read "{gds}"', f"load {cell}", "select top cell", "expand"]
    for index, well in enumerate(wells):
        for kind, layer, (x, y) in (("pwell", "pwell", well.pwell_point), ("ring", "nwell", well.ring_point)):
            lines.append(f"box {x:.3f}um {y:.3f}um {x + 0.01:.3f}um {y + 0.01:.3f}um")
            lines.append(f"label probe_{kind}_{index} c {layer}")
    lines += ["extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
              "ext2spice cthresh 0", "extract no resistance", "extract do aliases", "extract all",
              "ext2spice -o probe.spice",
              '} problem]} { puts "Error: $problem" } else { puts "PROBE FINISHED" }', "quit -noprompt", ""]
    return "\n".join(lines)


def read_ext(text):
    nodes, parent, substrate = set(), {}, None

    def root(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for line in text.splitlines():
        words = re.findall(r'"([^"]*)"|(\S+)', line)
        words = [quoted or plain for quoted, plain in words]
        if not words:
            continue
        if words[0] == "node" and len(words) > 1:
            nodes.add(words[1])
        elif words[0] == "substrate" and len(words) > 1:
            substrate = words[1]
            nodes.add(words[1])
        elif words[0] == "equiv" and len(words) == 3:
            parent[root(words[2])] = root(words[1])
    canonical = {root(node): node for node in nodes}
    aliases = {name: canonical[root(name)] for name in nodes | set(parent) if root(name) in canonical}
    return aliases, substrate


def run_magic(gds, cell, wells, folder):
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on the path")
    if not MAGICRC.is_file():
        raise ExtractError(f"no Magic startup file at {MAGICRC}")
    folder = pathlib.Path(folder).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = folder / "probe.tcl"
    script.write_text(probe_script(pathlib.Path(gds).resolve(), cell, wells))
    log = folder / "probe.log"
    try:
        with open(log, "w") as handle:
            subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                           stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                           timeout=MAGIC_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic timed out after {MAGIC_TIMEOUT_S} s, see {shown(log)}")
    if "PROBE FINISHED" not in log.read_text(errors="replace"):
        raise ExtractError(f"Magic did not finish the probe extraction, see {shown(log)}")
    ext, spice = folder / f"{cell}.ext", folder / "probe.spice"
    for path in (ext, spice):
        if not path.is_file():
            raise ExtractError(f"Magic wrote no {shown(path)}")
    return read_ext(ext.read_text()), spice.read_text()


# The probe extraction numbers its devices as the one behind the netlist,
# so a node gets the net that the same pin of the same device has there.
def net_names(probed, named):
    by_name = {device.name: device for device in named}
    if sorted(by_name) != sorted(device.name for device in probed):
        raise ExtractError("the probe extraction and the extracted netlist hold other devices")
    names = {}
    for device in probed:
        other = by_name[device.name]
        same = device.model == other.model and all(
            value(device.param(key) or "0") == value(other.param(key) or "0") for key in ("w", "l"))
        if not same:
            raise ExtractError(f"{device.name} is {device.model} in the probe extraction and {other.model} "
                               f"in the extracted netlist")
        for node, net in zip(device.nodes, other.nodes):
            if names.setdefault(node, net) != net:
                raise ExtractError(f"Magic node {node} is both {names[node]} and {net}")
    return names


def probe_nets(wells, aliases, substrate, names):
    for index, well in enumerate(wells):
        for kind in ("pwell", "ring"):
            label = f"probe_{kind}_{index}"
            if label not in aliases:
                raise ExtractError(f"the {kind} probe of the well at {well.place} landed on no Magic node")
            setattr(well, f"{kind}_net", names.get(aliases[label]))
    if substrate is None or substrate not in names:
        raise ExtractError("Magic's substrate is on no net of the extracted netlist")
    return names[substrate]


# -----------------------------------------------------------------------------
# Isolbox lines
# -----------------------------------------------------------------------------
def size_of(box):
    return value(box.param("w")) * 1e6, value(box.param("l")) * 1e6


def match_wells(wells, boxes, substrate):
    lines, rows, failures = [], [], []
    for well in wells:
        if well.pwell_net is None:
            failures.append(f"the p-well of the well at {well.place} is on no named net")
        if well.ring_net is None:
            failures.append(f"the ring of the well at {well.place} is on no named net")

    drawn, listed = collections.defaultdict(list), collections.defaultdict(list)
    for well in wells:
        if well.pwell_net is not None:
            drawn[well.pwell_net.lower()].append(well)
    for box in boxes:
        listed[box.nodes[0].lower()].append(box)

    for net in sorted(set(drawn) | set(listed)):
        found, wanted = drawn[net], listed[net]
        if len(found) != len(wanted):
            names = " ".join(box.name for box in wanted) or "none"
            failures.append(f"{len(found)} drawn wells with their p-well on {net}, "
                            f"{len(wanted)} in the schematic ({names})")
            continue
        found = sorted(found, key=lambda well: sorted((well.w, well.l)))
        wanted = sorted(wanted, key=lambda box: sorted(size_of(box)))
        for well, box in zip(found, wanted):
            width, length = size_of(box)
            if abs(well.w - width) <= SIZE_TOLERANCE_UM and abs(well.l - length) <= SIZE_TOLERANCE_UM:
                size = (well.w, well.l)
            elif abs(well.l - width) <= SIZE_TOLERANCE_UM and abs(well.w - length) <= SIZE_TOLERANCE_UM:
                size = (well.l, well.w)
            else:
                size = None
                failures.append(f"{box.name}: drawn well at {well.place} is {well.w:.3f} x {well.l:.3f} um "
                                f"(w x l), the schematic has {width:.3f} x {length:.3f} um")
            ring, bulk = box.nodes[1].lower(), box.nodes[2].lower()
            if well.ring_net is not None and well.ring_net.lower() != ring:
                failures.append(f"{box.name}: the ring of the well at {well.place} is on {well.ring_net}, "
                                f"the schematic has {box.nodes[1]}")
            if substrate.lower() != bulk:
                failures.append(f"{box.name}: the substrate is {substrate}, the schematic has {box.nodes[2]}")
            rows.append((box.name, well, size_of(box)))
            if size is not None:
                lines.append((boxes.index(box), f"{well.pwell_net} {well.ring_net} {substrate} isolbox "
                                                f"w={micron(size[0])} l={micron(size[1])}"))
    lines = [f"xiso{number} {text}" for number, (_, text) in enumerate(sorted(lines), 1)]
    return lines, rows, failures


# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
def render(extraction, folded, isolboxes, source="signoff extract"):
    lines = [f"* {TOP}, extracted by Magic with its isolation wells",
             f"* Generated by layout/extract.py from {source}, do not edit.",
             "* Identical parallel fingers are folded into one instance with m.", "",
             extraction.subckt, ""]
    lines += [device.line(count if count > 1 else None) for device, count in folded]
    lines += ["", "* isolation wells, as drawn", *isolboxes, "", "* wiring capacitance, as Magic wrote it"]
    lines += extraction.capacitors + extraction.floats
    lines += [f".ends {TOP}", ""]
    return "\n".join(lines)


# Every capacitor and every finger must come through the rewrite.
def check_kept(extraction, text):
    written = read_extraction(text, models=WRITTEN)
    for kind in ("capacitors", "floats"):
        lost = collections.Counter(getattr(extraction, kind)) - collections.Counter(getattr(written, kind))
        added = collections.Counter(getattr(written, kind)) - collections.Counter(getattr(extraction, kind))
        if lost or added:
            sample = next(iter(lost or added))
            raise ExtractError(f"{sum(lost.values())} {kind} lost and {sum(added.values())} added "
                               f"on the way to the output ('{sample}')")
    fingers, kept = collections.Counter(), collections.Counter()
    for device in extraction.devices:
        fingers[identity(device)] += device.count
    for device in written.devices:
        if device.model != "isolbox":
            kept[identity(device)] += device.count
    if fingers != kept:
        raise ExtractError("the folded devices differ from Magic's fingers")
    return written


def wiring(capacitors):
    per_net, total = collections.Counter(), 0.0
    for line in capacitors:
        _, first, second, text = line.split()
        farads = value(text)
        total += farads
        for net in {first.lower(), second.lower()}:
            per_net[net] += farads
    return per_net, total


# -----------------------------------------------------------------------------
# Sign-off extraction
# -----------------------------------------------------------------------------
def run_signoff(gds, schematic, folder, config=CONFIG):
    signoff = shutil.which("signoff")
    if signoff is None:
        raise ExtractError("signoff is not on the path")
    if not config.is_file():
        raise ExtractError(f"no configuration at {shown(config)}")
    command = [signoff, "extract", str(config), TOP, "-j", "1",
               "-D", f"gds={pathlib.Path(gds).resolve()}", "-D", f"schematic={pathlib.Path(schematic).resolve()}",
               "--out", str(folder / "run"), "--to", str(folder / "netlist")]
    log = folder / "signoff.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=SIGNOFF_TIMEOUT_S, check=False)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"signoff extract timed out after {SIGNOFF_TIMEOUT_S} s, see {shown(log)}")
    if result.returncode != 0:
        tail = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-3:]
        raise ExtractError(f"signoff extract exited with {result.returncode}: {' / '.join(tail)}")
    netlist, flat = folder / "netlist" / f"{TOP}.spice", folder / "run" / "cells" / TOP / "flat.gds"
    for path in (netlist, flat):
        if not path.is_file():
            raise ExtractError(f"signoff extract wrote no {shown(path)}")
    return netlist, flat


def extract(gds, out, schematic, work):
    for path in (gds, schematic):
        if not path.is_file():
            raise ExtractError(f"{shown(path)} is missing")
    out.unlink(missing_ok=True)
    for stale in ("run", "netlist", "probe"):
        shutil.rmtree(work / stale, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    # schematic without its wells
    copy_text, boxes = schematic_copy(schematic.read_text(), schematic)
    copy = work / f"{TOP}.spice"
    copy.write_text(copy_text)

    # Magic's netlist
    netlist, flat = run_signoff(gds, copy, work)
    extraction = read_extraction(netlist.read_text())

    # wells and their nets
    wells = read_wells(gds)
    (aliases, substrate), probe_text = run_magic(flat, "flat", wells, work / "probe")

    # Magic calls the subcircuit after the flat cell
    probed = read_extraction(re.sub(r"^\.subckt\s+\S+", f".subckt {TOP}", probe_text, count=1,
                                    flags=re.MULTILINE | re.IGNORECASE))
    names = net_names(probed.devices, extraction.devices)
    substrate_net = probe_nets(wells, aliases, substrate, names)
    isolboxes, rows, failures = match_wells(wells, boxes, substrate_net)
    schematic_devices = read_extraction(copy_text).devices
    failures += body_failures(extraction.devices, schematic_devices)

    # folding and output
    folded = orient(fold(extraction.devices), schematic_devices)
    text = render(extraction, folded, isolboxes, f"{shown(gds)} through signoff extract")
    check_kept(extraction, text)
    if not failures:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    return extraction, folded, rows, failures


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def report(extraction, folded, rows):
    print(f"  devices         {len(extraction.devices):5d} drawn, {len(folded)} after folding")

    print(f"  {'isolbox':<8} {'p-well':<8} {'ring':<8} {'drawn w x l um':<17} schematic w x l um")
    for name, well, (width, length) in rows:
        print(f"  {name:<8} {well.pwell_net or '-':<8} {well.ring_net or '-':<8} "
              f"{well.w:6.2f} x {well.l:<8.2f} {width:6.2f} x {length:.2f}")

    per_net, total = wiring(extraction.capacitors)
    print(f"  {'net':<8} {'wiring fF':>10}")
    for net in WIRING_NETS:
        print(f"  {net:<8} {per_net.get(net, 0.0) * 1e15:10.2f}")
    print(f"  {'total':<8} {total * 1e15:10.2f}")


def main():
    parser = argparse.ArgumentParser(description="Own extraction of lna_core with its isolation wells")
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--work", type=pathlib.Path, help="folder for the runs (default beside --out)")
    args = parser.parse_args()
    work = args.work or args.out.parent / f"{TOP}_extract"

    try:
        extraction, folded, rows, failures = extract(args.gds, args.out, args.schematic, work)
    except (ExtractError, OSError, RuntimeError) as error:
        print(f"extract.py: FAIL {error}")
        return 1

    print(f"extract.py: {shown(args.gds)}")
    report(extraction, folded, rows)
    for failure in failures:
        print(f"extract.py: {failure}")
    if failures:
        print("extract.py: FAIL, no netlist written")
        return 1
    print(f"extract.py: PASS, wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
