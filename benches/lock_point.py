"""Band and local tuning line at one target frequency, from the fewest points of the oscillator bench."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import vco  # noqa: E402
from sim.spice import BenchError  # noqa: E402

KVCO_GUESS = -420e6         # Hz/V near 7.75 GHz at every corner (vco note); places points, never judged
SPAN = 35e6                 # the two points lie this far either side of the target, by the guess
ROOM = 0.1                  # V: a target this close to a window end moves to the next band
MAX_POINTS = 7


def place_band(first, target, bands=vco.BANDS):
    """Band whose centre should lie nearest the target, from one point at the start band's centre."""
    if not (np.isfinite(first["f_hz"]) and first["f_hz"] > 0):
        raise BenchError(f"the start band's centre runs at {first['f_hz']!r} Hz")
    jump = int(np.floor((first["f_hz"] - target) / vco.BAND_STEP + 0.5))
    return int(min(max(first["band"] + jump, bands[0]), bands[-1]))


def line(points):
    """Slope and intercept of f(vctrl) through the two points given."""
    (v1, f1), (v2, f2) = [(p["vctrl"], p["f_hz"]) for p in points]
    if abs(v2 - v1) < 1e-3:
        raise BenchError(f"two tuning points at {v1:.4f} and {v2:.4f} V give no slope")
    slope = (f2 - f1) / (v2 - v1)
    return slope, f1 - slope * v1


def bracket(points, target):
    """The two points of a band nearest the target in frequency on each side of it, or the two
    nearest when the target lies outside them all."""
    below = [p for p in points if p["f_hz"] <= target]
    above = [p for p in points if p["f_hz"] > target]
    if below and above:
        return [max(below, key=lambda p: p["f_hz"]), min(above, key=lambda p: p["f_hz"])]
    return sorted(points, key=lambda p: abs(p["f_hz"] - target))[:2]


def next_band(band, slope, intercept, target, low, high, bands=vco.BANDS):
    """The band to try next when the line leaves the target outside the window, or None.
    A higher code runs lower."""
    ends = slope * np.array([low, high]) + intercept
    step = 1 if ends.min() > target else -1
    following = band + step
    return following if following in bands else None


def lock_point(header, netlist, folder, target):
    """Band that holds target with ROOM to spare, the control voltage at target on the line
    through the two points of that band that bracket it, and its slope (Hz/V). Every point is kept."""
    low, high = vco.window(header)
    centre = 0.5 * (low + high)
    folder = Path(folder)
    first = vco.point(header, netlist, folder, vco.START_BAND, centre)
    points = [first]
    band = place_band(first, target)
    tried = set()
    while len(points) < MAX_POINTS:
        tried.add(band)
        same = [p for p in points if p["band"] == band]
        if not same:
            guess = centre + (target - first["f_hz"] + (band - first["band"]) * vco.BAND_STEP) / KVCO_GUESS
            half = SPAN / abs(KVCO_GUESS)
            guess = float(np.clip(guess, low + half, high - half))
            controls = [guess - half, guess + half]
        elif len(same) == 1:
            # a second point on the far side of the target, at least a span from the first
            guess = same[0]["vctrl"] + (target - same[0]["f_hz"]) / KVCO_GUESS
            direction = 1.0 if guess >= same[0]["vctrl"] else -1.0
            span = max(abs(guess - same[0]["vctrl"]) * 2, SPAN / abs(KVCO_GUESS))
            controls = [same[0]["vctrl"] + direction * span]
        else:
            pair = bracket(same, target)
            slope, intercept = line(pair)
            at = (target - intercept) / slope
            if not low + ROOM <= at <= high - ROOM:
                band = next_band(band, slope, intercept, target, low, high)
                if band is None or band in tried:
                    raise BenchError(f"{target / 1e9:.3f} GHz lies in no band with {ROOM:.2f} V of room")
                continue
            if min(p["f_hz"] for p in pair) <= target <= max(p["f_hz"] for p in pair):
                return {"band": band, "vctrl": float(at), "kvco": float(slope), "points": points}
            # the target lies outside the pair: a point mirrored about it from the nearer one
            nearer = min(pair, key=lambda p: abs(p["f_hz"] - target))
            controls = [2 * at - nearer["vctrl"]]
        for control in controls:
            points.append(vco.point(header, netlist, folder, band, float(np.clip(control, low, high))))
    raise BenchError(f"{target / 1e9:.3f} GHz not placed in {MAX_POINTS} oscillator points")
