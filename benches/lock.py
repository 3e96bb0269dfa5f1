#!/usr/bin/env python3
"""Lock bench: the whole transistor loop, ten REF cycles started in lock at +3 ps and at -3 ps."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from model import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
MODULUS = 31                    # rate 1: 7.75 GHz, ASEL high
F_TARGET = MODULUS * F_REF
STEP = 2.5e-12                  # trap step, about 50 an oscillator cycle
PUMP_ON = 12e-9                 # amplitude and bias settled, pumps enabled here
CYCLES = 10                     # REF cycles judged after PUMP_ON
START_ERROR = 3e-12             # started this far from the equilibrium, each side
FREQUENCY_TOLERANCE = 0.05e6    # 0.26 ps of drift over the ten cycles
FREQUENCY_TRIES = 5
SWEEP_CYCLES = 10               # REF cycles of the phase sweep that are fitted
ENABLE_CYCLES = 1               # cycles after the pump's enable left out: it injects about 1.5 fC
SWEEP_STEP = 13e-12             # REF phase advance a cycle in the sweep: ten points an oscillator period
CMIM_F_PER_M2 = 1.5e-3          # cap_cmim, for the filter's charge
NETLISTS = [ROOT / "netlists" / name for name in ("coil.spice", "divider.spice", "pipwake.spice")]
SAVED = ["vdiff", "vref", "vfb", "vctrl", "vnz", "ivcc", "ivdd"]


class BenchError(RuntimeError):
    pass


def filter_capacitors(netlist):
    """C1 and C2 of the lpf cell from its cap_cmim instances (nominal plate capacitance)."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"^\.subckt\s+lpf\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no lpf cell in the netlist")
    total = {"c1": 0.0, "c2": 0.0}
    for line in body.group(1).splitlines():
        parts = line.split()
        if len(parts) < 4 or "cap_cmim" not in parts:
            continue
        values = dict(re.findall(r"(\w+)=([0-9.eE+-]+[a-z]*)", line))
        area = to_number(values["w"]) * to_number(values["l"]) * float(values.get("m", "1"))
        nodes = {parts[1].lower(), parts[2].lower()}
        total["c1" if "nz" in nodes else "c2"] += area * CMIM_F_PER_M2
    if not total["c1"] or not total["c2"]:
        raise BenchError("lpf cell: C1 or C2 not found")
    return total["c1"], total["c2"]


def to_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text)
    suffix = match.group(2)[:1]
    return float(match.group(1)) * scale.get(suffix, 1.0)


def ref_source(delay, sweep_step=0.0, cycles=None):
    """REF stimulus: rising edges at delay + k*(T_REF + sweep_step), 60 ps edges, half duty."""
    count = cycles or int(np.ceil((PUMP_ON + (CYCLES + 2) * T_REF) / T_REF)) + 1
    points = ["0 0"]
    for k in range(count):
        rise = delay + k * (T_REF + sweep_step)
        points += [f"{rise:.6e} 0", f"{rise + 60e-12:.6e} {{vdd}}",
                   f"{rise + T_REF / 2:.6e} {{vdd}}", f"{rise + T_REF / 2 + 60e-12:.6e} 0"]
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, band, vctrl, ref_line, pump_on, stop):
    """One run of the whole loop: codes held, VCTRL and the tank set at t = 0, pumps on at pump_on."""
    bits = [(band >> k) & 1 for k in range(3)]
    level = {1: "{vdd}", 0: "0"}
    logic = {"b0": bits[0], "b1": bits[1], "b2": bits[2], "g0": 1, "g1": 1, "g2": 0, "asel": 1,
             "vco_en": 1, "presc_en": 1, "fll_en": 0, "dz_sel": 0, "preset": 0, "flag_clr": 0,
             "win_clr": 0, "sleep": 0, "rstn": 1}
    lines = [f"* pipwake lock run, band {band}, vctrl {vctrl:.5f}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in NETLISTS]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
              "* bench drivers on a supply of their own",
              "vvddb vddb 0 {vdd}",
              ref_line,
              "xrefdrv ref refsrc vddb 0 sg13g2_buf_4"]
    for name, value in logic.items():
        lines.append(f"v{name} {name} 0 {level[value]}")
    lines += ["* divider reset released before the first REF edge",
              "vdiv_rstn div_rstn 0 pwl(0 0 0.5n 0 0.56n {vdd})",
              f"vss_en ss_en 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 50e-12:.6e} {{vdd}})",
              "xpll ref rstn outp outn b0 b1 b2 g0 g1 g2 asel vco_en presc_en div_rstn fll_en ss_en",
              "+ dz_sel preset flag_clr win_clr sleep clk62 fb4 fbcnt0 fbcnt1 flag win vcc vdd 0 pipwake",
              "* next stage of the output buffer",
              "coutp outp 0 150f", "coutn outn 0 150f",
              "* filter preset and a tank kick for an immediate start",
              f".ic v(xpll.vctrl)={vctrl:.6f} v(xpll.nz)={vctrl:.6f} v(xpll.tp)={{vcc+0.1}} v(xpll.tn)={{vcc-0.1}}",
              "* a 1 Gohm shunt on every node lets the operating point converge: a node of the divider",
              "* floats at DC. It leaks 0.7 nA from VCTRL, under 0.03 fC over the judged cycles.",
              ".options method=trap rshunt=1e9",
              f".tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let vdiff = v(xpll.tp) - v(xpll.tn)", "let vref = v(ref)", "let vfb = v(xpll.fb)",
              "let vctrl = v(xpll.vctrl)", "let vnz = v(xpll.nz)",
              "let ivcc = -i(vvcc)", "let ivdd = -i(vvdd)",
              "wrdata wave.txt " + " ".join(SAVED), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder, name, band, vctrl, ref_line, pump_on, stop):
    run_folder = Path(folder) / name
    spice.run(deck(header, netlist, band, vctrl, ref_line, pump_on, stop), run_folder, "lock")
    return measure.read_wrdata(run_folder / "wave.txt")


def oscillator_frequency(data, start, stop):
    t, v = data["time"], data["vdiff"]
    window = (t >= start) & (t <= stop)
    return measure.frequency(t[window], v[window], 0.0)


def lock_point(header, netlist, folder, band, guess, slope):
    """Control voltage at which the loaded oscillator runs at M*f_ref, pumps off (secant steps).

    The last run, within tolerance, is returned for its REF buffer delay."""
    stop = PUMP_ON + 1.5e-9
    tried = []
    vctrl = guess
    for attempt in range(FREQUENCY_TRIES):
        data = simulate(header, netlist, folder, f"frequency{attempt}", band, vctrl,
                        ref_source(2e-9), 10 * PUMP_ON, stop)
        f_hz = oscillator_frequency(data, 4e-9, stop)
        tried.append((vctrl, f_hz))
        if abs(f_hz - F_TARGET) < FREQUENCY_TOLERANCE:
            return vctrl, f_hz, tried, data
        if len(tried) >= 2:
            (v1, f1), (v2, f2) = tried[-2], tried[-1]
            if f2 != f1:
                slope = (f2 - f1) / (v2 - v1)
        vctrl = vctrl + (F_TARGET - f_hz) / slope
    raise BenchError(f"no control voltage within {FREQUENCY_TOLERANCE / 1e6:.2f} MHz of "
                     f"{F_TARGET / 1e9:.2f} GHz after {FREQUENCY_TRIES} tries: {tried}")


def charge(data, c1, c2):
    return c1 * data["vnz"] + c2 * data["vctrl"]


def charge_before(data, c1, c2, times):
    """Filter charge averaged over two oscillator periods ending 50 ps before each time.

    VCTRL carries a few mV of ripple at the oscillator's harmonics through the varactor, so a
    single sample of C2's charge is off by several fC."""
    t = data["time"]
    q = charge(data, c1, c2)
    width = 2 / F_TARGET
    values = []
    for time in np.atleast_1d(times):
        grid = np.linspace(time - 50e-12 - width, time - 50e-12, 64)
        values.append(float(np.mean(np.interp(grid, t, q))))
    return np.array(values)


def pump_charge(data, reference, c1, c2, times):
    """Charge the pumps moved onto the filter by each time, less the pumps-off reference run.

    The reference run shares the start and every code, so what it does alone (the varactor's
    charge settling after start-up, leakage) cancels."""
    return charge_before(data, c1, c2, times) - charge_before(reference, c1, c2, times)


def edges(data, name, start, stop=None):
    t = data["time"]
    times = measure.crossings(t, data[name], float(np.mean([data[name].min(), data[name].max()])), "rise")
    times = times[times >= start]
    return times if stop is None else times[times <= stop]


def cycle_charges(data, reference, ref_edges, c1, c2):
    """Pump charge of each REF cycle: from just before one edge to just before the next."""
    return np.diff(pump_charge(data, reference, c1, c2, ref_edges))


def ref_phase(ref_edges, rises):
    """Phase of each REF edge within the oscillator cycle that contains it, radians from a rise."""
    phases = []
    for edge in ref_edges:
        k = np.searchsorted(rises, edge) - 1
        if k < 0 or k + 1 >= rises.size:
            raise BenchError("a REF edge lies outside the oscillator record")
        phases.append(2 * np.pi * (edge - rises[k]) / (rises[k + 1] - rises[k]))
    return np.array(phases)


def sweep_run(header, netlist, folder, band, vctrl):
    """REF phase swept over one oscillator period with the pumps on: SWEEP_STEP later each cycle."""
    stop = PUMP_ON + (ENABLE_CYCLES + SWEEP_CYCLES + 1) * (T_REF + SWEEP_STEP)
    line = ref_source(2e-9, SWEEP_STEP, int(stop / T_REF) + 2)
    return simulate(header, netlist, folder, "sweep", band, vctrl, line, PUMP_ON, stop)


def equilibrium_phase(data, reference, c1, c2, kvco_sign):
    """The stable zero of the pump charge against the REF phase within the oscillator cycle."""
    ref_edges = edges(data, "vref", PUMP_ON + 0.2e-9)
    rises = measure.crossings(data["time"], data["vdiff"], 0.0, "rise")
    charges = cycle_charges(data, reference, ref_edges, c1, c2)[ENABLE_CYCLES:]
    phases = ref_phase(ref_edges[:-1], rises)[ENABLE_CYCLES:]
    amplitude, _, offset = measure.fit_sine_phase(phases, charges)
    if amplitude <= 2 * abs(offset):
        raise BenchError(f"pump charge does not follow the REF phase (amplitude {amplitude:.3g} C, "
                         f"offset {offset:.3g} C)")
    # a later REF edge means a leading oscillator, which the charge must slow: dq/dphase = -sign(K_vco)
    return measure.stable_zero(phases, charges, -kvco_sign), amplitude, offset


def ref_delay_for(data, phase_target, ref_buffer_delay, start):
    """Source delay that puts the first REF edge after start at phase_target in its oscillator cycle.

    The oscillator's crossings come from the reference run, which the pumps never touched and which
    the judged runs follow until their pumps come on."""
    rises = measure.crossings(data["time"], data["vdiff"], 0.0, "rise")
    rises = rises[rises >= start + 1e-9]
    period = float(np.mean(np.diff(rises[:8])))
    wanted = rises[0] + phase_target / (2 * np.pi) * period
    delay = float(np.mod(wanted - ref_buffer_delay, T_REF))
    # the divider reset is released at 0.56 ns, before the first REF edge
    return delay + T_REF if delay < 1e-9 else delay


def judge_run(data, reference, c1, c2, start):
    """Counts, charge and power over CYCLES REF cycles from the first REF edge after start."""
    ref_edges = edges(data, "vref", start)[:CYCLES + 1]
    if ref_edges.size < CYCLES + 1:
        raise BenchError(f"only {ref_edges.size} REF edges after the pumps came on")
    fb_edges = edges(data, "vfb", ref_edges[0] - T_REF / 2, ref_edges[-1] + T_REF / 2)
    rises = measure.crossings(data["time"], data["vdiff"], 0.0, "rise")
    if fb_edges.size < 3:
        raise BenchError(f"only {fb_edges.size} FB edges in the judged cycles")
    count_err = max(measure.count_error(ref_edges, rises, MODULUS),
                    measure.count_error(fb_edges, rises, MODULUS))
    q_start, q_end = pump_charge(data, reference, c1, c2, ref_edges[[0, -1]])
    t = data["time"]
    window = (t >= ref_edges[0]) & (t <= ref_edges[-1])
    tw = t[window]
    power = (data["ivcc"][window] * float(os.environ.get("SIGNOFF_VCC", "2.5"))
             + data["ivdd"][window] * float(os.environ.get("SIGNOFF_VDD", "1.2")))
    mean_power = float(np.trapezoid(power, tw) / (tw[-1] - tw[0]))
    offsets = ref_phase(ref_edges, rises)
    charges = pump_charge(data, reference, c1, c2, ref_edges) - q_start
    return {"count_err": count_err, "charge": float(q_end - q_start), "power_w": mean_power,
            "phases": offsets, "ref_edges": ref_edges, "charges": charges}


def write_cycles(runs, phase_eq, period, path):
    """Per REF edge of each judged run: time, phase from equilibrium (ps), pump charge so far (fC)."""
    with open(path, "w") as out:
        out.write("run,time_ns,phase_ps,charge_fc\n")
        for name, run in runs.items():
            for time, phase, q in zip(run["ref_edges"], run["phases"], run["charges"]):
                error = (phase - phase_eq) * period / (2 * np.pi)
                out.write(f"{name},{time * 1e9:.4f},{error * 1e12:.4f},{q * 1e15:.5f}\n")


def main():
    header, netlist = spice.corner_files()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.run_folder("lock")))
    c1, c2 = filter_capacitors(netlist)

    # band and first control voltage from the oscillator bench's own sweep
    curves = vco.tuning_curves(header, netlist, folder / "vco")
    band, margin, guess, slope = vco.margins(curves, F_TARGET)
    if margin <= 0:
        raise BenchError(f"{F_TARGET / 1e9:.2f} GHz lies in no band")
    kvco_sign = int(np.sign(slope))

    vctrl, f_hz, tried, first = lock_point(header, netlist, folder, band, guess, slope)
    source_edges = 2e-9 + np.arange(3) * T_REF
    buffer_delay = float(np.mean(edges(first, "vref", 1e-9)[:3] - source_edges))

    # the pumps-off reference, as long as the longest judged run, beside the phase sweep
    stop = PUMP_ON + (ENABLE_CYCLES + SWEEP_CYCLES + 2) * (T_REF + SWEEP_STEP)
    with ThreadPoolExecutor(max_workers=2) as pool:
        reference_job = pool.submit(simulate, header, netlist, folder, "reference", band, vctrl,
                                    ref_source(2e-9), 10 * PUMP_ON, stop)
        sweep_job = pool.submit(sweep_run, header, netlist, folder, band, vctrl)
        reference, sweep = reference_job.result(), sweep_job.result()
    phase_eq, amplitude, offset = equilibrium_phase(sweep, reference, c1, c2, kvco_sign)
    period = 1 / f_hz
    runs = {}
    jobs = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        for sign, name in ((0, "equilibrium"), (+1, "plus"), (-1, "minus")):
            # REF later than equilibrium by START_ERROR: the oscillator leads
            target = phase_eq + sign * 2 * np.pi * START_ERROR / period
            delay = ref_delay_for(reference, target, buffer_delay, PUMP_ON)
            jobs[name] = pool.submit(simulate, header, netlist, folder, name, band, vctrl,
                                     ref_source(delay), PUMP_ON, PUMP_ON + (CYCLES + 2) * T_REF)
        for name, job in jobs.items():
            runs[name] = judge_run(job.result(), reference, c1, c2, PUMP_ON)

    write_cycles(runs, phase_eq, period, folder / "lock_cycles.csv")
    started = {name: (runs[name]["phases"][0] - phase_eq) * period / (2 * np.pi) for name in runs}
    # The pump's enable injects about 1.5 fC in the first cycle and settles over several, the same in
    # every run, so the correction is the charge beyond that of the run started at equilibrium. It
    # opposes the error when error * kvco * correction < 0.
    correction = {name: runs[name]["charge"] - runs["equilibrium"]["charge"] for name in ("plus", "minus")}
    sign_ok = int(all(started[name] * kvco_sign * correction[name] < 0 for name in correction)
                  and started["plus"] > 0 > started["minus"])
    figures = {
        "count_err": max(runs[name]["count_err"] for name in runs),
        "sign_ok": sign_ok,
        "power_mw": runs["equilibrium"]["power_w"] * 1e3,
        "static_phase_ps": phase_eq / (2 * np.pi) * period * 1e12,
        "start_plus_ps": started["plus"] * 1e12,
        "start_minus_ps": started["minus"] * 1e12,
        "start_equilibrium_ps": started["equilibrium"] * 1e12,
        "correction_plus_fc": correction["plus"] * 1e15,
        "correction_minus_fc": correction["minus"] * 1e15,
        "charge_equilibrium_fc": runs["equilibrium"]["charge"] * 1e15,
        "band": band,
        "vctrl_lock": vctrl,
        "frequency_error_khz": (f_hz - F_TARGET) / 1e3,
        "frequency_tries": len(tried),
        "pump_charge_peak_fc": amplitude * 1e15,
        "pump_charge_offset_fc": offset * 1e15,
    }
    spice.print_figures(figures, "lock")


if __name__ == "__main__":
    spice.bench_main(main, "lock")
