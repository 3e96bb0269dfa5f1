import numpy as np
import pytest

from benches import pfd


def test_high_between_sees_a_pulse_only_inside_the_span():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 4e-9) & (t < 4.1e-9), 1.2, 0.0)
    assert pfd.high_between(t, v, 0.6, 3e-9, 5e-9)
    assert not pfd.high_between(t, v, 0.6, 5e-9, 9e-9)
    assert not pfd.high_between(t, v, 0.6, 0, 3.9e-9)


def test_high_between_without_samples_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pfd.high_between(t, np.zeros(11), 0.6, 2e-9, 3e-9)
    with pytest.raises(ValueError):
        pfd.high_between(t, np.zeros(10), 0.6, 0, 1e-9)


def test_settled_offset_reads_the_tail_with_its_sign_dropped():
    t = np.linspace(0, 6e-6, 6001)
    vmid = np.full_like(t, 0.616)
    # settles 8 mV below VMID; the start, 0.3 V away, lies outside the tail
    vctrl = 0.608 + (0.25 - 0.608) * np.exp(-t / 0.4e-6)
    assert pfd.settled_offset(t, vctrl, vmid, 0.5e-6) == pytest.approx(8e-3, abs=1e-4)
    assert pfd.settled_offset(t, 2 * vmid - vctrl, vmid, 0.5e-6) == pytest.approx(8e-3, abs=1e-4)
    # a 4 mV ripple in the tail counts at its peak
    ripple = vctrl + 4e-3 * np.sin(2 * np.pi * t / 0.1e-6)
    assert pfd.settled_offset(t, ripple, vmid, 0.5e-6) == pytest.approx(12e-3, abs=2e-4)


def test_settled_offset_rejects_a_short_or_garbled_record():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        pfd.settled_offset(t, np.zeros(101), np.zeros(100), 0.5e-6)
    with pytest.raises(ValueError):
        pfd.settled_offset(t, np.zeros(101), np.zeros(101), 2e-6)


def test_cycle_charges_integrate_each_window():
    refs = [6e-9, 10e-9]
    t = np.linspace(0, 14e-9, 14001)
    # 65 uA for 200 ps in the first window, -65 uA for 100 ps in the second
    i = np.where((t > 6e-9) & (t < 6.2e-9), 65e-6, 0.0) - np.where((t > 10e-9) & (t < 10.1e-9), 65e-6, 0.0)
    q = pfd.cycle_charges(t, i, refs)
    assert q[0] == pytest.approx(13e-15, rel=0.02)
    assert q[1] == pytest.approx(-6.5e-15, rel=0.02)


def test_cycle_charges_reject_a_garbled_record():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        pfd.cycle_charges(t, np.zeros(10), [6e-9])
    with pytest.raises(ValueError):
        pfd.cycle_charges(t, np.zeros(11), [6e-9])


def test_threshold_charge_takes_the_smallest_error_that_pulses_with_its_sign():
    errors = np.array([6, 9, 12, 15, 18]) * 1e-12
    widths = np.array([0, 0, 150, 180, 210]) * 1e-12
    charges = np.array([0, 0, -4, -6, -8]) * 1e-15
    q, w = pfd.threshold_charge(errors, charges, widths, -1)
    assert q == pytest.approx(4e-15) and w == pytest.approx(150e-12)
    # the same record in the other order, and a pulse of the wrong sign counts negative
    q, w = pfd.threshold_charge(errors[::-1], -charges[::-1], widths[::-1], -1)
    assert q == pytest.approx(-4e-15) and w == pytest.approx(150e-12)


def test_threshold_charge_without_a_pulse_fails():
    with pytest.raises(ValueError):
        pfd.threshold_charge([1e-12, 2e-12], [0.0, 0.0], [0.0, 0.0], 1)
    with pytest.raises(ValueError):
        pfd.threshold_charge([1e-12, 2e-12], [0.0], [0.0, 1e-12], 1)


def kick_record(height, level=3e-3, tau=14e-9):
    """VCTRL - NZ at an idle level, with a kick of height at 10 ns decaying with tau."""
    t = np.linspace(0, 100e-9, 100001)
    return t, level + np.where(t >= 10e-9, height * np.exp(-(t - 10e-9) / tau), 0.0)


IDLE = (2e-9, 9.95e-9)
SPAN = (10e-9, 90e-9)


def test_pulse_phase_is_kvco_times_the_kick_area_over_f_vco():
    # 10 mV decaying over 14 ns is 0.14 ns V; at -450 MHz/V and 7.75 GHz, 8.129 ps
    t, across = kick_record(10e-3)
    assert pfd.pulse_phase(t, across, IDLE, SPAN, -450e6, 7.75e9, +1) == pytest.approx(8.129e-12, rel=0.005)
    t, across = kick_record(20e-3)
    assert pfd.pulse_phase(t, across, IDLE, SPAN, -450e6, 7.75e9, +1) == pytest.approx(16.26e-12, rel=0.005)


def test_pulse_phase_sign_follows_the_side():
    # a DN pulse raises VCTRL; the same rise read as an UP pulse is a kick of the wrong sign
    t, across = kick_record(10e-3)
    assert pfd.pulse_phase(t, across, IDLE, SPAN, -450e6, 7.75e9, -1) == pytest.approx(-8.129e-12, rel=0.005)
    t, across = kick_record(-10e-3)
    assert pfd.pulse_phase(t, across, IDLE, SPAN, -450e6, 7.75e9, -1) == pytest.approx(8.129e-12, rel=0.005)


def test_pulse_phase_rejects_a_kick_that_has_not_died():
    t, across = kick_record(10e-3)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, across, IDLE, (10e-9, 30e-9), -450e6, 7.75e9, +1)
    t, across = kick_record(10e-3, tau=40e-9)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, across, IDLE, SPAN, -450e6, 7.75e9, +1)


def test_pulse_phase_rejects_a_missing_or_garbled_record():
    t, across = kick_record(10e-3)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, across[:-1], IDLE, SPAN, -450e6, 7.75e9, 1)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, np.where(t > 50e-9, np.nan, across), IDLE, SPAN, -450e6, 7.75e9, 1)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, across, (110e-9, 120e-9), (120e-9, 200e-9), -450e6, 7.75e9, 1)
    with pytest.raises(ValueError):
        pfd.pulse_phase(t, across, (2e-9, 12e-9), SPAN, -450e6, 7.75e9, 1)
    for kvco, f_vco in ((0.0, 7.75e9), (float("nan"), 7.75e9), (-450e6, 0.0)):
        with pytest.raises(ValueError):
            pfd.pulse_phase(t, across, IDLE, SPAN, kvco, f_vco, 1)


def test_hact_margin_is_how_far_inside_hact_the_error_lands():
    # the review's case at fast: 6.8 ps from DZ_h = 15 ps lands 0.8 ps inside HACT at 9 ps
    assert pfd.hact_margin(15e-12, 9e-12, 6.8e-12) == pytest.approx(0.8e-12)
    assert pfd.hact_margin(15e-12, 9e-12, 2e-12) == pytest.approx(-4e-12)
    assert pfd.hact_margin(18e-12, 12e-12, 10e-12) == pytest.approx(4e-12)


def test_first_pulse_takes_the_smallest_error_that_pulses_in_either_order():
    errors = np.array([-6, -9, -12, -15]) * 1e-12
    widths = np.array([0, 0, 280, 300]) * 1e-12
    assert pfd.first_pulse(errors, widths) == 2
    assert pfd.first_pulse(errors[::-1], widths[::-1]) == 1
    with pytest.raises(ValueError):
        pfd.first_pulse(errors, widths[:-1])
    with pytest.raises(ValueError):
        pfd.first_pulse(errors, np.zeros(4))


def test_steps_around_span_the_dead_zone_on_the_grid():
    steps = pfd.steps_around(24e-12)
    assert steps[0] == pytest.approx(15e-12) and steps[-1] == pytest.approx(27e-12)
    assert np.allclose(np.diff(steps), 3e-12)
    assert pfd.steps_around(15e-12)[0] == pytest.approx(6e-12)
    assert pfd.steps_around(36e-12)[-1] == pytest.approx(39e-12)
    for bad in (float("nan"), 80e-12):
        with pytest.raises(ValueError):
            pfd.steps_around(bad)


def threshold_cell(up_from, dn_from, hact_from, flag_from):
    """A stand-in for zone_run: each output fires from its own |offset| (ps) on, by DZSEL level."""
    runs = []

    def run(header, netlist, folder, vdd, balance, offsets, name):
        runs.append(list(offsets))
        x = np.array([o for o, _ in offsets])
        dzsel = np.array([level for _, level in offsets])
        limit = np.where(dzsel == 0, up_from[0], up_from[1])
        up = np.where((x > 0) & (x >= limit), 400e-12, 0.0)
        limit = np.where(dzsel == 0, dn_from[0], dn_from[1])
        dn = np.where((x < 0) & (-x >= limit), 400e-12, 0.0)
        hact = (np.abs(x) >= hact_from).astype(float)
        flag = (np.abs(x) >= flag_from).astype(float)
        return {"up": up, "dn": dn, "hact": hact, "flag": flag}

    return run, runs


def test_zones_find_the_whole_sweeps_thresholds_in_fewer_cycles(monkeypatch):
    run, runs = threshold_cell(up_from=(33, 288), dn_from=(36, 296), hact_from=36, flag_from=264)
    monkeypatch.setattr(pfd, "zone_run", run)
    x, dzsel, read = pfd.zones(None, None, None, 1.2, 0.0)
    low = dzsel == 0
    assert pfd.side_thresholds(x[low], read["up"][low], read["dn"][low]) == (33, 36)
    assert pfd.side_thresholds(x[~low], read["up"][~low], read["dn"][~low]) == (288, 296)
    assert pfd.side_thresholds(x[low], read["hact"][low], read["hact"][low]) == (36, 36)
    assert pfd.side_thresholds(x, read["flag"], read["flag"]) == (264, 264)
    assert len(runs) == 2 and sum(len(r) for r in runs) < len(pfd.sweep_order()) * 0.6


def test_zones_read_each_offset_of_the_second_run_after_its_neighbour_in_the_whole_sweep(monkeypatch):
    run, runs = threshold_cell(up_from=(24, 216), dn_from=(24, 224), hact_from=24, flag_from=200)
    monkeypatch.setattr(pfd, "zone_run", run)
    x, dzsel, _ = pfd.zones(None, None, None, 1.2, 0.0)
    order = pfd.sweep_order()
    second = runs[1]
    read = [(int(o), int(level)) for o, level in zip(x[len(runs[0]):], dzsel[len(runs[0]):])]
    assert read and len(second) > len(read)
    for pair in read:
        at = second.index(pair)
        assert at > 0 and second[at - 1] == order[order.index(pair) - 1]
