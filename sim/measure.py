import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class NotSettled(ValueError):
    """The error is still outside its band at the end of the record."""


# INPUT CHECKS

def _vector(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _increasing(values, name, minimum=1):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase strictly")
    return array


def _pair(t, v, minimum=2):
    t = _increasing(t, "time", minimum)
    v = _vector(v, "signal", minimum)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, signal has {v.size}")
    return t, v


def _interpolate(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"time {time} lies outside the record {t[0]}..{t[-1]}")
    return float(np.interp(time, t, v))


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as a dict of arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise ValueError(f"{path} has no header line")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name: {names}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number} has {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number} holds NaN or infinity")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data rows")

    table = np.array(rows)
    columns = {name: table[:, index].copy() for index, name in enumerate(names)}
    if "time" in columns and np.any(np.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase strictly")
    return columns


# CROSSINGS AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level on the rising, falling or both edges."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _pair(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    # a sample exactly at the level counts as high, so edges alternate
    high = v >= level
    change = np.nonzero(high[1:] != high[:-1])[0]
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]
    fraction = (level - v[change]) / (v[change + 1] - v[change])
    return t[change] + fraction * (t[change + 1] - t[change])


def frequency(t, v, level=0.0, start=None):
    """Mean frequency from the first to the last rising crossing at or after start."""
    times = crossings(t, v, level, "rise")
    if start is not None:
        times = times[times >= start]
    if times.size < 3:
        raise ValueError(f"frequency needs at least 3 rising crossings, found {times.size}")
    return (times.size - 1) / (times[-1] - times[0])


def frequency_between(first, last, crossing_times):
    """Mean frequency from one edge to a later one, from the interpolated phase at both."""
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first:
        raise ValueError(f"edges {first!r} and {last!r} are not finite and increasing")
    phase = oscillator_phase([first, last], crossing_times)
    return float((phase[1] - phase[0]) / (last - first))


def window_frequency(crossing_times, start, stop):
    """Mean frequency over the whole cycles between the first and the last crossing in [start, stop]."""
    times = _increasing(crossing_times, "crossing times", 1)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 3:
        raise ValueError(f"{times.size} crossings in {start:.4g}..{stop:.4g}, at least 3 needed")
    return float((times.size - 1) / (times[-1] - times[0]))


# COUNTS AND OFFSETS AGAINST REFERENCE EDGES

def cycles_between(edges, crossing_times):
    """Number of crossings in [edge k, edge k+1) for each pair of successive edges."""
    edges = _increasing(edges, "edges", 2)
    times = np.sort(_vector(crossing_times, "crossing times", 0))
    return np.diff(np.searchsorted(times, edges, side="left")).astype(int)


def count_error(edges, crossing_times, modulus):
    """Largest |count - modulus| over the intervals between successive edges."""
    if isinstance(modulus, bool) or int(modulus) != modulus or modulus <= 0:
        raise ValueError(f"modulus must be a positive integer, not {modulus!r}")
    counts = cycles_between(edges, crossing_times)
    return int(np.max(np.abs(counts - int(modulus))))


def nearest_offsets(edges, crossing_times):
    """For each edge, the signed time from the edge to its nearest crossing (later on a tie)."""
    edges = _vector(edges, "edges", 1)
    times = np.sort(_vector(crossing_times, "crossing times", 1))
    after = np.clip(np.searchsorted(times, edges, side="left"), 0, times.size - 1)
    before = np.clip(after - 1, 0, times.size - 1)
    late = times[after] - edges
    early = times[before] - edges
    return np.where(np.abs(early) < np.abs(late), early, late)


# PHASE AGAINST AN OSCILLATOR

def wrap_phase(error, period):
    """Time error folded into [-period/2, period/2), so that an edge just before a crossing reads negative."""
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive and finite, not {period}")
    error = _vector(np.atleast_1d(error), "error")
    return np.mod(error + period / 2, period) - period / 2


def oscillator_phase(times, crossing_times):
    """Unwrapped oscillator phase in cycles at each time, from the crossings either side of it.

    Cycle k runs from crossing k to crossing k+1; within it the phase is interpolated linearly."""
    times = _vector(np.atleast_1d(times), "times")
    crossing_times = _increasing(crossing_times, "crossing times", 2)
    if times.min() < crossing_times[0] or times.max() >= crossing_times[-1]:
        raise ValueError(f"times {times.min():.4g}..{times.max():.4g} leave the crossings "
                         f"{crossing_times[0]:.4g}..{crossing_times[-1]:.4g}")
    index = np.searchsorted(crossing_times, times, side="right") - 1
    fraction = (times - crossing_times[index]) / (crossing_times[index + 1] - crossing_times[index])
    return index + fraction


def interpolated_counts(edges, crossing_times):
    """Whole oscillator cycles between successive edges, rounded from the interpolated phase.

    An edge that sits on a crossing moves the phase by a fraction of a cycle, never by a whole one,
    so the count cannot flip there as a count of crossings can."""
    edges = _increasing(edges, "edges", 2)
    return np.rint(np.diff(oscillator_phase(edges, crossing_times))).astype(int)


def interpolated_count_error(edges, crossing_times, modulus):
    """Largest |count - modulus| over the intervals between successive edges, counts from the phase."""
    if isinstance(modulus, bool) or int(modulus) != modulus or modulus <= 0:
        raise ValueError(f"modulus must be a positive integer, not {modulus!r}")
    counts = interpolated_counts(edges, crossing_times)
    return int(np.max(np.abs(counts - int(modulus))))


# SETTLING AND STEP RESPONSE

def settle_time(t, error, band, start):
    """Time from start after which |error| stays within band to the end; NotSettled if it never does."""
    t, error = _pair(t, error)
    band = float(band)
    if not band > 0:
        raise ValueError(f"band must be positive, not {band}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} lies outside the record {t[0]}..{t[-1]}")
    if abs(error[-1]) > band:
        raise NotSettled(f"error {error[-1]:.4g} is outside +-{band:.4g} at the end of the record")

    first = int(np.searchsorted(t, start, side="left"))
    outside = np.nonzero(np.abs(error[first:]) > band)[0]
    if outside.size == 0:
        return 0.0
    last = first + int(outside[-1])

    # interpolate to the band edge on the side it left from
    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def step_metrics(t, phase, step, start):
    """Settling time to 5 % of step and overshoot in percent of step, for a phase that moves by step."""
    t, phase = _pair(t, phase, 3)
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and non-zero, not {step}")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} lies outside the record {t[0]}..{t[-1]}")

    # final value: time-weighted mean over the last tenth of the record after start
    tail_start = t[-1] - 0.1 * (t[-1] - start)
    tail = t >= tail_start
    if np.count_nonzero(tail) < 2:
        raise ValueError("fewer than 2 samples in the last tenth of the record")
    tail_t, tail_phase = t[tail], phase[tail]
    area = np.sum(0.5 * (tail_phase[1:] + tail_phase[:-1]) * np.diff(tail_t))
    final = area / (tail_t[-1] - tail_t[0])

    initial = _interpolate(t, phase, start)
    if (final - initial) * step < 0:
        raise ValueError(f"phase moved by {final - initial:.4g}, against the sign of step {step:.4g}")

    settling = settle_time(t, phase - final, 0.05 * abs(step), start)
    after = phase[t >= start]
    excursion = np.max(math.copysign(1.0, step) * (after - final))
    overshoot = max(0.0, float(excursion)) / abs(step) * 100.0
    return settling, overshoot


@dataclass
class TailFit:
    final: float             # a of a + b exp(-(t - start) / tau)
    amplitude: float         # b
    tau: float
    start: float             # first time of the fitted tail
    residual: float          # rms of the fit's residual
    floor: float             # the record's own scatter, rms, or its resolution if larger
    resolved: bool           # the tail stands clear of the floor, so tau was fitted and judged
    free_tau: float = math.nan    # tau of the unconstrained fit
    tau_missed: bool = False      # resolved, but its tau missed the slow pole's


FLOOR_FACTOR = 2.0            # the residual may stand this far above the noise floor
TAU_TOLERANCE = 0.3           # tau against the linear loop's slow real pole
RESOLVED = 10.0               # a tail this many floors high has a tau of its own
TAIL_POINTS = 20


FLOOR_WINDOW = 25             # points of each straight piece the noise floor is read against


def noise_floor(values, window=FLOOR_WINDOW):
    """The record's own scatter, rms: its residual from a straight line over each run of window
    points, scaled by window / (window - 2) for the line's two fitted values. A tail much slower
    than window points adds next to nothing; scatter and ripple faster than it count in full."""
    values = _vector(values, "record", 3)
    window = int(window)
    if window < 3:
        raise ValueError(f"window must hold at least 3 points, not {window}")
    squares, count = 0.0, 0
    for first in range(0, values.size, window):
        piece = values[first:first + window]
        if piece.size < 3:
            continue
        x = np.arange(piece.size, dtype=float)
        residual = piece - np.polyval(np.polyfit(x, piece, 1), x)
        squares += float(np.sum(residual ** 2)) * piece.size / (piece.size - 2)
        count += piece.size
    return float(np.sqrt(squares / count))


def _exponential(x, y, tau_expected):
    """a + b exp(-x / tau) by least squares, a and b linear for each tau, tau by golden section on
    log tau over twice TAU_TOLERANCE of tau_expected, so that an edge minimum shows as a miss.
    Returns (tau, solve), where solve(tau) gives ((a, b), rms residual)."""

    def solve(tau):
        basis = np.column_stack([np.ones_like(x), np.exp(-x / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))

    low = math.log(tau_expected * (1 - 2 * TAU_TOLERANCE))
    high = math.log(tau_expected * (1 + 2 * TAU_TOLERANCE))
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    fa, fb = solve(math.exp(a))[1], solve(math.exp(b))[1]
    for _ in range(60):
        if fa < fb:
            high, b, fb = b, a, fa
            a = high - ratio * (high - low)
            fa = solve(math.exp(a))[1]
        else:
            low, a, fa = a, b, fb
            b = low + ratio * (high - low)
            fb = solve(math.exp(b))[1]
    return math.exp((low + high) / 2), solve


def _tail(t, v, start, tau_expected):
    t, v = _pair(t, v, 3)
    tau_expected = float(tau_expected)
    if not (math.isfinite(tau_expected) and tau_expected > 0):
        raise ValueError(f"expected tau must be positive, not {tau_expected}")
    tail = t >= start
    if np.count_nonzero(tail) < TAIL_POINTS:
        raise NotSettled(f"{np.count_nonzero(tail)} points after {start:.4g}, the tail fit needs"
                         f" {TAIL_POINTS}")
    return t[tail] - start, v[tail], tau_expected


def tail_fit(t, v, start, tau_expected, resolution=0.0, judge_tau=True, fixed_tau=False):
    """a + b exp(-(t - start) / tau) by least squares on t >= start: a and b linear for each tau,
    tau by a bounded search within twice TAU_TOLERANCE of tau_expected. The floor is the record's
    own scatter (noise_floor) or its resolution, whichever is larger. A tail RESOLVED floors high
    must show a tau within TAU_TOLERANCE of tau_expected; a smaller one cannot show its tau, so
    it is fitted at tau_expected, which moves a by no more than the floor. NotSettled unless the
    residual lies within FLOOR_FACTOR floors. With judge_tau false a resolved tail whose tau misses
    is fitted at tau_expected too, and the fit says so (tau_missed). With fixed_tau the tail is
    fitted at tau_expected, a tau read elsewhere, and its own free tau is only reported."""
    x, y, tau_expected = _tail(t, v, start, tau_expected)
    tau, solve = _exponential(x, y, tau_expected)
    (final, amplitude), residual = solve(tau)
    floor = max(noise_floor(y), float(resolution))
    resolved = abs(amplitude) >= RESOLVED * floor
    missed = resolved and abs(tau / tau_expected - 1) > TAU_TOLERANCE and not fixed_tau
    free_tau = tau
    if missed and judge_tau:
        raise NotSettled(f"tail tau {tau:.4g} s lies over {TAU_TOLERANCE:.0%} from the loop's"
                         f" slow pole, {tau_expected:.4g} s")
    if missed or not resolved or fixed_tau:
        tau = tau_expected
        (final, amplitude), residual = solve(tau)
    fit = TailFit(final=float(final), amplitude=float(amplitude), tau=tau, start=float(start),
                  residual=residual, floor=floor, resolved=resolved, free_tau=free_tau,
                  tau_missed=missed)
    if fit.residual > FLOOR_FACTOR * fit.floor:
        raise NotSettled(f"tail fit residual {fit.residual:.3g} over {FLOOR_FACTOR:g} times the"
                         f" noise floor {fit.floor:.3g}")
    return fit


def mode_fit(t, v, start, tau_expected):
    """The loop's slow mode read on a state variable that stands far clear of its own wander,
    such as the filter's integrating node: a + b exp(-(t - start) / tau) on t >= start, tau free
    within twice TAU_TOLERANCE of tau_expected. Its floor is its own fit's residual, and the tail
    must stand RESOLVED floors high, or NotSettled; a tau over TAU_TOLERANCE from tau_expected is
    flagged (tau_missed) and kept as fitted."""
    x, y, tau_expected = _tail(t, v, start, tau_expected)
    tau, solve = _exponential(x, y, tau_expected)
    (final, amplitude), residual = solve(tau)
    if not (abs(amplitude) > 0 and abs(amplitude) >= RESOLVED * residual):
        raise NotSettled(f"the mode's tail, {abs(amplitude):.3g} high, stands under {RESOLVED:g}"
                         f" times its fit's residual {residual:.3g}")
    return TailFit(final=float(final), amplitude=float(amplitude), tau=tau, start=float(start),
                   residual=residual, floor=residual, resolved=True, free_tau=tau,
                   tau_missed=abs(tau / tau_expected - 1) > TAU_TOLERANCE)


def _travel(t, v, start):
    """The record from start on: (t, v, value at start, mask of t >= start, +1 or -1 toward its
    late values)."""
    t, v = _pair(t, v, 3)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} lies outside the record {t[0]}..{t[-1]}")
    initial = _interpolate(t, v, start)
    after = t >= start
    late = v[after][-max(TAIL_POINTS, np.count_nonzero(after) // 10):]
    return t, v, initial, after, math.copysign(1.0, float(np.mean(late)) - initial)


def tail_start(t, v, start, restart=None):
    """Where a settling record's tail fit starts, and the peak's time (both s): the record moves
    from its value at start toward its late values; the peak is its largest excursion that way,
    and the tail starts at twice the peak's time after start. A restart (a later moment at which
    the loop's gain steps, such as the g_m return) disturbs the record again: the tail then starts
    no sooner than twice the time of that disturbance's own extreme after it, sought within the
    first peak's time (the loop's fast poles set both)."""
    t, v, initial, after, direction = _travel(t, v, start)
    if restart is not None and not start <= restart < t[-1]:
        raise ValueError(f"restart {restart} lies outside {start}..{t[-1]}")
    # the peak is sought before the restart, whose own disturbance comes later
    before = after & (t <= (t[-1] if restart is None else restart))
    travel = direction * (v[before] - initial)
    peak = int(np.argmax(travel))
    if peak >= travel.size - TAIL_POINTS:
        # no overshoot: the rise to 1 - 1/e of the travel stands in for the peak
        peak = int(np.nonzero(travel >= (1 - math.exp(-1)) * travel[peak])[0][0])
    peak_time = float(t[before][peak] - start)
    fit_start = start + 2 * peak_time
    if restart is not None:
        near = (t >= restart) & (t <= restart + max(peak_time, t[1] - t[0]))
        kick = np.abs(v[near] - _interpolate(t, v, restart))
        fit_start = max(fit_start, restart + 2 * float(t[near][int(np.argmax(kick))] - restart))
    return fit_start, peak_time


def response(t, v, start, tau_expected, band=None, resolution=0.0, restart=None, judge_tau=True,
             fixed_tau=False, tail=None):
    """A settling record read on its tail fit, which runs from tail_start to the end (restart as
    there; judge_tau and fixed_tau as in tail_fit). The record moves from its value at start
    toward the fitted final value. Returns a dict: final, step (final less the value at start),
    peak_time, overshoot_pct (largest excursion past the final value over the step), settle_5pct
    (time from start to stay within 5 % of the step), settle_band (the same within band, if
    given) and the fit. tail, if given, is tail_start's answer for the same record, start and
    restart, already found by the caller."""
    fit_start, peak_time = tail_start(t, v, start, restart) if tail is None else tail
    t, v, initial, after, direction = _travel(t, v, start)
    if t[-1] - fit_start < tau_expected / 2:
        raise NotSettled(f"the tail from {fit_start:.4g} to {t[-1]:.4g} is shorter than half the"
                         f" slow pole's time constant, {tau_expected:.4g}")
    fit = tail_fit(t, v, fit_start, tau_expected, resolution, judge_tau, fixed_tau)
    step = fit.final - initial
    if step * direction <= 0:
        raise NotSettled(f"the tail's final value {fit.final:.4g} lies behind the start {initial:.4g}")
    past = float(np.max(direction * (v[after] - fit.final)))
    # a record still outside 5 % of its step at the end has no 5 % settling time (NaN)
    try:
        settle_5pct = settle_time(t, v - fit.final, 0.05 * abs(step), start)
    except NotSettled:
        settle_5pct = math.nan
    found = {"final": fit.final, "step": step, "peak_time": peak_time,
             "overshoot_pct": max(0.0, past) / abs(step) * 100,
             "settle_5pct": settle_5pct, "fit": fit}
    if band is not None:
        found["settle_band"] = settle_time(t, v - fit.final, band, start)
    return found


# OSCILLATOR BANDS

def _band_curve(band, curve):
    try:
        vctrl, f = curve
    except (TypeError, ValueError):
        raise ValueError(f"band {band!r}: curve must be a (vctrl, f) pair") from None
    vctrl = _vector(vctrl, f"band {band!r} vctrl", 2)
    f = _vector(f, f"band {band!r} frequency", 2)
    if vctrl.size != f.size:
        raise ValueError(f"band {band!r}: {vctrl.size} vctrl points, {f.size} frequencies")
    order = np.argsort(vctrl)
    vctrl, f = vctrl[order], f[order]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"band {band!r}: vctrl repeats a value")
    slopes = np.diff(f)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise ValueError(f"band {band!r}: frequency is not monotonic in vctrl")
    return vctrl, f


def _slope_at(vctrl, f, point):
    segment = int(np.clip(np.searchsorted(vctrl, point, side="right") - 1, 0, vctrl.size - 2))
    return float((f[segment + 1] - f[segment]) / (vctrl[segment + 1] - vctrl[segment]))


def band_margins(curves, target_hz):
    """Band with the most room around target_hz: (band, margin_hz, vctrl at target, df/dvctrl there)."""
    if not curves:
        raise ValueError("no band curves")
    target_hz = float(target_hz)
    if not math.isfinite(target_hz):
        raise ValueError("target must be finite")

    inside = None
    nearest = None
    for band, curve in curves.items():
        vctrl, f = _band_curve(band, curve)
        low, high = float(f.min()), float(f.max())
        if low <= target_hz <= high:
            margin = min(target_hz - low, high - target_hz)
            if inside is None or margin > inside[1]:
                rising = f[-1] > f[0]
                order = slice(None) if rising else slice(None, None, -1)
                point = float(np.interp(target_hz, f[order], vctrl[order]))
                inside = (band, margin, point, _slope_at(vctrl, f, point))
        else:
            # missed: report the band end closest to the target
            end = int(np.argmin(np.abs(f - target_hz)))
            margin = -float(abs(f[end] - target_hz))
            if nearest is None or margin > nearest[1]:
                nearest = (band, margin, float(vctrl[end]), _slope_at(vctrl, f, vctrl[end]))
    return inside if inside is not None else nearest


# PHASE DETECTOR SWEEPS

def dead_zone(offsets, widths, threshold=0.0):
    """Smallest |offset| on the negative and positive sides where the width exceeds threshold."""
    offsets = _vector(offsets, "offsets", 2)
    widths = _vector(widths, "widths", 2)
    if offsets.size != widths.size:
        raise ValueError(f"{offsets.size} offsets, {widths.size} widths")
    if np.any(widths < 0):
        raise ValueError("widths must not be negative")
    passed = widths > threshold

    sides = []
    for name, side in (("negative", offsets < 0), ("positive", offsets > 0)):
        found = np.abs(offsets[side & passed])
        if found.size == 0:
            raise ValueError(f"no {name} offset gives a width above {threshold}")
        sides.append(float(found.min()))
    return sides[0], sides[1]


# SAMPLED SINE

def fit_sine_phase(phases_rad, values):
    """Least-squares A*sin(phase - phi) + c through the samples, returned as (A, phi, c) with A >= 0."""
    phases = _vector(phases_rad, "phases", 3)
    values = _vector(values, "values", 3)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases, {values.size} values")
    basis = np.column_stack([np.sin(phases), np.cos(phases), np.ones_like(phases)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise ValueError("phases do not determine a sine (fewer than 3 distinct phases)")
    sine, cosine, offset = solution
    amplitude = math.hypot(sine, cosine)
    return amplitude, math.atan2(-cosine, sine), float(offset)


def stable_zero(phases_rad, values, slope_sign):
    """Phase in [0, 2 pi) where a fitted A*sin(phase - phi) + c crosses zero with the given slope sign."""
    if slope_sign not in (-1, 1):
        raise ValueError(f"slope sign must be -1 or +1, not {slope_sign}")
    amplitude, phi, offset = fit_sine_phase(phases_rad, values)
    if amplitude <= abs(offset):
        raise ValueError(f"the fitted sine (amplitude {amplitude:.3g}, offset {offset:.3g}) never crosses zero")
    base = math.asin(-offset / amplitude)
    for zero in (phi + base, phi + math.pi - base):
        if np.sign(math.cos(zero - phi)) == slope_sign:
            return float(np.mod(zero, 2 * math.pi))
    raise ValueError("no zero with that slope")


# CHARGE AGAINST PHASE

def fourier_fit(phases_rad, values, harmonics):
    """Least-squares c0 + sum over k of (a_k sin kx + b_k cos kx), k = 1..harmonics, returned as
    (c0, a1, b1, a2, b2, ...). Needs more distinct phases than coefficients."""
    phases = _vector(phases_rad, "phases", 3)
    values = _vector(values, "values", 3)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases, {values.size} values")
    if not isinstance(harmonics, int) or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number from 1, not {harmonics!r}")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.sin(k * phases), np.cos(k * phases)]
    basis = np.column_stack(columns)
    distinct = np.unique(np.round(np.mod(phases, 2 * np.pi), 9)).size
    if distinct <= basis.shape[1]:
        raise ValueError(f"{distinct} distinct phases cannot fix {basis.shape[1]} coefficients")
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("the phases do not determine the series")
    return tuple(float(c) for c in solution)


def _harmonics(coefficients):
    c = np.asarray(coefficients, dtype=float)
    if c.ndim != 1 or c.size < 3 or c.size % 2 == 0 or not np.all(np.isfinite(c)):
        raise ValueError(f"a series needs c0 and pairs (a_k, b_k), not {coefficients!r}")
    return c[0], c[1::2], c[2::2]


def fourier_value(coefficients, x):
    c0, a, b = _harmonics(coefficients)
    k = np.arange(1, a.size + 1)
    x = np.asarray(x, dtype=float)
    return c0 + np.sum(a * np.sin(np.multiply.outer(x, k)) + b * np.cos(np.multiply.outer(x, k)), axis=-1)


def fourier_slope(coefficients, x):
    _, a, b = _harmonics(coefficients)
    k = np.arange(1, a.size + 1)
    x = np.asarray(x, dtype=float)
    return np.sum(k * (a * np.cos(np.multiply.outer(x, k)) - b * np.sin(np.multiply.outer(x, k))), axis=-1)


def fourier_shift(coefficients, x0):
    """The coefficients of f(x0 + x) for the series f."""
    c0, a, b = _harmonics(coefficients)
    k = np.arange(1, a.size + 1)
    cos, sin = np.cos(k * x0), np.sin(k * x0)
    shifted = [c0]
    for ak, bk, ck, sk in zip(a, b, cos, sin):
        shifted += [ak * ck - bk * sk, ak * sk + bk * ck]
    return tuple(float(v) for v in shifted)


def rising_zero(coefficients, points=4096):
    """The phase in [0, 2 pi) where the series crosses zero upwards. A series with no such crossing,
    or with more than one, is refused: a sampler's charge must have one stable zero a period."""
    grid = np.linspace(0.0, 2 * np.pi, points, endpoint=False)
    values = fourier_value(coefficients, grid)
    after = np.roll(values, -1)
    up = np.nonzero((values < 0) & (after >= 0))[0]
    if up.size != 1:
        raise ValueError(f"the series crosses zero upwards {up.size} times a period")
    i = int(up[0])
    low, high = grid[i], grid[i] + 2 * np.pi / points
    for _ in range(60):
        middle = (low + high) / 2
        if fourier_value(coefficients, middle) < 0:
            low = middle
        else:
            high = middle
    return float(np.mod((low + high) / 2, 2 * np.pi))
