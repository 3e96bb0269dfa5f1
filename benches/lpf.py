"""VCTRL's impedance to ground: the loop filter and the oscillator's varactors on it."""
from pathlib import Path

import numpy as np

from benches.product import PRODUCT, varactor_load
from sim import spice
from sim.netlist import subckt_ports

GRID = np.logspace(3, 9, 61)       # AC points, 1 kHz to 1 GHz, ten a decade


# both pumps idle on VCTRL, fed by the bias cell, whose other outputs go into diodes like their
# blocks' inputs; the wire estimate is the product netlist's
PUMPS = """* bias cell, its other outputs into their blocks' input devices
xbias ib_vco ib_buf ib_presc ib_spd ib_sscp ib_fll vmid vdd vcc vdd 0 bias
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqpre ib_presc ib_presc 0 0 npn13G2 Nx=1
xmspd ib_spd ib_spd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* sampler pump enabled with code 011, no pulse, its inputs at the held common mode
xsscp sp sn pul vctrl g0 g1 g2 ss_en sleep ib_sscp vdd 0 sscp
vsp sp 0 {common_mode:.6g}
vsn sn 0 {common_mode:.6g}
vpul pul 0 0
vg0 g0 0 {{vdd}}
vg1 g1 0 {{vdd}}
vg2 g2 0 0
vss_en ss_en 0 {{vdd}}
vsleep sleep 0 0
* helper pump enabled, no pulse
xfll up dn preset vmid vctrl sleep fll_en ib_fll vdd 0 fll_cp
vup up 0 0
vdn dn 0 0
vpreset preset 0 0
vfll_en fll_en 0 {{vdd}}
{wire}"""


def wire_load(product_text):
    """The product netlist's wire estimate on VCTRL."""
    lines = [line for line in product_text.splitlines()
             if line.split()[:2] and line.split()[0].lower().startswith("c") and line.split()[1].lower() == "vctrl"]
    if len(lines) != 1:
        raise spice.BenchError(f"the product netlist holds {len(lines)} wire estimates on vctrl, expected 1")
    name, _, _, value = lines[0].split()[:4]
    return f"{name} vctrl 0 {value}"


def impedance(header, netlist, folder, vctrl, varactors=True, common_mode=None):
    """VCTRL's impedance to ground at the corner: the lpf cell and, unless varactors is false, the
    vco cell's six varactors with their coupling caps and bias network, biased at vctrl, their tank
    side at VCC. With the held common mode given, also both pumps idle (sscp with its inputs at
    that voltage) and the product's wire estimate on VCTRL."""
    load = []
    if varactors:
        cells_text = Path(netlist).read_text()
        ports = subckt_ports(cells_text, "vco")
        nets = {p.upper(): {"VCTRL": "vctrl", "VSS": "0", "VDD": "vdd"}.get(p.upper(), "vcc") for p in ports}
        load = varactor_load(cells_text, nets)
    if common_mode is not None:
        load += PUMPS.format(common_mode=common_mode, wire=wire_load(PRODUCT.read_text())).splitlines()
    deck = "\n".join([
        "* VCTRL impedance: loop filter" + (" and its loads" if varactors else " alone"),
        f".include {header}",
        f".include {netlist}",
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        "xlpf vctrl nz 0 lpf",
        *load,
        "* 1 A into VCTRL, so v(vctrl) is the impedance; a 1 GH choke holds the bias point against",
        "* the pumps' idle currents and is 6 Tohm at 1 kHz",
        "iac 0 vctrl dc 0 ac 1",
        f"vbias bias 0 {vctrl:.6g}",
        "lbias bias vctrl 1e9",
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
