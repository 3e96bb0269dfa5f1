"""The product loop with its oscillator and dividers behavioural: the settling run, started in
lock from preset codes and voltages with a phase error, and the acquisition run (make acquire)
from the preset through the helper and the hand-over sequence that the logic will run."""
import json
import math
import re
from pathlib import Path

import numpy as np

from benches import product
from sim import measure, spice
from sim.netlist import subckt_body, subckt_ports
from sim.spice import BenchError, corner_vdd

T_REF = product.T_REF


SETTLE = {
    # the slow mode read on NZ shows its tau from 1.5 us of loop at every corner (the phase's own
    # free tau, which needed 2.0 us and still scattered, no longer judges it; settling note)
    "loop": 1.5e-6,           # from the first REF edge to the end of the run
    "ref_delay": 1.0e-9,      # first REF source edge (50 % point one ref_edge/2 later)
    "ref_edge": 50e-12,
    "tmax": 200e-12,
    "trtol": 3,
    "band_ps": 2.0,
    "step_periods": 0.2,      # start: the crossings this much of an oscillator period late
    "count_cycles": 100,      # last REF cycles in which helper pulses are counted
}
ACQUIRE = {
    "stop": 6.0e-6,           # longest run; the sequence ends it once the tail is long enough
    "ref_delay": SETTLE["ref_delay"],
    "ref_edge": SETTLE["ref_edge"],
    "preset_end": 60e-9,
    "tmax": 200e-12,
    "band_ps": 2.0,
    "helper_cycles": 64,      # HACT and FLAG clear this many REF cycles before the hand-over
    "win_cycles": 32,         # CLK62 cycles of WIN and FLAG clear before g_m goes back
    "span": 1.2e-6,           # loop after the hand-over at least
    "after_gm": 1.0e-6,       # and after the g_m return: the tail fit starts twice the return's kick later and needs half a slow tau
    "count_cycles": 100,      # REF cycles after the g_m return in which helper pulses are counted
    "fb_offset": 150e-12,     # first count end after the buffered REF edge (FB off its rest)
    "timeout_extra": 116,     # CLK62 cycles past the WIN hold before the logic's hand-over times out
}
# The worst hand-over start: the helper already quiet at the lock voltage, FB where its balance
# puts the oscillator nearest the sampler's unstable zero. HACT's thresholds come from a sweep in
# 3 ps steps, so FB stays two steps inside them.
# A start near that zero holds the sampled voltage inside WIN's window too, so the g_m return can
# come before the phase has left it; the run therefore watches WIN in lock as well.
ACQUIRE_WORST = dict(ACQUIRE, preset_end=0.0, margin=6e-12, win_in_lock=True)
# The settled sampler phase wanders by 0.1 to 0.2 ps over a few hundred ns (VCTRL moves by 10 to
# 20 uV within the deck's charge tolerance), so the tail fit's floor is no lower than 0.1 ps.
RESOLUTION = 0.1e-12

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
# locked: sampler on at g_m 011, helper enabled at DZ_f, no preset; SS_EN and DZ_SEL rise with
# PFD_EN just after the operating point
LOCKED = dict(LEVELS, SS_EN=1, DZ_SEL=1, PRESET=0, FLL_EN=1)
AFTER_OP = ("PFD_EN", "SS_EN", "DZ_SEL")
# quiet helper: enabled at DZ_h, sampler off, no preset
QUIET = dict(LEVELS, PRESET=0, FLL_EN=1)
PFD_EN_RISE = (0.1e-9, 0.2e-9)
CLEAR_AT = 2e-9               # after the first REF edge: FLAG and WIN cleared once pfd_dz runs
OUTPUTS = ("CLK62", "FB4", "FBCNT0", "FBCNT1", "FLAG", "HACT", "WIN")


def carrier_window(track, window=WINDOW):
    opens, closes = track[:2]
    return {"open": opens - window["lead"], "close": closes + window["lag"],
            "ramp_open": window["ramp_open"], "ramp_close": window["ramp_close"]}


def first_grid(settings=ACQUIRE):
    """First check: GRID_OFFSET after the first REF source edge a CLK62 cycle past the preset."""
    ref_mid = settings["ref_delay"] + settings["ref_edge"] / 2
    cycles = max(math.ceil((settings["preset_end"] - ref_mid) / T_REF), 0)
    cycles += -cycles % 4
    return ref_mid + cycles * T_REF + GRID_OFFSET


def bench_lines(ports, fit, vdd, settings=ACQUIRE, levels=LEVELS, timed=TIMED, reference=None,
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


def control_lines(vdd, hact, settings=ACQUIRE):
    """The sequence the logic will run, as a stop-and-resume loop on the CLK62 grid: each check
    reads the flags over the window since their clear and alters the logic levels. From the
    preset the helper runs until HACT and FLAG stay clear, then hands over. The run ends span
    after the hand-over, and no sooner than after_gm (and count_cycles REF cycles) after the g_m
    return. Events are echoed as 'event NAME TIME'."""
    s = settings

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
    # A slow pull-in puts the response's peak late, and the tail fit starts twice the peak's time
    # after the g_m return at worst, so the run goes on twice the pull-in past after_gm. It stops
    # two CLK62 cycles before tstop at the latest, so that a long one is still read.
    watch = bool(s.get("win_in_lock"))
    extend = ["let reach = tnow + counted + 2*(tlastwin - thandover)", "if tend < reach",
              "  let tend = reach", "end", "if tend > tstop - 2*clk62", "  let tend = tstop - 2*clk62",
              "end"] if watch else []
    # WIN in lock: the logic no longer reads it, so the bench clears and watches it
    win_in_lock = [*read("win_max", "v(win)", "window_from"), "if win_max > vhalf",
                   "  echo event win_in_lock $&tnow", "  let tlastwin = tnow",
                   *["  " + x for x in clear("win_clr") + extend], "end"] if watch else []

    body = [
        f"let vhalf = {vdd / 2:.6g}",
        f"let grid0 = {first_grid(s):.10g}",
        f"let clk62 = {CLK62:.10g}",
        f"let tstop = {s['stop']:.6g}",
        f"let span = {s['span']:.6g}",
        f"let counted = {max(s['count_cycles'] * T_REF, s['after_gm']):.6g}",
        "let tend = tstop",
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
        "let tlastwin = 0",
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
        *["          " + x for x in clear("flag_clr", "win_clr") + (["let tlastwin = tnow"] if watch else [])],
        "        else",
        f"          if j - window >= {s['win_cycles']}",
        "            " + set_level("g2", 0),
        "            echo event win_held $&tnow",
        "            echo event gm_back $&tnow",
        "            let tlock = tnow",
        "            let tend = thandover + span",
        "            if tend < tnow + counted",
        "              let tend = tnow + counted",
        "            end",
        *["            " + x for x in extend],
        "            let window = j",
        "            let state = 5",
        "          end",
        "        end",
        "      end",
        "    else",
        *["      " + x for x in read("flag_max", "v(flag)", "tlock")],
        "      if flag_max > vhalf",
        *["        " + x for x in back_to_helper],
        "      else",
        *["        " + x for x in win_in_lock],
        "        if tnow > tend - 1e-12",
        "          echo event end $&tnow",
        "          let running = 0",
        "          break",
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


# START STATES

def lock_voltage(fit, target=None):
    """VCTRL at which the behavioural oscillator's cubic gives exactly target, by Newton's method
    from the fit's grid point."""
    target = fit.f_target if target is None else target
    c0, c1, c2, c3 = fit.coefficients
    v = fit.vctrl_lock
    for _ in range(20):
        slope = float(c1 + 2 * c2 * (v - fit.vcentre) + 3 * c3 * (v - fit.vcentre) ** 2)
        if slope == 0:
            raise BenchError(f"tuning curve flat at {v:.4f} V")
        v -= (float(fit.frequency(v)) - target) / slope
    if abs(float(fit.frequency(v)) - target) > 1.0:
        raise BenchError(f"no VCTRL gives {target / 1e9:.4f} GHz near {fit.vctrl_lock:.4f} V")
    return v


def count_phase(fit, edge, crossing):
    """theta0 that ends a count crossing after the buffered REF edge at edge."""
    end = 0.0 if fit.trigger_rising else 0.5
    return 2 * math.pi * ((end - fit.f_target * (edge + crossing)) % fit.modulus)


def start_phase(fit, edge, phase):
    """theta0 that puts the rising crossing phase after the REF edge (the sampler phase), with the
    count ending on the crossing of the divider's sense nearest the edge, so that FB lies within
    half an oscillator period of pfd_dz's balance plus the replica's own offset, deep inside DZ_f."""
    period = 1 / fit.f_target
    rising = (phase + period / 2) % period - period / 2
    crossing = rising if fit.trigger_rising else (rising + period) % period - period / 2
    return count_phase(fit, edge, crossing)


def sampler_rest(offset, sample_delay, track_close, ref_buffer, f_vco):
    """The sampler phase (s) at which the loop rests, from the sampler bench: its rest offset
    moved by the difference between the sampling instants after the buffered REF edge in this
    deck (the track switch's close less the buffer's delay) and in the sampler bench, which
    drives REF from a smaller buffer and load. Wrapped into half an oscillator period."""
    period = 1 / f_vco
    values = (offset, sample_delay, track_close, ref_buffer)
    if not all(math.isfinite(v) for v in values):
        raise BenchError(f"no sampler rest from {values}")
    rest = offset + (track_close - ref_buffer) - sample_delay
    return (rest + period / 2) % period - period / 2


def unstable_zero(curve):
    """The sampler's unstable zero as the oscillator's lead from its rest (rad, 0 to 2 pi): the
    zero of the charge curve (c0, a1, b1, ...) whose slope has the other sign than at the rest,
    nearest pi. The plain sine's is pi."""
    if not curve:
        return math.pi
    x = np.linspace(0.05, 2 * math.pi - 0.05, 2000)
    charge = measure.fourier_value(curve, x)
    rest_slope = float(measure.fourier_slope(curve, 0.0))
    zeros = []
    for i in np.nonzero(np.sign(charge[1:]) != np.sign(charge[:-1]))[0]:
        low, high = x[i], x[i + 1]
        for _ in range(60):
            middle = (low + high) / 2
            if np.sign(measure.fourier_value(curve, middle)) == np.sign(charge[i]):
                low = middle
            else:
                high = middle
        zero = (low + high) / 2
        if np.sign(measure.fourier_slope(curve, zero)) != np.sign(rest_slope):
            zeros.append(zero)
    if not zeros:
        raise BenchError("the sampler's curve has no unstable zero")
    return float(min(zeros, key=lambda z: abs(z - math.pi)))


def nearest_placement(balance, below, above, target, period):
    """The point of [balance - below, balance + above] whose phase, wrapped into one period, lies
    nearest target, and its signed miss (s)."""
    low, high = balance - below, balance + above
    if not low <= high:
        raise BenchError(f"no room about the balance: {below:.4g} s below and {above:.4g} s above")

    def miss(x):
        return (x - target + period / 2) % period - period / 2

    copies = [x for x in target + period * (round((balance - target) / period) + np.arange(-1, 2))
              if low <= x <= high]
    if copies:
        return float(min(copies, key=lambda x: abs(x - balance))), 0.0
    best = min((low, high), key=lambda x: abs(miss(x)))
    return float(best), float(miss(best))


def worst_count_end(fit, helper_rest, quiet, rest, unstable, margin):
    """The worst hand-over start as the count's end after the buffered REF edge (s): inside
    the helper's quiet zone about its balance (helper_rest, quiet as its lead and lag widths),
    margin within its edges, where the rising crossing lies nearest the sampler's unstable zero
    (unstable, the lead from its rest in rad; rest, the sampler phase at rest). Returns that end,
    the sampler phase there less the unstable zero's, and the unstable zero's sampler phase."""
    period = 1 / fit.f_target
    zero = (rest - unstable / (2 * math.pi) * period + period / 2) % period - period / 2
    sense = 0.0 if fit.trigger_rising else period / 2
    # FB early (a count ending sooner) is the helper's lead side
    end, miss = nearest_placement(helper_rest, quiet[0] - margin, quiet[1] - margin, zero - sense, period)
    return end, miss, zero


# DECKS

SAVED = ["v(ref)", "v(xpipwake.osc_phase)", "v(xpipwake.osc_freq)", "v(xpipwake.vctrl)",
         "v(xpipwake.nz)", "v(xpipwake.vmid)", "v(xpipwake.fb)", "v(xpipwake.up)",
         "v(xpipwake.dn)", "v(flag)", "v(win)", "v(ss_en)", "v(dz_sel)", "v(g2)"]


# spd's current-starved delays, whose ramps time the pump's pulse PUL: the first from the sample to
# PUL's rise, the second PUL's width
STARVED = ("starvedfirst", "starved")
PACE_WIDTH = 0.03            # V, the band about vdd/2 in which the pacers hold the step short


def delay_pacers(product_text, cells_text, vdd):
    """Pacers on spd's starved delay nodes. The pump pulse PUL starts about 1 ns after the carrier
    window has closed, where the step grows towards tmax. A linear ramp has no truncation error, so
    the step strode over the inverters' thresholds and PUL's edges fell up to 70 ps off, which
    raised the pump's charge early in the step (settling note). Each RC (2 ps), loading only its
    own source, follows a steep tanh of its node about vdd/2, so that its truncation error holds the
    step short where the node crosses the threshold, and nowhere else."""
    if "xspd" not in product.product_instances(product_text):
        raise BenchError("product netlist has no xspd for the delay pacers")
    body = " ".join(subckt_body(cells_text, "spd")).split()
    missing = [node for node in STARVED if node not in body]
    if missing:
        raise BenchError(f"spd has no node {', '.join(missing)} for the delay pacers")
    lines = ["* pacers at spd's starved delay nodes, where they cross vdd/2 (settling note)"]
    for node in STARVED:
        lines += [f"bpace_{node} pace_{node}_source 0 V = tanh((v(xpipwake.xspd.{node}) - {vdd / 2:.6g})"
                  f" / {PACE_WIDTH:g})",
                  f"rpace_{node} pace_{node}_source pace_{node} 0.2",
                  f"cpace_{node} pace_{node} 0 10p"]
    return lines


def deck(header, netlist, fit, window, theta0, settings, levels, timed, control, vctrl=None, title="",
         sources=None, carrier=False, trtol=3):
    ref_mid = settings["ref_delay"] + settings["ref_edge"] / 2
    window = dict(window, edge=ref_mid)
    vdd = corner_vdd()
    product_text = product.PRODUCT.read_text()
    cells_text = Path(netlist).read_text()
    loop = product.behavioural_product(product_text, cells_text,
                                       product.DIVIDER.read_text(), product.COIL.read_text(),
                                       fit, window, theta0)
    ports = subckt_ports(product_text, "pipwake")
    hact = "HACT" in {p.upper() for p in ports}
    saved = SAVED + (["v(hact)"] if hact else [])
    initial = [] if vctrl is None else [
        "* filter at the lock voltage",
        f".ic v(xpipwake.vctrl)={vctrl:.6g} v(xpipwake.nz)={vctrl:.6g}", ""]
    gate = ["alter v.xpipwake.xvco.vgate dc = 1"] if carrier else []
    pacers = delay_pacers(product_text, cells_text, vdd)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {product.BEHAVIOURAL}",
        "",
        loop,
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        "",
        *bench_lines(ports, fit, vdd, settings, levels=levels, timed=timed, sources=sources),
        "",
        *pacers,
        "",
        *initial,
        f".option method=trap trtol={trtol:g}",
        ".control",
        "save " + " ".join(saved),
        *gate,
        *control(vdd, hact),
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


def settle_start(fit, ref_buffer, rest, settings=SETTLE):
    """The settling run's start: the oscillator's theta0, with the crossings step_periods of a
    period late against the sampler's rest (s after the buffered REF edge), and VCTRL."""
    s = settings
    edge = s["ref_delay"] + s["ref_edge"] / 2 + ref_buffer
    return start_phase(fit, edge, rest + s["step_periods"] / fit.f_target), lock_voltage(fit)


def settle_deck(header, netlist, fit, window, ref_buffer, rest, settings=SETTLE):
    """The settling run: locked at g_m 011 with the helper at DZ_f, VCTRL and the filter's inner
    node at the lock voltage, and the crossings step_periods of a period late against the
    sampler's rest."""
    s = settings
    theta0, vctrl = settle_start(fit, ref_buffer, rest, s)
    title = (f"* settling run at {fit.f_target / 1e9:.2f} GHz from preset codes and voltages: the product"
             " loop, its oscillator and dividers behavioural")
    # With the sampler pump and DZ_SEL high the operating point failed at typical and ngspice fell
    # back to a transient one, which kept neither the .ic on VCTRL nor the oscillator's phase. They
    # rise with PFD_EN just after it instead; pfd_dz's flops come out of it with DN high, so the
    # PFD then waits for the first FB edge as at every enable. FLAG and WIN are cleared once it has.
    vdd = corner_vdd()
    clear = CLEAR_AT + CLEAR_WIDTH
    sources = {**{port: f"pwl(0 0 {PFD_EN_RISE[0]:.6g} 0 {PFD_EN_RISE[1]:.6g} {vdd})" for port in AFTER_OP},
               **{port: f"pwl(0 0 {CLEAR_AT:.6g} 0 {CLEAR_AT + 50e-12:.6g} {vdd} {clear:.6g} {vdd}"
                        f" {clear + 50e-12:.6g} 0)" for port in ("FLAG_CLR", "WIN_CLR")}}
    stop = s["ref_delay"] + s["ref_edge"] / 2 + s["loop"] + 0.5 * T_REF

    def control(vdd, hact):
        return [f"tran 10p {stop:.6g} 0 {s['tmax']:.6g}"]

    return deck(header, netlist, fit, window, theta0, s, LOCKED, (), control, vctrl, title,
                sources=sources, carrier=True, trtol=s["trtol"])


def acquire_deck(header, netlist, fit, window, ref_buffer, settings=ACQUIRE):
    """The acquisition run: VCTRL preset to VMID, the first count fb_offset after the buffered REF
    edge, then the helper and the hand-over."""
    s = settings
    ref_mid = s["ref_delay"] + s["ref_edge"] / 2
    f_start = float(fit.frequency(fit.vcentre))
    count_end_time = ref_mid + ref_buffer + s["fb_offset"]
    theta0 = -2 * math.pi * ((f_start * count_end_time) % fit.modulus)
    title = (f"* acquisition run at {fit.f_target / 1e9:.2f} GHz from the preset: the product loop,"
             " its oscillator and dividers behavioural")
    return deck(header, netlist, fit, window, theta0, s, LEVELS, TIMED,
                lambda vdd, hact: control_lines(vdd, hact, s), title=title)


def worst_deck(header, netlist, fit, window, ref_buffer, count_end, settings=ACQUIRE_WORST):
    """The acquisition run from the worst hand-over start: VCTRL and the filter's inner node at
    the lock voltage, the helper enabled at DZ_h with the count ending count_end after the
    buffered REF edge, then the hand-over sequence."""
    s = settings
    edge = s["ref_delay"] + s["ref_edge"] / 2 + ref_buffer
    theta0, vctrl = count_phase(fit, edge, count_end), lock_voltage(fit)
    title = (f"* acquisition run at {fit.f_target / 1e9:.2f} GHz from the worst hand-over start: the"
             " product loop, its oscillator and dividers behavioural")
    # pfd_dz's flops come out of the operating point with DN high, so PFD_EN rises just after it.
    # With the carrier off until the helper's quiet moment, the fast corner's transient stopped
    # on a time step too small in the first REF cycle; the carrier runs from the start instead,
    # as in the settling run, which costs little over the helper's short wait.
    vdd = corner_vdd()
    sources = {"PFD_EN": f"pwl(0 0 {PFD_EN_RISE[0]:.6g} 0 {PFD_EN_RISE[1]:.6g} {vdd})"}
    return deck(header, netlist, fit, window, theta0, s, QUIET, (),
                lambda vdd, hact: control_lines(vdd, hact, s), vctrl, title, sources=sources, carrier=True)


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


def settle_series(data, fit, settings=ACQUIRE):
    """REF edges, sampler phase (s) and VCTRL at each edge.

    The buffered REF edge follows its source edge by a fixed delay, but its crossing, interpolated
    between time steps of 10-30 ps, scatters by about 3 ps peak to peak. The edges are therefore
    the source edges plus the mean of that delay over the run."""
    vdd = corner_vdd()
    t = data["time"]
    crossed = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if crossed.size < 3:
        raise BenchError(f"{crossed.size} buffered REF edges in the record")
    source = settings["ref_delay"] + settings["ref_edge"] / 2 + T_REF * np.round(
        (crossed - settings["ref_delay"]) / T_REF)
    edges = source + float(np.mean(crossed - source))
    edges = edges[edges < t[-1] - 0.1e-9]
    return {
        "edges": edges,
        "phase": sampler_phase(t, data["v(xpipwake.osc_phase)"], fit.f_target, edges),
        "vctrl": np.interp(edges, t, data["v(xpipwake.vctrl)"]),
        "period": 1 / fit.f_target,
    }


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


def after_handover(series, start):
    """Edges from the first one after start, and the sampler phase there unwrapped along the run
    and brought within half a period of zero at its end."""
    edges, phase = series["edges"], series["phase"]
    keep = edges > start
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"only {np.count_nonzero(keep)} REF edges after {start * 1e6:.4f} us")
    period = series["period"]
    unwrapped = np.unwrap(phase[keep] * 2 * np.pi / period) * period / (2 * np.pi)
    unwrapped -= period * np.round(unwrapped[-1] / period)
    return edges[keep], unwrapped


REQUIRED = ("handover", "dzsel", "win_held", "gm_back", "end")


def read_on_mode(edges, phase, grid, inner, tau, band, resolution):
    """The phase's response to its step from the first edge, its tail fitted at the loop's slow
    mode's tau, which is read on the filter's inner node (values at grid) over the same span:
    mode_fit against tau, the linear loop's slow pole. A mode whose tau misses is flagged, and
    the phase is then fitted at tau. Returns the response with the mode's fit under "mode"."""
    tail = measure.tail_start(edges, phase, edges[0])
    mode = measure.mode_fit(grid, inner, tail[0], tau)
    read = measure.response(edges, phase, edges[0], tau if mode.tau_missed else mode.tau, band=band,
                            resolution=resolution, fixed_tau=True, tail=tail)
    read["mode"] = mode
    return read


def response_figures(read, origin):
    """The step response's reading and its tail fit as printed figures, times from origin; with a
    mode read on the inner node, its fit too, and its miss stands for the tail's."""
    fit = read["fit"]
    mode = read.get("mode")
    if mode is not None:
        inner = {"nz_tail_tau_us": mode.tau * 1e6, "nz_tail_amplitude_uv": mode.amplitude * 1e6,
                 "nz_tail_residual_uv": mode.residual * 1e6, "tail_tau_missed": int(mode.tau_missed)}
    else:
        inner = {"tail_tau_missed": int(fit.tau_missed)}
    return {
        "settle_us": (origin + read["settle_band"]) * 1e6,
        "settle_5pct_us": read["settle_5pct"] * 1e6,
        "overshoot_pct": read["overshoot_pct"],
        "step_ps": read["step"] * 1e12,
        "final_ps": read["final"] * 1e12,
        "peak_us": read["peak_time"] * 1e6,
        "tail_tau_us": fit.tau * 1e6,
        "tail_from_us": (fit.start - origin) * 1e6,
        "tail_residual_ps": fit.residual * 1e12,
        "tail_floor_ps": fit.floor * 1e12,
        "tail_resolved": int(fit.resolved),
        "tail_free_tau_us": fit.free_tau * 1e6,
        **inner,
    }


def settle_figures(series, data, moments, tau, settings=ACQUIRE):
    """The hand-over's response, read on its tail fit (tau: the linear loop's slow time
    constant), and the helper's pulses after the g_m return."""
    s = settings
    vdd = corner_vdd()
    t = data["time"]
    required = REQUIRED + (("helper_quiet", "window_start") if "helper_quiet" in moments
                           or s.get("preset_end", 0) > 0 else ())
    for name in required:
        if name not in moments:
            raise measure.NotSettled(f"the sequence never reached {name}"
                                     f" (run ended at {t[-1] * 1e6:.3f} us)")
    if "stalled" in moments:
        raise BenchError(f"the transient stalled at {moments['stalled'] * 1e6:.3f} us")
    if "flag_set" in moments:
        raise BenchError(f"FLAG set after the hand-over at {moments['flag_set'][0] * 1e6:.3f} us")
    edges = series["edges"]

    # from the preset, the hand-over must follow a whole window of quiet helper flags
    if "helper_quiet" in moments:
        helper = [data["v(hact)"]] if "v(hact)" in data else [data["v(xpipwake.up)"], data["v(xpipwake.dn)"]]
        if not quiet_before(t, helper + [data["v(flag)"]], vdd / 2, moments["window_start"],
                            moments["helper_quiet"], edges, s["helper_cycles"]):
            raise BenchError(f"hand-over at {moments['handover'] * 1e6:.3f} us before HACT and FLAG"
                             f" were clear for {s['helper_cycles']} REF cycles")
    ss_on = measure.crossings(t, data["v(ss_en)"], vdd / 2, "rise")
    if ss_on.size != 1 or abs(ss_on[0] - moments["handover"]) > CLEAR_WIDTH:
        raise BenchError("the sampler pump came on other than once, at the hand-over")

    # helper pulses from the g_m return to the end, over count_cycles REF cycles at least
    counted = int(np.count_nonzero((edges > moments["gm_back"]) & (edges <= t[-1])))
    if counted < s["count_cycles"]:
        raise BenchError(f"{counted} REF cycles after the g_m return, {s['count_cycles']} needed")

    after, phase = after_handover(series, moments["handover"])
    # a tail whose tau misses the slow pole is read at the slow pole's tau for settle_us, and
    # tail_tau_missed says so; the comparison with the model takes only an accepted fit
    read = measure.response(after, phase, after[0], tau, band=s["band_ps"] * 1e-12,
                            resolution=RESOLUTION, restart=moments["gm_back"], judge_tau=False)
    helper_pulses = sum(pulses(t, data[v], vdd / 2, moments["gm_back"])
                        for v in ("v(xpipwake.up)", "v(xpipwake.dn)"))
    # pull-in: the hand-over to the last time WIN was set
    pull_in = {}
    if "v(win)" in data:
        sets = measure.crossings(t, data["v(win)"], vdd / 2, "rise")
        sets = sets[sets > moments["handover"]]
        pull_in = {"pull_in_us": (sets[-1] - moments["handover"]) * 1e6 if sets.size else 0.0,
                   "win_sets": int(sets.size), "win_sets_locked": int(np.count_nonzero(sets > moments["gm_back"]))}
    figures = {
        **response_figures(read, after[0]),
        "handover_us": moments["handover"] * 1e6,
        "dzsel_us": moments["dzsel"] * 1e6,
        "gm_back_us": moments["gm_back"] * 1e6,
        **pull_in,
        "hold_cycles": (moments["gm_back"] - moments["handover"]) / CLK62,
        "timeout_cycles": s["win_cycles"] + s["timeout_extra"],
        "end_us": moments["end"] * 1e6,
        "helper_pulses": helper_pulses,
        "counted_cycles": counted,
        "vctrl_final": float(series["vctrl"][-1]),
    }
    if "helper_quiet" in moments:
        figures["helper_quiet_us"] = moments["helper_quiet"] * 1e6
    return figures


def lock_figures(series, data, tau, settings=SETTLE):
    """The response to the start's phase error, read on its tail fit (tau: the linear loop's slow
    time constant), and the helper's pulses: over the last count_cycles REF cycles and over the
    whole run. FLAG set after its clear means the loop left lock, and fails the run."""
    s = settings
    vdd = corner_vdd()
    t = data["time"]
    flagged = measure.crossings(t, data["v(flag)"], vdd / 2, "rise")
    flagged = flagged[flagged > CLEAR_AT + CLEAR_WIDTH]
    if flagged.size:
        raise BenchError(f"FLAG set at {flagged[0] * 1e6:.3f} us: the loop left lock")
    edges, phase = after_handover(series, 0.0)
    if edges.size < s["count_cycles"] + 3:
        raise BenchError(f"{edges.size} REF edges in the run, {s['count_cycles']} counted and more needed")
    # the slow mode's tau from NZ, sampled between the pump's pulses (settling note, Reading the
    # response): the phase's own tail is too close to its wander to show it
    grid = edges[edges + GRID_OFFSET <= t[-1]] + GRID_OFFSET
    inner = np.interp(grid, t, data["v(xpipwake.nz)"])
    read = read_on_mode(edges, phase, grid, inner, tau, s["band_ps"] * 1e-12, RESOLUTION)
    counted_from = edges[-s["count_cycles"]] - T_REF / 2
    last, whole = (sum(pulses(t, data[v], vdd / 2, start) for v in ("v(xpipwake.up)", "v(xpipwake.dn)"))
                   for start in (counted_from, PFD_EN_RISE[1]))
    return {
        **response_figures(read, edges[0]),
        "start_ps": float(phase[0]) * 1e12,
        "helper_pulses": last,
        "helper_pulses_run": whole,
        "counted_cycles": int(np.count_nonzero(edges >= counted_from)),
        "end_us": float(t[-1]) * 1e6,
        "vctrl_start": float(series["vctrl"][0]),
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


def record(deck_text, folder, fit, settings, tau):
    """Run a settling or acquisition deck and read it: its figures and its series."""
    # the loop run is bounded by its simulated time; signoff's minutes bound the bench
    log = spice.run(deck_text, folder, "settle", limit_s=None)
    data = strictly_increasing(measure.read_wrdata(folder / "settle_raw.txt"))
    series = settle_series(data, fit, settings)
    moments = events(log)
    figures = settle_figures(series, data, moments, tau, settings)
    points = int(re.search(r"settle_points\s+(\d+)", log).group(1))
    figures["steps_per_us"] = points / (data["time"][-1] * 1e6)
    return figures, series, moments


def save_fit(folder, fit, track, **more):
    values = dict(vars(fit), track_open=track[0], track_close=track[1], ref_buffer=track[2], **more)
    (folder / "fit.json").write_text(json.dumps(values, indent=1) + "\n")


def run_settle(header, netlist, folder, fit, track, rest, tau, settings=SETTLE):
    """The settling run on a fit of this corner's oscillator and divider: its figures and its
    series, the phase unwrapped from the first REF edge."""
    folder.mkdir(parents=True, exist_ok=True)
    save_fit(folder, fit, track, rest=rest, tau=tau)
    text = settle_deck(header, netlist, fit, carrier_window(track), track[2], rest, settings)
    log = spice.run(text, folder, "settle", limit_s=None)
    data = strictly_increasing(measure.read_wrdata(folder / "settle_raw.txt"))
    theta0, vctrl = settle_start(fit, track[2], rest, settings)
    held = {"VCTRL": (data["v(xpipwake.vctrl)"][0], vctrl, 1e-3), "NZ": (data["v(xpipwake.nz)"][0], vctrl, 1e-3),
            "the oscillator's phase": (data["v(xpipwake.osc_phase)"][0], theta0, 1e-3)}
    for name, (value, wanted, tolerance) in held.items():
        if abs(value - wanted) > tolerance:
            raise BenchError(f"the operating point left {name} at {value:.6g}, not its preset {wanted:.6g}")
    series = settle_series(data, fit, settings)
    figures = lock_figures(series, data, tau, settings)
    points = int(re.search(r"settle_points\s+(\d+)", log).group(1))
    figures["steps_per_us"] = points / (data["time"][-1] * 1e6)
    figures["rest_estimate_ps"] = rest * 1e12
    return figures, series


def run_acquire(header, netlist, folder, fit, track, tau):
    """The acquisition run from the preset: its figures, series and events. The preset error goes
    into the message of a failed run too."""
    folder.mkdir(parents=True, exist_ok=True)
    save_fit(folder, fit, track, tau=tau)
    text = acquire_deck(header, netlist, fit, carrier_window(track), track[2])
    try:
        figures, series, moments = record(text, folder, fit, ACQUIRE, tau)
    except (BenchError, measure.NotSettled) as error:
        raise type(error)(f"{error}; preset error {preset_error(folder):.1f} mV") from error
    figures["preset_error_mv"] = preset_error(folder)
    return figures, series, moments


def run_worst(header, netlist, folder, fit, track, tau, count_end, settings=ACQUIRE_WORST):
    """The acquisition run from the worst hand-over start: its figures, series and events. The
    bench fails if the operating point left VCTRL, the inner node or the oscillator's phase off
    their presets."""
    folder.mkdir(parents=True, exist_ok=True)
    save_fit(folder, fit, track, tau=tau, count_end=count_end)
    text = worst_deck(header, netlist, fit, carrier_window(track), track[2], count_end, settings)
    edge = settings["ref_delay"] + settings["ref_edge"] / 2 + track[2]
    theta0, vctrl = count_phase(fit, edge, count_end), lock_voltage(fit)
    try:
        figures, series, moments = record(text, folder, fit, settings, tau)
    finally:
        data = measure.read_wrdata(folder / "settle_raw.txt") if (folder / "settle_raw.txt").is_file() else None
        if data is not None:
            held = {"VCTRL": (data["v(xpipwake.vctrl)"][0], vctrl), "NZ": (data["v(xpipwake.nz)"][0], vctrl),
                    "the oscillator's phase": (data["v(xpipwake.osc_phase)"][0], theta0)}
            for name, (value, wanted) in held.items():
                if abs(value - wanted) > 1e-3:
                    raise BenchError(f"the operating point left {name} at {value:.6g}, not its preset {wanted:.6g}")
    figures["vctrl_start"] = vctrl
    return figures, series, moments


def preset_error(folder):
    """VCTRL - VMID (mV) at the end of the preset, from the run's record."""
    data = measure.read_wrdata(folder / "settle_raw.txt")
    return float(np.interp(ACQUIRE["preset_end"], data["time"],
                           data["v(xpipwake.vctrl)"] - data["v(xpipwake.vmid)"])) * 1e3


def write_table(path, series):
    table = np.column_stack([series["edges"], series["phase"] * 1e12, series["vctrl"]])
    np.savetxt(path, table, delimiter=",", header="time_s,phase_ps,vctrl_v", comments="")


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
