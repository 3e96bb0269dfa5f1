# Test cases

`rc_sine.txt` is generated, not hand-written. It is written by ngspice-45 from `rc_sine.sp` with
`ngspice -b rc_sine.sp` in this folder: a 1 kOhm, 1 pF low-pass driven by a 1 V, 100 MHz sine, saved
with `wrdata` under `wr_singlescale` and `wr_vecnames`. The expected gain (0.8467) and lag (0.5610 rad,
0.8928 ns) follow from tau = 1 ns.

`vco_cell.spice` is a shortened copy of the vco cell's netlist (six varactors, part of their bias
network, one bank segment and the tail mirror), for the settling bench's extraction of the varactor
load.
