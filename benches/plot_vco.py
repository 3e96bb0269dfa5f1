#!/usr/bin/env python3
"""Tuning curves from the vco bench's tuning.csv at each corner, one panel a corner:
python3 benches/plot_vco.py OUT.png CORNER=RUN/tuning.csv [CORNER=RUN/tuning.csv ...]"""
import csv
import sys


def bands_of(table):
    bands = {}
    with open(table) as rows:
        for row in csv.DictReader(rows):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_hz"]) / 1e9))
    return bands


def plot(png, tables):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plot_vco: matplotlib is not installed, no plot written", file=sys.stderr)
        return False
    figure, panels = pyplot.subplots(1, len(tables), figsize=(4 * len(tables), 4), dpi=100, sharey=True)
    panels = panels if len(tables) > 1 else [panels]
    for axes, (corner, table) in zip(panels, tables):
        for band, points in sorted(bands_of(table).items()):
            vctrl, f = zip(*sorted(points))
            axes.plot(vctrl, f, marker=".", color=f"C{band}", label=f"band {band}")
        for rate in (7.50, 7.75):
            axes.axhline(rate, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("VCTRL (V)")
        axes.set_title(f"{corner}")
        axes.legend(fontsize=7)
    panels[0].set_ylabel("frequency (GHz)")
    figure.suptitle("vco tuning, bands in use and the bank's ends, oscillator bench, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    return True


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in a for a in sys.argv[2:]):
        sys.exit(__doc__)
    plot(sys.argv[1], [tuple(a.split("=", 1)) for a in sys.argv[2:]])
