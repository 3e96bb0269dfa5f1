"""Divider bench: swallow on a CMOS clock, div4 and ref4, then presc45 + swallow on the tank's sine.

Prints name = number lines. The whole divider runs when presc45 is in the cell netlist."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from sim import spice  # noqa: E402
from sim.measure import crossings, read_wrdata  # noqa: E402
from benches.vco import TANK_RESISTANCE  # noqa: E402

T_REF = 4e-9          # 250 MHz
# the smallest tank swing a side of the three corners: the vco bench's lowest point, 504 mV
# differential peak at typical, band 4, VCTRL 0.95 V (CI run of 49d4845)
TANK_AMPLITUDE = 0.25
N_PROGRAM = 7

# whole divider: RSTN rises before the first REF edge, swallow releases the prescaler on the second,
# and FB first rises 2.2 to 3.0 ns after that (restart latency), so three plain counts end by
# PLAIN_END after the release
REF_DELAY = 0.6e-9
RELEASE = 0.1e-9
PLAIN_COUNTS = 3
PLAIN_END = PLAIN_COUNTS * T_REF + 4.0e-9


def load(folder, name, labels):
    """Time and the wrdata columns of NAME.txt, by the labels given in wrdata's order."""
    columns = read_wrdata(Path(folder) / f"{name}.txt")
    names = [n for n in columns if n != "time"]
    if len(names) != len(labels):
        raise spice.SpiceError(f"{name}.txt has columns {names}, expected {len(labels)}")
    return columns["time"], {label: columns[n] for label, n in zip(labels, names)}


def deck(title, body, header, netlist, extra=()):
    includes = [f".include {header}", f".include {netlist}"] + [f".include {p}" for p in extra]
    # 1 Gohm from every node to ground: the operating point finds the nodes between stacked
    # transistors that are both off (1 nA: 0.3 aC over a 250 ps hold, against 2 fC stored). KLU
    # gives the sparse solver's waveforms for less CPU.
    options = ".option rshunt=1e9 klu"
    return "\n".join([title] + includes + [options, body, ".end", ""])


def stimulus(node, source, vdd_node="vdd"):
    """Logic-level stimulus through a kit buffer, as the logic would drive it."""
    return f"xbuffer_{node} {node} {source} {vdd_node} 0 sg13g2_buf_1"


def swallow_alone(header, netlist, folder, vdd):
    """1.9375 GHz CMOS clock; ASEL high, then reset, ASEL low. MC and FB counted in clock cycles."""
    period = 1 / 1.9375e9
    body = f"""
vdd vdd 0 {{vdd}}
vsupply vdd_dut 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 0.2n 40p 40p {period / 2 - 40e-12} {period})
vref ref_source 0 pulse(0 {{vdd}} 0.5n 50p 50p 1.95n 4n)
vreset reset_source 0 pwl(0 0 2.5n 0 2.55n {{vdd}} 22.5n {{vdd}} 22.55n 0 26.5n 0 26.55n {{vdd}})
vasel asel_source 0 pwl(0 {{vdd}} 24n {{vdd}} 24.05n 0)
{stimulus('ck', 'clock_source')}
{stimulus('ref', 'ref_source')}
{stimulus('rstn', 'reset_source')}
{stimulus('asel', 'asel_source')}
xdut ck asel rstn ref fb mc prstn vdd_dut 0 swallow
* loads: pfd_dz, div4 and wire on FB; presc45 input and wire on MC and PRSTN
cfb fb 0 20f
cmc mc 0 10f
cprstn prstn 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 44n 0 5p
wrdata swallow.txt v(ck) v(fb) v(mc) v(prstn) i(vsupply)
.endc"""
    spice.run(deck("swallow alone on a CMOS clock", body, header, netlist), folder, "swallow")
    t, s = load(folder, "swallow", ["ck", "fb", "mc", "prstn", "supply"])
    half = vdd / 2
    ck = crossings(t, s["ck"], half)
    fb = crossings(t, s["fb"], half)
    fb_fall = crossings(t, s["fb"], half, "fall")
    mc_rise = crossings(t, s["mc"], half)
    mc_fall = crossings(t, s["mc"], half, "fall")
    out = {}
    for label, (start, stop) in (("a3", (8e-9, 22.5e-9)), ("a2", (29e-9, 44e-9))):
        edges = fb[(fb > start) & (fb < stop)]
        if len(edges) < 3:
            raise spice.SpiceError(f"swallow alone: {len(edges)} FB edges in the ASEL {label} window")
        counts = [np.sum((ck > a) & (ck <= b)) for a, b in zip(edges[:-1], edges[1:])]
        out[f"program_count_{label}"] = max(counts, key=lambda c: abs(c - N_PROGRAM))
        mc_counts = []
        for r in mc_rise[(mc_rise > edges[0]) & (mc_rise < edges[-1])]:
            f = mc_fall[mc_fall > r][0]
            mc_counts.append(round((f - r) / period))
        out[f"mc_cycles_{label}"] = min(mc_counts) if len(set(mc_counts)) == 1 else -1
    # delays from the clock pin's rising crossing (steady state, ASEL high)
    window = (ck > 8e-9) & (ck < 22e-9)
    steady = ck[window]

    def after_edge(events):
        delays = [e - steady[steady < e][-1] for e in events if 8.6e-9 < e < 22e-9]
        return max(delays)

    out["mc_delay_ps"] = 1e12 * max(after_edge(mc_rise), after_edge(mc_fall))
    out["ck_to_fb_ps"] = 1e12 * after_edge(fb)
    in_window = (t > 10e-9) & (t < 10e-9 + 3 * N_PROGRAM * period)
    current = -np.trapezoid(s["supply"][in_window], t[in_window]) / (3 * N_PROGRAM * period)
    out["swallow_power_uw"] = 1e6 * current * vdd
    highs = [f - r for r in fb[(fb > 8e-9) & (fb < 20e-9)] for f in fb_fall[fb_fall > r][:1]]
    out["swallow_fb_high_cycles"] = round(np.mean(highs) / period, 2)
    # dips on FB and MC away from their own edges (a TSPC output stage can dip as its clock rises)
    for name, edges in (("fb", np.concatenate([fb, fb_fall])), ("mc", np.concatenate([mc_rise, mc_fall]))):
        far = np.min(abs(t[:, None] - edges[None, :]), axis=1) > 150e-12
        far &= (t > 9e-9) & ((t < 22e-9) | (t > 28e-9))
        v = s[name][far]
        out[f"{name}_dip_mv"] = 1e3 * np.max(np.minimum(v, vdd - v))
    return out


def div4_ref4(header, netlist, folder, vdd):
    """div4 on a 250 MHz FB-like clock and ref4 on REF, both through kit buffers."""
    body = f"""
vdd vdd 0 {{vdd}}
vsupply vdd_dut 0 {{vdd}}
vfb fb_source 0 pulse(0 {{vdd}} 0.7n 50p 50p 1.6n 4n)
vref ref_source 0 pulse(0 {{vdd}} 0.5n 50p 50p 1.95n 4n)
vreset reset_source 0 pwl(0 0 3n 0 3.05n {{vdd}})
{stimulus('fb', 'fb_source')}
{stimulus('ref', 'ref_source')}
{stimulus('rstn', 'reset_source')}
xdiv4 fb rstn fb4 s0 s1 vdd_dut 0 div4
xref4 ref rstn clk62 vdd_dut 0 ref4
* loads: the logic's inputs and wires; CLK62 is the logic clock root
cfb4 fb4 0 15f
cs0 s0 0 10f
cs1 s1 0 10f
cclk62 clk62 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 70n 0 20p
wrdata div4.txt v(fb) v(fb4) v(s0) v(s1) v(ref) v(clk62) i(vsupply)
.endc"""
    spice.run(deck("div4 and ref4", body, header, netlist), folder, "div4")
    t, s = load(folder, "div4", ["fb", "fb4", "s0", "s1", "ref", "clk62", "supply"])
    half = vdd / 2
    out = {}
    for name, clock, output in (("div4", "fb", "fb4"), ("ref4", "ref", "clk62")):
        ck = crossings(t, s[clock], half)
        q = crossings(t, s[output], half)
        q = q[q > 4e-9]
        counts = [np.sum((ck > a) & (ck <= b)) for a, b in zip(q[:-1], q[1:])]
        if len(counts) < 3:
            raise spice.SpiceError(f"{name}: only {len(q)} output edges")
        out[f"{name}_ratio"] = (q[-1] - q[0]) / (len(q) - 1) / T_REF if len(set(counts)) == 1 else -1
    # Gray sequence of (S1, S0) sampled midway between FB rising edges
    ck = crossings(t, s["fb"], half)
    samples = [(int(np.interp(c + 2e-9, t, s["s1"]) > half), int(np.interp(c + 2e-9, t, s["s0"]) > half))
               for c in ck if c > 3.5e-9 and c + 2e-9 < t[-1]]
    gray = [(0, 0), (0, 1), (1, 1), (1, 0)]
    steps = [(gray.index(b) - gray.index(a)) % 4 for a, b in zip(samples[:-1], samples[1:])]
    out["div4_state_errors"] = sum(step != 1 for step in steps)
    out["div4_first_state"] = gray.index(samples[0])
    window = (t > 20e-9) & (t < 68e-9)
    out["div4_ref4_power_uw"] = -1e6 * vdd * np.trapezoid(s["supply"][window], t[window]) / 48e-9
    return out


def whole_divider(header, netlist, folder, vdd, vcc, rate, window=True):
    """presc45 + swallow on a differential sine at the tank's DC and smallest swing, behind the
    tank's resistance a side, biased from the bias cell.

    After three plain FB periods the input phase is delayed by STEP at every peak and trough, so
    the k-th input crossing of that window comes k * STEP late. An FB edge whose count ends inside
    the window moves by k * STEP: k names the crossing that ends the count, and fb_latency is the
    time from that crossing to the FB rising edge. Without the window the run ends after the plain
    periods."""
    m, asel = (31, "{vdd}") if rate == "7g75" else (30, "0")
    f_in = m / T_REF
    t_in = 1 / f_in
    step, width = 5e-12, 10e-12
    release = RELEASE
    first = round((REF_DELAY + T_REF + PLAIN_END) / t_in)     # window opens on this rising crossing
    steps = int(2.2 * m) if window else 0                    # 1.1 REF periods of half cycles
    points = ["0 0"]
    for j in range(1, steps + 1):
        at = first * t_in + (2 * j - 1) * t_in / 4 + (j - 1) * step
        points += [f"{at - width / 2:.6e} {(j - 1) * step:.4e}", f"{at + width / 2:.6e} {j * step:.4e}"]
    window_open = first * t_in
    window_close = window_open + steps * (t_in / 2 + step)
    # the FB edge after the window whose count ended after it, or the last plain one
    stop = window_close + T_REF + 0.3e-9 if window else window_open + 0.3e-9
    body = f"""
vdd vdd 0 {{vdd}}
vsupply vdd_dut 0 {{vdd}}
vcc vcc 0 {{vcc}}
vdelay delay 0 pwl({" ".join(points)})
* tank: DC at vcc, at its smallest swing behind its own resistance a side
bpositive tank_p 0 v = {{vcc}} + {TANK_AMPLITUDE}*sin(2*pi*{f_in}*(time - v(delay)))
bnegative tank_n 0 v = {{vcc}} - {TANK_AMPLITUDE}*sin(2*pi*{f_in}*(time - v(delay)))
rsource_p tank_p inp {TANK_RESISTANCE}
rsource_n tank_n inn {TANK_RESISTANCE}
* bias cell on supplies of its own: IBPRE into presc45, every other output into a diode
vcc_bias vcc_bias 0 {{vcc}}
vdd_bias vdd_bias 0 {{vdd}}
xbias ib_vco ib_buf ib ib_spd ib_sscp ib_fll vmid vdd_bias vcc_bias vdd_bias 0 bias
xdiode_vco ib_vco ib_vco 0 0 npn13G2 Nx=1
xdiode_buf ib_buf ib_buf 0 0 npn13G2 Nx=1
xdiode_spd ib_spd ib_spd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdiode_sscp ib_sscp ib_sscp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xdiode_fll ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cw_vmid vmid 0 50f
vref ref_source 0 pulse(0 {{vdd}} {REF_DELAY} 50p 50p 1.95n 4n)
vreset reset_source 0 pwl(0 0 {release} 0 {release + 50e-12} {{vdd}})
vasel asel_source 0 {asel}
ven en_source 0 {{vdd}}
{stimulus('ref', 'ref_source')}
{stimulus('rstn', 'reset_source')}
{stimulus('asel', 'asel_source')}
{stimulus('en', 'en_source')}
xdut inp inn asel rstn ref fb mc en ib vcc vdd_dut 0 divider
* load: pfd_dz and div4 inputs on FB (its wire is in the divider netlist)
cfb fb 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {t_in / 50}
wrdata divider.txt v(inp,inn) v(fb) v(ref) v(xdut.prescaler_reset) i(vsupply) v(mc) v(xdut.prescaler_out)
.endc"""
    name = f"divider_{rate}"
    spice.run(deck(f"divider at {rate}", body, header, netlist, [ROOT / "netlists" / "divider.spice"]),
              folder, name)
    os.replace(Path(folder) / "divider.txt", Path(folder) / f"{name}.txt")
    t, s = load(folder, name, ["input", "fb", "ref", "reset", "supply", "mc", "ck"])
    half = vdd / 2
    rise_in = crossings(t, s["input"], 0.0)
    fb = crossings(t, s["fb"], half)
    fb_fall = crossings(t, s["fb"], half, "fall")
    ref = crossings(t, s["ref"], half)
    released = crossings(t, s["reset"], half)
    if len(released) != 1 or len(fb) < PLAIN_COUNTS + 1:
        raise spice.SpiceError(f"divider {rate}: {len(released)} reset releases, {len(fb)} FB edges")
    out = {}
    # input phase in cycles, interpolated between its zero crossings (rising at whole cycles).
    # FB may lie within a picosecond of an input crossing, where counting crossings between FB
    # edges is ill-conditioned: a phase step inside the latency moves that crossing across the FB
    # edge and reads 30 then 32 from a divider that counted right. The phase difference between
    # FB edges is M to within the steps taken during one latency (under 0.45 cycle), so it rounds
    # to M unless the divider itself slipped.
    every = np.sort(np.concatenate([rise_in, crossings(t, s["input"], 0.0, "fall")]))
    first_half = 0.0 if np.any(np.isclose(rise_in, every[0])) else 0.5
    phase = first_half + 0.5 * np.arange(len(every))

    def cycles(a, b):
        return int(round(float(np.interp(b, every, phase) - np.interp(a, every, phase))))

    # input cycles per FB cycle, over the FB cycles clear of the delay window
    counts = [cycles(a, b) for a, b in zip(fb[:-1], fb[1:])
              if b < window_open or a > window_close + T_REF]
    if len(counts) < 3:
        raise spice.SpiceError(f"divider {rate}: {len(counts)} FB cycles outside the delay window")
    out[f"ratio{m}"] = max(counts, key=lambda c: abs(c - m))
    release_edge = ref[ref < released[0]][-1]
    out["restart_latency_ps"] = 1e12 * (fb[0] - release_edge)
    out["restart_latency_cycles"] = (fb[0] - release_edge) * f_in
    highs = [fb_fall[fb_fall > r][0] - r for r in fb[fb < window_open - T_REF]]
    out["fb_duty_pct"] = 100 * np.mean(highs) / T_REF
    # MC at the presc45 pin after the CK (presc45 OUT) rising edge that launched it, plain cycles
    ck = crossings(t, s["ck"], half)
    mc_edges = crossings(t, s["mc"], half, "both")
    mc_edges = mc_edges[(mc_edges > fb[0]) & (mc_edges < window_open)]
    out["mc_after_ck_ps"] = 1e12 * max(e - ck[ck < e][-1] for e in mc_edges)
    plain_cycle = (t > fb[1]) & (t < fb[1] + T_REF)
    out["divider_vdd_power_uw"] = -1e6 * vdd * np.trapezoid(s["supply"][plain_cycle], t[plain_cycle]) / T_REF
    if not window:
        return out
    # FB edges against the grid of the last plain edge: 0 before the window, steps * STEP after it
    plain = fb[fb < window_open][-1]
    later = fb[fb > plain]
    shifts = later - (plain + T_REF * np.arange(1, len(later) + 1))
    inside = [(e, sh) for e, sh in zip(later, shifts) if 0.5 * step < sh < (steps - 0.5) * step]
    if not inside or abs(shifts[-1] - steps * step) > step / 2:
        raise spice.SpiceError(f"divider {rate}: FB shifts {np.round(shifts * 1e12, 1)} ps do not read")
    edge, shift = inside[0]
    window_counts = [cycles(a, b) for a, b in zip(fb[:-1], fb[1:])
                     if window_open - T_REF < b and a < window_close + T_REF]
    # a count slip inside the window is a finding (MC timing against presc45), not a bench error
    out["window_count_slips"] = sum(c != m for c in window_counts)
    if out["window_count_slips"]:
        print(f"divider {rate}: counts {window_counts} in the delay window; no latency reading",
              file=sys.stderr)
        return out
    k = int(round(shift / step))
    crossing = every[every > window_open - t_in / 4][k]
    out["fb_latency_ps"] = 1e12 * (edge - crossing)
    out["fb_latency_cycles"] = (edge - crossing) * f_in
    out["count_ends_on_rising"] = int(k % 2 == 0)
    out["latency_read_error_ps"] = 1e12 * abs(shift - k * step)
    return out


def latency(header, netlist, folder, modulus):
    """Latency from the tank crossing that ends a count to the FB edge, and that crossing's sense."""
    rate = {31: "7g75", 30: "7g50"}[modulus]
    folder.mkdir(parents=True, exist_ok=True)
    figures = whole_divider(header, netlist, folder, spice.corner_supply(header, "vdd"),
                            spice.corner_supply(header, "vcc"), rate)
    if figures[f"ratio{modulus}"] != modulus:
        raise spice.BenchError(f"transistor divider counts {figures[f'ratio{modulus}']}, not {modulus}")
    return {"latency": figures["fb_latency_ps"] * 1e-12,
            "trigger_rising": bool(figures["count_ends_on_rising"])}


def main():
    header, netlist = spice.corner_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    vcc = float(os.environ.get("SIGNOFF_VCC", 2.5))
    folder = spice.run_folder("divider")
    figures = {}
    figures.update(swallow_alone(header, netlist, folder, vdd))
    figures.update(div4_ref4(header, netlist, folder, vdd))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    has_prescaler = ".subckt presc45" in netlist.read_text().lower()
    print(f"prescaler_in_bench = {int(has_prescaler)}")
    if not has_prescaler:
        print("presc45 not in the cell netlist: whole-divider runs skipped", file=sys.stderr)
        return
    # the latency is read at 7.75 GHz alone: it differs by 0.1 ps at 7.50 GHz (divider note)
    for rate in ("7g75", "7g50"):
        for name, value in whole_divider(header, netlist, folder, vdd, vcc, rate, rate == "7g75").items():
            print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")


if __name__ == "__main__":
    main()
