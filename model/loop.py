"""Linear phase model of the locked loop, as in the plan's loop budget.

The sampler turns the oscillator's phase error into charge once a REF cycle; averaged over the cycle
it is a current K_ss [A/rad] per radian of oscillator phase. The filter turns that current into
VCTRL, and the oscillator integrates its frequency into phase. No divider ratio appears: the sampler
sees the oscillator's own phase.

    G(s) = K_ss * Z(s) * 2 pi K_vco / s
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    H(s) = G(s) / (1 + G(s))            (REF phase to oscillator phase, in REF time)

The model is continuous: at a bandwidth near 1 % of f_ref the sampling adds about 2 degrees of lag at
crossover, which it leaves out.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares


@dataclass
class Filter:
    r1: float       # ohm
    c1: float       # F
    c2: float       # F, with everything else that loads VCTRL

    def impedance(self, s):
        c_total = self.c1 + self.c2
        c_series = self.c1 * self.c2 / c_total
        return (1 + s * self.r1 * self.c1) / (s * c_total * (1 + s * self.r1 * c_series))

    def admittance(self, s):
        return s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1)


@dataclass
class Loop:
    kss: float      # A/rad of oscillator phase
    kvco: float     # Hz/V, magnitude
    filter: Filter

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, float)
        return self.kss * self.filter.impedance(s) * 2 * np.pi * self.kvco / s

    def closed_loop(self, f):
        g = self.open_loop(f)
        return g / (1 + g)


    def poles(self):
        """Closed-loop poles (rad/s): the roots of
        (C1 + C2) tau2 s^3 + (C1 + C2) s^2 + K R1 C1 s + K, K = 2 pi K_ss K_vco."""
        f = self.filter
        c_total = f.c1 + f.c2
        tau2 = f.r1 * f.c1 * f.c2 / c_total
        k = 2 * np.pi * self.kss * self.kvco
        return np.roots([c_total * tau2, c_total, k * f.r1 * f.c1, k])

    def slow_time_constant(self):
        """1 / |p| of the real pole nearest the origin, the tail a settling record ends on."""
        poles = self.poles()
        real = poles[np.abs(poles.imag) <= 1e-9 * np.abs(poles)].real
        if real.size == 0 or np.any(real >= 0):
            raise ValueError(f"closed loop has no stable real pole: {poles}")
        return float(1 / np.min(np.abs(real)))


GRID = np.logspace(3, 9, 6001)     # 1 kHz to 1 GHz, 1000 points a decade


def bandwidth(loop, grid=GRID):
    """Lowest frequency where |H| falls through -3 dB, interpolated on a log scale."""
    gain_db = 20 * np.log10(np.abs(loop.closed_loop(grid)))
    below = np.nonzero(gain_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop does not fall through -3 dB inside 1 kHz to 1 GHz")
    i = below[0]
    x0, x1 = np.log10(grid[i - 1]), np.log10(grid[i])
    y0, y1 = gain_db[i - 1], gain_db[i]
    return 10 ** (x0 + (-3.0 - y0) * (x1 - x0) / (y1 - y0))


def peaking(loop, grid=GRID):
    """Largest |H| in dB (0 when the closed loop never rises above its low-frequency gain)."""
    return max(0.0, float(np.max(20 * np.log10(np.abs(loop.closed_loop(grid))))))


def crossover(loop, grid=GRID):
    """Frequency where |G| = 1, and the phase margin there in degrees."""
    g = loop.open_loop(grid)
    i = int(np.nonzero(np.abs(g) < 1)[0][0])
    return grid[i], 180 + np.degrees(np.angle(g[i]))


def fit_filter(f, z, band=(1e4, 1e8)):
    """R1, C1, C2 from a measured VCTRL impedance Z(f) on a grid from well below the filter's zero
    to well above its pole. A first guess: C1 + C2 from the lowest frequency, where Z is the total
    capacitance; C2 from the top decade, where the C1 branch is R1 alone; R1 from
    Y - s C2 = s C1 / (1 + s R1 C1), whose inverse is R1 + 1 / (s C1), over the decade either side
    of the zero. Then the three are fitted to log Z over band by least squares, because the pumps'
    internal nodes add capacitance behind resistance that the top decade no longer sees."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    omega = 2 * np.pi * f
    y = 1 / z
    c_total = float(-1 / (omega[0] * z[0].imag))
    top = f >= f.max() / 10
    c2 = float(np.mean(y[top].imag / omega[top]))
    c1 = c_total - c2
    zero = 1 / (2 * np.pi * 9e3 * c1)            # first guess of the zero, from a nominal R1
    near = (f > zero / 10) & (f < zero * 10)
    r1 = float(np.median((1 / (y[near] - 1j * omega[near] * c2)).real))

    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 6:
        raise ValueError(f"{np.count_nonzero(inside)} points in the fit's band, 6 needed")

    def misfit(scale):
        guess = Filter(r1=r1 * scale[0], c1=c1 * scale[1], c2=c2 * scale[2])
        error = np.log(guess.impedance(1j * omega[inside]) / z[inside])
        return np.concatenate([error.real, error.imag])

    scale = least_squares(misfit, [1.0, 1.0, 1.0], bounds=(0.2, 5.0)).x
    return Filter(r1=float(r1 * scale[0]), c1=float(c1 * scale[1]), c2=float(c2 * scale[2]))
