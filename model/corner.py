#!/usr/bin/env python3
"""One script for every corner: measures the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
fits the loop model and runs it (stage model), or runs the settling run on the fitted oscillator
and divider (stage settle)."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider, lpf, sampler, settle as settling, vco  # noqa: E402
from model import fit as fitting, loop  # noqa: E402
from model.fit import RATES  # noqa: E402
from sim import spice  # noqa: E402
from sim.spice import BenchError, corner_vdd, cpu_seconds  # noqa: E402

MODEL_JOBS = 4                # ngspice runs side by side in the model's block measurements
FILTER_FIT_TOLERANCE = 0.05   # fitted R1, C1, C2 against the measured impedance


def measure_and_fit(header, netlist, folder, modulus):
    """The oscillator and divider at this corner, one run at a time, and their fit."""
    oscillator = vco.oscillator(header, netlist, folder / "vco", RATES[modulus], jobs=1)
    latency = divider.latency(header, netlist, folder / "divider", modulus)
    return fitting.fit(oscillator, latency, modulus, vcentre=corner_vdd() / 2)


def settle():
    """The settling run at 7.75 GHz on this corner's fit."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("settle")
    figures = settling.run(header, netlist, folder, measure_and_fit(header, netlist, folder, 31))
    figures["cpu_s"] = cpu_seconds()
    return figures


def model():
    """Bandwidth and peaking of the linear loop model at each output rate, every parameter
    measured at this corner: K_vco and the tank amplitude from the vco cell, K_ss from the sampler
    on that amplitude, R1, C1 and C2 from the filter with the varactors on VCTRL."""
    header, netlist = spice.corner_files()
    folder = spice.run_folder("model")
    targets = {modulus: RATES[modulus] for modulus in sorted(RATES)}
    found = vco.oscillators(header, netlist, folder / "vco", list(targets.values()), MODEL_JOBS)
    fits = {m: fitting.fit(found[f], None, m, corner_vdd() / 2) for m, f in targets.items()}

    def block_runs(modulus):
        f = fits[modulus]
        rate = f"{f.f_target / 1e9:.2f}".replace(".", "g")
        f_z, z = lpf.impedance(header, netlist, folder / f"filter_{rate}", f.vctrl_lock)
        sampler_figures = sampler.kss(header, netlist, folder / f"sampler_{rate}", f.f_target, f.amplitude,
                                      f.rtank)
        return rate, f_z, z, sampler_figures

    with ThreadPoolExecutor(max_workers=len(fits)) as pool:
        runs = dict(zip(fits, pool.map(block_runs, fits)))

    figures = []
    for modulus, f in fits.items():
        rate, f_z, z, sampler_figures = runs[modulus]
        lpf = loop.fit_filter(f_z, z)
        band = (f_z >= 1e4) & (f_z <= 1e8)
        misfit = float(np.max(np.abs(lpf.impedance(2j * np.pi * f_z[band]) / z[band] - 1)))
        if misfit > FILTER_FIT_TOLERANCE:
            raise BenchError(f"R1, C1, C2 miss the measured filter by {misfit:.1%} at {rate}")
        kss = sampler_figures["kss_ua_per_rad"] * 1e-6
        fitted = loop.Loop(kss=abs(kss), kvco=abs(f.kvco), filter=lpf)
        f_c, margin = loop.crossover(fitted)
        figures += [
            (f"band_{rate}", f.band),
            (f"vctrl_lock_{rate}_v", f.vctrl_lock),
            (f"kvco_{rate}_mhz_per_v", f.kvco / 1e6),
            (f"amplitude_{rate}_mv", f.amplitude * 1e3),
            (f"kss_{rate}_ua_per_rad", kss * 1e6),
            (f"tp_{rate}_ps", sampler_figures["tp_ps"]),
            (f"gm_{rate}_us", sampler_figures["gm_us"]),
            (f"r1_{rate}_kohm", lpf.r1 / 1e3),
            (f"c1_{rate}_pf", lpf.c1 * 1e12),
            (f"c2_{rate}_pf", lpf.c2 * 1e12),
            (f"filter_misfit_{rate}_pct", misfit * 100),
            (f"crossover_{rate}_mhz", f_c / 1e6),
            (f"phase_margin_{rate}_deg", margin),
            ("bw_mhz", loop.bandwidth(fitted) / 1e6),
            ("peaking_db", loop.peaking(fitted)),
        ]
    figures.append(("cpu_s", cpu_seconds()))
    return figures


STAGES = {"settle": settle, "model": model}


def main(argv):
    if len(argv) == 4 and argv[1] == "plot" and argv[2].endswith(".csv"):
        settling.plot(argv[2], argv[3])
        return 0
    if len(argv) != 2 or argv[1] not in STAGES:
        sys.stderr.write(f"usage: corner.py {{{'|'.join(STAGES)}}}, or corner.py plot TABLE.csv PLOT.png\n")
        return 2
    try:
        figures = STAGES[argv[1]]()
    except Exception as error:  # signoff reads stderr: one line, no '='
        sys.stderr.write(f"{argv[1]}: {type(error).__name__}: {error}\n".replace("=", " is "))
        return 1
    for name, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
