import numpy as np
import pytest

from benches import lock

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


def test_ref_phase_within_the_cycle():
    rises = np.arange(0, 40) * 129e-12
    edges = np.array([10 * 129e-12 + 32.25e-12, 20 * 129e-12 + 96.75e-12])
    assert lock.ref_phase(edges, rises) == pytest.approx([np.pi / 2, 3 * np.pi / 2])


def test_ref_phase_outside_the_record_fails():
    rises = np.arange(5) * 129e-12
    with pytest.raises(lock.BenchError):
        lock.ref_phase(np.array([-1e-12]), rises)
