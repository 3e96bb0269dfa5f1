import math
import re

import numpy as np
import pytest

from benches import product, settle
from model.fit import Fit
from sim import measure, netlist, spice

CASES = __import__("pathlib").Path(__file__).parent / "cases"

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
.subckt spd TP TN REF SP SN PUL WIN WCLR EN IB VCC VDD VSS
XCQ starvedfirst VSS cap_cmim w=4.3e-6 l=4.3e-6 m=1
XCP starved VSS cap_cmim w=2.6e-6 l=2.6e-6 m=1
.ends spd
"""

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
    grid = settle.first_grid(settle.ACQUIRE)
    ref_mid = settle.ACQUIRE["ref_delay"] + settle.ACQUIRE["ref_edge"] / 2
    cycles = (grid - settle.GRID_OFFSET - ref_mid) / settle.T_REF
    assert cycles == pytest.approx(round(cycles)) and round(cycles) % 4 == 0
    assert grid > settle.ACQUIRE["preset_end"]
    assert math.isclose(grid - settle.GRID_OFFSET, ref_mid + 16 * settle.T_REF)


# START STATE

FIT = Fit(modulus=31, f_target=7.75e9, band=2, vcentre=0.6,
          coefficients=(7794580474.0, -459708801.9, -86736077.5, 458769715.6), vlow=0.25,
          vhigh=0.95, amplitude=0.29, rtank=115.0, latency=491.6e-12, trigger_rising=True,
          vctrl_lock=0.69625, kvco=-463.7e6)
WINDOW = {"open": -0.0107e-9, "close": 0.6029e-9, "ramp_open": 0.04e-9, "ramp_close": 0.01e-9}


def count_end(fit, theta0, edge):
    """Time from the buffered REF edge to the nearest count end, for an oscillator at f_target."""
    f = fit.f_target
    end = 0.0 if fit.trigger_rising else 0.5
    cycles = f * edge + theta0 / (2 * math.pi) - end
    return -(cycles - fit.modulus * round(cycles / fit.modulus)) / f


def test_lock_voltage_gives_exactly_the_target():
    v = settle.lock_voltage(FIT)
    assert abs(float(FIT.frequency(v)) - FIT.f_target) < 1.0
    assert abs(v - FIT.vctrl_lock) < 1e-3
    slow = settle.lock_voltage(FIT, FIT.f_target - 1.3e6)
    assert float(FIT.frequency(slow)) == pytest.approx(FIT.f_target - 1.3e6, abs=1.0)
    assert slow > v    # K_vco is negative


@pytest.mark.parametrize("crossing", [-40e-12, 1e-12, 4.3e-12, 61e-12])
@pytest.mark.parametrize("rising", [True, False])
def test_count_phase_ends_a_count_at_the_crossing(crossing, rising):
    fit = Fit(**dict(vars(FIT), trigger_rising=rising))
    edge = 1.025e-9 + 91.3e-12
    theta0 = settle.count_phase(fit, edge, crossing)
    assert count_end(fit, theta0, edge) == pytest.approx(crossing, abs=1e-16)


@pytest.mark.parametrize("phase", [-60e-12, -53e-12 + 25.8e-12, 0.0, 30e-12, 70e-12])
@pytest.mark.parametrize("rising", [True, False])
def test_start_phase_puts_the_rising_crossing_there_and_the_count_end_near_the_edge(phase, rising):
    fit = Fit(**dict(vars(FIT), trigger_rising=rising))
    period = 1 / fit.f_target
    edge = 1.025e-9 + 91.3e-12
    theta0 = settle.start_phase(fit, edge, phase)
    edges = edge + 4e-9 * np.arange(3)
    seen = settle.sampler_phase(np.array([0.0, 1e-6]), np.full(2, theta0), fit.f_target, edges)
    wrapped = (phase + period / 2) % period - period / 2
    assert seen == pytest.approx([wrapped] * 3, abs=1e-15)
    # the count ends within half a period of the edge, on the divider's own sense
    end = count_end(fit, theta0, edge)
    assert abs(end) <= period / 2 + 1e-15
    periods = (end - wrapped) / period - (0 if rising else 0.5)
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_sampler_rest_moves_by_the_sampling_instant_and_wraps():
    period = 1 / 7.75e9
    # sampler bench: crossing 431 ps after its REF (3 periods and 43.9 ps), sampling 480 ps after it
    assert settle.sampler_rest(431e-12, 480e-12, 560e-12, 91e-12, 7.75e9) == pytest.approx(
        431e-12 - 3 * period - 11e-12, abs=1e-16)
    # a later sampling instant in the deck moves the rest later by as much; so does a faster buffer
    base = settle.sampler_rest(431e-12, 480e-12, 571e-12, 91e-12, 7.75e9)
    assert settle.sampler_rest(431e-12, 480e-12, 581e-12, 91e-12, 7.75e9) - base == pytest.approx(10e-12)
    assert settle.sampler_rest(431e-12, 480e-12, 571e-12, 81e-12, 7.75e9) - base == pytest.approx(10e-12)
    assert abs(settle.sampler_rest(500e-12, 0.0, 0.0, 0.0, 7.75e9)) <= period / 2
    with pytest.raises(spice.BenchError):
        settle.sampler_rest(float("nan"), 480e-12, 571e-12, 91e-12, 7.75e9)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n.param vcc=2.5\n")
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "vco_cell.spice").read_text() + CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    return header, cells


def test_settle_deck_starts_locked_with_the_step(corner):
    header, cells = corner
    rest = -53e-12
    text = settle.settle_deck(header, cells, FIT, WINDOW, 91.3e-12, rest)
    lines = text.splitlines()
    levels = {m.group(1): m.group(2) for m in
              (re.match(r"vlogic_(\w+) \w+ 0 (.*)$", x) for x in lines) if m}
    # sampler pump and DZ_SEL on with pfd_dz, just after the operating point
    for port in ("pfd_en", "ss_en", "dz_sel"):
        assert levels[port] == "pwl(0 0 1e-10 0 2e-10 1.2)", port
    # code 011, helper enabled, no preset, the band and rate preset
    expected = {"g0": "1.2", "g1": "1.2", "g2": "0", "preset": "0",
                "fll_en": "1.2", "sleep": "0", "asel": "1.2", "b0": "0", "b1": "1.2", "b2": "0"}
    for port, value in expected.items():
        assert levels[port] == value, port
    assert levels["flag_clr"].startswith("pwl(0 0 2e-09 0")
    v = settle.lock_voltage(FIT)
    assert f".ic v(xpipwake.vctrl)={v:.6g} v(xpipwake.nz)={v:.6g}" in lines
    assert abs(float(FIT.frequency(v)) - FIT.f_target) < 1.0
    # carrier on before one plain transient of the loop's length, no sequence
    gate = lines.index("alter v.xpipwake.xvco.vgate dc = 1")
    tran = next(i for i, x in enumerate(lines) if x.startswith("tran "))
    assert gate < tran and float(lines[tran].split()[2]) == pytest.approx(1.025e-9 + 1.5e-6 + 2e-9, rel=1e-5)
    assert not any("stop when" in x or "resume" in x for x in lines)
    assert ".option method=trap trtol=3" in lines
    # the pump pulse's delays resolved by pacers at spd's starved nodes
    for node in ("starvedfirst", "starved"):
        assert f"bpace_{node} pace_{node}_source 0 V = tanh((v(xpipwake.xspd.{node}) - 0.6) / 0.03)" in lines
    # the crossings 0.2 of a period late against the rest
    osc = next(x for x in lines if x.startswith("xvco "))
    theta0 = float(re.search(r"theta0=(\S+)", osc).group(1))
    edges = 1.025e-9 + 91.3e-12 + 4e-9 * np.arange(2)
    seen = settle.sampler_phase(np.array([0.0, 1e-6]), np.full(2, theta0), FIT.f_target, edges)
    assert seen == pytest.approx([rest + 0.2 / FIT.f_target] * 2, abs=1e-15)


def test_acquire_deck_runs_the_helper_from_the_preset(corner):
    header, cells = corner
    lines = settle.acquire_deck(header, cells, FIT, WINDOW, 91.3e-12).splitlines()
    assert not any(x.startswith(".ic") for x in lines)
    assert "alter v.xpipwake.xvco.vgate dc = 1" in [x.strip() for x in lines]
    assert not lines[lines.index(".control") + 2].startswith("alter")
    first = lines.index("    if state eq 0")
    branch = [x.strip() for x in lines[first + 1:lines.index("    else", first)]]
    assert "let state = 1" in branch and "alter vlogic_win_clr dc = 1.2" not in branch
    assert any(x.startswith("vlogic_preset preset_source 0 pwl(") for x in lines)
    assert ".option method=trap trtol=3" in lines
    assert "let span = 1.2e-06" in lines and "let counted = 1e-06" in lines


def test_behavioural_oscillator_follows_the_fit_below_its_centre(tmp_path):
    # ngspice's a^b takes the magnitude of a: a cubed term below vcentre came out with the wrong
    # sign, 0.98 MHz off at the slow corner's lock point
    import subprocess
    c0, c1, c2, c3 = 7.71e9, -472.7e6, -90.4e6, 738.9e6
    deck = "\n".join([
        "* behavioural oscillator's tuning curve",
        f".include {product.BEHAVIOURAL}",
        "vvctrl vctrl 0 0.4829",
        f"xvco tp tn vctrl phase freq vcc 0 osc_behavioural vcentre=0.57 c0={c0} c1={c1} c2={c2} c3={c3}",
        "vvcc vcc 0 2.5",
        ".control", "op", "print v(freq)", "alter vvctrl dc = 0.2", "op", "print v(freq)", ".endc", ".end", ""])
    (tmp_path / "curve.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    seen = [float(x) * 1e9 for x in re.findall(r"^v\(freq\) = (\S+)", log, re.M)]
    fit = Fit(**dict(vars(FIT), vcentre=0.57, coefficients=(c0, c1, c2, c3), vlow=0.25, vhigh=0.95))
    assert seen == pytest.approx([float(fit.frequency(0.4829)), float(fit.frequency(0.2))], abs=1e3)



# THE WORST HAND-OVER START

def test_unstable_zero_is_the_other_zero_of_the_curve():
    assert settle.unstable_zero(()) == pytest.approx(math.pi)
    assert settle.unstable_zero((0.0, 2.5e-15, 0.0)) == pytest.approx(math.pi, abs=1e-9)
    # a charge offset and a second harmonic move it off pi, to where the charge is zero again
    # with the slope's other sign
    curve = (0.3e-15, 2.5e-15, -0.3e-15, 0.2e-15, 0.1e-15)
    curve = (curve[0] - float(measure.fourier_value(curve, 0.0)),) + curve[1:]
    zero = settle.unstable_zero(curve)
    assert measure.fourier_value(curve, zero) == pytest.approx(0.0, abs=1e-24)
    assert np.sign(measure.fourier_slope(curve, zero)) == -np.sign(measure.fourier_slope(curve, 0.0))
    assert 0.5 * math.pi < zero < 1.5 * math.pi and abs(zero - math.pi) > 0.01


def test_unstable_zero_refuses_a_curve_with_one_zero():
    with pytest.raises(spice.BenchError):
        settle.unstable_zero((3e-15, 2.5e-15, 0.0))


def test_nearest_placement_reaches_the_target_inside_the_zone():
    period = 129e-12
    # the copy of the target nearest the balance, one period round
    at, miss = settle.nearest_placement(10e-12, 20e-12, 20e-12, 5e-12 + period, period)
    assert at == pytest.approx(5e-12) and miss == 0.0
    at, miss = settle.nearest_placement(10e-12, 20e-12, 20e-12, 25e-12 - 2 * period, period)
    assert at == pytest.approx(25e-12) and miss == 0.0


def test_nearest_placement_stops_at_the_zone_edge_nearest_the_target():
    period = 129e-12
    # 40 ps above the balance, the zone 20 ps wide each side: the upper edge, 20 ps short
    at, miss = settle.nearest_placement(0.0, 20e-12, 20e-12, 40e-12, period)
    assert at == pytest.approx(20e-12) and miss == pytest.approx(-20e-12)
    # 60 ps below the balance is 69 ps above it a period round: the lower edge is nearer
    at, miss = settle.nearest_placement(0.0, 20e-12, 20e-12, -60e-12, period)
    assert at == pytest.approx(-20e-12) and miss == pytest.approx(40e-12)
    # an uneven zone
    at, miss = settle.nearest_placement(0.0, 5e-12, 30e-12, -64e-12, period)
    assert at == pytest.approx(30e-12) and miss == pytest.approx(-35e-12)
    with pytest.raises(spice.BenchError):
        settle.nearest_placement(0.0, -7e-12, 6e-12, 0.0, period)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("helper_rest", [-60e-12, 0.0, 4.3e-12, 50e-12])
def test_worst_count_end_puts_the_crossing_on_the_unstable_zero_inside_the_dead_zone(rising, helper_rest):
    fit = Fit(**dict(vars(FIT), trigger_rising=rising))
    period = 1 / fit.f_target
    rest, unstable, margin = -57e-12, 0.98 * math.pi, 6e-12
    end, miss, zero = settle.worst_count_end(fit, helper_rest, (40e-12, 36e-12), rest, unstable, margin)
    # the unstable zero lies its lead before the rest
    assert zero == pytest.approx(rest - 0.49 * period + period, abs=1e-16)
    assert helper_rest - 34e-12 - 1e-16 <= end <= helper_rest + 30e-12 + 1e-16
    # the rising crossing nearest the REF edge lies at the zero, less the miss
    edge = 1.025e-9 + 91.3e-12
    theta0 = settle.count_phase(fit, edge, end)
    seen = settle.sampler_phase(np.array([0.0, 1e-6]), np.full(2, theta0), fit.f_target, edge + 4e-9 * np.arange(2))
    wrapped = (zero + miss + period / 2) % period - period / 2
    assert seen == pytest.approx([wrapped] * 2, abs=1e-15)
    # a miss only when the zero lies outside the zone, at the edge nearest it
    if miss:
        assert min(abs(end - (helper_rest - 34e-12)), abs(end - (helper_rest + 30e-12))) < 1e-16
        assert abs(miss) <= period / 2


def test_worst_count_end_uses_the_lead_width_below_the_balance():
    # FB early is the helper's lead side: a zone of 40 ps on that side and 10 ps on the other
    fit = FIT
    period = 1 / fit.f_target
    end, miss, zero = settle.worst_count_end(fit, 0.0, (40e-12, 10e-12), period / 2 - 30e-12, math.pi, 0.0)
    assert zero == pytest.approx(-30e-12, abs=1e-16)
    assert end == pytest.approx(-30e-12, abs=1e-16) and miss == 0.0
    end, miss, _ = settle.worst_count_end(fit, 0.0, (10e-12, 40e-12), period / 2 - 30e-12, math.pi, 0.0)
    assert end == pytest.approx(-10e-12, abs=1e-16) and miss == pytest.approx(20e-12, abs=1e-16)


def test_worst_deck_starts_with_the_helper_quiet_at_the_lock_voltage(corner):
    header, cells = corner
    end = 12.5e-12
    lines = settle.worst_deck(header, cells, FIT, WINDOW, 91.3e-12, end).splitlines()
    levels = {m.group(1): m.group(2) for m in
              (re.match(r"vlogic_(\w+) \w+ 0 (.*)$", x) for x in lines) if m}
    assert levels["pfd_en"] == "pwl(0 0 1e-10 0 2e-10 1.2)"
    expected = {"preset": "0", "fll_en": "1.2", "ss_en": "0", "dz_sel": "0", "g2": "0", "flag_clr": "0"}
    for port, value in expected.items():
        assert levels[port] == value, port
    v = settle.lock_voltage(FIT)
    assert f".ic v(xpipwake.vctrl)={v:.6g} v(xpipwake.nz)={v:.6g}" in lines
    # the count ends where it was placed
    osc = next(x for x in lines if x.startswith("xvco "))
    theta0 = float(re.search(r"theta0=(\S+)", osc).group(1))
    assert count_end(FIT, theta0, 1.025e-9 + 91.3e-12) == pytest.approx(end, abs=1e-15)
    # the sequence from its first check, the carrier on from the start, WIN watched in lock
    assert "let grid0 = 3.025e-09" in lines
    gate = lines.index("alter v.xpipwake.xvco.vgate dc = 1")
    assert gate < next(i for i, x in enumerate(lines) if x.startswith("tran "))
    stripped = [x.strip() for x in lines]
    assert "echo event win_in_lock $&tnow" in stripped and "let tlastwin = tnow" in stripped
    acquire = [x.strip() for x in settle.acquire_deck(header, cells, FIT, WINDOW, 91.3e-12).splitlines()]
    assert "echo event win_in_lock $&tnow" not in acquire and "let tlastwin = tnow" not in acquire


# READING THE RESPONSE

def synthetic(handover=0.3e-6, gm_back=0.9e-6, end=1.6e-6, pulse_at=None, wrap=False, slow=6e-12,
              step=35e-12):
    """An acquisition record from the helper's quiet window on: the sampler phase from 46 ps to
    5 ps after the hand-over as the linear loop would, and a helper pulse if asked."""
    f = FIT.f_target
    t = np.arange(0, end, 25e-12)
    x = np.clip(t - handover, 0, None)
    tau, wn = 0.44e-6, 2 * np.pi * 4.7e6
    error = step * np.exp(-x * wn) * (1 + wn * x * 0.2) * np.cos(x * wn * 0.4) + slow * np.exp(-x / tau)
    phase = 5e-12 + np.where(t < handover, step + slow, error)
    edges = 1.025e-9 + 91e-12 + 4e-9 * np.arange(int(end / 4e-9))
    theta = -2 * np.pi * f * (np.interp(t, edges, np.interp(edges, t, phase), left=phase[0])) - 2 * np.pi * f * t
    if wrap:
        theta = theta - 2 * np.pi * 3
    ref = np.zeros_like(t)
    for e in edges:
        ref += np.interp(t, [e - 25e-12, e + 25e-12, e + 2e-9, e + 2.05e-9], [0, 1.2, 1.2, 0], left=0, right=0)
    up = np.zeros_like(t)
    if pulse_at is not None:
        up = np.where((t > pulse_at) & (t < pulse_at + 0.4e-9), 1.2, 0.0)
    ss = np.where(t > handover, 1.2, 0.0)
    # the filter's inner node carries the same slow mode, 80 uV a ps of the phase's tail, with a
    # wander of 1 uV
    inner = 0.7 - 80e6 * slow * np.exp(-x / tau) + 1e-6 * np.sin(2 * np.pi * t / 0.3e-6)
    data = {"time": t, "v(ref)": ref, "v(xpipwake.osc_phase)": theta,
            "v(xpipwake.vctrl)": np.full_like(t, 0.7), "v(xpipwake.nz)": inner, "v(xpipwake.up)": up,
            "v(xpipwake.dn)": np.zeros_like(t), "v(flag)": np.zeros_like(t), "v(ss_en)": ss,
            "v(hact)": np.zeros_like(t)}
    moments = {"handover": handover, "dzsel": handover + 16e-9, "win_held": gm_back,
               "gm_back": gm_back, "end": end - 1e-9, "window_start": 10e-9, "helper_quiet": handover - 16e-9}
    return data, moments


@pytest.fixture
def typical(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param vdd=1.2\n.param vcc=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))


def test_acquire_figures_from_the_tail_fit(typical):
    data, moments = synthetic()
    series = settle.settle_series(data, FIT)
    figures = settle.settle_figures(series, data, moments, 0.44e-6)
    # from 46 ps to the final 5 ps, less the first edge's share of the decay
    assert figures["final_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["step_ps"] == pytest.approx(-41, abs=1.5)
    assert figures["helper_quiet_us"] == pytest.approx(0.284)
    assert figures["tail_tau_us"] == pytest.approx(0.44, rel=0.2)
    assert figures["helper_pulses"] == 0 and figures["counted_cycles"] >= 100
    assert 0 < figures["settle_us"] < 1.3


def test_acquire_figures_count_a_helper_pulse_after_the_gm_return(typical):
    data, moments = synthetic(pulse_at=1.2e-6)
    series = settle.settle_series(data, FIT)
    assert settle.settle_figures(series, data, moments, 0.44e-6)["helper_pulses"] == 1
    data, moments = synthetic(pulse_at=0.3e-6)
    series = settle.settle_series(data, FIT)
    assert settle.settle_figures(series, data, moments, 0.44e-6)["helper_pulses"] == 0


def test_acquire_figures_fail_on_a_short_count_a_missing_event_or_flag(typical):
    data, moments = synthetic(gm_back=1.3e-6)
    series = settle.settle_series(data, FIT)
    with pytest.raises(spice.BenchError, match="REF cycles after the g_m return"):
        settle.settle_figures(series, data, moments, 0.44e-6)
    data, moments = synthetic()
    del moments["end"]
    with pytest.raises(measure.NotSettled):
        settle.settle_figures(settle.settle_series(data, FIT), data, moments, 0.44e-6)
    data, moments = synthetic()
    moments["flag_set"] = [1.1e-6]
    with pytest.raises(spice.BenchError, match="FLAG"):
        settle.settle_figures(settle.settle_series(data, FIT), data, moments, 0.44e-6)
    # a pulse of HACT inside the quiet window
    data, moments = synthetic()
    data["v(hact)"] = np.where((data["time"] > 0.2e-6) & (data["time"] < 0.2004e-6), 1.2, 0.0)
    with pytest.raises(spice.BenchError, match="before HACT and FLAG"):
        settle.settle_figures(settle.settle_series(data, FIT), data, moments, 0.44e-6)


def test_acquire_figures_read_the_pull_in_to_the_last_win(typical):
    data, moments = synthetic()
    # WIN set twice after the hand-over, once after the g_m return
    data["v(win)"] = np.zeros_like(data["time"])
    for at in (0.29e-6, 0.35e-6, 0.52e-6, 1.0e-6):
        data["v(win)"] = np.where((data["time"] > at) & (data["time"] < at + 5e-9), 1.2, data["v(win)"])
    figures = settle.settle_figures(settle.settle_series(data, FIT), data, moments, 0.44e-6)
    assert figures["pull_in_us"] == pytest.approx(0.7, abs=1e-3)
    assert figures["win_sets"] == 3 and figures["win_sets_locked"] == 1
    assert figures["hold_cycles"] == pytest.approx(0.6e-6 / 16e-9)
    assert figures["timeout_cycles"] == 148
    # no WIN after the hand-over: no pull-in
    data["v(win)"] = np.zeros_like(data["time"])
    figures = settle.settle_figures(settle.settle_series(data, FIT), data, moments, 0.44e-6)
    assert figures["pull_in_us"] == 0.0 and figures["win_sets"] == 0


def test_after_handover_unwraps_through_whole_periods(typical):
    data, moments = synthetic(wrap=True)
    series = settle.settle_series(data, FIT)
    edges, phase = settle.after_handover(series, moments["handover"])
    assert edges[0] > moments["handover"]
    assert abs(phase[-1]) < 0.5 / FIT.f_target
    assert np.max(np.abs(np.diff(phase))) < 10e-12


# READING THE SETTLING RUN

def locked(pulse_at=None, step=26e-12, slow=4e-12, end=1.51e-6):
    data, _ = synthetic(handover=0.0, end=end, pulse_at=pulse_at, step=step, slow=slow)
    return settle.settle_series(data, FIT, settle.SETTLE), data


def test_lock_figures_read_the_step_and_its_tail(typical):
    series, data = locked()
    figures = settle.lock_figures(series, data, 0.44e-6)
    # from 35 ps late to the final 5 ps: a step of -30 ps less the first edge's share of the decay
    assert figures["final_ps"] == pytest.approx(5.0, abs=0.1)
    assert figures["start_ps"] == pytest.approx(35.0, abs=0.5)
    assert figures["step_ps"] == pytest.approx(-30.0, abs=0.6)
    assert figures["tail_tau_us"] == pytest.approx(0.44, rel=0.2) and not figures["tail_tau_missed"]
    assert figures["helper_pulses"] == 0 and figures["helper_pulses_run"] == 0
    assert figures["counted_cycles"] == 100
    # settled to 2 ps once the slow tail is under it: 4 ps e^(-t / 0.44 us) falls to 2 ps at 0.30 us
    assert 0.2 < figures["settle_us"] < 0.45
    assert figures["settle_5pct_us"] * 1e-6 < figures["settle_us"] * 1e-6 + 0.5e-6


def test_lock_figures_take_the_slow_mode_from_the_inner_node(typical):
    series, data = locked()
    figures = settle.lock_figures(series, data, 0.44e-6)
    assert figures["nz_tail_tau_us"] == pytest.approx(0.44, rel=0.02)
    assert figures["tail_tau_us"] == figures["nz_tail_tau_us"] and not figures["tail_tau_missed"]
    assert figures["nz_tail_amplitude_uv"] < 0 and figures["nz_tail_residual_uv"] < 1.5
    # a phase tail that wanders off its mode is still fitted at the mode's tau
    wander = series["phase"] + 0.1e-12 * (1 - np.cos(2 * np.pi * series["edges"] / 0.5e-6))
    figures = settle.lock_figures(dict(series, phase=wander), data, 0.44e-6)
    assert figures["tail_tau_us"] == pytest.approx(0.44, rel=0.02) and not figures["tail_tau_missed"]
    # an inner node whose tail is another pole's is flagged, and the phase read at the slow pole
    t = data["time"]
    data = dict(data, **{"v(xpipwake.nz)": 0.7 - 320e-6 * np.exp(-t / 0.2e-6)})
    figures = settle.lock_figures(series, data, 0.44e-6)
    assert figures["tail_tau_missed"] == 1 and figures["tail_tau_us"] == pytest.approx(0.44)
    # an inner node with no tail above its wander cannot show the mode
    data["v(xpipwake.nz)"] = 0.7 + 1e-6 * np.sin(2 * np.pi * t / 0.3e-6)
    with pytest.raises(measure.NotSettled, match="mode"):
        settle.lock_figures(series, data, 0.44e-6)


def test_lock_figures_scale_with_the_step(typical):
    small = settle.lock_figures(*locked(step=13e-12, slow=2e-12), 0.44e-6)
    large = settle.lock_figures(*locked(step=26e-12, slow=4e-12), 0.44e-6)
    assert large["step_ps"] / small["step_ps"] == pytest.approx(2.0, rel=0.02)
    assert large["overshoot_pct"] == pytest.approx(small["overshoot_pct"], abs=0.5)
    early = settle.lock_figures(*locked(step=-26e-12, slow=-4e-12), 0.44e-6)
    assert early["step_ps"] == pytest.approx(-large["step_ps"], rel=0.02)


def test_lock_figures_count_helper_pulses_in_the_last_100_cycles(typical):
    late = settle.lock_figures(*locked(pulse_at=1.3e-6), 0.44e-6)
    assert late["helper_pulses"] == 1 and late["helper_pulses_run"] == 1
    early = settle.lock_figures(*locked(pulse_at=0.5e-6), 0.44e-6)
    assert early["helper_pulses"] == 0 and early["helper_pulses_run"] == 1


def test_lock_figures_refuse_a_flag_a_short_run_or_a_record_that_never_settles(typical):
    series, data = locked()
    data["v(flag)"] = np.where(data["time"] > 0.7e-6, 1.2, 0.0)
    with pytest.raises(spice.BenchError, match="FLAG"):
        settle.lock_figures(series, data, 0.44e-6)
    with pytest.raises(spice.BenchError, match="REF edges"):
        settle.lock_figures(*locked(end=0.3e-6), 0.44e-6)
    # a ramp that is still moving at the end has no final value
    series, data = locked()
    series["phase"] = series["phase"] + 20e-12 * series["edges"] / series["edges"][-1]
    with pytest.raises(measure.NotSettled):
        settle.lock_figures(series, data, 0.44e-6)
