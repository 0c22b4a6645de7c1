# =============================================================================
# datasheet_table.py  Electrical table of the sign-off run
# =============================================================================
"""Write doc/datasheet_table.rst from the values and verdicts of the last
full run of signoff/tickpulse.toml, and its comparison with the source paper
to doc/datasheet_paper.rst."""

import argparse
import csv
import pathlib
import re
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "tickpulse"
CONFIGS = (ROOT / "signoff" / "tickpulse.limits.toml", ROOT / "signoff" / "tickpulse.toml")
PENDING = ROOT / "signoff" / "pending"
OUTPUT = ROOT / "doc" / "datasheet_table.rst"
PENDING_OUTPUT = ROOT / "doc" / "datasheet_pending.rst"
PAPER_OUTPUT = ROOT / "doc" / "datasheet_paper.rst"

# signoff labels a row "layout" when every cell is simulated from its
# extraction, and "schematic" when any cell is simulated from its schematic.
# Where some cells are drawn, the second names the drawn ones. A layout rule
# read off the drawn GDS by the project's own command is labelled
# "configured".
SOURCES = {"schematic": "schematic", "layout": "extraction", "configured": "drawn GDS"}
VERDICT = re.compile(r"^(met|missed|measured|not measured)(?: on the (\w+))?( \(stretch\))?$")
CELL_SPLIT = re.compile(r"(?<!\\)\|")


class TableError(RuntimeError):
    """The run or the configuration cannot be read into a whole table."""


# =============================================================================
# Inputs
# =============================================================================

def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def configuration():
    corners, rows, sources = [], [], dict(SOURCES)
    for path in CONFIGS:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
        corners += [corner["name"] for corner in data.get("corner", [])]
        drawn = [cell["name"] for cell in data.get("cell", []) if cell.get("extracted") or cell.get("layout")]
        if drawn:
            sources["schematic"] = "extraction of " + ", ".join(drawn) + ", schematic of the rest"
        for row in data.get("spec", []):
            if "name" not in row or "about" not in row:
                raise TableError(f"{shown(path)}: a [[spec]] lacks its name or about text")
            rows.append(row)
    if not corners or not rows:
        raise TableError("no corners or rows in " + ", ".join(str(shown(path)) for path in CONFIGS))
    return corners, rows, sources


def pending_rows():
    rows = {}
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or line[0].isspace():
            raise TableError(f"{shown(PENDING)}:{number}: not a 'key reason' line: {line!r}")
        rows[parts[0]] = parts[1].strip()
    return rows


def pending_keys():
    return set(pending_rows())


def split_where(where, corners):
    """Corner and the rest of a values.csv place: 'tt', 'tt sample 3', 'tt ramp_us=1'."""
    corner, _, rest = where.partition(" ")
    if corner not in corners:
        return None
    if not rest:
        return corner, None
    if re.fullmatch(r"sample \d+", rest) or re.fullmatch(r"\w+=\S+( \w+=\S+)*", rest):
        return corner, rest
    return None


def read_values(path, corners):
    if not path.is_file():
        raise TableError(f"{shown(path)} is missing; run signoff run signoff/tickpulse.toml first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{shown(path)}: header is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            place = split_where(fields[1], corners) if len(fields) == 5 else None
            try:
                value = float(fields[2]) if place else None
            except ValueError:
                value = None
            if value is None or fields[4] not in SOURCES:
                raise TableError(f"{shown(path)}:{number}: unparsed line {','.join(fields)!r}")
            corner, rest = place
            values.setdefault(fields[0], []).append(
                {"corner": corner, "rest": rest, "value": value, "netlist": fields[4]})
    return values


def read_verdicts(path):
    """Verdict of each row from signoff's own table, by its about text."""
    if not path.is_file():
        raise TableError(f"{shown(path)} is missing; run signoff run signoff/tickpulse.toml first")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not (lines[0].startswith("| Row | Limit |") and lines[1].startswith("|---")):
        raise TableError(f"{shown(path)}: header is not signoff's table header")
    verdicts = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip().replace("\\|", "|") for cell in CELL_SPLIT.split(line)]
        match = VERDICT.match(cells[8]) if len(cells) == 10 and not cells[0] and not cells[9] else None
        if not match:
            raise TableError(f"{shown(path)}:{number}: unparsed line {line!r}")
        verdicts[cells[1]] = match.group(1)
    return verdicts


# =============================================================================
# Judgement
# =============================================================================

def margin(row, value):
    edges = []
    if "min" in row:
        edges.append(value - row["min"])
    if "max" in row:
        edges.append(row["max"] - value)
    return min(edges)


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry["value"]))


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def escape(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def run_table(run_name, values_path, header, body, widths=None, text=str):
    """Lines of a generated list-table of the sign-off run, each cell
    passed through text."""
    lines = ["..",
             f"   Generated by tools/datasheet_table.py from the sign-off run of {run_name}",
             f"   ({shown(values_path.parent)}), do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {text(cells[0])}".rstrip())
        lines += [f"     - {text(cell)}".rstrip() for cell in cells[1:]]
    return lines


def table_row(row, corners, entries, verdict, pending, sources):
    name = row["name"]
    judged = row.get("corners", corners)
    limited = "min" in row or "max" in row

    # corner cells
    cells = []
    for corner in corners:
        found = [entry for entry in entries if entry["corner"] == corner]
        if corner not in judged or not found:
            if found:
                raise TableError(f"row {name} has values at {corner}, which it does not judge")
            cells.append("")
            continue
        if not limited:
            cells.append(" / ".join(number(entry["value"]) for entry in found))
            continue
        text = number(worst(row, found)["value"])
        samples = sum(1 for entry in found if entry["rest"] and entry["rest"].startswith("sample"))
        if samples:
            text += f", worst of {samples} samples"
        cells.append(text)

    # worst, source and status
    if not entries:
        worst_text = ""
    elif limited:
        worst_text = number(worst(row, entries)["value"])
    else:
        least = min(entry["value"] for entry in entries)
        greatest = max(entry["value"] for entry in entries)
        worst_text = number(least) if least == greatest else f"{number(least)} to {number(greatest)}"

    if row["about"].endswith("(model)"):
        source = "model"
    else:
        source = ", ".join(sorted({sources[entry["netlist"]] for entry in entries}))

    if not entries:
        if verdict != "not measured":
            raise TableError(f"row {name} has no value but signoff's verdict is '{verdict}'")
        status = "pending"
    else:
        if limited:
            judged_met = all(margin(row, entry["value"]) >= 0 for entry in entries)
            if verdict not in ("met", "missed") or judged_met != (verdict == "met"):
                raise TableError(f"row {name}: signoff's verdict '{verdict}' "
                                 "disagrees with its values")
        elif verdict != "measured":
            raise TableError(f"row {name} has no limit but signoff's verdict is '{verdict}'")
        status = verdict if limited else "printed"
        if row.get("stretch") and limited:
            status = "stretch " + status
        if pending:
            status += ", pending"

    about = row["about"]
    if "at" in row:
        steps = []
        for key, value in row["at"].items():
            value = value if isinstance(value, list) else [value]
            steps.append(f"{key} = " + ", ".join(str(each) for each in value))
        about += ", worst of " + " and ".join(steps)
    return [escape(about), limit_text(row), row.get("unit", "")] + cells + [worst_text, source, status]


# =============================================================================
# Table
# =============================================================================

def build(run_name, values_path, table_path):
    corners, rows, sources = configuration()
    pending = pending_keys()
    values = read_values(values_path, corners)
    verdicts = read_verdicts(table_path)

    known = {row["name"] for row in rows}
    stray = sorted(set(values) - known)
    if stray:
        raise TableError(f"{shown(values_path)} holds rows that the configuration lacks: "
                         + ", ".join(stray))

    unmeasured = [row["name"] for row in rows
                  if row["name"] not in values and f"tickpulse:spec:{row['name']}" not in pending]
    if unmeasured:
        raise TableError(f"{', '.join(unmeasured)}: no value in {shown(values_path)} "
                         f"and not in {shown(PENDING)}")

    header = ["Row", "Limit", "Unit"] + corners + ["Worst", "Source", "Status"]
    body = []
    for row in rows:
        name = row["name"]
        is_pending = f"tickpulse:spec:{name}" in pending
        entries = values.get(name, [])
        if row["about"] not in verdicts:
            raise TableError(f"row {name} ('{row['about']}') is not in {shown(table_path)}")
        body.append(table_row(row, corners, entries, verdicts[row["about"]], is_pending, sources))

    return "\n".join(run_table(run_name, values_path, header, body)) + "\n"


def pending_table():
    """The open items of the pending list, as it stands in the checkout."""
    lines = ["..",
             f"   Generated by tools/datasheet_table.py from {shown(PENDING)}, do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 24 76",
             "",
             "   * - Item",
             "     - Figure and reason"]
    for key, reason in pending_rows().items():
        lines += [f"   * - {escape(key)}", f"     - {escape(reason)}"]
    return "\n".join(lines) + "\n"


# =============================================================================
# Comparison with the source paper
# =============================================================================

# Measured figures of Feng Lisong et al., "A 0.18 um CMOS 3-5 GHz broadband
# flat gain low noise amplifier", Journal of Semiconductors 31(2), 2010,
# section 4 and Table 1. The paper defines no figure of merit.
PAPER = {
    "gain":     (13.2,  "maximum S21, after about 6 dB of loss in its output buffer"),
    "flatness": (0.45,  "3.0 to 5.0 GHz"),
    "nf":       (3.2,   "least over 3 to 5 GHz after de-embedding, 5.5 dB at most"),
    "s11":      (-13.0, "upper bound over 2.9 to 5.4 GHz"),
    "p1db":     (-11.7, "at 5 GHz, -15.9 dBm at its lowest over 3 to 5 GHz"),
    "power":    (17.2,  "9.6 mA of the core circuit from 1.8 V"),
}
# flatness bands, 3.0 to 5.0 and 3.1 to 4.9 GHz
PAPER_BAND_GHZ  = 2.0
DESIGN_BAND_GHZ = 1.8

# key, label, row, signoff figure, unit, worse when higher
COMPARED = (
    ("gain",     "Gain",       "gain_trimmed",   "gain.gain_db",        "dB",     False),
    ("flatness", "Flatness",   "flatness",       "flatness.ripple_db",  "+/- dB", True),
    ("nf",       "NF",         "nf",             "noise.nf_db",         "dB",     True),
    ("s11",      "S11",        "s11_high",       "s11.high_db",         "dB",     True),
    ("p1db",     "Input P1dB", "p1db_high",      "model.p1db_high_dbm", "dBm",    False),
    ("power",    "Power",      "supply_current", "current.idd_ma",      "mW",     True),
)


def figure_of_merit(gain_db, band_ghz, nf_db, power_mw):
    """G x BW / ((F - 1) x P), G as a linear amplitude ratio."""
    return 10 ** (gain_db / 20) * band_ghz / ((10 ** (nf_db / 10) - 1) * power_mw)


def supplies_and_rows(configs):
    supplies, rows = {}, {}
    for path in configs:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
        for corner in data.get("corner", []):
            if "vdd" not in corner:
                raise TableError(f"{shown(path)}: corner {corner.get('name')} has no vdd")
            supplies[corner["name"]] = corner["vdd"]
        rows.update((row["name"], row) for row in data.get("spec", []) if "name" in row)
    return supplies, rows


def corner_values(row, entries, supplies, worse_higher, power):
    """One value a corner, at every corner that the row judges."""
    pick = max if worse_higher else min
    values = {}
    for corner in row.get("corners", list(supplies)):
        if corner not in supplies:
            raise TableError(f"row {row['name']} judges {corner}, which is not a corner")
        found = [entry["value"] for entry in entries if entry["corner"] == corner and not entry["rest"]]
        if not found:
            raise TableError(f"row {row['name']} has no value at {corner}")
        values[corner] = pick(found) * (supplies[corner] if power else 1.0)
    return values


def paper_table(run_name, values_path, configs=CONFIGS):
    supplies, rows = supplies_and_rows(configs)
    values = read_values(values_path, list(supplies))

    # this design at tt and at the worst corner of each figure
    typical, worst = {}, {}
    for key, label, name, figure, unit, worse_higher in COMPARED:
        row = rows.get(name)
        if row is None or row.get("figure") != figure:
            raise TableError(f"no row {name} of figure {figure} in the configuration")
        if "tt" not in row.get("corners", list(supplies)):
            raise TableError(f"row {name} is not judged at tt")
        found = corner_values(row, values.get(name, []), supplies, worse_higher, key == "power")
        typical[key] = found["tt"]
        corner = (max if worse_higher else min)(found, key=found.get)
        worst[key] = (found[corner], corner)

    # figure of merit, the worst one from the worst corner of each figure
    typical_merit = figure_of_merit(typical["gain"], DESIGN_BAND_GHZ, typical["nf"], typical["power"])
    worst_merit = figure_of_merit(worst["gain"][0], DESIGN_BAND_GHZ, worst["nf"][0], worst["power"][0])
    paper_merit = figure_of_merit(PAPER["gain"][0], PAPER_BAND_GHZ, PAPER["nf"][0], PAPER["power"][0])
    merit_corners = (f"gain at {worst['gain'][1]}, NF at {worst['nf'][1]}, "
                     f"power at {worst['power'][1]}")

    header = ["Figure", "Unit", "This design, tt", "This design, worst", "Worst corner",
              "Paper, measured", "Paper's conditions"]
    body = []
    for key, label, name, figure, unit, worse_higher in COMPARED:
        paper_value, conditions = PAPER[key]
        body.append([label, unit, number(typical[key]), number(worst[key][0]), worst[key][1],
                     f"{paper_value:g}", conditions])
    body.append(["Figure of merit", "GHz/mW", f"{typical_merit:.3f}", f"{worst_merit:.3f}",
                 merit_corners, f"{paper_merit:.3f}", "with its least NF"])

    lines = run_table(run_name, values_path, header, body, "14 8 12 12 18 12 24", escape)
    note = ("The figure of merit is G x BW / ((F - 1) x P), with G the gain as a linear "
            "amplitude ratio, BW the band over which flatness is stated, in GHz "
            f"({DESIGN_BAND_GHZ:g} GHz here, {PAPER_BAND_GHZ:g} GHz in the paper), F the linear "
            "noise factor and P the DC power in mW. The paper defines none of its own. The "
            "worst figure of merit takes each term at its own worst corner. Power is the "
            "supply current times the corner's vdd, at the corners that the current row judges.")
    lines += [""] + textwrap.wrap(note, 76)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Electrical table of the sign-off run")
    parser.add_argument("--run", required=True, help="name of the run, such as git describe")
    parser.add_argument("--values", type=pathlib.Path, default=RUN / "spec" / "values.csv")
    parser.add_argument("--table", type=pathlib.Path,
                        help="signoff's table.md, beside values.csv by default")
    arguments = parser.parse_args()
    values_path = arguments.values.resolve()
    table_path = (arguments.table or values_path.parent / "table.md").resolve()
    try:
        text = build(arguments.run, values_path, table_path)
        pending = pending_table()
        paper = paper_table(arguments.run, values_path)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet_table: {error}")
    OUTPUT.write_text(text)
    PENDING_OUTPUT.write_text(pending)
    PAPER_OUTPUT.write_text(paper)
    print(f"wrote {shown(OUTPUT)}, {shown(PENDING_OUTPUT)} and {shown(PAPER_OUTPUT)}")


if __name__ == "__main__":
    main()
