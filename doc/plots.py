"""Generates doc/tuning_tt.png and doc/lock_tt.png from the tt runs of `make tuning` and `make loop`."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff"


def rows(path):
    if not path.is_file():
        sys.exit(f"{path} is missing: run the bench at tt first")
    with open(path) as table:
        return list(csv.DictReader(table))


def tuning():
    table = rows(SIM / "prism_lanes.sim.tuning" / "spec" / "tuning" / "tt" / "tuning.csv")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for code, style in ((0, "-"), (16, "--"), (32, ":")):
        points = sorted((int(row["band"]), float(row["frequency_hz"]) / 1e9) for row in table if int(row["code"]) == code)
        axes.plot([band for band, _ in points], [value for _, value in points], style, label=f"storage code {code}")
    axes.axhspan(3.0, 4.5, color="0.9", label="output range 3.0 to 4.5 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title("Ring tuning, tt, schematic")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for reference in ("250000000.0", "375000000.0"):
        folder = next((SIM / "prism_lanes.sim.loop" / "spec" / "loop").glob(f"tt*{reference[:3]}*"), None)
        if folder is None:
            sys.exit(f"no loop run at tt with a {reference[:3]} MHz reference: run `make loop` first")
        table = rows(folder / "errors.csv")
        axes.plot([int(row["cycle"]) for row in table], [float(row["error_ui"]) for row in table], "o-", markersize=3,
                  label=f"{reference[:3]} MHz reference")
    axes.axhspan(-0.2, 0.2, color="0.9", label="lock limit 0.2 UI")
    axes.axvline(32, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (output UI)")
    axes.set_title("Lock from a 0.5 UI error, tt, schematic")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock()
