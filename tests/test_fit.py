import math

import numpy as np
import pytest

from model import fit
from model.fit import bank
from sim.spice import BenchError

F_OSC = 7.75e9
PERIOD = 1 / F_OSC


def made_up_fit(latency=491.6e-12, rising=True):
    return fit.Fit(modulus=31, f_target=F_OSC, band=2, vcentre=0.6,
                   coefficients=(7.79e9, -460e6, -87e6, 459e6), vlow=0.25, vhigh=0.95, amplitude=0.29,
                   rtank=115.0, latency=latency, trigger_rising=rising, vctrl_lock=0.696, kvco=-464e6)


def made_up_measurements():
    return {"r1": 9.01e3, "c1": 56.4e-12, "c2": 1.61e-12, "c2_loaded": 1.86e-12,
            "kss": 0.635e-6, "t_p": 490.7e-12, "q_offset": 0.011e-15, "sampler_offset": 450.1e-12,
            "gm": [12.6e-6, 14.3e-6, 16.0e-6, 17.8e-6, 21.1e-6, 22.8e-6, 24.5e-6, 26.2e-6],
            "i_up": 64e-6, "i_dn": 68e-6, "dz_h_up": 24e-12, "dz_h_dn": 26e-12,
            "dz_f_up": 216e-12, "dz_f_dn": 224e-12, "replica": 506.2e-12}


# HELPER OFFSET

def test_helper_offset_wraps_into_half_a_period():
    # crossing at 14.6 ps with the helper at balance, 450.1 ps (63.0 ps, periods apart) in lock:
    # -48.4 ps, not the +80.6 ps that lies beyond half a period
    offset = fit.helper_offset(506.2e-12, 491.6e-12, True, 450.1e-12, F_OSC)
    expected = 506.2e-12 - 491.6e-12 - 450.1e-12 + 3 * PERIOD
    assert offset == pytest.approx(expected, abs=1e-15)
    assert abs(offset) <= PERIOD / 2


def test_helper_offset_moves_half_a_period_when_the_count_ends_falling():
    rising = fit.helper_offset(500e-12, 480e-12, True, 10e-12, F_OSC)
    falling = fit.helper_offset(500e-12, 480e-12, False, 10e-12, F_OSC)
    assert rising == pytest.approx(10e-12, abs=1e-15)
    assert fit.wrap(falling - rising - PERIOD / 2, PERIOD) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("replica, latency, offset, f_osc", [
    (math.nan, 480e-12, 10e-12, F_OSC), (500e-12, -1e-12, 10e-12, F_OSC), (500e-12, 480e-12, None, F_OSC),
    (500e-12, 480e-12, 10e-12, 0.0)])
def test_helper_offset_rejects_garbled_inputs(replica, latency, offset, f_osc):
    with pytest.raises(BenchError):
        fit.helper_offset(replica, latency, True, offset, f_osc)


# PARAMETERS

def test_parameters_from_made_up_measurements():
    p = fit.parameters(made_up_fit(), made_up_measurements())
    assert p.modulus == 31 and p.band == 2 and p.f_ref == fit.F_REF
    assert p.tuning == {2: (0.6, 7.79e9, -460e6, -87e6, 459e6, 0.25, 0.95)}
    assert p.c_load == pytest.approx(0.25e-12)
    assert (p.r1, p.c1, p.c2) == (9.01e3, 56.4e-12, 1.61e-12)
    assert p.kss == pytest.approx(0.635e-6)
    assert p.gm_ratio[3] == 1.0
    assert p.gm_ratio[0] == pytest.approx(12.6 / 17.8)
    assert p.gm_ratio[7] == pytest.approx(26.2 / 17.8)
    assert p.i_fll == pytest.approx(66e-6)
    assert p.dz_h == pytest.approx(25e-12)
    assert p.dz_f == pytest.approx(220e-12)
    assert p.q_offset == pytest.approx(0.011e-15)
    assert p.helper_offset == pytest.approx(fit.helper_offset(506.2e-12, 491.6e-12, True, 450.1e-12, F_OSC))


def test_parameters_take_the_gain_magnitude():
    measured = dict(made_up_measurements(), kss=-0.635e-6)
    assert fit.parameters(made_up_fit(), measured).kss == pytest.approx(0.635e-6)


def test_figures_print_each_parameter_once_with_its_rate():
    rows = fit.figures(fit.parameters(made_up_fit(), made_up_measurements()), "7g75")
    names = [name for name, _ in rows]
    assert len(names) == len(set(names))
    assert all("_7g75" in name for name in names)
    values = dict(rows)
    assert values["helper_offset_7g75_ps"] == pytest.approx(-48.40, abs=0.01)
    assert values["c_load_7g75_pf"] == pytest.approx(0.25)
    assert values["gm_ratio3_7g75"] == 1.0


@pytest.mark.parametrize("name", ["r1", "gm", "replica", "c2_loaded", "sampler_offset"])
def test_parameters_fail_on_a_missing_measurement(name):
    measured = made_up_measurements()
    del measured[name]
    with pytest.raises(BenchError, match=name):
        fit.parameters(made_up_fit(), measured)


@pytest.mark.parametrize("name, value", [
    ("r1", math.nan), ("c1", "56p"), ("t_p", -490e-12), ("i_dn", 0.0), ("kss", 0.0), ("dz_f_up", math.inf),
    ("c2_loaded", 1.5e-12), ("gm", [17.8e-6] * 7), ("gm", "eight"), ("gm", [1e-6] * 3 + [0.0] + [1e-6] * 4),
    ("gm", [-1e-6] + [1e-6] * 7), ("gm", [1e-6] * 7 + [math.nan])])
def test_parameters_fail_on_a_garbled_measurement(name, value):
    measured = dict(made_up_measurements(), **{name: value})
    with pytest.raises(BenchError):
        fit.parameters(made_up_fit(), measured)


def test_parameters_need_the_divider_latency():
    with pytest.raises(BenchError):
        fit.parameters(made_up_fit(latency=math.nan), made_up_measurements())


# THE CAPACITOR BANK

def bank_frequency(band, vctrl):
    # 1 / f^2 linear in the band code, the varactor's share in VCTRL
    return (1 / (8.37e9 * (1 - 0.05 * (vctrl - 0.6))) ** 2 + band * (1 / 7.55e9**2 - 1 / 8.37e9**2) / 7) ** -0.5


def bank_fit(band, modulus=31):
    vctrl = np.linspace(0.25, 0.95, 5)
    return fit.fit({"band": band, "vctrl": vctrl, "frequency": bank_frequency(band, vctrl),
                "amplitude": np.full(5, 0.3), "rtank": 115.0}, None, modulus, 0.6)


def test_bank_law_gives_every_band():
    points = [(band, v, bank_frequency(band, v)) for band in (0, 3, 6) for v in (0.25, 0.95)]
    tuning, miss = bank([bank_fit(5), bank_fit(7, 30)], points)
    assert sorted(tuning) == list(range(8))
    assert miss < 0.1e6
    for band in range(8):
        vcentre, *coefficients, vlow, vhigh = tuning[band]
        assert (vlow, vhigh) == pytest.approx((0.25, 0.95))
        for v in (0.3, 0.6, 0.9):
            value = np.polynomial.polynomial.polyval(v - vcentre, coefficients)
            assert value == pytest.approx(bank_frequency(band, v), abs=0.5e6)


def test_bank_law_needs_two_bands():
    with pytest.raises(BenchError):
        bank([bank_fit(5), bank_fit(5, 30)])


# A BAND FROM THE LAW

def curved_frequency(band, vctrl):
    # the varactor's share bends with VCTRL, as the measured bands do
    share = 1 - 0.05 * (vctrl - 0.6) - 0.04 * (vctrl - 0.6) ** 2
    return (1 / (8.37e9 * share) ** 2 + band * (1 / 7.55e9**2 - 1 / 8.37e9**2) / 7) ** -0.5


def test_four_points_make_a_fit():
    vctrl = np.array([0.25, 0.55, 0.7, 0.95])
    found = fit.fit({"band": 2, "vctrl": vctrl, "frequency": curved_frequency(2, vctrl),
                     "amplitude": np.full(4, 0.3), "rtank": 115.0}, None, 31, 0.6)
    assert found.frequency(0.6) == pytest.approx(curved_frequency(2, 0.6), abs=1e6)


def test_three_points_and_the_law_give_the_band():
    shape = np.array([0.25, 0.55, 0.7, 0.95])
    reference = fit.fit({"band": 2, "vctrl": shape, "frequency": curved_frequency(2, shape),
                         "amplitude": np.full(4, 0.3), "rtank": 115.0}, None, 31, 0.6)
    vctrl = np.array([0.25, 0.66, 0.95])
    found = fit.fit_by_law(reference, {"band": 4, "vctrl": vctrl, "frequency": curved_frequency(4, vctrl),
                                       "amplitude": np.array([0.29, 0.30, 0.31]), "rtank": 115.0}, 30, 0.6)
    assert found.band == 4 and found.modulus == 30
    grid = np.linspace(0.25, 0.95, 15)
    assert np.max(np.abs(found.frequency(grid) - curved_frequency(4, grid))) < 1e6
    lock = found.vctrl_lock
    slope = (curved_frequency(4, lock + 1e-4) - curved_frequency(4, lock - 1e-4)) / 2e-4
    assert found.kvco == pytest.approx(slope, rel=0.02)
    assert found.amplitude == pytest.approx(np.interp(lock, vctrl, [0.29, 0.30, 0.31]), abs=1e-3)


def test_the_law_needs_another_band():
    vctrl = np.array([0.25, 0.55, 0.7, 0.95])
    oscillator = {"band": 2, "vctrl": vctrl, "frequency": curved_frequency(2, vctrl),
                  "amplitude": np.full(4, 0.3), "rtank": 115.0}
    with pytest.raises(BenchError):
        fit.fit_by_law(fit.fit(oscillator, None, 31, 0.6), oscillator, 31, 0.6)
