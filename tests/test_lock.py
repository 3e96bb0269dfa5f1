import numpy as np
import pytest

from benches import lock
from sim import measure

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_filter_capacitors_from_the_cell(tmp_path):
    c1, c2 = lock.filter_capacitors(CASES / "lpf_cell.spice")
    assert c1 == pytest.approx(15 * 50e-6 * 50e-6 * 1.5e-3)
    assert c2 == pytest.approx(32.6e-6 * 32.6e-6 * 1.5e-3)
    # C1 and C2 told apart by the node, not by the order of the lines
    text = (CASES / "lpf_cell.spice").read_text().splitlines()
    swapped = text[:3] + [text[4], text[3]] + text[5:]
    (tmp_path / "swapped.spice").write_text("\n".join(swapped))
    assert lock.filter_capacitors(tmp_path / "swapped.spice") == pytest.approx((c1, c2))


def test_filter_capacitors_missing_cell_fails(tmp_path):
    (tmp_path / "none.spice").write_text(".subckt other A B\n.ends\n")
    with pytest.raises(lock.BenchError):
        lock.filter_capacitors(tmp_path / "none.spice")


def test_ref_edges_step_from_the_third_edge():
    edges = lock.ref_edges_at_source(3e-9, 5, 20e-12)
    assert edges == pytest.approx([3e-9, 7e-9, 11.02e-9, 15.04e-9, 19.06e-9])
    assert lock.ref_edges_at_source(2e-9, 3) == pytest.approx([2e-9, 6e-9, 10e-9])


def test_control_for_picks_the_root_in_the_window():
    # f = 8 GHz - 400 MHz/V * v - 60 MHz/V^2 * v^2
    curve = np.array([-60e6, -400e6, 8e9])
    v = lock.control_for(curve, 7.75e9, 0.6)
    assert np.polyval(curve, v) == pytest.approx(7.75e9)
    assert v == pytest.approx(0.5753, abs=1e-4)


def test_control_for_out_of_reach_fails():
    with pytest.raises(lock.BenchError):
        lock.control_for(np.array([1e9, 0.0, 8e9]), 7.75e9, 0.6)


# PHASE WRAP AND INTERPOLATED COUNTS

PERIOD = 1 / 7.75e9


@pytest.mark.parametrize("error, wrapped", [
    (3e-12, 3e-12), (-3e-12, -3e-12),
    (PERIOD - 3e-12, -3e-12), (-PERIOD + 3e-12, 3e-12),
    (2 * PERIOD + 10e-12, 10e-12), (0.6 * PERIOD, -0.4 * PERIOD),
])
def test_wrap_phase_both_signs(error, wrapped):
    assert measure.wrap_phase(error, PERIOD) == pytest.approx([wrapped], abs=1e-16)


def test_wrap_phase_slow_corner_case():
    # equilibrium 1.3 ps after a rise: the -3 ps start lies in the previous cycle, 126 ps on
    equilibrium = 1.3e-12
    start = np.mod(equilibrium - 3e-12, PERIOD)
    assert start == pytest.approx(PERIOD - 1.7e-12)
    assert measure.wrap_phase(start - equilibrium, PERIOD) == pytest.approx([-3e-12], abs=1e-16)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan")])
def test_wrap_phase_bad_period_fails(period):
    with pytest.raises(ValueError):
        measure.wrap_phase(1e-12, period)


def test_oscillator_phase_interpolates():
    rises = 1e-9 + np.arange(100) * PERIOD
    times = rises[[10, 40]] + np.array([0.25, 0.75]) * PERIOD
    assert measure.oscillator_phase(times, rises) == pytest.approx([10.25, 40.75])


@pytest.mark.parametrize("rises", [
    np.array([0.0, 1e-10, 1e-10, 3e-10]),        # repeated crossing
    np.array([0.0, 1e-10, np.nan, 3e-10]),       # garbled sample
    np.array([1e-10]),                           # too short
])
def test_oscillator_phase_garbled_crossings_fail(rises):
    with pytest.raises(ValueError):
        measure.oscillator_phase(np.array([0.5e-10]), rises)


def test_oscillator_phase_outside_the_record_fails():
    rises = np.arange(10) * PERIOD
    with pytest.raises(ValueError):
        measure.oscillator_phase(np.array([-1e-12]), rises)
    with pytest.raises(ValueError):
        measure.oscillator_phase(np.array([9.5 * PERIOD]), rises)


@pytest.mark.parametrize("offset", [+1e-15, -1e-15])
def test_interpolated_count_holds_with_the_edge_on_a_crossing(offset):
    # REF edges every 31 cycles, sitting a femtosecond before or after a rising crossing
    rises = 0.1e-9 + np.arange(400) * PERIOD
    edges = rises[5] + offset + np.arange(8) * 31 * PERIOD
    # jitter of a femtosecond either way flips a count of crossings between 30 and 32
    jittered = edges + np.where(np.arange(8) % 2 == 0, 2e-15, -2e-15) * np.sign(offset)
    assert measure.interpolated_counts(jittered, rises).tolist() == [31] * 7
    assert measure.interpolated_count_error(jittered, rises, 31) == 0
    assert measure.count_error(jittered, rises, 31) == 1


@pytest.mark.parametrize("slip, counts", [(+1, [31, 31, 32, 30]), (-1, [31, 31, 30, 32]),
                                         (+2, [31, 31, 33, 29])])
def test_interpolated_count_sees_a_slip_either_way(slip, counts):
    rises = np.arange(400) * PERIOD
    cycles = np.array([0, 31, 62, 93 + slip, 124]) + 3
    edges = rises[cycles] + 0.4 * PERIOD
    assert measure.interpolated_counts(edges, rises).tolist() == counts
    assert measure.interpolated_count_error(edges, rises, 31) == abs(slip)
    assert measure.interpolated_count_error(edges, rises, 30) == abs(slip) + 1


def test_interpolated_count_bad_modulus_fails():
    rises = np.arange(100) * PERIOD
    with pytest.raises(ValueError):
        measure.interpolated_count_error(rises[[1, 32]], rises, 0)
    with pytest.raises(ValueError):
        measure.interpolated_count_error(rises[[1, 32]], rises, 31.5)


@pytest.mark.parametrize("error, slide", [(-15e6, 0.06), (15e6, -0.06)])
def test_sweep_step_makes_up_for_the_loop_error(error, slide):
    # a loop 15 MHz slow slides REF 0.06 of a period later each cycle, so the step is that much longer
    fraction = 1 / lock.SWEEP_POINTS + slide
    assert lock.sweep_step(error - lock.LOOP_OFFSET) * lock.F_TARGET == pytest.approx(fraction)


# EQUILIBRIUM OF THE JUDGED RUNS

def judged_run(start, slope, zero, tail, cycles=10, decay=0.95):
    """Phase errors at the judged edges and the filter charge so far, for a linear S-curve."""
    error = start * decay ** np.arange(cycles + 1)
    moved = slope * (error[:-1] - zero)
    moved[0] += tail
    return {"error": error, "charges": np.concatenate([[0.0], np.cumsum(moved)])}


def test_s_curve_point_leaves_out_the_tail():
    run = judged_run(3e-12, -0.11e-15 / 1e-12, 0.0, tail=-0.4e-15)
    error, charge = lock.s_curve_point(run)
    assert error == pytest.approx(np.mean(run["error"][1:-1]))
    assert charge == pytest.approx(-0.11e-15 / 1e-12 * error)
    with_tail_error, with_tail = lock.s_curve_point(run, skip=0)
    assert with_tail < charge - 0.03e-15


def test_zero_between_finds_the_equilibrium():
    # S-curve -0.11 fC/ps with its zero 1.2 ps after the bench's aim; runs started at +3 and -3 ps
    slope, zero = -0.11e-15 / 1e-12, 1.2e-12
    runs = [judged_run(start, slope, zero, tail=-0.4e-15) for start in (3e-12, -3e-12)]
    found = lock.zero_between([lock.s_curve_point(run) for run in runs])
    assert found == pytest.approx(zero, abs=1e-15)
    # the order of the points does not matter, a swapped sign of the charge moves the zero
    assert lock.zero_between([lock.s_curve_point(run) for run in runs[::-1]]) == pytest.approx(found)
    flipped = [(e, -q) for e, q in (lock.s_curve_point(run) for run in runs)]
    assert lock.zero_between(flipped) == pytest.approx(zero, abs=1e-15)
    shifted = [(e, q + 0.22e-15) for e, q in (lock.s_curve_point(run) for run in runs)]
    assert lock.zero_between(shifted) == pytest.approx(zero + 2e-12, abs=1e-15)


@pytest.mark.parametrize("points", [
    [(1e-12, 0.1e-15), (1e-12, -0.1e-15)],          # both runs at one phase
    [(3e-12, 0.1e-15), (-3e-12, 0.1e-15)],          # no charge against phase
    [(3e-12, np.nan), (-3e-12, 0.1e-15)],           # garbled charge
])
def test_zero_between_garbled_fails(points):
    with pytest.raises(lock.BenchError):
        lock.zero_between(points)


@pytest.mark.parametrize("run", [
    {"error": np.zeros(11), "charges": np.zeros(10)},               # unmatched
    {"error": np.zeros(2), "charges": np.zeros(2)},                 # too short
    {"error": np.full(11, np.nan), "charges": np.zeros(11)},        # garbled
])
def test_s_curve_point_garbled_fails(run):
    with pytest.raises(lock.BenchError):
        lock.s_curve_point(run)


def test_run_cost_from_the_log():
    log = "No. of Data Rows : 18841\nTotal analysis time (seconds) = 381.25\nAccepted timepoints = 18840\n"
    assert lock.run_cost(log) == {"cpu_s": 381.25, "steps": 18840}
    with pytest.raises(lock.BenchError):
        lock.run_cost("Total analysis time (seconds) = 381.25\n")
