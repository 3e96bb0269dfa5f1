"""The settling run: the product loop with its oscillator and dividers behavioural, driven through
the hand-over sequence that the logic will run, until the sampler's phase holds."""
import json
import math
import re
from pathlib import Path

import numpy as np

from benches import product
from sim import measure, spice
from sim.netlist import subckt_ports
from sim.spice import BenchError, corner_vdd

T_REF = product.T_REF


SETTLE = {
    "stop": 4.0e-6,           # longest run; the sequence stops it once the phase holds
    "ref_delay": 1.0e-9,      # first REF source edge (50 % point one ref_edge/2 later)
    "ref_edge": 50e-12,
    "preset_end": 60e-9,
    "fb_offset": 150e-12,     # first count end after the buffered REF edge (FB off its rest)
    "tmax": 200e-12,
    "band_ps": 2.0,
    "tail_cycles": 50,
    "helper_cycles": 64,      # HACT and FLAG clear this many REF cycles before the hand-over
    "win_cycles": 32,         # CLK62 cycles of WIN and FLAG clear before g_m goes back
    "check_cycles": 2,        # CLK62 cycles between checks of the held phase in lock
    "held_margin_ps": 0.2,    # the run's own check of the held phase, inside band_ps
}

# Carrier window after each REF source edge: the measured track window, opened this lead early
# on a slow ramp and closed this lag late on a fast one. The spd's coupling high-pass (about
# 0.2 ns) remembers the carrier's onset; 0.4 ns of lead lets that fade before the hold instant.
# What follows the hold instant only has to decay before the next window.
WINDOW = {"lead": 0.4e-9, "ramp_open": 0.04e-9, "lag": 0.04e-9, "ramp_close": 0.01e-9}

CLK62 = 4 * T_REF
GRID_OFFSET = 2e-9            # checks 2 ns after a REF source edge, between carrier windows
CLEAR_WIDTH = 1e-9

# logic levels at the start: preset codes, helper running once PRESET falls
LEVELS = {"G0": 1, "G1": 1, "G2": 0, "VCO_EN": 1, "PRESC_EN": 1, "PFD_EN": 1, "DIV_RSTN": 1,
          "SS_EN": 0, "DZ_SEL": 0, "FLAG_CLR": 0, "WIN_CLR": 0, "SLEEP": 0, "RSTN": 1}
TIMED = ("PRESET", "FLL_EN")
OUTPUTS = ("CLK62", "FB4", "FBCNT0", "FBCNT1", "FLAG", "HACT", "WIN")


def carrier_window(track, window=WINDOW):
    opens, closes = track[:2]
    return {"open": opens - window["lead"], "close": closes + window["lag"],
            "ramp_open": window["ramp_open"], "ramp_close": window["ramp_close"]}


def first_grid(settings=SETTLE):
    """First check: GRID_OFFSET after the first REF source edge a CLK62 cycle past the preset."""
    ref_mid = settings["ref_delay"] + settings["ref_edge"] / 2
    cycles = math.ceil((settings["preset_end"] - ref_mid) / T_REF)
    cycles += -cycles % 4
    return ref_mid + cycles * T_REF + GRID_OFFSET


def bench_lines(ports, fit, vdd, settings=SETTLE, levels=LEVELS, timed=TIMED, reference=None,
                sources=None):
    """Sources, REF buffer and loads around the pipwake instance, a net per port. The REF source
    lines can be replaced (they drive net ref_source), and so can a logic source's value, by port."""
    s = settings
    band = {f"B{i}": (fit.band >> i) & 1 for i in range(3)}
    levels = dict(levels, ASEL=int(fit.modulus == 31), **band)
    reference = reference or [
        f"vref ref_source 0 pulse(0 {vdd} {s['ref_delay']:.6g} {s['ref_edge']:.6g}"
        f" {s['ref_edge']:.6g} {T_REF / 2 - s['ref_edge']:.6g} {T_REF:.6g})"]
    lines = ["* REFERENCE",
             *reference,
             "rref ref_source ref_in 50",
             "xref ref ref_in vdd 0 sg13g2_buf_4",
             "", "* LOGIC LEVELS, each from the logic through 100 ohm"]
    nets = []
    for port in ports:
        name, net = port.upper(), port.lower()
        if name in ("VCC", "VDD"):
            nets.append(net)
        elif name == "VSS":
            nets.append("0")
        elif name == "REF":
            nets.append("ref")
        elif name in ("OUTP", "OUTN"):
            nets.append(net)
            lines.append(f"r{net} {net} vcc 1k")
        elif name in OUTPUTS:
            nets.append(net)
            lines.append(f"xload_{net} {net}_logic {net} vdd 0 sg13g2_buf_1")
        elif name in levels or name in timed:
            nets.append(net)
            if sources and name in sources:
                value = sources[name]
            elif name in timed and name == "PRESET":
                value = (f"pwl(0 {vdd} {s['preset_end']:.6g} {vdd} {s['preset_end'] + 100e-12:.6g} 0)")
            elif name in timed and name == "FLL_EN":
                value = f"pwl(0 0 {s['preset_end']:.6g} 0 {s['preset_end'] + 100e-12:.6g} {vdd})"
            else:
                value = f"{vdd * levels[name]:.4g}"
            lines += [f"vlogic_{net} {net}_source 0 {value}", f"rlogic_{net} {net}_source {net} 100"]
        else:
            raise BenchError(f"pipwake port {port} has no place in the settling bench")
    lines += ["", "* LOOP", f"xpipwake {' '.join(nets)} pipwake"]
    return lines


def control_lines(vdd, hact, f_nom, settings=SETTLE):
    """The sequence the logic will run, as a stop-and-resume loop on the CLK62 grid: each check
    reads the flags over the window since their clear and alters the logic levels. Events are
    echoed as 'event NAME TIME'."""
    s = settings
    limit = (s["band_ps"] - s["held_margin_ps"]) * 1e-12 * 2 * math.pi * f_nom

    def set_level(port, level):
        return f"alter vlogic_{port} dc = {vdd * level:.4g}"

    def clear(*ports):
        return [set_level(p, 1) for p in ports] + ["let clear_end = tnow + {:.6g}".format(CLEAR_WIDTH),
                                                   "let clear_pending = 1", "let window = j"]

    def read(name, vector, start):
        return [f"meas tran {name} max {vector} from=$&{start} to=$&tnow"]

    def round_up(name):
        return [f"let digit = 10^(floor(log10({name})) - 5)", f"let {name} = ceil({name}/digit)*digit"]

    helper_flags = (read("hact_up", "v(xpipwake.up)", "window_from")
                    + read("hact_dn", "v(xpipwake.dn)", "window_from")
                    + ["let hact_max = hact_up", "if hact_dn > hact_max", "  let hact_max = hact_dn",
                       "end"]) if not hact else (
                    read("hact_max", "v(hact)", "window_from"))
    back_to_helper = [set_level("ss_en", 0), set_level("dz_sel", 0), set_level("g2", 0),
                      "echo event flag_set $&tnow", *clear("flag_clr"), "let state = 1"]

    body = [
        f"let vhalf = {vdd / 2:.6g}",
        f"let grid0 = {first_grid(s):.10g}",
        f"let clk62 = {CLK62:.10g}",
        f"let tstop = {s['stop']:.6g}",
        f"let held_limit = {limit:.6g}",
        f"let tail = {s['tail_cycles'] * T_REF:.6g}",
        "let j = 0",
        "let tgrid = grid0",
        "let state = 0",
        "let window = 0",
        "let clear_pending = 0",
        "let clear_end = 0",
        "let running = 0",
        "let tlast = -1",
        "let tlock = 0",
        "let thandover = 0",
        "* ngspice prints a vector in $& with six digits, so every stop time is first rounded up",
        "* to six digits: a stop rounded down would come before its target and never move on",
        "let next = tgrid",
        *round_up("next"),
        "stop when time > $&next",
        f"tran 10p {s['stop']:.6g} 0 {s['tmax']:.6g}",
        "* a transient that never started, or a resume that made no progress, ends the loop",
        "let running = length(time)",
        "while running > 0",
        "  let tnow = time[length(time) - 1]",
        "  if tnow < tlast + 1e-13",
        "    echo event stalled $&tnow",
        "    break",
        "  end",
        "  let tlast = tnow",
        "  if tnow > tstop - 1e-12",
        "    let running = 0",
        "    break",
        "  end",
        "  if clear_pending > 0",
        "    if tnow > clear_end - 1e-12",
        "      " + set_level("flag_clr", 0),
        "      " + set_level("win_clr", 0),
        "      let clear_pending = 0",
        "    end",
        "  end",
        "  if tnow > tgrid - 1e-12",
        "    let window_from = grid0 + window*clk62 + {:.6g}".format(CLEAR_WIDTH + 0.1e-9),
        "    if state eq 0",
        *["      " + x for x in clear("flag_clr")],
        "      let state = 1",
        "    else",
        "    if state eq 1",
        *["      " + x for x in helper_flags + read("flag_max", "v(flag)", "window_from")],
        "      let busy = 0",
        "      if hact_max > vhalf",
        "        let busy = 1",
        "      end",
        "      if flag_max > vhalf",
        "        let busy = 1",
        "      end",
        "      if busy > 0",
        *["        " + x for x in clear("flag_clr")],
        "      else",
        f"        if j - window >= {s['helper_cycles'] // 4}",
        "          alter v.xpipwake.xvco.vgate dc = 1",
        "          echo event helper_quiet $&tnow",
        "          echo event window_start $&window_from",
        "          let state = 2",
        "        end",
        "      end",
        "    else",
        "    if state eq 2",
        "      " + set_level("ss_en", 1),
        "      " + set_level("g2", 1),
        "      echo event handover $&tnow",
        "      let thandover = tnow",
        "      let state = 3",
        "    else",
        "    if state eq 3",
        "      " + set_level("dz_sel", 1),
        "      echo event dzsel $&tnow",
        *["      " + x for x in clear("flag_clr", "win_clr")],
        "      let state = 4",
        "    else",
        "    if state eq 4",
        *["      " + x for x in read("win_max", "v(win)", "window_from")
          + read("flag_max", "v(flag)", "window_from")],
        "      if flag_max > vhalf",
        *["        " + x for x in back_to_helper],
        "      else",
        "        if win_max > vhalf",
        *["          " + x for x in clear("flag_clr", "win_clr")],
        "        else",
        f"          if j - window >= {s['win_cycles']}",
        "            " + set_level("g2", 0),
        "            echo event win_held $&tnow",
        "            echo event gm_back $&tnow",
        "            let tlock = tnow",
        "            let window = j",
        "            let state = 5",
        "          end",
        "        end",
        "      end",
        "    else",
        f"      if j - window >= {s['check_cycles']}",
        "        let window = j",
        *["        " + x for x in read("flag_max", "v(flag)", "tlock")],
        "        if flag_max > vhalf",
        *["          " + x for x in back_to_helper],
        "        else",
        "          let tail_from = tnow - tail",
        "          if tail_from < thandover",
        "            let tail_from = thandover",
        "          end",
        "          meas tran phase_max max v(xpipwake.osc_phase) from=$&tail_from to=$&tnow",
        "          meas tran phase_min min v(xpipwake.osc_phase) from=$&tail_from to=$&tnow",
        "          meas tran phase_mean avg v(xpipwake.osc_phase) from=$&tail_from to=$&tnow",
        "          if phase_max - phase_mean < held_limit",
        "            if phase_mean - phase_min < held_limit",
        "              echo event held $&tnow",
        "              let running = 0",
        "              break",
        "            end",
        "          end",
        "        end",
        "      end",
        "    end",
        "    end",
        "    end",
        "    end",
        "    end",
        "    let j = j + 1",
        "    let tgrid = grid0 + j*clk62",
        "  end",
        "  let next = tgrid",
        "  if clear_pending > 0",
        "    if clear_end < tgrid",
        "      let next = clear_end",
        "    end",
        "  end",
        *["  " + x for x in round_up("next")],
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
    ]
    return body


def settle_deck(header, netlist, fit, window, ref_buffer, settings=SETTLE):
    s = settings
    ref_mid = s["ref_delay"] + s["ref_edge"] / 2
    window = dict(window, edge=ref_mid)
    vdd = corner_vdd()

    # pfd_dz compares FB with REF through a replica of the divider's latency, so the helper rests
    # where a count ends on the buffered REF edge; the first count ends fb_offset after it
    f_start = float(fit.frequency(fit.vcentre))
    count_end = ref_mid + ref_buffer + s["fb_offset"]
    theta0 = -2 * math.pi * ((f_start * count_end) % fit.modulus)

    product_text = product.PRODUCT.read_text()
    cells_text = Path(netlist).read_text()
    loop = product.behavioural_product(product_text, cells_text, product.DIVIDER.read_text(),
                                       product.COIL.read_text(), fit, window, theta0)
    ports = subckt_ports(product_text, "pipwake")
    hact = "HACT" in {p.upper() for p in ports}
    saved = ["v(ref)", "v(xpipwake.osc_phase)", "v(xpipwake.osc_freq)", "v(xpipwake.vctrl)",
             "v(xpipwake.vmid)", "v(xpipwake.fb)", "v(xpipwake.up)", "v(xpipwake.dn)", "v(flag)",
             "v(win)", "v(ss_en)", "v(dz_sel)", "v(g2)"]
    saved += ["v(hact)"] if hact else []

    return "\n".join([
        f"* settling run at {fit.f_target / 1e9:.2f} GHz: the product loop, its oscillator and"
        " dividers behavioural",
        f".include {header}",
        f".include {netlist}",
        f".include {product.BEHAVIOURAL}",
        "",
        loop,
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        "",
        *bench_lines(ports, fit, vdd, s),
        "",
        ".option method=trap trtol=3",
        ".control",
        "save " + " ".join(saved),
        *control_lines(vdd, hact, fit.f_target, s),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata settle_raw.txt " + " ".join(saved),
        "let points = length(time)",
        "echo settle_points $&points",
        ".endc",
        ".end",
        "",
    ])


def events(log):
    """Moments the sequence echoed, in seconds: the first of each name, and every flag_set."""
    found = {}
    for name, value in re.findall(r"^event (\w+) ([-+0-9.eE]+)\s*$", log, re.M):
        if name == "flag_set":
            found.setdefault(name, []).append(float(value))
        else:
            found.setdefault(name, float(value))
    return found


def sampler_phase(t, theta, f_nom, edges):
    """Time from each REF edge to the stable (rising) oscillator crossing nearest it, from the
    behavioural phase: 2*pi*f_nom*t + theta."""
    total = 2 * np.pi * f_nom * edges + np.interp(edges, t, theta)
    wrapped = (total + np.pi) % (2 * np.pi) - np.pi
    return -wrapped / (2 * np.pi * f_nom)


def strictly_increasing(data):
    """The record without the repeated time points a stop and resume can leave."""
    t = data["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return {name: values[keep] for name, values in data.items()}


def settle_series(data, fit, settings=SETTLE):
    """REF edges, sampler phase (s) and VCTRL at each edge.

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
        "phase": sampler_phase(t, data["v(xpipwake.osc_phase)"], fit.f_target, edges),
        "vctrl": np.interp(edges, t, data["v(xpipwake.vctrl)"]),
    }


def held_tail(edges, phase, band, cycles):
    """Equilibrium as the mean of the last cycles edges; NotSettled unless all of them lie within
    band of it."""
    edges, phase = np.asarray(edges, float), np.asarray(phase, float)
    if edges.size != phase.size:
        raise ValueError(f"{edges.size} edges, {phase.size} phases")
    if edges.size < 2 * cycles:
        raise BenchError(f"only {edges.size} REF edges in the record")
    tail = phase[-cycles:]
    equilibrium = float(np.mean(tail))
    spread = float(np.max(np.abs(tail - equilibrium)))
    if spread > band:
        raise measure.NotSettled(f"sampler phase strays {spread * 1e12:.1f} ps from its mean over"
                                 f" the last {cycles} REF cycles")
    return equilibrium


def pulses(t, v, level, start):
    """Rising crossings of level at or after start."""
    times = measure.crossings(t, v, level, "rise")
    return int(np.count_nonzero(times >= start))


def quiet_before(t, signals, level, start, end, edges, cycles):
    """True if every signal stays below level from start to end and that span holds at least
    cycles REF edges."""
    if not start < end:
        raise ValueError(f"window {start}..{end} is empty")
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise ValueError("no time point in the window")
    held = all(float(np.max(np.asarray(v)[inside])) < level for v in signals)
    count = int(np.count_nonzero((np.asarray(edges) > start) & (np.asarray(edges) < end)))
    return held and count >= cycles


def settle_figures(series, data, moments, settings=SETTLE):
    s = settings
    vdd = corner_vdd()
    t = data["time"]
    for name in ("helper_quiet", "window_start", "handover", "dzsel", "win_held", "gm_back", "held"):
        if name not in moments:
            raise measure.NotSettled(f"the sequence never reached {name}"
                                     f" (run ended at {t[-1] * 1e6:.3f} us)")
    if "stalled" in moments:
        raise BenchError(f"the transient stalled at {moments['stalled'] * 1e6:.3f} us")
    if "flag_set" in moments:
        raise BenchError(f"FLAG set after the hand-over at {moments['flag_set'][0] * 1e6:.3f} us")

    # the hand-over must follow a whole window of quiet helper flags
    helper = [data["v(hact)"]] if "v(hact)" in data else [data["v(xpipwake.up)"], data["v(xpipwake.dn)"]]
    edges = series["edges"]
    if not quiet_before(t, helper + [data["v(flag)"]], vdd / 2, moments["window_start"],
                        moments["helper_quiet"], edges, s["helper_cycles"]):
        raise BenchError(f"hand-over at {moments['handover'] * 1e6:.3f} us before HACT and FLAG"
                         f" were clear for {s['helper_cycles']} REF cycles")
    ss_on = measure.crossings(t, data["v(ss_en)"], vdd / 2, "rise")
    if ss_on.size != 1 or ss_on[0] < moments["helper_quiet"]:
        raise BenchError("the sampler pump came on other than once after the helper went quiet")

    equilibrium = held_tail(edges, series["phase"], s["band_ps"] * 1e-12, s["tail_cycles"])
    settle_s = measure.settle_time(edges, series["phase"] - equilibrium, s["band_ps"] * 1e-12,
                                   edges[0]) + edges[0]
    preset_end = s["preset_end"]
    preset_error = np.interp(preset_end, t, data["v(xpipwake.vctrl)"] - data["v(xpipwake.vmid)"])
    helper_pulses = sum(pulses(t, data[v], vdd / 2, moments["win_held"])
                        for v in ("v(xpipwake.up)", "v(xpipwake.dn)"))
    return {
        "settle_us": settle_s * 1e6,
        "helper_quiet_us": moments["helper_quiet"] * 1e6,
        "handover_us": moments["handover"] * 1e6,
        "dzsel_us": moments["dzsel"] * 1e6,
        "win_held_us": moments["win_held"] * 1e6,
        "gm_back_us": moments["gm_back"] * 1e6,
        "stop_us": moments["held"] * 1e6,
        "helper_pulses": helper_pulses,
        "preset_error_mv": float(preset_error) * 1e3,
        "equilibrium_ps": equilibrium * 1e12,
        "vctrl_final": float(series["vctrl"][-1]),
    }



def track_window(header, netlist, folder):
    """Opening and closing of the spd's track switch after the REF source edge, from a short run
    of spd alone on a quiet tank, and the delay of the buffered REF. REF carries the product's
    loads that stay in transistors (pfd_dz's input buffer, ref4 and the wire). The carrier window
    is placed on the first two; the first count end on the last."""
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
        "ren en_source en_in 100",
        "xen en en_in vdd 0 sg13g2_buf_1",
        "vwclr wclr_source 0 0",
        "rwclr wclr_source wclr_in 100",
        "xwclr wclr wclr_in vdd 0 sg13g2_buf_1",
        "ibias vdd ibspd 50u",
        f"rtp vcc tp {115:.4g}",
        f"rtn vcc tn {115:.4g}",
        "xspd tp tn ref sp sn pul win wclr en ibspd vcc vdd 0 spd",
        "xpfd_input pfd_ref ref vdd 0 sg13g2_buf_1",
        "xref4 ref en clk62 vdd 0 ref4",
        "cw_ref ref 0 20f",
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


def run(header, netlist, folder, fit):
    """The settling run on a fit of this corner's oscillator and divider: its figures."""
    track = track_window(header, netlist, folder / "track")
    record = dict(vars(fit), track_open=track[0], track_close=track[1], ref_buffer=track[2])
    (folder / "fit.json").write_text(json.dumps(record, indent=1) + "\n")

    # the loop run is bounded by its simulated time; signoff's minutes bound the bench
    log = spice.run(settle_deck(header, netlist, fit, carrier_window(track), track[2]), folder,
                    "settle", limit_s=None)
    data = strictly_increasing(measure.read_wrdata(folder / "settle_raw.txt"))
    series = settle_series(data, fit)
    table = np.column_stack([series["edges"], series["phase"] * 1e12, series["vctrl"]])
    np.savetxt(folder.parent / "settle.csv", table, delimiter=",",
               header="time_s,phase_ps,vctrl_v", comments="")

    # the preset error goes into the message of a failed run too
    preset_error = np.interp(SETTLE["preset_end"], data["time"],
                             data["v(xpipwake.vctrl)"] - data["v(xpipwake.vmid)"]) * 1e3
    try:
        figures = settle_figures(series, data, events(log))
    except (BenchError, measure.NotSettled) as error:
        raise type(error)(f"{error}; preset error {preset_error:.1f} mV") from error
    points = int(re.search(r"settle_points\s+(\d+)", log).group(1))
    figures["steps_per_us"] = points / (data["time"][-1] * 1e6)
    return figures


def plot(table, png):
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
