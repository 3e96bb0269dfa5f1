# LC oscillator (vco) and coil

## Circuit

Ports: TP TN VCTRL B0 B1 B2 EN IB VCC VDD VSS (`cells/vco.sch`). The coil is `netlists/coil.spice`
(TP TN CT VSS) and sits outside the cell; CT goes to vcc.

- Coil: 0.6 nH differential as two 0.3 nH halves, 1.46 ohm in series with each half (Q = 10 at
  7.75 GHz), and 20 fF in series with 500 ohm from each end to VSS for the substrate.
- Pair: two npn13G2, Nx=8. Each base is AC-coupled from the other collector through 200 fF and biased
  through 10 kohm from base_bias. base_bias is 0.84 VCC and comes from an rppd chain, so that it follows
  VCC. The chain also gives the cascode gate (0.67 VCC) and carries 52 uA.
- Tail: an LV nMOS diode takes the 50 uA at IB (0.47-0.58 V) and drives an 80x mirror (4 mA) through a
  20 kohm, 1.9 pF filter. A thick-oxide nMOS cascode (sg13_hv_nmos) sits between the mirror and the
  emitters. EN low pulls the mirror gate to VSS through a local inverter and nMOS.
- Bank: three binary cap_cmim pairs (61 fF a side for B0), with an LV nMOS switch between the two plates
  of each pair. Each bit drives a local inverter and a 40 k/40 k divider, so that a plate sits at 0 V
  when its switch is on and at 0.6 V when it is off.
- Varactor: three segments of sg13_lv_nmos with rfmode=1 (the model attribute carries it onto the
  netlist line), 40 um, L 0.2 um, ng=2. The gates are on VCTRL. S/D connects to the tank through
  294 fF and is biased through 20 kohm at 0, 0.25 and 0.50 V (a VDD divider, decoupled). VCTRL
  reaches gates only.
- A 413 fF MIM across the tank is the fixed part of the tank.

## Bench

The oscillator bench (`benches/vco.py`) runs the tank as the product loads it. Its deck is
`netlists/pipwake.spice` itself, with the blocks that never reach the tank left out (sscp, fll_cp,
pfd_dz, div4, ref4): sscp and fll_cp leave their bias diodes on the bias cell, and the kit buffers
and wire estimates left driving or loading nothing go with them. The bench sets the control voltage
on the filter's inner node NZ, so VCTRL keeps the product's lpf and wire estimate and carries the
same ripple at the oscillator's harmonics as in the loop. The tank sees what the product puts on it:

- the bias cell's IB_VCO, so the tail follows the beta multiplier at every corner;
- spd, enabled with the oscillator, tracking and holding on a 250 MHz REF from a kit buffer;
- presc45 and swallow as `divider.spice` wires them, ASEL high, dividing through the read cycle;
- cml_buf into 150 fF a side (cml_gate's input);
- the product's 12 fF wire estimate on each of TP and TN;
- the varactors on the product's VCTRL (lpf, 15 fF wire estimate), less the drains of sscp and fll_cp.

A point is one band and one control voltage. A 4 mA, 30 ps current pulse across the tank starts it
(the bench's copy of the product brings TP and TN out as two extra ports for it), and VCTRL starts 3 mV
above NZ, the dip that the varactors take from C2 as the tank starts (the lock bench reads 2.9 to
3.1 mV), so VCTRL does not relax through R1 during the read. A point's control voltage is VCTRL's
mean over the read cycle, within a fraction of a millivolt of the one asked. The divider's reset
is released at 0.1 ns, one REF pulse clocks its synchroniser and the next restarts it, so the
prescaler divides from about 1.6 ns. The frequency is then read over one whole REF cycle, from
the REF edge at spd at 1.72 ns to the next, as the oscillator's interpolated phase advance between
the two edges. A point is refused if the frequency between 0.7 and 1.7 ns into the cycle and over
its last nanosecond differ by more than 1 MHz, or if the prescaler gave fewer than 6 edges in the
cycle. The sampler's track window shows as one oscillator cycle about 20 MHz fast, 0.45 ns after
each REF edge, worth about 0.6 MHz on the cycle's mean; the rest of the cycle is flat within
0.1 MHz, and a run of three REF cycles gave the same mean in each to 0.1 MHz.

The bench measures only the window ends it needs. Each rate's band is found from both ends of one
band (band 2 first, then a jump by half that band's range), and the second rate's first band is
placed from the first's. A rate whose room above and below differ by more than the band step
(measured between the two chosen bands) less 20 MHz has the neighbour on its short side checked.
No row needs the 7.75 GHz lock point, so the bench runs no point of its own there: VCTRL and K_vco
at 7.75 GHz are read on the line through the band's measured points, and the amplitude, tail
current and tank resistance at the band's point nearest 7.75 GHz (`tank_point_vctrl`). The pfd
and lock benches use the same points and search (`oscillators`, `band_points`, `point`), and
add three control voltages inside each chosen band for their cubic. The loop model
(`lock_curves`) adds only two, 0.15 V apart about the 7.75 GHz lock point (one of them the search's
centre point when it lies within 80 mV of the lock), and takes the 7.50 GHz band from its window
ends through the bank's law (model note).

## Figures

Both rows are met at every corner with the bench as it is now (`signoff sim signoff/pipwake.toml
vco --corner C` on the tree of 3aa4541, schematic, two or three other helpers' runs beside it):

| figure | typical | slow | fast |
|---|---|---|---|
| margin_7g50_mhz (band) | 128.1 (4) | 56.8 (1) | 119.5 (7) |
| margin_7g75_mhz (band) | 138.1 (2) | 77.7 (0) | 130.0 (5) |
| vctrl_7g75 (V), kvco_7g75_mhz_per_v | 0.621, -427 | 0.446, -397 | 0.584, -388 |
| amplitude_mv at tank_point_vctrl | 583 at 0.600 V | 683 at 0.250 V | 670 at 0.249 V |
| vce_max_v | 1.370 | 1.450 | 1.391 |
| points run | 5 | 7 | 5 |
| cpu_s | 214 | 275 | 220 |

At slow and fast the tank figures now come from a window end, where the swing is larger than at the
lock point, and K_vco from the line through the band's ends, so they read differently from the
table below; no row uses them. The earliest runs follow the coupled coil's section.

### Room at each end of the bank (read once, withdrawn)

For one landing the bench also read the room at each end of the bank: the fastest band (0) at the
window's low end above 7.75 GHz and 7.50 GHz above the slowest band (7) at its high end. CI run of
3ef1725, schematic:

| figure | typical | slow | fast |
|---|---|---|---|
| room_top_mhz | 423.7 | 77.7 | 799.3 |
| room_bottom_mhz | 438.8 | 730.2 | 119.5 |
| cpu_s of the bench | 298 | 298 | 273 |

The top, where the extracted prescaler's load will also take room, has 42 MHz less than the
bottom; the bank is not re-centred. `doc/plots/vco_tuning.png` is drawn by `benches/plot_vco.py`
from that run's three `tuning.csv` files.

The reading is withdrawn, with the check it needed. At typical, band 7 at VCTRL 0.95 V (7.08 GHz,
28.3 input cycles a REF cycle), the prescaler gave 5 rising edges in the read cycle. A count of
M = 31 (three periods of 5, four of 4) puts at least 6 edges in any 28.3 input cycles, so 5 means
the divider did not count as the product does at that point. To get the room printed, the check
was eased to one edge every five input cycles; that hid the miss rather than explaining it, so the
bench is back to its fixed 6 edges and reads no room point. The anomaly is open (vco bench, band 7,
VCTRL 0.95 V, typical).

### Coupled coil halves (tried, not kept)

With the coil's halves coupled (k = 0.5, each half 0.2 nH, the differential inductance kept), both
rows are met at every corner (`signoff sim signoff/pipwake.toml vco --corner C` on the tree of 5274c07, schematic,
seven other runs on the machine):

| figure | typical | slow | fast |
|---|---|---|---|
| margin_7g50_mhz (band) | 106.8 (4) | 69.8 (2) | 90.4 (7) |
| margin_7g75_mhz (band) | 117.5 (2) | 100.7 (0) | 134.7 (5) |
| vctrl_7g75 (V), kvco_7g75_mhz_per_v | 0.679, -432 | 0.497, -408 | 0.672, -397 |
| amplitude_mv at tank_point_vctrl | 591 at 0.600 V | 697 at 0.250 V | 541 at 1.011 V |
| vce_max_v | 1.375 | 1.457 | 1.393 |
| points run | 5 | 5 | 5 |
| cpu_s | 209 | 207 | 258 |

The bench also read the room at each end of the bank: the fastest band (0) at the window's low end
above 7.75 GHz (`room_top_mhz`), and 7.50 GHz above the slowest band (7) at its high end
(`room_bottom_mhz`), one or two more points a corner (tree of 5274c07 with the room points,
schematic, coupled coil):

| figure | typical | slow | fast |
|---|---|---|---|
| room_top_mhz | 456.9 | 100.7 | 838.5 |
| room_bottom_mhz | 418.7 | 716.2 | 90.4 |
| points run, cpu_s | 7, 285 | 6, 234 | 6, 301 |

With the coupled coil the bank's worst ends are 100.7 MHz at the top (slow) and 90.4 MHz at the bottom (fast). They lie
10 MHz apart, with the larger room at the top, where the extracted prescaler's load will take
some.

The coupled coil moves every curve by about 20 MHz (band 0 at slow, VCTRL 0.25 V: 7.851 against
7.828 GHz), although the differential inductance and loss are unchanged: the tank's common-mode
inductance falls from 0.15 to 0.05 nH, which changes how the tail's second harmonic pulls the
frequency. At slow 7.50 GHz moves from band 1 to band 2.

With the coupled coil the settling run at fast (tree of 5e36456) moved its lock voltage from 0.598
to 0.668 V and K_vco from -384 to -426 MHz/V, and the model's overshoot then stood 21.7 % from the
transistors' (13.0 against 10.7 %) against the 20 % of row agree_overshoot, which the uncoupled
coil meets. The coil stays uncoupled until the model's ringing at fast (settling note) is
understood, and the room figures of the uncoupled coil are read by every run of this bench.

From the schematic, `make bench B=vco C=CORNER` (that is, `signoff sim signoff/pipwake.toml vco
--corner CORNER`): typical and fast at commit 1480909 (tank started by a current pulse), slow at
commit 5f397e8 (tank started from 0.1 V a side, the only difference). The machine was running other
developers' simulations beside these (a load of about 9 on 8 cores), which inflates every CPU figure
by an unknown share. Both rows are met at every corner. At slow the loaded curve leaves 7.75 GHz
76 MHz from the top of band 0, the highest band, and V_CE reaches 1.489 V against the 1.5 V rule.

| figure | typical | slow | fast |
|---|---|---|---|
| margin_7g50_mhz | 128.1 | 57.3 | 119.5 |
| band_7g50 | 4 | 1 | 7 |
| margin_7g75_mhz | 138.1 | 76.1 | 130.0 |
| band_7g75 | 2 | 0 | 5 |
| range of the 7.50 / 7.75 GHz band (MHz) | 257.7 / 278.8 | 241.1 / 253.0 | 277.6 / 295.8 |
| vctrl_7g75 (V) | 0.621 | 0.478 | 0.597 |
| kvco_7g75_mhz_per_v | -427 | -429 | -401 |
| step_mhz (between the two chosen bands) | 124.7 | 136.3 | 106.4 |
| amplitude_mv (differential peak at the 7.75 GHz point) | 583 | 651 | 605 |
| i_vcc_ma (tail, through the coil's centre tap) | 4.00 | 4.34 | 4.11 |
| tank_resistance_ohm | 114.4 | 117.8 | 115.5 |
| vce_max_v / vbc_max_v | 1.370 / 0.136 | 1.489 / 0.023 | 1.391 / 0.179 |
| ib_pin_v | 0.522 | 0.611 | 0.470 |
| drift_max_mhz (in any read cycle) | 0.53 | 0.43 | 0.54 |
| points run | 5 | 8 | 6 |
| cpu_s | 253 | 418 | 391 |

The lock bench at typical (`make bench B=lock C=typical`, commit 5f397e8, schematic) puts the whole
loop 0.20 MHz above the curve of that commit (loop_offset_mhz = +0.195), with VCTRL at lock 0.620 V
against the 0.618 V that the vco bench gave there. The current-pulse start of 1480909 reads 1.3 MHz
higher at band 2, 0.6 V (design failures, below), so against today's curve the loop should sit about
1.1 MHz below it; the lock bench was not run again to show it. At cad0daa, with VCTRL held by an
ideal source, it read -4.50 MHz. Before this bench the loop ran 35.9 MHz below the curve at typical (loop note). The lock bench was
not run at slow or fast.

Stress over the waveform, checked on the earlier bench at slow and fast, bands 0 and 7, both window ends:
- varactor |V_GS| stays at or below 1.22 V;
- an off bank switch sees V_GD down to -0.89 V and V_DS up to 0.56 V;
- an on switch sees V_GS of 1.26 V;
- the base never goes below the emitter (no reverse V_BE);
- the tail drain stays at 0.36-0.72 V.

## Design failures

- The first tank ran at 14.4 GHz. The device parasitics were far below the hand budget, and the band
  plan's capacitance ratio of 1.41 leaves most of the tank fixed. We added a MIM across the tank.
- The rfmode=1 varactor has a Q of only 4-12 at 7.75 GHz, from the model's gate and substrate
  resistances, and more fingers make it worse. We kept ng=2 with wide fingers and left the varactor
  a small share of the tank.
- An npn diode at IB reaches 0.84 V at -40 C, too close to the 0.9 V limit, and a single-emitter npn
  had a beta of about 90 at 2 mA. We use an nMOS diode at IB instead (0.47-0.58 V).
- An LV cascode cannot stand the emitter node, which reaches 1.65 V at fast, so we used a thick-oxide
  cascode. At 100 um it needed V_GS = 1.19 V, which left the tail at 0.28 V, in triode, giving
  3.66 mA. We widened it to 300 um and raised its gate to 0.67 VCC.
- With base_bias at 1.87 V, V_CE reached 1.58 V. Raising base_bias gave V_CE 1.47 V at slow but
  V_BC 0.404 V at fast (Nx=4); hot and cold corners pull apart. Nx=8 lowers the peak V_BE, and the
  window opened to V_CE 1.41 V at slow and V_BC 0.32 V at fast.
- A 0.2 V .ic kick stopped the fast corner (time step too small in the npn). The bench now kicks the
  tank with 60 fC from a 30 ps current pulse.
- At fast, 7.50 GHz first sat 47 MHz inside band 7: the plan was high. When the real next stages came
  in, presc45 loaded the tank about 22 fF a side more than its 15 fF share of the estimate, and
  cml_buf about 12 fF less. We moved the pad three times to re-centre the plan between slow and fast.

Failures of the bench itself, in the order met:

- The whole loop ran 29 to 37 MHz below this bench's curve at every corner (lock bench,
  loop_offset_mhz), so the band rows, the model's K_vco and lock voltage and the settling run's
  oscillator were all read off the wrong curve. The bench fed the tank an ideal 50 uA, held REF low,
  read 2.5 ns runs and left out the product's 12 fF wire estimate on TP and TN, which alone is worth
  about 36 MHz at 60 MHz for each 20 fF a side. The deck is now `pipwake.spice` itself with the blocks
  off the tank left out.
- The first such deck failed its operating point (singular matrix at the helper's UP node). The wire
  estimates on UP and DN stayed behind with pfd_dz and fll_cp gone, on nets with no other device.
  Kit buffers and capacitors left driving or loading nothing are now dropped with the blocks.
- A start from 0.25 V a side, to settle sooner, made the tank start about 70 MHz fast and still
  drift 5 MHz over 3 ns, as the bases' 10 kohm and 200 fF bias recovered from the overdrive. A start
  from 0.1 V a side, as the lock bench uses, settles to 0.2 MHz of the steady frequency by 1.7 ns.
- With VCTRL held by an ideal source, as the first cut of the new deck had it, the lock bench found
  the loop 4.50 MHz below the curve at typical (commit cad0daa). In the loop the varactors' current
  at the oscillator's harmonics gives VCTRL about 15 mV of ripple peak to peak through C2, and that
  lowers the mean frequency: at band 2, 0.6 V the product's filter with NZ set gave 7.75786 GHz
  against 7.76246 GHz with VCTRL held, at the same mean VCTRL. The bench now sets NZ and keeps the
  product's filter.
- At fast the start from 0.1 V a side, preset on TP and TN as the lock bench does, stopped on a time
  step too small in cml_buf's input npn 55 ps into the run (band 5, VCTRL 1.01 V), as the old bench's
  preset start once did. The tank is now started by a current pulse. At typical, band 2, 0.6 V it
  reads 7.75921 GHz against 7.75786 GHz from the preset start, with 0.43 MHz of drift left in the
  read cycle against 0.03 MHz: the pulse leaves the tank further from its final amplitude.
- With the divider's reset released at the operating point, presc45 did not run at all in the read
  cycle: swallow holds it in reset until it retimes the release on a REF edge, and restarts it on the
  next. Two REF pulses now come before the read cycle, and a point is refused unless the prescaler
  gives at least 6 edges in it. Held or dividing, the prescaler moved the frequency by under 0.1 MHz.
- The loaded tank costs 8 to 10 CPU seconds a nanosecond of loop at typical on an idle machine,
  nearly all of it device evaluation (spd about a third, presc45 and swallow about half), as much as
  the whole loop a step. Looser tolerances (reltol 2e-3, abstol 1e-10, vntol 1e-5) saved under 10 %.
  The old sweep of 48 points in runs of three REF cycles would have taken about 40 CPU minutes a
  corner, so each point now reads one REF cycle (5.9 ns of run) and the band search measures only
  the points the rows need.

## Open

- K_vco at the 7.75 GHz lock point read -482 MHz/V at typical on the old bench's curve, just past the
  +20 % bound (480); the loaded curve gives -425 MHz/V there, read on the line between two points. The
  slope peaks at -480 to -560 MHz/V in bands 0-2 at VCTRL 0.6-0.85 V and drops to -250 to -350
  below 0.37 V, where the first segment cannot be biased below VSS. The fix is a narrower third
  segment or biases spread to about 0, 0.3 and 0.6 V.
- At slow, bands 5-7 cover only 200-220 MHz against the plan's 225 MHz. They hold neither rate at
  slow.
- The amplitude is 0.28-0.31 V a side, below the interface's 0.5-0.7 V. With a Q = 10 coil of 0.6 nH
  and 4 mA, the tank gives about 115 ohm a side. More swing would break V_CE <= 1.5 V or
  V_BC <= 0.4 V while the centre tap sits at VCC.
- The trap's own frequency error at the 2.5 ps step is about -9 MHz at 7.75 GHz. At band 2, 0.6 V
  (typical, VCTRL held) a 1.25 ps step read 7.76920 GHz against 7.76246 GHz, and the error goes
  as the step squared (the trap's phase error per step gives -9.6 MHz). The lock bench runs the
  same step, so loop_offset_mhz does not see it, but the band edges and so the band rows carry it:
  the bands of the schematic sit about 9 MHz higher than the bench reads.
- sscp's output gate and fll_cp's drains on VCTRL are left out of the bench with their blocks. They
  add to C2 and so lower VCTRL's ripple a little.
- The bench now meets the plan's 8 CPU minutes (214, 275 and 220 s with 5, 7 and 5 points, table
  above), since the point at the lock went. It missed the earlier 4 minutes: 253, 418 and 391 CPU s
  at typical, slow and fast, with 5, 8 and 6 points. A point costs 45 to 60 CPU seconds, as the whole loop costs a step. Three attempts
  went into it: looser tolerances (under 10 %), one REF cycle a point with a search over window ends
  only (48 points down to 5 to 8), and placing the first band from one point at the start band's
  centre, which at typical also serves as the lock point. Fewer points would leave a rate's band
  unchecked or its lock point unread. The loop model, the pfd bench and the lock bench draw on the
  same points: the model's curves take about 11 points a corner, the pfd bench's K_vco about 7 (one
  at a time) and the lock bench's curve 7, where each took about 8 CPU seconds before.
- If VCTRL is driven to the VDD rail, segment 1 sees V_GS up to 1.45 V at fast. Inside the window it
  stays at 1.22 V or below.
- The bias block's IB moves by -24 % to +42 % over temperature, and the tail follows it. The bench
  now takes IB from the bias cell, but it has not been run at the temperature crossings.
