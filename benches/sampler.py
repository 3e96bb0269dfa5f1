#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sim.measure import (crossings, fit_sine_phase, fourier_fit, fourier_shift, fourier_slope,  # noqa: E402
                         fourier_value, read_wrdata, rising_zero)
from sim.spice import (BenchError, bench_main, corner_files, corner_vdd, cpu_seconds, print_figures, run,  # noqa: E402
                       run_folder)

F_OSC = 7.75e9
T_REF = 4e-9
AMPLITUDE = 0.29          # tank peak a side (vco bench: 585 mV differential at 7.75 GHz)
RTANK = 250.0             # tank source resistance a side
STEPS = 12                # REF delays over one oscillator period
TMAX = 3e-12              # largest time step
MODEL_STEPS = 8           # the model's sweep: the charge curve's three harmonics with a point to spare
MODEL_TMAX = 3e-12          # the model's runs at the lock voltage: 4 ps stopped on a time step too small at fast
CYCLES = 2                # REF cycles a step: the first shows the memory of the last sample
START = 2                 # cycles after power-up, before the sweep
EDGE = 30e-12             # source edge, before the kit buffer
IB = 50e-6
VMID = 0.6                 # the filter's hold voltage in the sampler bench
HARMONICS = 3             # of the charge against phase: the curve is flatter at its peaks than a sine


def ref_delay(cycle, f_osc=F_OSC, steps=STEPS):
    return min(max(cycle - START, 0) // CYCLES, steps - 1) / (f_osc * steps)


def measured(step):
    return START + step * CYCLES + CYCLES - 1


def pwl_ref(cycles, vdd, f_osc=F_OSC, steps=STEPS):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = cycle * T_REF + 1e-9 + ref_delay(cycle, f_osc, steps)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def pwl_clear(cycles, vdd, f_osc=F_OSC, steps=STEPS):
    """WCLR pulse 0.6 ns ahead of each measured REF edge, after the previous flag clock."""
    points = [(0.0, 0.0)]
    for step in range(steps):
        cycle = measured(step)
        start = cycle * T_REF + ref_delay(cycle, f_osc, steps) + 0.4e-9
        points += [(start, 0.0), (start + EDGE, vdd), (start + 0.3e-9, vdd), (start + 0.3e-9 + EDGE, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(header, netlist, vdd, f_osc=F_OSC, amplitude=AMPLITUDE, rtank=RTANK, steps=STEPS, tmax=TMAX, digits=None,
         vctrl=VMID, ib=(IB, IB)):
    """The sampler on a sine tank of f_osc and amplitude (peak a side) behind rtank a side, REF
    delayed in steps over one oscillator period, the filter held at vctrl, spd and sscp biased
    with the currents ib."""
    cycles = START + steps * CYCLES + 1
    bias = f"""Ispd vdd_drive ib_spd {ib[0]:.6g}
Isscp vdd_drive ib_sscp {ib[1]:.6g}"""
    stop = cycles * T_REF + 0.5e-9
    # wrdata's default six digits repeat time points beyond 10 ns once the step is a few ps
    precision = f"option numdgt={digits}\n" if digits else ""
    return f"""* sampler bench
.include {header}
.include {netlist}

* SUPPLIES AND BIAS, RAMPED: THE RUN STARTS FROM POWER-UP
Vspd vdd_spd 0 PWL(0 0 1n {{vdd}})
Vsscp vdd_sscp 0 PWL(0 0 1n {{vdd}})
Vdrive vdd_drive 0 PWL(0 0 1n {{vdd}})
Vvcc vcc 0 PWL(0 0 1n {{vcc}})
{bias}

* TANK: {rtank:g} ohm a side
Vtankp tank_p vcc SIN(0 {amplitude:.6g} {f_osc:.10g} 0 0 0)
Vtankn tank_n vcc SIN(0 {amplitude:.6g} {f_osc:.10g} 0 0 180)
Rtankp tank_p meter_p {rtank:g}
Rtankn tank_n meter_n {rtank:g}
Vmeterp meter_p TP 0
Vmetern meter_n TN 0

* REF AND CONTROLS THROUGH KIT BUFFERS
Vref ref_source 0 PWL({pwl_ref(cycles, vdd, f_osc, steps)})
Xref REF ref_source vdd_drive 0 sg13g2_buf_1
Vclear clear_source 0 PWL({pwl_clear(cycles, vdd, f_osc, steps)})
Xclear WCLR clear_source vdd_drive 0 sg13g2_buf_1
Xen EN vdd_drive vdd_drive 0 sg13g2_buf_1
Xg0 G0 vdd_drive vdd_drive 0 sg13g2_buf_1
Xg1 G1 vdd_drive vdd_drive 0 sg13g2_buf_1
Xg2 G2 0 vdd_drive 0 sg13g2_buf_1
Xsleep SLEEP 0 vdd_drive 0 sg13g2_buf_1

* BLOCKS
Xspd TP TN REF SP SN PUL WIN WCLR EN ib_spd vcc vdd_spd 0 spd
Xsscp SP SN PUL pump G0 G1 G2 EN SLEEP ib_sscp vdd_sscp 0 sscp

* LOOP FILTER
Vpump pump VCTRL 0
XR1 VCTRL c1 0 rppd w=1e-6 l=34.3e-6 m=1 b=0
XC1 c1 0 cap_cmim w=193.2e-6 l=193.2e-6 m=1
XC2 VCTRL 0 cap_cmim w=32.66e-6 l=32.66e-6 m=1
Rhold c1 hold 10k
Vhold hold 0 {vctrl:.6g}
.ic v(VCTRL)={vctrl:.6g} v(c1)={vctrl:.6g} v(xc1.1)={vctrl:.6g} v(xc2.1)={vctrl:.6g}

* no DC point: with REF low the hold nodes float, and the DC solution failed at some corners
.options method=trap
.control
tran {tmax / 2 * 1e12:g}p {stop:.5e} 0 {tmax * 1e12:g}p uic
set wr_vecnames
set wr_singlescale
{precision}wrdata sampler.dat v(TP) v(TN) i(Vmeterp) i(Vmetern) v(SP) v(SN) v(PUL) v(REF) v(WIN) v(xspd.trk) i(Vpump) v(VCTRL) v(c1) i(Vspd) i(Vsscp) v(xspd.sph) v(WCLR)
.endc
.end
"""


def window_mean(t, y, start, stop):
    mask = (t >= start) & (t <= stop)
    return np.trapezoid(y[mask], t[mask]) / (t[mask][-1] - t[mask][0])


def capacitance(t, v, i, start, stop):
    """Least-squares C and G of i = C dv/dt + G (v - mean) over one window."""
    mask = (t >= start) & (t <= stop)
    tt, vv, ii = t[mask], v[mask], i[mask]
    dv = np.gradient(vv, tt)
    basis = np.vstack([dv, vv - vv.mean(), np.ones_like(vv)]).T
    weights = np.sqrt(np.gradient(tt))
    coef = np.linalg.lstsq(basis * weights[:, None], ii * weights, rcond=None)[0]
    return coef[0]


def analyse(columns, vdd, f_osc=F_OSC, steps=STEPS):
    t_osc = 1 / f_osc
    col = {name.lower(): values for name, values in columns.items()}
    t = col["time"]
    half = vdd / 2
    ref_rise = crossings(t, col["v(ref)"], half, "rise")
    trk_fall = crossings(t, col["v(xspd.trk)"], half, "fall")
    trk_rise = crossings(t, col["v(xspd.trk)"], half, "rise")
    pul_rise = crossings(t, col["v(pul)"], half, "rise")
    pul_fall = crossings(t, col["v(pul)"], half, "fall")
    tank_rise = crossings(t, col["v(tp)"] - col["v(tn)"], 0.0, "rise")
    current = col["i(vpump)"]
    charge = np.concatenate([[0], np.cumsum(np.diff(t) * 0.5 * (current[1:] + current[:-1]))])
    held_v = col["v(sp)"] - col["v(sn)"]

    def cycle_charge(edge):
        begin = edge - 0.5e-9
        return np.interp(begin + T_REF, t, charge) - np.interp(begin, t, charge)

    phase, held, q_cycle, q_first, flags, t_sample, widths, c_track, c_hold = [], [], [], [], [], [], [], [], []
    for step in range(steps):
        cycle = measured(step)
        nominal = cycle * T_REF + 1e-9 + ref_delay(cycle, f_osc, steps)
        edge = ref_rise[np.argmin(abs(ref_rise - nominal))]
        sample = trk_fall[trk_fall > edge][0]
        start = pul_rise[pul_rise > sample][0]
        stop = pul_fall[pul_fall > start][0]
        widths.append(stop - start)
        held.append(window_mean(t, held_v, start, stop))
        q_cycle.append(cycle_charge(edge))
        q_first.append(cycle_charge(edge - T_REF))
        phase.append(sample - tank_rise[np.argmin(abs(tank_rise - sample))])
        t_sample.append(sample - edge)
        open_ = trk_rise[trk_rise < sample][-1]
        for side in ("p", "n"):
            v, i = col[f"v(t{side})"], col[f"i(vmeter{side})"]
            c_track.append(capacitance(t, v, i, open_ + 15e-12, sample - 10e-12))
            span = sample - 25e-12 - open_
            c_hold.append(capacitance(t, v, i, sample + 1.5e-9, sample + 1.5e-9 + span))
        # the flag takes a sample's decision on the next REF edge; read it before the next clear
        flags.append(np.interp(edge + T_REF + 1.5e-9, t, col["v(win)"]) > half)

    phase, held, q_cycle, q_first = map(np.array, (phase, held, q_cycle, q_first))
    theta = 2 * np.pi * phase / t_osc
    amplitude, _, _ = fit_sine_phase(theta, held)
    # stable zero of the charge, on its rising side, and the slope there
    curve = fourier_fit(theta, q_cycle, min(HARMONICS, (steps - 2) // 2))
    theta_zero = rising_zero(curve)
    slope = float(fourier_slope(curve, theta_zero))
    lag_zero = ((theta_zero + np.pi) % (2 * np.pi) - np.pi) * t_osc / (2 * np.pi)
    swing = fourier_value(curve, np.linspace(0, 2 * np.pi, 720, endpoint=False))

    window = window_mean(t, col["v(xspd.sph)"] - col["v(sp)"], START * T_REF, t[-1])
    # the pump's linear range, and at least four samples: a sweep of 8 delays can leave only the
    # two near zero inside 0.6 of the swing, too close together for a slope
    inner = np.abs(held) < amplitude * 0.6
    inner[np.argsort(np.abs(held))[:4]] = True
    q_slope, q_zero = np.polyfit(held[inner], q_cycle[inner], 1)
    gm = q_slope / np.mean(widths)
    guard = 0.015
    errors = sum(1 for v, f in zip(held, flags) if abs(abs(v) - window) > guard and f != (abs(v) > window))

    settled = t >= START * T_REF
    power_spd = vdd * (-window_mean(t[settled], col["i(vspd)"][settled], t[settled][0], t[-1]) + IB)
    power_sscp = vdd * (-window_mean(t[settled], col["i(vsscp)"][settled], t[settled][0], t[-1]) + IB)
    figures = {
        "as_mv": 1e3 * amplitude,
        "kss_ua_per_rad": 1e6 * slope / T_REF,
        "tp_ps": 1e12 * np.mean(widths),
        "win_mv": 1e3 * window,
        "win_errors": errors,
        "gm_us": 1e6 * gm,
        "charge_offset_fc": 1e15 * q_zero,
        "charge_peak_fc": 1e15 * float(swing.max()),
        "charge_trough_fc": 1e15 * float(swing.min()),
        "zero_held_mv": -1e3 * q_zero / q_slope,
        "memory_fc": 1e15 * np.max(np.abs(q_first - q_cycle)[inner]),
        "offset_ps": 1e12 * (np.mean(t_sample) - lag_zero),
        "sample_delay_ps": 1e12 * np.mean(t_sample),
        "load_change_ff": 1e15 * (np.mean(c_track) - np.mean(c_hold)),
        "load_ff": 1e15 * np.mean(c_hold),
        "p_spd_mw": 1e3 * power_spd,
        "p_sscp_mw": 1e3 * power_sscp,
    }
    table = np.vstack([phase * 1e12, held * 1e3, q_cycle * 1e15, q_first * 1e15, flags]).T
    return figures, table, fourier_shift(curve, theta_zero)


def single_times(path):
    """A copy of a wrdata file with each time point once: at a 4 ps step ngspice writes a few
    breakpoints twice, with the same time to 12 digits."""
    lines = Path(path).read_text().splitlines()
    kept, last = lines[:1], -np.inf
    for line in lines[1:]:
        fields = line.split()
        if fields and float(fields[0]) <= last:
            continue
        kept.append(line)
        last = float(fields[0]) if fields else last
    single = Path(path).with_suffix(".single.dat")
    single.write_text("\n".join(kept) + "\n")
    return single


def bias_currents(header, netlist, folder):
    """The bias cell's currents for spd and sscp at this corner (A), each into an input device
    like the blocks', the cell's other outputs loaded the same way."""
    text = f"""* bias cell outputs into their blocks' input devices
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
xbias ibvco ibbuf ibpre ibspd ibss ibcp vmid vdd vcc vdd 0 bias
xqvco ibvco ibvco 0 0 npn13G2 Nx=1
xqbuf ibbuf ibbuf 0 0 npn13G2 Nx=1
xqpre ibpre ibpre 0 0 npn13G2 Nx=1
vmspd ibspd ibspd_in 0
xmspd ibspd_in ibspd_in 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vmss ibss ibss_in 0
xmss ibss_in ibss_in 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmcp ibcp ibcp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.control
op
echo bias_currents $&i(vmspd) $&i(vmss)
.endc
.end
"""
    log = run(text, folder, "bias")
    found = re.search(r"^bias_currents\s+(\S+)\s+(\S+)", log, re.M)
    if not found:
        raise BenchError("the bias cell's operating point printed no currents")
    currents = (float(found.group(1)), float(found.group(2)))
    if not all(10e-6 < i < 200e-6 for i in currents):
        raise BenchError(f"bias currents {currents} out of any sense")
    return currents


def kss(header, netlist, folder, f_osc, amplitude, rtank, vctrl, steps=MODEL_STEPS, tmax=MODEL_TMAX):
    """Sampler gain K_ss [A/rad of oscillator phase] from the sampler bench's deck on a sine tank
    of the corner's frequency and amplitude, behind the tank's resistance, at the loop's operating
    point: the filter at the lock point's vctrl, spd and sscp fed the bias cell's currents at this
    corner. Also the held common mode (V) for the g_m codes. (The bias cell itself does not start
    in this deck's ramp from power-up: its run stopped on a time step too small at 35 ns.)"""
    vdd = corner_vdd()
    ib = bias_currents(header, netlist, Path(folder) / "bias")
    run(deck(header, netlist, vdd, f_osc, amplitude, rtank, steps, tmax, digits=12, vctrl=vctrl, ib=ib),
        folder, "sampler")
    columns = read_wrdata(single_times(Path(folder) / "sampler.dat"))
    figures, _, curve = analyse(columns, vdd, f_osc, steps)
    figures["curve"] = curve
    col = {name.lower(): values for name, values in columns.items()}
    settled = col["time"] >= START * T_REF
    figures["common_mode_v"] = float(np.mean(col["v(sp)"][settled] + col["v(sn)"][settled]) / 2)
    return figures


CODE_STEP = 0.02           # SP - SN either side of zero for the g_m codes


def gm_codes(header, netlist, folder, common_mode, vctrl):
    """sscp's g_m [S] for codes 0..7 at DC: SP - SN at +-CODE_STEP about common_mode, PUL high,
    VCTRL forced at vctrl; the difference of the two output currents cancels the pump's offset."""
    vdd = corner_vdd()
    lines = []
    for code in range(8):
        for bit in range(3):
            lines.append(f"alter vg{bit} dc={vdd if code >> bit & 1 else 0}")
        for sign in (1, -1):
            lines += [f"alter vsp dc={sign * CODE_STEP / 2:.6g}", f"alter vsn dc={-sign * CODE_STEP / 2:.6g}",
                      "op", f"echo gm {code} {sign} $&i(vforce)"]
    text = f"""* sscp g_m by code
.include {header}
.include {netlist}
vvdd vdd 0 {vdd}
isscp vdd ib_sscp {IB}
vcm cm 0 {common_mode:.6g}
vsp SP cm 0
vsn SN cm 0
vforce VCTRL 0 {vctrl:.6g}
vg0 g0_source 0 0
vg1 g1_source 0 0
vg2 g2_source 0 0
xg0 G0 g0_source vdd 0 sg13g2_buf_1
xg1 G1 g1_source vdd 0 sg13g2_buf_1
xg2 G2 g2_source vdd 0 sg13g2_buf_1
xpul PUL vdd vdd 0 sg13g2_buf_1
xen EN vdd vdd 0 sg13g2_buf_1
xsleep SLEEP 0 vdd 0 sg13g2_buf_1
Xsscp SP SN PUL VCTRL G0 G1 G2 EN SLEEP ib_sscp vdd 0 sscp
.control
""" + "\n".join(lines) + "\n.endc\n.end\n"
    log = run(text, folder, "gm_codes")
    currents = {}
    for fields in (line.split() for line in log.splitlines()):
        if len(fields) == 4 and fields[0] == "gm":
            currents[int(fields[1]), int(fields[2])] = float(fields[3])
    if len(currents) != 16:
        raise BenchError(f"g_m run printed {len(currents)} of 16 currents")
    # i(vforce) is the current the pump drives into VCTRL
    return [(currents[code, 1] - currents[code, -1]) / (2 * CODE_STEP) for code in range(8)]


def main():
    header, netlist = corner_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    folder = run_folder("sampler")
    run(deck(header, netlist, vdd, digits=12), folder, "sampler")
    figures, table, _ = analyse(read_wrdata(single_times(folder / "sampler.dat")), vdd)
    np.savetxt(folder / "sweep.txt", table, fmt="%.4g", header="lag_ps held_mv charge_fc first_cycle_charge_fc win")
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures, "sampler", 4)


if __name__ == "__main__":
    bench_main(main, "sampler")
