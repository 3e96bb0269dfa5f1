import math
from pathlib import Path

import numpy as np
import pytest

from sim import measure

CASES = Path(__file__).resolve().parent / "cases"


def sine(frequency_hz, periods, points_per_period=97, level=0.0, phase=0.0):
    # sample grid deliberately not aligned with the crossings
    t = np.linspace(0.0, periods / frequency_hz, periods * points_per_period + 1)
    return t, np.sin(2 * np.pi * frequency_hz * t + phase) + level


def write(path, text):
    path.write_text(text)
    return path


# WRDATA FILES

def test_read_rc_case_from_ngspice():
    data = measure.read_wrdata(CASES / "rc_sine.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]
    t, vin, vout = data["time"], data["v(in)"], data["v(out)"]
    assert t.size > 400 and t[-1] == pytest.approx(50e-9)

    # tau = 1 ns at 100 MHz: gain 0.8467, lag atan(0.6283) = 0.5610 rad = 0.8928 ns
    assert measure.frequency(t, vin, start=10e-9) == pytest.approx(100e6, rel=1e-4)
    assert measure.frequency(t, vout, start=10e-9) == pytest.approx(100e6, rel=1e-4)
    rises_in = measure.crossings(t, vin, 0.0, "rise")
    rises_out = measure.crossings(t, vout, 0.0, "rise")
    delays = measure.nearest_offsets(rises_in[rises_in > 10e-9], rises_out)
    assert delays == pytest.approx(np.full(delays.size, 0.8928e-9), rel=2e-3)

    late = t > 10e-9
    amplitude, phi, offset = measure.fit_sine_phase(2 * np.pi * 100e6 * t[late], vout[late])
    assert amplitude == pytest.approx(0.8467, rel=2e-3)
    assert phi == pytest.approx(0.5610, abs=2e-3)
    assert offset == pytest.approx(0.0, abs=2e-3)


def test_read_small_file(tmp_path):
    path = write(tmp_path / "ok.txt", " time v(a) i(vdd)\n 0 1 -2\n 1e-9 1.5 -2.5\n\n 2e-9 2 -3\n")
    data = measure.read_wrdata(path)
    assert data["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert data["v(a)"].tolist() == [1.0, 1.5, 2.0]
    assert data["i(vdd)"].tolist() == [-2.0, -2.5, -3.0]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9 abc\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 0 1\n 1e-9 2 3\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n",
    " time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n",
    " time v(a) v(a)\n 0 1 1\n 1e-9 2 2\n",
], ids=["empty", "header only", "non-numeric", "nan", "long row", "short row",
        "decreasing time", "repeated time", "repeated name"])
def test_read_garbled_fails(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# CROSSINGS AND FREQUENCY

def test_crossings_rise_and_fall_of_offset_sine():
    # sin + 0.5 reaches 1.0 where sin = 0.5: rising at T/12, falling at 5T/12
    period = 1e-9
    t, v = sine(1 / period, 4, level=0.5)
    rises = measure.crossings(t, v, 1.0, "rise")
    falls = measure.crossings(t, v, 1.0, "fall")
    expected = np.arange(4) * period
    assert rises == pytest.approx(expected + period / 12, abs=1e-4 * period)
    assert falls == pytest.approx(expected + 5 * period / 12, abs=1e-4 * period)
    both = measure.crossings(t, v, 1.0, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])))


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 0.0, -1.0, 1.0, 3.0])
    assert measure.crossings(t, v, 0.0, "rise").tolist() == [1.0, 2.5]
    assert measure.crossings(t, v, 0.0, "fall").tolist() == [1.0]
    assert measure.crossings(t, v, 2.0, "rise").tolist() == [3.5]


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, -1.0]),
], ids=["length mismatch", "one point", "nan", "decreasing time"])
def test_crossings_bad_input_fails(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_bad_edge_fails():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="up")


def test_frequency_of_known_sine():
    t, v = sine(7.5e9, 20)
    assert measure.frequency(t, v) == pytest.approx(7.5e9, rel=1e-6)
    # a slower start leaves the mean frequency after start unchanged
    slow = np.where(t < 1e-9, np.sin(2 * np.pi * 3.75e9 * t), v)
    assert measure.frequency(t, slow, start=1.2e-9) == pytest.approx(7.5e9, rel=1e-6)
    assert measure.frequency(t, v, level=0.5) == pytest.approx(7.5e9, rel=1e-6)


def test_frequency_too_few_crossings_fails():
    t, v = sine(1e9, 2)
    with pytest.raises(ValueError):
        measure.frequency(t, v)
    t, v = sine(1e9, 10)
    with pytest.raises(ValueError):
        measure.frequency(t, v, start=8.5e-9)



def chirp_crossings(f_slow, f_fast, switch, stop):
    """Rising crossings of an oscillator at f_slow until switch and at f_fast after it."""
    first = np.arange(0.0, switch, 1 / f_slow)
    second = first[-1] + 1 / f_slow + np.arange(0.0, stop - switch, 1 / f_fast)
    return np.concatenate([first, second])


def test_frequency_between_edges_counts_partial_cycles():
    rises = chirp_crossings(7.7e9, 7.8e9, 2e-9, 6e-9)
    # 1.0 to 5.0 ns: 1 ns at 7.7 GHz, 3 ns at 7.8 GHz, less the switch's own partial cycle
    expected = (np.interp(5e-9, rises, np.arange(rises.size))
                - np.interp(1e-9, rises, np.arange(rises.size))) / 4e-9
    assert measure.frequency_between(1e-9, 5e-9, rises) == pytest.approx(expected, rel=1e-9)
    assert 7.70e9 < expected < 7.80e9
    steady = np.arange(0.0, 6e-9, 1 / 7.75e9) + 0.037e-9
    assert measure.frequency_between(1.013e-9, 5.013e-9, steady) == pytest.approx(7.75e9, rel=1e-9)


def test_frequency_between_edges_refuses_bad_edges():
    steady = np.arange(0.0, 6e-9, 1 / 7.75e9)
    with pytest.raises(ValueError):
        measure.frequency_between(5e-9, 1e-9, steady)
    with pytest.raises(ValueError):
        measure.frequency_between(1e-9, 7e-9, steady)
    with pytest.raises(ValueError):
        measure.frequency_between(float("nan"), 5e-9, steady)


def test_window_frequency_reads_each_side_of_a_step():
    rises = chirp_crossings(7.7e9, 7.8e9, 2e-9, 6e-9)
    assert measure.window_frequency(rises, 0.5e-9, 1.9e-9) == pytest.approx(7.7e9, rel=1e-9)
    assert measure.window_frequency(rises, 3e-9, 5.9e-9) == pytest.approx(7.8e9, rel=1e-9)
    assert measure.window_frequency(rises, 3e-9, 5.9e-9) - measure.window_frequency(rises, 0.5e-9, 1.9e-9) \
        == pytest.approx(100e6, rel=1e-6)


def test_window_frequency_too_few_crossings_fails():
    rises = np.arange(0.0, 6e-9, 1 / 7.75e9)
    with pytest.raises(ValueError):
        measure.window_frequency(rises, 1e-9, 1.2e-9)
    with pytest.raises(ValueError):
        measure.window_frequency(rises[::-1], 0.0, 6e-9)

# COUNTS AND OFFSETS

def test_cycles_between_counts_half_open_intervals():
    edges = [0.0, 10.0, 20.0]
    times = [0.0, 3.0, 9.9, 10.0, 15.0]
    assert measure.cycles_between(edges, times).tolist() == [3, 2]
    assert measure.cycles_between(edges, [-1.0, 20.0, 21.0]).tolist() == [0, 0]
    assert measure.cycles_between(edges, []).tolist() == [0, 0]


def test_count_error_bad_interval_first_and_last():
    edges = np.arange(5) * 4e-9
    regular = np.arange(0, 16e-9, 0.125e-9) + 0.01e-9  # 32 a REF cycle
    short_first = np.delete(regular, [5, 6])            # 30 in the first interval
    short_last = np.delete(regular, [100, 101])         # 30 in the last interval
    assert measure.cycles_between(edges, short_first).tolist() == [30, 32, 32, 32]
    assert measure.cycles_between(edges, short_last).tolist() == [32, 32, 32, 30]
    assert measure.count_error(edges, regular, 32) == 0
    assert measure.count_error(edges, short_first, 32) == 2
    assert measure.count_error(edges, short_last, 32) == 2
    assert measure.count_error(edges, regular, 31) == 1
    long_first = np.sort(np.append(regular, 0.5e-9))
    assert measure.count_error(edges, long_first, 32) == 1


@pytest.mark.parametrize("modulus", [0, -32, 31.5, True])
def test_count_error_bad_modulus_fails(modulus):
    with pytest.raises(ValueError):
        measure.count_error([0.0, 1.0], [0.5], modulus)


def test_cycles_between_bad_edges_fail():
    with pytest.raises(ValueError):
        measure.cycles_between([0.0], [0.5])
    with pytest.raises(ValueError):
        measure.cycles_between([0.0, 2.0, 1.0], [0.5])


def test_nearest_offsets_signed_both_orders():
    edges = [10.0, 20.0, 30.0, 40.0]
    # nearest lies before, after, after, before the edge
    times = [9.8, 10.5, 18.0, 20.2, 29.0, 30.3, 39.6, 41.0]
    offsets = measure.nearest_offsets(edges, times)
    assert offsets == pytest.approx([-0.2, 0.2, 0.3, -0.4])
    offsets = measure.nearest_offsets(edges, [9.7, 10.5, 19.9, 20.2, 100.0])
    assert offsets == pytest.approx([-0.3, -0.1, -9.8, -19.8])
    assert measure.nearest_offsets([5.0], [1.0, 12.0]).tolist() == [-4.0]


def test_nearest_offsets_without_crossings_fails():
    with pytest.raises(ValueError):
        measure.nearest_offsets([1.0, 2.0], [])


# SETTLING

def test_settle_time_of_exponential_both_signs():
    tau, band, start = 1e-7, 0.01, 2e-7
    t = np.linspace(0.0, 2e-6, 20001)
    decay = np.where(t < start, 0.0, np.exp(-(t - start) / tau))
    expected = tau * math.log(1 / band)
    assert measure.settle_time(t, decay, band, start) == pytest.approx(expected, rel=1e-4)
    assert measure.settle_time(t, -decay, band, start) == pytest.approx(expected, rel=1e-4)
    assert measure.settle_time(t, 0.005 * decay, band, start) == 0.0


def test_settle_time_takes_last_excursion_either_side():
    t = np.linspace(0.0, 10.0, 10001)
    error = np.zeros_like(t)
    error[(t > 2) & (t < 3)] = 1.0
    error[(t > 5) & (t < 6)] = -1.0
    assert measure.settle_time(t, error, 0.5, 0.0) == pytest.approx(6.0, abs=2e-3)
    assert measure.settle_time(t, -error, 0.5, 0.0) == pytest.approx(6.0, abs=2e-3)
    assert measure.settle_time(t, error[::-1], 0.5, 0.0) == pytest.approx(8.0, abs=2e-3)
    assert measure.settle_time(t, error, 0.5, 4.0) == pytest.approx(2.0, abs=2e-3)


def test_settle_time_not_settled_is_distinct():
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(measure.NotSettled):
        measure.settle_time(t, t, 0.5, 0.0)
    assert issubclass(measure.NotSettled, ValueError)
    with pytest.raises(ValueError):
        measure.settle_time(t, t, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.settle_time(t, 0 * t, 0.5, 2.0)


def second_order(zeta, t):
    # unit step response of wn = 1
    damped = math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * t) / damped * np.sin(damped * t + math.acos(zeta))


def settle_reference(zeta):
    # for zeta = 0.5 the first peak is the last excursion past 5 %; bisect on the exact formula
    damped = math.sqrt(1 - zeta**2)
    low, high = math.pi / damped, (math.pi + math.pi - math.acos(zeta)) / damped
    for _ in range(200):
        middle = 0.5 * (low + high)
        if second_order(zeta, np.array([middle]))[0] - 1 > 0.05:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("step", [10e-12, -10e-12])
def test_step_metrics_second_order(step):
    zeta, scale, start = 0.5, 1e-8, 5e-8   # wn = 1e8 rad/s
    t = np.linspace(0.0, start + 40 * scale, 40001)
    response = np.where(t < start, 0.0, second_order(zeta, np.maximum(t - start, 0) / scale))
    phase = 3e-12 + step * response
    settling, overshoot = measure.step_metrics(t, phase, step, start)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)),
                                      rel=1e-4)
    assert settling == pytest.approx(settle_reference(zeta) * scale, rel=1e-3)


def test_step_metrics_first_order_has_no_overshoot():
    tau, start = 1e-8, 1e-8
    t = np.linspace(0.0, start + 30 * tau, 30001)
    phase = np.where(t < start, 0.0, 1.0 - np.exp(-np.maximum(t - start, 0) / tau))
    settling, overshoot = measure.step_metrics(t, phase, 1.0, start)
    assert settling == pytest.approx(tau * math.log(20), rel=1e-4)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


def test_step_metrics_wrong_sign_or_ringing_fails():
    t = np.linspace(0.0, 1e-6, 1001)
    phase = 1.0 - np.exp(-t / 1e-7)
    with pytest.raises(ValueError):
        measure.step_metrics(t, phase, -1.0, 0.0)
    ringing = 1.0 - 0.5 * np.cos(2 * np.pi * t / 1e-7)
    with pytest.raises(measure.NotSettled):
        measure.step_metrics(t, ringing, 1.0, 0.0)


# OSCILLATOR BANDS

def falling(f_high, f_low, points=11):
    # K_vco < 0: frequency falls as VCTRL rises over 0.25..0.95 V
    vctrl = np.linspace(0.25, 0.95, points)
    return vctrl, f_high + (f_low - f_high) * (vctrl - 0.25) / 0.7


def test_band_margins_best_band_first_and_last():
    curves = {3: falling(7.6e9, 7.0e9), 4: falling(7.9e9, 7.3e9), 5: falling(8.3e9, 7.45e9)}
    for order in ([3, 4, 5], [5, 4, 3], [4, 3, 5]):
        band, margin, vctrl, slope = measure.band_margins({b: curves[b] for b in order}, 7.5e9)
        assert band == 4
        assert margin == pytest.approx(0.2e9)
        # 7.5 GHz lies 0.4 GHz down a 0.6 GHz span of 0.7 V
        assert vctrl == pytest.approx(0.25 + 0.7 * 0.4 / 0.6)
        assert slope == pytest.approx(-0.6e9 / 0.7)


def test_band_margins_rising_curve():
    vctrl = np.linspace(0.0, 1.0, 5)
    curves = {"low": (vctrl, 1e9 + 2e9 * vctrl**2), "high": (vctrl, 4e9 + vctrl * 1e9)}
    band, margin, point, slope = measure.band_margins(curves, 1.5e9)
    assert band == "low"
    assert margin == pytest.approx(0.5e9)
    # piecewise linear between 0.5 V (1.5 GHz) exactly on a sample
    assert point == pytest.approx(0.5)
    assert slope == pytest.approx((2.125e9 - 1.5e9) / 0.25)


def test_band_margins_target_outside_every_band():
    curves = {0: falling(7.9e9, 7.3e9), 1: falling(7.95e9, 7.4e9), 2: falling(7.2e9, 6.8e9)}
    for order in ([0, 1, 2], [2, 1, 0]):
        band, margin, vctrl, slope = measure.band_margins({b: curves[b] for b in order}, 8.0e9)
        assert band == 1
        assert margin == pytest.approx(-0.05e9)
        assert vctrl == pytest.approx(0.25)
        assert slope == pytest.approx(-0.55e9 / 0.7)
    band, margin, vctrl, slope = measure.band_margins(curves, 6.7e9)
    assert (band, vctrl) == (2, pytest.approx(0.95))
    assert margin == pytest.approx(-0.1e9)


def test_band_margins_bad_curves_fail():
    vctrl = np.linspace(0.25, 0.95, 5)
    with pytest.raises(ValueError):
        measure.band_margins({}, 7.5e9)
    with pytest.raises(ValueError):
        measure.band_margins({0: (vctrl, np.array([7.0, 7.2, 7.1, 7.3, 7.4]) * 1e9)}, 7.2e9)
    with pytest.raises(ValueError):
        measure.band_margins({0: (vctrl, np.linspace(7e9, 8e9, 4))}, 7.5e9)
    with pytest.raises(ValueError):
        measure.band_margins({0: (vctrl, np.full(5, np.nan))}, 7.5e9)


# DEAD ZONE

def test_dead_zone_asymmetric_both_orders():
    offsets = np.arange(-10, 11) * 1e-12
    widths = np.where((offsets <= -4e-12) | (offsets >= 6e-12), 20e-12, 0.0)
    assert measure.dead_zone(offsets, widths) == pytest.approx((4e-12, 6e-12))
    assert measure.dead_zone(-offsets, widths) == pytest.approx((6e-12, 4e-12))
    shuffled = np.random.default_rng(7).permutation(offsets.size)
    assert measure.dead_zone(offsets[shuffled], widths[shuffled]) == pytest.approx((4e-12, 6e-12))


def test_dead_zone_threshold():
    offsets = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    widths = np.array([3.0, 2.0, 0.5, 0.0, 0.2, 1.5, 3.0])
    assert measure.dead_zone(offsets, widths) == (1.0, 1.0)
    assert measure.dead_zone(offsets, widths, threshold=1.0) == (2.0, 2.0)
    assert measure.dead_zone(offsets, widths, threshold=1.8) == (2.0, 3.0)


def test_dead_zone_bad_input_fails():
    offsets = np.array([-2.0, -1.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.dead_zone(offsets, np.array([0.0, 0.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        measure.dead_zone(offsets, np.array([1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        measure.dead_zone(offsets, np.array([1.0, -1.0, 1.0, 1.0]))
    with pytest.raises(ValueError):
        measure.dead_zone(offsets, np.array([1.0, np.nan, 1.0, 1.0]))


# SAMPLED SINE

@pytest.mark.parametrize("phi", [0.7, -2.3])
def test_fit_sine_phase_known(phi):
    phases = np.arange(8) * 2 * np.pi / 8 + 0.1
    values = 0.3 * np.sin(phases - phi) + 0.05
    amplitude, fitted, offset = measure.fit_sine_phase(phases, values)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert fitted == pytest.approx(phi, abs=1e-9)
    assert offset == pytest.approx(0.05, abs=1e-9)


def test_fit_sine_phase_bad_input_fails():
    with pytest.raises(ValueError):
        measure.fit_sine_phase([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        measure.fit_sine_phase([0.0, 1.0, 1.0, 0.0], [0.0, 1.0, 1.0, 0.0])
    with pytest.raises(ValueError):
        measure.fit_sine_phase([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        measure.fit_sine_phase([0.0, 1.0, 2.0], [0.0, np.nan, 1.0])


# STABLE ZERO OF A SAMPLED S-CURVE

@pytest.mark.parametrize("offset", [-0.4, 0.0, 0.3])
def test_stable_zero_picks_the_slope_asked(offset):
    phases = np.linspace(0.2, 2 * np.pi - 0.1, 11)
    values = 1.5 * np.sin(phases - 1.0) + offset
    rising = measure.stable_zero(phases, values, +1)
    falling = measure.stable_zero(phases, values, -1)
    for zero, sign in ((rising, 1), (falling, -1)):
        assert abs(1.5 * np.sin(zero - 1.0) + offset) < 1e-9
        assert np.sign(np.cos(zero - 1.0)) == sign
    # an offset moves the two zeros towards each other by the same amount
    assert abs(np.mod(falling - rising, 2 * np.pi) - (np.pi + 2 * np.arcsin(offset / 1.5))) < 1e-9


def test_stable_zero_fails_without_a_crossing_or_with_a_bad_sign():
    phases = np.linspace(0, 6, 9)
    with pytest.raises(ValueError):
        measure.stable_zero(phases, 0.5 * np.sin(phases) - 0.8, +1)
    with pytest.raises(ValueError):
        measure.stable_zero(phases, np.sin(phases), 0)


# TAIL FIT

def third_order(step, t):
    """A step's error through the plan's loop at typical: a complex pair and a slow real pole."""
    from scipy import signal
    from model import loop
    linear = loop.Loop(kss=0.669e-6, kvco=462e6, filter=loop.Filter(9.01e3, 56.4e-12, 1.86e-12))
    f = linear.filter
    c_total = f.c1 + f.c2
    tau2 = f.r1 * f.c1 * f.c2 / c_total
    denominator = np.real(np.poly(linear.poles())) * c_total * tau2
    _, error = signal.step(signal.lti([c_total * tau2, c_total, 0, 0], denominator), T=t)
    return step * error, linear.slow_time_constant()


@pytest.mark.parametrize("step", [40e-12, -25e-12])
def test_response_reads_the_tail_not_a_window(step):
    t = np.arange(0, 1.6e-6, 4e-9)
    error, tau = third_order(step, t)
    noise = np.random.default_rng(7).normal(0, 0.1e-12, t.size)
    found = measure.response(t, 5e-12 + error + noise, 0.0, tau, band=2e-12, resolution=0.01e-12)
    assert found["final"] == pytest.approx(5e-12, abs=0.1e-12)
    assert found["step"] == pytest.approx(-step, rel=0.01)
    # the linear loop's own figures: 9.5 % overshoot, 0.55 us to 5 %
    assert found["overshoot_pct"] == pytest.approx(9.5, abs=1.0)
    assert found["settle_5pct"] == pytest.approx(0.55e-6, rel=0.1)
    assert found["fit"].tau == pytest.approx(tau, rel=0.1)
    assert found["fit"].start == pytest.approx(2 * found["peak_time"])


def test_window_mean_would_read_the_slow_tail():
    # the last tenth's mean still sits on the tail: the fitted final value does not
    t = np.arange(0, 1.2e-6, 4e-9)
    error, tau = third_order(40e-12, t)
    found = measure.response(t, error, 0.0, tau, resolution=0.01e-12)
    mean = float(np.mean(error[t >= 1.08e-6]))
    assert abs(found["final"]) < 0.05e-12 < abs(mean)


def test_tail_fit_refuses_a_wrong_pole_a_rough_tail_or_a_short_record():
    t = np.arange(0, 2e-6, 4e-9)
    tail = 3e-12 * np.exp(-t / 0.44e-6)
    assert measure.tail_fit(t, tail, 0.0, 0.44e-6, 0.01e-12).tau == pytest.approx(0.44e-6, rel=1e-3)
    # a tail twice as fast is not the loop's slow pole, nor one twice as slow
    for tau in (0.22e-6, 0.88e-6):
        with pytest.raises(measure.NotSettled, match="slow pole"):
            measure.tail_fit(t, 3e-12 * np.exp(-t / tau), 0.0, 0.44e-6, 0.01e-12)
    ringing = tail + 0.5e-12 * np.sin(2 * np.pi * 3e6 * t)
    with pytest.raises(measure.NotSettled):
        measure.tail_fit(t, ringing, 0.0, 0.44e-6, 0.01e-12)
    with pytest.raises(measure.NotSettled, match="points"):
        measure.tail_fit(t, tail, 1.95e-6, 0.44e-6)
    with pytest.raises(ValueError):
        measure.tail_fit(t, tail, 0.0, -0.44e-6)
    with pytest.raises(ValueError):
        measure.tail_fit(t, np.where(t > 1e-6, np.nan, tail), 0.0, 0.44e-6)


def test_noise_floor_of_white_noise_a_ripple_and_a_smooth_tail():
    values = np.random.default_rng(3).normal(0, 0.2, 5000)
    assert measure.noise_floor(values) == pytest.approx(0.2, rel=0.05)
    # a slow tail adds next to nothing, a ripple within a window counts
    tail = np.exp(-np.arange(500) / 100.0)
    assert measure.noise_floor(tail) < 2e-3
    ripple = 0.1 * np.sin(2 * np.pi * np.arange(500) / 10)
    assert measure.noise_floor(tail + ripple) == pytest.approx(0.1 / np.sqrt(2), rel=0.1)
    with pytest.raises(ValueError):
        measure.noise_floor([1.0, 2.0])
    with pytest.raises(ValueError):
        measure.noise_floor(values, window=2)


def test_mode_fit_reads_the_tau_of_a_clean_tail_and_flags_another():
    t = np.arange(0, 1.5e-6, 4e-9)
    wander = 1e-6 * np.sin(2 * np.pi * t / 0.3e-6)
    mode = measure.mode_fit(t, 0.62 - 450e-6 * np.exp(-t / 0.40e-6) + wander, 0.0, 0.42e-6)
    assert mode.tau == pytest.approx(0.40e-6, rel=0.02) and not mode.tau_missed
    assert mode.amplitude == pytest.approx(-450e-6, rel=0.02) and mode.residual < 1e-6
    other = measure.mode_fit(t, 0.62 - 450e-6 * np.exp(-t / 0.25e-6) + wander, 0.0, 0.42e-6)
    assert other.tau_missed and other.tau == pytest.approx(0.25e-6, rel=0.02)
    # a tail under ten times its residual, or no tail at all, shows no mode
    for flat in (0.62 + wander + 5e-6 * np.exp(-t / 0.4e-6), np.full_like(t, 0.62)):
        with pytest.raises(measure.NotSettled, match="mode"):
            measure.mode_fit(t, flat, 0.0, 0.42e-6)


def test_fixed_tau_fits_at_the_given_tau_and_reports_its_own():
    t = np.arange(0, 1.5e-6, 4e-9)
    tail = 5e-12 + 2e-12 * np.exp(-t / 0.38e-6)
    fit = measure.tail_fit(t, tail, 0.0, 0.42e-6, 0.1e-12, fixed_tau=True)
    assert fit.tau == 0.42e-6 and not fit.tau_missed and fit.resolved
    assert fit.free_tau == pytest.approx(0.38e-6, rel=0.02)
    # the residual at the given tau is still judged against the floor
    with pytest.raises(measure.NotSettled, match="residual"):
        measure.tail_fit(t, 5e-12 + 20e-12 * np.exp(-t / 0.2e-6), 0.0, 0.42e-6, 0.1e-12, fixed_tau=True)


def test_small_tail_fitted_at_the_expected_tau():
    # a tail under RESOLVED floors cannot show its tau: it is fitted at the expected one
    t = np.arange(0, 1e-6, 4e-9)
    tail = -57e-12 + 0.3e-12 * np.exp(-t / 0.25e-6)
    fit = measure.tail_fit(t, tail, 0.0, 0.44e-6, 0.05e-12)
    assert not fit.resolved and fit.tau == 0.44e-6
    assert fit.final == pytest.approx(-57e-12, abs=0.05e-12)
    # the same tail ten times higher must show the loop's own tau
    with pytest.raises(measure.NotSettled, match="slow pole"):
        measure.tail_fit(t, 10 * (tail + 57e-12), 0.0, 0.44e-6, 0.05e-12)


def test_restart_moves_the_fit_past_its_own_disturbance():
    t = np.arange(0, 1.6e-6, 4e-9)
    error, tau = third_order(40e-12, t)
    kick = np.where(t > 0.7e-6, -0.5e-12 * np.exp(-(t - 0.7e-6) / 0.3e-6) * np.sin(
        np.pi * np.clip(t - 0.7e-6, 0, 0.1e-6) / 0.2e-6), 0.0)
    found = measure.response(t, error + kick, 0.0, tau, resolution=0.01e-12, restart=0.7e-6)
    assert found["fit"].start >= 0.7e-6 + 2 * 0.09e-6
    with pytest.raises(ValueError):
        measure.response(t, error, 0.0, tau, restart=2e-6)


def test_missed_tau_refused_or_read_at_the_slow_pole_and_said():
    t = np.arange(0, 1e-6, 4e-9)
    fast = -4e-12 + 1.2e-12 * np.exp(-t / 0.3e-6)
    with pytest.raises(measure.NotSettled, match="slow pole"):
        measure.tail_fit(t, fast, 0.0, 0.57e-6, 0.1e-12)
    fit = measure.tail_fit(t, fast, 0.0, 0.57e-6, 0.1e-12, judge_tau=False)
    assert fit.tau_missed and fit.tau == 0.57e-6
    assert fit.free_tau == pytest.approx(0.3e-6, rel=0.1)
    accepted = measure.tail_fit(t, -4e-12 + 3e-12 * np.exp(-t / 0.57e-6), 0.0, 0.57e-6, 0.1e-12, judge_tau=False)
    assert not accepted.tau_missed and accepted.free_tau == pytest.approx(0.57e-6, rel=0.01)


def test_no_five_percent_settling_is_nan_not_a_number_read_off_the_end():
    # a record whose last point stands outside 5 % of its step
    t = np.arange(0, 1.6e-6, 4e-9)
    error, tau = third_order(3e-12, t)
    ramp = np.where(t > 1.58e-6, 0.5e-12, 0.0)
    found = measure.response(t, error + ramp, 0.0, tau, resolution=0.1e-12, judge_tau=False)
    assert math.isnan(found["settle_5pct"])


# CHARGE AGAINST PHASE

def test_fourier_fit_recovers_a_known_series():
    known = (0.1, 2.0, -0.3, 0.0, 0.05, -0.2, 0.1)
    phases = np.linspace(0, 2 * np.pi, 12, endpoint=False) + 0.1
    values = measure.fourier_value(known, phases)
    assert np.allclose(measure.fourier_fit(phases, values, 3), known, atol=1e-12)


def test_fourier_fit_needs_more_phases_than_coefficients():
    phases = np.linspace(0, 2 * np.pi, 7, endpoint=False)
    with pytest.raises(ValueError):
        measure.fourier_fit(phases, np.sin(phases), 3)
    with pytest.raises(ValueError):
        measure.fourier_fit(np.zeros(12), np.ones(12), 1)


def test_rising_zero_slope_and_shift():
    series = (0.5, 1.0, 0.0, 0.0, 0.0, -0.2, 0.0)
    zero = measure.rising_zero(series)
    assert measure.fourier_value(series, zero) == pytest.approx(0.0, abs=1e-12)
    assert measure.fourier_slope(series, zero) > 0
    shifted = measure.fourier_shift(series, zero)
    x = np.linspace(-1, 1, 5)
    assert np.allclose(measure.fourier_value(shifted, x), measure.fourier_value(series, zero + x))
    slope = (measure.fourier_value(series, zero + 1e-6) - measure.fourier_value(series, zero - 1e-6)) / 2e-6
    assert measure.fourier_slope(series, zero) == pytest.approx(slope, rel=1e-6)


def test_rising_zero_refuses_a_series_without_exactly_one():
    with pytest.raises(ValueError):
        measure.rising_zero((2.0, 1.0, 0.0))
    with pytest.raises(ValueError):
        measure.rising_zero((0.0, 0.0, 0.0, 1.0, 0.0))
