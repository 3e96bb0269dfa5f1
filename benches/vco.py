#!/usr/bin/env python3
"""Oscillator bench: the product's tank with the product's loads, read over whole REF cycles."""
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.product import bias_diode  # noqa: E402
from sim import measure, spice  # noqa: E402
from sim.netlist import device_nodes, instance_nets, logical_lines, subckt_ports, substitute  # noqa: E402
from sim.spice import BenchError  # noqa: E402

PRODUCT = ROOT / "netlists" / "pipwake.spice"
COIL = ROOT / "netlists" / "coil.spice"
DIVIDER = ROOT / "netlists" / "divider.spice"
RATES = {"7g50": 7.50e9, "7g75": 7.75e9}
BANDS = range(8)
POINTS = 5                  # control voltages of a band that holds a rate (the model's fit takes a cubic)
WINDOW_EDGE = 0.25          # control window: 0.25 V to vdd - 0.25 V
STEP = 2.5e-12              # trap step, as the lock bench: the trap's own frequency error is then the same
START_BAND = 2              # its window centre places the first rate's band
BAND_STEP = 125e6           # the plan's band step, for that placing only
STEP_TOLERANCE = 20e6       # the band step varies this much from band to band

# REF and the divider's start: the reset is released, one REF pulse clocks the divider's synchroniser
# and the next restarts it, so the prescaler is dividing by the time the read cycle starts
T_REF = 4e-9
DIVIDER_RELEASE = 0.1e-9
CAPTURE_EDGE = 0.3e-9
RESTART_EDGE = 0.6e-9
FIRST_EDGE = 1.6e-9         # E1 at the source: the amplitude has settled by then
REF_RISE = 60e-12
STOP_AFTER = 0.3e-9         # past E2 at the source, which reaches spd about 0.12 ns later
KICK = 4e-3                 # A across the tank for 30 ps at t = 0 (about 0.2 V), so that it starts at once

# checks on each run
DRIFT_LIMIT = 1e6           # Hz between the cycle's second quarter and its last
DRIFT_SPAN = 1.0e-9
KICK_CLEAR = 0.7e-9         # the sampler's track window and its kick are over this long after E1
PRESCALER_EDGES = 6         # at least, in the read cycle (about 7 at M = 31)

# the product's blocks that never reach the tank: each leaves only its bias diode on the bias cell
OFF_TANK = {"xsscp": "sscp", "xfll": "fll_cp", "xpfd": None, "xdiv4": None, "xref4": None}
# The bench sets the filter's inner node, so that the varactors still see the product's VCTRL with
# its ripple. VCTRL starts above it by the dip that the tank's start takes from C2, as the lock
# bench reads it, so that it does not relax through R1 in the read cycle.
FILTER = "xlpf"
DIP = 3e-3
LOGIC = {"asel": 1, "vco_en": 1, "presc_en": 1, "win_clr": 0, "rstn": 1}

# Tank resistance a side at resonance, for the behavioural oscillator's source resistance:
# R_side = pi * A_diff / (4 * I_tail), with A_diff = 0.583 V and I_tail = 4.00 mA through the coil's
# centre tap at the typical 7.75 GHz point of this bench, 114.6 ohm (tank_resistance_ohm).
TANK_RESISTANCE = 115.0


# DECK

def window(header):
    vdd = spice.corner_supply(header, "vdd")
    return WINDOW_EDGE, vdd - WINDOW_EDGE


def nets_of(line):
    """Nets of an instance or a two-terminal element line."""
    if line.split()[0][0] in "xX":
        return device_nodes(line)[1]
    return line.split()[1:3]


def prune(body, ports):
    """The body less each kit buffer and each capacitor left driving or loading nothing else,
    repeated until none is left."""
    body = list(body)
    while True:
        uses = {}
        for index, line in enumerate(body):
            for net in nets_of(line):
                uses.setdefault(net.lower(), set()).add(index)
        dangling = []
        for index, line in enumerate(body):
            name = line.split()[0].lower()
            if name.startswith("c"):
                loose = [n for n in nets_of(line) if n.lower() != "vss"]
            elif line.split()[-1].lower() == "sg13g2_buf_1":
                loose = [nets_of(line)[0]]
            else:
                continue
            if all(uses[n.lower()] == {index} for n in loose):
                dangling.append(index)
        if not dangling:
            return body
        body = [line for index, line in enumerate(body) if index not in dangling]


def loaded_product(product_text, cells_text):
    """The product netlist with the blocks off the tank left out, renamed pipwake_tank with the tank's
    two nodes as its last ports, the nets that it still uses and VCTRL's net."""
    lines = {line.split()[0].lower(): line for line in logical_lines(product_text)
             if line.split() and line.split()[0][0] in "xX"}
    replacements = {}
    for name, cell in OFF_TANK.items():
        if name not in lines:
            raise BenchError(f"product netlist has no {name}")
        if cell is None:
            replacements[name] = []
        else:
            nets = instance_nets(lines[name], subckt_ports(cells_text, cell))
            replacements[name] = [f"* {cell}'s bias diode", *bias_diode(cells_text, cell, nets, name[1:])]
    if FILTER not in lines:
        raise BenchError(f"product netlist has no {FILTER}")
    control = instance_nets(lines[FILTER], subckt_ports(cells_text, "lpf"))
    if "xcoil" not in lines:
        raise BenchError("product netlist has no xcoil")
    coil = device_nodes(lines["xcoil"])[1]
    replacements[FILTER] = [lines[FILTER], f"vcontrol {control['NZ']} {control['VSS']} {{control}}"]
    text = substitute(product_text, replacements)

    out, body, ports, inside = [], [], [], False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1].lower() == "pipwake":
            ports = tokens[2:]
            inside = True
        elif inside and tokens and tokens[0].lower() == ".ends":
            kept = prune(body, ports)
            used = {net.lower() for line in kept for net in nets_of(line)}
            out += [".subckt pipwake_tank " + " ".join(ports + coil[:2]), *kept, ".ends pipwake_tank"]
            return "\n".join(out) + "\n", ports, used, control["VCTRL"]
        elif inside and tokens and not tokens[0].startswith("*"):
            body.append(line)
        elif not inside:
            out.append(line)
    raise BenchError("product netlist has no pipwake subcircuit")


def ref_source():
    """REF at the source: the divider's two start pulses, then E1 and E2 one period apart."""
    points = ["0 0"]
    for rise, width in ((CAPTURE_EDGE, 0.15e-9), (RESTART_EDGE, 0.15e-9),
                        (FIRST_EDGE, T_REF / 2), (FIRST_EDGE + T_REF, T_REF / 2)):
        points += [f"{rise:.6e} 0", f"{rise + REF_RISE:.6e} {{vdd}}",
                   f"{rise + width:.6e} {{vdd}}", f"{rise + width + REF_RISE:.6e} 0"]
    return "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"


def deck(header, netlist, band, vctrl):
    """One run: band code and control voltage held, the tank kicked at t = 0, trap at a fixed step.
    Returns the deck and the product's blocks that load the tank in it."""
    cells_text = Path(netlist).read_text(errors="replace")
    tank, ports, used, vctrl_net = loaded_product(PRODUCT.read_text(), cells_text)
    levels = dict(LOGIC, b0=band & 1, b1=(band >> 1) & 1, b2=(band >> 2) & 1)
    level = {1: "{vdd}", 0: "0"}
    stop = FIRST_EDGE + T_REF + STOP_AFTER
    pins = [p.lower() for p in ports]
    lines = [
        f"* vco band {band} vctrl {vctrl:.4f}: the product's tank and its loads",
        f".include {header}",
        f".include {netlist}",
        f".include {COIL}",
        f".include {DIVIDER}",
        tank,
        f".param control={vctrl:.6g}",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "* bench drivers on a supply of their own",
        "vvddb vddb 0 {vdd}",
        ref_source(),
        "xrefdrv ref refsrc vddb 0 sg13g2_buf_4",
        f"vdiv_rstn div_rstn 0 pwl(0 0 {DIVIDER_RELEASE:.4e} 0 {DIVIDER_RELEASE + REF_RISE:.4e} {{vdd}})",
    ]
    lines += [f"v{name} {name} 0 {level[value]}" for name, value in levels.items() if name in used]
    wired = {"vcc", "vdd", "ref", "div_rstn", "outp", "outn", "win", *levels}
    # ports left reaching nothing, and VSS, go to ground
    lines += ["xpll " + " ".join(pin if pin in used and pin in wired else "0" for pin in pins)
              + " tank_p tank_n pipwake_tank",
              "* kick across the tank at t = 0: a start from a preset voltage stopped the fast corner",
              f"ikick tank_p tank_n pulse(0 {KICK:.4g} 0 10p 10p 30p 1)",
              "* cml_gate's input, as cml_buf's budget states",
              "coutp outp 0 150f", "coutn outn 0 150f",
              f".ic v(xpll.{vctrl_net})={vctrl + DIP:.6g}",
              ".save v(tank_p) v(tank_n) v(ref) v(xpll.xdiv.prescaler_out) l.xpll.xcoil.l1#branch"
              " l.xpll.xcoil.l2#branch v(xpll.xvco.emitter) v(xpll.xvco.base_p) v(xpll.ib_vco)"
              f" v(xpll.{vctrl_net})",
              ".options method=trap klu",
              f".tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "let vdiff = v(tank_p) - v(tank_n)",
              "let vref = v(ref)",
              "let vpre = v(xpll.xdiv.prescaler_out)",
              "* the tail current, through the coil's centre tap",
              "let itank = l.xpll.xcoil.l2#branch - l.xpll.xcoil.l1#branch",
              "let vce = v(tank_p) - v(xpll.xvco.emitter)",
              "let vbc = v(xpll.xvco.base_p) - v(tank_p)",
              "let ve = v(xpll.xvco.emitter)",
              "let vib = v(xpll.ib_vco)",
              f"let vctrl = v(xpll.{vctrl_net})",
              "wrdata wave.txt vdiff vref vpre itank vce vbc ve vib vctrl",
              ".endc",
              ".end"]
    loads = sorted(name for name, line in
                   ((line.split()[0], line) for line in logical_lines(tank) if line[:1] in "xX")
                   if {"tp", "tn"} & {n.lower() for n in nets_of(line)} and name.lower() not in ("xvco", "xcoil"))
    return "\n".join(lines) + "\n", loads


# ONE POINT

def read_cycle(t, vdiff, vref, vpre):
    """Frequency over the read REF cycle (E1 to E2, the last two REF edges at spd), its drift from
    the cycle's second quarter to its last, and the prescaler's rising edges within it."""
    ref = measure.crossings(t, vref, 0.5 * (vref.min() + vref.max()), "rise")
    if ref.size < 2:
        raise BenchError(f"{ref.size} REF edges in the run")
    first, last = ref[-2:]
    if abs(last - first - T_REF) > 5e-12:
        raise BenchError(f"the read cycle is {(last - first) * 1e9:.4f} ns, not a REF period")
    rises = measure.crossings(t, vdiff, 0.0, "rise")
    f_hz = measure.frequency_between(first, last, rises)
    early = measure.window_frequency(rises, first + KICK_CLEAR, first + KICK_CLEAR + DRIFT_SPAN)
    late = measure.window_frequency(rises, last - DRIFT_SPAN, last)
    prescaler = measure.crossings(t, vpre, 0.5 * (vpre.min() + vpre.max()), "rise")
    dividing = int(np.count_nonzero((prescaler >= first) & (prescaler <= last)))
    return {"f_hz": f_hz, "drift_hz": late - early, "prescaler_edges": dividing,
            "first": float(first), "last": float(last)}


def point(header, netlist, folder, band, vctrl):
    """Frequency over one REF cycle, differential peak, tail current and largest V_CE at one band
    and control voltage. The point's vctrl is VCTRL's mean over the cycle, vctrl_set the one asked."""
    folder = Path(folder) / f"b{band}_v{vctrl:.4f}"
    text, loads = deck(header, netlist, band, vctrl)
    spice.run(text, folder, "vco")
    data = measure.read_wrdata(folder / "wave.txt")
    t, vdiff = data["time"], data["vdiff"]
    cycle = read_cycle(t, vdiff, data["vref"], data["vpre"])
    where = f"band {band}, vctrl {vctrl:.3f}"
    if abs(cycle["drift_hz"]) > DRIFT_LIMIT:
        raise BenchError(f"{where}: frequency still moving ({cycle['drift_hz'] / 1e6:+.2f} MHz in the cycle)")
    if cycle["prescaler_edges"] < PRESCALER_EDGES:
        raise BenchError(f"{where}: the prescaler gave {cycle['prescaler_edges']} edges in the cycle")
    late = (t >= cycle["first"]) & (t <= cycle["last"])
    span = t[late][-1] - t[late][0]
    current = float(np.trapezoid(data["itank"][late], t[late]) / span)
    mean = float(np.trapezoid(data["vctrl"][late], t[late]) / span)
    return {"band": band, "vctrl": mean, "vctrl_set": vctrl, "f_hz": cycle["f_hz"],
            "amplitude_v": 0.5 * float(vdiff[late].max() - vdiff[late].min()),
            "i_vcc_a": current, "vce_max_v": float(data["vce"][late].max()),
            "vbc_max_v": float(data["vbc"][late].max()), "ve_max_v": float(data["ve"][late].max()),
            "ib_v": float(data["vib"][late].max()), "drift_hz": cycle["drift_hz"],
            "real_loads": len(loads)}


# BAND SEARCH

def choose_bands(frequencies, targets, start, bands=BANDS, tolerance=STEP_TOLERANCE):
    """Band that holds each target with the most room, from as few points as it can.

    frequencies(pairs) gives the frequency of each (band, position), position 0 at the window's low
    control voltage, 1 at its high one and 0.5 at its centre. Every band falls in frequency as its
    code rises. The first target's band is placed from the start band's centre and the plan's band
    step, each later one from the band chosen before it; a band that misses its target leads to the
    next by half its range. The neighbour on a target's short side is checked only where the room
    above and below differ by more than the band step, measured between the chosen bands, less
    tolerance. Returns target -> band and (band, position) -> frequency."""
    measured = {}

    def get(pairs):
        wanted = [p for p in dict.fromkeys(pairs) if p not in measured]
        if wanted:
            measured.update(zip(wanted, frequencies(wanted)))
        return [measured[p] for p in pairs]

    def edges(band):
        return tuple(sorted(get([(band, 0), (band, 1)])))

    def top_end():
        band = next(b for b in bands if (b, 0) in measured and (b, 1) in measured)
        return 0 if measured[(band, 0)] > measured[(band, 1)] else 1

    chosen = {}
    for target in targets:
        if chosen:
            near = list(chosen.values())[-1]
            bottom, top = edges(near)
            band = near + round(((bottom + top) / 2 - target) / ((top - bottom) / 2))
        else:
            band = start + round((get([(start, 0.5)])[0] - target) / BAND_STEP)
        band = min(max(band, bands[0]), bands[-1])
        seen = set()
        while True:
            seen.add(band)
            bottom, top = edges(band)
            if bottom <= target <= top:
                break
            # a higher code runs lower
            jump = round(((bottom + top) / 2 - target) / ((top - bottom) / 2))
            jump = jump or (1 if target < bottom else -1)
            following = min(max(band + jump, bands[0]), bands[-1])
            if following in seen:
                following = min(max(band + (1 if jump > 0 else -1), bands[0]), bands[-1])
            if following in seen:
                break
            band = following
        chosen[target] = band

    centres = {b: sum(edges(b)) / 2 for b in set(chosen.values())}
    steps = [(centres[a] - centres[b]) / (b - a) for a in centres for b in centres if b > a]
    step = float(np.mean(steps)) if steps else None
    for target, band in chosen.items():
        while True:
            bottom, top = edges(band)
            below, above = target - bottom, top - target
            if min(below, above) < 0:
                break
            if step is not None and abs(above - below) <= step - tolerance:
                break
            # the neighbour on the short side can have more room only if its far edge clears it
            neighbour = band + 1 if below < above else band - 1
            if neighbour not in bands:
                break
            if below < above:
                far = get([(neighbour, top_end())])[0] - target
            else:
                far = target - get([(neighbour, 1 - top_end())])[0]
            if far <= min(below, above):
                break
            band = neighbour
        chosen[target] = band
    return chosen, measured


def band_points(header, netlist, folder, targets):
    """Chosen band of each target and every point measured, keyed (band, vctrl)."""
    low, high = window(header)
    results = {}

    def frequencies(pairs):
        found = [point(header, netlist, folder, band, low + position * (high - low)) for band, position in pairs]
        for result in found:
            results[(result["band"], result["vctrl_set"])] = result
        return [r["f_hz"] for r in found]

    chosen, _ = choose_bands(frequencies, targets, START_BAND)
    return chosen, results


def rows_of(results, band):
    return sorted((r for r in results.values() if r["band"] == band), key=lambda r: r["vctrl"])


def curve(results, band):
    rows = rows_of(results, band)
    return np.array([r["vctrl"] for r in rows]), np.array([r["f_hz"] for r in rows])


# FOR THE LOOP MODEL, THE SETTLING RUN AND THE LOCK BENCH

def curves(chosen, results):
    """Each target's band curve and tank amplitude from the points measured, and every point."""
    found = {}
    for target, band in chosen.items():
        vctrl, f = curve(results, band)
        if not f.min() <= target <= f.max():
            raise BenchError(f"{target / 1e9:.3f} GHz lies in no band (nearest band {band})")
        rows = rows_of(results, band)
        found[target] = {
            "band": band,
            "vctrl": vctrl,
            "frequency": f,
            "amplitude": np.array([r["amplitude_v"] / 2 for r in rows]),
            "rtank": TANK_RESISTANCE,
            "points": [(r["band"], r["vctrl"], r["f_hz"]) for r in results.values()],
        }
    return found


def oscillators(header, netlist, folder, targets):
    """Tuning curve and tank amplitude of the band that holds each target with the most room:
    both window ends, found by choose_bands, and POINTS - 2 control voltages between them. Each
    target's entry also lists every point measured on the way, (band, vctrl, f)."""
    low, high = window(header)
    chosen, results = band_points(header, netlist, folder, targets)
    inner = [float(v) for v in np.linspace(low, high, POINTS)[1:-1]]
    tasks = [(band, v) for band in sorted(set(chosen.values())) for v in inner
             if not any(b == band and abs(v - u) < 1e-6 for b, u in results)]
    for task in tasks:
        result = point(header, netlist, folder, *task)
        results[(result["band"], result["vctrl_set"])] = result
    return curves(chosen, results)


LOCK_SPAN = 0.15            # V between the two points about the first target's lock point
LOCK_NEAR = 0.08            # V: an inner point this close to a lock guess serves as a point about it
END_CLEAR = 0.08            # V: an inner point keeps this far from the window's ends


def lock_guess(rows, target):
    """VCTRL where the band's measured points, joined by straight lines, reach target."""
    v, f = np.array([r["vctrl"] for r in rows]), np.array([r["f_hz"] for r in rows])
    order = np.argsort(f)
    return float(np.interp(target, f[order], v[order]))


def lock_points(rows, target, low, high):
    """Control voltages still to measure about target's lock point in a band whose points are rows,
    so that two inner points LOCK_SPAN apart straddle the guess; an inner point already near the
    guess serves as one of them."""
    guess = lock_guess(rows, target)
    inner = [r["vctrl_set"] for r in rows if low + 1e-6 < r["vctrl_set"] < high - 1e-6]
    near = [v for v in inner if abs(v - guess) <= LOCK_NEAR]

    def clip(v):
        return float(min(max(v, low + END_CLEAR), high - END_CLEAR))

    if near:
        anchor = min(near, key=lambda v: abs(v - guess))
        side = 1 if guess >= anchor else -1
        other = clip(anchor + side * LOCK_SPAN)
        if abs(other - anchor) < LOCK_SPAN / 2:
            other = clip(anchor - side * LOCK_SPAN)
        return [other]
    first = clip(guess - LOCK_SPAN / 2)
    return [first, clip(first + LOCK_SPAN)]


def lock_curves(header, netlist, folder, targets):
    """The fewest points that place each target in its band and read its lock point, for the loop
    model: the band search's window ends, then two inner points about the first target's lock
    point (a cubic through four). Every other band takes its shape from the first's through the
    bank's law, so its window ends are enough. Entries as oscillators', with every point measured
    in "points"."""
    low, high = window(header)
    chosen, results = band_points(header, netlist, folder, targets)
    band = chosen[targets[0]]
    for v in lock_points(rows_of(results, band), targets[0], low, high):
        result = point(header, netlist, folder, band, v)
        results[(result["band"], result["vctrl_set"])] = result
    return curves(chosen, results)


def oscillator(header, netlist, folder, target_hz):
    """Tuning curve of the band that holds target_hz, and the tank amplitude, from the vco bench."""
    return oscillators(header, netlist, folder, [target_hz])[target_hz]


# THE BENCH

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
    targets = [RATES["7g75"], RATES["7g50"]]
    chosen, results = band_points(header, netlist, folder, targets)

    # the tank's figures from the 7.75 GHz band's point nearest that rate: a point of its own at the
    # lock point would cost a run that no row needs
    band = chosen[RATES["7g75"]]
    vctrl, f = curve(results, band)
    lock = rows_of(results, band)[int(np.argmin(np.abs(f - RATES["7g75"])))]
    write_csv(results.values(), folder / "tuning.csv")

    figures = {}
    for name, target in RATES.items():
        found, margin, at, slope = measure.band_margins({chosen[target]: curve(results, chosen[target])}, target)
        figures[f"margin_{name}_mhz"] = margin / 1e6
        figures[f"band_{name}"] = found
        low, high = curve(results, found)[1][[0, -1]]
        figures[f"range_{name}_mhz"] = abs(low - high) / 1e6
        if margin <= 0:
            print(f"vco bench: {target / 1e9:.2f} GHz lies in no band", file=sys.stderr)
    _, _, at, slope = measure.band_margins({band: curve(results, band)}, RATES["7g75"])
    figures["vctrl_7g75"] = at
    figures["kvco_7g75_mhz_per_v"] = slope / 1e6
    centres = {b: float(np.mean(curve(results, b)[1][[0, -1]])) for b in set(chosen.values())}
    if len(centres) > 1:
        (a, fa), (b, fb) = sorted(centres.items())[:2]
        figures["step_mhz"] = (fa - fb) / (b - a) / 1e6
    figures["tank_point_vctrl"] = lock["vctrl"]
    figures["amplitude_mv"] = lock["amplitude_v"] * 1e3
    figures["i_vcc_ma"] = lock["i_vcc_a"] * 1e3
    figures["tank_resistance_ohm"] = np.pi * lock["amplitude_v"] / (4 * lock["i_vcc_a"])
    figures["vce_max_v"] = max(r["vce_max_v"] for r in results.values())
    figures["vbc_max_v"] = max(r["vbc_max_v"] for r in results.values())
    figures["ib_pin_v"] = max(r["ib_v"] for r in results.values())
    figures["drift_max_mhz"] = max(abs(r["drift_hz"]) for r in results.values()) / 1e6
    figures["points"] = len(results)
    figures["real_loads"] = lock["real_loads"]
    spice.print_figures(figures, "vco")


if __name__ == "__main__":
    spice.bench_main(main, "vco")
