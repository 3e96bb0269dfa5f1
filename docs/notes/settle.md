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
`python3 model/corner.py plot TABLE.csv docs/plots/settle.png` draws it.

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
`docs/plots/settle.png` is the 3 us run.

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
