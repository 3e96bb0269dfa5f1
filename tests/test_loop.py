import numpy as np
import pytest

from model import loop

# the plan's loop budget at nominal: crossover 2.15 MHz, phase margin 71 degrees,
# closed-loop bandwidth 3.0 MHz, peaking 0.9 dB
NOMINAL = loop.Loop(kss=0.62e-6, kvco=400e6, filter=loop.Filter(r1=9e3, c1=56e-12, c2=1.6e-12))


def test_nominal_loop_matches_the_plan():
    f_c, margin = loop.crossover(NOMINAL)
    assert f_c / 1e6 == pytest.approx(2.15, abs=0.05)
    assert margin == pytest.approx(71, abs=1.5)
    assert loop.bandwidth(NOMINAL) / 1e6 == pytest.approx(3.0, abs=0.1)
    assert loop.peaking(NOMINAL) == pytest.approx(0.9, abs=0.1)


def test_filter_fit_recovers_its_elements():
    f = np.logspace(3, 9, 61)
    z = NOMINAL.filter.impedance(2j * np.pi * f)
    fitted = loop.fit_filter(f, z)
    assert fitted.r1 == pytest.approx(9e3, rel=1e-3)
    assert fitted.c1 == pytest.approx(56e-12, rel=1e-3)
    assert fitted.c2 == pytest.approx(1.6e-12, rel=1e-3)


def test_bandwidth_needs_a_fall_through_3_db():
    flat = loop.Loop(kss=1.0, kvco=1e12, filter=loop.Filter(r1=9e3, c1=56e-12, c2=1.6e-12))
    with pytest.raises(ValueError):
        loop.bandwidth(flat)


def test_slow_pole_of_the_typical_loop():
    # third design review's typical loop: a real pole near -0.36 MHz, tau about 0.44 us
    linear = loop.Loop(kss=0.669e-6, kvco=462e6, filter=loop.Filter(9.01e3, 56.4e-12, 1.86e-12))
    assert linear.slow_time_constant() == pytest.approx(0.443e-6, rel=0.01)
    poles = linear.poles()
    assert poles.size == 3 and np.all(poles.real < 0)
    # more gain pulls the slow pole towards the zero at 1 / (R1 C1)
    boosted = loop.Loop(kss=3 * 0.669e-6, kvco=462e6, filter=linear.filter)
    assert linear.slow_time_constant() < boosted.slow_time_constant() < 9.01e3 * 56.4e-12


BRANCHED = loop.Filter(r1=10.1e3, c1=62e-12, c2=2.26e-12, r3=23.5e3, c3=0.68e-12)


def test_filter_fit_recovers_the_loads_branch():
    f = np.logspace(3, 9, 61)
    fitted = loop.fit_filter(f, BRANCHED.impedance(2j * np.pi * f), branch=True)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(BRANCHED, name), rel=1e-3), name


def test_poles_with_the_branch_are_those_of_the_closed_loop():
    linear = loop.Loop(kss=0.78e-6, kvco=450e6, filter=BRANCHED)
    poles = linear.poles()
    assert poles.size == 4 and np.all(poles.real < 0)
    # each pole makes 1 + G vanish, G = K_ss Z 2 pi K_vco / s
    for p in poles:
        g = linear.kss * BRANCHED.impedance(p) * 2 * np.pi * linear.kvco / p
        assert abs(1 + g) < 1e-6 * abs(g)
