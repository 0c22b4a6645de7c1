# =============================================================================
# plots.py  Datasheet curves from the signoff sim run folders
# =============================================================================
"""Plot the curves that the flatness, s11, noise, gain and model benches leave
in their run folders at each corner, and the power sweep, into doc/."""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
import numpy as np                    # noqa: E402
from matplotlib.lines import Line2D   # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tickpulse.trim import TARGET_DB   # noqa: E402

RUNS = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_hot", "ss_hot_rc", "ss_cold", "ff_cold")
COLOURS = dict(zip(CORNERS, ("k", "tab:red", "tab:orange", "tab:blue", "tab:green")))

SIZE_IN = (5, 3.2)
DPI = 100
LARGEST_BYTES = 150_000
BAND_GHZ = (3.1, 4.9)
S11_LIMIT_DB = -6.0
NF_LIMIT_DB = 4.5
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(RuntimeError):
    """A run folder, file or column that a plot needs is missing."""


# =============================================================================
# Run files
# =============================================================================

def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_folder(bench, corner):
    folder = RUNS / f"tickpulse.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"run folder {shown(folder)} is missing; run make plots")
    return folder


def table(path, columns):
    """Columns of a CSV file by name, every one finite and non-empty."""
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing; run make plots")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if not rows or any(column not in rows[0] for column in columns):
        raise PlotError(f"{shown(path)} lacks a column of {','.join(columns)}")
    header, body = rows[0], rows[1:]
    try:
        data = {column: np.array([float(row[header.index(column)]) for row in body])
                for column in columns}
    except (ValueError, IndexError):
        raise PlotError(f"{shown(path)} holds a line that is not numbers") from None
    if not body or not all(np.all(np.isfinite(values)) for values in data.values()):
        raise PlotError(f"{shown(path)} is empty or holds a value that is not finite")
    return data


def curves(bench, name, columns):
    return {corner: table(run_folder(bench, corner) / name, columns) for corner in CORNERS}


def printed(bench, corner, name):
    log = run_folder(bench, corner) / "command.log"
    if not log.is_file():
        raise PlotError(f"{shown(log)} is missing; run make plots")
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            return float(match.group(2))
    raise PlotError(f"{shown(log)} does not print {name}")


def power_sweep(path):
    """Transistor points of the power sweep by range, input power sorted."""
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing; run make power-sweep")
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["range", "input_dbm", "gain_db"]:
        raise PlotError(f"{shown(path)}: header is not range,input_dbm,gain_db")
    points = {"high": [], "low": []}
    for number, row in enumerate(reader, 2):
        try:
            points[row["range"]].append((float(row["input_dbm"]), float(row["gain_db"])))
        except (KeyError, ValueError, TypeError):
            raise PlotError(f"{shown(path)}: data line {number} is not 'high|low,number,number'") from None
    for name, found in points.items():
        if not found:
            raise PlotError(f"{shown(path)} holds no {name} range point")
    return {name: np.array(sorted(found)).T for name, found in points.items()}


# =============================================================================
# Figures
# =============================================================================

def frequency_axes(ylabel):
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, color="0.8", linewidth=0.5)
    return figure, axis


def corner_handles(corners=CORNERS, labels=None):
    labels = labels or {}
    return [Line2D([], [], color=COLOURS[corner], label=labels.get(corner, corner))
            for corner in corners]


def range_handles():
    return [Line2D([], [], color="0.4", label="high range"),
            Line2D([], [], color="0.4", linestyle="--", label="low range")]


def above(axis, handles, columns=4):
    axis.legend(handles=handles, fontsize=7, ncol=columns, loc="lower center",
                bbox_to_anchor=(0.5, 1.0), frameon=False, handlelength=2.2, columnspacing=1.2)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_ranges(curves, high, low, label, name, extra=()):
    """Both ranges at each corner, high solid and low dashed."""
    figure, axis = frequency_axes(label)
    for corner, data in curves.items():
        frequency = data["frequency_hz"] / 1e9
        axis.plot(frequency, data[high], color=COLOURS[corner], linewidth=1.2)
        axis.plot(frequency, data[low], "--", color=COLOURS[corner], linewidth=1.2)
    handles = corner_handles() + range_handles()
    for level, text in extra:
        axis.axhline(level, color="k", linewidth=0.8)
        handles.append(Line2D([], [], color="k", linewidth=0.8, label=text))
    above(axis, handles)
    return save(figure, name)


def plot_nf(noise, model):
    figure, axis = frequency_axes("Noise figure, high range (dB)")
    for corner, data in noise.items():
        axis.plot(data["frequency_hz"] / 1e9, data["nf_db"], color=COLOURS[corner], linewidth=1.2)
    axis.plot(model["frequency_hz"] / 1e9, model["nf_db"], "o", color=COLOURS["tt"],
              markerfacecolor="none", markersize=5)
    axis.axhline(NF_LIMIT_DB, color="k", linewidth=0.8)
    extra = [Line2D([], [], color=COLOURS["tt"], marker="o", markerfacecolor="none", markersize=5,
                    linestyle="none", label="model, tt"),
             Line2D([], [], color="k", linewidth=0.8, label=f"limit {NF_LIMIT_DB:g} dB")]
    above(axis, corner_handles() + extra)
    return save(figure, "nf.png")


def plot_trim(search):
    # The search always runs at 27 C and 1.2 V, so corners that share a
    # process and passives give one curve. It is drawn once, under both names.
    groups = []
    for corner, data in search.items():
        for group in groups:
            if np.array_equal(search[group[0]]["gain_db"], data["gain_db"]):
                group.append(corner)
                break
        else:
            groups.append([corner])

    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for group in groups:
        data = search[group[0]]
        axis.plot(data["code"], data["gain_db"], "o-", color=COLOURS[group[0]], markersize=3,
                  linewidth=1.2)
    axis.axhline(TARGET_DB, color="k", linewidth=0.8)
    labels = {group[0]: " = ".join(group) for group in groups}
    target = Line2D([], [], color="k", linewidth=0.8, label=f"target {TARGET_DB:g} dB")
    axis.legend(handles=corner_handles([group[0] for group in groups], labels) + [target],
                fontsize=7, loc="lower right")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Gain at 4 GHz, high range (dB)")
    axis.set_title("Search at 27 C and 1.2 V, each corner's process and passives", fontsize=8)
    axis.set_xticks(range(0, 16))
    axis.grid(True, color="0.8", linewidth=0.5)
    return save(figure, "trim.png")


def plot_compression(model, p1db, points):
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    handles = []
    for name, colour in (("high", "tab:blue"), ("low", "tab:red")):
        curve = model[name]
        axis.plot(curve["input_dbm"], curve["gain_db"], color=colour, linewidth=1.2)
        axis.plot(*points[name], "s", color=colour, markerfacecolor="none", markersize=4)
        at_p1db = np.interp(p1db[name], curve["input_dbm"], curve["gain_db"])
        axis.plot(p1db[name], at_p1db, "v", color=colour, markersize=7)
        axis.annotate(f"model P1dB {p1db[name]:.1f} dBm", (p1db[name], at_p1db), xytext=(-6, -14),
                      textcoords="offset points", ha="right", fontsize=7, color=colour)
        handles += [Line2D([], [], color=colour, label=f"{name} range, model"),
                    Line2D([], [], color=colour, marker="s", markerfacecolor="none", markersize=4,
                           linestyle="none", label=f"{name} range, transistors")]
    above(axis, handles, columns=2)
    axis.text(0.03, 0.05, "tt, 27 C, 1.2 V, trimmed code", transform=axis.transAxes, fontsize=7)
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Gain at 4 GHz (dB)")
    axis.grid(True, color="0.8", linewidth=0.5)
    return save(figure, "compression.png")


# =============================================================================
# Main
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the signoff sim runs")
    parser.add_argument("--power-sweep", type=pathlib.Path, default=DOC / "power_sweep.csv",
                        help="transistor points of the compression plot")
    arguments = parser.parse_args()

    # Read every input before the first plot, to avoid a set of PNGs from
    # two different runs when one input is missing.
    layout = DOC / "lna_core_layout.png"
    try:
        gain = curves("flatness", "gain_curve.csv", ("frequency_hz", "gain_db", "low_db"))
        s11 = curves("s11", "s11_curve.csv", ("frequency_hz", "high_db", "low_db"))
        noise = curves("noise", "nf_curve.csv", ("frequency_hz", "nf_db"))
        search = curves("gain", "search_curve.csv", ("code", "gain_db"))
        model = run_folder("model", "tt")
        model_nf = table(model / "model_nf_curve.csv", ("frequency_hz", "nf_db"))
        compression = {name: table(model / f"model_compression_{name}.csv", ("input_dbm", "gain_db"))
                       for name in ("high", "low")}
        p1db = {name: printed("model", "tt", f"p1db_{name}_dbm") for name in compression}
        points = power_sweep(arguments.power_sweep)
        if not layout.is_file():
            raise PlotError(f"{shown(layout)} is missing; run make picture")
    except PlotError as error:
        sys.exit(f"plots: {error}")

    written = [plot_ranges(gain, "gain_db", "low_db", "Voltage gain after trim (dB)", "gain.png"),
               plot_ranges(s11, "high_db", "low_db", "Differential S11 (dB)", "s11.png",
                           [(S11_LIMIT_DB, f"limit {S11_LIMIT_DB:g} dB")]),
               plot_nf(noise, model_nf), plot_trim(search),
               plot_compression(compression, p1db, points)]
    for path in written + [layout]:
        size = path.stat().st_size
        if size > LARGEST_BYTES:
            sys.exit(f"plots: {shown(path)} is {size} bytes, over {LARGEST_BYTES}")
        print(f"{shown(path)}  {size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
