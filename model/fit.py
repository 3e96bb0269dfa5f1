"""The loop model's parameters at a corner, fitted from the block benches' runs."""
from dataclasses import dataclass

import numpy as np

from sim.measure import fourier_value
from sim.spice import BenchError

F_REF = 250e6
T_REF = 1 / F_REF
RATES = {31: 7.75e9, 30: 7.50e9}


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
    """Cubic through the band's tuning curve about vcentre, and the lock point on it. Without a
    divider (the linear model needs none) its latency is NaN."""
    divider = divider or {"latency": float("nan"), "trigger_rising": True}
    vctrl, f = np.asarray(oscillator["vctrl"], float), np.asarray(oscillator["frequency"], float)
    if vctrl.size < 4:
        raise BenchError(f"tuning curve of band {oscillator['band']} has {vctrl.size} points, needs 4")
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



def fit_by_law(reference, oscillator, modulus, vcentre):
    """A band measured at a few points (its window ends and its lock point), its shape taken from
    the reference band's Fit through the bank's law (see bank): k(V) of the two bands through
    the band's own points, a straight line or a parabola, and the curve

        1 / f(V)^2 = 1 / f_ref(V)^2 + (b - r) k(V)

    on BANK_GRID control voltages, fitted as fit does. The law meets every measured point."""
    band, other = oscillator["band"], reference.band
    if band == other:
        raise BenchError(f"band {band} cannot take its shape from itself")
    vctrl, f = np.asarray(oscillator["vctrl"], float), np.asarray(oscillator["frequency"], float)
    if vctrl.size < 2:
        raise BenchError(f"band {band} has {vctrl.size} points, the bank's law needs 2")
    step = (f ** -2 - reference.frequency(vctrl) ** -2) / (band - other)
    law = np.polynomial.polynomial.polyfit(vctrl, step, min(vctrl.size - 1, 2))
    grid = np.linspace(vctrl.min(), vctrl.max(), BANK_GRID)
    inverse = reference.frequency(grid) ** -2 + (band - other) * np.polynomial.polynomial.polyval(grid, law)
    if np.any(inverse <= 0):
        raise BenchError(f"the bank's law gives band {band} no frequency")
    shaped = {"band": band, "vctrl": grid, "frequency": inverse ** -0.5, "rtank": oscillator["rtank"],
              "amplitude": np.interp(grid, vctrl, np.asarray(oscillator["amplitude"], float))}
    return fit(shaped, None, modulus, vcentre)


# THE CAPACITOR BANK

BANKS = range(8)
BANK_GRID = 9                # control voltages a band's curve is built on, window ends included


def bank(fits, points=()):
    """Every band's tuning curve from the two measured bands' fits, as the bank's law: the tank
    runs at 1 / (2 pi sqrt(L C)), and a band code adds its capacitance to C, so

        1 / f_b(V)^2 = 1 / f_r(V)^2 + (b - r) k(V),   k(V) = (1 / f_c(V)^2 - 1 / f_a(V)^2) / (c - a)

    with a and c the measured bands and r the one nearer b. k carries the varactor's share
    through V. Returns band -> (vcentre, c0..c3, vlow, vhigh) and the law's largest miss (Hz)
    against every other measured point (band, vctrl, f); NaN when there is none."""
    measured = {f.band: f for f in fits}
    if len(measured) != 2:
        raise BenchError(f"the bank's law needs two measured bands, not {sorted(measured)}")
    (a, fit_a), (c, fit_c) = sorted(measured.items())
    vlow, vhigh = max(fit_a.vlow, fit_c.vlow), min(fit_a.vhigh, fit_c.vhigh)
    vcentre = fit_a.vcentre
    grid = np.linspace(vlow, vhigh, BANK_GRID)

    def inverse_square(band, vctrl):
        step = (fit_c.frequency(vctrl) ** -2 - fit_a.frequency(vctrl) ** -2) / (c - a)
        near, fit_near = (a, fit_a) if abs(band - a) <= abs(band - c) else (c, fit_c)
        return fit_near.frequency(vctrl) ** -2 + (band - near) * step

    tuning = {}
    for band in BANKS:
        if band in measured:
            f = measured[band]
            tuning[band] = (f.vcentre, *f.coefficients, f.vlow, f.vhigh)
            continue
        inverse = inverse_square(band, grid)
        if np.any(inverse <= 0):
            raise BenchError(f"the bank's law gives band {band} no frequency")
        coefficients = np.polynomial.polynomial.polyfit(grid - vcentre, inverse ** -0.5, 3)
        tuning[band] = (vcentre, *(float(x) for x in coefficients), float(vlow), float(vhigh))
    misses = [abs(inverse_square(band, vctrl) ** -0.5 - f) for band, vctrl, f in points
              if band not in measured]
    return tuning, float(max(misses)) if misses else float("nan")

@dataclass
class Parameters:
    """The time-domain model at one corner and rate. Times in s, charges in C, currents in A."""
    modulus: int             # M: the oscillator runs at M * f_ref
    band: int                # band selected at the start
    tuning: dict             # band -> (vcentre, c0, c1, c2, c3, vlow, vhigh): f = cubic in VCTRL - vcentre, Hz
    c_load: float            # the pure capacitance on VCTRL besides the lpf cell: varactors, both pumps, wire
    r1: float                # lpf cell alone
    c1: float
    c2: float
    kss: float               # sampler and pump gain with g_m code 011, A/rad of oscillator phase, magnitude
    gm_ratio: tuple          # g_m of codes 0..7 over that of code 011
    t_p: float               # the pump's pulse
    q_offset: float          # charge into VCTRL a REF cycle with zero held voltage
    i_fll: float             # helper pump
    dz_h: float              # helper's dead zone, DZSEL low
    dz_f: float              # with DZSEL high, and FLAG's threshold
    helper_offset: float     # oscillator phase (as time) where the helper rests, less the sampler's, within half a period
    f_ref: float = F_REF
    sampler_curve: tuple = ()  # charge a cycle with code 011 against the oscillator's lead from the rest (rad):
                               # c0, a1, b1, ... of c0 + sum a_k sin kx + b_k cos kx, C; () is the sine of kss
    # the helper's law on the lead side (FB early, DN) and the lag side (UP)
    r_branch: float = 0.0    # the loads' capacitance behind resistance on VCTRL, ohm and F; none if 0
    c_branch: float = 0.0
    q_held: tuple = ()       # charge of the first pulse past the dead zone, C; () for none
    hact_threshold: tuple = ()   # error beyond the helper's rest that sets HACT, s; () for dz_h
    flag_threshold: tuple = ()   # the same for FLAG; () for dz_f
    win_window: float = 0.0  # the sampler's WIN window over its held amplitude, V_w / A_s; 0 for no WIN


# FILLING THE PARAMETERS

MEASURED = ("r1", "c1", "c2", "c2_loaded", "kss", "t_p", "q_offset", "sampler_offset", "i_up", "i_dn",
            "dz_h_up", "dz_h_dn", "dz_f_up", "dz_f_dn", "replica")
POSITIVE = ("r1", "c1", "c2", "c2_loaded", "t_p", "i_up", "i_dn", "dz_h_up", "dz_h_dn", "dz_f_up", "dz_f_dn",
            "replica")


def wrap(time, period):
    """time wrapped into [-period / 2, period / 2)."""
    return (time + period / 2) % period - period / 2


def helper_offset(replica, latency, trigger_rising, sampler_offset, f_osc):
    """Where the helper rests, less where the sampler rests, as the time of the oscillator's rising
    crossing after the REF edge, wrapped into half an oscillator period either side.

    The helper rests where FB rises `replica` after REF at pfd_dz's pins (balance, as the loop
    drives REF and FB). FB rises `latency` after the tank crossing that ends the count, so that
    crossing lies replica - latency after REF. When the count ends on a falling crossing, the
    rising one lies half a period away:

        t_helper = replica - latency (+ T / 2 when the count ends on a falling crossing)

    The sampler rests where its charge a cycle is zero on the stable side, with the rising
    crossing `sampler_offset` after REF (the sampler analysis' offset_ps: the sampling instant
    after REF less the sampling instant after the crossing at the stable zero):

        t_sampler = sampler_offset

    Both are read from the REF pin crossing at vdd / 2 and the tank's differential crossing at
    the block pins. The sampler's characteristic repeats every oscillator period T, so the
    offset is t_helper - t_sampler wrapped into [-T / 2, T / 2). A positive offset means the
    crossings come later with the helper at balance than in lock, and the sampler then advances
    the oscillator by that much after the hand-over. The helper rests anywhere within its dead
    zone of balance, so the step at the hand-over is this offset give or take DZ_h."""
    replica, latency = finite("replica", replica), finite("latency", latency)
    sampler_offset, f_osc = finite("sampler_offset", sampler_offset), finite("f_osc", f_osc)
    if f_osc <= 0 or latency <= 0:
        raise BenchError(f"helper offset: f_osc {f_osc!r} and latency {latency!r} must be positive")
    period = 1 / f_osc
    t_helper = replica - latency + (0 if trigger_rising else period / 2)
    return float(wrap(t_helper - sampler_offset, period))


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"measurement {name} is not a number ({value!r})") from None
    if not np.isfinite(number):
        raise BenchError(f"measurement {name} is not finite ({number})")
    return number


def parameters(fitted, measured):
    """The time-domain model's Parameters at one rate, from this corner's fit of the oscillator
    (a Fit with its divider latency) and the block measurements in SI units: the lpf cell alone
    (r1, c1, c2) and C2 with the varactors on (c2_loaded), the sampler (kss, t_p, q_offset,
    sampler_offset), g_m of codes 0..7 (gm), fll_cp at the lock point (i_up, i_dn), pfd_dz's dead
    zones either side (dz_h_up, dz_h_dn, dz_f_up, dz_f_dn) and its replica delay (replica).
    The dead zones are taken as the mean of their two sides."""
    missing = [name for name in MEASURED + ("gm",) if name not in measured]
    if missing:
        raise BenchError(f"measurements missing: {', '.join(missing)}")
    values = {name: finite(name, measured[name]) for name in MEASURED}
    for name in POSITIVE:
        if values[name] <= 0:
            raise BenchError(f"measurement {name} is {values[name]:.4g}, must be positive")
    if values["kss"] == 0:
        raise BenchError("sampler gain is zero")
    c_load = values["c2_loaded"] - values["c2"]
    if c_load <= 0:
        raise BenchError(f"C2 with its loads ({values['c2_loaded']:.4g} F) is not above the lpf"
                         f" cell's own ({values['c2']:.4g} F)")

    gm = measured["gm"]
    if isinstance(gm, str) or not hasattr(gm, "__len__") or len(gm) != 8:
        raise BenchError(f"g_m needs 8 codes, got {gm!r}")
    gm = np.array([finite(f"gm code {code}", g) for code, g in enumerate(gm)])
    if gm[3] == 0 or np.any(np.sign(gm) != np.sign(gm[3])):
        raise BenchError(f"g_m codes differ in sign or code 011 is zero: {gm}")

    if not np.isfinite(fitted.latency):
        raise BenchError("the oscillator fit holds no divider latency")
    law = {}
    for name, field in (("q_held", "q_held"), ("hact", "hact_threshold"), ("flag", "flag_threshold")):
        if f"{name}_up" in measured or f"{name}_dn" in measured:
            lead, lag = finite(f"{name}_dn", measured.get(f"{name}_dn")), finite(f"{name}_up", measured.get(f"{name}_up"))
            if not (lead > 0 and lag > 0):
                raise BenchError(f"{name} must be positive on both sides, not {lead:.4g} and {lag:.4g}")
            law[field] = (lead, lag)
    curve = tuple(finite("sampler curve", c) for c in measured.get("sampler_curve", ()))
    if curve and (len(curve) < 3 or len(curve) % 2 == 0):
        raise BenchError(f"the sampler's curve needs c0 and pairs of harmonics, not {len(curve)} values")
    return Parameters(
        modulus=fitted.modulus,
        band=fitted.band,
        tuning={fitted.band: (fitted.vcentre, *fitted.coefficients, fitted.vlow, fitted.vhigh)},
        c_load=c_load,
        r1=values["r1"],
        c1=values["c1"],
        c2=values["c2"],
        kss=abs(values["kss"]),
        gm_ratio=tuple(float(g) for g in gm / gm[3]),
        t_p=values["t_p"],
        q_offset=values["q_offset"],
        i_fll=(values["i_up"] + values["i_dn"]) / 2,
        dz_h=(values["dz_h_up"] + values["dz_h_dn"]) / 2,
        dz_f=(values["dz_f_up"] + values["dz_f_dn"]) / 2,
        helper_offset=helper_offset(values["replica"], fitted.latency, fitted.trigger_rising,
                                    values["sampler_offset"], fitted.f_target),
        sampler_curve=curve,
        r_branch=finite("r_branch", measured.get("r_branch", 0.0)),
        c_branch=finite("c_branch", measured.get("c_branch", 0.0)),
        win_window=finite("win_window", measured.get("win_window", 0.0)),
        **law,
    )


def sampler_swing(p):
    """The sampler's largest charge a cycle either way with code 011, from its curve."""
    if not p.sampler_curve:
        return []
    swing = fourier_value(p.sampler_curve, np.linspace(0, 2 * np.pi, 720, endpoint=False))
    return [("sampler_peak", float(swing.max()) * 1e15, "fc"), ("sampler_trough", float(swing.min()) * 1e15, "fc")]


def figures(p, rate):
    """Every parameter as (name, value) in the units of its name, suffixed with the rate."""
    vcentre, c0, c1, c2, c3, vlow, vhigh = p.tuning[p.band]
    rows = [
        ("band", p.band),
        ("vcentre", vcentre, "v"),
        ("tuning_c0", c0 / 1e9, "ghz"),
        ("tuning_c1", c1 / 1e6, "mhz_per_v"),
        ("tuning_c2", c2 / 1e6, "mhz_per_v2"),
        ("tuning_c3", c3 / 1e6, "mhz_per_v3"),
        ("vlow", vlow, "v"),
        ("vhigh", vhigh, "v"),
        ("c_load", p.c_load * 1e12, "pf"),
        ("r_branch", p.r_branch / 1e3, "kohm"),
        ("c_branch", p.c_branch * 1e12, "pf"),
        ("lpf_r1", p.r1 / 1e3, "kohm"),
        ("lpf_c1", p.c1 * 1e12, "pf"),
        ("lpf_c2", p.c2 * 1e12, "pf"),
        ("kss", p.kss * 1e6, "ua_per_rad"),
        ("tp", p.t_p * 1e12, "ps"),
        ("q_offset", p.q_offset * 1e15, "fc"),
        *sampler_swing(p),
        *[(f"gm_ratio{code}", ratio) for code, ratio in enumerate(p.gm_ratio)],
        ("i_fll", p.i_fll * 1e6, "ua"),
        ("dz_h", p.dz_h * 1e12, "ps"),
        ("dz_f", p.dz_f * 1e12, "ps"),
        ("helper_offset", p.helper_offset * 1e12, "ps"),
        *[(f"{name}_{side}", value * scale, unit) for name, values, scale, unit in (
            ("q_held", p.q_held, 1e15, "fc"), ("hact", p.hact_threshold, 1e12, "ps"),
            ("flag", p.flag_threshold, 1e12, "ps")) for side, value in zip(("dn", "up"), values)],
    ]
    return [("_".join([row[0], rate] + list(row[2:])), float(row[1])) for row in rows]
