#!/usr/bin/env python3
"""Tuning curves from the vco bench's tuning.csv: python3 benches/plot_vco.py RUN/tuning.csv CORNER [out.png]"""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def plot(table, corner, png):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plot_vco: matplotlib is not installed, no plot written", file=sys.stderr)
        return False
    bands = {}
    with open(table) as rows:
        for row in csv.DictReader(rows):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_hz"]) / 1e9))
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(bands.items()):
        vctrl, f = zip(*sorted(points))
        axes.plot(vctrl, f, marker=".", label=f"band {band}")
    for rate in (7.50, 7.75):
        axes.axhline(rate, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco tuning, oscillator bench, {corner}, schematic")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)
    return True


if __name__ == "__main__":
    table, corner = sys.argv[1], sys.argv[2]
    png = sys.argv[3] if len(sys.argv) > 3 else ROOT / "docs" / "plots" / "vco_tuning.png"
    plot(table, corner, png)
