"""The product loop with its oscillator and dividers behavioural, every other block of
netlists/pipwake.spice in transistors: the deck of the settling run and of the step."""
from pathlib import Path

from sim.netlist import (cell_devices, copy_devices, instance_nets, subckt_body, subckt_ports,
                         substitute)
from sim.spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural.spice"
PRODUCT = ROOT / "netlists" / "pipwake.spice"
DIVIDER = ROOT / "netlists" / "divider.spice"
COIL = ROOT / "netlists" / "coil.spice"
T_REF = 4e-9
BEHAVIOURAL_INSTANCES = ("xvco", "xcoil", "xout", "xdiv", "xdiv4")


def bias_diode(cell_text, cell, nets, prefix, pin="IB"):
    """The diode a cell presents on its bias input (devices with two terminals on it)."""
    devices = cell_devices(cell_text, cell,
                           lambda d: sum(n.upper() == pin for n in d[1]) >= 2)
    if not devices:
        raise BenchError(f"{cell} has no diode on {pin}")
    return copy_devices(devices, prefix, nets)


def varactor_load(cell_text, nets):
    """The vco cell's varactors with their coupling caps and bias network. Their tank side goes
    to VCC, the tank's AC ground, because the behavioural tank's source resistance would
    otherwise carry their current and shift the sampled phase."""
    devices = cell_devices(cell_text, "vco", lambda d: "VCTRL" in {n.upper() for n in d[1]})
    gates = [d for d in devices if any(n.upper() == "VCTRL" for n in d[1])]
    if len(gates) != 6:
        raise BenchError(f"vco cell has {len(gates)} devices on VCTRL, not the six varactors")
    tank = dict(nets, TP=nets["VCC"], TN=nets["VCC"])
    return copy_devices(devices, "vco", tank)


def oscillator_lines(fit, window, theta0, nets, cell_text):
    c0, c1, c2, c3 = fit.coefficients
    return [
        "* behavioural oscillator and tank, the vco's varactors on VCTRL, its bias diode",
        f"xvco {nets['TP']} {nets['TN']} {nets['VCTRL']} osc_phase osc_freq {nets['VCC']} {nets['VSS']}"
        f" osc_behavioural fnom={fit.f_target:.10g} vcentre={fit.vcentre:.6g} c0={c0:.10g}"
        f" c1={c1:.10g} c2={c2:.10g} c3={c3:.10g} vlow={fit.vlow:.6g} vhigh={fit.vhigh:.6g}"
        f" amplitude={fit.amplitude:.4g} rtank={fit.rtank:.4g} theta0={theta0:.10g}"
        f" tref={T_REF:.10g} tedge={window['edge']:.6g} topen={window['open']:.6g}"
        f" tclose={window['close']:.6g} rampopen={window['ramp_open']:.6g}"
        f" rampclose={window['ramp_close']:.6g}",
        *varactor_load(cell_text, nets),
        *bias_diode(cell_text, "vco", nets, "vco"),
    ]


def divider_lines(fit, nets, cell_text):
    # count boundaries on the tank crossing that ends the transistor divider's count
    offset_cycles = 0.0 if fit.trigger_rising else 0.5 / fit.modulus
    return [
        "* behavioural divider from the oscillator's phase, presc45's bias diode",
        f"xdiv {nets['FB']} osc_phase osc_freq {nets['VDD']} {nets['VSS']} div_behavioural"
        f" fnom={fit.f_target:.10g} modulus={fit.modulus} latency={fit.latency:.6g}"
        f" offset={offset_cycles:.10g} trise=40e-12 rout=200",
        *bias_diode(cell_text, "presc45", nets, "div"),
    ]


def product_instances(product_text):
    """Each instance line of the pipwake subcircuit, by lower-case name."""
    return {line.split()[0].lower(): line for line in subckt_body(product_text, "pipwake")
            if line.split()[0][0] in "xX"}


def behavioural_product(product_text, cells_text, divider_text, coil_text, fit, window, theta0):
    lines = product_instances(product_text)
    missing = [name for name in BEHAVIOURAL_INSTANCES if name not in lines]
    if missing:
        raise BenchError(f"product netlist has no {', '.join(missing)}")
    vco = instance_nets(lines["xvco"], subckt_ports(cells_text, "vco"))
    out = instance_nets(lines["xout"], subckt_ports(cells_text, "cml_buf"))
    divider = instance_nets(lines["xdiv"], subckt_ports(divider_text, "divider"))
    div4 = instance_nets(lines["xdiv4"], subckt_ports(cells_text, "div4"))
    instance_nets(lines["xcoil"], subckt_ports(coil_text, "coil"))
    presc = dict(IB=divider["IB"], VCC=divider["VCC"], VDD=divider["VDD"], VSS=divider["VSS"])
    return substitute(product_text, {
        "xvco": oscillator_lines(fit, window, theta0, vco, cells_text),
        "xcoil": ["* coil: part of the behavioural tank"],
        "xout": ["* output buffer's bias diode", *bias_diode(cells_text, "cml_buf", out, "out")],
        "xdiv": divider_lines(fit, dict(divider, **presc), cells_text),
        "xdiv4": ["* div4 behavioural and stopped: its outputs held low into the logic's buffers",
                  *[f"rdiv4_{pin.lower()} {div4[pin]} {div4['VSS']} 10k" for pin in ("Q", "S0", "S1")]],
    })
