#!/usr/bin/env python3
"""Oscillator bench: transistor vco on the coil model, each band swept over the control window."""
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sim import measure, spice  # noqa: E402
from sim.spice import BenchError  # noqa: E402

COIL = ROOT / "netlists" / "coil.spice"
RATES = {"7g50": 7.50e9, "7g75": 7.75e9}
BANDS = range(8)
POINTS = 6                  # control voltages a band, evenly over the window (the model's fit takes a cubic)
WINDOW_EDGE = 0.25          # control window: 0.25 V to vdd - 0.25 V
STEP = 2.5e-12              # trap step: 50 a cycle at 8 GHz, 57 at 7 GHz
SETTLE = 1.5e-9             # amplitude and coupling nodes settle (about 11 cycles)
RECORD = 1.0e-9             # frequency from the crossings in this last part (about 7 cycles)
# a side, 40 fF in all, for each next stage while it is not in the netlist
LOAD_ESTIMATE = {"cml_buf": 15e-15, "presc45": 15e-15, "spd": 10e-15}
JOBS = 4                    # ngspice runs side by side, one thread each
FIRST_BANDS = [3, 4]        # the model's band search starts mid-bank, where the rates lie at typical

# Tank resistance a side at resonance, for the behavioural oscillator's source resistance: from the
# typical run, R_side = pi * A_diff / (4 * I_tail) with A_diff = 0.597 V and I_tail = 4.08 mA.
TANK_RESISTANCE = 115.0


def corner_vdd(header):
    text = Path(header).read_text(errors="replace")
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if found:
        return float(found.group(1))
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def window(header):
    vdd = corner_vdd(header)
    return WINDOW_EDGE, vdd - WINDOW_EDGE


def defined_cells(netlist, depth=3):
    """Subcircuit names in the netlist and the files that it includes."""
    text = Path(netlist).read_text(errors="replace")
    cells = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    if depth > 0:
        for name in re.findall(r"^\s*\.include\s+['\"]?([^'\"\s]+)", text, re.M | re.I):
            path = Path(netlist).parent / name
            if path.is_file():
                cells |= defined_cells(path, depth - 1)
    return cells


def load_lines(netlist):
    """The tank's next stages: each block that the netlist holds, else its share of the estimate.
    Each block draws from supplies of its own, so that i(vvcc) is the oscillator's."""
    cells = defined_cells(netlist)
    used, lines = [], ["* next stages on the tank"]
    if "cml_buf" in cells:
        used.append("cml_buf")
        lines += ["vibbuf vccbuf 0 {vcc}", "ibbuf vccbuf ibbuf 50u",
                  "xbuf tp tn bufp bufn en ibbuf vccbuf 0 cml_buf",
                  "* cml_gate's input, as cml_buf's budget states",
                  "cbufp bufp 0 150f", "cbufn bufn 0 150f"]
    if "presc45" in cells:
        used.append("presc45")
        lines += ["vibpre vccpre 0 {vcc}", "ibpre vccpre ibpre 50u",
                  "xpre tp tn mc rstn preout en ibpre vccpre vdd 0 presc45",
                  "xpreload 0 preout vdd 0 sg13g2_buf_1",
                  "xmc mc dmc vdd 0 sg13g2_buf_1", "vdmc dmc 0 0",
                  "xrstn rstn drstn vdd 0 sg13g2_buf_1", "vdrstn drstn 0 {vdd}"]
    if "spd" in cells:
        used.append("spd")
        lines += ["vibspd vddspd 0 {vdd}", "ibspd vddspd ibspd 50u",
                  "vccspd vccspd 0 {vcc}",
                  "xspd tp tn ref sp sn pul win wclr en ibspd vccspd vdd 0 spd",
                  "xwclr wclr dwclr vdd 0 sg13g2_buf_1", "vdwclr dwclr 0 0",
                  "* REF held low: the sampler stays in hold, so its load does not step in the record",
                  "xref ref dref vdd 0 sg13g2_buf_1", "vdref dref 0 0"]
    estimate = sum(share for block, share in LOAD_ESTIMATE.items() if block not in used)
    if estimate > 0:
        lines += ["* estimate for the next stages not yet in the netlist",
                  f"cloadp tp 0 {estimate:.4g}", f"cloadn tn 0 {estimate:.4g}"]
    return used, lines


def deck(header, netlist, band, vctrl):
    """One run: band code and control voltage held, tank kicked at t = 0, trap at a fixed step."""
    bits = [(band >> k) & 1 for k in range(3)]
    real_loads, loads = load_lines(netlist)
    stop = SETTLE + RECORD
    lines = [
        f"* vco band {band} vctrl {vctrl:.4f}",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "* bias current into IB from its own supply, so that i(vvcc) is the oscillator's",
        "vibsupply vccib 0 {vcc}",
        "iib vccib ib 50u",
        "* control voltage through the loop filter's resistor and its shunt capacitor",
        f"vctl vctlsrc 0 {vctrl:.6g}",
        "rctl vctlsrc vctrl 9k",
        "cctl vctrl 0 1.6p",
        "* codes and enable through kit buffers",
        "xbufen en den vdd 0 sg13g2_buf_1",
        "vden den 0 {vdd}",
    ]
    for k, bit in enumerate(bits):
        lines += [f"xbufb{k} b{k} db{k} vdd 0 sg13g2_buf_1",
                  f"vdb{k} db{k} 0 {'{vdd}' if bit else '0'}"]
    lines += [
        "xcoil tp tn vcc 0 coil",
        "xdut tp tn vctrl b0 b1 b2 en ib vcc vdd 0 vco",
        *loads,
        "* kick: 60 fC across the tank at t = 0 (about 0.1 V), so it starts at once",
        "ikick tp tn pulse(0 2m 0 10p 10p 30p 1)",
        ".options method=trap",
        f".tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let vdiff = v(tp) - v(tn)",
        "let ivcc = -i(vvcc)",
        "let vce = v(tp) - v(xdut.emitter)",
        "let vbc = v(xdut.base_p) - v(tp)",
        "let ve = v(xdut.emitter)",
        "let vib = v(ib)",
        "wrdata wave.txt vdiff ivcc vce vbc ve vib",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", real_loads


def point(header, netlist, folder, band, vctrl):
    """Frequency, differential peak, supply current and largest V_CE at one band and control voltage."""
    folder = Path(folder) / f"b{band}_v{vctrl:.4f}"
    text, real_loads = deck(header, netlist, band, vctrl)
    spice.run(text, folder, "vco")
    data = measure.read_wrdata(folder / "wave.txt")
    t, vdiff = data["time"], data["vdiff"]
    start = SETTLE
    rises = measure.crossings(t, vdiff, 0.0, "rise")
    rises = rises[rises >= start]
    if rises.size < 5:
        raise BenchError(f"band {band}, vctrl {vctrl:.3f}: {rises.size} cycles in the record, no oscillation")
    f_hz = (rises.size - 1) / (rises[-1] - rises[0])
    # settled: the two halves of the record agree
    half = rises.size // 2
    f_first = half / (rises[half] - rises[0])
    f_last = (rises.size - 1 - half) / (rises[-1] - rises[half])
    if abs(f_first - f_last) > 2e6:
        raise BenchError(f"band {band}, vctrl {vctrl:.3f}: frequency still moving "
                         f"({f_first / 1e9:.4f} then {f_last / 1e9:.4f} GHz)")
    late = (t >= rises[0]) & (t <= rises[-1])
    peak = 0.5 * (vdiff[late].max() - vdiff[late].min())
    steps = np.diff(t[late])
    current = float(np.sum(0.5 * (data["ivcc"][late][1:] + data["ivcc"][late][:-1]) * steps)
                    / (t[late][-1] - t[late][0]))
    return {"band": band, "vctrl": vctrl, "f_hz": f_hz, "amplitude_v": peak,
            "i_vcc_a": current, "vce_max_v": float(data["vce"][late].max()),
            "vbc_max_v": float(data["vbc"][late].max()), "ve_max_v": float(data["ve"][late].max()),
            "ib_v": float(data["vib"][late].max()),
            "real_loads": len(real_loads)}


def sweep(header, netlist, folder, jobs=JOBS):
    """Every band at POINTS control voltages over the window: a list of point() results."""
    low, high = window(header)
    controls = np.linspace(low, high, POINTS)
    tasks = [(band, float(v)) for band in BANDS for v in controls]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: point(header, netlist, folder, *task), tasks))
    return results


def curves_of(results):
    curves = {}
    for result in results:
        curves.setdefault(result["band"], []).append((result["vctrl"], result["f_hz"]))
    return {band: sorted(points) for band, points in curves.items()}


def tuning_curves(header, netlist, folder):
    """band -> sorted list of (vctrl, f_hz) over the control window."""
    return curves_of(sweep(header, netlist, folder))


def margins(curves, target_hz):
    """(band, margin_hz, vctrl, kvco_hz_per_v) for the band that holds target_hz with the most room."""
    arrays = {band: tuple(np.array(points).T) for band, points in curves.items()}
    return measure.band_margins(arrays, target_hz)


def amplitude(header, netlist, folder, band, vctrl):
    """Tank amplitude, V peak a side, at one band and control voltage."""
    return point(header, netlist, folder, band, float(vctrl))["amplitude_v"] / 2


def at_lock(results, band, vctrl, key):
    rows = sorted((r["vctrl"], r[key]) for r in results if r["band"] == band)
    x, y = np.array(rows).T
    return float(np.interp(vctrl, x, y))


# FOR THE LOOP MODEL AND THE SETTLING RUN

def next_bands(ranges, targets, bands=BANDS):
    """Bands whose window ends are to be measured next, given band -> (lowest, highest frequency)
    of the bands measured so far: the neighbours of the measured run that may still hold a target.
    Every band falls in frequency as its code rises; should the measured ones not, every band not
    yet measured is asked for."""
    measured = sorted(ranges)
    ordered = measured == list(range(measured[0], measured[-1] + 1)) and all(
        ranges[b + 1][0] < ranges[b][0] and ranges[b + 1][1] < ranges[b][1] for b in measured[:-1])
    if not ordered:
        return [b for b in bands if b not in ranges]
    first, last = measured[0], measured[-1]
    wanted = []
    if first > min(bands) and any(t >= ranges[first][0] for t in targets):
        wanted.append(first - 1)
    if last < max(bands) and any(t <= ranges[last][1] for t in targets):
        wanted.append(last + 1)
    return wanted


def oscillators(header, netlist, folder, targets, jobs=JOBS):
    """Tuning curve and tank amplitude of the band that holds each target. Only the bands that may
    hold a target have their window ends measured, outwards from the middle of the bank, so the
    band with the most room is the one the ends of all eight would pick; each chosen band is then
    swept in full once."""
    low, high = window(header)

    def points(tasks):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(lambda task: point(header, netlist, folder, *task), tasks))

    ends, wanted = [], FIRST_BANDS
    while wanted:
        ends += points([(band, v) for band in wanted for v in (low, high)])
        curves = {b: tuple(np.array(p).T) for b, p in sorted(curves_of(ends).items())}
        wanted = next_bands({b: (f.min(), f.max()) for b, (_, f) in curves.items()}, targets)
    bands = {}
    for target in targets:
        band, margin, _, _ = measure.band_margins(curves, target)
        if margin <= 0:
            raise BenchError(f"{target / 1e9:.3f} GHz lies in no band (nearest band {band})")
        bands[target] = band
    inner = [float(v) for v in np.linspace(low, high, POINTS)[1:-1]]
    swept = points([(band, v) for band in sorted(set(bands.values())) for v in inner])
    found = {}
    for target, band in bands.items():
        results = sorted([r for r in ends + swept if r["band"] == band], key=lambda r: r["vctrl"])
        found[target] = {
            "band": band,
            "vctrl": np.array([r["vctrl"] for r in results]),
            "frequency": np.array([r["f_hz"] for r in results]),
            "amplitude": np.array([r["amplitude_v"] / 2 for r in results]),
            "rtank": TANK_RESISTANCE,
        }
    return found


def oscillator(header, netlist, folder, target_hz, jobs=JOBS):
    """Tuning curve of the band that holds target_hz, and the tank amplitude, from the vco bench."""
    return oscillators(header, netlist, folder, [target_hz], jobs)[target_hz]


def write_csv(results, path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl_v", "f_hz", "amplitude_diff_v", "i_vcc_a", "vce_max_v"])
        for r in sorted(results, key=lambda r: (r["band"], r["vctrl"])):
            writer.writerow([r["band"], f"{r['vctrl']:.4f}", f"{r['f_hz']:.6e}",
                             f"{r['amplitude_v']:.4f}", f"{r['i_vcc_a']:.5e}", f"{r['vce_max_v']:.4f}"])


def main():
    header, netlist = spice.corner_files()
    folder = spice.run_folder("vco") if "SIGNOFF_DIR" not in os.environ else Path(os.environ["SIGNOFF_DIR"])
    results = sweep(header, netlist, folder)
    write_csv(results, folder / "tuning.csv")
    curves = curves_of(results)
    figures = {}
    for name, target in RATES.items():
        band, margin, vctrl, slope = margins(curves, target)
        figures[f"margin_{name}_mhz"] = margin / 1e6
        figures[f"band_{name}"] = band
        figures[f"kvco_{name}_mhz_per_v"] = slope / 1e6
        figures[f"vctrl_{name}"] = vctrl
        if margin <= 0:
            print(f"vco bench: {target / 1e9:.2f} GHz lies in no band", file=sys.stderr)
    band, _, vctrl, _ = margins(curves, RATES["7g75"])
    figures["amplitude_mv"] = at_lock(results, band, vctrl, "amplitude_v") * 1e3
    figures["i_vcc_ma"] = at_lock(results, band, vctrl, "i_vcc_a") * 1e3
    figures["vce_max_v"] = max(r["vce_max_v"] for r in results)
    figures["vbc_max_v"] = max(r["vbc_max_v"] for r in results)
    figures["ib_pin_v"] = max(r["ib_v"] for r in results)
    figures["step_mhz"] = float(np.mean([curves[b][0][1] - curves[b + 1][0][1] for b in range(7)])) / 1e6
    figures["range_min_mhz"] = min(points[0][1] - points[-1][1] for points in curves.values()) / 1e6
    figures["real_loads"] = results[0]["real_loads"]
    spice.print_figures(figures, "vco")


if __name__ == "__main__":
    spice.bench_main(main, "vco")
