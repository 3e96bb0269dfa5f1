# Whole transistor loop: design notes

The loop netlist (`netlists/pipwake.spice`) holds every analog block in transistors, the coil model,
and a kit buffer on every logic input. The bench `lock` runs it at each corner with the sampler's pump
on, the PFD enabled (PFD_EN high) and the helper pump off (FLL_EN low). FLAG and HACT each drive a kit
buffer input.

## How the bench finds the equilibrium

1. The oscillator alone (the oscillator bench's deck and `vco.point`, one REF cycle a point) gives
   the band and a line of f(VCTRL) near 7.75 GHz (`benches/lock_point.py`). One point at the start
   band's centre places the band by the plan's 125 MHz step, and two points of that band either
   side of the target give the line. The band must hold the target 0.1 V inside the control
   window, or the next band is tried; a target outside the pair gets a third point.
2. One phase sweep on the whole loop, at the VCTRL where the loop should reach 7.75 GHz. REF moves
   later by a fifth of a period each cycle, with the step corrected for the expected frequency
   error. The stable zero of the pump charge against the REF phase is the equilibrium. The pumps
   stay off until 2.6 ns, so the same run gives the start-up dip of VCTRL and the free oscillator's
   phase for placing REF.
3. One calibration run places E2 3 ps after that equilibrium, reads the cycle from E3 at +3 ps,
   then moves REF 6 ps earlier from E4 and reads the cycle from E4 at -3 ps. Its frequency over
   those two cycles sets the final VCTRL through the oscillator's slope, the zero of the line
   through the two S-curve points moves the equilibrium, and E2's miss of its aim is taken out of
   the judged runs' placement. The cycle E2 to E3 carries the enable's tail and is not read.
4. Two judged runs, one after the other, each ten REF cycles: REF 3 ps later and REF 3 ps earlier than
   that equilibrium. Counts come from the oscillator's interpolated phase at each REF and FB edge.
5. The runs then find their own equilibrium. Each gives one point of the S-curve: the mean phase
   error at the edges that start its last nine cycles, and the mean charge a cycle that those
   cycles move (the first judged cycle still carries the enable's tail). The equilibrium is where the
   line through the two points moves no charge. Phase errors are read from it and wrapped into half
   an oscillator period either side; static_phase_ps is how far the equilibrium REF edge at the REF
   pin falls after the tank's rising differential crossing, so the crossing leads REF by it. A run's
   correction is the charge of its last nine cycles, which at the equilibrium would be none, and
   sign_ok needs the +3 ps run to start after the equilibrium, the -3 ps run before it, and each
   correction to oppose its start.

Every run starts with the divider held in reset at the operating point. An early REF pulse at 0.8 ns
clocks the divider's first synchroniser, so the divider restarts on the first periodic REF edge (E1).
The pumps come on 0.4 ns before E1. E1 to E2 is the enable cycle, and the ten judged cycles run from
E2. VCTRL is preset above NZ by the start-up dip, so it sits at NZ once the tank has started.

## Failures, causes and fixes

- The operating point of the whole loop failed in gmin and source stepping without a 1 Gohm shunt on
  every node. Several nodes are defined only by leakage while the loop is held at t = 0. In the
  divider these are the TSPC stack nodes between two off devices while it is held in reset (swallow:
  m02, p0, p4, p5 and the clock gate's stack node; div4: mA, pA and the clock gate's stack node). Each
  now has a minimum-size reset pull in its cell. The divider bench at slow still gives 30 and 31
  (MC delay 198.9 ps against 199.2 ps before). With the default sparse solver the operating point
  still failed, since fll_cp's and sscp's inner nodes (pumps off) and the kit flip-flops' inner node
  (while REF is low, in pfd_dz and ref4) stay leakage-defined. KLU converges at every corner, with or
  without the pulls, so the lock bench now runs KLU with no shunt. KLU also runs the loop 30 % faster,
  with the same waveforms (crossings within 1e-18 s over 8 ns, typical).
- The run started at equilibrium drifted 2.8 ps in ten cycles (first bench, typical). Three causes:
  - As the tank starts, the varactor takes charge from C2 and VCTRL falls 2 to 3 mV below NZ. It then
    relaxes through R1 with a time constant of about 25 ns, which at -430 MHz/V moves the frequency
    by about 1.3 MHz through the judged cycles. VCTRL is now preset above NZ by the dip, read in the
    sweep while the pumps are off.
  - The pumps-off frequency was read over a record that was not a whole number of REF cycles, while
    the sampler loads the tank as it tracks. The frequency also depends on the REF phase by 0.1 to
    0.3 MHz, and the pumps-off record slides through every phase. The frequency is now read at the
    REF edges, over whole cycles.
  - With the two measurements above, a first cut read the frequency at the equilibrium from the
    phase sweep. The locked run then ran 0.9 MHz fast (hold 3.45 ps, typical): the sweep's
    frequency misses the locked frequency by up to a MHz, since the sampler remembers the previous
    sample, which the step changes. Short runs locked near the equilibrium now set the final VCTRL.
- A sweep at 15 MHz below the target covered only half a period, because the loop's own frequency
  error slid REF against the step, and its zero was 4 ps early. The step now makes up for the
  expected error.
- The sweep's zero is not the locked loop's. Two sweeps at 0.598 and 0.668 V, whose REF advanced
  0.23 and 0.11 of a period a cycle, put it 8 ps apart, and a sweep at the lock VCTRL put it 3.2 ps
  after the zero of the locked run's charge (typical). The sampler's memory of the previous sample
  biases a stepped sweep, as it biases its frequency. The sweep now runs at the expected lock VCTRL,
  and the charge of runs locked near it (the first locked cycle carries the enable's tail of
  -0.4 fC) moves the zero; first by one Newton step on the sweep's S-curve, now by two locked runs
  (bench cost, below).
- At the slow corner (CI run of the first bench) sign_ok and count_err failed with the corrections
  of the right signs (+3.67 fC for +3 ps, -3.63 fC for -3 ps). The equilibrium lies 1.3 ps after a
  rising crossing, and the bench read the REF phase from the preceding rise, in 0 to 2 pi, so the
  -3 ps start read as +126 ps. Its count of rising crossings between REF edges also flipped when an
  edge sat on a crossing. The phase error is now wrapped into half a period either side, and counts
  are whole cycles of the interpolated oscillator phase between edges, which an edge on a crossing
  cannot flip.
- The filter charge read at one instant wandered by several fC from cycle to cycle. VCTRL carries a
  few mV of ripple at the oscillator's harmonics through the varactor gates, so C2's charge at an
  instant is off by up to 8 fC. The bench averages the charge over two oscillator periods.
- With the first sampler cut, the pump charge never crossed zero over the REF phase in the loop
  (peak 0.34 fC against an offset of -0.43 fC). The sampler had been designed for 0.6 V a side on the
  tank, and the oscillator gives 0.29 V. The sampler was reworked for the real swing (sampler note).
- The oscillator bench failed with the reworked sampler on the tank: the frequency moved 5 MHz
  between the two halves of its short record, because the sampler tracked inside the record. That
  bench holds REF low, so its sampler stays in hold.
- The first sign test failed (both runs gave positive charge). The pump's enable injects about
  1.5 fC in the first cycle, larger than the 0.3 fC a cycle that a 3 ps error gives. The enable cycle
  is left out of the judged cycles and of the sweep. The sign test then took each run's charge
  beyond that of a third run started at equilibrium; it now reads both runs against the equilibrium
  they find (bench cost, below).
- Every kit buffer on a logic input of `netlists/pipwake.spice` had its output net named as its
  input port in lower case (`xbuf_fll fll_en FLL_EN`). ngspice folds case, so each buffer drove its
  own input and the blocks saw the bench's logic sources directly, through whatever resistance the
  bench put in series. The buffered nets now carry the suffix `_buf`. A scan of every cell's netlist
  for nets that differ only in case found one more pair, in pfd_dz (pfd note). Lock-bench figures
  recorded before this change come from the loop with the buffers shorted.

## Bench cost

Bench `lock` took 1963, 1998 and 2503 CPU seconds at typical, slow and fast in the CI run of ae846fd,
against the 25 CPU minutes a corner of its budget. Each run now gives ngspice's analysis time and
accepted steps on the bench's stderr. The bench of 9d0e16a at typical on this machine: the oscillator
alone 7 runs of about 8 s, the sweep 224 s (31.4 ns, 12790 steps), the locked run 131 s (18.1 ns),
each of the three judged runs about 314 s (46.1 ns); 1349 s in all, 17.5 ms a step, nearly every step
at the 2.5 ps limit. The judged runs were two thirds of it.

- The run at equilibrium is gone. It served as the sign test's baseline (the enable's tail, -0.45 fC
  in the first judged cycle) and for power. In that run at typical the cycles after the first moved
  -0.03 to -0.09 fC each, and its S-curve point (-0.10 ps, -0.051 fC a cycle) lies 0.07 ps from the
  line through the points of the two other runs. The two runs find the equilibrium to a tenth of a
  picosecond without it. On the same waveforms, counts, signs, power (28.925 mW; the two runs within
  2 uW of each other) and FB - REF stay as they were, and static_phase_ps (the crossing ahead of
  REF) moves from 53.10 to 53.32 ps, the runs' own zero in place of the Newton step's. At typical
  that bench took 1117 s.
- That bench failed sign_ok at slow, and the fault was the placement's, not the loop's. The runs'
  own zero lay 2.38 ps after the Newton step's aim, so the +3 ps run started 0.49 ps after the zero,
  crossed it, and its nine cycles moved -0.19 fC. The sweep's fitted sine has a slope of 0.092 fC/ps
  at its zero against the locked loop's 0.13 to 0.14, so the Newton step (-6.2 ps) overshot. The old sign
  test read each run against the run at equilibrium wherever that run sat, which hid a start 2.4 ps
  off. Two runs locked 3 ps either side of the sweep's zero, two cycles each and side by side, now
  take the slope where the loop is locked. They cost 14 ns each against the single run's 18. The
  judged runs' own zero then lies within 0.1 ps of the aim (equilibrium_miss_ps 0.07 at typical,
  0.09 at slow), and they start at +2.84 and -3.16 ps (typical), +2.76 and -3.28 ps (slow).
- A 3.5 ps limit on the trap step: the sweep took 11685 steps against 12790, and 223 s against
  224 s. Trap's own error control holds the step near 2.6 ps (median; 12 % of the steps reach the
  limit), so a longer limit buys nothing. The step stays at 2.5 ps.
- A 4 ps limit with trtol raised from 7 to 20: the sweep stopped on a time step too small at
  0.2 ns, in one of the oscillator's bipolar transistors as the tank starts. Not pursued.
- Saving only the eight vectors the bench reads (`.save`) gives the same waveform file, byte for
  byte, and took the locked run from 357 to 96 MB of memory; its CPU went from 148 to 146 s, within
  the load's noise. Kept for the memory, since CI runs many decks side by side.
- Left as they are: the oscillator alone (about 8 s a run, a few percent of the bench), the sweep's
  six points, and the 6 ns before the judged cycles (the tank's start, the divider's restart on E1
  and the enable cycle).

With these the bench took 1267, 1317 and 1580 CPU seconds at typical, slow and fast, and 1533 s at
fast again with the leaner deck (speed note). Fast misses the 25 minutes by 33 to 80 s: its steps
cost 22 to 24.5 ms against 19 at typical over the same count, and CI saw the same ratio. The attempts at fast: the run at equilibrium dropped (the judged
runs still take 918 s), a longer trap step (no fewer steps), a looser trap tolerance (the run stops
at start-up) and a leaner deck (no CPU saved). One locked run in place of two (about 130 s at
fast) would need the locked loop's slope from the sweep: the secant through the sweep's two points
either side of its zero gives 0.078, 0.093 and 0.092 fC/ps at typical, slow and fast against the
locked 0.132, 0.141 and 0.147 (read again from the recorded sweeps), no better than the sine. Not
yet run: a sweep of five points (4 ns, about 40 s at fast). The row `lock_cpu` stays in the pending
list until fast is under.

### One run at a time

Since every bench runs its ngspice runs one after another, the bench's CPU is its wall time. Since
cad0daa the oscillator's points run the product's tank for a whole REF cycle at 35 to 60 CPU s each,
and the band search took 6 to 11 of them. The clean-clone CI then took 2565 to 3296 CPU s for the
bench, on a machine running 17 to 20 runs at once. Three cuts, the rows and their method kept:

- The oscillator gives only the band and a line through two points either side of 7.75 GHz
  (step 1 above): 2 points at typical, 3 at slow and fast, against 6 to 11.
- The sweep has five points (27.4 ns against 31.4).
- One calibration run (22.1 ns) replaces the two locked runs (14.1 ns each). A first cut read the
  -3 ps cycle right after REF moved (E4 to E5, 18.1 ns, tree of 42259b0). At typical it read
  +0.073 fC at -0.26 ps from the judged runs' own zero, 0.1 fC above their line, while the cycle
  before it sat 5.6 ps after the zero: a cycle's charge carries about a sixth of the previous
  sample's error. The zero moved 1.03 ps early, and the judged runs started at +1.83 and -4.17 ps.
  The -3 ps cycle is now the one after (E5 to E6).

| run (bench lock, schematic) | typical (42259b0) | slow (8371837) | fast (8371837) |
|---|---|---|---|
| oscillator points | 2, 71 s | 3, about 136 s | 3, about 139 s |
| sweep, 27.4 ns | 355 s, 11164 steps | 376 s, 11127 steps | 392 s, 11157 steps |
| calibration | 18.1 ns, 260 s, 7413 steps | 22.2 ns, 312 s, 9013 steps | 22.1 ns, 320 s, 9011 steps |
| judged runs, 46.1 ns each | 562 and 527 s, 18710 and 18724 steps | 574 and 544 s, 18688 and 18685 steps | 821 and 739 s, 18678 and 18698 steps |
| cpu_s | 1793 | 1942 | 2411 |
| ms an accepted step (judged runs) | 29.1 | 29.9 | 41.7 |

Every row is met at every corner. The judged runs' own zero lies 1.03 ps from the aim at typical
with the first calibration cut, and 0.26 ps (slow) and 0.44 ps (fast) with the second, against 0.07
to 0.38 ps with the two locked runs:

| figure | typical (42259b0) | slow (8371837) | fast (8371837) |
|---|---|---|---|
| count_err, sign_ok | 0, 1 | 0, 1 | 0, 1 |
| power_mw | 28.93 | 29.86 | 30.86 |
| static_phase_ps (the rising crossing ahead of REF) | 53.34 | 126.63 | 53.78 |
| start_plus_ps / start_minus_ps | +1.83 / -4.17 | +2.78 / -3.25 | +2.49 / -3.46 |
| correction_plus_fc / correction_minus_fc | +1.37 / -3.54 | +2.44 / -2.77 | +2.30 / -3.30 |
| equilibrium_miss_ps | 1.03 | 0.26 | 0.44 |
| band, vctrl_lock (V) | 2, 0.620 | 0, 0.478 | 5, 0.597 |

The steps cost 29 ms at typical and slow and 42 ms at fast in these runs, against 19 and 22 to
24.5 ms in the runs of 58ef814, with five workers' runs on the machine. The bench of 97fdd0d ran
about 61600 accepted steps on the whole loop (sweep 12790, locked runs about 5700 each, judged runs
18700 each) and 6 to 11 oscillator points; these run about 57500 steps and 2 or 3 points. The judged
runs alone take 1090 s at typical and 1560 s at fast at these step costs, so the bench cannot meet
25 CPU minutes on this machine as it is loaded now. At the 19 ms a step of 58ef814 the same runs
come to about 1150 s at typical. The typical run was not repeated with the
second calibration cut.

### Equilibrium from the sweep alone (tried, dropped)

In the CI run of 49d4845 the calibration run took 254, 246 and 347 s, about a seventh of the bench.
On the recorded sweeps of that run the straight line between the two samples either side of the
sweep's stable zero crossed it 4.62, 4.12 and 4.05 ps after the judged runs' own zero (typical,
slow, fast), 0.158 to 0.181 of the 25.5 to 25.9 ps step, against 2.22, 4.57 and 0.32 ps for the
fitted sine. A bench that read the equilibrium as that line's zero less a sixth of the step, set
VCTRL from the sweep's frequency there and ran no calibration (57aaf0b, schematic, two benches at a
time on this machine with 6 to 9 ngspice runs of other work, load average 5 to 10) met every row:

| figure (bench lock 57aaf0b) | typical | slow | fast |
|---|---|---|---|
| count_err, sign_ok | 0, 1 | 0, 1 | 0, 1 |
| power_mw, static_phase_ps (the rising crossing ahead of REF) | 28.93, 53.40 | 29.86, 126.62 | 30.86, 53.81 |
| start_plus_ps / start_minus_ps | +3.59 / -2.39 | +3.20 / -2.83 | +2.99 / -2.95 |
| equilibrium_miss_ps (runs' zero less the aim) | -0.30 | +0.17 | +0.25 |
| judged runs' frequency less 7.75 GHz | +0.19 MHz | -0.24 MHz | +0.08 MHz |
| sweep; judged runs | 320 s; 648 and 626 s | 393 s; 593 and 598 s | 315 s; 656 and 694 s |
| cpu_s | 1667 | 1718 | 1767 |

The bench of 77566f0 beside the fast run, at the same load, took 308 s for its sweep, 256 s for its
calibration run and 606 s for its +3 ps run (stopped there), so the cut was about 250 s a corner.
The method does not hold, though. The sweep's S-curve is steep only within about 15 ps either side
of its zero, so a line between samples a fifth of a period apart misses it by an amount that depends
on where the samples fall. The typical sweep started 8.6 and 17.2 ps later (tree of 57aaf0b, by hand
on the CI's oscillator points) put the aim 2.30 ps after and 0.58 ps before the judged runs' zero
(53.37 ps, the mean of two typical runs), against 0.33 ps after for the sweep of the bench. A start
2.3 ps off is no longer 3 ps either side, so the calibration run stays (ae4cb65). The same runs also
show what the calibration's frequency buys: without it both judged runs drift by up to 0.12 ps a
cycle, and the -3 ps run at typical ended at -0.37 ps.

Also tried on the fast sweep and dropped: three samples a third of a period apart (19.4 ns, 7928
steps, 218 s) put the line's zero 0.65 ps after the runs' zero, which fits no common lag; reltol
2e-3 in place of 1e-3 gave 11097 steps against 11157 and 417 s against 424 s for the default deck
run just before it, and moved the aim by 0.04 ps.

At the load of these runs the judged runs cost 32 to 36 ms an accepted step, close to the 30 to 39
ms of the CI run of 49d4845, and they alone take 1190 to 1350 s a corner. The bench cannot meet 25
CPU minutes in CI at fast with the judged runs as they are: they alone took 1453 of its 1500 s
there.

## Results

Bench `lock`, schematic netlists, `signoff sim signoff/pipwake.toml lock --corner C`: typical and
slow at 58ef814, fast at a53b3f9 and again at aea9c62 with the same figures (the speed note gives
the CPU of each run). Phase errors are the REF edge's distance from the equilibrium the two judged
runs find, wrapped into half an oscillator period; FB - REF is the nearest FB edge to each judged REF
edge, averaged over a run.

| figure | typical | slow | fast |
|---|---|---|---|
| count_err (cycles, REF and FB, from the interpolated phase) | 0 | 0 | 0 |
| sign_ok | 1 | 1 | 1 |
| power_mw (mean of the two runs) | 28.93 | 29.86 | 30.85 |
| static_phase_ps (the rising crossing ahead of the equilibrium REF edge) | 53.32 | 126.64 | 53.66 |
| start_plus_ps / start_minus_ps | +2.84 / -3.15 | +2.76 / -3.28 | +2.54 / -3.41 |
| correction_plus_fc / correction_minus_fc (last nine cycles) | +2.65 / -3.37 | +1.83 / -4.42 | +2.30 / -4.46 |
| charge_slope_fc_per_ps (line through the two runs) | 0.132 | 0.141 | 0.147 |
| equilibrium_miss_ps (runs' zero less the aim) | 0.07 | 0.09 | 0.38 |
| fb_ref_plus_ps / fb_ref_minus_ps (largest spread in a run) | -1490 / -1485 (4.0) | -998 / -1122 (3.8) | -1737 / -1731 (2.8) |
| band, band_margin_mhz | 2, 107 | 0, 109 | 5, 130 |
| vctrl_lock (V), vctrl_dip_mv | 0.620, 3.03 | 0.479, 2.92 | 0.597, 3.09 |
| loop_offset_mhz (loop less the oscillator alone) | -35.9 | -29.5 | -37.5 |
| sweep_miss_mhz (locked runs' frequency error at the sweep's VCTRL) | +0.22 | +0.34 | +0.04 |
| equilibrium_shift_ps (locked runs' zero less the sweep's) | -1.62 | -4.03 | +3.29 |
| pump_charge_peak_fc / offset (sweep) | 2.23 / 0.11 | 1.90 / 0.13 | 2.33 / 0.18 |
| cpu_s | 1267 | 1317 | 1580 |

Both runs drift the same way beyond their correction, by -0.05 to -0.1 ps a cycle late in the run
at slow, where the +3 ps run crosses the zero before its last judged edge; the run at equilibrium of the
earlier bench drifted in the same direction (0.95 ps in ten cycles at slow). The corrections still
oppose their starts at every corner.

FB sits 1.49, 1.00 to 1.12 and 1.73 ns ahead of REF in every judged cycle (typical, slow, fast).
That is the divider's restart offset of the design review's R11: the bench restarts the divider on
E1, and nothing aligns FB until the wake work gives the divider a preload. At slow the equilibrium
lies 2.4 ps before a rising crossing, so E1 falls on either side of that crossing in the two runs,
and the divider starts one oscillator cycle later in the +3 ps run; counts are unaffected. The helper
pump is off, so the PFD's pulses move no charge.
