import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sim import measure, spice
from sim.spice import BenchError, SpiceError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = {"oscillator": HERE / "oscillator.va", "filter": HERE / "filter.va"}
LOGIC_SOURCES = [HERE / "pipwake_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
LOGIC_FOLDER = ROOT / "build" / "cosim"
LOGIC_LIBRARY = "pipwake_cosim.so"
VDD = 1.2
CONTROLS = ("ss_en", "fll_en", "dzsel", "g0", "g1", "g2", "b0", "b1", "b2", "clr", "vco_en")
OUTPUT_STEPS = 4              # output points a REF cycle, one of them on the edge

# cycle timing about each REF edge, where the aperture ends and the pump's pulse starts
STEP_RISE = 20e-12
APERTURE = 0.2e-9
HOLD_C = 1e-12
SETTLING = 20                 # time constants of a hold in its window

# the logic closed around the model
CLOCK_DELAY = 0.1e-9          # REF edge to CLK62 through ref4
LOGIC_DELAY = 0.1e-9          # CLK62 to the logic's outputs
FLOP_DELAY = 10e-12           # the swallow's restart flops
FB_LATENCY = 2.5e-9           # second REF edge after the restart to the first FB (divider note)
RESET_RELEASE = 10e-9         # rst_n rises, and CTRL is written on the next CLK62 edge
PRESET_OHMS = 1e3             # PRESET ties VCTRL to VMID


@dataclass
class Record:
    """Every quantity at each REF edge; phase and error in seconds of oscillator phase."""
    edges: np.ndarray
    phase: np.ndarray         # excess phase against M f_ref
    error: np.ndarray         # phase less the reference's phase, as the sampler sees it
    vctrl: np.ndarray
    frequency: np.ndarray     # Hz
    hact: np.ndarray          # bool, once that edge has been judged
    flag: np.ndarray
    inner: np.ndarray         # the filter's inner node (C1's voltage)
    cpu_s: float
    logic: dict = None        # with the logic: its outputs half a cycle after each edge


# OPERATING POINT

def frequency(params, band, vctrl):
    """Tuning curve of one band, continued along its end slopes, as in oscillator.va."""
    vcentre, c0, c1, c2, c3, vlow, vhigh = params.tuning[band]
    clamped = np.clip(vctrl, vlow, vhigh)
    x = clamped - vcentre
    return c0 + c1 * x + c2 * x**2 + c3 * x**3 + (c1 + 2 * c2 * x + 3 * c3 * x**2) * (vctrl - clamped)


def lock_point(params, band=None, target=None):
    """VCTRL at which the band runs at M f_ref (or at target, Hz), and the tuning slope there."""
    band = params.band if band is None else band
    target = params.modulus * params.f_ref if target is None else target
    grid = np.linspace(-2.0, 4.0, 6001)
    offset = frequency(params, band, grid) - target
    exact = np.nonzero(offset == 0)[0]
    crossing = np.nonzero(offset[1:] * offset[:-1] < 0)[0]
    if exact.size + crossing.size != 1:
        raise BenchError(f"band {band} meets {target / 1e9:.4g} GHz {exact.size + crossing.size} times "
                         f"on -2..4 V")
    if exact.size:
        vctrl = grid[exact[0]]
    else:
        i = int(crossing[0])
        vctrl = brentq(lambda v: frequency(params, band, v) - target, grid[i], grid[i + 1], xtol=1e-12)
    slope = (frequency(params, band, vctrl + 1e-6) - frequency(params, band, vctrl - 1e-6)) / 2e-6
    if slope == 0:
        raise BenchError(f"band {band} has no slope at its lock point")
    return float(vctrl), float(slope)


def phase_radians(params, seconds):
    return 2 * math.pi * params.modulus * params.f_ref * seconds


# DECK

def default_controls(params, vdd=VDD):
    """Sampler and helper on, DZ_h, g_m code 011, the start band, no clear."""
    controls = {"ss_en": vdd, "fll_en": vdd, "dzsel": 0.0, "clr": 0.0, "vco_en": vdd,
                "g0": vdd, "g1": vdd, "g2": 0.0}
    for bit in range(3):
        controls[f"b{bit}"] = vdd if params.band >> bit & 1 else 0.0
    return controls


def _source(name, value):
    """A DC level, a PWL from (time, volts) pairs, or None for a node that the caller drives."""
    if value is None:
        return None
    if isinstance(value, bool):
        raise ValueError(f"{name}: give a level in volts, not {value}")
    if isinstance(value, (int, float)):
        return f"V{name} {name} 0 {float(value):.6g}"
    points = [(float(t), float(v)) for t, v in value]
    if not points or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{name}: PWL times must increase strictly")
    return f"V{name} {name} 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def _selected_bands(levels, vdd):
    """Every band that the B controls select during the run; None when a caller drives them."""
    values = []
    for bit in range(3):
        level = levels[f"b{bit}"]
        if level is None:
            return None
        values.append({float(level)} if isinstance(level, (int, float)) else {float(v) for _, v in level})
    if any(abs(v - vdd / 2) < 0.1 * vdd for bit in values for v in bit):
        raise BenchError("a band control sits between logic levels")
    bits = [sorted({int(v > vdd / 2) for v in bit}) for bit in values]
    return {b0 + 2 * b1 + 4 * b2 for b0 in bits[0] for b1 in bits[1] for b2 in bits[2]}


def _tuning_parameters(params, selected):
    """Each measured band's curve. A band without one keeps oscillator.va's defaults, so it may
    never be selected: the run is refused if a control could select it."""
    missing = [band for band in range(8) if band not in params.tuning]
    if missing and (selected is None or selected & set(missing)):
        raise BenchError(f"no tuning curve for band {', '.join(map(str, missing))}, which the"
                         " run may select")
    lines = []
    for band in sorted(params.tuning):
        values = params.tuning[band]
        if len(values) != 7:
            raise BenchError(f"band {band} has {len(values)} tuning values, needs 7")
        names = ("vcentre", "c0", "c1", "c2", "c3", "vlow", "vhigh")
        lines.append("+ " + " ".join(f"{n}_{band}={float(v):.10g}" for n, v in zip(names, values)))
    return "\n".join(lines)


def _gm_ratio_expression(params, threshold):
    if len(params.gm_ratio) != 8:
        raise BenchError(f"gm_ratio has {len(params.gm_ratio)} codes, needs 8")
    bits = [f"u(v(g{b})-{threshold:.6g})" for b in range(3)]
    terms = []
    for code, ratio in enumerate(params.gm_ratio):
        factors = [bits[b] if code >> b & 1 else f"(1-{bits[b]})" for b in range(3)]
        terms.append(f"{float(ratio):.6g}*" + "*".join(factors))
    return "(" + " + ".join(terms) + ")"


def deck(params, stop, initial_phase=0.0, vctrl0=None, inner0=None, controls=None, phase_step=None,
         vdd=VDD, extra="", logic=None, writes=()):
    """The model's deck, loading oscillator.osdi and filter.osdi from its own folder.

    initial_phase is the oscillator's excess phase at the start (s); VCTRL and the filter's inner
    node start at vctrl0 and inner0 (both default to the start band's lock point). controls maps
    the names in CONTROLS to a level, PWL pairs or None (driven by lines in extra); unnamed ones
    take default_controls. phase_step is (time, size in s) added to the reference's phase, or a
    list of such steps, each added at its time to those before it. logic is the library that
    build_logic made: the control logic then drives every control from reset, and controls must
    be left out. writes are further bus writes (time, address, data) after the one to CTRL at
    reset, each on the first CLK62 edge at or after its time."""
    t_ref = 1 / params.f_ref
    if not 0 < params.t_p < t_ref - APERTURE:
        raise BenchError(f"T_p {params.t_p:.3g} s does not fit the model's cycle")
    if not 0 < params.dz_h < params.dz_f < t_ref:
        raise BenchError(f"dead zones {params.dz_h:.3g}, {params.dz_f:.3g} s out of order")
    lock, slope = lock_point(params)
    if any(params.tuning[band][2] * slope <= 0 for band in params.tuning):
        raise BenchError("the bands' tuning slopes differ in sign, so no one pump sign fits them all")
    vctrl0 = lock if vctrl0 is None else float(vctrl0)
    inner0 = vctrl0 if inner0 is None else float(inner0)

    levels = default_controls(params, vdd)
    if logic is not None:
        if controls:
            raise ValueError("the logic drives every control, so controls must be left out")
        controls = dict.fromkeys(CONTROLS)
        extra = _logic_lines(params, logic, vdd, writes) + extra
    elif writes:
        raise ValueError("bus writes need the logic")
    for name, value in (controls or {}).items():
        if name not in CONTROLS:
            raise ValueError(f"unknown control {name}; known: {', '.join(CONTROLS)}")
        levels[name] = value
    sources = [line for line in (_source(n, levels[n]) for n in CONTROLS) if line]

    # oscillator ahead must lower the frequency
    polarity = -1.0 if slope > 0 else 1.0
    threshold = vdd / 2
    radians_to_ns = 1e9 / phase_radians(params, 1.0)
    t_ns = t_ref * 1e9
    theta0 = phase_radians(params, initial_phase)
    # helper_offset is a crossing delay, as model/fit.py measures it: positive when the oscillator
    # lags at the helper's rest, where its phase is then -helper_offset
    rest_ns = -params.helper_offset * 1e9
    error0 = initial_phase * 1e9 - rest_ns
    k0 = float(math.trunc(error0 / t_ns))

    if phase_step is None:
        reference = "Vreference refphase 0 0"
    else:
        steps = [phase_step] if np.ndim(phase_step) == 1 else list(phase_step)
        times = [t for t, _ in steps]
        if any(b - a <= STEP_RISE for a, b in zip(times, times[1:])) or times[0] <= 0:
            raise ValueError("phase steps must come after 0 in time order, each more than STEP_RISE apart")
        points, level = ["0 0"], 0.0
        for t_step, size in steps:
            points.append(f"{t_step:.9g} {phase_radians(params, level):.9g}")
            level += size
            points.append(f"{t_step + STEP_RISE:.9g} {phase_radians(params, level):.9g}")
        lines = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
        reference = "Vreference refphase 0 pwl(" + "\n+ ".join(lines) + ")"

    # triangles whose area is their base, repeated each REF cycle: three breakpoints each
    def window(name, start, base, delay):
        corners = [(0, 0), (start, 0), (start + base / 2, 2), (start + base, 0), (t_ref, 0)]
        corners = sorted(set(corners))
        points = " ".join(f"{t:.9g} {v:g}" for t, v in corners)
        return f"V{name} {name} 0 pwl({points}) r=0 td={delay:.9g}"

    areas = {"aperture": APERTURE, "pump": params.t_p}

    def hold(name, target, gate, start):
        conductance = SETTLING * HOLD_C / areas[gate]
        return (f"B{name} 0 {name} I = {conductance:.6g}*v({gate})*(({target}) - v({name}))\n"
                f"C{name} {name} 0 {HOLD_C:g}\n"
                f"R{name} {name} 0 1e12"), (name, start)

    ss_on = f"u(v(ss_en)-{threshold:.6g})"
    fll_on = f"u(v(fll_en)-{threshold:.6g})"
    cleared = f"(1-u(v(clr)-{threshold:.6g}))"
    dead_zone = (f"({params.dz_h * 1e9:.9g} + u(v(dzsel)-{threshold:.6g})*"
                 f"{(params.dz_f - params.dz_h) * 1e9:.9g})")
    # charge a cycle against the lead from the rest, fC: the measured curve, or K_ss T_ref sin x
    # about the charge offset
    curve = params.sampler_curve or (params.q_offset, params.kss * t_ref, 0.0)
    curve_fc = [c * 1e15 for c in curve]
    terms = [f"{curve_fc[0]:.9g}"]
    for k in range(1, len(curve_fc) // 2 + 1):
        a, b = curve_fc[2 * k - 1], curve_fc[2 * k]
        terms.append(f"{a:+.9g}*sin({k}*v(error)) {b:+.9g}*cos({k}*v(error))")
    held_charge = " ".join(terms)
    start_charge = float(measure.fourier_value(curve_fc, theta0))
    offset_fc = params.q_offset * 1e15
    helper_gain = polarity * params.i_fll * 1e-9 / params.t_p     # A per ns of error over T_p

    # the helper's law, lead side (FB early) first: the first pulse past the dead zone holds
    # q_held, as I_fll times an equivalent width, and HACT and FLAG set at their own thresholds
    def sides(values, default):
        lead, lag = values or (default, default)
        return lead * 1e9, lag * 1e9

    held_lead, held_lag = (q / params.i_fll for q in sides(params.q_held, 0.0))
    hact_lead, hact_lag = sides(params.hact_threshold, params.dz_h)
    flag_lead, flag_lag = sides(params.flag_threshold, params.dz_f)

    # with the logic, an oscillator period is 1 / ((30 + ASEL) f_ref), as the divider in _logic_lines
    to_ns = f"v(error)*{radians_to_ns:.12g}"
    if logic is not None:
        to_ns = f"v(error)*{1e9 / (2 * math.pi * params.f_ref):.12g}/(30 + u(v(asel)-{threshold:.6g}))"
    holds = [
        hold("held_charge", held_charge, "aperture", start_charge),
        hold("held_time", to_ns, "aperture", initial_phase * 1e9),
        hold("master_k", f"v(slave_k) + u(v(wrap)-{t_ns:.9g}) - u(-{t_ns:.9g}-v(wrap))", "pump", k0),
        hold("slave_k", "v(master_k)", "aperture", k0),
        hold("master_hact", f"{cleared}*max(v(slave_hact), max(u(v(folded)-{hact_lead:.9g}),"
                            f" u(-v(folded)-{hact_lag:.9g})))", "pump", 0.0),
        hold("slave_hact", "v(master_hact)", "aperture", 0.0),
        hold("master_flag", f"{cleared}*max(v(slave_flag), max(u(v(folded)-{flag_lead:.9g}),"
                            f" u(-v(folded)-{flag_lag:.9g})))", "pump", 0.0),
        hold("slave_flag", "v(master_flag)", "aperture", 0.0),
    ]

    # WIN for the logic: the held voltage is A_s sin x about the rest, outside the window when
    # abs(sin x) passes V_w / A_s. The flag takes a sample's decision on the next REF edge, and
    # EN low holds it.
    win_lines = ""
    if logic is not None and params.win_window > 0:
        win_cleared = f"(1-u(v(wclr)-{threshold:.6g}))"
        win_holds = [
            hold("held_win", "abs(sin(v(error)))", "aperture", abs(math.sin(theta0))),
            hold("master_win", f"{win_cleared}*max(v(slave_win), {ss_on}*u(v(held_win)-{params.win_window:.9g}))",
                 "pump", 0.0),
            hold("slave_win", "v(master_win)", "aperture", 0.0),
        ]
        holds += win_holds
        win_lines = "\n* SAMPLER WINDOW\n" + "\n".join(h[0] for h in win_holds) + f"\nBwin win 0 V = {vdd:.6g}*v(slave_win)\n"
    elif logic is not None:
        win_lines = "\n* no sampler window: WIN stays low\nVwin win 0 0\n"
    starts = {"vctrl": vctrl0, "inner": inner0, "phase": theta0}
    branch = ""
    if params.c_branch > 0:
        if not params.r_branch > 0:
            raise BenchError(f"the loads' branch has {params.c_branch:.3g} F behind {params.r_branch:.3g} ohm")
        branch = (f"* the loads' capacitance behind resistance\n"
                  f"Rbranch vctrl branch {params.r_branch:.6g}\nCbranch branch 0 {params.c_branch:.6g}\n")
        starts["branch"] = vctrl0
    starts.update(start for _, start in holds)
    initial = " ".join(f"v({node})={value:.12g}" for node, value in starts.items())

    # the run goes a REF cycle past stop, since ngspice's interpolated output can drop the row at
    # its own stop time; read_edges keeps the rows up to stop
    output_step = t_ref / OUTPUT_STEPS
    saved = "v(phase) v(refphase) v(vctrl) v(freq) v(hact) v(flag) v(inner)"
    if logic is not None:
        saved += " " + " ".join(f"v({name})" for name in LOGIC_OUTPUTS)
    text = f"""Pipwake time-domain loop model

* OSCILLATOR AND FILTER
Nosc vctrl b0 b1 b2 vco_en phase freq 0 oscillator
.model oscillator pipwake_oscillator modulus={params.modulus} fref={params.f_ref:.10g} vdd={vdd:.6g}
+ c_load={params.c_load:.6g}
{_tuning_parameters(params, _selected_bands(levels, vdd))}
Nlpf vctrl inner 0 lpf
.model lpf pipwake_filter r1={params.r1:.6g} c1={params.c1:.6g} c2={params.c2:.6g}
{branch}
* CONTROLS
{chr(10).join(sources)}

* REFERENCE PHASE AND ERROR, RAD
{reference}
Berror error 0 V = v(phase) - v(refphase)

* CYCLE WINDOWS
* The aperture closes on each REF edge at k T_ref and the pump's pulse starts there. The helper's
* registers load their masters in the pump's pulse and their slaves in the aperture, so these
* two windows set every breakpoint.
{window("aperture", t_ref - APERTURE, APERTURE, 0)}
{window("pump", 0, params.t_p, t_ref)}

* SAMPLE AND HOLD
{holds[0][0]}
{holds[1][0]}

* SAMPLER PUMP
* the held charge scales with g_m about the pump's own offset, spread over T_p
Bratio ratio 0 V = {_gm_ratio_expression(params, threshold)}
Bsampler 0 vctrl I = {ss_on}*v(pump)*{1e-15 / params.t_p:.9g}*({polarity:g}*v(ratio)*(v(held_charge) - {offset_fc:.9g})
+ + {offset_fc:.9g})

* HELPER PFD, NS
* The wrap count k is a master-slave register. The error leaves (-T_ref, T_ref) only through a
* frequency offset, and then k moves by one so that the pump keeps its sign, as a tri-state PFD does.
Bwrap wrap 0 V = v(held_time) - ({rest_ns:.9g}) - {t_ns:.9g}*v(slave_k)
Bfolded folded 0 V = v(wrap) - {t_ns:.9g}*u(v(wrap)-{t_ns:.9g}) + {t_ns:.9g}*u(-{t_ns:.9g}-v(wrap))
{chr(10).join(h[0] for h in holds[2:8])}

* HELPER PUMP
* past the dead zone, the held charge and then I_fll for the error beyond, spread over T_p
Bhelper 0 vctrl I = {fll_on}*v(pump)*{helper_gain:.9g}*(u(v(folded)-{dead_zone})*(v(folded)-{dead_zone}+{held_lead:.9g})
+ - u(-v(folded)-{dead_zone})*(-v(folded)-{dead_zone}+{held_lag:.9g}))

* OUTPUTS
Bhact hact 0 V = {vdd:.6g}*v(master_hact)
Bflag flag 0 V = {vdd:.6g}*v(master_flag)
{win_lines}{extra}
.ic {initial}
.options interp method=trap reltol=1e-4

.control
pre_osdi oscillator.osdi
pre_osdi filter.osdi
tran {output_step:.9g} {stop + t_ref:.9g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata model.txt {saved}
.endc
.end
"""
    return text


# LOGIC

# the wrapper's vectors, most significant bit first as d_cosim connects them
LOGIC_INPUTS = ("clk", "rst_n", "fb4", "fbcnt1", "fbcnt0", "flag", "win", "hact", "sleep",
                "reg_addr2", "reg_addr1", "reg_addr0", "reg_write") + tuple(f"reg_wdata{b}" for b in range(7, -1, -1))
LOGIC_PINS = (tuple(f"reg_rdata{b}" for b in range(7, -1, -1)) + ("band2", "band1", "band0", "gm2", "gm1", "gm0")
              + ("asel", "vco_en", "presc_en", "div_rst_n", "fll_en", "ss_en", "dz_sel", "preset", "flag_clr",
                 "win_clr", "out_en", "locked", "lol", "lor", "cal_fail", "slip", "pfd_en"))
# logic pin -> model node
LOGIC_DRIVES = {"band0": "b0", "band1": "b1", "band2": "b2", "gm0": "g0", "gm1": "g1", "gm2": "g2",
                "ss_en": "ss_en", "fll_en": "fll_en", "dz_sel": "dzsel", "vco_en": "vco_en", "flag_clr": "clr",
                "preset": "preset", "div_rst_n": "div_rst_n", "asel": "asel", "locked": "locked",
                "cal_fail": "cal_fail", "lol": "lol", "reg_rdata4": "state0", "reg_rdata5": "state1",
                "reg_rdata6": "state2", "reg_rdata7": "state3", "presc_en": "presc_en", "out_en": "out_en",
                "win_clr": "wclr"}
LOGIC_OUTPUTS = ("b0", "b1", "b2", "g0", "g1", "g2", "ss_en", "fll_en", "dzsel", "clr", "preset", "vco_en",
                 "div_rst_n", "asel", "locked", "cal_fail", "lol", "state", "fb_count", "presc_en", "out_en",
                 "win")
STATUS_ADDRESS = 3


def build_logic(folder=LOGIC_FOLDER):
    """The logic and its d_cosim wrapper through Verilator (ngspice vlnggen), one thread, into
    FOLDER; returns the shared library. Any failure raises."""
    for tool in ("ngspice", "verilator"):
        if shutil.which(tool) is None:
            raise SpiceError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # vlnggen names its output after the first .v file, and an .sv file leaves the name empty
    built = folder / ".so"
    library = folder / LOGIC_LIBRARY
    for old in (built, library):
        old.unlink(missing_ok=True)
    shutil.rmtree(folder / "_obj_dir", ignore_errors=True)

    arguments = ["--top-module", "pipwake_cosim", "--threads", "1", "--build-jobs", "1",
                 "-I" + str(ROOT / "rtl")] + [str(path) for path in LOGIC_SOURCES]
    log = folder / "vlnggen.log"
    # compiler flags from outside stay out, so that no -march=native reaches the build
    environment = {k: v for k, v in os.environ.items() if k not in ("CFLAGS", "CXXFLAGS", "MAKEFLAGS")}
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "vlnggen", "--", *arguments], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    # vlnggen quits with status 0 whatever Verilator or g++ did, so the log and the library decide
    bad = [line for line in text.splitlines() if re.match(r"\s*%(Error|Warning)|.*\berror:", line)]
    if proc.returncode != 0 or bad or not built.is_file():
        raise SpiceError(f"vlnggen failed, see {log}: " + " | ".join(bad[:3]))
    built.rename(library)
    return library


def write_edge(params, time):
    """The CLK62 edge on which a bus write asked for at TIME is made. For one CLK62 cycle after it,
    reg_rdata and so the Record's state show the written register, not STATUS."""
    clock = 4 / params.f_ref
    return CLOCK_DELAY + clock * math.ceil((time - CLOCK_DELAY) / clock - 1e-9)


def _bus(params, writes, vdd):
    """Sources for the bus lines that ever rise: CTRL (run, rate) written on the first CLK62 edge
    after reset, then each of WRITES on its CLK62 edge, and STATUS addressed in between. Returns
    {logic input: source line}."""
    t_ref = 1 / params.f_ref
    clock = 4 * t_ref
    rate = 1 if params.modulus == 31 else 0
    # (start, end, address, data) of each write, the reset's first
    cycles = [(RESET_RELEASE, RESET_RELEASE + clock, 0, 1 | rate << 1)]
    for time, address, data in sorted(writes):
        start = write_edge(params, time) - clock / 2
        if start < cycles[-1][1] + t_ref:
            raise ValueError(f"bus write at {time:.9g} s comes too soon after the one before")
        if not (0 <= address < 8 and 0 <= data < 256):
            raise ValueError(f"bus write of {data} to {address} is out of range")
        cycles.append((start, start + clock, address, data))

    def levels(value):
        """(time, level) changes of one line, from its value in a write and between writes."""
        changes, now = [], 0
        for start, end, address, data in cycles:
            for time, new in ((start, value(address, data, True)), (end, value(None, None, False))):
                if new != now:
                    changes.append((time, new))
                    now = new
        return changes

    lines = {"reg_write": lambda address, data, writing: int(writing)}
    for bit in range(3):
        lines[f"reg_addr{bit}"] = (lambda b: lambda address, data, writing:
                                   (address if writing else STATUS_ADDRESS) >> b & 1)(bit)
    for bit in range(8):
        lines[f"reg_wdata{bit}"] = (lambda b: lambda address, data, writing: data >> b & 1 if writing else 0)(bit)

    sources = {}
    for name, value in lines.items():
        changes = levels(value)
        if not changes:
            continue
        points = ["0 0"]
        for time, new in changes:
            points.append(f"{time:.9g} {vdd * (1 - new):.6g} {time + STEP_RISE:.9g} {vdd * new:.6g}")
        sources[name] = f"Vbus_{name} bus_{name} 0 pwl(" + " ".join(points) + ")"
    return sources


def _logic_lines(params, library, vdd, writes=()):
    """The logic in d_cosim with its bridges, CLK62, FB4 and div4's bits from the model's phase, the
    preset switch and the bus. Every control of the model is left to it, and the divider's modulus
    follows ASEL."""
    t_ref = 1 / params.f_ref
    threshold = vdd / 2
    prst = f"u(v(prst)-{threshold:.6g})"
    conductance = SETTLING * HOLD_C / APERTURE
    if params.modulus not in (30, 31):
        raise BenchError(f"the logic has no rate for M = {params.modulus}")

    def level(name, value):
        return f"V{name} {name} 0 {value:.6g}"

    bus = _bus(params, writes, vdd)
    nodes = {"clk": "clk62", "rst_n": "rst_n", "fb4": "fb4", "fbcnt1": "fbcnt1", "fbcnt0": "fbcnt0",
             "flag": "flag", "hact": "hact", "win": "win"}
    nodes.update((name, f"bus_{name}") for name in bus)
    analog_in = [nodes.get(name, "logic_low") for name in LOGIC_INPUTS]
    digital_in = [f"d_{name}" for name in LOGIC_INPUTS]
    digital_out = [f"d_{name}" for name in LOGIC_PINS]
    driven = list(LOGIC_DRIVES)

    def group(items):
        return "\n+ ".join(" ".join(items[i:i + 10]) for i in range(0, len(items), 10))

    # the state code follows the bits' own edges: a sum of steps stalled the time step at slow
    bits = "(" + " + ".join(f"{1 << b}*v(state{b})" for b in range(4)) + f") / {vdd:.6g}"
    modulus = f"(30 + u(v(asel)-{threshold:.6g}))"
    return f"""
* CONTROL LOGIC
* CLK62 rises after every fourth REF edge. The bus writes CTRL after reset, then reads STATUS
* between any further writes.
Vref_clock ref_clock 0 pulse(0 {vdd:.6g} 0 {STEP_RISE:g} {STEP_RISE:g} {t_ref / 2 - STEP_RISE:.9g} {t_ref:.9g})
Vclk62 clk62 0 pulse(0 {vdd:.6g} {CLOCK_DELAY:.9g} {STEP_RISE:g} {STEP_RISE:g} {2 * t_ref - STEP_RISE:.9g} {4 * t_ref:.9g})
Vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.9g} 0 {RESET_RELEASE + STEP_RISE:.9g} {vdd:.6g})
{level("logic_low", 0)}
{chr(10).join(bus.values())}
Alogic_in [{group(analog_in)}]
+ [{group(digital_in)}] logic_adc
Aref_clock [ref_clock] [d_ref] logic_adc
.model logic_adc adc_bridge in_low={threshold:.6g} in_high={threshold:.6g}
Alogic [{group(digital_in)}]
+ [{group(digital_out)}] logic
.model logic d_cosim simulation="{Path(library).resolve()}" delay={LOGIC_DELAY:g}
Alogic_out [{group([f"d_{name}" for name in driven])}]
+ [{group([LOGIC_DRIVES[name] for name in driven])}] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} t_rise={STEP_RISE:g} t_fall={STEP_RISE:g}
Bstate state 0 V = {bits}

* PRESET
Vvmid vmid 0 {vdd / 2:.6g}
* a conductance that follows PRESET's edge: an ideal switch's step stalled the time step at slow
Bpreset vctrl vmid I = (v(vctrl) - v(vmid)) * max(min(v(preset) / {vdd:.6g}, 1), 0) / {PRESET_OHMS:g}

* DIVIDER MODULUS
* ASEL sets M = 30 + ASEL. The oscillator counts its excess phase against the run's own M, so this
* current makes the phase node the excess against (30 + ASEL) f_ref while the oscillator runs.
Bmodulus 0 phase I = {-2 * math.pi * params.f_ref:.10g}*({modulus} - {params.modulus})*u(v(vco_en)-{threshold:.6g})

* DIVIDER RESTART
* div_rst_n clears the swallow's two REF flops at once, and its release reaches PRSTN on the second
* REF edge. The oscillator's phase and the REF edge are held there, while PRSTN is low.
Arestart_1 d_div_rst_n d_ref NULL ~d_div_rst_n d_restart NULL restart_flop
Arestart_2 d_restart d_ref NULL ~d_div_rst_n d_prst NULL restart_flop
.model restart_flop d_dff clk_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g}
Aprst [d_prst] [prst] logic_dac
Bfb_phase 0 fb_phase I = {conductance:.6g}*v(aperture)*(1-{prst})*(v(phase) - v(fb_phase))
Cfb_phase fb_phase 0 {HOLD_C:g}
Rfb_phase fb_phase 0 1e12
Bfb_edge 0 fb_edge I = {conductance:.6g}*v(aperture)*(1-{prst})*(floor(time*{params.f_ref:.10g}+0.5) - v(fb_edge))
Cfb_edge fb_edge 0 {HOLD_C:g}
Rfb_edge fb_edge 0 1e12

* FB AND DIV4
* FB is the oscillator's phase over M, counted from PRSTN, and its first edge comes FB_LATENCY after it.
* With PRESC_EN low the prescaler stops and FB with it. div4 runs 00, 01, 11, 10 and FB4 = NOT S1.
Bfb_cycles fb_cycles 0 V = {prst}*u(v(presc_en)-{threshold:.6g})*(time*{params.f_ref:.10g} - v(fb_edge)
+ + (v(phase) - v(fb_phase))/({2 * math.pi:.12g}*{modulus}) + {1 - FB_LATENCY * params.f_ref:.9g})
Bfb_count fb_count 0 V = max(floor(v(fb_cycles)), 0)
Bdiv4 div4 0 V = v(fb_count) - 4*floor(v(fb_count)/4)
Bfb4 fb4 0 V = {vdd:.6g}*u(1.5-v(div4))
Bfbcnt0 fbcnt0 0 V = {vdd:.6g}*u(v(div4)-0.5)*u(2.5-v(div4))
Bfbcnt1 fbcnt1 0 V = {vdd:.6g}*u(v(div4)-1.5)
"""


# RUN

def compile_models(folder):
    """Both Verilog-A files into FOLDER, afresh for every run."""
    if shutil.which("openvaf") is None:
        raise SpiceError("openvaf is not on PATH")
    for name, source in SOURCES.items():
        target = Path(folder) / f"{name}.osdi"
        target.unlink(missing_ok=True)
        proc = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
        if proc.returncode != 0 or not target.is_file():
            raise SpiceError(f"openvaf failed on {source.name}: {(proc.stdout + proc.stderr).strip()[-300:]}")


def read_edges(path, params, stop, names=()):
    """Every column at each REF edge from the deck's wrdata file, which holds OUTPUT_STEPS points a
    cycle. HACT and FLAG are read half a cycle after their edge, once it has been judged, and so
    are the further NAMES (nodes), returned under "logic". Any missing, extra or unparsed row
    raises."""
    try:
        columns = measure.read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    wanted = ("time", "v(phase)", "v(refphase)", "v(vctrl)", "v(freq)", "v(hact)", "v(flag)", "v(inner)")
    wanted += tuple(f"v({name})" for name in names)
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    t_ref = 1 / params.f_ref
    kept = columns["time"] <= stop + 1e-9 * t_ref
    columns = {name: values[kept] for name, values in columns.items()}
    time = columns["time"]
    expected = int(round(stop / t_ref * OUTPUT_STEPS)) + 1
    if time.size != expected or abs(time[-1] - stop) > 1e-15 + 1e-9 * stop:
        raise BenchError(f"{path} has {time.size} rows to {time[-1]:.6g} s, expected {expected} to {stop:.6g} s")
    index = np.arange(OUTPUT_STEPS, time.size - OUTPUT_STEPS // 2, OUTPUT_STEPS)
    judged = index + OUTPUT_STEPS // 2
    edges = np.arange(1, index.size + 1) * t_ref
    if np.max(np.abs(time[index] - edges)) > 1e-15:
        raise BenchError(f"{path}: output times miss the REF edges")

    to_seconds = 1 / phase_radians(params, 1.0)
    phase = columns["v(phase)"][index] * to_seconds
    found = dict(edges=edges, phase=phase,
                 error=phase - columns["v(refphase)"][index] * to_seconds,
                 vctrl=columns["v(vctrl)"][index], frequency=columns["v(freq)"][index] * 1e9,
                 inner=columns["v(inner)"][index],
                 hact=columns["v(hact)"][judged], flag=columns["v(flag)"][judged])
    if names:
        found["logic"] = {name: columns[f"v({name})"][judged] for name in names}
    return found


def _logic(values, vdd, name):
    """Output levels at the edges as booleans; anything between the rails raises."""
    low, high = values < 0.1 * vdd, values > 0.9 * vdd
    if not np.all(low | high):
        raise BenchError(f"{name} sits between logic levels at {np.count_nonzero(~(low | high))} edges")
    return high


def run(params, folder, stop, initial_phase=0.0, vctrl0=None, inner0=None, controls=None, phase_step=None,
        vdd=VDD, extra="", limit_s=600, logic=None, writes=()):
    """Run the model to STOP (s) in FOLDER and return its Record at every REF edge. With LOGIC
    (the library from build_logic) the control logic runs the loop from reset, the bus makes
    WRITES (see deck), and the Record's logic holds its outputs: the band and g_m codes, the STATUS
    state code, the FB count, and the other levels as booleans. Phase and error are then in
    seconds of the oscillator period that ASEL selects."""
    t_ref = 1 / params.f_ref
    if stop < 2 * t_ref or abs(stop / t_ref - round(stop / t_ref)) > 1e-6:
        raise ValueError(f"stop must be a whole number of REF cycles, at least 2, not {stop}")
    stop = round(stop / t_ref) * t_ref
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.txt"
    output.unlink(missing_ok=True)
    text = deck(params, stop, initial_phase, vctrl0, inner0, controls, phase_step, vdd, extra, logic, writes)
    compile_models(folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, folder, "model", limit_s)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # a warning here means a dropped .ic or a model default in use, so it voids the run
    warnings = [line.strip() for line in log.splitlines()
                if re.match(r"\s*Warning", line) and "Interpolated raw file data" not in line]
    if warnings:
        raise SpiceError(f"ngspice warned in {folder / 'model.log'}: " + " | ".join(warnings[:3]))

    found = read_edges(output, params, stop, LOGIC_OUTPUTS if logic is not None else ())
    found["hact"] = _logic(found["hact"], vdd, "HACT")
    found["flag"] = _logic(found["flag"], vdd, "FLAG")
    if logic is not None:
        levels = found["logic"]
        pins = {name: _logic(values, vdd, name) for name, values in levels.items() if name not in ("state", "fb_count")}
        pins["band"] = pins["b0"] + 2 * pins["b1"] + 4 * pins["b2"]
        pins["gm"] = pins["g0"] + 2 * pins["g1"] + 4 * pins["g2"]
        pins["state"] = np.rint(levels["state"]).astype(int)
        pins["fb_count"] = np.rint(levels["fb_count"]).astype(int)
        found["logic"] = pins
        scale = params.modulus / (30 + pins["asel"])
        found["phase"] = found["phase"] * scale
        found["error"] = found["error"] * scale
    for name in ("phase", "error", "vctrl", "frequency", "inner"):
        if not np.all(np.isfinite(found[name])):
            raise BenchError(f"{name} is not finite")
    return Record(cpu_s=cpu, **found)


def step(params, folder, size=10e-12, t_step=None, stop=None, initial_error=0.0, controls=None):
    """Settling time (s, to 5 % of the step, from the step) and overshoot (%) of the oscillator
    phase at REF edges after a REF phase step of SIZE seconds, with the sampler alone in lock
    unless controls say otherwise."""
    t_ref = 1 / params.f_ref
    t_step = 50.5 * t_ref if t_step is None else t_step
    stop = math.ceil((t_step + 1.2e-6) / t_ref) * t_ref if stop is None else stop
    record = run(params, folder, stop, initial_phase=initial_error, controls={"fll_en": 0.0, **(controls or {})},
                 phase_step=(t_step, size))
    return measure.step_metrics(record.edges, record.phase, size, t_step)
