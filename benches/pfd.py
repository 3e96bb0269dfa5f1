"""Phase detector bench: pfd_dz swept through zero offset, then the helper pump fll_cp.

Prints name = number lines."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

T_REF = 4e-9          # 250 MHz
T0 = 3e-9             # first REF edge, after the supply ramp
EDGE = 40e-12         # stimulus edges before the kit buffers


def crossings(t, v, level, rising=True):
    above = v > level
    idx = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def load(folder, name, columns):
    data = np.loadtxt(Path(folder) / f"{name}.txt")
    return data[:, 0], {c: data[:, 2 * i + 1] for i, c in enumerate(columns)}


def deck(title, body, header, netlist):
    # the supply ramps from zero, so the operating point is trivial and the flops start cleared
    options = ".option rshunt=1e10"
    return "\n".join([title, f".include {header}", f".include {netlist}", options, body, ".end", ""])


def stimulus(node, source):
    """Logic-level stimulus through a kit buffer, as the logic would drive it."""
    return f"xbuffer_{node} {node} {source} vdd 0 sg13g2_buf_1"


def pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def clock(edges):
    """Rising edges at the given times, 2 ns high."""
    points = [(0, 0)]
    for t in edges:
        points += [(t, 0), (t + EDGE, "{vdd}"), (t + T_REF / 2, "{vdd}"), (t + T_REF / 2 + EDGE, 0)]
    return pwl(points)


def pulses(starts, width):
    points = [(0, 0)]
    for t in starts:
        points += [(t, 0), (t + EDGE, "{vdd}"), (t + width, "{vdd}"), (t + width + EDGE, 0)]
    return pwl(points)


def pfd_run(header, netlist, folder, offsets, dzsel, name):
    """One cycle a FB offset; FLAG is cleared late in each cycle and read just before."""
    n = len(offsets)
    refs = [T0 + k * T_REF for k in range(n)]
    fbs = [r + o for r, o in zip(refs, offsets)]
    clears = [r + 2.9e-9 for r in refs]
    levels = [(0, 0)]
    for k, d in enumerate(dzsel):
        if k == 0 or d != dzsel[k - 1]:
            level = "{vdd}" if d else 0
            t = refs[k] - 1.2e-9
            levels += [(t, 0 if d else "{vdd}"), (t + EDGE, level)]
    body = f"""
vdd vdd 0 pwl(0 0 1n {{vdd}})
vsupply vdd_dut 0 pwl(0 0 1n {{vdd}})
vref ref_source 0 pwl({clock(refs)})
vfb fb_source 0 pwl({clock(fbs)})
vclr clr_source 0 pwl({pulses(clears, 0.4e-9)})
vdzsel dzsel_source 0 pwl({pwl(levels)})
ven en_source 0 pwl(0 0 1n {{vdd}})
{stimulus('ref', 'ref_source')}
{stimulus('fb', 'fb_source')}
{stimulus('clr', 'clr_source')}
{stimulus('dzsel', 'dzsel_source')}
{stimulus('en', 'en_source')}
xdut ref fb up dn flag clr dzsel en vdd_dut 0 pfd_dz
* loads: fll_cp switch gates and wire
cup up 0 10f
cdn dn 0 10f
cflag flag 0 10f
.control
set num_threads=1
tran 10p {T0 + n * T_REF:.4e} 0 20p
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(flag) v(clr) v(xdut.upraw) v(xdut.dnraw) i(vsupply)
.endc"""
    spice.run(deck(f"pfd_dz {name}", body, header, netlist), folder, name)
    t, s = load(folder, name, ["ref", "fb", "up", "dn", "flag", "clr", "upraw", "dnraw", "supply"])
    return t, s, refs


def widths(t, v, level, refs):
    """Time above level in each cycle, counted from 1.5 ns before its REF edge."""
    rises, falls = crossings(t, v, level), crossings(t, v, level, False)
    out = []
    for r in refs:
        a, b = r - 1.5e-9, r + T_REF - 1.5e-9
        total = 0.0
        for x in rises[(rises >= a) & (rises < b)]:
            after = falls[falls > x]
            total += (min(after[0], b) if after.size else b) - x
        out.append(total)
    return np.array(out)


def edge_times(t, v, level, refs):
    rises = crossings(t, v, level)
    return np.array([rises[(rises >= r - 1.5e-9) & (rises < r + T_REF - 1.5e-9)][0] for r in refs])


def threshold(x, w):
    """Smallest |x| on one side with a pulse, as the midpoint to the last point without one."""
    order = np.argsort(np.abs(x))
    x, w = x[order], w[order]
    hit = np.nonzero(w > 0)[0]
    if hit.size == 0:
        raise spice.SpiceError("no pulse on one side of the sweep")
    i = hit[0]
    return abs(x[i]) if i == 0 else 0.5 * (abs(x[i]) + abs(x[i - 1]))


def pfd(header, netlist, folder, vdd):
    half = vdd / 2
    # balance: the FB offset at which both raw outputs rise together
    probe = [250e-12] * 3
    t, s, refs = pfd_run(header, netlist, folder, probe, [0] * 3, "pfd_balance")
    skew = edge_times(t, s["upraw"], half, refs) - edge_times(t, s["dnraw"], half, refs)
    balance = probe[-1] + skew[-1]

    # sweep around the balance: fine near DZ_h, 10 ps over the DZ_f range
    fine = np.arange(-60, 61, 5)
    outer = np.concatenate([np.arange(100, 401, 10), -np.arange(100, 401, 10)])
    coarse = np.array([-90, -75, 75, 90])
    low = np.sort(np.concatenate([fine, outer, coarse])) * 1e-12
    high = np.sort(np.concatenate([outer, np.array([-60, -30, 0, 30, 60])])) * 1e-12
    x = np.concatenate([low, high])
    t, s, refs = pfd_run(header, netlist, folder, list(balance + x), [0] * low.size + [1] * high.size, "pfd_sweep")
    up, dn = widths(t, s["up"], half, refs), widths(t, s["dn"], half, refs)
    flag_at = [np.interp(r + 2.8e-9, t, s["flag"]) > half for r in refs]
    flag = np.array(flag_at, dtype=float)
    raw_up, raw_dn = widths(t, s["upraw"], half, refs), widths(t, s["dnraw"], half, refs)

    sel_low, sel_high = np.arange(x.size) < low.size, np.arange(x.size) >= low.size
    out = {}
    dz = {}
    for label, sel in (("h", sel_low), ("f", sel_high)):
        xs = x[sel]
        dz[f"{label}_up"] = threshold(xs[xs > 0], up[sel][xs > 0])
        dz[f"{label}_dn"] = threshold(xs[xs < 0], dn[sel][xs < 0])
        # a pulse on the wrong side is a sign error
        out[f"wrong_sign_{label}"] = int(np.sum(up[sel][xs < 0] > 0) + np.sum(dn[sel][xs > 0] > 0))
    flag_up = threshold(x[x > 0], flag[x > 0])
    flag_dn = threshold(x[x < 0], flag[x < 0])
    out["replica_ps"] = 1e12 * balance
    out["dz_h_up_ps"] = 1e12 * dz["h_up"]
    out["dz_h_dn_ps"] = 1e12 * dz["h_dn"]
    out["dz_h_ps"] = 1e12 * min(dz["h_up"], dz["h_dn"])
    out["dz_h_max_ps"] = 1e12 * max(dz["h_up"], dz["h_dn"])
    out["dz_f_up_ps"] = 1e12 * dz["f_up"]
    out["dz_f_dn_ps"] = 1e12 * dz["f_dn"]
    out["dz_f_ps"] = 1e12 * min(dz["f_up"], dz["f_dn"])
    out["dz_f_max_ps"] = 1e12 * max(dz["f_up"], dz["f_dn"])
    out["dz_flag_up_ps"] = 1e12 * flag_up
    out["dz_flag_dn_ps"] = 1e12 * flag_dn
    out["dz_flag_ps"] = 1e12 * min(flag_up, flag_dn)
    out["dz_flag_max_ps"] = 1e12 * max(flag_up, flag_dn)
    zero = np.argmin(np.abs(x[sel_low]))
    out["reset_pulse_ps"] = 1e12 * min(raw_up[zero], raw_dn[zero])
    span = (t > refs[0]) & (t < refs[-1])
    out["pfd_power_uw"] = 1e6 * vdd * -np.trapezoid(s["supply"][span], t[span]) / (t[span][-1] - t[span][0])
    np.savetxt(Path(folder) / "pfd_transfer.txt", np.column_stack([x * 1e12, np.r_[np.zeros(low.size), np.ones(high.size)],
               up * 1e12, dn * 1e12, flag]), header="offset_ps dzsel up_ps dn_ps flag", fmt="%.2f")
    return out


def main():
    header, netlist = spice.corner_files()
    folder = spice.run_folder("pfd")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    figures = pfd(header, netlist, folder, vdd)
    if os.environ.get("PFD_SKIP_PUMP") is None and "fll_cp" in Path(netlist).read_text().lower():
        figures.update(pump(header, netlist, folder, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def pump(header, netlist, folder, vdd):
    """Pump currents into the loop filter near 0.6 V, then VCTRL leakage in standby."""
    common = f"""
vsupply vdd_dut 0 {{vdd}}
ibias vdd_dut ib 50u
vmid_source mid_source 0 0.6
rmid mid_source vmid 1k
cmid vmid 0 1p
{stimulus('up', 'up_source')}
{stimulus('dn', 'dn_source')}
{stimulus('preset', 'preset_source')}
{stimulus('sleep', 'sleep_source')}
{stimulus('en', 'en_source')}
xdut up dn preset vmid vctrl sleep en ib vdd_dut 0 fll_cp"""
    body = f"""
vdd vdd 0 {{vdd}}
vup up_source 0 pwl(0 0 20n 0 20.04n {{vdd}} 40n {{vdd}} 40.04n 0)
vdn dn_source 0 pwl(0 0 60n 0 60.04n {{vdd}} 80n {{vdd}} 80.04n 0)
vpreset preset_source 0 0
vsleep sleep_source 0 0
ven en_source 0 {{vdd}}
{common}
* loop filter: R1 9 kohm, C1 56 pF, C2 1.6 pF
vsense vctrl filter 0
xr1 filter zero 0 rppd w=1e-6 l=34e-6 m=1 b=0
xc1 zero 0 cap_cmim w=193e-6 l=193e-6 m=1
xc2 filter 0 cap_cmim w=32.7e-6 l=32.7e-6 m=1
.ic v(filter)=0.6 v(zero)=0.6 v(vctrl)=0.6
.control
set num_threads=1
tran 50p 100n 0 200p
wrdata pump.txt i(vsense) v(vctrl) i(vsupply) v(xdut.dump)
.endc"""
    spice.run(deck("fll_cp into the loop filter", body, header, netlist), folder, "pump")
    t, s = load(folder, "pump", ["i", "vctrl", "supply", "dump"])

    def charge(a, b):
        sel = (t >= a) & (t <= b)
        return np.trapezoid(s["i"][sel], t[sel])

    idle = charge(5e-9, 18e-9) / 13e-9
    out = {}
    out["i_up_ua"] = 1e6 * -(charge(19e-9, 44e-9) - idle * 25e-9) / 20e-9
    out["i_dn_ua"] = 1e6 * (charge(59e-9, 84e-9) - idle * 25e-9) / 20e-9
    sel = (t > 5e-9) & (t < 18e-9)
    out["pump_idle_ua"] = 1e6 * idle
    out["pump_power_uw"] = 1e6 * vdd * -np.mean(s["supply"][sel])
    late = t > 15e-9
    out["dump_error_mv"] = 1e3 * np.max(np.abs(s["dump"][late] - s["vctrl"][late]))

    # standby: VCTRL forced at each end of the window, every input state held
    states = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 1, 1)]
    lines = []
    for temp in ("",):
        for vc in (0.3, 0.9):
            for up, dn, pre in states:
                lines.append(f"alter vforce dc={vc}")
                lines.append(f"alter vup dc={up * vdd}")
                lines.append(f"alter vdn dc={dn * vdd}")
                lines.append(f"alter vpreset dc={pre * vdd}")
                lines.append("op")
                lines.append(f"echo leak {temp or 'corner'} {vc} {up}{dn}{pre} $&i(vforce)")
    body = f"""
vdd vdd 0 {{vdd}}
vup up_source 0 0
vdn dn_source 0 0
vpreset preset_source 0 0
vsleep sleep_source 0 {{vdd}}
ven en_source 0 {{vdd}}
{common}
vforce vctrl 0 0.6
.control
set num_threads=1
""" + "\n".join(lines) + "\n.endc"
    log = spice.run(deck("fll_cp standby leakage", body, header, netlist), folder, "leak")
    worst = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "leak":
            worst[fields[1]] = max(worst.get(fields[1], 0.0), abs(float(fields[4])))
    if "corner" not in worst:
        raise spice.SpiceError("leakage runs printed nothing")
    out["leak_na"] = 1e9 * worst["corner"]
    return out


if __name__ == "__main__":
    main()
