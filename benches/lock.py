#!/usr/bin/env python3
"""Lock bench: the whole transistor loop, ten REF cycles started 3 ps after its equilibrium and ten started 3 ps before it."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lock_point, vco  # noqa: E402
from sim import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
MODULUS = 31                    # rate 1: 7.75 GHz, ASEL high
F_TARGET = MODULUS * F_REF
STEP = 2.5e-12                  # trap step, about 50 an oscillator cycle

# REF stimulus: one early pulse clocks the divider's first synchroniser, so the divider restarts on
# the first periodic edge (E1). The pumps come on just before E1, E1 to E2 is the enable cycle
# (the enable injects about 1.5 fC), and the ten judged cycles run from E2.
DIVIDER_RELEASE = 0.3e-9
EARLY_PULSE = 0.8e-9
FIRST_EDGE = 1.6e-9             # earliest E1 at the source
PUMP_LEAD = 0.4e-9              # ss_en rises this long before E1
CYCLES = 10
START_ERROR = 3e-12             # started this far from the equilibrium, each side
TAIL_CYCLES = 1                 # judged cycles that still carry the enable's tail

# phase sweep: E1 fixed, REF later each cycle from E3, five samples over a period
SWEEP_DELAY = 3.0e-9
SWEEP_POINTS = 5
DIP_WINDOW = (1.4e-9, 2.5e-9)   # pumps off, tank settled: VCTRL's start-up dip is read here

# the oscillator bench's tank with the product's loads gives the band and a line through two points
# near the target. The whole loop runs within a few MHz of it.
LOOP_OFFSET = 0.0               # loop frequency less the oscillator bench's, first guess
# calibration run: E2 placed 3 ps after the sweep's equilibrium, E3 to E4 read there, then REF
# 6 ps earlier from E4, and E5 to E6 read 3 ps before it. A cycle's charge carries about a sixth of
# the previous sample's error, so the cycle from E4 is not read.
CALIBRATION_EDGES = 6

CMIM_F_PER_M2 = 1.5e-3          # cap_cmim, for the filter's charge
NETLISTS = [ROOT / "netlists" / name for name in ("coil.spice", "divider.spice", "pipwake.spice")]
SAVED = ["vdiff", "vref", "vfb", "vctrl", "vnz", "ivcc", "ivdd"]


class BenchError(RuntimeError):
    pass


# FILTER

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


# DECKS

def ref_edges_at_source(delay, count, sweep_step=0.0):
    """Rising edges of the periodic REF at the source: E1 = delay, later by sweep_step each cycle from E3."""
    k = np.arange(count)
    return delay + k * T_REF + np.maximum(k - 1, 0) * sweep_step


def calibration_edges(delay):
    """E1 to E6 at the source, from E4 on earlier by twice the start error."""
    rises = ref_edges_at_source(delay, CALIBRATION_EDGES)
    rises[3:] -= 2 * START_ERROR
    return rises


def ref_source(rises):
    """REF stimulus: the early pulse, then 60 ps edges at half duty."""
    points = ["0 0", f"{EARLY_PULSE:.6e} 0", f"{EARLY_PULSE + 60e-12:.6e} {{vdd}}",
              f"{EARLY_PULSE + 0.4e-9:.6e} {{vdd}}", f"{EARLY_PULSE + 0.46e-9:.6e} 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + 60e-12:.6e} {{vdd}}",
                   f"{rise + T_REF / 2:.6e} {{vdd}}", f"{rise + T_REF / 2 + 60e-12:.6e} 0"]
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def pipwake_ports():
    """Port list of the loop subcircuit, read from netlists/pipwake.spice."""
    text = (ROOT / "netlists" / "pipwake.spice").read_text()
    header = re.search(r"^\.subckt\s+pipwake\s+(.*?)^(?!\+)", text, re.M | re.S | re.I)
    if not header:
        raise BenchError("no pipwake subcircuit")
    return [name.lower() for name in header.group(1).replace("+", " ").split()]


def deck(header, netlist, band, vctrl, dip, rises, stop):
    """One run of the whole loop: codes held, the filter preset at t = 0, pumps on just before E1.

    VCTRL starts dip above NZ: the varactor takes that much from C2 as the tank starts, so VCTRL
    then sits at NZ and does not relax through R1 during the judged cycles."""
    bits = [(band >> k) & 1 for k in range(3)]
    level = {1: "{vdd}", 0: "0"}
    logic = {"b0": bits[0], "b1": bits[1], "b2": bits[2], "g0": 1, "g1": 1, "g2": 0, "asel": 1,
             "vco_en": 1, "presc_en": 1, "pfd_en": 1, "fll_en": 0, "dz_sel": 0, "preset": 0,
             "flag_clr": 0, "win_clr": 0, "sleep": 0, "rstn": 1}
    ports = pipwake_ports()
    pump_on = rises[0] - PUMP_LEAD
    lines = [f"* pipwake lock run, band {band}, vctrl {vctrl:.5f}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in NETLISTS]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
              "* bench drivers on a supply of their own",
              "vvddb vddb 0 {vdd}",
              ref_source(rises),
              "xrefdrv ref refsrc vddb 0 sg13g2_buf_4"]
    lines += [f"v{name} {name} 0 {level[value]}" for name, value in logic.items() if name in ports]
    lines += [f"vdiv_rstn div_rstn 0 pwl(0 0 {DIVIDER_RELEASE:.4e} 0 {DIVIDER_RELEASE + 60e-12:.4e} {{vdd}})",
              f"vss_en ss_en 0 pwl(0 0 {pump_on:.6e} 0 {pump_on + 50e-12:.6e} {{vdd}})",
              "xpll " + " ".join("0" if port == "vss" else port for port in ports) + " pipwake",
              "* next stages: the output buffer's, and a kit buffer input on each flag"]
    lines += ["coutp outp 0 150f", "coutn outn 0 150f"]
    lines += [f"x{flag}load {flag}_load {flag} vddb 0 sg13g2_buf_1"
              for flag in ("flag", "hact") if flag in ports]
    lines += [f".ic v(xpll.vctrl)={vctrl + dip:.6f} v(xpll.nz)={vctrl:.6f} "
              "v(xpll.tp)={vcc+0.1} v(xpll.tn)={vcc-0.1}",
              # only what the bench reads: the same waveforms in a quarter of the memory
              ".save v(xpll.tp) v(xpll.tn) v(ref) v(xpll.fb) v(xpll.vctrl) v(xpll.nz) i(vvcc) i(vvdd)",
              ".options method=trap klu",
              f".tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "let vdiff = v(xpll.tp) - v(xpll.tn)", "let vref = v(ref)", "let vfb = v(xpll.fb)",
              "let vctrl = v(xpll.vctrl)", "let vnz = v(xpll.nz)",
              "let ivcc = -i(vvcc)", "let ivdd = -i(vvdd)",
              "wrdata wave.txt " + " ".join(SAVED), "rusage time accept", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(header, netlist, folder, name, band, vctrl, dip, rises, stop):
    run_folder = Path(folder) / name
    log = spice.run(deck(header, netlist, band, vctrl, dip, rises, stop), run_folder, "lock")
    cost = run_cost(log)
    sys.stderr.write(f"lock bench: run {name}, {stop * 1e9:.1f} ns, {cost['cpu_s']:.0f} s, {cost['steps']} steps\n")
    return measure.read_wrdata(run_folder / "wave.txt")


def run_cost(log):
    """ngspice's analysis time (s) and accepted time points, from its rusage lines."""
    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    steps = re.search(r"^Accepted timepoints = ([0-9]+)", log, re.M)
    if not cpu or not steps:
        raise BenchError("the run's log gives no analysis time or time points")
    return {"cpu_s": float(cpu.group(1)), "steps": int(steps.group(1))}


# OSCILLATOR BENCH

def oscillator_line(header, netlist, folder):
    """Band that holds the target and the line f(vctrl) = slope vctrl + intercept near it, from the
    oscillator bench's points, with the number of points run."""
    found = lock_point.lock_point(header, netlist, folder / "oscillator", F_TARGET)
    return found["band"], np.array([found["kvco"], F_TARGET - found["kvco"] * found["vctrl"]]), len(found["points"])


def control_for(curve, f_hz, near):
    """Control voltage at which the polynomial curve gives f_hz, the root nearest near."""
    offset = np.zeros(len(curve))
    offset[-1] = f_hz
    roots = np.roots(np.asarray(curve, dtype=float) - offset)
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError(f"the oscillator's curve does not reach {f_hz / 1e9:.4f} GHz")
    return float(roots[np.argmin(np.abs(roots - near))])


# PHASE SWEEP

def edges(data, name, start=None, stop=None):
    t = data["time"]
    times = measure.crossings(t, data[name], 0.5 * (data[name].min() + data[name].max()), "rise")
    if start is not None:
        times = times[times >= start]
    return times if stop is None else times[times <= stop]


def rises(data):
    return measure.crossings(data["time"], data["vdiff"], 0.0, "rise")


def charge_before(data, c1, c2, times):
    """Filter charge averaged over two oscillator periods ending 50 ps before each time.

    VCTRL carries a few mV of ripple at the oscillator's harmonics through the varactor, so a
    single sample of C2's charge is off by several fC."""
    t = data["time"]
    q = c1 * data["vnz"] + c2 * data["vctrl"]
    width = 2 / F_TARGET
    values = []
    for time in np.atleast_1d(times):
        grid = np.linspace(time - 50e-12 - width, time - 50e-12, 64)
        values.append(float(np.mean(np.interp(grid, t, q))))
    return np.array(values)


def mean_between(data, name, starts, stops):
    t = data["time"]
    values = []
    for start, stop in zip(starts, stops):
        window = (t >= start) & (t < stop)
        values.append(float(np.trapezoid(data[name][window], t[window]) / (t[window][-1] - t[window][0])))
    return np.array(values)


def sweep_fit(data, vctrl, slope, c1, c2, kvco_sign):
    """Equilibrium phase, frequency there and VCTRL's start-up dip from one phase sweep.

    Each cycle from E2 gives its REF phase, the pump charge it moved onto the filter, and the
    oscillator's mean frequency over it, which is referred back to the preset VCTRL through the
    oscillator's slope. The frequency depends on the REF phase as well (the sampler loads the tank
    while it tracks), so it is fitted as a sine of the phase and read at the equilibrium."""
    ref = edges(data, "vref", SWEEP_DELAY - 0.2e-9)
    if ref.size < SWEEP_POINTS + 2:
        raise BenchError(f"sweep: {ref.size} REF edges, expected {SWEEP_POINTS + 2}")
    ref = ref[1:SWEEP_POINTS + 2]            # E2 .. E(N+2)
    crossings = rises(data)
    phase = measure.oscillator_phase(ref, crossings)
    angles = 2 * np.pi * np.mod(phase[:-1], 1.0)
    charges = np.diff(charge_before(data, c1, c2, ref))
    amplitude, _, offset = measure.fit_sine_phase(angles, charges)
    if amplitude <= 2 * abs(offset):
        raise BenchError(f"pump charge does not follow the REF phase (amplitude {amplitude:.3g} C, "
                         f"offset {offset:.3g} C)")
    # a later REF edge means a leading oscillator, which the charge must slow: dq/dphase = -sign(K_vco)
    equilibrium = measure.stable_zero(angles, charges, -kvco_sign)

    cycle_f = np.diff(phase) / np.diff(ref)
    cycle_vctrl = mean_between(data, "vctrl", ref[:-1], ref[1:])
    referred = cycle_f - slope * (cycle_vctrl - vctrl)
    f_amplitude, f_phase, f_mean = measure.fit_sine_phase(angles, referred)
    f_equilibrium = f_mean + f_amplitude * np.sin(equilibrium - f_phase)

    t = data["time"]
    window = (t >= DIP_WINDOW[0]) & (t <= DIP_WINDOW[1])
    dip = float(np.mean(data["vnz"][window] - data["vctrl"][window]))
    return {"equilibrium": equilibrium, "f_equilibrium": float(f_equilibrium), "dip": dip,
            "amplitude": amplitude, "offset": offset, "f_ripple": f_amplitude,
            "buffer_delay": float(ref[0] - ref_edges_at_source(SWEEP_DELAY, 2)[1]),
            "data": data}


def sweep_step(offset):
    """REF step a cycle that moves the sampling phase by 1 / SWEEP_POINTS of a period in the whole loop.

    offset is the oscillator's frequency alone less the target at the sweep's VCTRL. The loop's
    own frequency error slides the phase too: 15 MHz is 0.06 of a period a REF cycle."""
    error = offset + LOOP_OFFSET
    return (1 / SWEEP_POINTS - error * T_REF) / F_TARGET


def calibration(data, c1, c2, equilibrium, period, vctrl, slope):
    """The calibration run's two S-curve points (phase error at E3 and E5, charge over the cycle
    each starts), E2's phase error, and the mean frequency over those two cycles referred to vctrl.

    The run sits near the equilibrium with the pumps on and REF periodic, as the judged runs do. The
    sweep's frequency misses that by up to a MHz: the sampler's memory of the previous sample depends
    on the step."""
    ref = edges(data, "vref", FIRST_EDGE - 0.2e-9)[:CALIBRATION_EDGES]
    if ref.size < CALIBRATION_EDGES:
        raise BenchError(f"calibration: {ref.size} REF edges, expected {CALIBRATION_EDGES}")
    crossings = rises(data)
    phase = measure.oscillator_phase(ref, crossings)
    error = measure.wrap_phase((np.mod(phase, 1.0) - equilibrium) * period, period)
    q = charge_before(data, c1, c2, ref)
    read = np.array([2, 4])
    points = [(float(error[k]), float(q[k + 1] - q[k])) for k in read]
    measured = np.mean((phase[read + 1] - phase[read]) / (ref[read + 1] - ref[read]))
    drift = float(np.mean(mean_between(data, "vctrl", ref[read], ref[read + 1])) - vctrl)
    return {"points": points, "placed": float(error[1]), "frequency": float(measured - slope * drift)}


# JUDGED RUNS

def placement(sweep, curve, vctrl, dip, phase_target):
    """Source delay of E1 that puts E2 at phase_target (cycles) within its oscillator cycle.

    The sweep's oscillator is free until its pumps come on. Up to then the judged run differs only
    by its preset VCTRL, which moves its phase in proportion; from there on it runs at the target."""
    data = sweep["data"]
    anchor = SWEEP_DELAY - PUMP_LEAD - 0.1e-9
    phase = float(measure.oscillator_phase([anchor], rises(data))[0])
    slope = np.polyval(np.polyder(curve), vctrl)
    phase += slope * (vctrl + dip - sweep["vctrl"]) * anchor
    # phase at time t after the anchor: phase + F_TARGET (t - anchor)
    earliest = FIRST_EDGE + T_REF + sweep["buffer_delay"]
    at_earliest = phase + F_TARGET * (earliest - anchor)
    wait = np.mod(phase_target - at_earliest, 1.0) / F_TARGET
    return float(earliest + wait - T_REF - sweep["buffer_delay"])


def judge_run(data, c1, c2, equilibrium, period, cycles=CYCLES):
    """Phase error, counts, FB - REF, charge and power over the cycles from E2."""
    ref = edges(data, "vref", FIRST_EDGE - 0.2e-9)
    if ref.size < cycles + 2:
        raise BenchError(f"only {ref.size} REF edges in the run")
    judged = ref[1:cycles + 2]                # E2 .. E(2 + cycles)
    crossings = rises(data)
    fb = edges(data, "vfb", judged[0] - T_REF / 2, min(judged[-1] + T_REF / 2, crossings[-1]))
    if fb.size < 3:
        raise BenchError(f"only {fb.size} FB edges in the judged cycles")
    count_err = max(measure.interpolated_count_error(judged, crossings, MODULUS),
                    measure.interpolated_count_error(fb, crossings, MODULUS))
    phase = np.mod(measure.oscillator_phase(judged, crossings), 1.0)
    error = measure.wrap_phase((phase - equilibrium) * period, period)
    q = charge_before(data, c1, c2, judged)
    t = data["time"]
    window = (t >= judged[0]) & (t <= judged[-1])
    power = (data["ivcc"][window] * float(os.environ.get("SIGNOFF_VCC", "2.5"))
             + data["ivdd"][window] * float(os.environ.get("SIGNOFF_VDD", "1.2")))
    mean_power = float(np.trapezoid(power, t[window]) / (t[window][-1] - t[window][0]))
    fb_ref = measure.nearest_offsets(judged, fb)
    return {"count_err": count_err, "error": error, "charge": float(q[-1] - q[0]),
            "charges": q - q[0], "ref_edges": judged, "power_w": mean_power, "fb_ref": fb_ref}


def s_curve_point(run, skip=TAIL_CYCLES):
    """Mean phase error (s) at the REF edges that start the judged cycles from skip on, and the mean
    pump charge a cycle (C) that those cycles move."""
    error = np.asarray(run["error"], dtype=float)
    charges = np.asarray(run["charges"], dtype=float)
    if error.size != charges.size or error.size < skip + 2:
        raise BenchError(f"{error.size} phase errors and {charges.size} charges: too few or unmatched")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(charges))):
        raise BenchError("phase error or charge not finite")
    return float(np.mean(error[skip:-1])), float(np.mean(np.diff(charges)[skip:]))


def zero_between(points):
    """Phase error at which the line through two (phase error, charge a cycle) points moves no charge."""
    (e1, q1), (e2, q2) = points
    if not all(np.isfinite([e1, q1, e2, q2])):
        raise BenchError(f"S-curve points not finite: {points}")
    if abs(e1 - e2) < 0.1e-12:
        raise BenchError(f"the runs sat at the same phase ({e1 * 1e12:.3f} and {e2 * 1e12:.3f} ps)")
    if q1 == q2:
        raise BenchError("the pump charge does not change with the phase: no equilibrium")
    return float(e1 - q1 * (e2 - e1) / (q2 - q1))


def write_cycles(runs, path):
    """Per judged REF edge of each run: time, phase error from equilibrium (ps), filter charge so far (fC)."""
    with open(path, "w") as out:
        out.write("run,time_ns,phase_ps,charge_fc\n")
        for name, run in runs.items():
            for time, error, q in zip(run["ref_edges"], run["error"], run["charges"]):
                out.write(f"{name},{time * 1e9:.4f},{error * 1e12:.4f},{q * 1e15:.5f}\n")


def main():
    header, netlist = spice.corner_files()
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else spice.run_folder("lock")
    c1, c2 = filter_capacitors(netlist)

    # band and the curve near the target, from the oscillator bench
    band, curve, oscillator_points = oscillator_line(header, netlist, folder)
    v_guess = control_for(curve, F_TARGET, np.mean(vco.window(header)))
    kvco_sign = int(np.sign(np.polyval(np.polyder(curve), v_guess)))

    # one phase sweep on the whole loop, where it should reach the target
    offset = -LOOP_OFFSET
    v_sweep = control_for(curve, F_TARGET + offset, v_guess)
    step = sweep_step(offset)
    stop = SWEEP_DELAY + (SWEEP_POINTS + 1) * T_REF + SWEEP_POINTS * step + 0.3e-9
    data = simulate(header, netlist, folder, "sweep", band, v_sweep, 0.0,
                    ref_edges_at_source(SWEEP_DELAY, SWEEP_POINTS + 3, step), stop)
    slope = float(np.polyval(np.polyder(curve), v_sweep))
    sweep = sweep_fit(data, v_sweep, slope, c1, c2, kvco_sign)
    sweep["vctrl"] = v_sweep
    equilibrium, dip = sweep["equilibrium"], sweep["dip"]
    period = 1 / F_TARGET

    # one run locked 3 ps after that equilibrium for a cycle, then 3 ps before it, sets
    # the final VCTRL from its frequency and moves the equilibrium to the zero of the line through
    # the two cycles' charge
    v_first = v_sweep + (F_TARGET - sweep["f_equilibrium"]) / slope
    delay = placement(sweep, curve, v_first, dip, equilibrium / (2 * np.pi) + START_ERROR / period)
    rises = calibration_edges(delay)
    stop = rises[-1] + sweep["buffer_delay"] + 0.3e-9
    data = simulate(header, netlist, folder, "calibration", band, v_first, dip, rises, stop)
    found = calibration(data, c1, c2, equilibrium / (2 * np.pi), period, v_first, slope)
    f_first = found["frequency"]
    vctrl = v_first + (F_TARGET - f_first) / slope
    placed = found["placed"] - START_ERROR
    shift = zero_between(found["points"])
    equilibrium = float(np.mod(equilibrium + 2 * np.pi * shift / period, 2 * np.pi))

    # the judged runs, REF 3 ps later (the oscillator leads) and 3 ps earlier than the
    # equilibrium. The calibration run landed placed off its aim, which is taken out of theirs.
    runs = {}
    for sign, name in ((+1, "plus"), (-1, "minus")):
        target = equilibrium / (2 * np.pi) + (sign * START_ERROR - placed) / period
        delay = placement(sweep, curve, vctrl, dip, target)
        stop = delay + sweep["buffer_delay"] + CYCLES * T_REF + T_REF + 0.3e-9
        runs[name] = judge_run(simulate(header, netlist, folder, name, band, vctrl, dip,
                                        ref_edges_at_source(delay, CYCLES + 3), stop),
                               c1, c2, equilibrium / (2 * np.pi), period)

    # equilibrium of the runs themselves, then the sign test against it
    points = {name: s_curve_point(run) for name, run in runs.items()}
    zero = zero_between([points["plus"], points["minus"]])
    started = {name: float(run["error"][0]) - zero for name, run in runs.items()}
    correction = {name: float(run["charges"][-1] - run["charges"][TAIL_CYCLES]) for name, run in runs.items()}
    # a correction opposes its start when error * kvco * charge < 0
    sign_ok = int(all(started[name] * kvco_sign * correction[name] < 0 for name in runs)
                  and started["plus"] > 0 > started["minus"])
    for run in runs.values():
        run["error"] = run["error"] - zero
    write_cycles(runs, folder / "lock_cycles.csv")

    slope_fc_per_ps = (points["plus"][1] - points["minus"][1]) / (points["plus"][0] - points["minus"][0]) * 1e3
    figures = {
        "count_err": max(run["count_err"] for run in runs.values()),
        "sign_ok": sign_ok,
        "power_mw": float(np.mean([run["power_w"] for run in runs.values()])) * 1e3,
        # the equilibrium REF edge at the REF pin after the tank's rising crossing: the crossing leads REF by it
        "static_phase_ps": float(np.mod(equilibrium / (2 * np.pi) * period + zero, period)) * 1e12,
        "start_plus_ps": started["plus"] * 1e12,
        "start_minus_ps": started["minus"] * 1e12,
        "correction_plus_fc": correction["plus"] * 1e15,
        "correction_minus_fc": correction["minus"] * 1e15,
        "equilibrium_miss_ps": zero * 1e12,
        "charge_slope_fc_per_ps": slope_fc_per_ps,
        "power_spread_uw": abs(runs["plus"]["power_w"] - runs["minus"]["power_w"]) * 1e6,
        "fb_ref_plus_ps": float(np.mean(runs["plus"]["fb_ref"])) * 1e12,
        "fb_ref_minus_ps": float(np.mean(runs["minus"]["fb_ref"])) * 1e12,
        "fb_ref_spread_ps": max(float(np.ptp(run["fb_ref"])) for run in runs.values()) * 1e12,
        "band": band,
        "oscillator_points": oscillator_points,
        "vctrl_lock": vctrl,
        "vctrl_dip_mv": dip * 1e3,
        "loop_offset_mhz": (sweep["f_equilibrium"] - np.polyval(curve, v_sweep)) / 1e6,
        "sweep_miss_mhz": (f_first - F_TARGET) / 1e6,
        "calibration_start_ps": placed * 1e12,
        "equilibrium_shift_ps": shift * 1e12,
        "pump_charge_peak_fc": sweep["amplitude"] * 1e15,
        "pump_charge_offset_fc": sweep["offset"] * 1e15,
        "sampler_frequency_ripple_mhz": sweep["f_ripple"] / 1e6,
        "cpu_s": spice.cpu_seconds(),
    }
    spice.print_figures(figures, "lock")


if __name__ == "__main__":
    spice.bench_main(main, "lock")
