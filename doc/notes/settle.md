# Settling run

## Design

The settling run (bench `settle`, `python3 benches/corner.py settle`) is the product loop of
`netlists/pipwake.spice` at 7.75 GHz (M = 31), started in lock from preset codes and voltages with
a phase error, as the specification words the settling figure. The acquisition run (`make acquire
C=corner`) is the same deck started from the preset, through the helper's own pull-in and the
logic's hand-over. Both read the product netlist and replace exactly five instance lines. The
bench fails if any of them is missing or appears twice, so the deck differs from the product only
there:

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

The bench first measures, at the corner it is given, what the behavioural parts and the model's
replay need, one ngspice run at a time (`measure_settle` in `benches/corner.py`). Nothing is
cached, and each run measures again.

| quantity | source | use |
|---|---|---|
| band | one point of band 2 at the window's centre (`vco.point`); the band whose centre runs nearest 7.75 GHz by the plan's 125 MHz step, as the logic's search keeps it | band code |
| K_vco, lock voltage and tank amplitude near the lock point | two more points of that band, 35 MHz either side of the lock voltage that the first point and a K_vco of -430 MHz/V predict; a parabola through three points when the first lies in the band, a line through two when it does not | the behavioural oscillator's curve, VCTRL's start |
| tank resistance a side | `vco.TANK_RESISTANCE` (115 ohm) | source resistance of each tank node |
| divider latency and the sense of the crossing that ends a count | `divider.latency` | FB delay, count boundary |
| the sampler's charge curve, K_ss, T_p, the charge offset, its rest offset and sampling instant | `sampler.kss` at 8 REF delays (three harmonics and a point to spare) on a sine tank of that frequency and amplitude, at the lock voltage | the model's sampler, the start's phase |
| R1, C1, C2 of the lpf cell alone, and with everything on VCTRL (C3 behind R3) | `lpf.impedance` | the model's filter, the linear loop's slow pole |
| spd track window after the REF source edge, and the buffered REF delay | a 13 ns run of spd alone, REF loaded as in the product (pfd_dz's input buffer, ref4, 20 fF) | carrier window, the start's phase |

The oscillator integrates its excess phase against f_nom = 31 x 250 MHz on a 1 F capacitor.
Each tank node is VCC +- A sin(2 pi f_nom t + theta) behind the tank resistance. The divider makes
FB, a 1.2 V edge of 40 ps (10-90 %) behind 200 ohm, once every 31 cycles of the same total phase,
one measured latency after the crossing that ends the count. The acquisition run measures more
(pfd_dz's replica and dead zones, the helper's law, the g_m codes), through `measure_model`.

The varactors hang on VCTRL by their gates as in the vco cell, with their source and drain biased
through the cell's rppd network. Their tank side goes to VCC, the tank's AC ground, and not to TP
and TN. The behavioural tank has a source resistance of 115 ohm, and about 100 fF of varactor
branch on each side would shift the sampled phase by about half a radian. VCTRL therefore sees
the varactors' real gate capacitance at its bias, without the RF swing.

### The carrier window

The carrier is present only in a window after each REF edge, from a lead before the spd's track
switch turns on (40 ps ramp) to 40 ps after it turns off (10 ps ramp). The window is a pulse
source, so its corners are breakpoints and the step does not have to find them. Between windows
the tank rests at VCC and the step grows to tmax = 200 ps. A private 0.2 ohm, 10 pF RC follows
the windowed carrier and another follows the FB edge. Their truncation error sets the step where
the carrier or the edge is present, because a behavioural source alone sets none. The spd's
coupling high-pass (about 0.2 ns) remembers the carrier's onset, so the lead must let it fade
before the hold instant. Both runs use a lead of 0.4 ns and trap integration with trtol = 3. A
shorter lead and a looser trtol were tried on the settling run, where the helper stays quiet, and
not kept (Tolerances, below).

In the settling run the carrier runs from the start. In the acquisition run it is off while the
helper runs (its gate source is 0). The spd samples and compares from the start as in the product,
but nothing reads what it holds: the sscp is disabled until SS_EN, and WIN is not looked at before
the WIN_CLR that follows the hand-over. The spd therefore holds zero while the helper runs, and we
save the carrier's steps over the whole helper phase. The sequence raises the gate one CLK62 cycle
(four REF cycles) before SS_EN, when the helper has gone quiet. The spd's coupling high-pass and its
hold capacitor forget the quiet tank within one REF cycle, so the first held value the pump sees is
a real one.

### The pump pulse's delays

The sampler's pump pulse PUL is timed inside spd by two current-starved delays: a capacitor
ramped by a mirrored current from the sample to PUL's rise (node `starvedfirst`, about 1 ns), and a
second one that sets PUL's width (node `starved`, about 315 ps). Both lie after the carrier window
has closed, where the step grows towards tmax = 200 ps, and a linear ramp has no truncation error
of its own. The step therefore strode over the inverters' thresholds, and PUL's edges fell where
the step happened to land. Read in 40 to 80 ns copies of the fast deck with the oscillator's start
moved to put the held value near 0 or near -200 mV, PUL's rise came up to 70 ps early in about half
of the cycles and its width scattered from 300 to 383 ps, where the sampler bench (tmax 3 ps) gives
314.6 ps. With the carrier never windowed, which holds the step at a few ps everywhere, the width
was 311-314 ps in every cycle, and the charge per cycle over the held value (from C1 v(nz) + C2
v(VCTRL) at each REF edge) was 5 % lower than in the windowed deck at -200 mV.

The deck now carries a pacer at each of the two starved nodes: a 0.2 ohm, 10 pF RC (2 ps) that
follows tanh((v - vdd/2) / 30 mV) of the node, so its truncation error holds the step short only
where the ramp crosses the inverters' threshold (`delay_pacers` in `benches/settle.py`; the bench
fails if spd has no such node). In the same short copies the charge per cycle over the held value
came within 1 % of the continuous carrier's. The acquisition and worst-start decks, built by the
same function, carry the pacers too.

## The start

The settling run starts in the locked configuration, every code and voltage preset:

- band (as above) and ASEL high, PRESET low, RSTN high;
- the sampler pump on (SS_EN high) at the lock g_m code 011;
- the helper enabled (FLL_EN high) at DZ_f (DZSEL high);
- VCTRL and the filter's inner node (`.ic`) at the lock voltage of the behavioural oscillator's
  curve, so the oscillator starts at exactly 7.75 GHz;
- the oscillator's phase such that at every REF edge its rising crossing lies 0.2 T_vco (25.8 ps)
  later than the sampler's rest, inside the sampler's rising range (the curve's peak lies about
  T_vco / 4 from its rest). The divider's count ends on the crossing of its own sense nearest the
  REF edge, so FB lies within half an oscillator period, plus pfd_dz's replica less the latency,
  of the helper's balance, deep inside DZ_f.

The sampler's rest in this deck is taken from the sampler bench's rest offset (`offset_ps`, the
tank crossing after its REF at zero charge), moved by the difference between the sampling instants
after the buffered REF edge here (track switch's close less the buffer's delay, from the track
run) and in the sampler bench (`sample_delay_ps`), which drives REF from a `sg13g2_buf_1` with a
smaller load. The run prints this estimate (`rest_estimate_ps`) beside the rest it finds
(`final_ps`), and reads its step as the difference between its first and final phase, whatever the
estimate's error.

pfd_dz's flops come out of the operating point with DN high, so PFD_EN rises at 0.1 ns, just after
it, and the PFD waits for the first FB edge as at every enable. FLAG_CLR and WIN_CLR pulse for 1 ns
at 2 ns, once the first FB edge has passed.

## The run

There is no sequence: one transient of 1.5 us of loop from the first REF edge (2.0 us until the slow
mode was read on NZ, below), with no hand-over,
no WIN hold and no g_m return. FLAG setting after its clear means the loop left lock, and fails the
bench.

## Reading the response

At each REF edge the sampler phase is the time from the edge to the nearest rising crossing of the
tank, from the behavioural phase. The edges are the REF source edges plus the mean delay of the
buffered REF's crossing over the run, because that crossing, interpolated between steps of 10-30 ps,
scatters by 2-3 ps. From the first edge the phase is unwrapped along the run.

The final value is a fit `a + b exp(-t/tau)` on the tail alone, never a window's mean, which would
still sit on the loop's slow real pole (0.42 us at typical). Its tau is the loop's slow mode, read
on the filter's integrating node NZ, where it stands clear of the record's wander; the phase's own
tail is too close to its wander to show it (The slow mode read on NZ, below):

- The response moves from its value at the first edge towards the final one. Its peak is its
  largest excursion that way; a response with no overshoot takes the time it reaches 1 - 1/e of its
  travel instead. The tail runs from twice the peak's time to the end of the run.
- The slow mode: NZ, sampled 2 ns after each REF edge (between the pump's pulses; the model's inner
  node at its edges), is fitted by `a + b exp(-t/tau)` over the same tail with tau free within 60 %
  of the fitted linear loop's slow pole (code 011, the loaded filter, K_ss and K_vco of this run's
  block measurements). Its tail must stand ten times its fit's residual, or the run is not read;
  the transistors' stands 90 to 420 times (340 to 470 uV against 0.8 to 3.8 uV).
- NZ's tau must lie within 30 % of the slow pole. The phase's tail is then fitted at NZ's tau, and
  the fit is accepted only with its residual within twice the record's floor. The floor is the
  record's scatter about straight pieces of 25 REF cycles, or the phase's resolution if that is
  larger: 0.1 ps for the transistor deck, whose settled phase wanders by that much over a few
  hundred ns (VCTRL moves by 10 to 20 uV within the deck's charge tolerance), and 0.01 ps for the
  model. The phase's own free tau is printed (`tail_free_tau_us`) and judges nothing.
- An NZ tau that misses the slow pole's bound leaves the phase read at the slow pole's tau for
  settle_us, and `tail_tau_missed` (or `model_tail_tau_missed`) says so. The agreement rows are
  then not printed, so they fail as unmeasured. They are also left out when either side never
  stays within 5 % of its step.

From that final value:

| figure | meaning |
|---|---|
| `settle_us` | from the start of the run until the phase stays within +-2 ps of the final value (rows lock_settle, lock_settle_typical) |
| `settle_5pct_us` | from the first REF edge until the phase stays within 5 % of the step (left out if it never does) |
| `overshoot_pct` | the largest excursion past the final value, over the step |
| `step_ps` | the final value less the phase at the first REF edge |
| `nz_tail_tau_us`, `nz_tail_amplitude_uv`, `nz_tail_residual_uv` | the slow mode's fit on NZ (model: `model_nz_tail_tau_us`) |
| `helper_pulses` | rising edges of pfd_dz's UP and DN over the last 100 REF cycles (row settle_helper_quiet) |
| `helper_pulses_run` | the same over the whole run, from PFD_EN |

## The model beside the run

The time-domain model (`model/timedomain.py`) is fitted from this run's own block measurements:
the oscillator's curve, the filter alone and its loads (C_load, R3 and C3), and the sampler's
measured charge curve, T_p and charge offset. It starts in the same locked configuration (SS_EN
high, g_m 011, DZSEL high, VCTRL and the inner node at its lock point) and is read on the same span
and in the same way, at a resolution of 0.01 ps. It first starts from the transistors' step in its
own sense (its error is the oscillator's lead, the transistors' phase a crossing's delay), and then
from the start that gives it exactly that step (`same_step_start`).

The model's helper is off (FLL_EN low). In lock the helper at DZ_f acts only on an error beyond
DZ_f (168 to 296 ps at the three corners, pfd bench) from its own rest, which lies within about
70 ps of the sampler's, so a 26 ps step never reaches it; the transistors' helper is
checked to stay quiet over the whole run (`helper_pulses_run`), and the agreement rows are left out
if it ever pumped. The model's deck still takes a helper law, so its current and dead zones are
given inert values (`MODEL_HELPER_OFF`) that never reach VCTRL; nothing of the helper is measured
for this run. Only g_m code 011 runs, whose ratio is 1 by definition.

`agree_settle_pct` and `agree_overshoot_pct` compare the settling time to 5 % and the overshoot.
`$SIGNOFF_DIR/settle.csv` holds both responses in steps of their own, from their first REF edge,
and `python3 benches/corner.py plot settle TABLE.csv PNG TITLE` draws them.

## Results

Schematic, behavioural oscillator and divider fitted at the corner, every other block in
transistors; the model fitted by the same block runs. The run lasts 2.0 us. `signoff sim
signoff/pipwake.toml settle --corner CORNER` on the tree of af7eb90 with the run lengthened to
2.0 us (the change committed as 49d4845), the three corners side by side with one or two other runs
on the machine.

| figure | typical | slow | fast |
|---|---|---|---|
| slow pole of the fitted linear loop | 0.419 us | 0.567 us | 0.300 us |
| settle_us (rows lock_settle, lock_settle_typical; at most 5) | 0.498 | 0.364 | 0.470 |
| helper_pulses, last 100 REF cycles (row settle_helper_quiet) | 0 | 0 | 0 |
| transistors: to 5 %, overshoot | 0.653 us, 11.1 % | 0.562 us, 11.1 % | 0.588 us, 12.2 % |
| model: to 5 %, overshoot | 0.692 us, 11.1 % | 0.501 us, 11.0 % | 0.734 us, 14.4 % |
| transistor tail: free tau against the slow pole | 0.421 us, accepted | 0.481 us, accepted | 0.369 us, accepted (+23 %) |
| agree_settle (at most 20 %) | 6.0 % | 10.9 % | **24.8 %** |
| agree_overshoot (at most 20 %) | 0.2 % | 0.9 % | 18.1 % |
| cpu_s | 3235 | 3204 | 3464 |

The rows lock_settle, settle_helper_quiet and agree_overshoot hold at every corner, and
agree_settle at typical and slow. At fast the model rings more than the transistors (14.4 against
12.2 % overshoot) and reaches 5 % 25 % later, so agree_settle missed there (pending until the CI run of 2fbb474). The model's
slow pole at fast (0.300 us) is also faster than the transistor tail (0.369 us), which points to a
model loop gain below the transistors' at fast: a lower gain puts the crossover nearer the
filter's zero, with less phase margin and a faster slow pole. The same sign showed in the
acquisition at fast (the model settles 23 % late, pending `acquire_model_fast`). The fast corner's
K_vco from the three oscillator points about the lock and its K_ss at 8 REF delays are the first
suspects; neither was checked against the whole transistor loop's gain in this landing.

### CI run of 3ef1725

The same bench in the clean-clone CI of 3ef1725 (the block measurements equal 49d4845's but for
the divider's latency, now read with presc45 at the tank's smallest swing: 0.3 ps longer at fast):

| figure | typical | slow | fast |
|---|---|---|---|
| settle_us | 0.519 | 0.381 | 0.451 |
| transistor tail: free tau against the slow pole | 0.296 against 0.419 us, accepted (-29 %) | 0.499 against 0.567 us, accepted | 0.456 against 0.300 us, missed (+52 %) |
| transistors: to 5 %, overshoot | 0.659 us, 11.4 % | 0.545 us, 11.0 % | 0.600 us, 11.9 % (at the pole's tau) |
| model: to 5 %, overshoot | 0.692 us, 11.1 % | 0.500 us, 11.0 % | 0.734 us, 14.4 % |
| agree_settle, agree_overshoot | 5.0 %, 2.3 % | 8.1 %, 0.2 % | not printed |
| cpu_s | 3201 | 3108 | 3405 |

At fast the transistor tail's free tau missed its bound, so both agreement rows were withheld, and
agree_overshoot, met in the CI of 49d4845 at 19.5 %, failed as unmeasured: CI ended SIGNOFF FAIL.
Read at the pole's tau the overshoot agreement would be 20.6 %, over its 20 % too. A 0.3 ps move
of FB's placement moved the free tau from 0.356 to 0.456 us and the typical tail sits 1 point
inside its bound, so the tail fit on 2.0 us of loop does not hold its reading from run to run.
The model's stronger ringing at fast (14.4 against 11.9 to 12.0 % in every run) is the cause to
mend. Its loop gain is not enough to explain it: the linear loop fitted from that run's block
measurements (the phase error's response to a step, R1, C1, C2, the load branch, K_ss and K_vco)
overshoots 17.2, 15.6, 14.8, 14.5 and 14.7 % with K_ss K_vco at 0.8, 1.0, 1.2, 1.4 and 1.6 times
its measured value, never 11.9 %. The transistor loop is better damped than any gain of the fitted
filter allows, so the filter's load branch at fast (17 kohm, 0.55 pF) or the pump's output, which
the model does not carry, comes next.

### Attempts at the agreement rows

1. The hand-over run (history below): four attempts, met at typical and fast, never read at slow.
2. The preset step with 1.5 us of loop (signoff sim of each corner at 4b523de): the
   transistor tail's free tau missed its bound at typical (0.565 against 0.417 us) and fast (0.478
   against 0.299 us), so the rows were withheld there, and slow missed agree_settle (24.0 %). The
   tail fit then covered only 2.2 slow taus at typical, and the review's trials (R36) show a free
   tau that often misses its bound on so short a tail with the record's 0.05 to 0.1 ps wander.
3. The same step with 2.0 us of loop (above): every tail accepted, both rows met at typical and
   slow, agree_overshoot met at fast, agree_settle at fast missed by 4.8 points.
4. The delay pacers on the same 2.0 us step (above): both rows met at slow and fast (10.1 and
   0.9 %, 12.3 and 9.9 %), withheld at typical, where the tail's free tau missed its bound
   (0.268 against 0.419 us).
5. The slow mode read on NZ, 1.5 us of loop (The slow mode read on NZ): read offline on the
   records of attempt 4, both rows met at every corner (agree_settle 12.4, 16.4 and 12.0 %,
   agree_overshoot 0.7, 5.7 and 9.7 % at typical, slow and fast).

Attempts 2 to 4 were judged on the phase tail's own free tau, which scatters by more than its
30 % bound between numerically equivalent decks; the rows' withholding in them says that, not
that the model and the transistors part.

The 1.5 us runs gave, at typical / slow / fast: settle_us 0.497 / 0.389 /
0.454 us, 2681 / 2701 / 2835 CPU s, the helper quiet over the whole run.

### Deck accuracy at fast: seven decks on one set of block runs

Each deck below is a copy of the fast deck of the CI run of 3ef1725 (its block runs, start and
step) changed in one way, run by `ngspice -b` on one core with five others beside it, and read
offline by the bench's own code (`lock_figures`) against that CI's model run (14.37 % overshoot,
0.734 us to 5 %). Agreements in parentheses are ones the bench would withhold (the tail's free tau
missed its bound).

| deck | points | CPU | overshoot | to 5 % | tail's free tau (slow pole 0.300 us) | tail residual | agree_overshoot | agree_settle |
|---|---|---|---|---|---|---|---|---|
| as in that CI | 95 250 | (in the bench) | 11.92 % | 0.600 us | 0.456 us, missed | 0.139 ps | (20.6 %) | (22.4 %) |
| RC pacer on PUL | 105 036 | 3317 s | 12.01 % | 0.607 us | 0.479 us, missed | 0.107 ps | (19.7 %) | (21.1 %) |
| tanh pacers at the starved nodes (kept) | 107 791 | 3261 s | 12.83 % | 0.648 us | 0.313 us | 0.062 ps | 12.0 % | 13.3 % |
| both | 117 628 | 3629 s | 12.31 % | 0.599 us | 0.479 us, missed | 0.092 ps | (16.7 %) | (22.6 %) |
| carrier never windowed | 167 974 | 4972 s | 11.18 % | 0.542 us | 0.404 us, missed | 0.052 ps | (28.6 %) | (35.4 %) |
| RC pacer on PUL, trtol 5 | 84 219 | 2800 s | 8.86 % | 0.414 us | 0.479 us | 0.100 ps | (62.3 %) | (77.4 %) |
| both pacers, trtol 5 | 93 137 | 3071 s | not read: tail residual 0.33 ps, over twice the floor | | | | | |

What they show:

- Every deck that resolves PUL's edges, and the continuous carrier, takes the first approach alike
  (0.439 to 0.440 of the step left at 0.1 us, against 0.408 in the deck of that CI): the misplaced
  edges had raised the pump's charge early in the step.
- After the peak the decks part by up to 1.7 points of overshoot, and their tails wander by 0.3 to
  0.5 ps between 0.8 and 1.3 us (VCTRL by +-0.05 mV in 20 ns averages), so the tail's free tau reads
  0.31 to 0.48 us from decks that differ only numerically. At fast the agreement rows read this
  scatter as much as the loop.
- The continuous carrier, nearest the product's tank and the sampler bench the model is fitted on,
  overshoots 11.2 %, 28.6 % from the model's 14.4 %. The model also runs about 10 % ahead of every
  deck with resolved edges in the first 0.1 us (0.397 of the step left). Its stronger ringing at fast
  is still the cause to mend; it is not found (Open).
- trtol 5 moves the response even with PUL paced, and stays dropped.

The starved-node pacers are kept because they resolve the cause found, the ramps' threshold
crossings that time both of PUL's edges, at 13 % more points than the deck of that CI. The PUL
pacer on top costs 9 % more points again, and with it the tail's free tau missed its bound
(0.479 us), so it is not added. The pass at fast with the kept pacers rests on a tail that other,
equally resolved decks do not give; the bench's own run below passed at fast again, and withheld
the rows at typical.

### The bench with the delay pacers

`signoff sim signoff/pipwake.toml settle --corner CORNER` on the tree of cbe76a4 with the pacers
(the change committed with this note), the three corners side by side. Schematic, behavioural
oscillator and divider fitted at the corner, every other block in transistors; the block runs are
those of the CI run of 3ef1725 but for their own scatter.

| figure | typical | slow | fast |
|---|---|---|---|
| slow pole of the fitted linear loop | 0.419 us | 0.567 us | 0.300 us |
| settle_us (at most 5) | 0.476 | 0.387 | 0.533 |
| helper pulses over the run | 0 | 0 | 0 |
| transistors: to 5 %, overshoot | 0.598 us, 10.9 % | 0.556 us, 11.1 % | 0.654 us, 13.1 % |
| model: to 5 %, overshoot | 0.692 us, 11.1 % | 0.500 us, 11.0 % | 0.735 us, 14.4 % |
| transistor tail: free tau, residual | 0.268 us (-36 %), missed, 0.070 ps | 0.476 us, accepted, 0.055 ps | 0.353 us, accepted, 0.067 ps |
| agree_settle, agree_overshoot (at most 20 %) | not printed (would be 15.6 %, 2.3 %) | 10.1 %, 0.9 % | 12.3 %, 9.9 % |
| steps a microsecond of loop | 50.3 k | 51.8 k | 53.8 k |
| cpu_s | 3574 | 3579 | 3766 |

The pacers' deck at fast, written by the bench with its own element order, passed again (13.1 %
overshoot, tail accepted), a second realisation beside the copy above. At typical the tail's free
tau fell to 0.268 us against the slow pole's 0.419, and the agreement rows were withheld there,
where the CI runs of 3ef1725 (0.296 us, accepted by one point) and 49d4845 (0.421 us) printed them.
No gain of the fitted loop gives a slow pole that fast at typical (0.393 us at 0.8 times K_ss
K_vco, longer above). The typical tail's shortfall is the other open item of the agreement rows.
The clean-clone CI run of fa75eea (this change) printed the same figures to the last digit, at
2731, 2722 and 2909 CPU s with nothing else on the machine; the table's CPU is from three runs side
by side with up to six other ngspice. At fast the pacers cost 13 % more time points. The same three runs read offline as if the loop had stopped at 1.75 us
(the transistor record cut there, the model run again on the shorter span, both read by the bench's
code) keep the same verdicts, with the fast tail's free tau 27 % from the slow pole against 18 % at
2.0 us, so the loop stays at 2.0 us.

### The sampler's gain inside the loop

The charge the pump delivers in each REF cycle can be read from the transistor record itself:
C1 v(nz) + (C2 + loads) v(VCTRL) + C3's branch, taken 2 ns after each REF edge, between pulses,
and differenced. Against the sampled phase of the next edge, by least squares, it gives:

| record (fast, step of 27 ps) | slope within 0.3 rad of the rest | from 0.3 to 1.4 rad |
|---|---|---|
| the model's run, the same reading | 2.52 fC/rad (its own curve: 2.54) | |
| deck of the CI run of 3ef1725 | 3.32 fC/rad | 1.35 fC/rad + 0.56 fC |
| carrier never windowed | 3.31 fC/rad | 1.30 fC/rad + 0.52 fC |
| starved-node pacers | 3.00 fC/rad | 1.23 fC/rad + 0.58 fC |
| PUL pacer; both pacers | 3.13; 3.13 fC/rad | 1.28; 1.26 fC/rad + 0.58 fC |

The reading returns the model's own slope within 1 %, so the transistor loop's sampler has an
18 to 30 % steeper slope at its rest than the sampler bench's curve (2.54 fC/rad at 8 delays, 2.56
at 24 delays), while its charge at 1.3 rad (2.2 fC) is within 7 % of the curve's (2.06 fC). A
sampler at its rest steeper than the model's, with the same charge far from it, damps the first
overshoot in the model's own sweep (14.3 % falls to 12.9 % with the whole curve 1.25 times), and is
the best lead for the model's ringing at fast. Two causes were ruled out: the sampler bench with
the bias cell in place of its two current sources (the sweep started after 25 REF cycles, once the
cell has settled) gives 0.648 against 0.640 uA/rad, and the sampler's charge moves by 0.3 uS
equivalent with VCTRL over +-30 mV, far too little to damp the loop. The sampler bench with six REF
cycles at each delay instead of two (its memory then 0.04 fC against 0.24) gives 0.648 uA/rad, so
its stepped sweep is not the cause either. The REF buffer and its loads, the WIN flag's clears,
which the sampler bench pulses before every measured edge and the loop does once, and the
comparator's kick are not yet compared.

The same reading of the bench's own runs with the pacers, at each corner, against the slope at the
rest of that corner's fitted curve: typical 2.67 against 2.36 fC/rad (+13 %), slow 2.79 against
2.88 (-3 %), fast 2.91 against 2.54 (+15 %). Slow, the corner where the model agrees best, is the
one where the two slopes agree.

### The slow mode read on NZ

In the CI run of fa75eea the typical tail's free tau (0.268 us) missed the slow pole's bound and
withheld both agreement rows, where the CI run of 49d4845 had read 0.421 us and that of 3ef1725
0.296 us from nearly the same deck. The loop's other state variables carry the same slow mode, and
the filter's integrating node NZ carries it far clear of the scatter: the sampler's charge in each
REF cycle scatters by 0.016 fC rms about its law in the typical record of fa75eea (the law read as
in the section above, from 0.5 us on), and NZ sees that scatter only through C1 (56 pF). Fitted
by `a + b exp(-t/tau)` from 0.5, 0.6 and 0.8 us to the end, on records already run (read offline,
2.0 us of loop):

| record | slow pole | phase tail's free tau (the bench's reading) | NZ's tau (fits from 0.5 / 0.6 / 0.8 us) | NZ's tail, fit residual |
|---|---|---|---|---|
| typical, CI run of fa75eea (pacers) | 0.419 us | 0.268 us (missed) | 0.414 / 0.421 / 0.426 us | 447 uV, 1.2 uV |
| typical, CI run of 3ef1725 | 0.419 us | 0.296 us | 0.406 / 0.408 / 0.431 us | 460 uV, 1.3 uV |
| typical, bench run at 49d4845 | 0.419 us | 0.421 us | 0.428 / 0.428 / 0.422 us | 462 uV, 0.6 uV |
| slow, CI run of fa75eea | 0.567 us | 0.476 us | 0.550 / 0.546 / 0.527 us | 485 uV, 1.6 uV |
| fast, CI run of fa75eea | 0.300 us | 0.353 us | 0.324 / 0.328 / 0.331 us | 531 uV, 3.2 uV |
| fast, CI run of 3ef1725 | 0.300 us | 0.456 us (missed) | 0.346 / 0.342 / 0.292 us | 518 uV, 5.8 uV |
| fast, the four trtol 3 decks of the seven above | 0.300 us | 0.313 to 0.479 us | 0.322 to 0.386 us | 517 to 531 uV, 1.1 to 3.6 uV |
| fast, the two trtol 5 decks | 0.300 us | 0.479 us; not read | 0.401 to 0.457 us; 0.475 to 0.716 us | 432 to 458 uV, 4.7 to 9.0 uV |

NZ's tau lies within 9 % of the slow pole at typical, 7 % at slow and 15 % at fast in every
trtol 3 record, where the phase's free tau ranges from -36 % to +60 % of it; the trtol 5 decks,
dropped for moving the response, are the ones whose NZ wanders too. The transistor loop's slow
mode is the fitted linear loop's; what scatters is the phase tail's reading, 1.6 to 1.9 ps high at
its start against 0.1 to 0.2 ps of wander, where NZ's is 340 to 530 uV against 1 to 4 uV. (The
response ahead of the tail moves with the deck's settings as well: Deck accuracy at typical.)

The bench now reads the slow mode on NZ and fits the phase's tail at NZ's tau (Reading the
response); the gate stays where it was, at 30 % of the slow pole, on the better reading. The model
is read the same way on its filter's inner node (its phase is noiseless, and its two taus agree
within 1 %). The bench's code read the records of the CI run of fa75eea as if the loop had stopped
at each length (the transistor record cut there, the model run again on the shorter span):

| loop | typical: NZ tau, agree_settle, agree_overshoot | slow | fast |
|---|---|---|---|
| 2.0 us | 0.418 us, 15.8 %, 2.5 % | 0.549 us, 13.7 %, 3.4 % | 0.331 us, 13.1 %, 10.6 % |
| 1.75 us | 0.412 us, 14.7 %, 1.4 % | 0.560 us, 15.7 %, 5.2 % | 0.334 us, 12.8 %, 10.3 % |
| 1.5 us | 0.410 us, 12.4 %, 0.7 % | 0.567 us, 16.4 %, 5.7 % | 0.346 us, 12.0 %, 9.7 % |

Read on NZ, 1.5 us of loop shows the slow mode at every corner, and its final value moves by under
0.1 ps against 2.0 us, so the loop is now 1.5 us long: the 1.5 us runs of attempt 2 missed only on
the phase's free tau. A shorter transient is the same transient cut short (its steps are set by
tstep and tmax, not by the stop time), so these figures are what the bench gives on the same block
runs. The bench itself at typical (`signoff sim signoff/pipwake.toml settle --corner typical` on
the tree of 08cbc18, beside five other ngspice) and the clean-clone CI run of 2fbb474 at every
corner printed the 1.5 us row to the last digit: NZ's tau 0.410, 0.567 and 0.346 us against the
slow poles of 0.419, 0.567 and 0.300 us; NZ's tail 390, 473 and 345 uV against fit residuals of
0.8, 1.2 and 3.8 uV; settle_us 0.493, 0.401 and 0.535 us; the helper quiet over the whole run; at
2457, 2410 and 2576 CPU s with nothing else on the machine. The phase tails' own free taus in that
run, 0.292, 0.655 and 0.466 us, would have withheld the rows at typical and fast under the old
reading.

### Deck accuracy at typical: five decks on one set of block runs

Each deck below is a copy of the typical deck of the CI run of fa75eea (its block runs, start and
step) changed in one way, run by `ngspice -b` on one core with four to six others beside it, and
read offline by this change's code as if the loop had stopped at 1.5 and at 2.0 us. The model
beside them is that run's: 0.693 us to 5 %, 11.15 % overshoot.

| deck | points (2.0 us) | CPU (2.0 us, loaded machine) | to 5 %, overshoot at 1.5 us | the same at 2.0 us | NZ's tau at 1.5 / 2.0 us | phase tail's free tau at 1.5 / 2.0 us |
|---|---|---|---|---|---|---|
| as in that CI (trap, trtol 3, tmax 200 ps, chgtol 1e-14) | 100 747 | (in the bench) | 0.616 us, 11.23 % | 0.598 us, 10.87 % | 0.410 / 0.418 us | 0.292 / 0.268 us, missed |
| trtol 1 | 163 891 | 4604 s | 0.697 us, 11.37 % | 0.699 us, 11.41 % | 0.431 / 0.427 us | 0.418 / 0.435 us |
| chgtol 1e-15 | 162 479 | 4688 s | 0.671 us, 11.20 % | 0.671 us, 11.21 % | 0.414 / 0.424 us | 0.355 / 0.384 us |
| tmax 20 ps | 146 496 | 3547 s | 0.565 us, 10.04 % | 0.583 us, 10.28 % | 0.433 / 0.447 us | 0.352 / 0.477 us |
| gear, order 2 | 152 399 | 4352 s | 0.603 us, 10.40 % | 0.599 us, 10.33 % | 0.394 / 0.425 us | 0.211 / 0.253 us, missed |
| reltol 1e-4 | | | no operating point | | | |
| chgtol 1e-16 | | | stopped at 1.35 us to free the machine for CI | | | |

NZ's tau lies within 7 % of the slow pole (0.419 us) in every deck, while the phase tail's free
tau ranges from -50 % to +14 %. The response itself also moves with the deck: the time to 5 %
spans 0.565 to 0.699 us and the overshoot 10.0 to 11.4 %. The two decks with the tighter
truncation control, trtol 1 and chgtol 1e-15, settle at 0.67 to 0.70 us, within 3 % of the model,
where the deck in CI (0.616 us) lies 12 % from it; at tmax 20 ps the deck settles at 0.565 us, 23 %
from it. Both tighter decks cost about 1.6 times the points of the deck in CI, which the bench's
budget cannot carry (pending `settle_cpu`), so the deck in CI stays as it is, and at typical its
agree_settle carries a numerical spread of about +-10 % of the time to 5 %.

### Tolerances

The helper stays quiet in this run, so we tried a shorter carrier lead and a looser trtol, each a
copy of the typical deck (the block runs of the first typical run of this bench) stopped at 0.25 us
of loop and run two at a time beside other runs. Each is judged against the unchanged deck by the
sampled phase and VCTRL at its 63 REF edges:

| change | accepted points | CPU | sampled phase moved by | VCTRL moved by | kept |
|---|---|---|---|---|---|
| none (lead 0.4 ns, trtol 3) | 11619 | 325 s | | | yes |
| lead 0.2 ns | 11213 | 327 s | up to 1.28 ps (1.24 ps at the end, the rest itself) | up to 0.28 mV | no: no gain |
| lead 0.2 ns, trtol 5 | 8962 | 291 s | up to 1.49 ps (1.49 ps at the end) | up to 0.67 mV | no: 11 % saved for a 1.5 ps shift of the rest |
| lead 0.2 ns, trtol 7 | 8082 | 243 s | FLAG and a DN pulse of pfd_dz at 36 ns, VCTRL 30 mV off | | no |

A shorter lead leaves the step count nearly as it was, because the carrier adds only a fifth of
the steps of a REF cycle; the rest go to the FB edge, the pump's pulses, ref4 and the logic's
buffers. At trtol 7 the helper fired although FB starts well inside DZ_f of the helper's balance,
which only a misplaced FB or REF edge can do, so the helper's guard cannot be judged there.

CI's wall is set by this run, so trtol 5 (lead 0.4 ns) was tried once more on the whole 2.0 us run,
beside the unchanged deck, at typical and fast (`signoff sim signoff/pipwake.toml settle` on the
tree of 5e36456, two copies each way on the machine):

| run | typical, trtol 3 | typical, trtol 5 | fast, trtol 5 |
|---|---|---|---|
| steps a microsecond of loop | | 37.3 k | |
| settle_us | 0.465 | 0.259 | stopped at 1.443 us on a time step too small at node g2 |
| transistors to 5 %, overshoot | 0.649 us, 12.0 % | 0.410 us, 9.0 % | |
| model to 5 %, overshoot | 0.616 us, 10.8 % | 0.614 us, 10.9 % | |
| agree_settle, agree_overshoot | 5.0 %, 9.8 % | 49.5 %, 21.4 % | |
| cpu_s | 3311 | 2916 | |

At trtol 5 the transistors' response is no longer the loop's: it settles 37 % sooner with a
quarter less overshoot, while the model, fitted from the same block runs, does not move. The 12 %
it saves is not worth that, and at fast the run does not finish, so trtol stays at 3.

### Cost

The 2.0 us runs took 3235, 3204 and 3464 CPU s (54 to 58 CPU minutes) against the plan's 40 a
corner: about 8 minutes of block runs (three oscillator points of about 40 s each, the divider's
latency, the sampler at 8 REF delays, the filter and the track window) and 2.0 us of loop at about
46 k steps a microsecond. Alone, a copy of the typical deck ran 0.25 us in 325 CPU s (21.7 CPU
minutes a microsecond). The looser settings above would have saved 11 to 25 % of the loop, and
none holds the sampled phase. The extra 0.5 us cost about 11 CPU minutes a corner and bought the
agreement rows at typical and slow while they were judged on the phase's own tau; with the slow
mode read on NZ the loop is back at 1.5 us.

## History: the settling run from the hand-over

Until this change the settling run started in the state the helper leaves (FB at the helper's
balance, VCTRL off by the largest frequency error that the 64-cycle rule admits, DZSEL low, the
sampler off) and ran the logic's hand-over on transistors: make-before-break at g_m 111, the
32-cycle WIN hold and the g_m return, then 1.0 us of tail. Its last figures (schematic, T_p at
0.1 T_ref):

| figure | typical | slow | fast |
|---|---|---|---|
| run | `make bench` on the tree of 6f5f0e3 | CI run of 0a8dadc | CI run of 0a8dadc |
| step at the hand-over | -66.7 ps | | |
| settle_us | 0.946 us | 0.887 us | 0.285 us |
| to 5 %, transistors / model | 0.789 / 0.798 us | 1.907 / 1.686 us | 0.260 / 0.257 us |
| overshoot, transistors / model | 20.6 / 19.2 % | 0 / 0 % | 3.70 / 3.41 % |
| agree_settle, agree_overshoot | 1.3 %, 6.5 % | not printed: the tail's tau missed the slow pole | 1.2 %, 7.8 % |
| helper pulses after the g_m return | 0 | 0 | 0 |
| cpu_s | 4116 | 5407 | 5150 |

Its cost and its slow corner were set by the start. At typical the hand-over lands within 3 ps of
the sampler's unstable zero, so WIN held until 1.38 us and the run lasted 2.2 to 2.4 us of loop; at
slow the g_m return's kick left a tail whose tau (0.23 us) missed the slow pole (0.57 us), so the
agreement rows were never printed there. Four attempts at the agreement rows (the model from the
start that gives it the transistors' step, the sampler's measured curve, the helper's held charge,
the model's helper balanced at that start) and three at its CPU (listed first, a shorter tail,
solver tolerances: reltol 2e-3 saved 17 % and moved FB edges by 7.6 ps, abstol 3 % for 0.2 ps, gear
slower, chgtol stopped) are in the history of this file. The hand-over on transistors now runs only
in `make acquire`.

## The acquisition run

`make acquire C=corner` runs `python3 benches/corner.py acquire` through `benches/acquire.toml`,
a configuration outside `signoff/` that takes the corners from the locked limits, so CI never runs
it. The deck starts from the preset: VCTRL at VMID, the oscillator at f(VMID), about 35 MHz above
the target at typical, and the first count 150 ps after the buffered REF edge, 150 ps off the
helper's rest. FB moves by about 18 ps a cycle during the 60 ns preset. The helper then pulls in
until HACT and FLAG stay clear for 64 REF cycles, and the sequence below hands over to the
sampler. The run is read as the settling run from the first edge after the hand-over, with one
addition: the g_m return steps the loop's gain and the pump's charge offset, so the phase moves
again by half a picosecond or more, and the tail fit starts no sooner than twice the time of that
disturbance's own extreme after it. It also checks that the hand-over followed at least 64 REF edges over
which HACT and FLAG stayed below vdd/2, and prints `helper_quiet_us` and `preset_error_mv`.
`$SIGNOFF_DIR/acquire.csv` holds time, phase and VCTRL at each REF edge, and `python3
benches/corner.py plot acquire TABLE.csv PNG TITLE` draws it. `make acquire C=corner START=worst`
runs the same deck and sequence from the worst hand-over start instead (below).

### Sequence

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
| hand-over | sampler with code 111, helper enabled at DZ_f | WIN and FLAG clear for 32 CLK62 cycles since the last clear; WIN set clears both and restarts; FLAG set goes back to helper | g_m code 011 | `gm_back_us` |
| locked | sampler with code 011, helper at DZ_f as a guard | FLAG since the g_m return goes back to helper; the run ends 1.2 us after the hand-over, and no sooner than 1.0 us (and 100 REF cycles) after the g_m return | run ends | `end_us` |

The helper stays enabled throughout and the divider is never restarted. Going back to helper
lowers SS_EN and DZSEL and sets code 011. The bench fails if it ever happens after the hand-over, because
a slip there is a failure to settle. The acquisition ends at 6 us of loop at the latest (limits by count, not by
seconds); signoff's minutes bound the bench.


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

### The worst hand-over start

`make acquire C=corner START=worst` (bench `acquire_worst` of `benches/acquire.toml`, stage
`acquire_worst` of `benches/corner.py`) starts where the helper has gone quiet with the oscillator
nearest the sampler's unstable zero. There the sampled voltage is zero, so the sampler's pull is
weakest and it has the most phase to cover. The helper leaves FB anywhere inside its quiet zone
about its balance, and where that zone lies against the sampler's rest depends on the corner, so
the start is placed from the run's own block measurements:

- the helper's balance: the count ends `replica - latency` after the buffered REF edge
  (`helper_rest_ps`; pfd_dz's replica as the loop drives it, the divider's latency);
- its quiet zone: HACT's or FLAG's nearer threshold on each side, FB early being the lead side,
  less 6 ps (two steps of the sweep that measured them);
- the sampler's rest: the settling run's estimate from the sampler bench (`rest_estimate_ps`);
- its unstable zero: the other zero of the measured charge curve, where the slope has the other
  sign (`unstable_lead_deg` of lead from the rest, `unstable_estimate_ps` as a sampler phase).

The count ends at the point of the quiet zone whose rising crossing lies nearest that zero
(`count_end_ps`); `start_miss_ps` is the distance left when the zero lies outside the zone. VCTRL
and the filter's inner node start at the lock voltage (`.ic`), so the oscillator runs at exactly
7.75 GHz and the phase holds while the helper waits. The helper is enabled at DZ_h from the
operating point with the sampler off and no preset; PFD_EN rises just after it, as in the settling
run, and the bench fails if the operating point moved VCTRL, the inner node or the oscillator's
phase. From there the sequence is the one above: the flags cleared at the first CLK62 check
(3 ns), 64 quiet REF cycles, the hand-over, the WIN hold and the g_m return.

Three details differ from the preset's run:

- The carrier runs from the start. With it off until the quiet moment, the fast corner's transient
  stopped on a time step too small at 1.996 ns (node `xvco_c8.1`), after VCTRL had moved 10 mV
  across two steps of about 0.4 ns at the first FB edge; a copy run at a 10 ps step shows no such
  move. A 100 ps tmax also got through; the carrier was kept because the settling run starts the
  same way and it costs little over the helper's 0.26 us wait.
- Near the unstable zero the sampled voltage is small, so WIN stays clear there as it does at the
  rest, and the WIN hold can run out while the phase still sits near the wrong zero. The run
  therefore clears and watches WIN after the g_m return too (the logic no longer reads it there)
  and echoes each `win_in_lock`.
- A slow pull-in puts the response's peak late, and the tail fit then starts as late as twice the
  peak's time after the g_m return. The run goes on 1.0 us plus twice the hand-over-to-last-WIN
  time past the g_m return, and past any WIN in lock, but stops two CLK62 cycles before 6 us.

Both starts print the pull-in and the hand-over's length against the logic's time-out:

| figure | meaning |
|---|---|
| `pull_in_us` | from the hand-over (SS_EN with g_m 111) to the last rising edge of WIN |
| `win_sets`, `win_sets_locked` | rising edges of WIN after the hand-over, and after the g_m return |
| `hold_cycles` | hand-over to g_m return, CLK62 cycles |
| `timeout_cycles` | the logic's hand-over time-out, the WIN hold plus 116 cycles (148) |

The logic counts its time-out from the hand-over, as `hold_cycles` does. The bench's watcher reads
WIN at every CLK62 check without the synchroniser, whose latency the time-out's 16 watcher cycles
cover (logic note), so the pull-in is also held against the other 100 cycles (1.6 us).

The model starts as far from its own unstable zero as the transistors did, on the same side and
with FB in the period nearest its helper's balance (`start_from_unstable_ps`: the transistors'
first sampled phase after the hand-over against the unstable zero about the rest that their run
found). Placed by the rule in its own frame it would start exactly on that zero, where its charge is exactly zero, and only rounding would move it. Its
helper runs from the start, it hands over under the product's rule, and its g_m returns once its
own WIN (A_s sin of the lead beyond V_w) has stayed clear for the WIN hold, from a first run with
g_m held at 111. It prints `model_pull_in_us`, `model_hold_cycles` and its settling beside the
transistors'. The preset's run now prints `model_pull_in_us` too, read from its model's record.

#### Results from the worst start

Schematic, behavioural oscillator and divider fitted at the corner, every other block in
transistors, `make acquire C=corner START=worst`, the three corners side by side with four to six
other ngspice runs on the 8 cores, so the CPU figures are inflated by the load. Typical ran on the
tree of 1cfd4ee (carrier off until the helper's quiet moment; its lock voltage lies above the
oscillator fit's centre, so the cubic's sign error did not touch it), fast on 24941e6 (32 mV below
its centre, where that error is 2.5 kHz) and slow on 8f4b413. The model's figures at fast come from an offline run of `model_worst` at 8f4b413 on that
run's own block records (the run itself placed the model's FB a period away, failures below).

| figure | typical | slow | fast |
|---|---|---|---|
| helper's balance / sampler rest estimate / unstable zero (sampler phase) | 14.3 / -55.0 / 10.3 ps | 7.3 / -1.1 / 60.4 ps | -6.1 / -53.0 / 12.6 ps |
| count end, miss | 10.3 ps, 0 | 37.3 ps (the zone's edge), -23.1 ps | 5.9 ps (the zone's edge), -6.7 ps |
| helper pulses before the hand-over | none (quiet from 4 ns) | HACT once at 6.9 ns, quiet from 20 ns | HACT once at 9.7 ns, quiet from 20 ns |
| first sample after the hand-over from the unstable zero the run found | 1.0 ps | -44.0 ps | -22.2 ps |
| step at the hand-over, final rest | 62.7 ps, -56.5 ps | -17.6 ps, -3.5 ps | -43.4 ps, -54.0 ps |
| pull_in_us (hand-over to the last WIN), WIN sets | 0.498 us, 27 | 0.067 us, 4 | 0.466 us, 28 |
| hold_cycles against timeout_cycles (148) | 64 | 37 | 62 |
| WIN after the g_m return | none | none | none |
| settle_us (to 2 ps, from the start of the run), overshoot | 0.904 us, 8.6 % | 0.491 us, 21.7 % | 0.773 us, 12.5 % |
| tail (under ten floors) | read at the slow pole's tau | read at the slow pole's tau | read at the slow pole's tau |
| helper pulses after the g_m return | 0 | 0 | 0 |
| model: pull-in, hold cycles | 0.424 us (-15 %), 59 | 0.056 us (-16 %), 36 | 0.380 us (-18 %), 56 |
| model: settled to 2 ps from its hand-over, transistors beside | 0.790 / 0.629 us (+26 %) | 0.194 / 0.200 us (-3 %) | 0.587 / 0.482 us (+22 %) |
| model: overshoot | 8.7 % | 18.4 % | 11.6 % |
| cpu_s | 5578 | 3803 | 6240 |

At typical the helper's zone holds the unstable zero, and the run started 1.0 ps from it. The
phase left it by 5 ps in 0.08 us and by 20 ps in 0.15 us, then moved 63 ps in all to the rest
through the end of the sampler's range, and WIN kept returning until 0.498 us after the hand-over
(`doc/plots/acquire_worst.png`). At slow the unstable zero lies 23 ps outside the zone and at fast
7 ps, so FB was placed at the zone's edge. There the helper pulsed once in the first REF cycles, as
it does at the edge of its zone, and the hand-over came 44 ps (slow) and 22 ps (fast) from the
unstable zero. These starts stand as the worst that the helper leaves at those corners.

Every hand-over completed within the logic's time-out: the longest took 64 CLK62 cycles of its
148 (typical), and the longest pull-in, 0.498 us (31 cycles), used under a third of the 100 cycles
(1.6 us) that the time-out keeps for it. WIN never set after the g_m return, so the window's blind
spot at the unstable zero did not show: in these runs the phase left that zero within the WIN
hold. The preset's run from its own start has pull-ins of 0.03 to 0.29 us on record.

The model's pull-in is 15 to 18 % shorter than the transistors' at every corner. Its settling from
the worst start is 26 % slow at typical (0.790 against 0.629 us after the hand-over) and 22 % at
fast, over the 20 % aim, and within 3 % at slow. Near the unstable zero its escape depends on how
far from the zero it starts, which it takes from the transistor run's own rest.

The preset's run (table above) keeps its record from 7482a0f, but two things it depends on have
changed since: spd's T_p went to 0.1 T_ref (6f5f0e3), and the behavioural oscillator's cubic term
had the wrong sign below vcentre (failures below), which moved the slow deck's oscillator by up to
1 MHz and its slope by 8 % near its lock point. It was not rerun in this change.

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
- The pump pulse PUL, timed by spd's two current-starved delays after the carrier window has
  closed, had its edges up to 70 ps off: a linear ramp has no truncation error, so the step strode
  over the inverters' thresholds. This raised the pump's charge early in the step (in the first
  0.1 us it travelled about 6 % further than with the continuous carrier). Pacers at the two starved nodes fix it (The
  pump pulse's delays).
- FB's first edge was placed for a PFD without its latency replica, 340 ps off the helper's rest
  point. It is now placed 150 ps off that rest point.
- The bench handed over at a fixed time while the helper was still pumping (FB 62-69 ps from the
  replica, inside DZ_f, so FLAG stayed clear). Switching the helper pump off dropped VCTRL by its
  I R1 (20 mV, about +9 MHz), beyond the sampler's lock-in range, and the loop slipped every
  0.12 us. The sequence now waits for HACT and FLAG to stay clear for 64 REF cycles, and the
  helper stays enabled at DZ_f.

The settling run from preset codes (this deck):

- With SS_EN and DZ_SEL high at the operating point, the DC solution failed at typical (gmin and
  source stepping) and ngspice fell back to a transient operating point, which kept neither the
  `.ic` on VCTRL and NZ (0.495 V against 0.622 V) nor the oscillator's phase. The loop started
  52 MHz off, FLAG set at 6 ns and the helper pumped every cycle. Fix: SS_EN and DZ_SEL rise with
  PFD_EN at 0.1 to 0.2 ns, and the operating point converges by dynamic gmin stepping at every
  corner; the bench fails if VCTRL, NZ or the phase at t = 0 differ from their presets.

The acquisition deck:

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

- The worst start at slow (`make acquire C=slow START=worst` at 1cfd4ee) was placed 23 ps short of
  the unstable zero (its edge of the helper's zone), but its phase drifted by 0.126 ps a REF cycle
  while the helper waited, and the hand-over came 7 ps from the sampler's rest: a pull-in of 0.019 us
  from no worst start at all. The behavioural oscillator ran at 7.750976 GHz at the lock voltage of
  its own cubic. Cause: ngspice's `a^b` in a behavioural source takes the magnitude of a, so the
  cubic term `c3*(v - vcentre)^3` kept its sign below vcentre (0.49 MHz there, doubled), and the
  deck's slope differed by 34 MHz/V (8 %) from the fit's. The acquisition decks take the model's
  cubic; the settling run fits a parabola and was never affected, nor was the model, whose Verilog-A
  writes the products. Fix (8e968ec): the term is written as a product, and a test compares the
  deck's frequency below vcentre with the fit's. Runs of `make acquire` at slow before it carry the
  error (the preset start locks at 0.483 V against a vcentre of 0.57 V; typical locks above its
  vcentre, fast 32 mV below it with a c3 a twentieth of slow's, 2.5 kHz).
- The same run started the model a whole oscillator period from its helper's balance (a lead of
  122 ps where -7 ps gives the same sampled phase), so its helper pumped for 1.2 us before it went
  quiet. Fix (8f4b413): the model's FB takes the period nearest its helper's balance.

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

The settling run read beside the model:

- The agreement rows were withheld at typical in the CI run of fa75eea (and at fast in that of
  3ef1725) because the phase tail's free tau missed its bound, where NZ in the same record shows
  the slow pole within 1 %. Cause: the phase's tail, 1.6 to 1.9 ps high where its fit starts, wanders
  by 0.1 to 0.2 ps as the sampler's per-cycle charge scatter (0.016 fC rms) drives the loop, and a
  free tau on it scatters by more than 30 % between numerically equivalent decks. Fix: the slow mode
  is read on NZ, whose tail stands 90 to 420 times its residual, with the same 30 % bound, and the
  phase is fitted at that tau (The slow mode read on NZ).

## Open

- The fast corner's time-step failure of an earlier acquisition deck came on a deck whose device
  order changed from run to run; the one deck now written runs through at fast, but the failure's own
  cause was not found.
- The behavioural FB is high for half its cycle, the transistor divider's for 39-40 %. It made no
  difference to the helper (helper-only scratch runs with 40 %), but the behavioural divider could
  copy the measured duty.
- The agreement at fast: the model rings more than every transistor deck (14.4 % against 11.2 to
  13.1 %), and the sampler inside the transistor loop is 18 to 30 % steeper at its rest than the
  sampler bench's curve (The sampler's gain inside the loop); the bias cell and the pump's VCTRL
  dependence are ruled out, the REF buffer and the held value's dynamics are not yet compared.
- The run takes 40 to 43 CPU minutes a corner with the delay pacers and 1.5 us of loop against 40
  in the CI run of 2fbb474, and 33 to 35 in that of 672ed75 on the same decks (speed note).
- At typical the time to 5 % moves by about +-10 % with the deck's truncation settings (Deck
  accuracy at typical); the decks with tighter control agree with the model within 3 %, at 1.6
  times the points.
- The acquisition runs (`make acquire`) still read their tails on the phase's own free tau; they
  were not rerun with the reading on NZ.
