import math

import numpy as np
import pytest

from benches import product, settle
from sim import measure, netlist, spice

CASES = __import__("pathlib").Path(__file__).parent / "cases"

PRODUCT = """.subckt pipwake REF FB
+ VCC VSS
xvco tp tn vctrl VCC VSS vco
xdiv tp tn fb
+ VCC VSS divider
cw_fb fb VSS 20f
.ends pipwake
"""


# NETLIST EDITS

def test_ports_joined_across_continuations():
    assert netlist.subckt_ports(PRODUCT, "pipwake") == ["REF", "FB", "VCC", "VSS"]
    with pytest.raises(spice.BenchError):
        netlist.subckt_ports(PRODUCT, "pll")


def test_substitute_replaces_only_the_named_lines():
    text = netlist.substitute(PRODUCT, {"xvco": ["* oscillator"], "xdiv": ["rdiv fb VSS 1k"]})
    lines = text.splitlines()
    assert "* oscillator" in lines and "rdiv fb VSS 1k" in lines
    assert not any(line.startswith(("xvco", "xdiv", "+ VCC")) for line in lines)
    assert "cw_fb fb VSS 20f" in lines


def test_substitute_fails_on_a_missing_or_repeated_instance():
    with pytest.raises(spice.BenchError, match="xout"):
        netlist.substitute(PRODUCT, {"xvco": [], "xout": []})
    with pytest.raises(spice.BenchError, match="xvco"):
        netlist.substitute(PRODUCT + "xvco a b c d e vco\n", {"xvco": []})


def test_varactor_load_takes_the_six_gates_and_their_bias_network():
    cell = (CASES / "vco_cell.spice").read_text()
    nets = {"TP": "tp", "TN": "tn", "VCTRL": "vctrl", "VCC": "VCC", "VDD": "VDD", "VSS": "VSS"}
    lines = product.varactor_load(cell, nets)
    names = {line.split()[0] for line in lines}
    assert {f"xvco_M{i}" for i in range(7, 13)} <= names
    assert {"xvco_R7", "xvco_R9", "xvco_R14", "xvco_C8"} <= names
    # the bank, the tail and the bias mirror stay out
    assert not names & {"xvco_M13", "xvco_C14", "xvco_M1", "xvco_M2", "xvco_R6"}
    # the tank side goes to VCC, internal nodes are prefixed
    assert "xvco_C8 VCC vco_varactor1_p cap_cmim w=14u l=14u m=1" in lines
    assert not any(" tp " in f" {line} " or " tn " in f" {line} " for line in lines)


def test_varactor_load_in_the_cells_order_whatever_the_hash_seed():
    # the device order sets the deck's matrix; a set's order changed it from run to run
    import subprocess
    import sys
    root = __import__("pathlib").Path(__file__).resolve().parents[1]
    script = ("import sys; from benches import product; "
              f"cell = open({str(CASES / 'vco_cell.spice')!r}).read(); "
              "nets = {'TP': 'vcc', 'TN': 'vcc', 'VCTRL': 'vctrl', 'VCC': 'vcc', 'VDD': 'vdd', 'VSS': '0'}; "
              "print(chr(10).join(product.varactor_load(cell, nets)))")
    decks = {subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True, text=True,
                            env={"PYTHONHASHSEED": seed, "PATH": "/usr/bin:/bin"}, check=True).stdout
             for seed in ("1", "2", "3", "4")}
    assert len(decks) == 1
    cell = (CASES / "vco_cell.spice").read_text()
    order = [line.split()[0].lower() for line in netlist.subckt_body(cell, "vco")]
    names = [line.split()[0].lower().replace("xvco_", "x", 1) for line in decks.pop().splitlines()]
    assert names == [n for n in order if n in names]


def test_varactor_load_needs_six_gates():
    cell = "\n".join(line for line in (CASES / "vco_cell.spice").read_text().splitlines()
                     if not line.startswith("XM12"))
    nets = {"TP": "tp", "TN": "tn", "VCTRL": "vctrl", "VCC": "VCC", "VDD": "VDD", "VSS": "VSS"}
    with pytest.raises(spice.BenchError, match="5 devices"):
        product.varactor_load(cell, nets)


def test_bias_diode_is_the_device_with_two_terminals_on_ib():
    cell = (CASES / "vco_cell.spice").read_text()
    lines = product.bias_diode(cell, "vco", {"IB": "ib_vco", "VSS": "VSS"}, "vco")
    assert lines == ["xvco_M1 ib_vco ib_vco VSS VSS sg13_lv_nmos w=4u l=1u ng=2 m=1"]


# SEQUENCE RECORD

def test_events_keep_the_first_moment_and_every_flag():
    log = ("event helper_quiet 1.1e-06\nevent handover 1.116e-06\nevent helper_quiet 2e-06\n"
           "event flag_set 1.5e-06\nevent flag_set 1.7e-06\nhact_max = 0.1 at= 1e-6\n")
    found = settle.events(log)
    assert found["helper_quiet"] == pytest.approx(1.1e-6)
    assert found["handover"] == pytest.approx(1.116e-6)
    assert found["flag_set"] == pytest.approx([1.5e-6, 1.7e-6])


def test_quiet_window_needs_low_flags_and_enough_edges():
    t = np.linspace(0, 300e-9, 3001)
    edges = 1e-9 + 4e-9 * np.arange(75)
    low = np.zeros_like(t)
    assert settle.quiet_before(t, [low, low], 0.6, 2e-9, 262e-9, edges, 64)
    # 60 edges only
    assert not settle.quiet_before(t, [low, low], 0.6, 2e-9, 242e-9, edges, 64)
    # one pulse on the second signal, in either order
    pulse = np.where((t > 100e-9) & (t < 100.2e-9), 1.2, 0.0)
    assert not settle.quiet_before(t, [low, pulse], 0.6, 2e-9, 262e-9, edges, 64)
    assert not settle.quiet_before(t, [pulse, low], 0.6, 2e-9, 262e-9, edges, 64)
    with pytest.raises(ValueError):
        settle.quiet_before(t, [low], 0.6, 262e-9, 2e-9, edges, 64)


def test_pulses_counted_after_the_start_only():
    t = np.linspace(0, 100e-9, 10001)
    v = np.where((t % 10e-9) < 1e-9, 1.2, 0.0)
    v[0] = 0.0
    assert settle.pulses(t, v, 0.6, 0.0) == 10
    assert settle.pulses(t, v, 0.6, 45e-9) == 5
    with pytest.raises(ValueError):
        settle.pulses(t[::-1], v, 0.6, 0.0)


def test_held_tail_mean_and_its_band():
    edges = 4e-9 * np.arange(120)
    phase = 26e-12 + 1.5e-12 * np.cos(np.arange(120))
    assert settle.held_tail(edges, phase, 2e-12, 50) == pytest.approx(26e-12, abs=0.3e-12)
    # 2.5 ps away from the mean on either side fails
    for sign in (1, -1):
        strayed = phase.copy()
        strayed[-7] = 26e-12 + sign * 2.6e-12
        with pytest.raises(measure.NotSettled):
            settle.held_tail(edges, strayed, 2e-12, 50)
    with pytest.raises(spice.BenchError):
        settle.held_tail(edges[:60], phase[:60], 2e-12, 50)


def test_sampler_phase_sign_and_size():
    f = 7.75e9
    edges = 1e-9 + 4e-9 * np.arange(3)
    t = np.linspace(0, 20e-9, 11)
    # the oscillator 10 ps ahead: its crossing comes 10 ps before the edge
    theta = np.full_like(t, 2 * np.pi * f * 10e-12 - 2 * np.pi * f * 1e-9)
    assert settle.sampler_phase(t, theta, f, edges) == pytest.approx([-10e-12] * 3, abs=1e-15)


def test_repeated_time_points_dropped():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 1.5, 2.0])}
    kept = settle.strictly_increasing(data)
    assert list(kept["time"]) == [0.0, 1.0, 2.0] and list(kept["v(a)"]) == [0.0, 1.0, 2.0]


def test_first_check_falls_between_ref_edges_after_the_preset():
    grid = settle.first_grid()
    ref_mid = settle.SETTLE["ref_delay"] + settle.SETTLE["ref_edge"] / 2
    cycles = (grid - settle.GRID_OFFSET - ref_mid) / settle.T_REF
    assert cycles == pytest.approx(round(cycles)) and round(cycles) % 4 == 0
    assert grid > settle.SETTLE["preset_end"]
    assert math.isclose(grid - settle.GRID_OFFSET, ref_mid + 16 * settle.T_REF)
