"""The transistor side of the step bench: the settling run's deck, started in lock, through a REF
phase step."""
import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import product, settle
from sim import measure, spice
from sim.netlist import subckt_ports
from sim.spice import BenchError, corner_vdd

T_REF = product.T_REF

STEP = {
    "ref_delay": settle.SETTLE["ref_delay"],
    "ref_edge": settle.SETTLE["ref_edge"],
    "before": 10,             # REF cycles in lock ahead of the step
    "after": 1.2e-6,          # run after the step
    "tmax": settle.SETTLE["tmax"],
    "slide_mhz": -10.0,       # oscillator offset in the rest-point run, about 5 ps a REF cycle later
    "slide_cycles": 28,       # REF cycles of that run
    "slide_skip": 4,          # first cycles of it not used (start-up of the hold nodes)
}

# locked state: sampler on with code 011, helper a guard at DZ_f, no preset
LOCKED = dict(settle.LEVELS, SS_EN=1, DZ_SEL=1, PRESET=0, FLL_EN=1)

# With the pump enabled the operating point converged only by source stepping at typical, which
# alone fails at slow (settling note). SS_EN therefore rises just after the operating point, a
# REF cycle before the first pump pulse.
SS_EN_RISE = (0.1e-9, 0.2e-9)


SAVED = ["v(ref)", "v(xpipwake.osc_phase)", "v(xpipwake.osc_freq)", "v(xpipwake.vctrl)",
         "v(xpipwake.nz)", "v(xpipwake.fb)", "v(xpipwake.up)", "v(xpipwake.dn)", "v(flag)",
         "v(win)"]


# START OF THE LOCKED RUN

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


def start_phase(fit, edge, rest, helper_rest=0.0):
    """theta0 that puts the oscillator's rising crossing rest after the buffered REF edge at edge,
    and the divider's count end, of the M crossings that could end it, nearest helper_rest after
    that edge (pfd_dz's replica rests there)."""
    f = fit.f_target
    end = 0.0 if fit.trigger_rising else 0.5
    cycles = round(f * (rest - helper_rest) + end)
    return -2 * math.pi * ((f * (edge + rest) - cycles) % fit.modulus)


def count_end(fit, theta0, edge):
    """Time from the buffered REF edge to the nearest count end, for an oscillator at f_target."""
    f = fit.f_target
    end = 0.0 if fit.trigger_rising else 0.5
    cycles = f * edge + theta0 / (2 * math.pi) - end
    offset = -(cycles - fit.modulus * round(cycles / fit.modulus)) / f
    return offset


def reference_lines(vdd, settings, size, cycles):
    """REF source: a pulse train of cycles edges, then the same train shifted by size. The two
    sources add, and each is low while the other runs."""
    s = settings
    low = T_REF / 2 - s["ref_edge"]
    first = f"{s['ref_delay']:.6g} {s['ref_edge']:.6g} {s['ref_edge']:.6g} {low:.6g} {T_REF:.6g}"
    later = s["ref_delay"] + cycles * T_REF + size
    return [f"vref ref_source ref_stepped pulse(0 {vdd} {first} {cycles})",
            f"vref_step ref_stepped 0 pulse(0 {vdd} {later:.10g} {s['ref_edge']:.6g}"
            f" {s['ref_edge']:.6g} {low:.6g} {T_REF:.6g})"]


def source_edges(settings, size, cycles, stop):
    """50 % points of the REF source's rising edges up to stop."""
    s = settings
    count = int((stop - s["ref_delay"]) / T_REF) + 1
    index = np.arange(count)
    edges = s["ref_delay"] + s["ref_edge"] / 2 + index * T_REF + np.where(index >= cycles, size, 0.0)
    return edges[edges < stop]


def sources(vdd, settings):
    """SS_EN's rise, and the clears of FLAG and WIN (both come up set from the operating point),
    2 ns after the first REF edge, between carrier windows, as the settling run's grid."""
    start, end = SS_EN_RISE
    clear = settings["ref_delay"] + settings["ref_edge"] / 2 + settle.GRID_OFFSET
    pulse = (f"pwl(0 0 {clear:.6g} 0 {clear + 0.1e-9:.6g} {vdd} {clear + settle.CLEAR_WIDTH:.6g} {vdd}"
             f" {clear + settle.CLEAR_WIDTH + 0.1e-9:.6g} 0)")
    return {"SS_EN": f"pwl(0 0 {start:.6g} 0 {end:.6g} {vdd})", "FLAG_CLR": pulse, "WIN_CLR": pulse}


def cleared(settings):
    """End of the start's FLAG and WIN clear."""
    return (settings["ref_delay"] + settings["ref_edge"] / 2 + settle.GRID_OFFSET
            + settle.CLEAR_WIDTH + 0.1e-9)


def deck(header, netlist, fit, window, theta0, vctrl, levels, reference, stop, settings, saved,
         title):
    ref_mid = settings["ref_delay"] + settings["ref_edge"] / 2
    window = dict(window, edge=ref_mid)
    vdd = corner_vdd()
    product_text = product.PRODUCT.read_text()
    loop = product.behavioural_product(product_text, Path(netlist).read_text(),
                                       product.DIVIDER.read_text(), product.COIL.read_text(),
                                       fit, window, theta0)
    ports = subckt_ports(product_text, "pipwake")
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
        *settle.bench_lines(ports, fit, vdd, settings, levels=levels, timed=(), reference=reference,
                            sources=sources(vdd, settings)),
        "",
        "* filter at the lock voltage",
        f".ic v(xpipwake.vctrl)={vctrl:.6g} v(xpipwake.nz)={vctrl:.6g}",
        "",
        ".option method=trap trtol=3",
        ".control",
        "save " + " ".join(saved),
        "* carrier on from the start",
        "alter v.xpipwake.xvco.vgate dc = 1",
        f"tran 10p {stop:.6g} 0 {settings['tmax']:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata step_raw.txt " + " ".join(saved),
        "let points = length(time)",
        "echo step_points $&points",
        ".endc",
        ".end",
        "",
    ])


def step_deck(header, netlist, fit, window, ref_buffer, rest, size, settings=STEP, helper_rest=0.0,
              widen=None):
    """The locked loop through a REF step of size at the REF edge settings['before']. The carrier
    window's close follows REF's edge, so it is widened by a late step (by widen if given, so that
    a run without the step can keep the same window)."""
    s = settings
    edge = s["ref_delay"] + s["ref_edge"] / 2 + ref_buffer
    theta0 = start_phase(fit, edge, rest, helper_rest)
    window = dict(window, close=window["close"] + (max(size, 0.0) if widen is None else widen))
    stop = s["ref_delay"] + s["before"] * T_REF + s["after"]
    reference = reference_lines(corner_vdd(), s, size, s["before"])
    title = (f"* step run at {fit.f_target / 1e9:.2f} GHz: the product loop in lock, its oscillator"
             f" and dividers behavioural, a {size * 1e12:.3g} ps REF step")
    return deck(header, netlist, fit, window, theta0, lock_voltage(fit), LOCKED, reference, stop,
                s, SAVED, title)


# REST POINT OF THE SAMPLER

def slide_deck(header, netlist, fit, window, ref_buffer, guess, settings=STEP, helper_rest=0.0):
    """The locked deck with VCTRL started slide_mhz off the lock voltage, so the oscillator's
    phase slides across a whole period against REF, through guess halfway. The count end passes
    helper_rest halfway too, so the guard at DZ_f stays quiet."""
    s = settings
    edge = s["ref_delay"] + s["ref_edge"] / 2 + ref_buffer
    span = -s["slide_mhz"] * 1e6 / fit.f_target * T_REF * s["slide_cycles"]
    theta0 = start_phase(fit, edge, guess - span / 2, helper_rest - span / 2)
    vctrl = lock_voltage(fit, fit.f_target + s["slide_mhz"] * 1e6)
    stop = s["ref_delay"] + s["slide_cycles"] * T_REF
    title = (f"* rest point of the sampler at {fit.f_target / 1e9:.2f} GHz: the locked deck, the"
             f" oscillator {s['slide_mhz']:g} MHz off")
    return deck(header, netlist, fit, window, theta0, vctrl, LOCKED, None, stop, s, SAVED, title)


def pumped_charge(data, edges, c1, c2):
    """Charge that the pumps put on the filter between each REF edge and the next: C1 on the inner
    node NZ and C2 (with the varactors) on VCTRL. Every pump's charge is in it, the sampler's
    offset and its switches' injection too, so its zero is where the loop truly rests."""
    t = data["time"]
    inner = np.interp(edges, t, data["v(xpipwake.nz)"])
    vctrl = np.interp(edges, t, data["v(xpipwake.vctrl)"])
    return c1 * np.diff(inner) + c2 * np.diff(vctrl)


def rest_point(phase, held, f_nom, kvco):
    """Sampler phase (s, within half a period) where the charge a cycle (or the held voltage, its
    sign the same) crosses zero on the side the loop holds: a late crossing must pull the
    frequency up, so the charge into VCTRL falls with the phase when K_vco is negative. The
    curve is far from a sine, so the zero comes from a cubic through the two samples either side
    of it. The phase may slide either way."""
    phase, held = np.asarray(phase, float), np.asarray(held, float)
    if phase.size > 1 and phase[-1] < phase[0]:
        phase, held = phase[::-1], held[::-1]
    if phase.size != held.size or np.any(np.diff(phase) <= 0):
        raise BenchError("the rest-point run's phase does not slide one way")
    slope = 1 if kvco > 0 else -1
    sides = np.sign(held) * slope
    found = np.nonzero((sides[:-1] < 0) & (sides[1:] >= 0))[0]
    found = found[(found >= 1) & (found + 2 < held.size)]
    if found.size == 0:
        raise BenchError("the held voltage never crosses zero on the loop's side inside the run")
    i = int(found[0])
    near = slice(i - 1, i + 3)
    centre = phase[i]
    coefficients = np.polynomial.polynomial.polyfit(phase[near] - centre, held[near], 3)
    roots = np.polynomial.polynomial.polyroots(coefficients) + centre
    roots = [r.real for r in roots if abs(r.imag) < 1e-18 and phase[i] <= r.real <= phase[i + 1]]
    if len(roots) != 1:
        raise BenchError(f"{len(roots)} zeros of the held voltage between two samples")
    period = 1 / f_nom
    return float((roots[0] + period / 2) % period - period / 2)


def series(data, fit, settings, size, cycles, delay=None):
    """REF edges, sampler phase and output phase (s) at each edge, and VCTRL there. The sampler
    phase is unwrapped along the run. The output phase is the crossing against the REF grid
    before the step, so it moves by size. The edges lie a fixed delay after the REF source's:
    the one given, or the run's mean from the buffered REF crossings. A crossing read between
    time points some 12 ps apart on a 40 ps edge is off by up to a picosecond, so runs whose phases
    are compared share one delay."""
    t = data["time"]
    vdd = corner_vdd()
    source = source_edges(settings, size, cycles, t[-1] - 0.1e-9)
    crossed = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if crossed.size < source.size - 1:
        raise BenchError(f"{crossed.size} buffered REF edges against {source.size} source edges")
    # each buffered crossing against the source edge before it
    if delay is None:
        index = np.searchsorted(source, crossed) - 1
        valid = index >= 0
        delay = float(np.mean(crossed[valid] - source[index[valid]]))
    edges = source + delay
    edges = edges[edges < t[-1] - 0.1e-9]
    period = 1 / fit.f_target
    wrapped = settle.sampler_phase(t, data["v(xpipwake.osc_phase)"], fit.f_target, edges)
    phase = np.unwrap(wrapped * 2 * np.pi / period) * period / (2 * np.pi)
    phase -= period * np.round(phase[0] / period)
    shift = np.where(np.arange(edges.size) >= cycles, size, 0.0)
    return {"edges": edges, "phase": phase, "output": phase + shift,
            "vctrl": np.interp(edges, t, data["v(xpipwake.vctrl)"]), "delay": delay}


def step_figures(found, data, cycles, size, stop, settings=STEP, judged=True):
    """Settling and overshoot of the output phase from the step's edge (judged runs only), the
    error at that edge against the run's own equilibrium, and the helper's pulses."""
    t = data["time"]
    if t[-1] < stop - 1e-12:
        raise BenchError(f"run ended at {t[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    edges, output = found["edges"], found["output"]
    if edges.size <= cycles + 2:
        raise BenchError(f"only {edges.size} REF edges, the step is at edge {cycles}")
    start = float(edges[cycles])
    settling, overshoot = measure.step_metrics(edges, output, size, start) if judged else (math.nan, math.nan)

    tail = edges >= edges[-1] - 0.1 * (edges[-1] - start)
    final = float(np.trapezoid(output[tail], edges[tail]) / (edges[tail][-1] - edges[tail][0]))
    level = corner_vdd() / 2
    helper = sum(settle.pulses(t, data[v], level, 0.0) for v in ("v(xpipwake.up)", "v(xpipwake.dn)"))
    return {
        "settle_ns": settling * 1e9,
        "overshoot_pct": overshoot,
        "start_error_ps": (float(output[0]) - (final - size)) * 1e12,
        "initial_error_ps": (float(output[cycles - 1]) - (final - size)) * 1e12,
        "equilibrium_ps": (final - size) * 1e12,
        "step_us": start * 1e6,
        "helper_pulses": helper,
        "flag_max_v": float(np.max(data["v(flag)"][t > cleared(settings)])),
        "win_sets": int(measure.crossings(t, data["v(win)"], level, "rise").size),
        "vctrl_final": float(found["vctrl"][-1]),
    }


def pin_step(stepped, quiet):
    """The step as it arrives at the REF pin: each buffered REF crossing of the step run less the
    same crossing of the run without the step, edge by edge (s). The pin's load is not constant
    (the sampler's switches and the PFD's gates see the tank and FB), so this is not quite the
    source's step."""
    level = corner_vdd() / 2
    a = refined_crossings(stepped["time"], stepped["v(ref)"], level)
    b = refined_crossings(quiet["time"], quiet["v(ref)"], level)
    count = min(a.size, b.size)
    return a[:count] - b[:count]


def refined_crossings(t, v, level):
    """Rising crossings of level, each from a cubic through the two time points either side of it:
    read by a straight line between points some 12 ps apart on a 40 ps edge, a crossing is off by
    up to a picosecond, and by a few hundredths with the cubic."""
    rough = measure.crossings(t, v, level, "rise")
    refined = []
    for crossing in rough:
        i = int(np.searchsorted(t, crossing))
        near = slice(max(i - 2, 0), min(i + 2, t.size))
        x, y = (t[near] - crossing) * 1e12, v[near] - level
        if x.size < 4:
            refined.append(crossing)
            continue
        roots = np.polynomial.polynomial.polyroots(np.polynomial.polynomial.polyfit(x, y, 3))
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and x[1] <= r.real <= x[2]]
        refined.append(crossing + (inside[0] * 1e-12 if len(inside) == 1 else 0.0))
    return np.array(refined)


# RUNS

def cpu_run(deck_text, folder, name):
    """ngspice run, its log and the CPU seconds of the child."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck_text, folder, name, limit_s=None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


def measure_rest(header, netlist, folder, fit, track, capacitors, settings=STEP):
    """The loop's rest phase at this corner, from a run whose phase slides across a period: where
    the charge a cycle on the filter's capacitors (C1, C2 with the varactors) crosses zero."""
    s = settings
    window = settle.carrier_window(track)
    # the hold instant, less the buffered REF's delay, as the guess
    guess = track[1] - track[2]
    log, cpu = cpu_run(slide_deck(header, netlist, fit, window, track[2], guess, s), folder, "slide")
    data = settle.strictly_increasing(measure.read_wrdata(Path(folder) / "step_raw.txt"))
    found = series(data, fit, s, 0.0, 0, delay=track[2])
    edges = found["edges"][s["slide_skip"]:]
    phase = found["phase"][s["slide_skip"]:]
    charge = pumped_charge(data, edges, *capacitors)
    return rest_point(phase[:-1], charge, fit.f_target, fit.kvco), cpu


def run(header, netlist, folder, fit, track, capacitors, size=10e-12, rest=None, settings=STEP):
    """The step on the locked loop: the run with the step less a run without it from the same
    start, side by side. The difference is the loop's response to the step alone, free of the
    start's error against the true rest and of any slow drift of the deck, as long as the loop
    stays near linear. rest is the loop's rest phase (s); without it a short run measures it from
    the charge on the filter's capacitors (C1, C2). Returns the figures and the step run's series,
    its output phase replaced by the response."""
    folder = Path(folder)
    s = settings
    rest_cpu = 0.0
    if rest is None:
        rest, rest_cpu = measure_rest(header, netlist, folder / "rest", fit, track, capacitors, s)

    window = settle.carrier_window(track)
    stop = s["ref_delay"] + s["before"] * T_REF + s["after"]
    widen = max(size, 0.0)
    decks = {"step": step_deck(header, netlist, fit, window, track[2], rest, size, s, widen=widen),
             "baseline": step_deck(header, netlist, fit, window, track[2], rest, 0.0, s, widen=widen)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(spice.run, text, folder / name, "step", limit_s=None)
                for name, text in decks.items()}
        for job in jobs.values():
            job.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    data = {name: settle.strictly_increasing(measure.read_wrdata(folder / name / "step_raw.txt"))
            for name in decks}
    # one delay for both runs, the one the start was placed with
    found = series(data["step"], fit, s, size, s["before"], delay=track[2])
    base = series(data["baseline"], fit, s, 0.0, s["before"], delay=track[2])
    pin = pin_step(data["step"], data["baseline"])
    count = min(found["edges"].size, base["edges"].size, pin.size)
    found = {name: value[:count] if isinstance(value, np.ndarray) else value for name, value in found.items()}
    drift = base["output"][:count] - base["output"][0]
    found["output"] = found["output"] - drift
    found["pin"] = pin[:count]

    figures = step_figures(found, data["step"], s["before"], size, stop, s)
    quiet = step_figures(base, data["baseline"], s["before"], 0.0, stop, s, judged=False)
    figures.update(rest_ps=rest * 1e12, cpu_s=cpu, rest_cpu_s=rest_cpu,
                   cpu_s_per_us=cpu / 2 / (data["step"]["time"][-1] * 1e6),
                   baseline_drift_ps=float(drift[-1]) * 1e12,
                   pin_step_ps=float(np.mean(pin[s["before"]:s["before"] + 10])) * 1e12,
                   pin_final_ps=float(np.mean(pin[count - count // 10:count])) * 1e12,
                   baseline_start_error_ps=quiet["start_error_ps"],
                   helper_pulses=figures["helper_pulses"] + quiet["helper_pulses"],
                   flag_max_v=max(figures["flag_max_v"], quiet["flag_max_v"]),
                   win_sets=figures["win_sets"] + quiet["win_sets"])
    return figures, found
