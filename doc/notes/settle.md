# Settling run

## Design

The settling run (bench `settle`, `python3 model/corner.py settle`) is the product loop of
`netlists/pipwake.spice` at 7.75 GHz (M = 31), started from preset codes and taken through the
logic's hand-over until the sampler phase holds. The script reads the product netlist and replaces
exactly five instance lines. It fails if any of them is missing or appears twice, so the deck
differs from the product only there:

| instance | in the settling deck |
|---|---|
| xvco | behavioural oscillator and tank (`osc_behavioural`), the vco cell's six varactors with their coupling caps and bias network on VCTRL, and the cell's bias diode on ib_vco |
| xcoil | nothing (part of the behavioural tank) |
| xout | the output buffer's bias diode and its enable switch on ib_buf |
| xdiv | behavioural divider (`div_behavioural`) making FB, and presc45's bias diode on ib_presc |
| xdiv4 | stopped: FB4, FBCNT0 and FBCNT1 held low through 10 kohm into the logic's input buffers |

Everything else runs in transistors with its product wiring and wire loads: bias, spd, sscp,
pfd_dz, fll_cp, lpf, ref4 and the kit buffers on every logic input. The spd is enabled by VCO_EN
from the start, as in the product. The devices for the varactor load and the bias diodes are
copied from the cells' own netlists at run time, so they follow the cells.

The bench drives every logic port from a source through 100 ohm, as a logic output would, and
REF through `sg13g2_buf_4`. Each logic output (CLK62, FB4, FBCNT0, FBCNT1, FLAG, HACT, WIN) drives
one `sg13g2_buf_1`. OUTP and OUTN, which nothing drives here, go to VCC through 1 kohm.

### Behavioural parts and the block measurements

The script first measures, at the corner it is given, what the behavioural parts need. Nothing
is cached, and each run measures again.

| quantity | source | use |
|---|---|---|
| band holding 7.75 GHz and its tuning curve (7 points over 0.25 V to vdd - 0.25 V) | `benches/vco.py` (`point`), window ends of all 8 bands, then the chosen band in full | cubic f(VCTRL), continued along its end slopes |
| tank amplitude a side at the lock point | same runs | carrier amplitude |
| tank resistance a side | `vco.TANK_RESISTANCE` (115 ohm) | source resistance of each tank node |
| divider latency and the sense of the crossing that ends a count | `benches/divider.py` (`whole_divider`) | FB delay, count boundary |
| spd track window after the REF source edge, and the buffered REF delay | a 13 ns run of spd alone, REF loaded as in the product (pfd_dz's input buffer, ref4, 20 fF) | carrier window, first count end |

The oscillator integrates its excess phase against f_nom = 31 x 250 MHz on a 1 F capacitor.
Each tank node is VCC +- A sin(2 pi f_nom t + theta) behind the tank resistance. The divider makes
FB, a 1.2 V edge of 40 ps (10-90 %) behind 200 ohm, once every 31 cycles of the same total phase,
one measured latency after the crossing that ends the count. The first count ends 150 ps after
the buffered REF edge, 150 ps off the rest point that pfd_dz's replica is meant to give. The
oscillator starts at f(VMID), 35 MHz above the target at typical, so FB moves by about 18 ps a
cycle during the 60 ns preset.

The varactors hang on VCTRL by their gates as in the vco cell, with their source and drain biased
through the cell's rppd network. Their tank side goes to VCC, the tank's AC ground, and not to TP
and TN. The behavioural tank has a source resistance of 115 ohm, and about 100 fF of varactor
branch on each side would shift the sampled phase by about half a radian. VCTRL therefore sees
the varactors' real gate capacitance at its bias, without the RF swing.

### The carrier window

The carrier is present only in a window after each REF edge, from 0.4 ns before the spd's track
switch turns on (40 ps ramp) to 40 ps after it turns off (10 ps ramp). The window is a pulse
source, so its corners are breakpoints and the step does not have to find them. Between windows
the tank rests at VCC and the step grows to tmax = 200 ps. A private 0.2 ohm, 10 pF RC follows
the windowed carrier and another follows the FB edge. Their truncation error sets the step where
the carrier or the edge is present, because a behavioural source alone sets none.

Before the hand-over the carrier is off (its gate source is 0). The spd samples and compares from
the start as in the product, but nothing reads what it holds: the sscp is disabled until SS_EN,
and WIN is not looked at before the WIN_CLR that follows the hand-over. The spd therefore holds
zero while the helper runs, and we save the carrier's steps over the whole helper phase. The
sequence raises the gate one CLK62 cycle (four REF cycles) before SS_EN, when the helper has gone
quiet. The spd's coupling high-pass (about 0.2 ns) and its hold capacitor forget the quiet tank
within one REF cycle, so the first held value the pump sees is a real one.

## Sequence

The sequence is the one the logic will run, and the bench reacts to the flags in the run itself.
The `.control` block stops the transient on a CLK62 grid (every four REF cycles, 2 ns after a REF
source edge, which is between carrier windows). At each stop it reads the flags with `meas tran
... max` over the span since their last clear, changes logic levels with `alter` on the sources
that drive the ports, and resumes. A clear is a 1 ns pulse at a grid point. Each event is written
to the log as `event NAME TIME`.

| state | runs | moves on when | action at that moment | recorded |
|---|---|---|---|---|
| preset | PRESET high (VCTRL at VMID), pfd_dz enabled, fll_cp off, code 011 | 60 ns (timed) | PRESET low, FLL_EN high | `preset_error_mv` |
| helper | fll_cp with DZSEL low (pump beyond DZ_h); FLAG_CLR at the start of the count | HACT and FLAG both clear for 16 CLK62 cycles (64 REF cycles) since the last clear; a set flag clears both and restarts the count | carrier gate on | `helper_quiet_us` |
| make | as helper | next CLK62 cycle | SS_EN high, g_m code 111 | `handover_us` |
| before break | sampler and helper at DZ_h | next CLK62 cycle | DZSEL high; FLAG_CLR and WIN_CLR | `dzsel_us` |
| hand-over | sampler with code 111, helper enabled at DZ_f | WIN and FLAG clear for 32 CLK62 cycles since the last clear; WIN set clears both and restarts; FLAG set goes back to helper | g_m code 011 | `win_held_us`, `gm_back_us` |
| locked | sampler with code 011, helper at DZ_f as a guard | every 2 CLK62 cycles: FLAG since the lock goes back to helper; the excess phase within +-1.8 ps of its mean over the last 50 REF cycles stops the run | run stops | `stop_us` |

The helper stays enabled throughout and the divider is never restarted. Going back to helper
lowers SS_EN and DZSEL and sets code 011. The bench fails if it ever happens in the run, because
a slip in a settling run is a failure to settle.

The run ends at 4 us of loop at the latest (a limit by count, not by seconds); signoff's minutes
bound the bench.

## Measurement

At each REF edge the sampler phase is the time from the edge to the nearest rising crossing of the
tank, from the behavioural phase. The edges are the REF source edges plus the mean delay of the
buffered REF's crossing over the run, because that crossing, interpolated between steps of 10-30 ps,
scatters by 2-3 ps. The equilibrium is the mean over the last 50 REF cycles, and the run fails
unless all 50 lie within +-2 ps of it. settle_us is the time from the start after which the phase
stays within +-2 ps of that equilibrium. The run's own stop uses +-1.8 ps on the continuous excess
phase, so the edge-by-edge check after the run has margin.

From the record the script also checks what the logic saw: the hand-over came after a span of at
least 64 REF edges over which HACT and FLAG stayed below vdd/2, and SS_EN rose once, after that.
helper_pulses counts the rising edges of pfd_dz's UP and DN (the helper pump's inputs) from the
moment WIN holds to the end of the run. preset_error_mv is VCTRL - VMID at the end of preset, and a
run that fails later states it in its message. The bench also prints equilibrium_ps, vctrl_final,
cpu_s (the script and all its simulations) and steps_per_us (accepted time points a microsecond of
loop). `$SIGNOFF_DIR/settle.csv` holds time,
phase and VCTRL at each REF edge, and `python3 model/corner.py plot TABLE.csv doc/plots/settle.png`
draws it.

## Results

Every figure below is from the schematic with the behavioural oscillator and divider fitted at the
corner. The runs on the lighter cell used pfd_dz and fll_cp of branch `pfd` at 351bdc5. The later
fll_cp change there (longer preset pairs, one sink finger fewer) is merged but has not been run
here. The typical fit was band 2,
f(0.6 V) = 7.795 GHz, K_vco = -464 MHz/V at the lock point (VCTRL 0.696 V), A = 0.290 V a side,
divider latency 492 ps with the count ending on a rising crossing, track window 389 to 563 ps
after the REF source edge and the buffered REF 91 ps after it.

| run | corner | pfd_dz and fll_cp | loop | result | CPU |
|---|---|---|---|---|---|
| settle (signoff sim) | typical | 328 MOS devices, fll_cp before its preset fix | stopped by signoff's 30-minute limit at 0.94 us | helper state throughout; FLAG clear from 0.88 us, HACT set in every CLK62 cycle; VCTRL 0.400 V at the end of preset against VMID 0.616 V (same deck, scratch run) | about 33 min, 33-37 ns of loop a CPU minute |
| settle (signoff sim), twice | slow | as above | first no operating point, then stopped at 0.52 us to move to the lighter cell | the operating point failed without gmin stepping (fixed); after the fix, helper state at the stop | about 20 min |
| settle (signoff sim) | typical | 147 MOS devices (lighter cell), reworked preset | the full 4 us | helper state to the end: a DN pulse in every REF cycle from 0.1 us (250 a microsecond, no UP), HACT set in every CLK62 cycle, FLAG clear after 1 us; phase parked at -4.0 ps (0.15 ps span over the last 50 cycles) at 7.749995 GHz, VCTRL 0.6961 V; preset_error +3.4 mV; the bench fails with "the sequence never reached helper_quiet" | about 68 min (63 in the loop, 63 ns of loop a CPU minute, 38.5 k steps/us) |
| settle (signoff sim) | slow | lighter cell, reworked preset | stopped at 1.2 us to free the core for the scratch runs below | helper state throughout; FLAG clear from 0.48 us, HACT set in every CLK62 cycle | about 21 min |
| scratch, helper only, no sequence | typical | lighter cell | 0.8 us | see below | 13 min |
| scratch, helper only, FB high 40 % of the cycle | typical | lighter cell | 0.8 us | same DN pulses and rest point as with 50 % | 13 min |
| scratch, pump idle (PFD_EN low) and pump off | typical | lighter cell | 0.22 us each | standing current into the filter 4 nA (pump enabled, idle) and 5-17 nA (pump off), preset VCTRL - VMID = +3.4 mV | 4 min each |

settle_us has no value at any corner yet: the loop never leaves the helper state, so the bench fails
with "the sequence never reached helper_quiet". The slow run on the lighter cell was stopped at
1.2 us in the same state, and the fast corner was not run, for lack of time.

### Why the helper does not go quiet (typical, lighter pfd_dz)

The helper-only scratch run (the settling deck without the sequence, 0.8 us, waveforms of UP, DN,
FB, REF and VCTRL) shows:

- From 0.1 us on, pfd_dz sends a DN pulse in every REF cycle and no UP pulse (191 DN, 0 UP from
  0.1 to 0.8 us). HACT, which is set by any pulse beyond DZ_h, is therefore set in every cycle.
- The DN width follows FB - REF (buffered REF to FB) as about 710 ps - 1.07 (FB - REF): 522 ps at
  183 ps, 258 ps at 447 ps, 191 ps at 484 ps.
- From 0.75 us the loop stands still with those pulses: FB - REF holds at 483-484 ps, the sampler
  phase at -12 ps (within 0.5 ps), the frequency at 7.7500 GHz and VCTRL at 0.6955 V, changing by
  about 2 uV a cycle. A 191 ps pulse of the 65 uA pump would put 12 fC, 0.2 mV a cycle, on the
  filter, so the pump's net charge from each DN pulse is close to zero.

A later reading of the same record and of two pfd benches (pfd note, "Helper at the edge of its
dead zone") corrects two of these conclusions. Each DN pulse does move charge: the integrating node
NZ rises about 0.1 mV (6 fC) a pulse while VCTRL stands 14.6 mV above it, so VCTRL holds only because
the phase holds the frequency while C1 catches up. And pfd_dz's zero-error point with the loop's REF
and FB drive lies at 505 ps, 10 ps from the bench's replica, not 80, so at 484 ps the loop sits on the
edge of DZ_h (21 ps). The cause is the pump: fll_cp delivers almost no charge for pulses under about
110 ps (typical), while pfd_dz's first pulse past DZ_h is shorter than that, so the helper creeps to
the edge of its dead zone and stays there, pulsing every cycle with little effect, and HACT never
stays clear for 64 cycles.

The behavioural FB is high for half its cycle, the transistor divider's for 39-40 % (pfd note). A
second helper-only scratch run with FB high for 1.59 ns of 4 ns gave the same DN pulses (190 ps in
every cycle) and the same rest point (FB - REF = 483.5 ps, 7.7502 GHz), so FB's duty is not the
cause.

The 4 us typical settling run showed the same picture to its end: 250 DN pulses and no UP pulse a
microsecond, HACT set in every CLK62 cycle, and the phase parked at -4.0 ps. The idle and off runs rule out a standing leak on VCTRL (4-17 nA). Once the helper
rests inside its dead zone, the sequence in this bench runs on unchanged.

### Cost

With the 328-device pfd_dz the product deck has 3595 equations and about 870 MOS devices (about 690
with the lighter cell). An accepted step then costs about 35 ms, at about 5.4 Newton iterations, and
a REF cycle takes about 155 accepted steps with the carrier off (44 ns scratch runs). The old cell
gave 33-37 ns of loop a CPU minute. The lighter cell gives 63 ns a CPU minute (4 us typical run, all
in the helper state). The block measurements take about 5 minutes (one ngspice at a time). A
settling run that hands over near 1 us and holds by about 2.4 us would need about 40 CPU minutes at
typical, twice the budget of 20. The carrier window's breakpoints cost about 13 % more accepted
steps while the carrier is off (same scratch runs: 1703 against 1500 with a tanh window), which the
run pays to save rejected steps after the hand-over. We kept them but did not measure the saving.

## Failures, causes and fixes

Earlier settling decks (a hand-made loop around the same blocks, the sequence timed by the bench):

- FB edges came out quantised by up to 100 ps, and the carrier was stepped at about 60 ps. A
  behavioural source has no truncation error of its own. The private pacing RCs fix it.
- With ngspice's default trtol of 7, FB edges scattered by 7 ps rms against the exact count
  boundary. trtol = 3 gives 0.12 ps, and the deck keeps it.
- A 1e15 ohm hold resistor left the phase node nearly floating at the operating point. 1 Mohm (a
  time constant of 1e6 s) does the same job.
- The carrier window shifted the sampled zero by 3-4 ps (37 mV rms on the held value against a
  continuous carrier), because the spd's coupling high-pass remembers the carrier's onset. The
  window now opens 0.4 ns early on a 40 ps ramp and closes 40 ps after the hold on a 10 ps ramp
  (5.5 mV rms). Narrower windows were worse.
- The buffered REF crossing scattered by 2-3 ps peak to peak between steps. The phase is taken
  from the source edges plus the mean buffered delay.
- FB's first edge was placed for a PFD without its latency replica, 340 ps off the helper's rest
  point. It is now placed 150 ps off that rest point.
- The bench handed over at a fixed time while the helper was still pumping (FB 62-69 ps from the
  replica, inside DZ_f, so FLAG stayed clear). Switching the helper pump off dropped VCTRL by its
  I R1 (20 mV, about +9 MHz), beyond the sampler's lock-in range, and the loop slipped every
  0.12 us. The sequence now waits for HACT and FLAG to stay clear for 64 REF cycles, and the
  helper stays enabled at DZ_f.

This deck:

- At the slow corner (125 C) the operating point failed: source stepping alone did not converge,
  nor did the transient operating point. The deck had skipped gmin stepping because an older
  runner took its failure message for an error. The runner now passes stepping warnings, so the
  deck allows gmin stepping again, and the slow operating point converges by dynamic gmin
  stepping in 17 s.
- When that operating point failed, every `resume` started a new transient ("run starting")
  and the stop loop never ended. The loop now starts only if the transient produced a time
  vector, and it ends with an `event stalled` (a bench failure) if a resume makes no progress.
- The first product-deck run at typical (pfd_dz of 328 MOS devices, fll_cp before its preset fix)
  was stopped by signoff's 30-minute limit at 0.94 us of loop, still in the helper state: FLAG had
  cleared at 0.88 us but HACT had not. It ran 33-37 ns of loop a CPU minute (35 ms an accepted
  step, 3595 equations, about 155 steps a REF cycle with the carrier off). Its preset left VCTRL at
  0.400 V against VMID 0.616 V (-217 mV), so the helper started about 140 MHz off. The bench's
  minutes were raised to fit the run, and the run was repeated on the lighter pfd_dz and the
  reworked fll_cp preset from branch `pfd`.

- At slow (CI run of 94cfb57) the sequence stopped with `event stalled` at 1.508 us, ngspice
  having warned that a stop "would set breakpoint in the past". Cause: `$&` prints a vector with
  six digits (1.50803E-06 for 1.508034 us), so a stop time could round down below its target;
  the check then found the target not yet reached, asked for the same stop again, and the
  resume made no progress. Fix: every stop time is rounded up to six digits before it is set,
  so the stop comes at or after its target. Not yet rerun at slow.

## Open

- The settling run cannot finish until the helper rests inside its dead zone (above). The sequence,
  the stop and the measurements have been exercised only in scratch runs with the flag thresholds
  forced, which took the deck through every state and out at the stop.
- CPU: at 63 ns of loop a CPU minute the run would need about 40 CPU minutes at typical against a
  budget of 20. signoff's minutes for the bench are 120 to fit it.
- The slow and fast corners have not been run on the lighter pfd_dz to the end.
- The behavioural FB is high for half its cycle, the transistor divider's for 39-40 %. It made no
  difference to the helper (above), but the behavioural divider could copy the measured duty.
- In `netlists/pipwake.spice` each logic-input buffer's output net differs from its input port only
  in case (for example `xbuf_fll fll_en FLL_EN`). SPICE folds case, so every one of these kit
  buffers drives its own input, and the logic levels reach the blocks unbuffered. This bench keeps
  the product netlist as it is. The fix (distinct names for the buffered nets) belongs to that
  netlist.

### CI run of 2c6d4e9 (stop times rounded up)

| corner | helper quiet | held (stop) | settle_us | helper_pulses | preset error | CPU |
|---|---|---|---|---|---|---|
| typical | 2.803 us | 3.763 us | 3.173 | 0 | 2.4 mV | 3373 s (56 min) |
| slow | 2.867 us | 3.523 us | 3.074 | 0 | -2.8 mV | 3038 s (51 min) |
| fast | never: ngspice stopped at 1.947 us, time step too small at node g2 | | | | | |

Slow now runs through (the stall at 1.508 us is gone). At fast (-40 C) the transient failed with a
time step of 2.5e-22 s at node g2, in the helper state, with no logic level changed at that moment
other than the FLAG_CLR pulses of the helper state. g2 is only the 100 ohm between its source and
the G2 port, so the named node is not the cause. The run of b954070 failed the same way at fast at
3.93 us (node win). The cause has not been studied; lock_settle stays pending for it.

### CI run of 94cfb57 (pfd_dz with the held shortest pulse)

| corner | helper quiet | hand-over | WIN held | held (stop) | settle_us | helper_pulses | preset error | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 2.835 us | 2.851 us | 3.747 us | 3.779 us | 3.198 | 0 | 2.4 mV | 3704 s (62 min) |
| fast | 2.579 us | 2.595 us | 3.427 us | 3.459 us | 2.813 | 0 | 3.8 mV | 3759 s (63 min) |
| slow | never: event stalled at 1.508 us (stop-time rounding, fixed since) | | | | | | -2.8 mV | |

The helper now goes quiet and the whole sequence runs: row lock_settle_typical is met (3.20 us
against at most 5). The helper takes most of the run (2.3 to 2.6 us before HACT and FLAG stay clear
for 64 cycles), and the run costs three times its 20 CPU minutes a corner.

### CI run of b954070 (before the held pulse)

Typical and slow ran to the 4 us cap without reaching the hand-over (preset error 2.4 and -2.8 mV).
At fast ngspice stopped at 3.93 us with a time step too small at node `win` (the spd's sticky
flag), still in the helper state; its cause has not been studied yet.
