# Loop model

## What is built

Bench `model` (`python3 benches/corner.py model`) measures, at the corner it is given and at each
output rate, every parameter of the plan's loop budget, and reads bandwidth and peaking off the
linear phase model in `model/loop.py`:

    G(s) = K_ss Z(s) 2 pi K_vco / s,   H(s) = G / (1 + G)
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

| parameter | measured by | run |
|---|---|---|
| band, K_vco at the lock point, tank amplitude a side | vco bench points (`vco.lock_curves`): the band search's window ends, then two inner points 0.15 V apart about the 7.75 GHz lock point, a cubic through that band's four or more points; the 7.50 GHz band from its window ends and the 7.75 GHz band's shape by the bank's law (below) | `vco/` |
| K_ss, T_p, g_m, the sampler's curve | the sampler bench's deck (spd and sscp, code 011) on a sine tank of the rate's frequency and the amplitude above, behind the tank's 115 ohm a side, the filter at the rate's lock voltage and spd and sscp fed the bias cell's currents at the corner, REF stepped through 8 delays over one oscillator period, two cycles each after two cycles from power-up; the charge a cycle against phase is fitted with three harmonics, and K_ss is its slope at the stable zero over T_ref | `sampler_7g50/`, `sampler_7g75/` |
| the helper's law | pfd_dz swept through DZ_h and DZ_f (dead zones, and HACT's and FLAG's own thresholds, each side), in two runs near the thresholds (Cheaper block runs, below); pfd_dz into fll_cp and the lpf cell with the error at DZ_h and one 3 ps step beyond on each side, the charge of the first pulse that passes (its REF window, less the idle charge of the two cycles before) | `helper/` |
| R1, C1, C2 | AC run of VCTRL's impedance with everything that loads it: the lpf cell, the vco cell's six varactors with their coupling caps and bias network, sscp and fll_cp idle (enabled, no pulse, sscp's inputs at the held common mode, both fed by the bias cell) and the product's 15 fF wire estimate, biased at the lock point through a 1 GH choke; a first guess as before (C1 + C2 from 1 kHz, C2 from the top decade, R1 about the zero), then R1, C1 and C2 fitted to log Z from 10 kHz to 100 MHz by least squares; the bench fails if the fit misses the measured impedance by more than 5 % there | `filter_7g50/`, `filter_7g75/` |

The model is continuous. Sampling once a REF cycle adds about 2 degrees of lag at a 3 MHz
crossover, which it leaves out. `tests/test_loop.py` checks the equations against the plan's
nominal figures (crossover 2.15 MHz, phase margin 71 degrees, bandwidth 3.0 MHz, peaking 0.9 dB).

## Time-domain model

`model/timedomain.py` writes an ngspice deck on a reference-cycle scale and runs it; its two
Verilog-A files are compiled by OpenVAF into the run's folder on every run and loaded with
`pre_osdi`:

- `model/oscillator.va`: the excess phase against M f_ref, `d(phase)/dt = 2 pi (f(B, VCTRL) -
  M f_ref)`, with f a cubic per band from the vco points (its end slopes outside the fitted range)
  and the load on VCTRL besides the filter (c_load: varactors, both pumps, wire). OpenVAF takes no parameter arrays, so each of the
  eight bands has its own seven parameters.
- `model/filter.va`: R1 in series with C1, C2 across, at the lpf cell's fitted values.
- ngspice behavioural elements for what holds a sample or an event. The sampler holds, at each
  REF edge, the measured charge a cycle at the oscillator's lead from the rest, and pumps that
  charge scaled by g_m(code)/g_m(011) about the pump's own charge offset, spread over T_p. The
  helper PFD holds the edge's time error, less helper_offset, and folds it into one REF period
  with a master-slave wrap count (a tri-state PFD keeps its sign through a frequency offset).
  Past the dead zone (DZ_h, or DZ_f with DZSEL high) it pumps the measured held charge of that
  side plus I_fll for the error beyond, as the pfd bench finds the cell does: its shortest pulse
  is held to about 400 ps, so the first pulse past DZ_h moves 17 to 19 fC and not I_fll times
  the few picoseconds of error. HACT and FLAG set at their own measured thresholds on each side,
  are sticky, and are cleared by CLR.
- A parameter set without a measured curve or law (the tests' synthetic loops) falls back to
  K_ss T_ref sin(theta), no held charge, and HACT and FLAG at DZ_h and DZ_f.

20 us of loop takes about 4 CPU seconds. `tests/test_timedomain.py` checks the model against the
linear model (at nominal it settles a 10 ps step in 0.558 us with 8.79 % overshoot, the linear
model 0.556 us and 8.78 %), the dead zones, the sticky flags and the wrap.

Every parameter is measured at the corner by bench `model` (and at 7.75 GHz by bench `settle` and
`make acquire`), one function for all, `measure_model` in `benches/corner.py`, and printed. At typical
and 7.75 GHz (`settling_blocks` of `benches/corner.py` at 7482a0f, run by hand on signoff's typical
header and cells, schematic):

| parameter | value | from |
|---|---|---|
| band, VCTRL at lock, K_vco | 2, 0.696 V, -463.7 MHz/V | vco points |
| c_load | 0.616 pF (the varactors alone 0.38 pF) | filter AC runs with and without the loads |
| R1, C1, C2 (lpf cell alone) | 9.013 kohm, 56.38 pF, 1.607 pF | lpf AC run |
| R1, C1, C2 (everything on VCTRL, for the linear model) | 8.628 kohm, 56.65 pF, 2.224 pF, misfit 3.2 % | loaded AC run |
| K_ss | 0.784 uA/rad (a sine through the same points gives 0.67) | sampler deck, 12 REF delays |
| the sampler's charge a cycle, largest either way | +2.48 / -2.65 fC | sampler deck |
| T_p, charge offset | 490.9 ps, -0.150 fC | sampler deck |
| g_m by code 0 to 7, against 011 | 0.708, 0.806, 0.903, 1, 1.188, 1.284, 1.380, 1.475 | sscp alone at the sampler's common mode |
| I_fll | 66.15 uA | pfd_dz and fll_cp at the lock point |
| DZ_h, DZ_f (mean of the sides) | 24, 220 ps | pfd_dz swept |
| HACT's threshold (lead / lag), FLAG's | 24 / 24 ps, 208 / 200 ps | pfd_dz swept |
| held charge of the first pulse past DZ_h (lead, DN / lag, UP) | 18.55 / 16.87 fC | pfd_dz into fll_cp and the filter |
| replica, divider latency | 506.2 ps, 491.6 ps | pfd_dz, divider deck |
| helper_offset | -47.2 ps | below |
| crossover, phase margin | 2.88 MHz, 65.1 degrees | linear model |

The sine fit of the sampler's charge, which the model used before, read K_ss 15 to 18 % low at
the rest point and the peaks 5 to 10 % high: the measured curve is steeper at its zero and flatter
at its peaks (three harmonics leave 0.04 fC of residual on the sampler bench's 16 points, a sine
0.23 fC). The loaded filter's C2 at the loop's frequencies holds 0.17 pF more than the varactors
alone give, half of it behind the pumps' internal resistances, so C2 from the top decade alone
read 2.17 pF and missed the impedance by 5.8 % near 10 MHz; the least-squares fit reads 2.22 pF.

helper_offset is where the helper balances less where the sampler rests, as the time of the
oscillator's rising crossing after REF. The helper balances with the crossing replica - latency
after REF, 506.2 - 491.6 = 14.6 ps; the sampler rests with it 448.9 ps after REF (the sampler deck's
offset, at the curve's rising zero); 14.6 - 448.9 = -434.3 ps, which is -47.2 ps once wrapped into
half a period (129.0 ps at 7.75 GHz). The sampler's unstable zero, about half a period from the
stable one, then lies some 17 ps from the helper's balance, inside DZ_h (24 ps). A loop left at the
helper's balance at 7.75 GHz can therefore hand over to a sampler sitting near its unstable zero,
and relies on the sampler's own drift off it. The whole transistor loop puts the two 15 to 20 ps
further apart still (settling note).

The bench took 525 CPU s at typical in that run (it was 1028 s with two sampler runs of 6 minutes;
the sweep of 8 REF delays 4 ps apart took it to 505 s). Still open: the logic through Verilator, and
the noise budget.

## Results

Schematic netlists, `signoff sim signoff/pipwake.toml model --corner C` at the commit that added the
bench. K_vco is negative (the frequency falls as VCTRL rises); the model takes its magnitude.

| figure | typical 7.50 / 7.75 GHz | slow 7.50 / 7.75 | fast 7.50 / 7.75 |
|---|---|---|---|
| band | 4 / 2 | 2 / 0 | 7 / 5 |
| VCTRL at lock (V) | 0.696 / 0.696 | 0.485 / 0.548 | 0.771 / 0.684 |
| K_vco (MHz/V) | -424 / -464 | -389 / -450 | -400 / -441 |
| tank amplitude a side (mV) | 277 / 290 | 266 / 279 | 291 / 308 |
| K_ss (uA/rad) | 0.606 / 0.639 | 0.671 / 0.688 | 0.683 / 0.710 |
| T_p (ps), g_m (uS) | 491, 16.9 | 614, 14.0 | 386, 21.1 |
| R1 (kohm), C1 (pF), C2 (pF) | 9.01, 56.4, 1.86 | 10.11, 62.0, 2.01 | 8.03, 50.8, 1.70 |
| crossover (MHz), phase margin | 2.21, 69.3 / 2.52, 68.5 | 2.46, 67.2 / 2.87, 65.4 | 2.13, 69.6 / 2.42, 69.4 |
| bandwidth (MHz), limits 2 to 5 | 3.16 / 3.68 | 3.69 / 4.42 | 2.96 / 3.42 |
| peaking (dB), at most 1.5 | 0.91 / 0.82 | 0.71 / 0.64 | 1.12 / 1.01 |
| CPU | 1028 s | 1036 s | 1089 s |

With K_ss at the lock voltage and the bias cell's currents (`signoff sim` with the code of
72152fd at typical and fast, 48f5824 at slow), bandwidth is 3.32 / 3.86 MHz (typical), 3.57 / 4.36
(slow), 3.11 / 3.46 (fast), and peaking 0.88 / 0.80, 0.73 / 0.64, 1.08 / 1.00 dB; K_ss at
7.50 / 7.75 GHz is 0.635 / 0.669 uA/rad (typical), 0.650 / 0.679 (slow), 0.716 / 0.719 (fast). The
bench took 583 s of CPU at typical and 609 s at fast in those runs, with other runs beside them.
The table above is from the earlier runs.

The slow corner's higher K_ss (a longer pulse T_p against a lower g_m) and larger filter capacitors
leave the widest bandwidth, 4.42 MHz at 7.75 GHz, 0.58 MHz inside the limit. The fast corner's
smaller R1 and C1 give the most peaking, 1.12 dB at 7.50 GHz.

The bench took 14 to 15 CPU minutes a corner in the CI run of 2f2d004 (856, 861 and 891 s) and
32 to 36 since the loaded vco points, the 12-delay sweeps and the cold starts came in. Its cost
now is in the section below.

## Failure: bandwidth above 5 MHz at slow

The CI run of 2da3de8 (`.ci/run` on a fresh clone) read bandwidth 5.49 / 5.14 MHz at slow (7.50 /
7.75 GHz), peaking 1.09 / 0.89 dB, against the row's 5 MHz, which it had met before (4.36 MHz at
7.75 GHz). Typical gave 3.58 / 4.29 MHz and fast 3.41 / 3.77 MHz. Two changes of that landing
move it together:

- K_ss is now the slope of the sampler's measured curve at its rest, which the sine fit read
  15 to 18 % low.
- The vco bench now loads the tank as the product does. At slow, 7.50 GHz moved from band 2 at
  0.485 V to band 1 at 0.745 V, and the tank swings 321 mV a side at 7.75 GHz against 279.

The sampler's run at the higher lock voltage and swing gives K_ss 0.995 / 0.948 uA/rad at slow,
against 0.789 / 0.824 in the run of ad509fe. The crossover is then 3.40 MHz with 54 degrees of
margin at 7.50 GHz.

The loop's gain must come down by about 12 % at slow without leaving 2 MHz at fast (3.41 MHz
there). Two ways to do it:

- a sampler gain that does not rise with the tank's swing at slow;
- a smaller R1, which costs peaking, 1.09 dB at fast and limit 1.5.

Fix, a third way: the sampler's pulse T_p was 491 ps at typical, 0.12 T_ref, against the plan's
0.1 T_ref, so the whole loop gain sat about 20 % above the plan's at every corner. RP in spd went
from 19 to 14 kohm (spd note, Third cut), which puts T_p near 400 ps and K_ss about 20 % lower; a
lower loop gain also moves the crossover towards the filter's zero-pole centre at slow, where the
phase margin rises. Bench `model` at slow (`make bench B=model C=slow` on the tree of 6f5f0e3,
schematic): K_ss 0.805 / 0.753 uA/rad, T_p 496 ps, crossover 2.88 / 2.71 MHz with 57 / 60 degrees,
bandwidth 4.62 / 4.23 MHz and peaking 0.84 / 0.77 dB, 1530 CPU s. The same bench at the other
corners, one at a time on the same tree:

| corner | T_p | K_ss 7.50 / 7.75 GHz | crossover | phase margin | bandwidth | peaking | cpu_s |
|---|---|---|---|---|---|---|---|
| typical | 397 ps | 0.551 / 0.600 uA/rad | 1.96 / 2.30 MHz | 67.7 / 66.9 deg | 2.84 / 3.41 MHz | 1.03 / 0.92 dB | 1231 |
| slow | 496 ps | 0.805 / 0.753 | 2.88 / 2.71 | 57.5 / 59.9 | 4.62 / 4.23 | 0.84 / 0.77 | 1530 |
| fast | 315 ps | 0.624 / 0.637 | 1.92 / 2.07 | 67.3 / 65.4 | 2.76 / 3.06 | 1.25 / 1.20 | 1481 |

The model's 10 ps step at typical now overshoots 9.9 / 9.4 %, the plan's 10 %. The linear model of
2da3de8's fitted filters with K_ss scaled by 0.8 had put fast at 2.7 / 3.0 MHz with 1.26 / 1.21 dB.

## Only what the rows need

Bench model's rows are bandwidth and peaking at both rates and the cold start. It now measures:

- the oscillator at the fewest points that fit K_vco, the lock voltage and the bank's law
  (`vco.lock_curves`): the band search's window ends, and two inner points 0.15 V apart about the
  7.75 GHz lock point, where the search's centre point serves as one of them when it lies within
  80 mV of the lock. The 7.75 GHz band gets a cubic through its four or more points. The 7.50 GHz
  band keeps its two window ends and takes its shape from the 7.75 GHz band by the bank's law
  (`fit.fit_by_law`): k(V), the step in 1/f^2 a code, is the straight line through the two ends,
  and the band's curve is 1/f^2 = 1/f_7g75(V)^2 + (b - r) k(V) on nine control voltages;
- the sampler at 8 REF delays, after two warm-up cycles, three harmonics through the charge;
- the filter, the g_m codes and the helper's law as before, and the divider's latency once, at
  7.75 GHz (below).

The check point on the next faster band went. The law is still checked against every point the
band search measured on a band the model does not fit (`bank_law_miss_mhz`). On the typical run
below, the law through the 7.50 GHz band's ends alone missed a point that band had at 0.599 V by
0.84 MHz, and moved the lock voltage by 2 mV and K_vco by 0.15 % against a law through three
points, so the band's own lock point was dropped.

Runs: `signoff sim signoff/pipwake.toml model --corner C --out ...` on the tree of 3aa4541
(schematic, two or three other helpers' runs beside each). The 7.75 GHz band is the one measured
at four points, the 7.50 GHz band the one built by the law.

| figure | typical 7.50 / 7.75 GHz | slow 7.50 / 7.75 | fast 7.50 / 7.75 |
|---|---|---|---|
| band, VCTRL at lock (V) | 4, 0.621 / 2, 0.620 | 1, 0.735 / 0, 0.483 | 7, 0.698 / 5, 0.598 |
| K_vco (MHz/V) | -419.3 / -454.7 | -421.7 / -440.1 | -364.6 / -380.4 |
| K_ss (uA/rad), T_p (ps) | 0.539 / 0.594, 397 | 0.794 / 0.727, 496 | 0.621 / 0.640, 315 |
| crossover (MHz), phase margin (deg) | 1.91, 67.8 / 2.24, 67.0 | 2.85, 57.8 / 2.74, 59.7 | 1.73, 67.0 / 1.85, 65.5 |
| bw_mhz (2 to 5) | 2.76 / 3.32 | 4.57 / 4.29 | 2.46 / 2.71 |
| peaking_db (at most 1.5) | 1.05 / 0.93 | 0.83 / 0.78 | 1.36 / 1.31 |
| cold_lock (us), bands kept | 13.19 / 12.97, 4 / 2 | 12.50 / 11.15, 1 / 0 | 12.70 / 11.52, 7 / 5 |
| bank_law_miss_mhz | not printed (no point off the two bands) | 4.66 | 8.35 |
| vco points | 6 | 9 | 7 |

Every row is met at every corner. At fast the bandwidth is 0.3 MHz lower and the peaking 0.11 dB
higher than in the runs of 6f5f0e3 (2.76 / 3.06 MHz, 1.25 / 1.20 dB), because K_vco reads lower:
the two points about the 7.75 GHz lock give -379.6 MHz/V between them, and the line through band
5's ends -388, against the cubic of those runs. The figure now comes from points that straddle the
lock, so we take it as the better one.

The bench's CPU by stage (`cpu_<stage>_s`, the script and its ngspice runs):

| stage | typical | slow | fast |
|---|---|---|---|
| oscillator | 274 | 279 | 295 |
| sampler, both rates | 350 | 281 | 263 |
| helper (`pfd.helper`) | 241 | 203 | 177 |
| divider latency, both rates (`divider.latency`) | 232 | 163 | 203 |
| filter and g_m codes | 8 | 6 | 7 |
| model: logic build, two steps, two cold starts | 94 | 85 | 86 |
| cpu_s | 1200 | 1017 | 1031 |

Against the plan's 15 minutes (900 s) the bench still misses, by 2 minutes at slow and fast and 5
at typical. The figures carry the machine's load: each sampler run of the typical run in the
table took about 174 s for 19 REF cycles, against 150 s for 21 cycles in the first typical run
below, about 27 % more CPU a time point. Three attempts are recorded:

1. A sweep of 8 REF delays in place of 12 (7482a0f): 1028 to 505 s then; the sweep later grew back
   to 12 for the curve's three harmonics.
2. This landing's cut: the oscillator at two inner points on one band and none on the other, with
   no check point (11 to 15 points down to 7 to 9), and the sampler at 8 delays. The first run
   (typical, with the 7.50 GHz band's own lock point and four warm-up cycles in the sampler) took
   1126 s: oscillator 288 s for 7 points, sampler 302 s.
3. Two warm-up cycles in the sampler's deck in place of four, and the 7.50 GHz band from its ends
   alone: the runs in the tables.

What is left is split about evenly: the oscillator (about 40 s a point, 6 to 9 points, most of
them the band search), the two sampler runs (about 130 s each, 19 REF cycles at a 3 ps step), and
the helper's and divider's runs (340 to 390 s), which are being cut in their own benches. The
oscillator's points cannot be read shorter (the read cycle is one whole REF cycle, so that the
sampler's kick weighs as in the loop), and a sampler at one rate scaled to the other would replace
a measurement by a scaling.

## Cheaper block runs

In the CI run of 49d4845 the bench took 904, 975 and 1157 CPU s (typical, slow, fast), and its
rerun at slow for the planted fault set 16 minutes of CI's wall. At slow the stages took: the
oscillator 291 s (9 points), the samplers 253 s, the helper 202 s, the divider 131 s, the filter
and g_m codes 6 s and the model 91 s (cold starts 37 and 41 s). Four cuts leave every measurement
in place:

- The divider's latency is read once, at 7.75 GHz, and serves both rates. It enters the model only
  through helper_offset, so neither bandwidth nor peaking sees it. In that CI run 7.50 GHz read
  491.8 / 687.0 / 374.9 ps against 491.9 / 686.1 / 374.9 ps at 7.75 GHz (typical / slow / fast),
  and with the 7.75 GHz figure the cold start at 7.50 GHz locks in 13.033 us at slow against
  13.062, and in 12.979 us at typical against 12.977.
- The helper's sweep (82 REF cycles, one offset a cycle) runs in two parts (`pfd.zones`): every
  fourth offset of each grid and its last (22 cycles), then, on each side, the offsets between the
  smallest one at which the pump output, HACT or FLAG fired and the next smaller one that ran (20
  to 24 cycles). pfd_dz near a threshold depends on the cycle before it, so each group of the
  second run starts with the offset that precedes it in the whole sweep, and that cycle is not
  read. Without it, DN pulsed at 33 ps at slow as the first cycle of the run (the whole sweep
  reads 36 ps), and the cold start at 7.50 GHz locked 1.05 us sooner. With it, the dead zones and
  the HACT and FLAG thresholds match the whole sweep's at every corner. The check for pump pulses
  of the wrong sign now sees only the offsets that run.
- The held-charge run ends with the cycle of its last step, 70 REF cycles instead of 82. Its four
  steps stay: with only the two at DZ_h, DN came 13 cycles sooner and did not pulse at slow.
- The cold start runs 22 us from reset instead of 26. The CI run's records cut at 22, 20, 18 and
  16 us read the same cold_lock to 0.1 ns at every corner and rate, and a lock at the row's 20 us
  limit still leaves 2 us of tail.

Runs: `signoff sim signoff/pipwake.toml model --corner C --out ...` at f401063 (schematic), with
other helpers' runs on the machine (load average 5 to 8 on its 8 cores). Every figure that a row
reads is unchanged against the CI run of 49d4845 but for cold_lock at 7.50 GHz:

| figure | typical | slow | fast |
|---|---|---|---|
| bw_mhz, 7.50 / 7.75 GHz | 2.755 / 3.320 | 4.568 / 4.293 | 2.463 / 2.707 |
| peaking_db | 1.054 / 0.931 | 0.832 / 0.776 | 1.359 / 1.309 |
| cold_lock (us) | 12.979 / 12.722 | 13.033 / 11.141 | 12.439 / 11.345 |
| cold_lock in the CI run (us) | 12.977 / 12.722 | 13.062 / 11.141 | 12.439 / 11.345 |
| vco points | 6 | 9 | 7 |
| cpu_s | 859 | 957 | 984 |
| cpu_s in the CI run | 904 | 975 | 1157 |

The CPU figures carry the load. At slow, the bench at 77566f0 ran by hand just before the new one,
under the same load, for a like-for-like count (CPU s by stage):

| stage | 77566f0 | f401063 |
|---|---|---|
| oscillator, 9 points | 373 | 341 |
| samplers, both rates | 316 | 288 |
| helper | 218 | 152 |
| divider | 159 | 81 |
| filter and g_m codes | 5 | 7 |
| model: logic build, two steps, two cold starts | 97 | 86 |
| cpu_s | 1170 | 957 |

The two untouched stages moved by 9 % with the load, while the helper fell by 30 % and the divider
by 49 %. Applied to the CI run's stages at slow, that is about 140 s less, about 840 s, so the fault
phase would take about 14 minutes instead of 16. That still misses the 9 minutes that CI's wall
needs.

Tried and dropped:

- The held-charge run with the two steps at DZ_h alone (56 cycles): at slow, DN did not pulse at
  DZ_h, so the run had to be repeated with all four steps, 138 cycles in all.
- KLU in the sampler's deck: 94.2 against 94.5 CPU s for the 7.50 GHz run at slow, no gain.
- One REF cycle a delay in the sampler: the first cycle after a delay step still carries the last
  sample, and K_ss from those cycles of the CI run reads 27 % low to 17 % high.
- Fewer delays: 8 is the fewest that fix the curve's three harmonics with a point to spare, and
  the fit refuses 7.
- Ending the sampler's run after its last measured cycle (4.6 % of it): the held common mode, which
  sets the g_m codes' and the loaded filter's bias, moves by up to 0.3 %.

What is left is the oscillator and the two sampler runs, about 60 % of the bench. The band search
sets the oscillator's points: at slow it measures band 2 at its centre and both window ends before
the room check moves 7.50 GHz to band 1, and three of its nine points then serve only
bank_law_miss_mhz. The sampler needs two cycles at each of its 8 delays. `make acquire` measures
its blocks through the same function at 7.75 GHz alone, so its helper takes the two runs and the
shorter held-charge run too; bench settle has blocks of its own and is unchanged.

## Planted fault

`tests/faults/sscp_fixed_leg_ratio.patch`, a `[[fault]]` that signoff plants in a copy of the
project: the fixed leg of sscp's output mirror (MO0P and MO0N) entered with 17 units instead of 7,
so code 011 drives 20 output units against the input's 20 rather than 10. It roughly doubles K_ss.
The fault is judged by the project row `bandwidth_max_slow` of `signoff/pipwake.toml`: the locked
limit of bandwidth_max (at most 5 MHz), on `model.bw_mhz`, at the slow corner alone, so the fault
phase reruns one model run instead of three. Slow is the corner with the widest clean bandwidth
(4.57 MHz).

Checked by hand on a patched copy (`cp -a` of this worktree at 3aa4541 to /tmp/model-fault,
`git apply` of the patch, `make netlist`, `make bench B=model C=slow`, schematic): K_ss 1.533 /
1.468 uA/rad against 0.794 / 0.727, crossover 4.68 / 4.69 MHz with 47 / 50 degrees of margin,
bw_mhz 7.52 / 7.47 MHz, so bandwidth_max_slow is missed (peaking 1.99 / 1.65 dB misses too). The
cold start still locks (12.45 us). The run took 1019 CPU s.

The same check after the cheaper block runs (`git archive` of f401063 to /tmp/model-fault, the
patch applied, `make netlist`, then `signoff sim signoff/pipwake.toml model --corner slow`,
schematic, beside bench model's clean run at slow and other helpers' runs) reads the same K_ss,
crossover, margin, bandwidth and peaking, so bandwidth_max_slow is still missed at 7.52 MHz. The
cold start locks in 12.74 us, and the run took 965 CPU s under that load.

Before, the fault named bandwidth_max at every corner (until the CI run of 2da3de8, where it cost
three more model runs, about 97 CPU minutes), then the sampler bench's row sampler_gain, which
catches the slip at the block but moves no row of the model (R35).
