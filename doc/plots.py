import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"


def run_folder(bench, point):
    """A bench's run folder, from `signoff sim` or from a whole `signoff run`."""
    for top in ("prism_lanes.sim." + bench, "prism_lanes"):
        found = sorted((BUILD / top / "spec" / bench).glob(point))
        if found:
            return found[0]
    sys.exit(f"no run of bench {bench} at {point} under {BUILD}: run it first")


def rows(path):
    if not path.is_file():
        sys.exit(f"{path} is missing: run the bench at tt first")
    with open(path) as table:
        return list(csv.DictReader(table))


def tuning():
    table = rows(run_folder("tuning", "tt") / "tuning.csv")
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
        table = rows(run_folder("loop", f"tt*{reference[:3]}*") / "errors.csv")
        axes.plot([int(row["cycle"]) for row in table], [float(row["error_ui"]) for row in table], "o-", markersize=3,
                  label=f"{reference[:3]} MHz reference")
    axes.axhspan(-0.2, 0.2, color="0.9", label="lock limit 0.2 UI")
    axes.axvline(32, color="0.5", linewidth=0.8)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (output UI)")
    axes.set_title("Closed loop on transistors, tt, schematic")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock()
