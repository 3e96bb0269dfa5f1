"""Phase detector bench: pfd_dz swept through zero offset, then the helper pump fll_cp.

Prints name = number lines."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import lock_point  # noqa: E402
from model import fit as fitting  # noqa: E402
from sim import spice  # noqa: E402
from sim.measure import crossings, dead_zone, read_wrdata  # noqa: E402

T_REF = 4e-9          # 250 MHz
T0 = 6e-9             # first REF edge, after the supply ramp and the arming FB edge
ARM = 1.5e-9          # a FB edge before the sweep: pfd_dz stays in reset until the first FB edge
EDGE = 40e-12         # stimulus edges before the kit buffers
FB_HIGH = 1.6e-9      # the divider's FB is high 39-40 % of the cycle
HOT = 125             # standby leakage is judged at 125 C
MODULUS = 31          # the oscillator's phase per pulse is judged at 7.75 GHz
SETTLE = 20           # idle cycles after each step of the threshold-charge run, over 5 R1 C2
INSIDE_IDLE = 3       # after a step 6 ps or more inside the offset sweep's DZ_h: no pulse to decay
# the voltage across R1 still falls by about 8 uV a cycle 90 cycles after power-up, so the first step
# that can pulse comes no earlier than it did with the whole grid of steps
POWER_UP_IDLE = 85
HELD_IDLE = 12        # idle cycles after each step of the model's held-charge run: fll_cp's tail lasts 40 ns


def deck(title, body, header, netlist, shunt=True):
    # the supply ramps from zero, so the operating point is trivial and the flops start cleared; the
    # leakage deck has no shunt, since 10 Gohm on the forced node is of the order of what it measures
    options = [".option rshunt=1e10"] if shunt else []
    # KLU: the same waveforms as the sparse solver for about two thirds of the CPU (speed note)
    options.append(".option klu")
    return "\n".join([title, f".include {header}", f".include {netlist}", *options, body, ".end", ""])


def stimulus(node, source):
    """Logic-level stimulus through a kit buffer, as the logic would drive it."""
    return f"xbuffer_{node} {node} {source} vdd 0 sg13g2_buf_1"


def pwl(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def clock(edges, high=T_REF / 2):
    """Rising edges at the given times, each held high for the given time."""
    points = [(0, 0)]
    for t in edges:
        points += [(t, 0), (t + EDGE, "{vdd}"), (t + high, "{vdd}"), (t + high + EDGE, 0)]
    return pwl(points)


def pulses(starts, width):
    points = [(0, 0)]
    for t in starts:
        points += [(t, 0), (t + EDGE, "{vdd}"), (t + width, "{vdd}"), (t + width + EDGE, 0)]
    return pwl(points)


def waveforms(folder, name, vectors):
    """wrdata columns by the names given to the vectors."""
    columns = read_wrdata(Path(folder) / f"{name}.txt")
    return columns["time"], {key: columns[vector] for key, vector in vectors.items()}


WRDATA = "set wr_singlescale\nset wr_vecnames\n"


def pfd_run(header, netlist, folder, offsets, dzsel, name):
    """One cycle a FB offset; FLAG and HACT are cleared late in each cycle, read just before and after."""
    n = len(offsets)
    refs = [T0 + k * T_REF for k in range(n)]
    fbs = [ARM] + [r + o for r, o in zip(refs, offsets)]
    clears = [r + CLEAR for r in refs]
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
vfb fb_source 0 pwl({clock(fbs, FB_HIGH)})
vclr clr_source 0 pwl({pulses(clears, 0.4e-9)})
vdzsel dzsel_source 0 pwl({pwl(levels)})
ven en_source 0 pwl(0 0 1n {{vdd}})
{dut_lines()}
.control
set num_threads=1
{WRDATA}tran 10p {T0 + n * T_REF:.4e} 0 20p
wrdata {name}.txt {" ".join(PFD_VECTORS.values())}
.endc"""
    spice.run(deck(f"pfd_dz {name}", body, header, netlist), folder, name)
    t, s = waveforms(folder, name, PFD_VECTORS)
    return t, s, refs


PFD_VECTORS = {"ref": "v(ref)", "fb": "v(fb)", "up": "v(up)", "dn": "v(dn)", "flag": "v(flag)",
               "hact": "v(hact)", "upraw": "v(xdut.upraw)", "dnraw": "v(xdut.dnraw)",
               "supply": "i(vsupply)"}
CLEAR = 2.9e-9        # CLR pulse within each cycle, after the comparison and before the next


def dut_lines():
    """pfd_dz with every input through a kit buffer, and the logic and pump loads on its outputs."""
    lines = [stimulus(node, f"{node}_source") for node in ("ref", "fb", "clr", "dzsel", "en")]
    lines += ["xdut ref fb up dn flag hact clr dzsel en vdd_dut 0 pfd_dz",
              "* loads: fll_cp logic inputs, the logic's flag inputs and wire",
              "cup up 0 10f", "cdn dn 0 10f", "cflag flag 0 10f", "chact hact 0 10f"]
    return "\n".join(lines)


def windows(refs):
    """Each cycle's window, from 1.5 ns before its REF edge to 1.5 ns before the next."""
    return [(r - 1.5e-9, r + T_REF - 1.5e-9) for r in refs]


def widths(t, v, level, refs):
    """Time above level in each cycle's window."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    out = []
    for a, b in windows(refs):
        total = 0.0
        for x in rises[(rises >= a) & (rises < b)]:
            after = falls[falls > x]
            total += (min(after[0], b) if after.size else b) - x
        out.append(total)
    return np.array(out)


def edge_times(t, v, level, refs):
    rises = crossings(t, v, level, "rise")
    out = []
    for a, b in windows(refs):
        inside = rises[(rises >= a) & (rises < b)]
        if inside.size == 0:
            raise spice.SpiceError("a raw output did not rise in its cycle")
        out.append(inside[0])
    return np.array(out)


def side_thresholds(x, up, dn):
    """Dead zone on each side: the smallest |offset| at which the correct output pulses."""
    correct = np.where(x > 0, up, dn)
    try:
        dn_side, up_side = dead_zone(x, correct)
    except ValueError as error:
        raise spice.SpiceError(f"dead zone not measurable: {error}") from None
    return up_side, dn_side


def balance_offset(header, netlist, folder, vdd):
    """The FB offset at which both raw outputs rise together."""
    probe = [500e-12] * 3
    t, s, refs = pfd_run(header, netlist, folder, probe, [0] * 3, "pfd_balance")
    skew = edge_times(t, s["upraw"], vdd / 2, refs) - edge_times(t, s["dnraw"], vdd / 2, refs)
    return probe[-1] + skew[-1]


def pfd(header, netlist, folder, vdd):
    half = vdd / 2
    balance = balance_offset(header, netlist, folder, vdd)

    # DZSEL low: 3 ps steps through DZ_h, then large errors; DZSEL high: 8 ps steps through DZ_f
    fine = np.arange(-48, 49, 3)
    large = np.array([-1500, -400, -200, -100, 100, 200, 400, 1500])
    low = np.sort(np.concatenate([fine, large])) * 1e-12
    band = np.arange(128, 313, 8)
    high = np.sort(np.concatenate([band, -band, [-60, 0, 60]])) * 1e-12
    x = np.concatenate([low, high])
    t, s, refs = pfd_run(header, netlist, folder, list(balance + x), [0] * low.size + [1] * high.size, "pfd_sweep")
    up, dn = widths(t, s["up"], half, refs), widths(t, s["dn"], half, refs)
    flag = np.array([np.interp(r + CLEAR - 0.1e-9, t, s["flag"]) > half for r in refs], dtype=float)
    hact = np.array([np.interp(r + CLEAR - 0.1e-9, t, s["hact"]) > half for r in refs], dtype=float)
    # read after the CLR pulse and its buffers, before the next REF edge
    after = [r + CLEAR + 0.7e-9 for r in refs]
    held = [np.interp(a, t, s["flag"]) > half or np.interp(a, t, s["hact"]) > half for a in after]
    raw_up, raw_dn = widths(t, s["upraw"], half, refs), widths(t, s["dnraw"], half, refs)

    sel_low, sel_high = np.arange(x.size) < low.size, np.arange(x.size) >= low.size
    out = {}
    dz = {}
    for label, sel in (("h", sel_low), ("f", sel_high)):
        xs = x[sel]
        dz[f"{label}_up"], dz[f"{label}_dn"] = side_thresholds(xs, up[sel], dn[sel])
        # a pulse on the wrong side is a sign error
        out[f"wrong_sign_{label}"] = int(np.sum(up[sel][xs < 0] > 0) + np.sum(dn[sel][xs > 0] > 0))
        # the narrowest pulse that passes: the pump must see a healthy pulse at the threshold
        passed = np.concatenate([up[sel][xs > 0], dn[sel][xs < 0]])
        if not np.any(passed > 0):
            raise spice.SpiceError(f"no pump pulse in the DZ_{label} sweep")
        out[f"min_pulse_{label}_ps"] = 1e12 * np.min(passed[passed > 0])
    flag_up, flag_dn = side_thresholds(x, flag, flag)
    hact_up, hact_dn = side_thresholds(x[sel_low], hact[sel_low], hact[sel_low])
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
    out["dz_hact_up_ps"] = 1e12 * hact_up
    out["dz_hact_dn_ps"] = 1e12 * hact_dn
    # HACT sets on any pump pulse, so its threshold lies at or just inside DZ_h
    out["hact_dz_h_mismatch_ps"] = 1e12 * max(abs(hact_up - dz["h_up"]), abs(hact_dn - dz["h_dn"]))
    out["flags_left_after_clear"] = int(np.sum(held))
    zero = np.argmin(np.abs(x[sel_low]))
    out["reset_pulse_ps"] = 1e12 * min(raw_up[zero], raw_dn[zero])

    def power(first, last):
        span = (t > refs[first] - 1.5e-9) & (t < refs[last] + T_REF - 1.5e-9)
        return 1e6 * vdd * -np.trapezoid(s["supply"][span], t[span]) / (t[span][-1] - t[span][0])

    # in lock: the cycles within 20 ps of balance (consecutive in the sorted DZSEL-low sweep)
    near = np.nonzero(sel_low & (np.abs(x) <= 20e-12))[0]
    out["pfd_power_uw"] = power(near[0], near[-1])
    out["pfd_power_sweep_uw"] = power(0, len(refs) - 1)
    np.savetxt(Path(folder) / "pfd_transfer.txt", np.column_stack([x * 1e12, sel_high.astype(float),
               up * 1e12, dn * 1e12, flag]), header="offset_ps dzsel up_ps dn_ps flag", fmt="%.2f")
    return out


def startup(header, netlist, folder, vdd, balance):
    """EN rising with REF edges ahead of the first FB edge, twice: from power-up and at a restart.

    Between EN rising and the first FB edge no UP, DN, FLAG or HACT may rise. FB lags its REF by
    300 ps, beyond DZ_f, so the first comparison after each release must be an UP pulse and no DN."""
    half = vdd / 2
    lag = 300e-12
    refs = [T0 + k * T_REF for k in range(9)]
    # first release: EN at 2 ns, FB from the third REF edge; restart: EN low from the fifth REF
    # edge to just after the sixth, FB back from the seventh; the flags are cleared while EN is low
    enables = [(2e-9, T0 + 4 * T_REF + 1e-9), (T0 + 5 * T_REF + 1e-9, refs[-1] + T_REF)]
    first_fb = [2, 6]
    fbs = [refs[k] + balance + lag for k in (2, 3, 4, 6, 7, 8)]
    en = [(0, 0)]
    for rise, fall in enables:
        en += [(rise, 0), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0)]
    body = f"""
vdd vdd 0 pwl(0 0 1n {{vdd}})
vsupply vdd_dut 0 pwl(0 0 1n {{vdd}})
vref ref_source 0 pwl({clock(refs)})
vfb fb_source 0 pwl({clock(fbs, FB_HIGH)})
vclr clr_source 0 pwl({pulses([1.2e-9, refs[5]], 0.4e-9)})
vdzsel dzsel_source 0 0
ven en_source 0 pwl({pwl(en[:-2])})
{dut_lines()}
.control
set num_threads=1
{WRDATA}tran 10p {refs[-1] + T_REF:.4e} 0 20p
wrdata startup.txt {" ".join(PFD_VECTORS.values())}
.endc"""
    spice.run(deck("pfd_dz release on the first FB edge", body, header, netlist), folder, "startup")
    t, s = waveforms(folder, "startup", PFD_VECTORS)
    fb_rises = crossings(t, s["fb"], half, "rise")

    early, errors = 0, 0
    for (rise, _), k in zip(enables, first_fb):
        release = fb_rises[fb_rises > refs[k]][0]
        early += sum(high_between(t, s[name], half, rise, release) for name in ("up", "dn", "flag", "hact"))
        # the first comparison: REF k + 1 against FB k + 1
        start, stop = release + 0.2e-9, refs[k + 1] + T_REF - 1.5e-9
        errors += int(not high_between(t, s["up"], half, start, stop))
        errors += int(high_between(t, s["dn"], half, start, stop))
    return {"pulses_before_fb": early, "first_compare_errors": errors}


def loop_drive(header, netlist, folder, vdd, balance):
    """Balance with REF and FB driven as the loop drives them, pin to pin.

    REF comes from a kit buf_4 behind 50 ohm and carries the loop's other REF inputs (ref4, the
    spd's NAND) and 20 fF of wire; FB comes through 200 ohm with a 40 ps tanh edge and 20 fF."""
    half = vdd / 2
    refs = [T0 + k * T_REF for k in range(3)]
    fbs = [ARM] + [r + balance for r in refs]
    grid = np.array([-90, -60, -45, -35, -25, -18, -12, -6, 0, 6, 12, 18, 25, 35, 45, 60, 90]) * 1e-12
    rise = 0.5 * (1 + np.tanh(2.197 * grid / EDGE))
    points = [(0, 0)]
    for t in fbs:
        points += [(t + g, f"{{vdd*{r:.5f}}}") for g, r in zip(grid, rise)]
        points += [(t + FB_HIGH + g, f"{{vdd*{1 - r:.5f}}}") for g, r in zip(grid, rise)]
    body = f"""
vdd vdd 0 pwl(0 0 1n {{vdd}})
vref ref_source 0 pwl({clock([r - 25e-12 for r in refs])})
rref ref_source ref_in 50
xref ref ref_in vdd 0 sg13g2_buf_4
cw_ref ref 0 20f
xref4 ref en clk62 vdd 0 ref4
xspd_input refn ref en vdd 0 sg13g2_nand2_1
vfb fb_source 0 pwl({pwl(points)})
rfb fb_source fb 200
cw_fb fb 0 20f
{stimulus("en", "en_source")}
ven en_source 0 pwl(0 0 1n {{vdd}})
vclr clr 0 0
vdzsel dzsel 0 0
xdut ref fb up dn flag hact clr dzsel en vdd 0 pfd_dz
cup up 0 10f
cdn dn 0 10f
.control
set num_threads=1
{WRDATA}tran 10p {T0 + 3 * T_REF:.4e} 0 20p
wrdata loop_drive.txt v(ref) v(fb) v(xdut.upraw) v(xdut.dnraw)
.endc"""
    spice.run(deck("pfd_dz driven as in the loop", body, header, netlist), folder, "loop_drive")
    vectors = {"ref": "v(ref)", "fb": "v(fb)", "upraw": "v(xdut.upraw)", "dnraw": "v(xdut.dnraw)"}
    t, s = waveforms(folder, "loop_drive", vectors)
    pins = edge_times(t, s["fb"], half, refs) - edge_times(t, s["ref"], half, refs)
    skew = edge_times(t, s["upraw"], half, refs) - edge_times(t, s["dnraw"], half, refs)
    return {"replica_loop_ps": 1e12 * (pins[-1] + skew[-1]),
            "replica_loop_shift_ps": 1e12 * (pins[-1] + skew[-1] - balance)}


def cycle_charges(t, current, refs):
    """Charge into the filter in each REF window."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.size != current.size or t.size < 2:
        raise ValueError("charge record is empty or its vectors differ in length")
    out = []
    for a, b in windows(refs):
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples from {a:.3e} to {b:.3e} s")
        out.append(np.trapezoid(current[inside], t[inside]))
    return np.array(out)


def threshold_charge(errors, charges, widths, sign):
    """Charge and width of the pulse at the smallest |error| on one side that pulses.

    sign is +1 for the side whose pulses must add charge to the filter (DN), -1 for UP."""
    errors, charges, widths = (np.asarray(x, dtype=float) for x in (errors, charges, widths))
    if not errors.size == charges.size == widths.size:
        raise ValueError("errors, charges and widths differ in length")
    first = first_pulse(errors, widths)
    return sign * charges[first], widths[first]


def first_pulse(errors, widths):
    """Index of the smallest |error| on one side whose pulse has a width."""
    errors, widths = np.asarray(errors, dtype=float), np.asarray(widths, dtype=float)
    if errors.size != widths.size:
        raise ValueError("errors and widths differ in length")
    pulsing = np.nonzero(widths > 0)[0]
    if pulsing.size == 0:
        raise ValueError("no pulse on this side")
    return int(pulsing[np.argmin(np.abs(errors[pulsing]))])


def pulse_phase(t, across, idle, span, kvco, f_vco, sign):
    """Oscillator phase in seconds of one pulse's proportional kick: K_vco times the integral over
    span of the voltage across R1 (VCTRL - NZ) less its mean over idle, before the pulse, over f_vco.
    span must outlast the kick's decay. sign as in threshold_charge (+1 for DN, whose charge raises
    VCTRL), so that a pulse that pulls the error back reads positive."""
    t, across = np.asarray(t, dtype=float), np.asarray(across, dtype=float)
    if t.size != across.size:
        raise ValueError(f"{t.size} times, {across.size} values across R1")
    if not np.all(np.isfinite(across)):
        raise ValueError("the voltage across R1 holds values that are not numbers")
    if not (np.isfinite(kvco) and kvco != 0 and np.isfinite(f_vco) and f_vco > 0):
        raise ValueError(f"K_vco {kvco} Hz/V and f_vco {f_vco} Hz cannot give a phase")
    if not idle[0] < idle[1] <= span[0] < span[1]:
        raise ValueError("the idle span must end before the pulse's span, and both must have a length")
    before = (t >= idle[0]) & (t <= idle[1])
    inside = (t >= span[0]) & (t <= span[1])
    if np.count_nonzero(before) < 2 or np.count_nonzero(inside) < 2:
        raise ValueError(f"too few samples before {span[0]:.3e} s or from there to {span[1]:.3e} s")
    level = np.trapezoid(across[before], t[before]) / (t[before][-1] - t[before][0])
    excess = across[inside] - level

    # the kick must have decayed by the end of the span
    tail = t[inside] >= span[1] - (idle[1] - idle[0])
    if np.count_nonzero(tail) < 2:
        raise ValueError("too few samples at the end of the span")
    residue = abs(np.mean(excess[tail]))
    peak = np.max(np.abs(excess))
    if not residue <= 0.05 * peak:
        raise ValueError(f"the kick has not decayed by {span[1]:.3e} s: {residue:.3e} V of a {peak:.3e} V peak")
    return -sign * kvco * np.trapezoid(excess, t[inside]) / f_vco


def hact_margin(dz_h, dz_hact, phase):
    """How far inside HACT's threshold the error lands after one pulse from DZ_h."""
    return dz_hact - (dz_h - phase)


def kvco_at_lock(header, netlist, folder, vdd):
    """K_vco and VCTRL at the 7.75 GHz lock point: the band that holds the rate from the vco cell
    with its next stages, and the line through the two points of that band either side of it."""
    target = fitting.RATES[MODULUS]
    found = lock_point.lock_point(header, netlist, Path(folder) / "vco", target)
    return found["kvco"], found["vctrl"], target


def steps_around(dz_h):
    """Errors of the 3 ps grid from 9 ps inside dz_h to 3 ps beyond it."""
    grid = np.arange(3, 46, 3) * 1e-12
    near = grid[(grid >= dz_h - 9.5e-12) & (grid <= dz_h + 3.5e-12)]
    if not np.isfinite(dz_h) or near.size < 2:
        raise ValueError(f"no sweep around a dead zone of {dz_h:.3e} s")
    return near


def pump_run(header, netlist, folder, balance, errors, name):
    """pfd_dz driving fll_cp into the loop filter, FB errors (s) against balance, one a REF cycle.
    Returns the time, the waveforms (up, dn, the pump's current i, vctrl, nz) and the REF edges."""
    refs = [T0 + k * T_REF for k in range(errors.size)]
    fbs = [ARM] + [r + balance + e for r, e in zip(refs, errors)]
    body = f"""
vdd vdd 0 pwl(0 0 1n {{vdd}})
vref ref_source 0 pwl({clock(refs)})
vfb fb_source 0 pwl({clock(fbs, FB_HIGH)})
ven en_source 0 pwl(0 0 1n {{vdd}})
{stimulus("ref", "ref_source")}
{stimulus("fb", "fb_source")}
{stimulus("en", "en_source")}
vclr clr 0 0
vdzsel dzsel 0 0
xdut ref fb up dn flag hact clr dzsel en vdd 0 pfd_dz
cw_up up 0 3f
cw_dn dn 0 3f
ibias vdd ib 50u
vmid_source mid_source 0 {{vdd/2}}
rmid mid_source vmid 5k
cmid vmid 0 1p
vpreset preset 0 0
vsleep sleep 0 0
xpump up dn preset vmid pump sleep en ib vdd 0 fll_cp
cw_vctrl pump 0 15f
vmeasure pump vctrl 0
xlpf vctrl zero 0 lpf
.ic v(vctrl)=0.6 v(zero)=0.6 v(pump)=0.6
.control
set num_threads=1
{WRDATA}tran 10p {T0 + errors.size * T_REF:.4e} 0 20p
wrdata {name}.txt v(up) v(dn) i(vmeasure) v(vctrl) v(zero)
.endc"""
    spice.run(deck("pfd_dz into fll_cp", body, header, netlist), folder, name)
    vectors = {"up": "v(up)", "dn": "v(dn)", "i": "i(vmeasure)", "vctrl": "v(vctrl)", "nz": "v(zero)"}
    t, s = waveforms(folder, name, vectors)
    return t, s, refs


def pfd_pump(header, netlist, folder, vdd, balance, i_up, i_dn, kvco, f_vco, dz_h_up, dz_h_dn):
    """pfd_dz driving fll_cp into the loop filter, the error stepped through DZ_h on each side.

    Gives the net charge of the first pulse past each threshold, with its sign taken so that the
    right sign is positive, that charge over I_fll times the pulse's width at the pump input, and
    the oscillator phase of that pulse's whole proportional kick, with K_vco at the lock point."""
    half = vdd / 2
    # the pump's idle current takes about 100 ns to settle from power-up, and the filter's tail
    # across R1 much longer, so POWER_UP_IDLE idle cycles come first. Each step that may pulse is
    # followed by SETTLE idle cycles, so that its kick across R1 (R1 C2 of about 15 ns) has died
    # before the next step; the two cycles before a step are its idle reference. With fll_cp on UP
    # and DN the first pulse comes up to 3 ps inside the offset sweep's DZ_h (typical, UP side), so
    # only the steps 6 ps or more inside it are followed by just that reference; should one pulse
    # after all, the next step falls within its kick and the bench fails.
    sweep = []
    for dz_h, sign in ((dz_h_up, 1), (dz_h_dn, -1)):
        for error in steps_around(dz_h):
            idle = INSIDE_IDLE if error < dz_h - 4.5e-12 else SETTLE
            sweep.append(np.concatenate([[sign * error], np.zeros(idle)]))
    errors = np.concatenate([np.zeros(POWER_UP_IDLE), *sweep])
    t, s, refs = pump_run(header, netlist, folder, balance, errors, "pfd_pump")
    charge = cycle_charges(t, s["i"], refs)
    up, dn = widths(t, s["up"], half, refs), widths(t, s["dn"], half, refs)
    positive, negative = errors > 0, errors < 0
    for side, sel, output in (("UP", positive, up), ("DN", negative, dn)):
        if output[np.nonzero(sel)[0][0]] > 0:
            raise spice.SpiceError(f"the {side} side's smallest step already pulses: DZ_h lies below the sweep")
    net = charge.copy()
    net[2:] -= (charge[:-2] + charge[1:-1]) / 2
    q_up, w_up = threshold_charge(errors[positive], net[positive], up[positive], -1)
    q_dn, w_dn = threshold_charge(errors[negative], net[negative], dn[negative], +1)
    out = {"q_threshold_up_fc": 1e15 * q_up, "q_threshold_dn_fc": 1e15 * q_dn,
           "w_threshold_up_ps": 1e12 * w_up, "w_threshold_dn_ps": 1e12 * w_dn,
           "q_threshold_up_ratio": q_up / (i_up * w_up), "q_threshold_dn_ratio": q_dn / (i_dn * w_dn)}

    # the first pulse past each threshold, from its rising edge until its kick has died. This reads
    # 7-32 % above K_vco R1 Q C1/(C1+C2)/f_vco with q_threshold as Q, because fll_cp goes on sending
    # 1-7 fC of the pulse's sign for some 40 ns after the REF window that q_threshold counts.
    across = s["vctrl"] - s["nz"]
    for side, sel, output, sign in (("up", positive, up, -1), ("dn", negative, dn, +1)):
        cycle = np.nonzero(sel)[0][first_pulse(errors[sel], output[sel])]
        start, stop = windows(refs)[cycle]
        rises = crossings(t, s[side], half, "rise")
        rises = rises[(rises >= start) & (rises < stop)]
        if rises.size == 0:
            raise spice.SpiceError(f"the first {side.upper()} pulse past DZ_h has no rising edge")
        idle = (rises[0] - 50e-12 - 2 * T_REF, rises[0] - 50e-12)
        span = (rises[0], rises[0] + SETTLE * T_REF)
        later = np.concatenate([crossings(t, s[name], half, "rise") for name in ("up", "dn")])
        if np.any((later > rises[0]) & (later <= span[1])):
            raise spice.SpiceError(f"another pulse falls within the kick of the first {side.upper()} pulse")
        phase = pulse_phase(t, across, idle, span, kvco, f_vco, sign)
        out[f"pulse_phase_{side}_ps"] = 1e12 * phase
    return out


def high_between(t, v, level, start, stop):
    """Whether v is above level anywhere from start to stop; the span must hold samples."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size != v.size:
        raise ValueError(f"{t.size} times, {v.size} values")
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample from {start:.3e} to {stop:.3e} s")
    return bool(np.any(v[inside] > level))


def settled_offset(t, vctrl, vmid, span):
    """Largest |vctrl - vmid| over the last span seconds of the record."""
    t, vctrl, vmid = (np.asarray(x, dtype=float) for x in (t, vctrl, vmid))
    if not t.size == vctrl.size == vmid.size or t.size < 2:
        raise ValueError("preset record is empty or its vectors differ in length")
    if span <= 0 or span >= t[-1] - t[0]:
        raise ValueError(f"span {span:.3e} s does not fit a {t[-1] - t[0]:.3e} s record")
    tail = t > t[-1] - span
    return float(np.max(np.abs(vctrl[tail] - vmid[tail])))


def hot_header(header, folder):
    """The corner's models and supplies at 125 C: the standby leakage limit is set there."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\s*\.temp\s+\S+", f".temp {HOT}", text)
    if count == 0:
        text += f"\n.temp {HOT}\n"
    path = Path(folder) / "header_hot.sp"
    path.write_text(text)
    return path


def pump_common(vdd):
    # IB comes from the bench supply: the bias block owns the power of the current it delivers
    return f"""
vdd vdd 0 {{vdd}}
vsupply vdd_dut 0 {{vdd}}
ibias vdd ib 50u
vmid_source mid_source 0 {{vdd/2}}
* VMID as the bias block drives it: about 5 kohm
rmid mid_source vmid 5k
cmid vmid 0 1p
{stimulus('up', 'up_source')}
{stimulus('dn', 'dn_source')}
{stimulus('preset', 'preset_source')}
{stimulus('sleep', 'sleep_source')}
{stimulus('en', 'en_source')}
xdut up dn preset vmid vctrl sleep en ib vdd_dut 0 fll_cp"""


def forced(header, netlist, folder, vdd, levels, common):
    """UP and DN currents, dump error and idle power with VCTRL forced at each level."""
    # UP for 10 ns from 20 ns, DN for 10 ns from 45 ns; idle means 10..19 ns, 35..44 ns and 60..69 ns
    lines = []
    for k, level in enumerate(levels):
        lines += [f"alter vforce dc={level}", "tran 50p 70n 0 100p",
                  f"wrdata pump{k}.txt i(vforce) v(xdut.dump) v(xdut.sense) i(vsupply)"]
    body = f"""
vup up_source 0 pwl(0 0 20n 0 20.04n {{vdd}} 30n {{vdd}} 30.04n 0)
vdn dn_source 0 pwl(0 0 45n 0 45.04n {{vdd}} 55n {{vdd}} 55.04n 0)
vpreset preset_source 0 0
vsleep sleep_source 0 0
ven en_source 0 {{vdd}}
{common}
vforce vctrl 0 0.6
.control
set num_threads=1
{WRDATA}""" + "\n".join(lines) + "\n.endc"
    spice.run(deck("fll_cp across the window", body, header, netlist), folder, "pump")

    found = []
    vectors = {"i": "i(vforce)", "dump": "v(xdut.dump)", "sense": "v(xdut.sense)", "supply": "i(vsupply)"}
    for k, level in enumerate(levels):
        t, s = waveforms(folder, f"pump{k}", vectors)

        def mean(a, b, v):
            sel = (t >= a) & (t <= b)
            return np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0])

        # i(vforce) flows from VCTRL through the source to ground: negative when the pump sinks
        idle = mean(10e-9, 19e-9, s["i"])
        settled = t > 10e-9
        found.append({"level": level, "idle": idle, "i_up": idle - mean(21e-9, 29e-9, s["i"]),
                      "i_dn": mean(46e-9, 54e-9, s["i"]) - idle,
                      "dump_error": np.max(np.abs(s["dump"][settled] - level)),
                      "idle_power": -vdd * mean(10e-9, 19e-9, s["supply"])})
    return found


def pump(header, netlist, folder, vdd):
    """Pump currents with VCTRL forced across the window, dump tracking, preset, standby leakage."""
    common = pump_common(vdd)
    found = forced(header, netlist, folder, vdd, [0.25, 0.45, 0.6, 0.75, vdd - 0.25], common)
    out = {}
    i_up, i_dn = [f["i_up"] for f in found], [f["i_dn"] for f in found]
    dump_error, idle_power = [f["dump_error"] for f in found], [f["idle_power"] for f in found]
    for f in found:
        if f["level"] == 0.6:
            out["pump_idle_na"] = 1e9 * f["idle"]
    out["i_up_min_ua"] = 1e6 * min(i_up)
    out["i_up_max_ua"] = 1e6 * max(i_up)
    out["i_dn_min_ua"] = 1e6 * min(i_dn)
    out["i_dn_max_ua"] = 1e6 * max(i_dn)
    out["dump_error_mv"] = 1e3 * max(dump_error)
    out["pump_power_uw"] = 1e6 * max(idle_power)

    out.update(preset(header, netlist, folder, vdd))
    out["leak_na"] = leakage(common, header, netlist, folder, vdd, "leak")
    out["leak_125c_na"] = leakage(common, hot_header(header, folder), netlist, folder, vdd, "leak_hot")
    return out


def preset(header, netlist, folder, vdd):
    """PRESET into the loop filter cell from each end of the window, VMID and IB from the bias cell as
    in the product: settling time to 10 mV of the final value, and |VCTRL - VMID| once settled. The
    first run has the pump's EN low, as in band search; the second has it high."""
    times, errors, vmids = [], [], []
    for k, (start, enable) in enumerate(((0.25, 0), (vdd - 0.25, 1))):
        body = f"""
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
vsupply vdd_dut 0 {{vdd}}
vup up_source 0 0
vdn dn_source 0 0
vpreset preset_source 0 pwl(0 0 10n 0 10.04n {{vdd}})
vsleep sleep_source 0 0
ven en_source 0 {enable * vdd}
vbias_en bias_en_source 0 {{vdd}}
{stimulus('up', 'up_source')}
{stimulus('dn', 'dn_source')}
{stimulus('preset', 'preset_source')}
{stimulus('sleep', 'sleep_source')}
{stimulus('en', 'en_source')}
{stimulus('bias_en', 'bias_en_source')}
xbias ibvco ibbuf ibpre ibspd ibss ib vmid bias_en vcc vdd 0 bias
xdut up dn preset vmid vctrl sleep en ib vdd_dut 0 fll_cp
xlpf vctrl zero 0 lpf
* the other bias outputs into the input devices of their blocks
xqvco ibvco ibvco 0 0 npn13G2 Nx=1
xqbuf ibbuf ibbuf 0 0 npn13G2 Nx=1
xqpre ibpre ibpre 0 0 npn13G2 Nx=1
xmspd ibspd ibspd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xmss ibss ibss 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
.ic v(vctrl)={start} v(zero)={start}
.control
set num_threads=1
{WRDATA}tran 1n 6u 0 5n
wrdata preset{k}.txt v(vctrl) v(vmid) v(zero)
.endc"""
        spice.run(deck("fll_cp preset from the bias cell into the loop filter", body, header, netlist),
                  folder, f"preset{k}")
        t, s = waveforms(folder, f"preset{k}", {"vctrl": "v(vctrl)", "vmid": "v(vmid)", "zero": "v(zero)"})
        # settled: both filter nodes within 10 mV of the final VCTRL, which must hold over the last 0.5 us
        tail = t > t[-1] - 0.5e-6
        final = s["vctrl"][-1]
        if np.ptp(s["vctrl"][tail]) > 2e-3:
            raise spice.SpiceError(f"preset from {start} V still moves at 6 us")
        error = np.maximum(np.abs(s["vctrl"] - final), np.abs(s["zero"] - final))
        outside = np.nonzero(error > 10e-3)[0]
        times.append(t[outside[-1] + 1] - 10e-9 if outside.size else 0.0)
        errors.append(settled_offset(t, s["vctrl"], s["vmid"], 0.5e-6))
        vmids.append(np.mean(s["vmid"][tail]))
    return {"preset_us": 1e6 * max(times), "preset_error_mv": 1e3 * max(errors), "preset_vmid_v": min(vmids)}


def leakage(common, header, netlist, folder, vdd, name):
    """Standby: VCTRL forced across the window with every input state held; largest |current| in nA."""
    states = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 1, 1)]
    lines = []
    for vc in (0.25, 0.6, vdd - 0.25):
        for up, dn, pre in states:
            lines += [f"alter vforce dc={vc}", f"alter vup dc={up * vdd}", f"alter vdn dc={dn * vdd}",
                      f"alter vpreset dc={pre * vdd}", "op", f"echo leak {vc} {up}{dn}{pre} $&i(vforce)"]
    body = f"""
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
    log = spice.run(deck("fll_cp standby leakage", body, header, netlist, shunt=False), folder, name)
    found = [abs(float(f[3])) for f in (line.split() for line in log.splitlines())
             if len(f) == 4 and f[0] == "leak"]
    if len(found) != 3 * len(states):
        raise spice.SpiceError(f"leakage runs printed {len(found)} of {3 * len(states)} currents")
    return 1e9 * max(found)


# FOR THE LOOP MODEL

MODEL_LOW = np.arange(3, 49, 3)          # ps either side of balance through DZ_h, DZSEL low
MODEL_HIGH = np.arange(128, 321, 8)      # through DZ_f, DZSEL high
COARSE = 4                               # the first run takes every fourth offset of each grid


def sweep_order():
    """Every offset of the whole sweep (ps) in the order the pfd bench runs it, each with its
    DZSEL level: MODEL_LOW with DZSEL low, then MODEL_HIGH with it high, each from its most
    negative offset."""
    return [(int(sign * g), level) for level, grid in ((0, MODEL_LOW), (1, MODEL_HIGH))
            for sign, part in ((-1, grid[::-1]), (1, grid)) for g in part]


def zone_run(header, netlist, folder, vdd, balance, offsets, name):
    """pfd_dz one cycle an (offset, DZSEL) pair, offsets in ps from balance. Returns for each the
    UP and DN widths and whether FLAG and HACT were set."""
    half = vdd / 2
    x = np.array([o for o, _ in offsets]) * 1e-12
    t, s, refs = pfd_run(header, netlist, folder, list(balance + x), [level for _, level in offsets], name)
    read = {"up": widths(t, s["up"], half, refs), "dn": widths(t, s["dn"], half, refs)}
    for event in ("flag", "hact"):
        read[event] = np.array([np.interp(r + CLEAR - 0.1e-9, t, s[event]) > half for r in refs], dtype=float)
    return read


def zones(header, netlist, folder, vdd, balance):
    """The whole sweep's readings near each threshold, in two runs. The first takes every
    COARSE-th offset of each grid and its last. On each side, for the correct pump output and for
    HACT and FLAG, the second takes the offsets between the smallest that fired and the next
    smaller one that ran. pfd_dz near a threshold depends on the cycle before (at slow DN pulsed at
    33 ps as a run's first cycle, and not after 36 ps), so each group of the second run starts
    with the offset that comes before it in the whole sweep, which is not read again. Returns the
    offsets (ps) read, their DZSEL levels and the readings."""
    order = sweep_order()
    coarse = [set(grid[COARSE - 1::COARSE]) | {grid[-1]} for grid in (MODEL_LOW, MODEL_HIGH)]
    first = [(o, level) for o, level in order if abs(o) in coarse[level]]
    read = zone_run(header, netlist, folder, vdd, balance, first, "pfd_zones")
    x = np.array([o for o, _ in first])
    dzsel = np.array([level for _, level in first])
    correct = np.where(x > 0, read["up"], read["dn"])
    wanted = set()
    for level, events in ((0, ("hact", "flag")), (1, ("flag",))):
        ran = np.abs(x[dzsel == level])
        for sign in (1, -1):
            side = (dzsel == level) & (np.sign(x) == sign)
            for fired in [correct] + [read[event] for event in events]:
                hits = np.abs(x[side & (fired > 0)])
                if hits.size:
                    below = ran[ran < hits.min()]
                    floor = below.max() if below.size else 0
                    wanted |= {(o, l) for o, l in order if l == level and np.sign(o) == sign
                               and floor < abs(o) < hits.min()}
    if not wanted:
        return x, dzsel, read
    second, kept = [], []
    for index, pair in enumerate(order):
        if pair in wanted:
            if index > 0 and order[index - 1] not in wanted:
                second.append(order[index - 1])
                kept.append(False)
            second.append(pair)
            kept.append(True)
    more = zone_run(header, netlist, folder, vdd, balance, second, "pfd_zones_near")
    kept = np.array(kept)
    x = np.concatenate([x, np.array([o for o, _ in second])[kept]])
    dzsel = np.concatenate([dzsel, np.array([level for _, level in second])[kept]])
    read = {key: np.concatenate([read[key], more[key][kept]]) for key in read}
    return x, dzsel, read


def held_charge(header, netlist, folder, vdd, balance, dz_h_up, dz_h_dn):
    """The charge of the first pulse past DZ_h on each side, pfd_dz into fll_cp and the filter:
    the error at the offset sweep's DZ_h and one grid step beyond, each but the last followed by
    HELD_IDLE idle cycles, the first that pulses read as in the pfd bench. Charges in C, each
    side's correcting sign positive."""
    steps = {"up": np.array([dz_h_up, dz_h_up + 3e-12]), "dn": -np.array([dz_h_dn, dz_h_dn + 3e-12])}
    sweep = [np.concatenate([[e], np.zeros(HELD_IDLE)]) for side in ("up", "dn") for e in steps[side]]
    # The run ends with the last step's own cycle, since nothing after it is read. Every step
    # stays, even where DZ_h alone pulses, because DZ_h is marginal in this deck: at slow, DN at
    # DZ_h stayed quiet when it came 13 cycles sooner, without UP's second step before it.
    errors = np.concatenate([np.zeros(30), *sweep])[:-HELD_IDLE]
    t, s, refs = pump_run(header, netlist, folder, balance, errors, "pfd_held")
    charge = cycle_charges(t, s["i"], refs)
    net = charge.copy()
    net[2:] -= (charge[:-2] + charge[1:-1]) / 2
    half = vdd / 2
    up, dn = widths(t, s["up"], half, refs), widths(t, s["dn"], half, refs)
    positive, negative = errors > 0, errors < 0
    q_up, _ = threshold_charge(errors[positive], net[positive], up[positive], -1)
    q_dn, _ = threshold_charge(errors[negative], net[negative], dn[negative], +1)
    if not (q_up > 0 and q_dn > 0):
        raise spice.BenchError(f"held charges {q_up:.3g}, {q_dn:.3g} C do not correct the error")
    return {"q_held_up": q_up, "q_held_dn": q_dn}


def helper(header, netlist, folder, vdd, levels):
    """The helper at this corner for the time-domain model: the replica delay with REF and FB
    driven as in the loop, the dead zones on each side with DZSEL low and high, HACT's and FLAG's
    own thresholds, the charge of the first pulse past DZ_h, and fll_cp's UP and DN currents with
    VCTRL forced at each of levels. The sweep is the pfd bench's, cut to the offsets near the
    thresholds."""
    balance = balance_offset(header, netlist, folder, vdd)
    x, dzsel, read = zones(header, netlist, folder, vdd, balance)
    x, sel_low = x * 1e-12, dzsel == 0
    up, dn, flag, hact = read["up"], read["dn"], read["flag"], read["hact"]
    out = {}
    for label, sel in (("h", sel_low), ("f", ~sel_low)):
        xs = x[sel]
        wrong = int(np.sum(up[sel][xs < 0] > 0) + np.sum(dn[sel][xs > 0] > 0))
        if wrong:
            raise spice.BenchError(f"{wrong} pump pulses of the wrong sign in the DZ_{label} sweep")
        out[f"dz_{label}_up"], out[f"dz_{label}_dn"] = side_thresholds(xs, up[sel], dn[sel])
    out["hact_up"], out["hact_dn"] = side_thresholds(x[sel_low], hact[sel_low], hact[sel_low])
    out["flag_up"], out["flag_dn"] = side_thresholds(x, flag, flag)
    out["replica"] = 1e-12 * loop_drive(header, netlist, folder, vdd, balance)["replica_loop_ps"]
    held = held_charge(header, netlist, folder, vdd, balance, out["dz_h_up"], out["dz_h_dn"])
    out["q_held_up"], out["q_held_dn"] = held["q_held_up"], held["q_held_dn"]
    currents = forced(header, netlist, folder, vdd, levels, pump_common(vdd))
    out["i_up"] = [f["i_up"] for f in currents]
    out["i_dn"] = [f["i_dn"] for f in currents]
    return out


def main():
    header, netlist = spice.corner_files()
    folder = spice.run_folder("pfd")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    figures = {}
    figures.update(pfd(header, netlist, folder, vdd))
    figures.update(startup(header, netlist, folder, vdd, 1e-12 * figures["replica_ps"]))
    figures.update(pump(header, netlist, folder, vdd))
    figures.update(loop_drive(header, netlist, folder, vdd, 1e-12 * figures["replica_ps"]))
    kvco, vctrl_lock, f_vco = kvco_at_lock(header, netlist, folder, vdd)
    figures["kvco_7g75_mhz_per_v"] = kvco / 1e6
    figures["vctrl_7g75_v"] = vctrl_lock
    figures.update(pfd_pump(header, netlist, folder, vdd, 1e-12 * figures["replica_ps"],
                            1e-6 * figures["i_up_min_ua"], 1e-6 * figures["i_dn_min_ua"], kvco, f_vco,
                            1e-12 * figures["dz_h_up_ps"], 1e-12 * figures["dz_h_dn_ps"]))
    for side in ("up", "dn"):
        figures[f"hact_margin_{side}_ps"] = hact_margin(figures[f"dz_h_{side}_ps"], figures[f"dz_hact_{side}_ps"],
                                                        figures[f"pulse_phase_{side}_ps"])
    figures["pfd_pump_power_uw"] = figures["pfd_power_uw"] + figures["pump_power_uw"]
    figures["cpu_s"] = spice.cpu_seconds()
    spice.print_figures(figures, "pfd", 4)


if __name__ == "__main__":
    spice.bench_main(main, "pfd")
