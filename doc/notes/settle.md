# Settling run

## Design

The settling run (bench `settle`, `python3 benches/corner.py settle`) is the product loop of
`netlists/pipwake.spice` at 7.75 GHz (M = 31), started in the state the helper leaves and taken
through the logic's hand-over into lock. The acquisition run (`make acquire C=corner`) is the same
deck started from the preset, through the helper's own pull-in. Both read the product netlist and
replace exactly five instance lines. It fails if any of them is missing or appears twice, so the deck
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
| pfd_dz's replica and dead zones, K_ss, R1, C1, C2 and the rest of the model's parameters | `measure_model` in `benches/corner.py`, the model bench's measurements at 7.75 GHz | the helper's rest, the start's frequency error, the slow pole, the model beside the run |

The oscillator integrates its excess phase against f_nom = 31 x 250 MHz on a 1 F capacitor.
Each tank node is VCC +- A sin(2 pi f_nom t + theta) behind the tank resistance. The divider makes
FB, a 1.2 V edge of 40 ps (10-90 %) behind 200 ohm, once every 31 cycles of the same total phase,
one measured latency after the crossing that ends the count.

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

In the settling run the carrier runs from the start. In the acquisition run it is off while the
helper runs (its gate source is 0). The spd samples and compares from the start as in the product,
but nothing reads what it holds: the sscp is disabled until SS_EN, and WIN is not looked at before
the WIN_CLR that follows the hand-over. The spd therefore holds zero while the helper runs, and we
save the carrier's steps over the whole helper phase. The sequence raises the gate one CLK62 cycle
(four REF cycles) before SS_EN, when the helper has gone quiet. The spd's coupling high-pass (about
0.2 ns) and its hold capacitor forget the quiet tank within one REF cycle, so the first held value
the pump sees is a real one.

## The start

The settling run starts where the helper state ends in the product, as the logic leaves it:

- band and ASEL preset, PRESET low, the helper pump enabled at DZ_h (DZSEL low), SS_EN low, g_m code
  011, HACT and FLAG cleared at the first check;
- FB at the helper's balance: the oscillator's phase ends a count `replica - latency` after the
  buffered REF edge (pfd_dz's replica and the divider's latency, both measured at the corner), so
  FB reaches pfd_dz together with the replica's REF;
- VCTRL and the filter's inner node (`.ic`) at the voltage that puts the oscillator off by the
  largest frequency error that the 64-cycle rule admits, `2 DZ_h f_vco / (64 T_ref)` (1.45 MHz at
  typical with DZ_h of the corner), with the sign that drives the phase further from the sampler's
  rest (a slow oscillator when the helper rests with the crossings late).

The phase error at the hand-over is then the helper's balance less the sampler's rest at that
corner, whatever it is. The run reads it as the step.

## Sequence

The sequence is the one the logic will run, and the bench reacts to the flags in the run itself.
The `.control` block stops the transient on a CLK62 grid (every four REF cycles, 2 ns after a REF
source edge, which is between carrier windows). At each stop it reads the flags with `meas tran
... max` over the span since their last clear, changes logic levels with `alter` on the sources
that drive the ports, and resumes. A clear is a 1 ns pulse at a grid point. Each event is written
to the log as `event NAME TIME`.

| state | runs | moves on when | action at that moment | recorded |
|---|---|---|---|---|
| start (settling run) | the helper's state, as above | first check | FLAG_CLR and WIN_CLR | |
| preset (acquisition) | PRESET high (VCTRL at VMID), pfd_dz enabled, fll_cp off, code 011 | 60 ns (timed) | PRESET low, FLL_EN high | `preset_error_mv` |
| helper (acquisition) | fll_cp with DZSEL low (pump beyond DZ_h); FLAG_CLR at the start of the count | HACT and FLAG both clear for 16 CLK62 cycles (64 REF cycles) since the last clear; a set flag clears both and restarts the count | carrier gate on | `helper_quiet_us` |
| make | as helper | next CLK62 cycle | SS_EN high, g_m code 111 | `handover_us` |
| before break | sampler and helper at DZ_h | next CLK62 cycle | DZSEL high; FLAG_CLR and WIN_CLR | `dzsel_us` |
| hand-over | sampler with code 111, helper enabled at DZ_f | WIN and FLAG clear for 32 CLK62 cycles since the last clear; WIN set clears both and restarts; FLAG set goes back to helper | g_m code 011 | `gm_back_us` |
| locked | sampler with code 011, helper at DZ_f as a guard | FLAG since the g_m return goes back to helper; the run ends 1.2 us after the hand-over, and no sooner than 0.8 us (and 100 REF cycles) after the g_m return | run ends | `end_us` |

The helper stays enabled throughout and the divider is never restarted. Going back to helper
lowers SS_EN and DZSEL and sets code 011. The bench fails if it ever happens in the run, because
a slip in a settling run is a failure to settle. The settling run ends at 2.6 us of loop at the
latest, the acquisition at 6 us (limits by count, not by seconds); signoff's minutes bound the
bench.

## Reading the response

At each REF edge the sampler phase is the time from the edge to the nearest rising crossing of the
tank, from the behavioural phase. The edges are the REF source edges plus the mean delay of the
buffered REF's crossing over the run, because that crossing, interpolated between steps of 10-30 ps,
scatters by 2-3 ps. From the first edge after the hand-over the phase is unwrapped along the run.

The final value is a fit `a + b exp(-t/tau)` on the tail alone, never a window's mean, which would
still sit on the loop's slow real pole (about 0.44 us at typical, 0.57 at slow, 0.33 at fast):

- The response moves from its value at the first edge after the hand-over towards the final one.
  Its peak is its largest excursion that way before the g_m return; a response with no overshoot
  takes the time it reaches 1 - 1/e of its travel instead. The fit starts at twice the peak's time.
- The g_m return steps the loop's gain and the pump's charge offset, so the phase moves again by
  half a picosecond or more. The fit starts no sooner than twice the time of that disturbance's
  own extreme, sought within the first peak's time after the g_m return, and the run goes on 0.8 us
  past the g_m return so that this tail is at least half the slow pole's time constant.
- The fit is accepted only with its residual within twice the record's floor. The floor is the
  record's scatter about straight pieces of 25 REF cycles, or the phase's resolution if that is
  larger: 0.1 ps for the transistor deck, whose settled phase wanders by that much over a few
  hundred ns (VCTRL moves by 10 to 20 uV within the deck's charge tolerance), and 0.01 ps for the
  model.
- A tail ten floors high or more must show a tau within 30 % of the linear loop's slow pole, fitted
  at the corner with code 011. A smaller tail cannot show its tau, and is fitted at the slow pole's
  tau, which moves `a` by less than the floor.
- A tail that stands clear of the floor and still misses the slow pole's tau is read at the slow
  pole's tau for settle_us, and `tail_tau_missed` (or `model_tail_tau_missed`) says so. The
  agreement rows are then not printed, so they fail as unmeasured. They are also left out when
  either side never stays within 5 % of its step.

From that final value:

| figure | meaning |
|---|---|
| `settle_us` | from the start of the run until the phase stays within +-2 ps of the final value (row lock_settle) |
| `settle_5pct_us` | from the first edge after the hand-over until the phase stays within 5 % of the step (left out if it never does) |
| `overshoot_pct` | the largest excursion past the final value, over the step |
| `step_ps` | the final value less the phase at the first edge after the hand-over |
| `helper_pulses` | rising edges of pfd_dz's UP and DN from the g_m return to the end, over at least 100 REF cycles (row settle_helper_quiet) |

The time-domain model, fitted by the same `measure_model` at the corner, runs from the same start:
its helper's rest (`-helper_offset`), VCTRL and the inner node at the same frequency error, and the
same control events as PWL sources (SS_EN and g_m 111 at the hand-over, DZSEL, g_m 011 at the g_m
return), each in the same place against its REF edges. Its error is read the same way, and
`agree_settle_pct` and `agree_overshoot_pct` compare settling to 5 % and overshoot.
`$SIGNOFF_DIR/settle.csv` holds both responses in steps of their own, and `python3
benches/corner.py plot settle TABLE.csv PNG TITLE` draws them.

### Results of bench settle

Schematic, behavioural oscillator and divider fitted at the corner, every other block in
transistors; the model fitted by the same block runs. From the CI run of e8a9199 (`.ci/run` on a
fresh clone, 8 cores shared by every bench).

| figure | typical | slow | fast |
|---|---|---|---|
| helper's rest (replica - latency), start's frequency error | 14.6 ps, +1.45 MHz | 7.7 ps, -2.18 MHz | -5.8 ps, -1.00 MHz |
| step at the hand-over (transistors / model) | -67.3 / -50.3 ps | -19.3 / +29.8 ps | -51.8 / -67.4 ps |
| g_m return, end | 1.299, 2.099 us | 1.027, 1.827 us | 0.723, 1.523 us |
| settle_us (row lock_settle, at most 5) | 0.784 | 1.256 | 0.207 |
| helper pulses after the g_m return (row settle_helper_quiet) | 0 in 200 cycles | 0 in 200 | 0 in 200 |
| transistors: to 5 %, overshoot | 0.639 us, 19.4 % | 1.569 us, 0 % | 0.183 us, 3.2 % |
| model: to 5 %, overshoot | 0.232 us, 0.4 % | 1.317 us, 0 % | 0.840 us, 13.7 % |
| transistor tail: resolved, free tau against the slow pole | no, 0.34 / 0.44 us | yes, 0.23 / 0.57 us (missed) | no, 0.38 / 0.33 us |
| agree_settle, agree_overshoot (at most 20 %) | 63.7 %, 97.9 % | not printed (tail missed) | 360 %, 330 % |
| cpu_s | 2503 s | 2293 s | 2152 s |

The rows lock_settle and settle_helper_quiet hold at every corner. The agreement rows miss, and the
cause is the start, not the loop's dynamics: at typical the transistor loop starts 67 ps from the
sampler's rest, 2.8 ps from its unstable point, and falls to the far stable point with a slow
start, while the model's helper rests 47 ps from the sampler's rest (its helper_offset, from the
sampler bench's rest point and the replica) and settles from there in 0.23 us. At fast it is the
other way round. The acquisition runs above hand over with the sampler 36 to 50 ps from its rest,
so the helper in the loop rests some 15 to 20 ps from `replica - latency`, on the side it comes
from. The attempts below take up both.

### Attempts at the agreement rows

All four read the same transistor record: bench `settle`'s stage run at typical with the code of
7482a0f (`python3 benches/corner.py settle` on signoff's typical header and cells, outside signoff
after a `signoff sim` of 598858d was stopped by its 60 minutes on a loaded machine). Its transistor
figures repeat the CI run of e8a9199 to the digit shown: step -67.29 ps, 5 % at 0.638 us, overshoot
19.4 %, settle_us 0.783, tail tau 0.432 us (accepted), 0 helper pulses; cpu_s 4980 with eight
other runs on the machine. Each attempt replays the model on that record (the stage's own replay,
or the same functions run offline on its stored record and parameters).

| attempt | model | model step, to 5 %, overshoot | agree_settle, agree_overshoot |
|---|---|---|---|
| before (CI run of e8a9199) | from its own helper's rest, sine sampler, I_fll past DZ_h, C2 with the varactors | -50.3 ps, 0.232 us, 0.4 % | 63.7 %, 97.9 % |
| 1 (598858d, offline) | from the start that gives it the transistors' step, the same laws (rebuilt from 7482a0f's block runs: K_ss from the curve's first harmonic, 0.672 uA/rad, C2 with the varactors alone) | +59.9 ps, 0.705 us, 20.9 % | 10.4 %, 7.8 % |
| 2 (offline) | as 1, with the sampler's measured curve | +59.8 ps, 0.639 us, 20.1 % | 0.1 %, 3.5 % |
| 3 (7482a0f, the stage's own figures) | as 2, with the helper's held charge and flag thresholds and C2 with everything on VCTRL | +41.4 ps, 0.697 us, 115 % | 9.3 %, 494 % |
| 4 (682ea80, offline) | as 3, with the model's helper balanced at that start | +67.3 ps, 0.620 us, 17.2 % | 2.9 %, 11.4 % |

The model's step is in its own sense (the oscillator's lead), so the transistors' -67.3 ps of
crossing delay is +67.3 ps there. The start lies within about 3 ps of the sampler's unstable zero
in both loops, so which rest each falls to, and how slowly it leaves, turns on picoseconds. In
attempts 1 and 2 the model lands 7 ps short of the transistors' step; in attempt 3 its helper,
whose own rest lies 20 ps from that start (its helper_offset is -47.2 ps against the 67.3 ps the
whole loop shows), fires a held pulse of 17 to 19 fC during make-before-break and sends it to the
other rest. The transistor run starts at its helper's balance by construction, so attempt 4 starts
the model's helper there too: the model then replays the transistors' start in both its sampler's
error and its helper's, and meets both rows at typical. Bench `settle` runs attempt 4 (682ea80);
slow and fast are read in CI. What remains is the model's helper_offset itself, 20 ps off the whole
loop's at typical, which comes from the sampler bench's rest rather than the loop's.

### With T_p at 0.1 T_ref

Bench `settle` at typical (`make bench B=settle C=typical` on the tree of 6f5f0e3, one or two other
runs beside it), after the sampler's pulse was cut to the plan's 0.1 T_ref (spd note, Third cut):

| figure | transistors | model |
|---|---|---|
| step at the hand-over | -66.7 ps | +66.7 ps (its own sense) |
| to 5 % of the step | 0.789 us | 0.798 us |
| overshoot | 20.6 % | 19.2 % |
| tail tau (slow pole 0.428 us) | 0.428 us, accepted | accepted |
| settle_us (row lock_settle) | 0.946 us | |
| WIN held and g_m return, end | 1.379 us, 2.179 us | |
| helper pulses after the g_m return | 0 | |

agree_settle is 1.3 % and agree_overshoot 6.5 % (at most 20). The lower loop gain holds WIN 0.13 us
later than in the CI run of 2da3de8, and the bench took 4116 CPU s against 5010 s there on a
loaded machine.

The CI run of 0a8dadc (`.ci/run` on a fresh clone, 1.0 us after the g_m return) read the other
corners:

| figure | slow | fast |
|---|---|---|
| settle_us (row lock_settle) | 0.887 us | 0.285 us |
| transistors: to 5 %, overshoot | 1.907 us, 0 % | 0.260 us, 3.70 % |
| model: to 5 %, overshoot | 1.686 us, 0 % | 0.257 us, 3.41 % |
| transistor tail tau | missed the slow pole | accepted |
| agree_settle, agree_overshoot | not printed (tail missed) | 1.2 %, 7.8 % |
| helper pulses after the g_m return | 0 | 0 |
| cpu_s | 5407 | 5150 |

## The acquisition run

`make acquire C=corner` runs `python3 benches/corner.py acquire` through `benches/acquire.toml`,
a configuration outside `signoff/` that takes the corners from the locked limits, so CI never runs
it. The deck starts from the preset: VCTRL at VMID, the oscillator at f(VMID), about 35 MHz above
the target at typical, and the first count 150 ps after the buffered REF edge, 150 ps off the
helper's rest. FB moves by about 18 ps a cycle during the 60 ns preset. The helper then pulls in
until HACT and FLAG stay clear for 64 REF cycles, and the sequence goes on as in the settling run.
The run is read the same way. It also checks that the hand-over followed at least 64 REF edges over
which HACT and FLAG stayed below vdd/2, and prints `helper_quiet_us` and `preset_error_mv`.
`$SIGNOFF_DIR/acquire.csv` holds time, phase and VCTRL at each REF edge, and `python3
benches/corner.py plot acquire TABLE.csv PNG TITLE` draws it.

### Results of `make acquire`

Schematic, behavioural oscillator and divider fitted at the corner, every other block in
transistors, pfd_dz with HACT set by UP and DN (pfd note), `make acquire C=corner` with the scripts of 7d073cd and the pfd_dz of 1a6cd54. Each
run was read by the tail fit above; the typical and slow runs stopped in their own reading on a
first version of the fit, and the table gives the same records read again offline with the code
that CI runs (`settle_figures` on the stored `settle_raw.txt`). The plot is
`doc/plots/acquire.png` (typical).

| corner | helper quiet | hand-over | g_m return | settle_us | step at the hand-over | overshoot | helper pulses after the g_m return | preset error | CPU, wall |
|---|---|---|---|---|---|---|---|---|---|
| typical | 2.467 us | 2.483 us | 3.379 us | 2.874 | -50.1 ps | 13.8 % | 0 in 140 cycles | 2.4 mV | wall 62 min |
| slow | 2.339 us | 2.355 us | 2.995 us | 2.573 | -39.9 ps | 9.2 % | 0 in 204 cycles | -2.8 mV | wall 59 min |
| fast | 2.003 us | 2.019 us | 2.899 us | 2.243 | -36.0 ps | 11.2 % | 0 in 144 cycles | 3.8 mV | 3568 CPU s, wall 60 min |

The three runs went side by side with five to eight other ngspice runs on the 8 cores, so their
wall time is about their CPU time. The helper goes quiet 0.40 us sooner at typical than with the
cell before (2.867 us in the CI run of 2f2d004, and 2.867 us again in a run of this code with the
old cell): HACT now trips only when the pump acts, so the runts in the dead zone's edge no longer
restart the 64-cycle count. The helper rests with the sampler phase near -7 ps at typical, and the
sampler then pulls 50 ps to its rest at -57 ps, inside the 35 to 61 ps the plan expects.

### The model beside the acquisition

`make acquire` also runs the time-domain model, fitted by the same block runs, from the same
preset: VCTRL and the inner node at VMID, FB where the transistor run puts it (its first count
150 ps after the buffered REF edge, so 135 ps at typical from the helper's balance, as the
model's own helper_offset places that balance), and the helper enabled at the preset's end. The
model decides its own hand-over by the product's rule: at each CLK62 check it looks back over 64
REF edges for an error beyond HACT's or FLAG's own threshold on either side, as pfd_dz would set
them. SS_EN and g_m 111 follow one CLK62 cycle after the quiet check, DZSEL (with FLAG and HACT
cleared) one more; the model has no WIN, so its g_m return follows its hand-over by the time the
transistor run's did. It prints `model_helper_quiet_us`, `model_handover_us`, `model_settle_us`
(to 2 ps of its own tail fit) and its step and overshoot beside the transistors' figures.

Before the helper's law (R21) the model could not do this: its pump gave I_fll times the error past
DZ_h, 0.2 fC at DZ_h + 3 ps, so it parked at the dead zone's edge with HACT set every few cycles
and never went quiet (the same preset at typical, parameters of 7482a0f without the held charge:
no quiet moment in 6 us). With the held charge of 17 to 19 fC the model goes quiet at 2.709 us
against the transistors' 2.467 us at typical (10 % late), hands over with a 58.5 ps step, and
settles to 2 ps at 3.250 us against 2.874 (offline run of `model_acquire` at 7482a0f on the block
runs of that commit, the transistors' figures from the table above, their g_m return delay of
0.896 us).
### Results of `make acquire` with the model beside

`make acquire C=corner` at 7482a0f (pfd_dz of 1a6cd54, the vco bench before it followed the
product's loading), the three corners side by side with other runs on the machine. The transistor
figures repeat the table above within a few picoseconds; the model's are from the same block runs.

| corner | helper quiet: transistors / model | settled to 2 ps: transistors / model | step at the hand-over: transistors / model (its own sense) | overshoot | cpu_s |
|---|---|---|---|---|---|
| typical | 2.467 / 2.709 us (+9.8 %) | 2.869 / 3.250 us (+13.3 %) | -50.1 / +58.5 ps | 13.7 / 10.1 % | 7784 s |
| slow | 2.339 / 2.277 us (-2.7 %) | 2.573 / 2.579 us (+0.2 %) | -39.9 / +56.5 ps | 9.1 / 8.4 % | 7391 s |
| fast | 2.003 / 2.373 us (+18.5 %) | 2.244 / 2.759 us (+23.0 %) | -35.9 / +44.7 ps | 11.2 / 9.3 % | 7902 s |

The model hands over under the product's rule at every corner, and its helper-quiet time lies
within the 20 % aim at every corner. Its settling time misses the aim at fast by 3 points: the
model's helper goes quiet 0.37 us late there, and it hands over 9 ps further from the sampler's
rest (its helper_offset, from the sampler bench's rest, again differs from the whole loop's). The
miss is in the pending list (`acquire_model_fast`).

### Earlier acquisition runs

These ran as bench `settle` before it started at the hand-over, and stopped once the phase had held
+-1.8 ps of a window's mean over 50 REF cycles; settle_us was read against that mean (schematic,
behavioural oscillator and divider fitted at the corner).

| corner | run | helper quiet | hand-over | WIN held | stop | settle_us | helper pulses | preset error | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | CI run of 2f2d004 (decks in the cells' order) | 2.867 us | 2.883 us | 3.779 us | 3.811 us | 3.235 | 0 | 2.4 mV | 3659 s |
| slow | CI run of 2f2d004 | 2.435 us | 2.451 us | 3.091 us | 3.123 us | 2.658 | 0 | -2.8 mV | 3097 s |
| fast | CI run of 2f2d004 | 2.531 us | 2.547 us | 3.395 us | 3.427 us | 2.764 | 0 | 3.8 mV | 3751 s |
| typical | `signoff sim ... settle --corner typical` at 8d9c52e | 2.771 us | 2.787 us | 3.683 us | 3.715 us | 3.141 | 0 | 2.4 mV | 3640 s |
| fast | `signoff sim ... settle --corner fast` at 8d9c52e | 2.691 us | 2.707 us | 3.555 us | 3.587 us | 2.927 | 0 | 3.8 mV | 3856 s |
| typical | CI run of 2c6d4e9 | 2.803 us | | | 3.763 us | 3.173 | 0 | 2.4 mV | 3373 s |
| slow | CI run of 2c6d4e9 | 2.867 us | | | 3.523 us | 3.074 | 0 | -2.8 mV | 3038 s |
| fast | CI run of 2c6d4e9 | time step too small at 1.947 us (below) | | | | | | | |

The typical fit of the 8d9c52e run: band 2, K_vco = -460 MHz/V at the lock point (VCTRL 0.696 V),
A = 0.290 V a side, and a start 36 MHz above the target. Fast: band 5, K_vco = -441 MHz/V, lock at
0.684 V, start 24 MHz above. Each run holds at 7.75 GHz with the helper quiet in lock.

### Where the run's time goes

Record of the typical run at 8d9c52e (`settle_raw.txt`), FB - REF and the pump's inputs at each REF
edge:

- **Linear pull-in, 0.06 to 0.58 us.** The helper pulls FB from 647 ps to 490 ps behind REF and
  the oscillator from 7.786 GHz to the target, with a DN pulse in every cycle. This is the helper
  loop of the plan (I_fll 66 uA, R1 9 kohm, C1 56 pF, K_vco -460 MHz/V, M = 31): natural frequency
  about 0.66 MHz, damping about 1.05, so about 1/omega_n = 0.24 us a time constant.
- **Tail at the dead zone's edge, 0.58 to 2.49 us.** The phase sits at 488-497 ps, just outside
  DZ_h on the DN side. Full DN pulses (the held shortest pulse, 389 ps) come in bursts and then
  singly, further and further apart: 64, 76, 84, 100, 140, 180 and 272 ns between the last eight
  (at 1.577 to 2.493 us). Between them, 269 runt DN pulses (0.05 to 0.45 V) set HACT without
  reaching the pump. The helper goes quiet only once the gap exceeds 64 REF cycles (256 ns).
- **Hand-over and WIN, 2.79 to 3.72 us.** The sampler moves FB from 498 to 437 ps (61 ps; 43 ps at
  fast), so WIN stays set for about 0.35 us, and g_m goes back 32 CLK62 cycles (0.51 us) after
  its last clear.

The tail is a bang-bang loop. Each held pulse moves the phase back by its proportional part
(I_fll x t_p x R1 x K_vco, 0.105 oscillator cycles, 13.6 ps at FB) and the frequency by its
integral part (I_fll x t_p x K_vco / C1, 0.21 MHz). The phase then drifts back to the edge at the
remaining frequency error, so the gap between pulses is (proportional step) / (drift), and the
time to take the error from d0 to d1 is about (proportional / integral) x ln(d0/d1) REF cycles.
That ratio is R1 x C1 / T_ref = 126 cycles, independent of I_fll and of the pulse width. The
helper entered the dead zone about 4 MHz off (2 ps a cycle), and the gap passes 64 REF cycles once
the error is under 0.105 / (64 T_ref) = 0.41 MHz, so the pulses take 126 x ln(4 / 0.41) = 287
cycles (1.15 us), and the final quiet 64 cycles 0.26 us more: 1.4 us against the 1.9 us seen.
An earlier version of this note gave 126 x ln(4) cycles and called it near 2 us; that product is
0.70 us. The remaining 0.5 us goes to runt DN pulses that set HACT without reaching the pump, each
of which restarts the 64-cycle count. A faster helper needs
less proportional charge a pulse against the integral one (part of I_fll into NZ, or a smaller R1
while the helper runs), which the plan's fll_cp and lpf do not have; or a shorter gap at the
hand-over (the replica aligned with the sampler's lock point, which would save the 0.35 us of pull
after it). Neither is built; attempt 4 below tried the first in a scratch deck.

### Cost of the acquisition, and four attempts at a 20-minute budget

The budget is 20 CPU minutes a corner; the runs above take 51 to 64. Steps in the 8d9c52e typical
record: 150 a REF cycle with the carrier off and 185 with it on; the helper phase (0.06 to
2.787 us) holds 102 k of the 147 k accepted steps. A scratch copy of that deck, stopped at 0.16 us
(`rusage all`), spent 86 % of its time loading devices (139 of 161 s), with 4.2 Newton iterations a
time point and 21 % of the time points rejected (6120 accepted, 1616 rejected, 3101 equations).

1. **A lighter pfd_dz** (328 MOS devices down to 159; pfd note): 33-37 ns of loop a CPU minute
   became 63 (4 us typical run in the helper state).
2. **The earlier stop and the carrier's breakpoints**: the run stops once the phase has held for 50
   REF cycles, and the carrier window is a pulse source. Runs still took 51 to 64 CPU minutes,
   because the helper takes 2.5 us before it goes quiet (above).
3. **Solver and step settings**, each a scratch copy of the typical deck run for 0.16 us:

   | change | accepted steps | CPU | kept |
   |---|---|---|---|
   | none (trap, trtol 3, tmax 200 ps) | 6120 | 133 s | |
   | KLU | | about 1.5 times slower (0.13 against 0.20 us of loop in the same 3 minutes) | no |
   | trtol 7 (ngspice's default) | 4380 | 105 s | no: DN pulse widths moved by up to 42 ps and FB edges by 12 ps against trtol 3 |
   | tmax 1 ns | 6090 | 138 s | no gain: tmax does not bind |
   | window source at 0 (no breakpoints while the carrier is off) | 5362 | 124 s | no: ngspice 45 did not apply an `alter` of a pulse source's vector in a paused run (small deck), so the breakpoints cannot be switched on at the hand-over |
   | carrier on from the start | 7660 | 186 s | (the cost after the hand-over) |

4. **A smaller proportional step (scratch, not in the product)**: the typical deck with a second
   rppd equal to R1 across it, so R1 is halved for the whole run, stopped at the helper's quiet
   moment. The helper loop's damping falls to about 0.5: FB - REF swings from 647 ps to 27 ps and
   back past the balance, enters the dead zone on the UP side at 0.70 us (0.58 us with R1), and the
   tail's single pulses come 36 to 304 ns apart (64 to 272 ns with R1), the last at 1.753 us. HACT
   and FLAG stay clear from then on and the helper goes quiet at 2.035 us, against 2.771 us with
   R1: 0.74 us less, about 10 CPU minutes. The tail halves as the analysis says, and the slower,
   ringing pull-in gives part of it back.

These attempts and the analysis above show the budget out of reach with this helper: the run
needs the helper's 2.5 us at about 150 steps a REF cycle, and each step loads about 690 MOS
devices. The row stays in the pending list with its best figure (3373 s at typical, CI run of
2c6d4e9).


### Cost of the settling run

The stage run of 7482a0f took 4980 CPU s at typical beside eight other ngspice runs, against 2503 s
in the CI run of e8a9199. Its transistor run is unchanged (2.1 us of loop, 46.4 k steps a
microsecond); the block runs grew with the model's measured laws (a sampler sweep of 12 REF delays,
the held-charge run, the loaded filter) to 1007 CPU s at typical on the same machine, and the vco
points that follow the product's loading cost about 50 s each against 8. The run's length is set
by the start: it lies within 3 ps of the sampler's unstable zero at typical, so WIN holds until
1.3 us. Attempts at its CPU:

1. The bench is listed first in the configuration so that CI starts it at once (wall, not CPU).
2. A shorter tail after the g_m return, read offline on the two typical records (2da3de8 and the
   run above) cut short: 0.5 us instead of 0.8 us gives settle_us, the 5 % time and the overshoot
   within 0.6 % and 0.3 % of the full run's, and would save about 0.3 us of loop (14 % of the
   transistor run). It was not taken: the tail fit starts twice the g_m return's kick after it
   (0.28 us at typical, 0.32 us at fast) and needs half the slow pole's tau, so 0.5 us leaves too
   little tail (0.45 us already fails at typical). The fast corner's stop (Failures below) has
   since made the tail longer, 1.0 us.
3. **Solver tolerances.** Copies of the typical deck from the CI run of 0a8dadc, stopped at
   0.25 us of loop and run side by side, one thread each. Each is compared with the unchanged
   deck by its 63 FB edges and its VCTRL at the end:

   | change | accepted points | CPU | FB edges moved by | VCTRL at the end | kept |
   |---|---|---|---|---|---|
   | none (trap, trtol 3) | 11763 | 440 s | | | |
   | reltol 2e-3 (from 1e-3) | 9137 | 366 s | up to 7.6 ps | 1.3 mV off | no |
   | abstol 1e-11, vntol 1e-5 | 11769 | 429 s | up to 0.20 ps | 0.03 mV off | no: 3 % saved, and the edges move by twice the tail fit's floor |
   | gear, order 2 | 16739 | 600 s | up to 6.7 ps | 1.5 mV off | no |
   | chgtol 1e-13 (from 1e-14) | | | | | no: time step too small at 10 ns |

   Only the looser relative tolerance saves a sixth, and it moves the edges by more than the
   2 ps band that settle_us is read in.

These attempts leave the run's length, set by the start at the sampler's unstable zero and the
hand-over's WIN hold, and about 46 k steps a microsecond over some 690 MOS devices, with no cut that
keeps the check. The row stays in the pending list (`settle_cpu`) with its best figure and three
attempts.

## Kept from the step bench

A step bench once put a 10 ps REF step on a locked deck of the same kind, in transistors and in the
model. It went with the settling run from the hand-over, which serves the same rows from one run.
What it found still holds:

- The IP's load on REF (the sampler's switches and the PFD's gates) moves the delay of the kit
  buffer that drives the pin by about 1 ps with where the edge falls against the loop, so a 10 ps
  source step arrived as 9.0 falling to 8.7 ps at typical. An input buffer inside the IP that
  isolates the pin is not built (pending `ref_input_load`).
- REF crossings read by a straight line between time points some 12 ps apart move by up to 1 ps from
  run to run; a cubic through the two points either side gives 0.05 ps.
- K_ss must be measured with the filter at the lock voltage and spd and sscp fed the bias cell's
  currents (0.669 against 0.635 uA/rad at typical at VMID with an ideal 50 uA).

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
  so the stop comes at or after its target. The slow runs since go through.
- At fast (-40 C) the transient of the CI run of 2c6d4e9 stopped with a time step too small
  (2.5e-22 s, "trouble with node g2") at 1.947 us, in the helper state, and that of b954070 at
  3.93 us (node `win`). The same code, run again with `signoff sim`, went through to the held stop,
  and a later CI run of the same code handed over at fast at 1.76 us instead of 2.71 us. Cause of
  the difference: the script collected the varactor load and the bias diodes by a search over a
  Python set, whose order follows the interpreter's per-process string hash, so every run wrote
  those devices in another order. The matrix and its rounding changed with it, and the helper's
  bang-bang tail, which turns on single pulses at the dead zone's edge, carries such differences to
  other moments. Fix: the devices go into the deck in the cell's own order, and a test builds the
  load under four hash seeds and requires one text. The CI run of 2f2d004, on the deck now
  written, ran through at every corner (table above).


The settling run from the hand-over:

- pfd_dz's flops came out of the operating point with DN high, which pumped about 165 fC onto
  VCTRL in the first 2.5 ns. The oscillator then ran 30 MHz slow and the phase had moved 45 ps by
  the hand-over, so the run no longer started at the helper's rest. pfd_dz's enable now rises at
  0.1 ns, and the PFD waits for the first FB edge as at every enable.
- The first tail fit ran from twice the peak's time (0.4 us at typical) across the g_m return at
  0.67 us. The return moves the phase by about 0.5 ps towards a new rest (the pump's charge offset
  differs between codes 111 and 011), so no single exponential fits: residual 0.12 ps. The fit now
  starts past that disturbance, and the run goes on 0.8 us past the g_m return.
- A fixed span after the hand-over (1.25, then 1.45 us) left too short a tail wherever WIN held
  late. At typical the hand-over lands a few ps from the sampler's unstable point, the phase falls
  to the far stable point, WIN stays set to 0.79 us and g_m returns at 1.30 us; at slow it returns
  at 1.03 us. The run's end now follows the g_m return, and its longest run is 2.6 us (a run at
  2.0 us stopped short at typical in the first CI run of this bench).
- The floor, taken from second differences, was 0.0003 ps, while the transistor tail carries smooth
  wiggles of about 0.1 ps over 100 ns, and at slow steps of up to 1 ps over 0.1 us. The floor is now
  read about straight pieces of 25 REF cycles, and no lower than 0.1 ps. On a tail of 0.3-0.5 ps, tau
  cannot be told from those wiggles (fits from 0.80 to 0.95 us at typical gave 0.41 to 0.13 us), so
  a tail under ten floors is fitted at the slow pole's tau.
- At slow the transistor tail after the g_m return is 1.5 ps high and its free tau comes out at
  0.23 us against the slow pole's 0.57 us, because of those steps. The fit was refused, and with it
  the whole bench, which took lock_settle and settle_helper_quiet down with the agreement. settle_us
  is now read at the slow pole's tau when that happens, with `tail_tau_missed` printed, and only
  the agreement rows are withheld.
- At slow (CI run of 2da3de8) the bench stopped with a division by zero: the transistors' step
  had no overshoot (0 %), and the overshoot agreement divided by it. Cause: a relative difference
  taken against a figure that can be zero. Fix (426ec09): a relative difference against zero is
  not a number, and the row is then not printed, so the run's other figures stand.
- At fast (same CI run) the model's replay from its own rest did not settle inside its span: its
  tail past the g_m return was 0.09 us long against the 0.17 us its fit needs, and the bench
  stopped. Cause: the model's span was cut to the transistors' end, and the model, 23 % slower to
  settle at fast, ran out of tail. Fix (ad5ce99): a model response that cannot be read leaves the
  agreement rows out with `model_not_read = 1`, and the transistors' figures are printed; and the
  model now runs 1 us past the transistors' end (its run costs about a CPU second a microsecond),
  so its own tail fit has its span. In the CI run of 0a8dadc the model read through at fast.
- At fast (CI run of 2a9ccb4, T_p at 0.1 T_ref) the transistors' reading stopped the bench: the
  tail fit, which starts twice the g_m return's kick after it, began at 1.447 us (the kick 0.32 us
  after the return at 0.803 us), and the run ended at 1.601 us, so the tail was 0.154 us against
  the 0.158 us (half the slow pole's tau) the fit needs. The lower loop gain moved the kick later.
  lock_settle and settle_helper_quiet at fast went unread with it. Fix: the run goes on 1.0 us after
  the g_m return instead of 0.8 us, which leaves 0.36 us of tail at fast and costs about 0.2 us of
  loop a corner.

## Open

- The fast corner's time-step failure of an earlier acquisition deck came on a deck whose device
  order changed from run to run; the one deck now written runs through at fast, but the failure's own
  cause was not found.
- The behavioural FB is high for half its cycle, the transistor divider's for 39-40 %. It made no
  difference to the helper (helper-only scratch runs with 40 %), but the behavioural divider could
  copy the measured duty.
