# =============================================================================
# lvs.py  Kit KLayout LVS and isolbox check of lna_core
# =============================================================================

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "lna_core"
GDS = ROOT / "build" / "layout" / "lna_core.gds"
SCHEMATIC = ROOT / "cells" / "lna_core.spice"
RUN_DIR = ROOT / "build" / "lvs"
KIT_LVS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs"
TIMEOUT_S = 900


class LvsError(Exception):
    pass


# -----------------------------------------------------------------------------
# Schematic copy
# -----------------------------------------------------------------------------
# The deck's reader takes an X line of a kit device for a call of an empty
# subcircuit, and the comparison then finds no schematic lna_core. Every kit
# device is therefore written with its element letter (M, R or C).
ELEMENT = {"sg13_lv_nmos": ("M", 4), "sg13_lv_pmos": ("M", 4),
           "rhigh":        ("R", 3), "rppd":         ("R", 3), "rsil": ("R", 3),
           "cap_cmim":     ("C", 2)}

# Dropped kinds, with the reason written into the copy. The deck finds an
# isolbox only by the PCell's "isolbox" text, which the layout script strips
# with the other PCell texts, and it connects the NBuLay terminal to nothing,
# so the ring could never match vdd even with the text kept.
DROPPED = {
    "isolbox":    "not extracted by the deck, checked by geometry instead",
    "cparasitic": "estimated wire load, not drawn",
}
NODES_DROPPED = {"isolbox": 3, "cparasitic": 2}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number_um(device, key):
    for word in device["params"]:
        name, _, value = word.partition("=")
        if name.lower() == key:
            match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", value.lower())
            if match is None:
                raise LvsError(f"{device['name']}: cannot read {word}")
            return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0) * 1e6
    raise LvsError(f"{device['name']}: no {key}")


def logical_lines(text):
    lines, number = [], 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LvsError(f"line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def parse_schematic(text, top=TOP):
    ports, devices, inside, closed = None, [], False, False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise LvsError(f"line {number}: nested .subckt")
            if words[1] == top:
                inside, ports = True, words[2:]
            else:
                raise LvsError(f"line {number}: unexpected subcircuit {words[1]}")
            continue
        if keyword == ".ends":
            if not inside:
                raise LvsError(f"line {number}: .ends without .subckt")
            inside, closed = False, True
            continue
        if keyword == ".end":
            continue
        if not inside:
            raise LvsError(f"line {number}: '{line}' outside .subckt {top}")
        if not keyword.startswith("x"):
            raise LvsError(f"line {number}: '{words[0]}' is not a subcircuit instance")
        params = [word for word in words[1:] if "=" in word]
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise LvsError(f"line {number}: '{words[0]}' has no model")
        model, nodes = plain[-1], plain[:-1]
        expected = ELEMENT.get(model, (None, NODES_DROPPED.get(model)))[1]
        if expected is None:
            raise LvsError(f"line {number}: model '{model}' of {words[0]} is unknown")
        if len(nodes) != expected:
            raise LvsError(f"line {number}: {words[0]} has {len(nodes)} nodes, {model} needs {expected}")
        devices.append({"name": words[0].lower(), "model": model, "nodes": nodes, "params": params})
    if inside or not closed or ports is None:
        raise LvsError(f"no complete .subckt {top} in the schematic")
    return ports, devices


def schematic_copy(text, top=TOP):
    ports, devices = parse_schematic(text, top)
    kept = [device for device in devices if device["model"] in ELEMENT]
    dropped = [device for device in devices if device["model"] not in ELEMENT]
    lines = [f"* {top}  schematic copy for the kit's KLayout LVS", "*"]
    for model in sorted({device["model"] for device in dropped}):
        names = " ".join(device["name"] for device in dropped if device["model"] == model)
        lines.append(f"* dropped {model} ({names}): {DROPPED[model]}")
    lines += ["", f".SUBCKT {top} {' '.join(ports)}"]
    for device in kept:
        letter = ELEMENT[device["model"]][0]
        fields = [letter + device["name"], *device["nodes"], device["model"], *device["params"]]
        lines.append(" ".join(fields))
    lines += [f".ENDS {top}", ""]
    return "\n".join(lines), kept, dropped


# -----------------------------------------------------------------------------
# Shorted layout devices
# -----------------------------------------------------------------------------
# The edge dummies of the input pair have drain, gate, source and bulk on vss.
# None of the deck's options (simplify, purge, purge_nets, combine_devices)
# removes such a device, so the extracted netlist is filtered here and handed
# back to the deck through its --layout_netlist option.
def drop_shorted(text):
    kept, shorted = [], []
    for number, line in logical_lines(text):
        words = line.split()
        if words[0][:1].upper() == "M":
            if len(words) < 6:
                raise LvsError(f"extracted line {number}: '{line}' is not a MOS line")
            nodes = words[1:5]
            if len(set(nodes)) == 1:
                width = next((word.split("=", 1)[1] for word in words if word.upper().startswith("W=")), "?")
                shorted.append({"name": words[0], "model": words[5], "w": width, "net": nodes[0]})
                continue
        kept.append(line)
    if not any(line.split()[0].upper() == ".SUBCKT" for line in kept):
        raise LvsError("no .SUBCKT in the extracted netlist")
    return "\n".join(kept) + "\n", shorted


# -----------------------------------------------------------------------------
# Kit run
# -----------------------------------------------------------------------------
# The deck sets no thread count, so KLayout runs it on one thread.
def run_kit(run_dir, options, timeout=TIMEOUT_S):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    script = KIT_LVS / "run_lvs.py"
    if not script.is_file():
        raise LvsError(f"the kit's run_lvs.py is missing ({script})")
    command = [python, str(script), f"--run_dir={run_dir}", f"--topcell={TOP}", "--run_mode=deep", *options]
    log = run_dir.parent / (run_dir.name + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, 9)
            process.wait()
            raise LvsError(f"run_lvs.py timed out after {timeout} s, see {log}")
    outcome = re.findall(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|", log.read_text())
    databases = sorted(run_dir.glob("*.lvsdb"))
    return process.returncode, outcome[-1] if outcome else "", databases, log


# -----------------------------------------------------------------------------
# Comparison result
# -----------------------------------------------------------------------------
def read_lvsdb(path):
    if not pathlib.Path(path).is_file():
        raise LvsError(f"no LVS database at {path}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise LvsError(f"cannot read {path}: {error}")
    if lvs.xref() is None or lvs.reference is None:
        raise LvsError(f"{path} holds no comparison")
    return lvs


def object_name(item):
    if item is None:
        return "-"
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


def parameter_change(layout, schematic):
    changes = []
    for definition in layout.device_class().parameter_definitions():
        if not definition.is_primary:
            continue
        drawn = layout.parameter(definition.name)
        listed = schematic.parameter(definition.name)
        if not math.isclose(drawn, listed, rel_tol=1e-6, abs_tol=1e-9):
            changes.append(f"{definition.name} {drawn:g}/{listed:g}")
    return ", ".join(changes)


# The comparer marks a device pair whose parameters differ as MatchWithWarning,
# so only Match counts as good.
def mismatches(xref):
    good = (db.NetlistCrossReference.Match,)
    found, circuits = [], 0
    for circuit in xref.each_circuit_pair():
        circuits += 1
        label = f"{object_name(circuit.first())}/{object_name(circuit.second())}"
        if circuit.first() is None or circuit.second() is None:
            found.append(("circuit", label, "-", "only on one side"))
            continue
        for pair in xref.each_net_pair(circuit):
            if pair.status() not in good:
                found.append(("net", object_name(pair.first()), object_name(pair.second()), str(pair.status())))
        for pair in xref.each_device_pair(circuit):
            if pair.status() not in good:
                device = pair.first() or pair.second()
                kind = device.device_class().name if device is not None else "?"
                status = str(pair.status())
                if pair.first() is not None and pair.second() is not None:
                    status += " " + parameter_change(pair.first(), pair.second())
                found.append((f"device {kind}", object_name(pair.first()), object_name(pair.second()),
                              status.strip()))
        for pair in xref.each_pin_pair(circuit):
            if pair.status() not in good:
                found.append(("pin", object_name(pair.first()), object_name(pair.second()), str(pair.status())))
        for pair in xref.each_subcircuit_pair(circuit):
            if pair.status() not in good:
                found.append(("subcircuit", object_name(pair.first()), object_name(pair.second()),
                              str(pair.status())))
        if circuit.status() not in good and not found:
            found.append(("circuit", label, "-", str(circuit.status())))
    if circuits == 0:
        found.append(("circuit", "-", "-", "no circuit pair"))
    return found


def print_mismatches(found):
    print(f"  {'object':<22} {'layout':<14} {'schematic':<14} status")
    for kind, layout, schematic, status in found:
        print(f"  {kind:<22} {layout:<14} {schematic:<14} {status}")


# -----------------------------------------------------------------------------
# Isolbox geometry
# -----------------------------------------------------------------------------
def layer_region(lvs, layer, datatype):
    for name in lvs.layer_names():
        info = lvs.layer_info(lvs.layer_index(name))
        if (info.layer, info.datatype) == (layer, datatype):
            return lvs.layer_by_name(name)
    raise LvsError(f"layer {layer}/{datatype} is not in the LVS database")


def drawn_region(layout, layer, datatype):
    top = layout.cell(TOP)
    if top is None:
        raise LvsError(f"no cell {TOP} in the layout")
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


def device_parts(lvs, device, dbu):
    abstracts = lvs.internal_layout()
    parts = [(device.trans, device.device_abstract)]
    parts += [(device.trans * ref.trans, ref.device_abstract) for ref in device.each_combined_abstract()]
    return [(transform * abstracts.cell(abstract.cell_index()).dbbox()).to_itype(dbu)
            for transform, abstract in parts]


# The wells are taken from the GDS, because the LVS database keeps only the
# shapes that belong to nets and NBuLay belongs to none. The deck also takes
# the ring's N+ under Recog.diode out of its taps, so the ring net is probed
# on the ring's contacts.
def isolbox_check(lvs, gds, devices):
    layout = db.Layout()
    layout.read(str(gds))
    dbu = layout.dbu
    nwell = drawn_region(layout, 31, 0)
    nbulay = drawn_region(layout, 32, 0)
    wells = (nbulay & (nwell.holes() - nwell)).merged()
    well_list = list(wells.each())
    contacts = db.Region(layout.cell(TOP).begin_shapes_rec(layout.layer(6, 0)))
    cut_layer = layer_region(lvs, 6, 0)

    # layout devices by schematic name
    names = {}
    for circuit in lvs.xref().each_circuit_pair():
        for pair in lvs.xref().each_device_pair(circuit):
            if pair.first() is not None:
                names[pair.first().id()] = (pair.second().name.lower() if pair.second() is not None
                                            else "layout " + pair.first().expanded_name())
    top = lvs.netlist().circuit_by_name(TOP)
    if top is None:
        raise LvsError(f"no layout circuit {TOP} in the LVS database")
    layout_devices = [(names.get(device.id(), "layout " + device.expanded_name()), device_parts(lvs, device, dbu))
                      for device in top.each_device()]

    rows, failures = [], []
    boxes = [device for device in devices if device["model"] == "isolbox"]
    used = set()
    for box in boxes:
        well_net, ring_net, _ = (node.lower() for node in box["nodes"])
        wanted = {device["name"] for device in devices
                  if ELEMENT.get(device["model"], ("",))[0] == "M" and device["nodes"][3].lower() == well_net}
        found = [index for index, polygon in enumerate(well_list)
                 if any(name in wanted and db.Region(part).overlapping(db.Region(polygon)).count()
                        for name, parts in layout_devices for part in parts)]
        if len(found) != 1:
            failures.append(f"{box['name']}: {len(found)} drawn isolated wells hold {' '.join(sorted(wanted))}")
            continue
        if found[0] in used:
            failures.append(f"{box['name']}: its well is already taken by another isolbox")
        used.add(found[0])
        well = db.Region(well_list[found[0]])
        held, partial = set(), set()
        for name, parts in layout_devices:
            inside = [part for part in parts if db.Region(part).overlapping(well).count()]
            if inside:
                held.add(name)
                if len(inside) != len(parts) or db.Region(parts).not_inside(well).count():
                    partial.add(name)
        if held != wanted:
            failures.append(f"{box['name']}: well holds {' '.join(sorted(held)) or 'nothing'}, "
                            f"expected {' '.join(sorted(wanted))}")
        if partial:
            failures.append(f"{box['name']}: {' '.join(sorted(partial))} only partly inside the well")
        rings = [polygon for polygon in nwell.interacting(well).each() if polygon.holes()]
        if len(rings) != 1:
            failures.append(f"{box['name']}: {len(rings)} NWell rings around the well")
            continue
        ring_contacts = contacts.inside(db.Region(rings[0]))
        probed = sorted({object_name(lvs.probe_net(cut_layer, db.DPoint(cut.bbox().center()) * dbu)).lower()
                         for cut in ring_contacts.each()})
        if probed != [ring_net]:
            failures.append(f"{box['name']}: NWell ring contacts on {' '.join(probed) or 'nothing'}, "
                            f"netlist has {ring_net}")
        probed = " ".join(probed)
        outer = rings[0].bbox()
        drawn = (outer.width() * dbu, outer.height() * dbu)
        listed = (number_um(box, "l"), number_um(box, "w"))
        rows.append((box["name"], well_net, probed, " ".join(sorted(held)), drawn, listed))
    if len(boxes) != len(well_list):
        failures.append(f"{len(well_list)} drawn isolated wells, {len(boxes)} isolboxes in the schematic")
    return rows, failures


def print_isolboxes(rows):
    print(f"  {'isolbox':<8} {'well':<8} {'ring':<6} {'holds':<10} {'drawn l x w um':<16} "
          f"{'netlist l x w um':<17} area drawn/netlist um2")
    for name, well, ring, held, drawn, listed in rows:
        area, listed_area = drawn[0] * drawn[1], listed[0] * listed[1]
        print(f"  {name:<8} {well:<8} {ring:<6} {held:<10} {drawn[0]:6.2f} x {drawn[1]:<7.2f} "
              f"{listed[0]:6.2f} x {listed[1]:<8.2f} {area:.1f}/{listed_area:.1f} ({area / listed_area:.2f})")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Kit KLayout LVS and isolbox check of lna_core")
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--run-dir", type=pathlib.Path, default=RUN_DIR)
    args = parser.parse_args()
    start = time.monotonic()

    try:
        for path in (args.gds, args.schematic):
            if not path.is_file():
                raise LvsError(f"{path} is missing")
        run_dir = args.run_dir
        run_dir.mkdir(parents=True, exist_ok=True)

        # schematic copy
        text, kept, dropped = schematic_copy(args.schematic.read_text())
        copy = run_dir / f"{TOP}.cdl"
        copy.write_text(text)
        print(f"lvs.py: {copy.relative_to(ROOT) if copy.is_relative_to(ROOT) else copy}, "
              f"{len(kept)} devices")
        for model in sorted({device["model"] for device in dropped}):
            names = " ".join(device["name"] for device in dropped if device["model"] == model)
            print(f"lvs.py: dropped {model} ({names}), {DROPPED[model]}")

        # Extraction. The run compares as well, because only a compare run
        # writes the flat, aligned netlist and a database with geometry.
        for stale in (run_dir / "extract", run_dir / "compare"):
            shutil.rmtree(stale, ignore_errors=True)
        code, outcome, databases, log = run_kit(run_dir / "extract",
                                                [f"--layout={args.gds}", f"--netlist={copy}"])
        if code != 0 or len(databases) != 1:
            raise LvsError(f"extraction run failed (exit {code}, {len(databases)} databases), see {log}")
        extracted = run_dir / "extract" / f"{args.gds.stem}_extracted.cir"
        if not extracted.is_file():
            raise LvsError(f"no extracted netlist at {extracted}")
        layout_side = read_lvsdb(databases[0])

        # shorted devices out of the layout side
        filtered, shorted = drop_shorted(extracted.read_text())
        layout_netlist = run_dir / f"{TOP}_layout.cir"
        layout_netlist.write_text(filtered)
        for device in shorted:
            print(f"lvs.py: dropped layout {device['name']} {device['model']} W={device['w']}, "
                  f"every pin on {device['net']}")

        # comparison
        code, outcome, databases, log = run_kit(run_dir / "compare",
                                                [f"--layout_netlist={layout_netlist}", f"--netlist={copy}"])
        if code != 0 or len(databases) != 1 or not outcome:
            raise LvsError(f"comparison run failed (exit {code}, {len(databases)} databases), see {log}")
        # keep the database alive while its cross-reference is read
        compared = read_lvsdb(databases[0])
        found = mismatches(compared.xref())
        print(f"lvs.py: kit {outcome}")
        lvs_good = not found and outcome.startswith("Comparison mode: PASS")
        if found:
            print("lvs.py: mismatches")
            print_mismatches(found)
        elif not lvs_good:
            print("lvs.py: the kit summary does not report a match")

        # isolbox geometry
        rows, failures = isolbox_check(layout_side, args.gds, parse_schematic(args.schematic.read_text())[1])
        print("lvs.py: isolated wells")
        print_isolboxes(rows)
        for failure in failures:
            print(f"lvs.py: {failure}")
    except (LvsError, RuntimeError, OSError) as error:
        print(f"lvs.py: FAIL {error}")
        return 1

    elapsed = time.monotonic() - start
    verdict = "PASS" if lvs_good and not failures else "FAIL"
    print(f"lvs.py: {verdict} in {elapsed:.1f} s")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
