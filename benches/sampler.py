#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.spice import SpiceError, corner_files, run, run_folder  # noqa: E402

F_OSC = 7.75e9
T_OSC = 1 / F_OSC
T_REF = 4e-9
AMPLITUDE = 0.6           # tank peak a side
STEPS = 16                # REF delays over one oscillator period
CYCLES = 2                # REF cycles a step: the pump keeps some memory of the last sample
START = 3                 # cycles after power-up, before the sweep
EDGE = 30e-12             # source edge, before the kit buffer
IB = 50e-6


def ref_delay(cycle):
    return min(max(cycle - START, 0) // CYCLES, STEPS - 1) * T_OSC / STEPS


def measured(step):
    return START + step * CYCLES + CYCLES - 1


def pwl_ref(cycles, vdd):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = cycle * T_REF + 1e-9 + ref_delay(cycle)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def pwl_clear(cycles, vdd):
    """WCLR pulse 0.6 ns ahead of each measured REF edge, after the previous flag clock."""
    points = [(0.0, 0.0)]
    for step in range(STEPS):
        cycle = measured(step)
        start = cycle * T_REF + ref_delay(cycle) + 0.4e-9
        points += [(start, 0.0), (start + EDGE, vdd), (start + 0.3e-9, vdd), (start + 0.3e-9 + EDGE, 0.0)]
    return " ".join(f"{t:.5e} {v:.4g}" for t, v in points)


def deck(header, netlist, vdd):
    cycles = START + STEPS * CYCLES + 1
    stop = cycles * T_REF + 0.5e-9
    return f"""* sampler bench
.include {header}
.include {netlist}

* SUPPLIES AND BIAS, RAMPED: THE RUN STARTS FROM POWER-UP
Vspd vdd_spd 0 PWL(0 0 1n {{vdd}})
Vsscp vdd_sscp 0 PWL(0 0 1n {{vdd}})
Vdrive vdd_drive 0 PWL(0 0 1n {{vdd}})
Vvcc vcc 0 PWL(0 0 1n {{vcc}})
Ispd vdd_drive ib_spd {IB}
Isscp vdd_drive ib_sscp {IB}

* TANK: 250 ohm a side
Vtankp tank_p vcc SIN(0 {AMPLITUDE} {F_OSC} 0 0 0)
Vtankn tank_n vcc SIN(0 {AMPLITUDE} {F_OSC} 0 0 180)
Rtankp tank_p meter_p 250
Rtankn tank_n meter_n 250
Vmeterp meter_p TP 0
Vmetern meter_n TN 0

* REF AND CONTROLS THROUGH KIT BUFFERS
Vref ref_source 0 PWL({pwl_ref(cycles, vdd)})
Xref REF ref_source vdd_drive 0 sg13g2_buf_1
Vclear clear_source 0 PWL({pwl_clear(cycles, vdd)})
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
Vhold hold 0 0.6
.ic v(VCTRL)=0.6 v(c1)=0.6 v(xc1.1)=0.6 v(xc2.1)=0.6

* no DC point: with REF low the hold nodes float, and the DC solution failed at some corners
.options method=trap
.control
tran 1p {stop:.5e} 0 2p uic
wrdata sampler.dat v(TP) v(TN) i(Vmeterp) i(Vmetern) v(SP) v(SN) v(PUL) v(REF) v(WIN) v(xspd.trk) i(Vpump) v(VCTRL) v(c1) i(Vspd) i(Vsscp) v(xspd.sph) v(WCLR)
.endc
.end
"""


def crossings(t, y, level, rising=True):
    s = np.sign(y - level)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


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


def analyse(data, vdd):
    t = data[:, 0]
    col = {name: data[:, 2 * k + 1] for k, name in enumerate(
        ["tp", "tn", "itp", "itn", "sp", "sn", "pul", "ref", "win", "trk", "ipump", "vctrl", "c1",
         "ispd", "isscp", "sph", "clear"])}
    half = vdd / 2
    ref_rise = crossings(t, col["ref"], half)
    trk_fall = crossings(t, col["trk"], half, rising=False)
    pul_rise = crossings(t, col["pul"], half)
    pul_fall = crossings(t, col["pul"], half, rising=False)
    tank_rise = crossings(t, col["tp"] - col["tn"], 0.0)
    trk_rise = crossings(t, col["trk"], half)
    charge = np.concatenate([[0], np.cumsum(np.diff(t) * 0.5 * (col["ipump"][1:] + col["ipump"][:-1]))])

    phase, held, q_cycle, flags, t_sample, widths, c_track, c_hold = [], [], [], [], [], [], [], []
    for step in range(STEPS):
        values, charges, lags, samples = [], [], [], []
        for cycle in (measured(step),):
            nominal = cycle * T_REF + 1e-9 + ref_delay(cycle)
            edge = ref_rise[np.argmin(abs(ref_rise - nominal))]
            sample = trk_fall[trk_fall > edge][0]
            start = pul_rise[pul_rise > sample][0]
            stop = pul_fall[pul_fall > start][0]
            widths.append(stop - start)
            values.append(window_mean(t, col["sp"] - col["sn"], start, stop))
            begin = edge - 0.5e-9
            charges.append(np.interp(begin + T_REF, t, charge) - np.interp(begin, t, charge))
            crossing = tank_rise[np.argmin(abs(tank_rise - sample))]
            lags.append(sample - crossing)
            samples.append(sample - edge)
            open_ = trk_rise[trk_rise < sample][-1]
            for side in ("p", "n"):
                v, i = col["t" + side], col["it" + side]
                c_track.append(capacitance(t, v, i, open_ + 15e-12, sample - 10e-12))
                span = sample - 25e-12 - open_
                c_hold.append(capacitance(t, v, i, sample + 1.5e-9, sample + 1.5e-9 + span))
        phase.append(np.mean(lags))
        held.append(np.mean(values))
        q_cycle.append(np.mean(charges))
        t_sample.append(np.mean(samples))
        flags.append(np.interp(edge + 3.3e-9, t, col["win"]) > half)

    phase, held, q_cycle = np.array(phase), np.array(held), np.array(q_cycle)
    theta = 2 * np.pi * phase / T_OSC
    basis = np.vstack([np.sin(theta), np.cos(theta), np.ones_like(theta)]).T
    a_v, b_v, c_v = np.linalg.lstsq(basis, held, rcond=None)[0]
    a_q, b_q, c_q = np.linalg.lstsq(basis, q_cycle, rcond=None)[0]
    amplitude = np.hypot(a_v, b_v)
    # stable zero of the charge: Q = R sin(theta + beta) + c, rising
    r_q, beta = np.hypot(a_q, b_q), np.arctan2(b_q, a_q)
    theta_zero = np.arcsin(-c_q / r_q) - beta
    slope = r_q * np.cos(theta_zero + beta)
    lag_zero = (theta_zero + np.pi) % (2 * np.pi) - np.pi
    lag_zero *= T_OSC / (2 * np.pi)

    window = window_mean(t, col["sph"] - col["sp"], START * T_REF, t[-1])
    inner = np.abs(held) < amplitude * 0.6
    gm = np.polyfit(held[inner], q_cycle[inner], 1)[0] / np.mean(widths)
    guard = 0.015
    errors = sum(1 for v, f in zip(held, flags) if abs(abs(v) - window) > guard and f != (abs(v) > window))

    settled = t >= START * T_REF
    power_spd = vdd * (-window_mean(t[settled], col["ispd"][settled], t[settled][0], t[-1]) + IB)
    power_sscp = vdd * (-window_mean(t[settled], col["isscp"][settled], t[settled][0], t[-1]) + IB)
    figures = {
        "as_mv": 1e3 * amplitude,
        "kss_ua_per_rad": 1e6 * slope / T_REF,
        "tp_ps": 1e12 * np.mean(widths),
        "win_mv": 1e3 * window,
        "win_errors": errors,
        "gm_us": 1e6 * gm,
        "offset_ps": 1e12 * (np.mean(t_sample) - lag_zero),
        "sample_delay_ps": 1e12 * np.mean(t_sample),
        "load_change_ff": 1e15 * (np.mean(c_track) - np.mean(c_hold)),
        "load_ff": 1e15 * np.mean(c_hold),
        "p_spd_mw": 1e3 * power_spd,
        "p_sscp_mw": 1e3 * power_sscp,
    }
    table = np.vstack([phase * 1e12, held * 1e3, q_cycle * 1e15, flags]).T
    return figures, table


def main():
    header, netlist = corner_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    folder = run_folder("sampler")
    started = os.times()
    run(deck(header, netlist, vdd), folder, "sampler")
    used = os.times()
    cpu = (used.children_user - started.children_user) + (used.children_system - started.children_system)
    figures, table = analyse(np.loadtxt(folder / "sampler.dat"), vdd)
    np.savetxt(folder / "sweep.txt", table, fmt="%.4g", header="lag_ps held_mv charge_fc win")
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, IndexError, ValueError) as error:
        print(f"sampler bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
