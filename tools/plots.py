# =============================================================================
# plots.py  Datasheet curves from the signoff sim run folders
# =============================================================================
"""Plot gain and S11 over frequency at each corner from the curves that the
flatness and s11 benches leave in their run folders, into doc/."""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
import numpy as np                    # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
CORNERS = ("tt", "ss_hot", "ss_hot_rc", "ss_cold", "ff_cold")


def curves(bench, name):
    found = {}
    for corner in CORNERS:
        path = RUNS / f"tickpulse.sim.{bench}" / "spec" / bench / corner / name
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run make plots")
        found[corner] = np.genfromtxt(path, delimiter=",", names=True)
    return found


def band(axis):
    axis.axvspan(3.1, 4.9, color="0.92", zorder=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.legend(fontsize=8)


def main():
    gain = curves("flatness", "gain_curve.csv")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, data in gain.items():
        axis.plot(data["frequency_hz"] / 1e9, data["gain_db"], label=corner)
    axis.set_ylabel("Gain after trim (dB)")
    band(axis)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gain.png")

    s11 = curves("s11", "s11_curve.csv")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, data in s11.items():
        line, = axis.plot(data["frequency_hz"] / 1e9, data["high_db"], label=f"{corner} high")
        axis.plot(data["frequency_hz"] / 1e9, data["low_db"], "--", color=line.get_color(),
                  label=f"{corner} low")
    axis.axhline(-6, color="k", linewidth=0.8)
    axis.set_ylabel("Differential S11 (dB)")
    band(axis)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "s11.png")
    print("wrote doc/gain.png and doc/s11.png")


if __name__ == "__main__":
    main()
