import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import settle, step
from model.fit import Fit
from sim import measure, spice

CASES = Path(__file__).parent / "cases"

# the cells the behavioural deck copies devices from, cut to those devices
CELLS = """
.subckt cml_buf INP INN OUTP OUTN EN IB VCC VSS
XMD IB IB VSS VSS sg13_hv_nmos w=10e-6 l=0.5e-6 ng=1 m=1
XMOFF VSS EN IB IB sg13_lv_pmos w=20e-6 l=0.13e-6 ng=4 m=1
.ends cml_buf
.subckt presc45 INP INN MC RSTN OUT EN IB VCC VDD VSS
XQdiode IB IB emitter_diode VSS npn13G2 nx=1
XRdiode emitter_diode VSS VSS rppd w=0.5e-6 l=1.67e-6 m=1 b=0
.ends presc45
.subckt div4 CK RSTN Q S0 S1 VDD VSS
.ends div4
"""

FIT = Fit(modulus=31, f_target=7.75e9, band=2, vcentre=0.6,
          coefficients=(7794580474.0, -459708801.9, -86736077.5, 458769715.6), vlow=0.25,
          vhigh=0.95, amplitude=0.29, rtank=115.0, latency=491.6e-12, trigger_rising=True,
          vctrl_lock=0.69625, kvco=-463.7e6)
TRACK = (389.3e-12, 562.9e-12, 91.3e-12)
WINDOW = {"open": -0.0107e-9, "close": 0.6029e-9, "ramp_open": 0.04e-9, "ramp_close": 0.01e-9}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n.param vcc=2.5\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "vco_cell.spice").read_text() + CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    return header, cells


def pulse_value(t, v2, delay, rise, fall, width, period, count=None):
    """An ngspice pulse(0 v2 ...) at time t."""
    if t < delay:
        return 0.0
    cycle = int((t - delay) // period)
    if count is not None and cycle >= count:
        return 0.0
    x = t - delay - cycle * period
    if x < rise:
        return v2 * x / rise
    if x < rise + width:
        return v2
    if x < rise + width + fall:
        return v2 * (1 - (x - rise - width) / fall)
    return 0.0


def source_args(line):
    return [float(x) for x in re.search(r"pulse\(([^)]*)\)", line).group(1).split()]


# LOCK POINT AND START PHASE

def test_lock_voltage_gives_exactly_the_target():
    v = step.lock_voltage(FIT)
    assert abs(float(FIT.frequency(v)) - FIT.f_target) < 1.0
    assert abs(v - FIT.vctrl_lock) < 1e-3
    slid = step.lock_voltage(FIT, FIT.f_target - 10e6)
    assert float(FIT.frequency(slid)) == pytest.approx(FIT.f_target - 10e6, abs=1.0)
    assert slid > v    # K_vco is negative


@pytest.mark.parametrize("rest", [-57.4e-12, -20e-12, 0.0, 33e-12, 60e-12])
@pytest.mark.parametrize("rising", [True, False])
def test_start_phase_puts_the_crossing_at_rest_and_the_count_end_near_the_helper(rest, rising):
    fit = Fit(**dict(vars(FIT), trigger_rising=rising))
    edge = 1.025e-9 + 91.3e-12
    theta0 = step.start_phase(fit, edge, rest)
    # the sampler phase at every later REF edge, with the oscillator at f_target
    edges = edge + 4e-9 * np.arange(4)
    t = np.array([0.0, 1e-6])
    assert settle.sampler_phase(t, np.full(2, theta0), fit.f_target, edges) == pytest.approx(
        [rest] * 4, abs=1e-15)
    # the count end lies within half an oscillator period of the helper's rest
    assert abs(step.count_end(fit, theta0, edge)) <= 0.5 / fit.f_target + 1e-15
    assert abs(step.count_end(fit, step.start_phase(fit, edge, rest, 40e-12), edge) - 40e-12) \
        <= 0.5 / fit.f_target + 1e-15


# REF STEP

def test_step_lands_on_ref_at_its_edge():
    settings = step.STEP
    vdd = 1.2
    lines = step.reference_lines(vdd, settings, 10e-12, 10)
    assert lines[0].startswith("vref ref_source ref_stepped ")
    assert lines[1].startswith("vref_step ref_stepped 0 ")
    first, second = source_args(lines[0]), source_args(lines[1])
    assert first[7] == 10 and len(second) == 7

    def ref(t):
        return pulse_value(t, *first[1:7], count=int(first[7])) + pulse_value(t, *second[1:7])

    t = np.arange(0, 80e-9, 1e-12)
    v = np.array([ref(x) for x in t])
    assert v.max() == pytest.approx(vdd)   # never both high
    rises = measure.crossings(t, v, vdd / 2, "rise")
    mid = settings["ref_delay"] + settings["ref_edge"] / 2
    nominal = mid + 4e-9 * np.arange(rises.size)
    shift = rises - nominal
    assert shift[:10] == pytest.approx(np.zeros(10), abs=1e-13)
    assert shift[10:] == pytest.approx(np.full(rises.size - 10, 10e-12), abs=1e-13)
    edges = step.source_edges(settings, 10e-12, 10, 80e-9)
    assert edges == pytest.approx(rises, abs=1e-13)


def test_negative_step_moves_the_edge_earlier():
    first, second = (source_args(x) for x in step.reference_lines(1.2, step.STEP, -10e-12, 10))
    assert second[2] == pytest.approx(first[2] + 10 * 4e-9 - 10e-12)


# DECK TEXT

def test_deck_is_locked_from_the_start(corner):
    header, cells = corner
    text = step.step_deck(header, cells, FIT, WINDOW, TRACK[2], -57.4e-12, 10e-12)
    lines = text.splitlines()
    assert lines[0].startswith("* step run at 7.75 GHz")
    levels = {m.group(1): m.group(2) for m in
              (re.match(r"vlogic_(\w+) \w+ 0 (.*)$", x) for x in lines) if m}
    expected = {"g0": "1.2", "g1": "1.2", "g2": "0", "dz_sel": "1.2", "pfd_en": "1.2", "preset": "0",
                "fll_en": "1.2", "sleep": "0", "vco_en": "1.2", "rstn": "1.2"}
    for port, value in expected.items():
        assert levels[port] == value, port
    # SS_EN high before the first REF edge, FLAG and WIN cleared between the first two, and every
    # level behind 100 ohm
    assert levels["ss_en"] == "pwl(0 0 1e-10 0 2e-10 1.2)"
    clear = "pwl(0 0 3.025e-09 0 3.125e-09 1.2 4.025e-09 1.2 4.125e-09 0)"
    assert levels["flag_clr"] == clear and levels["win_clr"] == clear
    assert all(f"rlogic_{port} {port}_source {port} 100" in lines for port in levels)
    v = step.lock_voltage(FIT)
    assert f".ic v(xpipwake.vctrl)={v:.6g} v(xpipwake.nz)={v:.6g}" in lines
    gate = lines.index("alter v.xpipwake.xvco.vgate dc = 1")
    assert lines[gate + 1].startswith("tran ") and ".option method=trap trtol=3" in lines
    stop = float(lines[gate + 1].split()[2])
    assert stop == pytest.approx(1e-9 + 10 * 4e-9 + 1.2e-6)
    # the step, the oscillator's start and the window
    assert any(x.startswith("vref_step ref_stepped 0 pulse(0 1.2 4.101e-08 ") for x in lines)
    osc = next(x for x in lines if x.startswith("xvco "))
    theta0 = float(re.search(r"theta0=(\S+)", osc).group(1))
    assert theta0 == pytest.approx(step.start_phase(FIT, 1.025e-9 + TRACK[2], -57.4e-12), rel=1e-9)
    assert float(re.search(r"tclose=(\S+)", osc).group(1)) == pytest.approx(0.6129e-9)
    assert re.search(r"\.include .*benches/behavioural\.spice", text)


def test_slide_deck_is_off_frequency_with_the_same_levels(corner):
    header, cells = corner
    text = step.slide_deck(header, cells, FIT, WINDOW, TRACK[2], TRACK[1] - TRACK[2])
    v = step.lock_voltage(FIT, FIT.f_target + step.STEP["slide_mhz"] * 1e6)
    assert f".ic v(xpipwake.vctrl)={v:.6g} v(xpipwake.nz)={v:.6g}" in text.splitlines()
    assert "vref_step" not in text and "save " in text and "v(xpipwake.nz)" in text
    assert "vlogic_fll_en fll_en_source 0 1.2" in text


# RECORD

def record(size=10e-12, cycles=10, stop=1.241e-6, rest=-57.4e-12, error=0.0, overshoot=0.1,
           tau=0.15e-6):
    """A run whose output phase follows the step as a damped response."""
    f = FIT.f_target
    mid = step.STEP["ref_delay"] + step.STEP["ref_edge"] / 2
    t = np.arange(0, stop, 20e-12)
    t_step = mid + cycles * 4e-9
    x = np.clip(t - t_step, 0, None) / tau
    response = np.where(t > t_step, 1 - np.exp(-x) * np.cos(x) + overshoot * np.exp(-x / 1.5) * np.sin(x), 0.0)
    output = rest + error * np.exp(-t / tau) + size * response
    theta = -2 * np.pi * f * (mid + 91.3e-12 + output)
    edges = step.source_edges(step.STEP, size, cycles, stop) + 91.3e-12
    ref = np.zeros_like(t)
    for e in edges:
        ref += np.interp(t, [e - 25e-12, e + 25e-12, e + 2e-9, e + 2.05e-9], [0, 1.2, 1.2, 0],
                         left=0, right=0)
    data = {"time": t, "v(ref)": ref, "v(xpipwake.osc_phase)": theta,
            "v(xpipwake.vctrl)": np.full_like(t, 0.696), "v(xpipwake.up)": np.zeros_like(t),
            "v(xpipwake.dn)": np.zeros_like(t), "v(flag)": np.zeros_like(t), "v(win)": np.zeros_like(t)}
    return data


def test_series_follows_the_oscillator_through_the_wrap(corner):
    data = record(rest=-60e-12)
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    # the sampler phase drops below -T/2 at the step and is unwrapped there
    assert found["phase"][9] == pytest.approx(-60e-12, abs=0.05e-12)
    assert found["phase"][10] == pytest.approx(-70e-12, abs=0.05e-12)
    assert found["output"][-1] == pytest.approx(-50e-12, abs=0.1e-12)
    assert found["delay"] == pytest.approx(91.3e-12, abs=0.5e-12)


def test_figures_from_a_run_in_lock(corner):
    data = record()
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    figures = step.step_figures(found, data, 10, 10e-12, 1.241e-6)
    expected_settle, expected_overshoot = measure.step_metrics(
        found["edges"], found["output"], 10e-12, found["edges"][10])
    assert figures["settle_ns"] == pytest.approx(expected_settle * 1e9)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot)
    assert figures["overshoot_pct"] > 5
    assert abs(figures["initial_error_ps"]) < 0.01
    assert figures["helper_pulses"] == 0
    assert figures["step_us"] == pytest.approx(found["edges"][10] * 1e6)


def test_initial_error_against_the_final_value(corner):
    data = record(error=1e-12, tau=0.1e-6)
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    figures = step.step_figures(found, data, 10, 10e-12, 1.241e-6)
    assert figures["initial_error_ps"] == pytest.approx(math.exp(-found["edges"][9] / 0.1e-6), abs=0.01)


def test_helper_pulses_counted(corner):
    data = record()
    data["v(xpipwake.dn)"] = np.where((data["time"] > 0.5e-6) & (data["time"] < 0.5004e-6), 1.2, 0.0)
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    assert step.step_figures(found, data, 10, 10e-12, 1.241e-6)["helper_pulses"] == 1


def test_a_run_that_ends_early_fails(corner):
    data = record(stop=0.9e-6)
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    with pytest.raises(spice.BenchError, match="ended"):
        step.step_figures(found, data, 10, 10e-12, 1.241e-6)


def test_a_missing_vector_fails(corner):
    data = record()
    del data["v(xpipwake.osc_phase)"]
    with pytest.raises(KeyError):
        step.series(data, FIT, step.STEP, 10e-12, 10)
    data = record()
    del data["v(flag)"]
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    with pytest.raises(KeyError):
        step.step_figures(found, data, 10, 10e-12, 1.241e-6)


def test_a_record_without_the_step_fails(corner):
    data = record(stop=50e-9)
    found = step.series(data, FIT, step.STEP, 10e-12, 10)
    with pytest.raises(spice.BenchError):
        step.step_figures(found, data, 10, 10e-12, 50e-9)


# REST POINT

@pytest.mark.parametrize("kvco", [-460e6, 460e6])
def test_rest_point_on_the_side_the_loop_holds(kvco):
    f = FIT.f_target
    rest = -57.4e-12
    phase = np.linspace(-100e-12, 30e-12, 25)
    sign = 1 if kvco > 0 else -1
    # a clipped, lopsided curve like the spd's held voltage
    x = 2 * np.pi * f * (phase - rest)
    held = sign * np.clip(0.3 * np.sin(x) + 0.05 * np.sin(2 * x) ** 2 * np.sign(np.sin(x)), -0.31, 0.31)
    assert step.rest_point(phase, held, f, kvco) == pytest.approx(rest, abs=0.1e-12)


def test_pumped_charge_from_both_capacitors():
    t = np.linspace(0, 12e-9, 1201)
    edges = np.array([1e-9, 5e-9, 9e-9])
    # 1 mV on NZ and 2 mV on VCTRL in the first cycle, none in the second
    nz = np.where(t < 3e-9, 0.600, 0.601)
    vctrl = np.where(t < 3e-9, 0.600, 0.602)
    charge = step.pumped_charge({"time": t, "v(xpipwake.nz)": nz, "v(xpipwake.vctrl)": vctrl},
                                edges, 56e-12, 2e-12)
    assert charge == pytest.approx([56e-15 + 4e-15, 0.0], abs=1e-20)


def test_rest_point_wraps_into_half_a_period():
    f = FIT.f_target
    phase = np.linspace(0, 130e-12, 25)
    held = -0.3 * np.sin(2 * np.pi * f * (phase - 72e-12))
    assert step.rest_point(phase, held, f, -1) == pytest.approx(72e-12 - 1 / f, abs=0.05e-12)


def test_rest_point_needs_a_crossing_inside_the_run():
    f = FIT.f_target
    phase = np.linspace(0, 60e-12, 12)
    with pytest.raises(spice.BenchError):
        step.rest_point(phase, 0.1 + 0 * phase, f, -1)
    # at the first sample, with no sample before it
    held = -0.3 * np.sin(2 * np.pi * f * (phase - 1e-12))
    with pytest.raises(spice.BenchError):
        step.rest_point(phase, held, f, -1)
    # the same curve read from a run that slides the other way
    held = -0.3 * np.sin(2 * np.pi * f * (phase - 30e-12))
    assert step.rest_point(phase[::-1], held[::-1], f, -1) == pytest.approx(
        step.rest_point(phase, held, f, -1), abs=1e-18)
    with pytest.raises(spice.BenchError):
        step.rest_point(phase[::-1], held, f, -1)


def test_slide_passes_the_guess_and_the_helper_halfway():
    edge = 1.025e-9 + TRACK[2]
    guess = TRACK[1] - TRACK[2]
    span = -step.STEP["slide_mhz"] * 1e6 / FIT.f_target * 4e-9 * step.STEP["slide_cycles"]
    theta0 = step.start_phase(FIT, edge, guess - span / 2, -span / 2)
    period = 1 / FIT.f_target
    start = settle.sampler_phase(np.array([0.0, 1.0]), np.full(2, theta0), FIT.f_target,
                                 np.array([edge]))[0]
    assert measure.wrap_phase(start + span / 2 - guess, period)[0] == pytest.approx(0, abs=1e-15)
    assert abs(step.count_end(FIT, theta0, edge) + span / 2) <= period / 2 + 1e-15
