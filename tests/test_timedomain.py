import math

import numpy as np
import pytest
from scipy import signal

from model import loop, timedomain
from model.fit import Parameters
from sim import measure
from sim.spice import BenchError, SpiceError

VDD = timedomain.VDD
T_REF = 4e-9
TARGET = 7.75e9
# the helper rests with the oscillator OFFSET behind the sampler's lock point
DZ_H, DZ_F, OFFSET = 20e-12, 200e-12, 10e-12

# The sampled loop differs from the continuous one by less than an extra delay of T_ref/2 would
# make it (0.4 % on settling, 0.23 points of overshoot at nominal), and reading the settling at
# REF edges quantizes it by 4 ns (0.7 %). A gain error of 10 % moves the settling by 9 %.
SETTLING_TOLERANCE = 0.03
OVERSHOOT_TOLERANCE = 0.5


def nominal(**changes):
    line = (0.6, TARGET, -400e6, 0.0, 0.0, 0.25, 0.95)
    values = dict(modulus=31, band=3, tuning={band: line for band in range(8)}, c_load=0.0,
                  r1=9e3, c1=56e-12, c2=1.6e-12, kss=0.62e-6,
                  gm_ratio=(0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.5), t_p=0.4e-9, q_offset=0.0,
                  i_fll=75e-6, dz_h=DZ_H, dz_f=DZ_F, helper_offset=OFFSET)
    values.update(changes)
    return Parameters(**values)


def pulse(start, width):
    return [(0, 0), (start, 0), (start + 1e-12, VDD), (start + width, VDD), (start + width + 1e-12, 0)]


def rising(start):
    return [(0, 0), (start, 0), (start + 1e-12, VDD)]


# LINEAR MODEL

def linear_step(params, size, t_step, edges):
    """Oscillator phase at the edges after a step, from H = G / (1 + G) of model/loop.py."""
    lpf = loop.Filter(r1=params.r1, c1=params.c1, c2=params.c2)
    kvco = abs(params.tuning[params.band][2])
    gain = params.kss * 2 * math.pi * kvco
    c_total = params.c1 + params.c2
    c_series = params.c1 * params.c2 / c_total
    numerator = [gain * params.r1 * params.c1, gain]
    denominator = [c_total * params.r1 * c_series, c_total, gain * params.r1 * params.c1, gain]

    # the polynomials against loop.py, so that both describe one loop
    f = np.array([1e5, 1e6, 3e6, 3e7])
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * f)
    expected = loop.Loop(kss=params.kss, kvco=kvco, filter=lpf).closed_loop(f)
    assert np.allclose(response, expected, rtol=1e-9)

    grid = np.linspace(0, edges[-1] - t_step, 20001)
    _, phase = signal.step((numerator, denominator), T=grid)
    return size * np.interp(edges - t_step, grid, phase, left=0.0)


# a step at 0.2 us read to 1.4 us, on the edges that the model reports
T_STEP = 50.5 * T_REF
STOP = 350 * T_REF
EDGES = np.arange(1, 350) * T_REF


def test_step_agrees_with_the_linear_model(tmp_path):
    params = nominal()
    settling, overshoot = timedomain.step(params, tmp_path, size=10e-12, t_step=T_STEP, stop=STOP)
    expected = measure.step_metrics(EDGES, linear_step(params, 10e-12, T_STEP, EDGES), 10e-12, T_STEP)
    assert settling == pytest.approx(expected[0], rel=SETTLING_TOLERANCE)
    assert overshoot == pytest.approx(expected[1], abs=OVERSHOOT_TOLERANCE)


def test_gm_code_scales_the_sampler(tmp_path):
    params = nominal()
    settling, overshoot = timedomain.step(params, tmp_path, t_step=T_STEP, stop=STOP, controls={"g2": VDD})
    boosted = nominal(kss=params.kss * params.gm_ratio[7])
    expected = measure.step_metrics(EDGES, linear_step(boosted, 10e-12, T_STEP, EDGES), 10e-12, T_STEP)
    assert settling == pytest.approx(expected[0], rel=SETTLING_TOLERANCE)
    assert overshoot == pytest.approx(expected[1], abs=OVERSHOOT_TOLERANCE)


def test_charge_offset_sets_the_static_phase(tmp_path):
    # the sampler's charge K_ss T_ref sin(theta) cancels q_offset in lock
    params = nominal(q_offset=0.2e-15)
    record = timedomain.run(params, tmp_path, 2e-6, controls={"fll_en": 0.0})
    theta = -math.asin(params.q_offset / (params.kss * T_REF))
    assert record.error[-1] == pytest.approx(theta / (2 * math.pi * TARGET), rel=0.01)


# HELPER

def test_helper_pulls_in_and_hands_over_quietly(tmp_path):
    params = nominal()
    lock, slope = timedomain.lock_point(params)
    on, clear = 2.5e-6, 3e-6
    record = timedomain.run(params, tmp_path, 3.6e-6, vctrl0=lock - 3e6 / slope,
                            controls={"ss_en": rising(on), "clr": pulse(clear, 20e-9)})
    assert record.frequency[0] - TARGET == pytest.approx(-3e6, rel=1e-3)

    # helper alone: frequency in, phase at the dead zone's edge
    before = record.edges < on
    assert abs(record.frequency[before][-1] - TARGET) < 20e3
    assert abs(record.error[before][-1] + OFFSET) < DZ_H + 0.5e-12
    assert record.hact[before][-1] and not record.flag.any()

    # sampler on: locked on the nearest oscillator cycle, and the helper stays inside DZ_h
    assert np.all(np.abs(record.error[-50:]) < 1e-12)
    after = record.edges > clear + 30e-9
    assert not record.hact[after].any()


def test_frequency_detector_keeps_pumping_through_wraps(tmp_path):
    # A weaker pump lets the error pass several FB periods before the frequency comes in. Inside
    # DZ_h the helper leaves the frequency within 2 DZ_h f_vco / (64 T_ref) of its target.
    params = nominal(i_fll=40e-6)
    lock, slope = timedomain.lock_point(params)
    record = timedomain.run(params, tmp_path, 4e-6, vctrl0=lock - 300e6 / slope,
                            controls={"ss_en": 0.0})
    assert np.max(np.abs(record.error)) > 3 * T_REF
    assert abs(record.frequency[-1] - TARGET) < 2 * DZ_H * TARGET / (64 * T_REF)
    folded = np.mod(record.error[-1] + OFFSET + T_REF / 2, T_REF) - T_REF / 2
    assert abs(folded) < DZ_H + 0.5e-12


def test_flags_set_and_clear(tmp_path):
    params = nominal()
    clear = 2.5e-6
    record = timedomain.run(params, tmp_path / "far", 3e-6, initial_phase=300e-12,
                            controls={"ss_en": rising(1.5e-6), "clr": pulse(clear, 20e-9)})
    assert record.hact[0] and record.flag[0]
    assert record.hact[record.edges < clear].all() and record.flag[record.edges < clear].all()
    after = record.edges > clear
    assert not record.hact[after].any() and not record.flag[after].any()


def test_dzsel_widens_the_dead_zone_and_hact_is_sticky(tmp_path):
    params = nominal()
    clear = 0.4e-6
    record = timedomain.run(params, tmp_path, 0.6e-6, initial_phase=-OFFSET + 50e-12,
                            controls={"ss_en": 0.0, "dzsel": VDD, "clr": pulse(clear, 20e-9)})
    assert np.ptp(record.vctrl) < 1e-9
    assert not record.flag.any()
    during = (record.edges > clear) & (record.edges < clear + 20e-9)
    assert during.any() and not record.hact[during].any()
    assert record.hact[~during].all()


def test_band_pins_select_the_curve(tmp_path):
    tuning = {band: (0.6, TARGET + (band - 3) * 115e6, -400e6, 0.0, 0.0, 0.25, 0.95) for band in range(8)}
    params = nominal(tuning=tuning)
    record = timedomain.run(params, tmp_path, 0.1e-6, vctrl0=0.6,
                            controls={"b0": VDD, "b1": 0.0, "b2": VDD, "ss_en": 0.0, "fll_en": 0.0})
    assert np.allclose(record.frequency, TARGET + 2 * 115e6, rtol=1e-9)


# FAILURES

def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError):
        timedomain.compile_models(tmp_path)


def edge_file(path, rows, garble=None):
    lines = [" time v(phase) v(refphase) v(vctrl) v(freq) v(hact) v(flag) v(inner)"]
    for i in range(rows):
        lines.append(f" {i * T_REF / timedomain.OUTPUT_STEPS:.9e} 0 0 0.6 7.75 0 0 0.6")
    if garble is not None:
        lines[garble] = lines[garble].replace("0.6", "0.6x")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reader_refuses_missing_garbled_and_short_output(tmp_path):
    params = nominal()
    stop = 10 * T_REF
    rows = 10 * timedomain.OUTPUT_STEPS + 1
    record = timedomain.read_edges(edge_file(tmp_path / "good.txt", rows), params, stop)
    assert record["edges"].size == 9
    with pytest.raises(BenchError):
        timedomain.read_edges(tmp_path / "absent.txt", params, stop)
    with pytest.raises(BenchError):
        timedomain.read_edges(edge_file(tmp_path / "garbled.txt", rows, garble=7), params, stop)
    with pytest.raises(BenchError):
        timedomain.read_edges(edge_file(tmp_path / "short.txt", rows - 3), params, stop)


def test_logic_between_levels_fails():
    with pytest.raises(BenchError):
        timedomain._logic(np.array([0.0, 0.6, 1.2]), VDD, "HACT")


def test_a_warning_voids_the_run(tmp_path):
    with pytest.raises(SpiceError):
        timedomain.run(nominal(), tmp_path, 2 * T_REF, extra=".ic v(nowhere)=0")


# BANDS WITHOUT A CURVE

def test_a_band_without_a_curve_is_refused_only_when_the_run_can_select_it():
    line = (0.6, TARGET, -400e6, 0.0, 0.0, 0.25, 0.95)
    params = nominal(tuning={3: line})
    assert "c0_3=" in timedomain.deck(params, 1e-6)
    assert "c0_2=" not in timedomain.deck(params, 1e-6)
    with pytest.raises(BenchError, match="band 0, 1, 2, 4, 5, 6, 7"):
        timedomain.deck(params, 1e-6, controls={"b0": [(0, VDD), (1e-7, VDD), (1.01e-7, 0)]})
    with pytest.raises(BenchError, match="which the run may select"):
        timedomain.deck(params, 1e-6, controls={"b2": None})
    with pytest.raises(BenchError, match="between logic levels"):
        timedomain.deck(params, 1e-6, controls={"b1": VDD / 2})


def test_sampler_curve_sets_the_static_phase(tmp_path):
    # with code 011 the pump's charge is the measured curve itself, so the loop rests at its
    # rising zero, and a third harmonic moves that zero where a sine would not
    swing = 0.62e-6 * T_REF
    curve = (0.3e-15, swing, 0.0, 0.0, 0.0, -0.2 * swing, 0.1 * swing)
    params = nominal(sampler_curve=curve, q_offset=0.1e-15)
    record = timedomain.run(params, tmp_path, 2e-6, controls={"fll_en": 0.0})
    zero = measure.rising_zero(curve)
    zero = (zero + math.pi) % (2 * math.pi) - math.pi
    assert record.error[-1] == pytest.approx(zero / (2 * math.pi * TARGET), abs=0.02e-12)
    sine = -math.asin(0.3e-15 / swing)
    assert abs(zero - sine) > 0.01


def test_default_curve_is_the_sine_of_kss(tmp_path):
    swing = 0.62e-6 * T_REF
    plain = timedomain.run(nominal(q_offset=0.2e-15), tmp_path / "plain", 0.4e-6, initial_phase=20e-12,
                           controls={"fll_en": 0.0})
    curve = timedomain.run(nominal(q_offset=0.2e-15, sampler_curve=(0.2e-15, swing, 0.0)), tmp_path / "curve",
                           0.4e-6, initial_phase=20e-12, controls={"fll_en": 0.0})
    assert np.allclose(plain.error, curve.error, rtol=0, atol=1e-16)


# HELPER LAW

def charge_a_cycle(params, folder, error):
    """Charge into VCTRL a REF cycle with the error held: an oscillator of almost no gain keeps
    the phase where it starts, so every cycle pumps the same, and VCTRL at the edges climbs by
    that charge over the whole capacitance."""
    record = timedomain.run(params, folder, 0.2e-6, initial_phase=-OFFSET + error,
                            controls={"ss_en": 0.0})
    c_total = params.c1 + params.c2 + params.c_load
    cycles = np.arange(20, record.edges.size)
    slope = np.polyfit(cycles, record.vctrl[cycles], 1)[0]
    return slope * c_total


@pytest.mark.parametrize("side", [+1, -1])
def test_helper_pumps_its_measured_law(tmp_path, side):
    # lead side (FB early) holds 8 fC, lag side 5 fC, then I_fll for the error beyond DZ_h
    flat = {band: (0.6, TARGET, -1.0, 0.0, 0.0, 0.25, 0.95) for band in range(8)}
    params = nominal(tuning=flat, q_held=(8e-15, 5e-15))
    beyond = 10e-12
    law = (8e-15 if side > 0 else -5e-15) + side * params.i_fll * beyond
    measured = charge_a_cycle(params, tmp_path, side * (DZ_H + beyond))
    # 3 %: the held charge or I_fll off by a factor of two misses by a third or more
    assert measured == pytest.approx(law, rel=0.03)
    # inside the dead zone it pumps nothing
    assert abs(charge_a_cycle(params, tmp_path / "inside", side * (DZ_H - 2e-12))) < 0.01e-15


def test_hact_and_flag_set_at_their_own_thresholds(tmp_path):
    flat = {band: (0.6, TARGET, -1.0, 0.0, 0.0, 0.25, 0.95) for band in range(8)}
    params = nominal(tuning=flat, hact_threshold=(14e-12, 17e-12), flag_threshold=(150e-12, 180e-12))
    for error, hact, flag in ((15e-12, True, False), (-16e-12, False, False), (-18e-12, True, False),
                              (160e-12, True, True), (-170e-12, True, False)):
        record = timedomain.run(params, tmp_path / f"e{error * 1e12:+.0f}", 0.1e-6, initial_phase=-OFFSET + error,
                                controls={"ss_en": 0.0, "fll_en": 0.0})
        assert (record.hact[-1], record.flag[-1]) == (hact, flag), error


def test_the_loads_branch_holds_no_charge_at_rest(tmp_path):
    # the branch starts at VCTRL, so a loop at rest stays there
    plain = timedomain.run(nominal(), tmp_path / "plain", 0.2e-6, controls={"fll_en": 0.0})
    branched = timedomain.run(nominal(r_branch=23.5e3, c_branch=0.68e-12), tmp_path / "branch", 0.2e-6,
                              controls={"fll_en": 0.0})
    assert np.allclose(plain.vctrl, branched.vctrl, rtol=0, atol=1e-9)
    with pytest.raises(BenchError):
        timedomain.deck(nominal(r_branch=0.0, c_branch=0.68e-12), 1e-6)
