"""The transistor side of the step bench: the settling run's deck, started in lock, through a REF
phase step."""
import math
import resource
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
HELD = ["v(xpipwake.sp)", "v(xpipwake.sn)", "v(xpipwake.pul)"]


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


def step_deck(header, netlist, fit, window, ref_buffer, rest, size, settings=STEP, helper_rest=0.0):
    """The locked loop through a REF step of size at the REF edge settings['before']."""
    s = settings
    edge = s["ref_delay"] + s["ref_edge"] / 2 + ref_buffer
    theta0 = start_phase(fit, edge, rest, helper_rest)
    # the window's close follows REF's edge, so it is widened by a late step
    window = dict(window, close=window["close"] + max(size, 0.0))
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
    return deck(header, netlist, fit, window, theta0, vctrl, LOCKED, None, stop, s,
                SAVED + HELD, title)


def held_samples(data, edges):
    """Mean of SP - SN while PUL is high after each edge: what the pump integrates."""
    t = data["time"]
    level = corner_vdd() / 2
    rises = measure.crossings(t, data["v(xpipwake.pul)"], level, "rise")
    falls = measure.crossings(t, data["v(xpipwake.pul)"], level, "fall")
    held = data["v(xpipwake.sp)"] - data["v(xpipwake.sn)"]
    values = []
    for edge in edges:
        start = rises[(rises > edge) & (rises < edge + T_REF)]
        if start.size == 0:
            raise BenchError(f"no PUL after the REF edge at {edge * 1e9:.3f} ns")
        stop = falls[falls > start[0]]
        if stop.size == 0:
            raise BenchError(f"PUL after {edge * 1e9:.3f} ns never falls")
        inside = (t >= start[0]) & (t <= stop[0])
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"fewer than 2 time points in PUL after {edge * 1e9:.3f} ns")
        values.append(np.trapezoid(held[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(values)


def rest_point(phase, held, f_nom, kvco):
    """Sampler phase (s, within half a period) where the held voltage crosses zero on the side the
    loop holds: a late crossing must pull the frequency up, so the held voltage falls with the
    phase when K_vco is negative (pump current into VCTRL while SP > SN). The held voltage is far
    from a sine, so the zero comes from a cubic through the two samples either side of it."""
    phase, held = np.asarray(phase, float), np.asarray(held, float)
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


def series(data, fit, settings, size, cycles):
    """REF edges, sampler phase and output phase (s) at each edge, and VCTRL there. The sampler
    phase is unwrapped along the run. The output phase is the crossing against the REF grid
    before the step, so it moves by size."""
    t = data["time"]
    vdd = corner_vdd()
    source = source_edges(settings, size, cycles, t[-1] - 0.1e-9)
    crossed = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if crossed.size < source.size - 1:
        raise BenchError(f"{crossed.size} buffered REF edges against {source.size} source edges")
    # each buffered crossing against the source edge before it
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


def step_figures(found, data, cycles, size, stop, settings=STEP):
    """Settling and overshoot of the output phase from the step's edge, the error at that edge
    against the run's own equilibrium, and the helper's pulses."""
    t = data["time"]
    if t[-1] < stop - 1e-12:
        raise BenchError(f"run ended at {t[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    edges, output = found["edges"], found["output"]
    if edges.size <= cycles + 2:
        raise BenchError(f"only {edges.size} REF edges, the step is at edge {cycles}")
    start = float(edges[cycles])
    settling, overshoot = measure.step_metrics(edges, output, size, start)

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


# RUNS

def cpu_run(deck_text, folder, name):
    """ngspice run, its log and the CPU seconds of the child."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck_text, folder, name, limit_s=None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return log, cpu


def measure_rest(header, netlist, folder, fit, track, settings=STEP):
    """The sampler's rest phase at this corner, from a run whose phase slides across a period."""
    s = settings
    window = settle.carrier_window(track)
    # the hold instant, less the buffered REF's delay, as the guess
    guess = track[1] - track[2]
    log, cpu = cpu_run(slide_deck(header, netlist, fit, window, track[2], guess, s), folder, "slide")
    data = settle.strictly_increasing(measure.read_wrdata(Path(folder) / "step_raw.txt"))
    found = series(data, fit, s, 0.0, 0)
    edges = found["edges"][s["slide_skip"]:]
    phase = found["phase"][s["slide_skip"]:]
    held = held_samples(data, edges)
    return rest_point(phase, held, fit.f_target, fit.kvco), cpu


def run(header, netlist, folder, fit, track, size=10e-12, rest=None, settings=STEP):
    """The step on the locked loop. rest is the sampler's rest phase (s); without it a short run
    measures it. Returns the figures and the series."""
    folder = Path(folder)
    s = settings
    rest_cpu = 0.0
    if rest is None:
        rest, rest_cpu = measure_rest(header, netlist, folder / "rest", fit, track, s)

    window = settle.carrier_window(track)
    stop = s["ref_delay"] + s["before"] * T_REF + s["after"]
    log, cpu = cpu_run(step_deck(header, netlist, fit, window, track[2], rest, size, s), folder, "step")
    data = settle.strictly_increasing(measure.read_wrdata(folder / "step_raw.txt"))
    found = series(data, fit, s, size, s["before"])
    figures = step_figures(found, data, s["before"], size, stop, s)
    figures.update(rest_ps=rest * 1e12, cpu_s=cpu, rest_cpu_s=rest_cpu,
                   cpu_s_per_us=cpu / (data["time"][-1] * 1e6))
    return figures, found
