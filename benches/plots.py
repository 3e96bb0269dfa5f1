#!/usr/bin/env python3
"""Plots of the main job: the lock transient of bench lock at typical, into doc/plots/."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "pipwake.sim.lock" / "spec" / "lock" / "typical"


def lock_plot(run=RUN, out=ROOT / "doc" / "plots" / "lock.png"):
    path = run / "lock_cycles.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}: run 'make' (bench lock at typical) first")
    rows = {}
    with open(path) as source:
        for row in csv.DictReader(source):
            rows.setdefault(row["run"], []).append(row)
    figure, (phase_axis, charge_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name, points in rows.items():
        start = float(points[0]["time_ns"])
        time = [float(p["time_ns"]) - start for p in points]
        phase_axis.plot(time, [float(p["phase_ps"]) for p in points], "o-", label=f"start {name}")
        charge_axis.plot(time, [float(p["charge_fc"]) for p in points], "o-", label=f"start {name}")
    phase_axis.axhline(0, color="grey", lw=0.5)
    charge_axis.axhline(0, color="grey", lw=0.5)
    phase_axis.set_ylabel("REF edge from\nequilibrium (ps)")
    charge_axis.set_ylabel("pump charge\nsince start (fC)")
    charge_axis.set_xlabel("time from the first judged REF edge (ns)")
    phase_axis.legend(fontsize=8)
    phase_axis.set_title("bench lock, typical, whole transistor loop (schematic)\n"
                         "made by benches/plots.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["lock"]):
        raise SystemExit("usage: plots.py [lock]")
    lock_plot()
