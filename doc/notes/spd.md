# Sampling phase detector and sub-sampling pump

## Design

The sampler AC-couples each tank node through 30 fF (cap_cmim) onto a 50 fF node biased at VCM
through 20 kohm of rppd. The 1:3.6 divider puts about 0.16 V peak a side into the 1.2 V domain and
loads the tank with about 24 fF a side. An 8 um LV nMOS switch tracks that node onto a 20 fF hold
cap during a window of about 170 ps that opens on the REF edge and closes about 450 ps after REF at
the spd pin. A dummy switch with its own 20 fF cap and a matching follower gate tracks the same node
in antiphase, so the tank sees the same load in track and in hold. The dummy closes about 20 ps after
the sample is taken, so its charge never reaches the hold cap. Own-well pMOS source followers at 20 uA
buffer the hold nodes onto SP and SN.

PUL comes from two bias-starved delays fed from IB. The first one gives the pump mirrors about
400 ps to settle after the sample, and the second sets T_p. The window comparators are two StrongARM
latches comparing SP with SN + V_w and SN with SP + V_w. Each V_w is the 20 uA follower current in
4.5 kohm of rppd between SPH and SP (or SNH and SN). The latches decide 200 ps after PUL ends, so
their kickback does not reach the pump. A kit flip-flop holds the sticky flag.

| port | dir | function |
|---|---|---|
| TP, TN | in | tank nodes, DC at VCC |
| REF | in | 250 MHz CMOS, sampled on its rising edge |
| SP, SN | out | held tank voltage, common mode about 0.6 V |
| PUL | out | pump pulse, CMOS, starts about 450 ps after the sample |
| WIN | out | high once any sample since the last clear had abs(SP - SN) > V_w |
| WCLR | in | high clears WIN (asynchronous) |
| EN | in | low: no sampling, no PUL, WIN held |
| IB | in | 50 uA from the bias block, into a 4/1 um nMOS diode |
| VCC, VDD, VSS | supply | VCC is not used inside (the tank is AC-coupled) |

WIN window: V_w = 76 mV (typical, schematic, 73 to 81 mV over the corners), about a third of the
measured A_s. The flag is taken
300 ps after REF falls, while the latches still hold their decision. WIN goes high when a sample
falls outside, and stays high until WCLR.

The pump is a degenerated nMOS pair (40 kohm rppd between the sources, 10 uA a side) on pMOS mirror
loads. Output legs of 1/20 of the mirror take the left current and, through an nMOS mirror, the
right current. Seven legs are fixed, and G0, G1 and G2 add 1, 2 and 5 legs. The code then gives
x0.7, 0.8, 0.9, 1.0, 1.2, 1.3, 1.4 and 1.5, with 011 = x1.0. The output is steered onto an inner node
during PUL, and otherwise into a dump node. A rail-to-rail unity-gain buffer holds the dump node at
VCTRL. The inner node reaches VCTRL through a thick-oxide transmission gate (100 um sg13_hv_nmos and
sg13_hv_pmos, the pMOS well on the inner node). With SLEEP high that gate opens, the inner node is
tied to the dump node, and the pump stops.

| port | dir | function |
|---|---|---|
| SP, SN | in | from spd |
| PUL | in | from spd |
| VCTRL | inout | loop filter node, current into it when SP > SN during PUL |
| G0, G1, G2 | in | g_m code, reset default 011 |
| EN | in | low: pump off, output steered to the dump node |
| SLEEP | in | high: VCTRL isolated by the thick-oxide gate, pump off |
| IB | in | 50 uA |

## Results

Bench sampler (benches/sampler.py): 7.75 GHz at 0.6 V peak a side, through 250 ohm a side. REF comes
through a kit buffer, and its delay steps by T_osc/16 every two REF cycles. The second cycle of each
step is measured, with WCLR pulsed 0.6 ns before its edge. The loop filter is R1, C1 and C2, with C1
held near 0.6 V through 10 kohm. Pump charge is the integral of the current into VCTRL over the
measured cycle. This equals the change of C1 V(c1) + C2 V(vctrl) plus the small current in the
holding resistor. The run starts from a supply ramp, without a DC point. All figures are from the
schematic at code 011, one run a corner through signoff sim.

| figure | typical | slow | fast |
|---|---|---|---|
| as_mv (held amplitude) | 236 | 285 | 275 |
| kss_ua_per_rad | 0.46 | 0.41 | 0.58 |
| gm_us | 17.7 | 15.0 | 25.3 |
| tp_ps | 425 | 438 | 395 |
| win_mv | 75.6 | 81.3 | 72.7 |
| win_errors (flag against abs(v) > V_w, 15 mV guard) | 0 | 0 | 0 |
| offset_ps (REF edge to tank crossing at zero pump charge) | 431 | 604 | 308 |
| sample_delay_ps (REF edge to sampling edge) | 454 | 639 | 329 |
| load_change_ff (track minus hold, a side) | -0.03 | -0.07 | 0.25 |
| load on the tank, a side (fF) | 23.8 | 25.9 | 21.7 |
| p_spd_mw (including the 50 uA of IB) | 0.32 | 0.29 | 0.36 |
| p_sscp_mw (including IB) | 0.12 | 0.11 | 0.13 |
| CPU (s) | 265 | 264 | 265 |

The load change comes from a least-squares fit of i = C dv/dt + G v to the tank pin current. One fit
is made over each track window and another over an equal span in hold. The largest difference is
0.25 fF (fast), which is 0.018 % of 1.4 pF. The charge kicks at the switch edges are left out of both
fits. The spur bench has to show them.

In sleep, with VCTRL held at 0.25, 0.6 and 0.95 V, the VCTRL pin carries 35, 1.5 and 64 pA (schematic,
fast process at 125 C, scratch deck, not a committed bench). With SLEEP low and PUL low, the
thin-oxide steering switch faces VCTRL, and the same deck gives 0.1 to 0.5 nA.

## Failures, causes and fixes

- The track window collapsed to a 21 ps, 0.6 V pulse. The kit NAND drove the switch drivers through
  an always-on pass gate, and that pass gate handed the 9 um driver gate load to the cell. We put a
  3/1.5 um inverter after the NAND and split the main and dummy paths after it.
- Both window comparators reported "outside" for equal inputs. Kickback reached the SPH and SNH inputs
  through the window resistors, so it was larger there than on SP and SN. We put 20 fF across each
  window resistor, used 1 um input pairs, and moved the decision to after PUL.
- PUL started before the sample was taken. The switch drivers put about 150 ps between the tapped
  "sampled" edge and the real sampling edge. PUL now starts from a first starved delay, about 450 ps
  after the sample.
- Comparator kickback at the end of PUL reached VCTRL while the sscp steering gate was still closing.
  The comparator clock now comes five buffers (200 ps) after PUL ends.
- WIN never set. The flip-flop clock came 100 ps after the comparator clock, and the latches take
  about 250 ps to resolve. The flip-flop is now clocked two buffers after the reset edge of the first
  starved delay, about 450 ps after REF falls, while the latches still hold.
- The 10/20 um thick-oxide gate had a dead zone mid-window. With 1.2 V gate drive and a thick-oxide
  threshold near 0.7 V, both halves sit near threshold at VCTRL = 0.6 V. The inner node lagged VCTRL by
  40 mV, and the pump charge leaked in over the whole cycle. We use 100 um devices and put the pMOS
  well on the inner node, which removes its body effect. The inner node now follows VCTRL within
  0.5 mV.
- The dump buffer lost the headroom of both tails mid-window at 5 uA. Tails are now 10 uA and the
  pairs and loads are wide. The remaining error is +10 mV at 0.25 V and -26 mV at 0.95 V, because the
  buffer also carries the legs' imbalance current.
- Bench: ngspice ignored .ic on the filter when it solved the DC point, which put VCTRL at the pump's
  own balance of 0.45 V. C1 is now also held at 0.6 V through 10 kohm, and the charge is taken from
  the ammeter.
- Bench: the DC point failed at the slow corner, and node sets that fixed slow broke fast. With REF
  low, the hold nodes float. The run now starts from a 1 ns supply ramp with uic, with the filter
  caps' inner nodes set by .ic as well (the first try left them at 0 V).
- Bench: WIN was read 0.7 ns after REF fell, which is before the flag clock at the slow corner. It is
  now read 3.3 ns after the edge, and WCLR follows at 3.4 ns.
- Bench: with one REF cycle a step, the charge depended on the previous step's sample (a hysteresis of
  about 0.7 fC between the rising and falling branches). Two cycles a step halve it, at 265 s a
  corner. Three REF cycles a step at about 6.5 ms a time step would have taken 12 minutes.

## Open

- K_ss is 0.46 uA/rad at typical against 0.62, and spans 0.41 to 0.58 over the corners. A_s is 236 mV
  against 300, and g_m is 15 to 25 uS against 21. The g_m spread over corners is wider than the loop's
  spread budget.
- The pump charge per cycle has an offset of about -0.7 fC with the held voltage at zero, so the
  charge crosses zero at a held voltage of about +110 mV (typical). A loop would lock about 28 degrees
  from the tank crossing, where the slope is lower. Some memory of the previous sample is left. We
  suspect the pump mirrors (30 um^2 of pMOS gate at 10 uA, time constant near 0.8 ns) and the extra
  mirror in the nMOS path. Together they turn the
  common-mode step at each sample into a differential current during PUL. Next: smaller, faster mirror
  units, PUL later in the cycle, and the coupling divider set for 300 mV.
- The legs are unbalanced by about 0.6 uA at VCTRL = 0.6 V, and more near the window edges, because
  the pMOS legs lose headroom.
- The sampling edge is about 450 ps after REF through ten gates. The path is only a static offset,
  but its spread over corners moves the static phase.

## Second cut

The sections above describe the first cut; where they differ, this section holds. The first cut missed the loop-gain budget, put an offset charge on VCTRL and carried part of each sample
into the next cycle. The tank now swings about 0.29 V peak a side (vco note), so the bench drives 0.29 V
and the sampler couples more of it. Port lists are unchanged.

### What changed in spd

- Coupling: 50 fF (cap_cmim) from each tank node onto a node with no added capacitance. The 10 fF hold
  cap, the two 5 um switches and the bias resistor make up the rest of that node (about 25 fF). About
  0.6 of the tank swing reaches the hold cap, and A_s is 0.52 of the differential tank peak once the
  follower is counted. The tank load is 20 fF a side (was 24 fF).
- Bias resistor from 20 kohm to 3 kohm, and the hold caps from 20 fF to 10 fF (kT/C 0.64 mV). See the
  failures below for the reason.
- PUL starts about 1.1 ns after the sample (was 0.45 ns): the first starved delay has 28 fF instead of
  7 fF. The pump mirrors settle in that time.
- T_p comes from an R C (19 kohm rppd discharging the 10 fF cap and the gates on it) and no longer from a
  starved current. It spreads as R C over the corners, which offsets most of the spread of g_m (about
  1/R with a 2/g_m part that grows when hot); see the figures.
- WIN: each StrongARM output now drives a set-reset latch of two kit NAND gates. The latch holds the
  decision through the precharge. The flag flip-flop is clocked on the next REF edge (REF AND EN,
  through a buffer), with almost a whole cycle of margin on both sides at every corner. WIN therefore
  shows a sample one REF edge later. Its meaning is unchanged: it is set by any sample outside the
  window, is held until WCLR, and low is good. As before, EN low stops the flag clock, so WIN is held.

### What changed in sscp

- Transconductor: a wide input pair (10/0.3 um, near weak inversion) with 41 kohm of rppd between the
  sources. At typical 1/g_m is 59 kohm, so the pair's 2/g_m (about 11 kohm, raised by body effect) and
  the mirror losses make up the other 30 %.
- Mirrors: units of 0.5/0.5 um pMOS and 0.3/0.5 um nMOS, with 20 units on each diode (was 1/1 um with
  30 um^2 of gate). The output legs are 1/20 of the diode each (code 011 = 10 legs = x1.0, standing
  current 5 uA). MP3 copies the right side into the nMOS diode MN3. The gate of MN3 is driven by an
  nMOS follower (MNF, about 2 uA), so that the drain of MN3 sits near 0.6 V, as the legs do at VCTRL
  = 0.6 V. This also puts MP3 near the drain voltage of MP2. The follower width nulls the charge at
  zero held voltage.
- Steering: 0.3/0.13 um nMOS and own-well pMOS switches go straight onto VCTRL, or onto the dump node,
  which has the same resistance, so the out node does not jump when the current is switched. The
  thick-oxide transmission gate and its inner node are gone (see the failures). In sleep the pump is
  off (the enable nMOS opens the tails) and out rests on the dump node. The off switch then has only
  the buffer's error across it.
- Dump buffer: tails at 20 uA (were 10 uA). The pairs and loads are as before.
- The internal nets g0, g1, g2 and sleep were renamed (code0 to code2, and the sleep inverters were
  removed). SPICE folds case, so those nets were the same nodes as the ports G0, G1, G2 and SLEEP, and
  each port was driven by its own local inverter pair.

### Bench changes (benches/sampler.py)

The tank is 0.29 V peak a side. START is 4 cycles, since the first measured step of a 3-cycle start
was not yet settled after the supply ramp. The bench now uses read_wrdata, crossings and
fit_sine_phase from sim/measure.py. WIN is read 1.5 ns after the REF edge that follows the measured
sample. New figures:
- charge_offset_fc: charge per cycle at zero held voltage, from a straight-line fit of charge
  against held voltage over the inner points (abs(v) < 0.6 A_s);
- zero_held_mv: the held voltage at which that line crosses zero;
- memory_fc: the largest difference, over the inner points, between the first and second cycle of a
  step. The held voltage steps by about 120 mV between adjacent steps near the zero crossing, which is
  about 1 fC of charge.

### Failures, causes and fixes (second cut)

- The sampled value carried about 16 % of the previous sample (18 mV out of a 115 mV step). When the
  switch closes, the hold cap shares its old charge with the coupling node, and the 20 kohm bias
  needed about 2 ns to clear it. We now use 3 kohm (tau about 0.2 ns against the 170 ps track window)
  and a 10 fF hold cap. The carry-over is now 3 to 5 mV. Through the 50 fF, the resistor loads the
  tank with about 7 kohm a side at 7.75 GHz (14 kohm across the tank), about 2 % of the tank loss.
- The pump delivered most of its charge after PUL had ended. The tail lasted 3 ns, so part of each
  cycle's charge fell into the next cycle. The pulse went onto the inner node, which carries the
  capacitance of the 100 um thick-oxide gate (about 0.5 pF), and that gate, barely on mid-window,
  passed the charge on to VCTRL only slowly. A 2/4 um thin-oxide bypass did not help. We removed the
  thick-oxide gate and steer straight onto VCTRL with 0.3 um switches. In sleep (fast, 125 C, scratch
  deck) the VCTRL pin now carries -37, -8 and +38 pA at 0.25, 0.6 and 0.95 V (was 35, 1.5 and 64 pA
  with the thick-oxide gate). R6 asks for thick-oxide switches to meet 0.5 nA; the thin 0.3 um switches
  meet it by a factor of 13, because they have only the buffer's few millivolts across them.
- The 1 um mirror units (L 1 um) left about a third of the previous sample in the current 1.1 ns
  later (scratch transient, held voltage stepped by 60 mV). 0.5 um units settle in that time.
  The cost is a steeper standing imbalance against VCTRL (see open items).
- Larger steering switches injected more charge: -0.16 fC a cycle at 0.5 um, -0.27 fC at 1 um, and
  -0.03 fC at 0.3 um with an own-well pMOS. The follower width (1.5 um) trims the remainder to zero.
- Wide, long (1 um) pairs and loads in the dump buffer moved its mirror pole near 1 GHz. Its output then
  settled over several nanoseconds, and the tail nodes coupled charge into VCTRL through the gates of
  the pairs. We went back to 0.5 um devices. A 100 kohm resistor in front of the buffer gates was also
  tried, and it made the carry-over worse.
- T_p from a resistor: the first value (33 kohm) gave 711 ps, not 415 ps (and 891 ps at slow), because
  gate delays and parasitics add to the R C. At slow the long PUL pushed the comparator clock into the
  reset that follows the falling REF edge, and 9 of 16 flags were wrong. With 19 kohm T_p is 491 ps
  (614 ps at slow) and the flags are right at every corner. We then set g_m with the degeneration
  (41 kohm) instead of shortening T_p further, which would make fixed gate delays a larger share of it.
- Bench: ngspice keeps the case of vector names in the wrdata header, so the analysis now reads the
  columns in lower case.

### Figures (bench sampler, schematic, code 011, one run a corner through signoff sim)

Tank 0.29 V peak a side through 250 ohm, IB 50 uA from the bench.

| figure | typical | slow | fast |
|---|---|---|---|
| as_mv | 300.9 | 318.7 | 327.3 |
| kss_ua_per_rad | 0.621 | 0.687 (x1.11) | 0.658 (x1.06) |
| gm_us | 16.9 | 14.1 | 21.2 |
| tp_ps | 491 | 614 | 386 |
| charge_offset_fc | +0.014 | -0.016 | -0.022 |
| zero_held_mv | -1.7 | +1.8 | +2.8 |
| memory_fc | 0.14 | 0.34 | 0.13 |
| win_mv | 76.3 | 82.3 | 73.2 |
| win_errors | 0 | 0 | 0 |
| offset_ps | 450 | 629 | 325 |
| sample_delay_ps | 460 | 648 | 333 |
| load_change_ff | -0.05 | -0.10 | 0.88 |
| load_ff (a side) | 20.1 | 20.8 | 19.2 |
| p_spd_mw | 0.315 | 0.286 | 0.351 |
| p_sscp_mw | 0.143 | 0.132 | 0.156 |
| CPU (s) | 260 | 260 | 260 |

K_ss = A_s g_m T_p / T_ref checks against the fitted slope: 0.301 V x 16.9 uS x 491 ps / 4 ns =
0.62 uA/rad. g_m alone spreads x0.83 to x1.25. T_p (R C) spreads x1.25 to x0.79 the other way, and
A_s rises 6 to 9 % at both corners. The largest load change, 0.88 fF (fast), is 0.06 % of 1.4 pF.

Scratch decks (not committed benches), sscp alone, typical unless stated:
- Standing current into VCTRL with PUL high and SP = SN = 0.6 V (DC): -1.07, -0.51, -0.02, +0.40 and
  +0.62 uA at VCTRL 0.25, 0.45, 0.65, 0.85 and 0.95 V (negative: sourced into VCTRL). Near 0.6 V the
  charge of the steering switches cancels it, and a cycle nets +0.003 fC. With the held voltage
  stepped by 60 mV 1.1 ns before PUL, the first cycle after a step gives 0.453 fC and the second
  0.448 fC (-0.458 and -0.449 fC for the step down).
- Dump node minus VCTRL (DC, no dump current): +10.0, +4.5, -4.1, -10.5 and -15.6 mV at 0.25, 0.45,
  0.65, 0.85 and 0.95 V.
- Sleep, fast process at 125 C: -37, -8 and +38 pA on the VCTRL pin at 0.25, 0.6 and 0.95 V.

### Open (second cut)

- Charge offset against VCTRL: the standing imbalance of the legs (L 0.5 um) moves the zero of the
  charge by about +45 mV of held voltage at VCTRL = 0.25 V and -35 mV at 0.95 V. That is about 8
  degrees, or 3 ps of static phase, at the window ends. Longer legs would bring back the memory unless
  PUL moves later again.
- The dump buffer is a single-stage follower with a loop gain near 30. It stays within 4.5 mV over 0.45
  to 0.65 V, but is 10 mV off at 0.25 V and 16 mV off at 0.95 V. It needs a second gain stage.
- Memory at slow is 0.34 fC against about 1 fC of step (the mirrors are slower hot). Where it stays
  under a third of the last sample, it costs the loop about 1 degree at a 3 MHz crossover.
- The bench feeds IB at a fixed 50 uA. The bias block gives 49.3, 59.9 and 46.1 uA (typical, slow,
  fast; bias note), which moves the 2/g_m part of g_m. T_p no longer depends on IB. This should be run
  in the loop benches.
- g_m 17 uS and T_p 0.12 T_ref depart from the plan's 21 uS and 0.1 T_ref; their product is the
  budgeted one. The oscillator's amplitude spread (566 to 620 mV) adds about +-5 % to A_s in the loop.
- R6 asked for thick-oxide isolation on VCTRL. The thin-oxide steering switches meet the 0.5 nA number
  with the margin above, but the lead should accept the change or the review should be amended.

## Third cut: T_p at 0.1 T_ref

Failure: in the CI run of 2da3de8 the loop model's bandwidth at slow came out at 5.49 and 5.14 MHz
(7.50 and 7.75 GHz) against the 5 MHz limit, a row met before (model note).

Cause: K_ss is now read as the slope of the measured charge curve at its stable zero, not from a sine
fit. The curve is flatter at its peaks than a sine, so its slope at the zero is 12 to 25 % above the
sine's (12 REF delays, fits of three to five harmonics and a periodic spline agree within 4 %). At
the lock point, with the bias cell's currents and the loaded tank's swing, K_ss came out at 0.688 and
0.748 uA/rad at typical and 0.995 and 0.948 uA/rad at slow, against the plan's 0.62. g_m T_p itself
stays flat over the corners (8.3, 8.7 and 8.2 fC/V in the sampler bench at typical, slow and fast);
the spread is R1 (+14 % at slow), the held swing and the curve's shape. With T_p 491 ps, 0.12 T_ref,
the whole loop gain sat about 20 % above the plan's.

Fix: RP from 19 to 14 kohm (27 um), which puts T_p at the plan's 0.1 T_ref. Scratch runs of the model's
sampler deck at 7.50 GHz, the lock point and the bias cell's currents (the model run of 2da3de8's decks
with only RP changed):

| RP length | T_p typical | K_ss typical | T_p slow | K_ss slow |
|---|---|---|---|---|
| 36.6 um (before) | 491 ps | 0.688 uA/rad | 613 ps | 0.995 uA/rad |
| 30 um | 428 ps | 0.595 uA/rad | 534 ps | 0.867 uA/rad |
| 26 um | 387 ps | 0.536 uA/rad | 483 ps | 0.784 uA/rad |

T_p moves 10 ps a micrometre, and K_ss follows T_p (K_ss / T_p stays within 1 %). The slow-to-typical
ratio of T_p stays at 1.25: the gate delays' share does not change it. The loop gain then drops about
20 % at every corner, which the linear model (the fitted filters of 2da3de8) puts at 4.6 and 4.3 MHz
at slow, 2.7 and 3.0 MHz at fast with 1.26 dB of peaking.

## Cost of the sampler bench

The sampler bench (rows sampler_gain and sampler_window_flag) now steps REF through 12 delays
instead of 16, after two warm-up cycles from power-up instead of four, at a largest step of 3 ps
instead of 2 ps, the step the loop model's sampler runs have used at every corner. That is 27 REF
cycles of run against 37. Its `cpu_s` is the script's own CPU and its ngspice runs.

| figure | typical | slow | fast |
|---|---|---|---|
| kss_ua_per_rad (limits 0.47 to 0.87) | 0.597 | 0.680 | 0.609 |
| win_errors | 0 | 0 | 0 |
| as_mv | 300.8 | 317.2 | 327.0 |
| tp_ps | 397.3 | 497.4 | 312.9 |
| win_mv | 73.8 | 79.0 | 71.4 |
| memory_fc | 0.13 | 0.34 | 0.15 |
| cpu_s | 173 | 200 | 194 |

These are `signoff sim signoff/pipwake.toml sampler --corner C` on the tree of 3aa4541
(schematic), with two or three other helpers' runs beside them. The same bench with 16 delays
took 280 to 336 CPU s in the CI run of e8a9199, and with 12 delays but four warm-up cycles and a
2 ps step 319 s at typical here (K_ss 0.589 uA/rad, so the shorter warm-up and the larger step
move K_ss by 1.4 %). With 8 delays a sweep can leave only the two samples near zero inside 0.6 of
the swing, too close together for the g_m slope, so the slope now takes at least the four samples
nearest zero.

## Sampler bench from the bias cell (tried, not kept)

The sampler bench feeds spd and sscp from current sources. With the bias cell on the bench's
ramped supplies instead (bench sampler at slow, tree of 5274c07), the cell's currents were still
rising over the first 50 ns while the sweep reads from 8 ns, so the charge curve crossed zero
upwards twice a period and the bench stopped. The sweep needs a start after the cell settles, which
the model's sampler runs, sharing the deck, do not want to pay for (pending sampler_bias).
