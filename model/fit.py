"""The loop model's parameters at a corner, fitted from the block benches' runs."""
from dataclasses import dataclass

import numpy as np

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


@dataclass
class Parameters:
    """The time-domain model at one corner and rate. Times in s, charges in C, currents in A."""
    modulus: int             # M: the oscillator runs at M * f_ref
    band: int                # band selected at the start
    tuning: dict             # band -> (vcentre, c0, c1, c2, c3, vlow, vhigh): f = cubic in VCTRL - vcentre, Hz
    c_varactor: float        # the varactors' load on VCTRL at the lock point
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
