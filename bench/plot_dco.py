#!/usr/bin/env python3
"""Plot DCO frequency against fine code for every band from a dco_table.csv."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    bands = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            bands.setdefault(band, []).append((int(row["fine"]), float(row["frequency_ghz"])))
    if not bands:
        raise ValueError(f"{path}: no rows")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="dco_table.csv written by bench/dco.py")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--output", default="doc/dco_tuning.png")
    parser.add_argument("--view", default="schematic", help="what was simulated, for the title")
    args = parser.parse_args()

    bands = read_table(args.table)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    colours = plt.cm.viridis([i / max(len(bands) - 1, 1) for i in range(len(bands))])
    for colour, (band, points) in zip(colours, bands.items()):
        fine = [p[0] for p in points]
        freq = [p[1] for p in points]
        axes.plot(fine, freq, "-o", color=colour, markersize=3, linewidth=1)
        axes.annotate(str(band), (fine[-1], freq[-1]), textcoords="offset points",
                      xytext=(4, -3), fontsize=7)
    for target in (0.8, 1.0, 1.2):
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-10, 285)
    axes.set_title(f"DCO tuning by band, {args.corner}, {args.view}")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
