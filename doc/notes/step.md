# Step: the model against the transistors

## What is built

Bench `step` (`python3 model/corner.py step`) puts a 10 ps REF phase step on the locked loop at
7.75 GHz, in transistors and in the time-domain model fitted at the same corner, and compares
settling time (to 5 % of the step, from the step) and overshoot (rows agree_settle and
agree_overshoot, at most 20 % apart).

- The transistor side is the settling run's deck (`benches/step.py`): every block of
  `pipwake.spice` in transistors but the oscillator and dividers, which are behavioural and fitted
  at the corner. The whole transistor deck runs 4 to 7 ns a CPU minute (speed note), so 1.2 us of
  it would take 3 hours a corner. The deck starts in lock: SS_EN, DZSEL, FLL_EN and PFD_EN high,
  g_m code 011, PRESET low, the carrier on, VCTRL and the filter's inner node at the lock voltage
  and the oscillator's phase at the loop's rest phase. Ten REF cycles in lock come before the step
  and 1.2 us after it.
- The rest phase comes from a run of 28 REF cycles with the oscillator 10 MHz off, so that its
  phase slides across a period: the phase where the charge the pumps put on the filter's
  capacitors in a cycle (C1 on the inner node, C2 with the varactors on VCTRL) crosses zero on the
  side the loop holds.
- The model side (`model_step` in `model/corner.py`) runs the same experiment on parameters that
  `measure_model` measures at the corner (the model note lists them): the same ten cycles before
  the step, the same start error, the helper a guard at DZ_f and the sampler at code 011.

## Failures met, their causes and fixes

**The start's error swamped the step.** The first run (typical) started 1.6 ps from the loop's
true rest. A type-2 loop takes an error with VCTRL at lock through a slow tail of about R1 C1
(0.5 us), so the tail still moved at the end of the run, the final value (the mean of the last
tenth) was 1.4 ps short, and the response never came within 5 % of the step it was judged
against: transistors 0.383 us and 9.8 %, the model given the same start 0.410 us and 7.1 %, the
model from its rest 0.467 us and 8.4 %. Cause: a rest phase read from the sampler's held voltage
in a run sliding at 10 MHz is 1 to 2 ps off the rest of the loop (the lag of the hold behind the
sliding phase and the pumps' own charge), and nothing short of microseconds of lock removes the
tail. Fix: the response is the step run less a run without the step from the same start, side by
side on two cores; the difference holds the loop's response to the step alone, free of the start's
error and of any slow drift of the deck. The model does the same (its response from 1 ps either
side of its rest moves by under 0.001 us and 0.01 %).

**The step at the REF pin is not the source's step.** With the difference in place the transistor
response settled at 0.86 of the step. The buffered REF crossing at the IP's pin moved by 8.9 to
9.1 ps at the step, not 10, and drifted to about 8.7 ps over the microsecond after it, while the
run without the step held its REF delay to 0.05 ps. The pin's load (the sampler's switches and the
PFD's gates, which see the tank and FB) changes with where the edge falls against them, so the kit
buffer that drives the pin through 50 ohm changes its delay. Opening the carrier window 0.4 ns
earlier did not change it (0.9 ps at the step). Fix: the model is fed the step as it arrives at
the pin, edge by edge: each REF crossing of the step run less the same crossing of the run without
the step. The bench prints it (`pin_step_ps` over the ten edges after the step, `pin_final_ps`
over the last tenth).

**A crossing read by a straight line was a picosecond off.** The deck's time points fall some
12 ps apart on REF's 40 ps edge, so a crossing read by linear interpolation moved by up to 1 ps
from one run to the next (the mean REF delay was 91.6 ps in the sliding run and 90.4 ps in the
step run). Fix: every run whose phases are compared shares one REF delay, the one the start was
placed with, and the pin's crossings are read from a cubic through the two points either side
(0.05 ps scatter over 300 edges of the run without the step, 0.06 ps by straight line).

**K_ss was measured away from the loop's operating point.** With the pin's step fed in, the
model settled in 0.421 us with 7.2 % overshoot against the transistors' 0.373 us and 9.3 %
(overshoot 22 % apart). The sampler's charge a cycle in the sliding runs falls through zero at
0.13 to 0.14 fC/ps, K_ss of 0.69 to 0.74 uA/rad, against the 0.635 uA/rad of the fit. The fit's
sampler deck held the filter at VMID (0.6 V), not the lock voltage (0.696 V at 7.75 GHz,
typical), and fed spd and sscp an ideal 50 uA. At the lock voltage the same deck gives
0.670 uA/rad (g_m 19.7 against 18.2 uS, charge offset -0.149 against 0.011 fC); the bias cell
gives 49.3 uA at typical. Fix: `sampler.kss` holds the filter at the lock voltage and takes the
bias cell's currents at the corner from an operating point of the bias cell into input devices
like the blocks'. The bias cell itself in the sampler deck, which starts from power-up, stopped on
a time step too small at 35 ns, so the deck keeps current sources at the cell's values; the
sampler bench's own deck is unchanged.

## Results

Schematic netlists, `signoff sim signoff/pipwake.toml step --corner C` with the code of 48f5824
(typical and slow; the sampler's time step for the fit was 4 ps then) and of 72152fd (fast, 3 ps). Settling to
5 % of the 10 ps step, overshoot in % of it; the transistor side is the settling run's deck
(behavioural oscillator and dividers, every other block in transistors), the model side the
time-domain model fitted at the corner and fed the pin's step.

| figure | typical | slow | fast |
|---|---|---|---|
| K_ss at the lock voltage (uA/rad) | 0.669 | 0.679 | 0.719 |
| step at the REF pin, first ten edges / last tenth (ps) | 8.98 / 8.66 | 9.70 / 9.72 | 10.59 / 10.21 |
| transistors: settling (us), overshoot (%) | 0.373, 9.33 | 0.400, 10.67 | 0.262, 9.63 |
| model: settling (us), overshoot (%) | 0.395, 7.15 | 0.405, 6.85 | 0.461, 10.71 |
| agree_settle (%, at most 20) | 5.9 | 1.3 | 75.9 |
| agree_overshoot (%, at most 20) | 23.3 | 35.8 | 11.2 |
| CPU of the bench (s) | 2576 | 2674 | 3401 |

The step plot (`doc/plots/step_typical.png`, from the typical run) shows both responses and the
pin's step. The two responses stay within 0.025 of the step of each other all through; the
transistors peak a little higher (0.955 against 0.948 of the step) and end lower (0.860 against
0.876 over the last tenth), and the overshoot is read against that end.

## Attempts at agree_overshoot

The model's overshoot is 23 % (typical) and 36 % (slow) below the transistors'. Changes tried on
the model side, each on the stored typical transistor runs (the transistor side does not depend on
the model):

1. The bench as built: the model fed the pin's step, K_ss at the lock voltage: 7.15 % against
   9.33 % (23.3 % apart; 35.8 % at slow). Before K_ss was moved to the lock voltage it was 7.25 %
   (22 % apart).
2. The transistor loop's later pump pulse (the sampler holds about 460 ps after REF and pumps
   after that), as a pump window delayed by 0.5, 1 and 2 ns: 7.19, 7.30 and 7.51 %; not the
   cause.
3. K_ss raised to the in-loop slope that the sliding runs show (0.70 to 0.80 uA/rad): overshoot
   7.06 to 7.10 %, settling 0.369 to 0.286 us; not the cause either.

At fast the overshoot agrees (11 %) and the settling time does not (76 %): with about 10 %
overshoot the response rings about the edge of the 5 % band, so the settling time jumps by a
ringing half-period between two responses that differ by a tenth of a picosecond. The settling
row therefore misses at fast, and stays pending with the overshoot row.

4. The sampler's memory of its previous sample (memory_fc of the sampler bench, 0.14 fC at
   typical and 0.34 at slow, where the miss is largest), as a held value that keeps 15, 30 and
   50 % of the previous sample (a scratch change to the model's deck, not kept): 7.24, 7.48 and
   8.14 % against the transistors' 9.33 %; it moves the right way but does not close the gap at
   any plausible memory.

Not yet tried: the sampler's nonlinearity over a 10 ps error (the model holds sin(theta); the
transistors' charge a cycle is far from a sine), and the transistors' late drift, which sets the
final value the overshoot is read against. The row stays pending.


## CPU

In the CI run of ae846fd (`.ci/run`, 8 cores shared with every other bench) the bench took 3482,
3549 and 3599 s of CPU at typical, slow and fast, about 58 to 60 minutes a corner: the two
transistor runs of 1.24 us side by side (about 23 to 25 minutes each), the 28-cycle sliding run
and the fit's block runs. That is three times the issue's 20 minutes; the miss is in the pending
list (`step_cpu`). Each run took about 48 minutes of wall in that CI run, inside the bench's
90-minute time-out.
