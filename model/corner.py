#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
RATES = {31: 7.75e9, 30: 7.50e9}
BEHAVIOURAL = ROOT / "model" / "behavioural.spice"
LOOP = ROOT / "benches" / "settle_loop.spice"


class BenchError(RuntimeError):
    pass


# BLOCK MEASUREMENTS AT THIS CORNER

def measure_oscillator(header, netlist, folder, target_hz):
    """Tuning curve of the band that holds target_hz, and the tank amplitude, from the vco bench.

    Each band's window ends pick the band (curves are monotonic); only that band is swept in full."""
    from benches import vco
    low, high = vco.window(header)

    def run(task):
        return vco.point(header, netlist, folder, *task)

    with ThreadPoolExecutor(max_workers=vco.JOBS) as pool:
        ends = list(pool.map(run, [(band, v) for band in vco.BANDS for v in (low, high)]))
    band, margin, _, _ = measure.band_margins(
        {b: tuple(np.array(points).T) for b, points in vco.curves_of(ends).items()}, target_hz)
    if margin <= 0:
        raise BenchError(f"{target_hz / 1e9:.3f} GHz lies in no band (nearest band {band})")

    inner = [float(v) for v in np.linspace(low, high, vco.POINTS)[1:-1]]
    with ThreadPoolExecutor(max_workers=vco.JOBS) as pool:
        results = [r for r in ends if r["band"] == band] + list(pool.map(run, [(band, v) for v in inner]))
    results.sort(key=lambda r: r["vctrl"])
    return {
        "band": band,
        "vctrl": np.array([r["vctrl"] for r in results]),
        "frequency": np.array([r["f_hz"] for r in results]),
        "amplitude": np.array([r["amplitude_v"] / 2 for r in results]),
        "rtank": vco.TANK_RESISTANCE,
    }


def measure_divider(header, netlist, folder, modulus):
    """Latency from the tank crossing that ends a count to the FB edge, and that crossing's sense."""
    from benches import divider
    rate = {31: "7g75", 30: "7g50"}[modulus]
    folder.mkdir(parents=True, exist_ok=True)
    figures = divider.whole_divider(header, netlist, folder, corner_supply(header, "vdd"),
                                    corner_supply(header, "vcc"), rate)
    if figures[f"ratio{modulus}"] != modulus:
        raise BenchError(f"transistor divider counts {figures[f'ratio{modulus}']}, not {modulus}")
    return {"latency": figures["fb_latency_ps"] * 1e-12,
            "trigger_rising": bool(figures["count_ends_on_rising"])}


def measure_track_window(header, netlist, folder):
    """Opening and closing of the spd's track switch after the REF source edge, from a short run
    of spd alone on a quiet tank, and the delay of the buffered REF. The carrier window is placed
    on the first two; the first count end on the last."""
    deck = "\n".join([
        "* spd track window",
        f".include {header}",
        f".include {netlist}",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        f"vref ref_source 0 pulse(0 {{vdd}} {SETTLE['ref_delay']:.6g} {SETTLE['ref_edge']:.6g}"
        f" {SETTLE['ref_edge']:.6g} {T_REF / 2 - SETTLE['ref_edge']:.6g} {T_REF:.6g})",
        "rref ref_source ref_in 50",
        "xref ref ref_in vdd 0 sg13g2_buf_4",
        "ven en_source 0 {vdd}",
        "xen en en_source vdd 0 sg13g2_buf_1",
        "vwclr wclr_source 0 0",
        "xwclr wclr wclr_source vdd 0 sg13g2_buf_1",
        "ibias vdd ibspd 50u",
        f"rtp vcc tp {110:.4g}",
        f"rtn vcc tn {110:.4g}",
        "xspd tp tn ref sp sn pul win wclr en ibspd vcc vdd 0 spd",
        ".control",
        f"tran 2p {SETTLE['ref_delay'] + 3 * T_REF:.6g} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata track.txt v(xspd.trk) v(ref)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, "track")
    data = measure.read_wrdata(Path(folder) / "track.txt")
    level = corner_vdd() / 2
    opens = measure.crossings(data["time"], data["v(xspd.trk)"], level, "rise")
    closes = measure.crossings(data["time"], data["v(xspd.trk)"], level, "fall")
    edge = SETTLE["ref_delay"] + SETTLE["ref_edge"] / 2 + 2 * T_REF
    opens, closes = opens[opens > edge], closes[closes > edge]
    if opens.size == 0 or closes.size == 0 or closes[0] < opens[0]:
        raise BenchError("spd track switch shows no window in the third REF cycle")
    buffered = measure.crossings(data["time"], data["v(ref)"], level, "rise")
    buffered = buffered[buffered > edge - 0.5 * T_REF]
    if buffered.size == 0:
        raise BenchError("no buffered REF edge in the third REF cycle")
    return opens[0] - edge, closes[0] - edge, buffered[0] - edge


# FIT

@dataclass
class Fit:
    modulus: int
    f_target: float
    band: int
    vcentre: float
    coefficients: tuple      # c0..c3 of f(VCTRL - vcentre), Hz
    vlow: float
    vhigh: float
    amplitude: float         # V peak a side
    rtank: float             # ohm a side
    latency: float           # s
    trigger_rising: bool     # the count ends on a rising TP-TN crossing
    vctrl_lock: float
    kvco: float              # Hz/V at the lock point

    def frequency(self, vctrl):
        """As osc_behavioural: the cubic, continued along its end slopes."""
        clamped = np.clip(vctrl, self.vlow, self.vhigh)
        x = clamped - self.vcentre
        c0, c1, c2, c3 = self.coefficients
        return c0 + c1 * x + c2 * x**2 + c3 * x**3 + (c1 + 2 * c2 * x + 3 * c3 * x**2) * (vctrl - clamped)


def fit(oscillator, divider, modulus, vcentre):
    """Cubic through the band's tuning curve about vcentre, and the lock point on it."""
    vctrl, f = np.asarray(oscillator["vctrl"], float), np.asarray(oscillator["frequency"], float)
    if vctrl.size < 5:
        raise BenchError(f"tuning curve of band {oscillator['band']} has {vctrl.size} points, needs 5")
    coefficients = np.polynomial.polynomial.polyfit(vctrl - vcentre, f, 3)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(vctrl - vcentre, coefficients) - f))
    if residual > 10e6:
        raise BenchError(f"cubic misses the tuning curve by {residual / 1e6:.1f} MHz")

    target = RATES[modulus]
    grid = np.linspace(vctrl.min(), vctrl.max(), 2001)
    curve = np.polynomial.polynomial.polyval(grid - vcentre, coefficients)
    index = int(np.argmin(np.abs(curve - target)))
    slope = np.polynomial.polynomial.polyval(grid[index] - vcentre,
                                             np.polynomial.polynomial.polyder(coefficients))
    return Fit(modulus=modulus, f_target=target, band=oscillator["band"], vcentre=vcentre,
               coefficients=tuple(float(c) for c in coefficients),
               vlow=float(vctrl.min()), vhigh=float(vctrl.max()),
               amplitude=float(np.interp(grid[index], vctrl, oscillator["amplitude"])),
               rtank=float(oscillator["rtank"]), latency=float(divider["latency"]),
               trigger_rising=bool(divider["trigger_rising"]), vctrl_lock=float(grid[index]),
               kvco=float(slope))


def measure_and_fit(header, netlist, folder, modulus):
    oscillator = measure_oscillator(header, netlist, folder / "vco", RATES[modulus])
    divider = measure_divider(header, netlist, folder / "divider", modulus)
    return fit(oscillator, divider, modulus, vcentre=corner_vdd() / 2)


def corner_supply(header, name):
    """A supply the corner header sets as .param NAME=value."""
    found = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"{header} sets no .param {name}")
    return float(found.group(1))


def corner_vdd():
    return corner_supply(os.environ["SIGNOFF_HEADER"], "vdd")


def oscillator_line(fit, window, theta0=0.0):
    c0, c1, c2, c3 = fit.coefficients
    return (f"xoscillator tp tn vctrl phase freq vcc 0 osc_behavioural fnom={fit.f_target:.10g}"
            f" vcentre={fit.vcentre:.6g} c0={c0:.10g} c1={c1:.10g} c2={c2:.10g} c3={c3:.10g}"
            f" vlow={fit.vlow:.6g} vhigh={fit.vhigh:.6g} amplitude={fit.amplitude:.4g}"
            f" rtank={fit.rtank:.4g} theta0={theta0:.10g} tref={T_REF:.10g}"
            f" tedge={window['edge']:.6g} topen={window['open']:.6g}"
            f" tclose={window['close']:.6g} rampopen={window['ramp_open']:.6g}"
            f" rampclose={window['ramp_close']:.6g} ton={window['on']:.6g}")


def divider_line(fit):
    # count boundaries on the tank crossing that ends the transistor divider's count
    offset_cycles = 0.0 if fit.trigger_rising else 0.5 / fit.modulus
    return (f"xdivider fb phase freq vdd 0 div_behavioural fnom={fit.f_target:.10g}"
            f" modulus={fit.modulus} latency={fit.latency:.6g} offset={offset_cycles:.10g}"
            f" trise=40e-12 rout=200")


# SETTLING RUN

SETTLE = {
    "stop": 2.8e-6,
    "ref_delay": 1.0e-9,      # first REF source edge (50 % point one ref_edge/2 later)
    "ref_edge": 50e-12,
    "preset_end": 60e-9,
    "handover": 1.2e-6,       # bench-timed until the logic drives the hand-over
    "carrier_lead": 20e-9,    # carrier on this long before the sampler
    "fb_offset": 150e-12,     # first count end after the buffered REF edge (FB off its rest)
    "tmax": 200e-12,
    "band_ps": 2.0,
    "helper_band_ps": 40.0,   # DZ_h
    "tail_cycles": 50,
}

# Carrier window after each REF source edge: the measured track window, opened this lead early
# on a slow ramp and closed this lag late on a fast one. The spd's coupling high-pass (about
# 0.2 ns) remembers the carrier's onset; 0.4 ns of lead lets that fade before the hold instant.
# What follows the hold instant only has to decay before the next window.
WINDOW = {"lead": 0.4e-9, "ramp_open": 0.04e-9, "lag": 0.04e-9, "ramp_close": 0.01e-9}


def carrier_window(track, window=WINDOW):
    opens, closes = track[:2]
    return {"open": opens - window["lead"], "close": closes + window["lag"],
            "ramp_open": window["ramp_open"], "ramp_close": window["ramp_close"]}


def settle_deck(header, netlist, fit, window, ref_buffer, settings=SETTLE):
    s = settings
    ref_mid = s["ref_delay"] + s["ref_edge"] / 2
    window = dict(window, edge=ref_mid, on=s["handover"] - s["carrier_lead"])

    # pfd_dz compares FB with REF through a replica of the divider's latency, so the helper rests
    # where a count ends on the buffered REF edge; the first count ends fb_offset after it
    f_start = float(fit.frequency(fit.vcentre))
    count_end = ref_mid + ref_buffer + s["fb_offset"]
    theta0 = -2 * math.pi * ((f_start * count_end) % fit.modulus)

    return "\n".join([
        f"* settling run at {fit.f_target / 1e9:.2f} GHz: behavioural oscillator and divider,"
        " other blocks transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {BEHAVIOURAL}",
        f".param ref_delay={s['ref_delay']:.6g} ref_edge={s['ref_edge']:.6g}"
        f" preset_end={s['preset_end']:.6g} handover={s['handover']:.6g}",
        f".include {LOOP}",
        oscillator_line(fit, window, theta0),
        divider_line(fit),
        "",
        ".option method=trap trtol=3 gminsteps=0",
        ".control",
        "save v(ref) v(fb) v(phase) v(freq) v(vctrl) v(tp) v(tn)",
        f"tran 10p {s['stop']:.6g} 0 {s['tmax']:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata settle_raw.txt v(ref) v(fb) v(phase) v(freq) v(vctrl) v(tp) v(tn)",
        "let points = length(time)",
        "echo settle_points $&points",
        ".endc",
        ".end",
        "",
    ])


def sampler_phase(t, theta, f_nom, edges):
    """Time from each REF edge to the stable (rising) oscillator crossing nearest it, from the
    behavioural phase: 2*pi*f_nom*t + theta."""
    total = 2 * np.pi * f_nom * edges + np.interp(edges, t, theta)
    wrapped = (total + np.pi) % (2 * np.pi) - np.pi
    return -wrapped / (2 * np.pi * f_nom)


def settle_series(data, fit, settings=SETTLE):
    """REF edges, sampler phase (s) and VCTRL at each edge; FB edges.

    The buffered REF edge follows its source edge by a fixed delay, but its crossing, interpolated
    between time steps of 10-30 ps, scatters by about 3 ps peak to peak. The edges are therefore
    the source edges plus the mean of that delay over the run."""
    vdd = corner_vdd()
    t = data["time"]
    crossed = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    source = settings["ref_delay"] + settings["ref_edge"] / 2 + T_REF * np.round(
        (crossed - settings["ref_delay"]) / T_REF)
    edges = source + float(np.mean(crossed - source))
    edges = edges[edges < t[-1] - 0.1e-9]
    return {
        "edges": edges,
        "phase": sampler_phase(t, data["v(phase)"], fit.f_target, edges),
        "vctrl": np.interp(edges, t, data["v(vctrl)"]),
        "fb_edges": measure.crossings(t, data["v(fb)"], vdd / 2, "rise"),
    }


def settle_figures(series, settings=SETTLE):
    s = settings
    edges, phase = series["edges"], series["phase"]
    if edges.size < 2 * s["tail_cycles"]:
        raise BenchError(f"only {edges.size} REF edges in the record")

    # equilibrium the run reaches; a loop that still slips has none
    tail = phase[-s["tail_cycles"]:]
    equilibrium = float(np.mean(tail))
    if np.ptp(tail) > 2 * s["band_ps"] * 1e-12:
        raise measure.NotSettled(f"sampler phase spans {np.ptp(tail) * 1e12:.1f} ps over the last"
                                 f" {s['tail_cycles']} REF cycles")
    settle_s = measure.settle_time(edges, phase - equilibrium, s["band_ps"] * 1e-12, edges[0])
    settle_s += edges[0]

    # helper: FB against REF until it stays within DZ_h of where it rests at the hand-over
    before = edges[edges < s["handover"]]
    fb_offset = measure.nearest_offsets(before, series["fb_edges"])
    fb_rest = float(np.mean(fb_offset[-10:]))
    helper_s = measure.settle_time(before, fb_offset - fb_rest, s["helper_band_ps"] * 1e-12,
                                   before[0]) + before[0]

    return {
        "settle_us": settle_s * 1e6,
        "helper_us": helper_s * 1e6,
        "equilibrium_ps": equilibrium * 1e12,
        "vctrl_final": float(series["vctrl"][-1]),
    }


def settle():
    header, netlist = spice.corner_files()
    folder = spice.run_folder("settle")
    fit = measure_and_fit(header, netlist, folder, 31)
    track = measure_track_window(header, netlist, folder / "track")

    # the loop run is bounded by its simulated time; signoff's minutes bound the bench
    log = spice.run(settle_deck(header, netlist, fit, carrier_window(track), track[2]), folder,
                    "settle", limit_s=None)
    series = settle_series(measure.read_wrdata(folder / "settle_raw.txt"), fit)
    table = np.column_stack([series["edges"], series["phase"] * 1e12, series["vctrl"]])
    np.savetxt(folder.parent / "settle.csv", table, delimiter=",",
               header="time_s,phase_ps,vctrl_v", comments="")

    figures = settle_figures(series)
    points = int(re.search(r"settle_points\s+(\d+)", log).group(1))
    figures["cpu_s"] = cpu_seconds()
    figures["steps_per_us"] = points / (SETTLE["stop"] * 1e6)
    return figures


def cpu_seconds():
    """CPU time of this script and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# PLOTS

def plot_settle(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    t_us = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.plot(t_us, data[:, 1], ".", markersize=2)
    top.set_ylabel("sampler phase (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(t_us, data[:, 2])
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


# STAGES

STAGES = {"settle": settle}


def main(argv):
    if len(argv) == 4 and argv[1] == "plot" and argv[2].endswith(".csv"):
        plot_settle(argv[2], argv[3])
        return 0
    if len(argv) != 2 or argv[1] not in STAGES:
        sys.stderr.write(f"usage: corner.py {{{'|'.join(STAGES)}}}, or corner.py plot TABLE.csv PLOT.png\n")
        return 2
    try:
        figures = STAGES[argv[1]]()
    except Exception as error:  # signoff reads stderr: one line, no '='
        sys.stderr.write(f"{argv[1]}: {type(error).__name__}: {error}\n".replace("=", " is "))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
