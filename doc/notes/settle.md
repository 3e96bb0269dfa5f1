# Settling run

## Design

The settling run (bench `settle`, `python3 model/corner.py settle`) closes the loop at 7.75 GHz
(M = 31) with a behavioural oscillator and divider and every other block in transistors: spd, sscp,
pfd_dz, fll_cp, lpf and bias. The script first measures, at the corner it is given, what the
behavioural parts need, and fits them:

| quantity | source | use |
|---|---|---|
| band holding 7.75 GHz, its tuning curve (7 points over 0.25 V to vdd - 0.25 V) | `benches/vco.py` (`point`), window ends of all 8 bands, then the chosen band in full | cubic f(VCTRL), continued along its end slopes |
| tank amplitude a side at the lock point | same runs | carrier amplitude |
| tank resistance a side | `vco.TANK_RESISTANCE` (110 ohm) | source resistance of each tank node |
| divider latency and the sense of the crossing that ends a count | `benches/divider.py` (`whole_divider`, presc45 + swallow on the tank's sine) | FB delay, count boundary |
| spd track window after the REF source edge | a 13 ns run of spd alone | carrier window |

Nothing is cached; each run measures again.

The oscillator (`osc_behavioural` in `model/behavioural.spice`) integrates its excess phase
against f_nom = 31 x 250 MHz on a 1 F capacitor fed by 2 pi (f(VCTRL) - f_nom). Each tank node is
VCC +- A sin(2 pi f_nom t + theta) behind the tank resistance. The divider (`div_behavioural`) makes
FB, a 1.2 V edge of 40 ps (10-90 %) behind 200 ohm, once every 31 cycles of the same total phase,
one measured latency after the crossing that ends the count. Its count boundaries fall on that
crossing's sense (rising or falling TP - TN), as in the transistor divider.

The carrier is present only where the sampler tracks. A 7.75 GHz carrier all the time would hold the
step near 5 ps for the whole run. Instead the amplitude is multiplied by a window that opens 150 ps
before the spd's track switch turns on after each REF edge and closes 150 ps after it turns off
(tanh ramps of 40 ps), and only from 100 ns before the hand-over. At typical the switch tracks from
343 to 518 ps after the REF source edge. Between windows the tank rests at
VCC and the step grows to tmax = 200 ps. The phase, and so FB, runs all the time. Only the sampler
reads the tank in this run, so nothing else sees the difference.

A source alone sets no time step in ngspice. Each behavioural source therefore drives a private
0.2 ohm, 10 pF RC (2 ps) that loads nothing else. The oscillator's follows the windowed second
harmonic of the carrier, and the divider's follows the FB edge. Their truncation error sets the step
where the carrier or the edge is present.

## Sequence

The logic does not exist yet, so the bench times the sequence. Every logic level reaches its pin
through `sg13g2_buf_1`, and REF through `sg13g2_buf_4`.

| time | action |
|---|---|
| 0 | bias on, PRESET high (VCTRL and both filter capacitors start at VMID), pfd_dz on, DZSEL low, code 011 |
| 60 ns | PRESET low, helper pump (fll_cp EN) on, FLAG cleared |
| 1.5 us | hand-over: spd and sscp on, fll_cp off, DZSEL high |
| 1.6 us | WIN cleared |
| 5 us | end |

The band is the one the fit chose, and FB's first edge comes 150 ps after the first REF source
edge.

## Measurement

At each REF edge (rising crossing of the buffered REF at vdd/2) the sampler phase is the time from
the edge to the nearest rising crossing of TP - TN, from the behavioural phase. The equilibrium is
the mean over the last 50 REF cycles, and the run fails if the phase still spans more than 4 ps
there. settle_us is the time from the start after which the phase stays within +-2 ps of that
equilibrium. helper_us is the time until FB stays within +-40 ps (DZ_h) of where it rests in the
last 10 cycles before the hand-over. The bench also prints equilibrium_ps, vctrl_final, cpu_s (the
script and all its simulations) and steps_per_us (accepted time points a microsecond of the loop
run). `$SIGNOFF_DIR/settle.csv` holds time, phase and VCTRL at each REF edge, and
`python3 model/corner.py plot TABLE.csv doc/plots/settle.png` draws it.

## Results

All figures are typical, schematic (spd, sscp, pfd_dz, fll_cp, lpf, bias as committed at the time
of the run), with the behavioural oscillator and divider fitted to the vco and divider benches:
band 2, f(0.6 V) = 7.785 GHz, K_vco = -458 MHz/V at 0.6 V, A = 0.298 V a side, 115 ohm a side,
divider latency 493 ps with the count ending on a rising crossing.

The loop does not lock yet, so settle_us has no value (the bench exits non-zero).

| run | helper_us | result | CPU |
|---|---|---|---|
| helper alone, 1.5 us, no hand-over | 0.81 | FB parks inside DZ_h; the sampler phase then holds within 2 ps of +26.7 ps from 1.31 us, VCTRL 0.675 V | 687 s, 25.9 k steps/us |
| hand-over at 1.5 us, 3 us | 0.81 | after the hand-over the phase drifts off and slips about every 0.5 us; VCTRL sags from 0.675 to 0.669 V | 2141 s, 43.1 k steps/us |
| hand-over at 2.0 us, 5 us | | stopped by the runner's one-hour limit | 3516 s at the stop |

The measurements before the loop run (vco points, divider, track window) take about 3 CPU
minutes. The loop run costs about 18 ms a time step (2464 equations, about 5 Newton iterations
an accepted step, PSP loading 90 % of it). Before the hand-over the carrier is off and a REF cycle
takes about 63 steps. After it the carrier window and the spd's own edges bring that to about 175.
That is 0.13 us of simulated time per CPU minute before the hand-over and 0.05 us after it, so
a 5 us run with the hand-over at 1.5 us needs about an hour of CPU, three times the budget.
`doc/plots/settle.png` is the 3 us run.

## Failures, causes and fixes

- FB edges came out quantised by up to 100 ps, and the carrier was stepped at about 60 ps. A
  behavioural voltage source has no truncation error of its own. We added the private pacing RCs
  described above.
- With the pacing RCs but ngspice's default trtol of 7, the steps still crossed FB edges in one
  100 ps step. FB edges scattered by 7 ps rms against the exact count boundary. trtol = 1 gives
  0.02 ps at 49 k points/us, and trtol = 3 gives 0.12 ps at 30 k points/us (helper phase, scratch
  run), so the deck uses trtol = 3.
- The operating point failed gmin stepping with the bias block in the deck, and the project's
  runner treats that message as a failure. The deck skips gmin stepping (`gminsteps=0`), and source
  stepping, which ramps the supplies like a power-up, converges.
- A 1e15 ohm hold resistor on the phase capacitor left the phase node nearly floating at the
  operating point. 1 Mohm (a time constant of 1e6 s) does the same job.
- The first 5 us run was stopped after one hour of wall time by the shared runner's default limit,
  and its waveforms were lost. The loop run now sets no wall limit in the runner and is bounded by
  its simulated time, with signoff's minutes as the outer bound.
- The first settle time was measured from t = 0, before the first REF edge and outside the record
  of edges. It is now measured from the first edge and offset by its time.

## Open

- The sampler loop does not hold. The spd notes give a pump charge offset of about -1.4 fC a
  cycle at zero held voltage, and 1.7 fC of largest correction with 0.6 V a side on the tank. The
  oscillator gives 0.3 V a side, which halves the correction to below the offset, so the pump can
  not balance it at any phase. This matches the sag of VCTRL and the steady slips. The spd and sscp
  need either less offset or more held amplitude at the oscillator's real swing. The settle run
  must be repeated when they change.
- After the hand-over fll_cp is off, so nothing catches FB once it leaves DZ_f. The logic's locked
  state does the same, and FLAG is meant to send it back to the helper. The bench does not model
  that yet.
- A settled helper alone already meets the 2 ps criterion (first row above). The figure shows the
  sampler in charge only because the hand-over moves the phase by more than 2 ps.
- CPU: about an hour for 5 us against 20 minutes. Candidates are a narrower carrier window, pacing
  at the fundamental instead of the second harmonic, ending the run once the phase has held for a
  fixed number of REF cycles, and a hand-over from FLAG once the logic exists.
- Only typical was run.

## Second cut: reworked spd and sscp, pfd_dz with its latency replica (typical)

### Changes

- The pacing RC follows the windowed carrier itself, not its second harmonic. Inside the window
  the step is about 12 ps (10 a carrier cycle) instead of 6 ps.
- The carrier window has separate ramps. It opens 0.4 ns before the spd's track switch turns on,
  on a 40 ps ramp, and closes 40 ps after the switch turns off, on a 10 ps ramp. The spd's track
  window is still `xspd.trk` and now runs from 351 to 525 ps after the REF source edge (spd alone,
  typical).
- The carrier comes on 20 ns before the sampler instead of 100 ns.
- The hand-over is at 1.2 us (was 1.5 us). The run ends at 2.8 us (was 5 us).
- pfd_dz now compares FB with REF through a replica of the divider's latency, so the helper
  rests where a count ends on the buffered REF edge. The first count now ends 150 ps after the
  buffered REF edge (its delay is measured in the track-window run, 66 ps). Before this, FB's
  first edge came 150 ps after the REF source edge, which put it 340 ps off the helper's rest point.
- REF edges for the sampler phase are the source edges plus the mean delay of the buffered REF's
  crossing over the run (see failures).

### Checks of the carrier window (scratch runs, typical)

Oscillator on a fixed VCTRL (0.62 V, 25 MHz above 7.75 GHz, so the sampling phase sweeps), spd and
sscp on from 40 ns, 25 samples. We compare the held SP - SN at the start of PUL against a run with the
carrier present all the time. The held slope is about 15 mV/ps.

| carrier window | pacing | held SP - SN against continuous, rms | CPU for 0.14 us |
|---|---|---|---|
| continuous | fundamental | (reference) | 199 s |
| 150 ps either side, 40 ps ramps (first cut) | second harmonic | 37 mV, a 3-4 ps shift of the zero | 158 s |
| 150 ps either side, 40 ps ramps | fundamental | 14 mV | 124 s |
| 80 ps either side, 20 ps ramps | fundamental | 19 mV | 124 s |
| 50 ps either side, 15 ps ramps | fundamental | 35 mV | 123 s |
| 0.4 ns lead on 40 ps, 40 ps lag on 10 ps (now) | fundamental | 5.5 mV (0.4 ps), no pattern | 124 s |
| as now, no pacing RC | none | 69 mV | 106 s |

In the same runs `trtol` = 5 gave 25 mV (1.7 ps) and saved 17 % of CPU, so we kept 3. `chgtol` =
1e-13 saved 17 % but failed with "timestep too small" in a buffer when run without the pacing RC,
and 1e-12 failed outright, so we kept the default.

### Result: the 2.8 us run with the hand-over at 1.0 us does not lock

Typical, schematic; fit: band 2, f(0.6 V) = 7.795 GHz, K_vco = -460 MHz/V, A = 0.290 V a side,
divider latency 492 ps. Hand-over at 1.0 us, first FB edge 150 ps after the REF source edge, stop
2.8 us. The bench exits with "sampler phase spans 124 ps over the last 50 REF cycles".
CPU: 2863 s for the whole bench (about 4.5 min of block measurements, 0.087 us of loop a CPU minute
before the hand-over and 0.06 us/min after it). `doc/plots/settle.png` is this run.

What happened (VCTRL and v(FREQ) at REF edges, scratch analysis of the run's waveforms):
- Between 0.7 and 1.0 us the helper was still moving the frequency from 7.744 to 7.750 GHz. FB sat
  556-563 ps after REF, 62-69 ps from the replica's 494 ps, which is outside DZ_h, so the helper pump
  was still sourcing on average (VCTRL rose about 1.5 mV a cycle).
- At the hand-over the helper pump stopped, and the drop across R1 that its current had held went
  with it. VCTRL fell 20 mV in 12 REF cycles, from 0.697 to 0.675 V, which is +9 MHz. That
  is about 2 uA times R1 = 9 kohm.
- From +8 MHz the sampler cannot pull in. The phase slips once every 0.12 us or so. VCTRL beats by
  +-3 mV around 0.679 V, and the frequency stays between 7.7556 and 7.7607 GHz up to 2.8 us.

A scratch run with ammeters on the VCTRL pins of sscp and fll_cp, with the hand-over at 0.2 us
(helper still slewing), showed the same mechanism more strongly. fll_cp was sourcing 97 fC a cycle
before the hand-over. After EN fell it still delivered 10, 5, 4, 3 fC and so on in the next cycles,
about 30 fC in all (a tail of about 60 ns). Meanwhile VCTRL fell by the helper's I R1 (0.2 V) within
about 20 ns.

The cause is the bench's sequence: it hands over before the helper has settled. The first FB
edge was placed for a pfd without a latency replica, so the helper started 340 ps off its rest point,
not 150 ps, and was still pumping at 1.0 us. The fix (above) starts FB 150 ps off the rest point and
hands over at 1.2 us. The run must be repeated. The logic's hand-over condition (FLAG clear for 32
CLK62 cycles) would have waited for the helper.

### Failures, causes and fixes (second cut)

- The carrier window shifted the sampled zero by 3-4 ps (37 mV rms on the held value against a
  continuous carrier). The spd's coupling capacitor and bias resistor form a high-pass of about 0.2 ns.
  It remembers the carrier's onset, and a 150 ps lead on a 40 ps ramp left that transient at the hold
  instant. A narrower window made it worse: 19 mV at 80 ps, 35 mV at 50 ps. The window now opens
  0.4 ns early on a 40 ps ramp and closes 40 ps after the hold on a 10 ps ramp: 5.5 mV rms.
- The buffered REF crossing, interpolated between steps of 10-30 ps, scattered by 2-3 ps peak to
  peak (4 ns modulo, 750 edges of the first-cut run). That alone nearly fills the +-2 ps band. The
  phase is now taken from the source edges plus the mean buffered delay.
- After the hand-over, FB edges from the behavioural divider were crossed in 20-70 ps steps in some
  cycles (up to 43 ps between two runs that differ only in the carrier window). Nothing after the
  hand-over uses FB, except pfd_dz's FLAG, which this bench does not act on, so we left it.
- The first FB edge was placed 150 ps after the REF source edge. With pfd_dz's new 494 ps replica,
  that put FB 340 ps off the helper's rest point. The helper had not settled by the 1.0 us hand-over,
  and the loop slipped (above). FB is now placed 150 ps off the rest point.

### Open (second cut)

- settle_us at typical is not known yet: the run with the fixed start and the hand-over at 1.2 us has
  to be completed.
- CPU: the whole bench took 48 min for 2.8 us against a target of 25 min. The loop costs about
  21 ms an accepted step (4.4 Newton iterations a step tried, a quarter of the steps rejected).
  Apart from the carrier window, the circuit itself limits the step: about 115 steps a REF cycle
  with the sampler off and 180 with it on. A 25 min bench allows about 1.5 us of loop. That needs
  either a hand-over from a measured helper state at about 0.8 us (the logic's condition) and an
  earlier stop, or a decision on trtol 5 (1.7 ps rms on the held value).
- VCTRL is 0.49 V at the end of preset (60 ns), not VMID = vdd/2. Either VMID or the preset has
  not settled in 60 ns (the reset state allows 1 us for the bias). The bench's preset may be too
  short, or VMID is low; not checked yet.
- The FLAG path back to the helper is still not modelled. With it, a slip like the one above would
  return the loop to the helper, not leave it slipping.
