import numpy as np
import pytest

from benches import corner, lock_point
from model import timedomain
from model.fit import Parameters

VDD = timedomain.VDD


def timedomain_params(**changes):
    line = (0.6, 7.75e9, -400e6, 0.0, 0.0, 0.25, 0.95)
    values = dict(modulus=31, band=3, tuning={3: line}, c_load=0.0, r1=9e3, c1=56e-12, c2=1.6e-12,
                  kss=0.62e-6, gm_ratio=(1.0,) * 8, t_p=0.4e-9, q_offset=0.0, i_fll=75e-6,
                  dz_h=20e-12, dz_f=200e-12, helper_offset=10e-12)
    values.update(changes)
    return Parameters(**values)


def level(points, t):
    """A PWL control's level at t, from its (time, volts) pairs."""
    times, volts = zip(*points)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    return volts[-1] if t > times[-1] else volts[0]


def test_model_controls_replay_the_events_shifted():
    moments = {"handover": 19.027e-9, "dzsel": 35.027e-9, "gm_back": 0.61e-6, "end": 1.27e-6}
    shift = 4e-9 - 1.025e-9
    controls = corner.model_controls(moments, shift)
    handover, dzsel, back = (moments[n] + shift for n in ("handover", "dzsel", "gm_back"))
    assert level(controls["ss_en"], handover - 1e-12) == 0 and level(controls["ss_en"], handover + 0.1e-9) == VDD
    assert level(controls["dzsel"], dzsel - 1e-12) == 0 and level(controls["dzsel"], dzsel + 0.1e-9) == VDD
    # g_m 111 from the hand-over to the g_m return, 011 before and after
    g2 = controls["g2"]
    assert [level(g2, t) for t in (handover - 1e-12, handover + 1e-9, back - 1e-12, back + 1e-9)] == \
        [0, VDD, VDD, 0]
    assert controls["g0"] == controls["g1"] == controls["fll_en"] == VDD and controls["clr"] == 0.0
    # the grid check lies midway between two of the model's REF edges
    assert (handover % 4e-9) == pytest.approx(2e-9, abs=0.1e-9)


def test_model_controls_need_every_event():
    with pytest.raises(KeyError):
        corner.model_controls({"handover": 1e-8, "dzsel": 3e-8}, 0.0)


def test_same_step_start_gives_the_transistor_step_in_the_model_sense():
    # a first model run from +47 ps stepped -50 ps (its error is the oscillator's lead); the
    # transistors' crossing moved 67 ps earlier (-67 ps of delay), which is +67 ps of model lead
    start = corner.same_step_start(47e-12, -50e-12, -67e-12)
    assert start == pytest.approx(-70e-12)
    # the first run's start error (47 - 3 ps of drift before the hand-over is the same in both)
    # plus the move gives a step of +67 ps to the same rest
    final = 47e-12 - 3e-12 - 50e-12
    assert final - (start - 3e-12) == pytest.approx(67e-12)


def test_same_step_start_refuses_an_unread_step():
    with pytest.raises(corner.BenchError):
        corner.same_step_start(47e-12, float("nan"), -67e-12)


def test_quiet_moment_waits_for_a_whole_window_on_the_clk62_grid():
    t_ref, grid = 4e-9, 16e-9
    edges = np.arange(1, 400) * t_ref
    events = np.zeros(edges.size, dtype=bool)
    events[edges <= 100 * t_ref] = True
    quiet = corner.quiet_moment(edges, events, 60e-9, 64, grid)
    # 64 clear edges after the event at 400 ns end at 656 ns; the next check is 664 ns
    assert quiet == pytest.approx(664e-9)
    steps = (quiet - grid / 2) / grid
    assert steps == pytest.approx(round(steps), abs=1e-9)


def test_quiet_moment_is_nan_when_the_helper_never_settles():
    edges = np.arange(1, 100) * 4e-9
    assert np.isnan(corner.quiet_moment(edges, np.ones(edges.size, dtype=bool), 0.0, 64, 16e-9))


def test_helper_events_read_each_side_at_its_own_threshold():
    params = timedomain_params(hact_threshold=(14e-12, 17e-12), flag_threshold=(150e-12, 180e-12))
    rest = -params.helper_offset
    record = type("Record", (), {"error": np.array([rest + 13e-12, rest + 15e-12, rest - 16e-12, rest - 18e-12])})
    assert list(corner.helper_events(params, record)) == [False, True, False, True]


def test_quiet_widths_take_the_nearer_flag_on_each_side():
    params = timedomain_params(hact_threshold=(14e-12, 170e-12), flag_threshold=(150e-12, 160e-12))
    assert corner.quiet_widths(params) == (14e-12, 160e-12)
    assert corner.quiet_widths(timedomain_params()) == (20e-12, 20e-12)


def test_win_events_only_after_the_hand_over_and_beyond_the_window():
    params = timedomain_params(win_window=0.3)
    period = 1 / (31 * 250e6)
    # near the unstable zero (half a period) the held voltage lies inside the window too
    lead = np.array([0.2, 0.02, 0.48, 0.2, 0.04, 0.0]) * period
    edges = np.arange(1, 7) * 4e-9
    record = type("Record", (), {"edges": edges, "error": lead})
    assert list(corner.win_events(params, record, 5e-9)) == [False, False, False, True, False, False]
    assert corner.last_win(params, record, 5e-9) == pytest.approx(16e-9 - 5e-9)
    assert corner.last_win(params, record, 17e-9) == 0.0


def test_model_start_puts_fb_in_the_period_nearest_the_helper_balance():
    params = timedomain_params(helper_offset=22.9e-12)
    period = 1 / 7.75e9
    # 122 ps of lead is -7 ps a period round, 16 ps from the balance at -22.9 ps
    assert corner.model_start(params, 122.2e-12) == pytest.approx(122.2e-12 - period, abs=1e-18)
    assert corner.model_start(params, -7e-12) == pytest.approx(-7e-12, abs=1e-18)
    assert corner.model_start(params, -90e-12) == pytest.approx(-90e-12 + period, abs=1e-18)


def test_relative_pct_is_left_out_against_a_zero():
    assert corner.relative_pct(11.0, 10.0) == pytest.approx(10.0)
    assert np.isnan(corner.relative_pct(0.5, 0.0))


# THE SETTLING RUN'S OSCILLATOR

def vco_point(band, v, f0=7.75e9, v0=0.62, k=-430e6, curve=-90e6, amplitude=0.58):
    return {"band": band, "vctrl": v, "f_hz": f0 + k * (v - v0) + curve * (v - v0) ** 2,
            "amplitude_v": amplitude}


def test_settle_oscillator_reads_kvco_and_the_lock_point_on_a_parabola():
    points = [vco_point(2, v) for v in (0.54, 0.60, 0.70)]
    fit = corner.settle_oscillator(points, 7.75e9, 2)
    assert fit.vctrl_lock == pytest.approx(0.62, abs=1e-6)
    assert fit.kvco == pytest.approx(-430e6, rel=1e-6)
    assert fit.amplitude == pytest.approx(0.29)
    assert float(fit.frequency(0.66)) == pytest.approx(vco_point(2, 0.66)["f_hz"], abs=1.0)
    # twice the slope reads twice the gain, and the other sign is refused
    steep = [vco_point(2, v, k=-860e6) for v in (0.54, 0.60, 0.70)]
    assert corner.settle_oscillator(steep, 7.75e9, 2).kvco == pytest.approx(-860e6, rel=1e-6)
    with pytest.raises(corner.BenchError):
        corner.settle_oscillator([vco_point(2, v, k=430e6) for v in (0.54, 0.60, 0.70)], 7.75e9, 2)


def test_settle_oscillator_takes_the_line_through_two_points_of_its_band():
    # the start band's point lies in another band and stays out of the fit
    points = [vco_point(2, 0.6, f0=8.07e9), vco_point(5, 0.52, curve=0.0), vco_point(5, 0.68, curve=0.0)]
    fit = corner.settle_oscillator(points, 7.75e9, 5)
    assert fit.band == 5 and fit.coefficients[2] == 0 and fit.coefficients[3] == 0
    assert fit.vctrl_lock == pytest.approx(0.62, abs=1e-6) and fit.kvco == pytest.approx(-430e6, rel=1e-6)


def test_settle_oscillator_refuses_garbled_points():
    with pytest.raises(corner.BenchError):
        corner.settle_oscillator([vco_point(2, 0.6)], 7.75e9, 2)
    with pytest.raises(corner.BenchError):
        corner.settle_oscillator([vco_point(2, 0.6), dict(vco_point(2, 0.7), f_hz=float("nan"))], 7.75e9, 2)
    with pytest.raises(corner.BenchError):
        corner.settle_oscillator([vco_point(2, 0.6), vco_point(2, 0.6)], 7.75e9, 2)
    # the target far outside the points: the band is wrong
    with pytest.raises(corner.BenchError):
        corner.settle_oscillator([vco_point(2, v, f0=8.2e9) for v in (0.5, 0.6)], 7.75e9, 2)


def test_band_placed_from_the_start_band_centre():
    def first(f_hz):
        return {"band": 2, "f_hz": f_hz}
    assert lock_point.place_band(first(7.759e9), 7.75e9) == 2
    assert lock_point.place_band(first(8.07e9), 7.75e9) == 5        # fast: three steps of about 106 MHz
    assert lock_point.place_band(first(7.43e9), 7.75e9) == 0        # slow: the highest band, clamped
    assert lock_point.place_band(first(7.75e9 + 0.6 * 125e6), 7.75e9) == 3
    with pytest.raises(corner.BenchError):
        lock_point.place_band(first(float("nan")), 7.75e9)