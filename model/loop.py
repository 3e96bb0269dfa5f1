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
    c2: float       # F, with every pure capacitance that loads VCTRL
    r3: float = 0.0     # ohm, and
    c3: float = 0.0     # F: the loads' capacitance behind resistance (varactor bias, pump nodes); none if 0

    def admittance(self, s):
        y = s * self.c2 + s * self.c1 / (1 + s * self.r1 * self.c1)
        if self.c3 > 0:
            y = y + s * self.c3 / (1 + s * self.r3 * self.c3)
        return y

    def impedance(self, s):
        return 1 / self.admittance(s)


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
        """Closed-loop poles (rad/s): the roots of s Y(s) + K = 0, K = 2 pi K_ss K_vco, cleared of
        the branches' denominators (1 + s R1 C1) and (1 + s R3 C3)."""
        f = self.filter
        P = np.polynomial.polynomial
        d1, d3 = [1.0, f.r1 * f.c1], [1.0, f.r3 * f.c3]
        # s * (s C2 d1 d3 + s C1 d3 + s C3 d1) + K d1 d3; with no branch C3 = 0 and d3 = 1
        inner = P.polyadd(P.polyadd(P.polymul([0, f.c2], P.polymul(d1, d3)), P.polymul([0, f.c1], d3)),
                          P.polymul([0, f.c3], d1))
        k = 2 * np.pi * self.kss * self.kvco
        characteristic = P.polyadd(P.polymul([0, 1.0], inner), P.polymul([k], P.polymul(d1, d3)))
        characteristic = np.trim_zeros(characteristic, "b")
        return P.polyroots(characteristic)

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


def fit_filter(f, z, band=(1e4, 1e8), branch=False):
    """R1, C1, C2 from a measured VCTRL impedance Z(f) on a grid from well below the filter's zero
    to well above its pole. A first guess: C1 + C2 from the lowest frequency, where Z is the total
    capacitance; C2 from the top decade, where the C1 branch is R1 alone; R1 from
    Y - s C2 = s C1 / (1 + s R1 C1), whose inverse is R1 + 1 / (s C1), over the decade either side
    of the zero. Then they are fitted to log Z over band by least squares. With branch, a fourth
    and fifth element are fitted too, C3 behind R3: the loads on VCTRL hold capacitance behind
    resistance (the varactors' bias network, the pumps' internal nodes) that shows as a C2
    falling with frequency."""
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
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"{np.count_nonzero(inside)} points in the fit's band, 8 needed")
    # the branch starts as a fifth of C2 behind 20 kohm, a corner near 40 MHz
    guess = [r1, c1, c2] + ([20e3, 0.2 * c2] if branch else [])

    def misfit(logs):
        error = np.log(Filter(*np.exp(logs)).impedance(1j * omega[inside]) / z[inside])
        return np.concatenate([error.real, error.imag])

    logs = np.log(guess)
    found = np.exp(least_squares(misfit, logs, bounds=(logs - np.log(100), logs + np.log(100))).x)
    return Filter(*(float(v) for v in found))
