"""VCTRL's impedance to ground: the loop filter and the oscillator's varactors on it."""
from pathlib import Path

import numpy as np

from benches.product import varactor_load
from sim import spice
from sim.netlist import subckt_ports

GRID = np.logspace(3, 9, 61)       # AC points, 1 kHz to 1 GHz, ten a decade


def impedance(header, netlist, folder, vctrl, varactors=True):
    """VCTRL's impedance to ground at the corner: the lpf cell and, unless varactors is false, the
    vco cell's six varactors with their coupling caps and bias network, biased at vctrl, their tank
    side at VCC."""
    load = []
    if varactors:
        cells_text = Path(netlist).read_text()
        ports = subckt_ports(cells_text, "vco")
        nets = {p.upper(): {"VCTRL": "vctrl", "VSS": "0", "VDD": "vdd"}.get(p.upper(), "vcc") for p in ports}
        load = varactor_load(cells_text, nets)
    deck = "\n".join([
        "* VCTRL impedance: loop filter" + (" and varactor load" if varactors else " alone"),
        f".include {header}",
        f".include {netlist}",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        "xlpf vctrl nz 0 lpf",
        *load,
        "* 1 A into VCTRL, so v(vctrl) is the impedance; a 1 Tohm path holds the bias point",
        "iac 0 vctrl dc 0 ac 1",
        f"vbias bias 0 {vctrl:.6g}",
        "rbias bias vctrl 1e12",
        ".nodeset v(vctrl)=" + f"{vctrl:.6g}" + " v(nz)=" + f"{vctrl:.6g}",
        ".control",
        f"ac dec 10 {GRID[0]:.6g} {GRID[-1]:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata filter.txt real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, folder, "filter")
    data = np.loadtxt(Path(folder) / "filter.txt", skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
