# Speed of the transistor loop

We timed the whole transistor deck (`netlists/pipwake.spice`: every analog block in kit devices,
the coil model, kit buffers on every logic input) before building the model, because the `step`
bench depends on it. All runs are single-threaded ngspice 45, trap, a fixed 2.5 ps step (52 steps an
oscillator cycle at 7.75 GHz), typical corner, schematic netlists.

| run | simulated | CPU | simulated time per CPU minute |
|---|---|---|---|
| whole loop, pumps off, sparse solver, 1 Gohm shunt (scratch run, band 2, 0.761 V) | 52.0 ns | 682 s | 4.6 ns |
| whole loop, pump on from 3 ns, 1 Gohm shunt, sparse solver (scratch run) | 8.0 ns | 121 s | 4.0 ns |
| the same run with KLU | 8.0 ns | 85 s | 5.6 ns |
| whole loop, KLU, sampler pump on, REF phase swept (bench `lock`, run `sweep`) | 31.4 ns | 381 s | 4.9 ns |
| whole loop, KLU, locked at the equilibrium (bench `lock`, run `equilibrium`) | 46.1 ns | 558 s | 5.0 ns |
| whole loop, KLU, the same 3 ps either side (runs `plus`, `minus`, side by side) | 46.1 ns each | 587 and 588 s | 4.7 ns |

The CPU times are the wall times of single runs, each alone on a core of the shared 8-core machine
(three to five other ngspice runs beside them). The loop ran at 6 to 7 ns a CPU minute on this machine
earlier; the same decks now run at 4 to 5.6, so the figures below depend on the load. KLU gives the
same waveforms as the sparse solver (crossings within 1e-18 s over 8 ns) and saves 30 % of the CPU.

The lock bench a corner (bench `lock`, `signoff sim signoff/pipwake.toml lock --corner C`, schematic
netlists) runs the oscillator alone for its band and curve (7 to 11 runs of 2.5 ns, three side by
side), one phase sweep on the whole loop, two runs locked 3 ps either side of the sweep's equilibrium
(two cycles each, side by side), then the two judged runs side by side (+3 ps and -3 ps, ten REF
cycles each). Its CPU (`cpu_s`: the script and all its ngspice children) and wall time, on this
shared 8-core machine with four to eight other ngspice runs beside it; the analysis time of each
run is ngspice's own, from the bench's stderr:

| corner | commit | oscillator alone | sweep | locked runs | judged runs | cpu_s | wall |
|---|---|---|---|---|---|---|---|
| typical | 58ef814 | 7 runs, 63 s | 31.4 ns, 256 s | 14.1 ns, 113 and 113 s | 46.1 ns, 355 and 358 s | 1267 s (21.1 min) | 12.7 min |
| slow | 58ef814 | 11 runs, 104 s | 31.4 ns, 249 s | 14.2 ns, 113 and 115 s | 46.2 ns, 362 and 368 s | 1317 s (22.0 min) | 13.1 min |
| fast | a53b3f9 | 9 runs, 85 s | 31.4 ns, 308 s | 14.1 ns, 126 and 132 s | 46.1 ns, 459 and 459 s | 1580 s (26.3 min) | 15.7 min |
| fast | aea9c62 | 9 runs, 94 s | 31.4 ns, 293 s | 14.1 ns, 141 and 152 s | 46.1 ns, 417 and 424 s | 1533 s (25.5 min) | 15.4 min |

The slow run was made from the tree of 58ef814 just before it was committed, when FB - REF still
printed as one figure over both runs; a53b3f9 changes only how a run's cost line is written, and
aea9c62 saves only the vectors the bench reads (the same figures, to the last digit, at fast). Typical
and slow meet the 25 CPU minutes; fast misses them by 33 to 80 s. At fast an accepted step costs 24.5 ms
against 19 at typical over the same number of steps, so each judged run costs 100 s more; CI saw
the same ratio between the corners.

Before, at 9d0e16a (one locked run of three cycles and three judged runs, the third at the
equilibrium), the same command at typical took 1349 s of CPU (22.5 min) and 11.6 minutes of wall
on this machine with fewer runs beside it: the oscillator alone about 8 s a run, the sweep 224 s,
the locked run 131 s (18.1 ns) and each judged run about 314 s. The CI run of ae846fd gave 1963,
1998 and 2503 s at typical, slow and fast. The same deck's CPU moves by 10 to 15 % with the
machine's load here (17.5 to 19.9 ms an accepted step), and CI, with every bench side by side on 8
cores, ran the bench about 1.45 times slower than this machine at typical; the judged figures do not
move with it. The loop note (bench cost) gives what was cut and what was tried. The bench's
`minutes` is 60, since CI runs the three corners side by side.

On this machine with 6 to 9 ngspice runs of other work beside it (load average 5 to 10), the
judged runs of the lock bench cost 32 to 36 ms an accepted step (57aaf0b, schematic, all three
corners), about what CI gave them (30 to 39 ms in the CI run of 49d4845). At that load the two
judged runs alone take 1190 to 1350 s a corner and the calibration run about 250 s; a bench
without the calibration run (dropped again, loop note) took 1667, 1718 and 1767 s at typical, slow
and fast.

## The settling and acquisition runs

The settling deck (the oscillator and dividers behavioural and fitted at the corner, every other
block in transistors) takes about 22 ms an accepted step, about 150 steps a REF cycle with the
carrier off and 185 with it on, so about 17 CPU minutes a microsecond of loop. An earlier version of
this note gave 46 steps a REF cycle for the locked deck; its own figure of 57264 points in 1.241 us
is 46 steps a nanosecond, 185 a REF cycle.

Bench `settle` now starts at the hand-over and runs 0.8 us past the g_m return, 1.4 to 2.1 us of
loop, plus the model's block measurements at 7.75 GHz (5 to 7 CPU minutes) and the model's own run
(under a CPU second). The acquisition from the preset (`make acquire`) runs about 3.5 to 4 us of
loop, about an hour of CPU a corner (3568 s at fast), and stays out of CI; the settling note has its
results. The helper's 2.0 to 2.5 us before it goes quiet is most of that; the settling note gives
the cause and four attempts at a shorter acquisition.

## CI of 672ed75

`.ci/run` on a fresh clone of 672ed75 (2fbb474 with its notes, README and pending list) with an
empty HOME, nothing else on the 8 cores, started at 13:19. It took 2800 s of wall and 283.6 CPU
minutes, at most 8 ngspice at once, and ended SIGNOFF OPEN with the same figures as the CI of
2fbb474 (both agreement rows to the last digit). The spec phase took 2118 s, the faults, 3 of 3
caught, 615 s.

| bench | typical | slow | fast | budget |
|---|---|---|---|---|
| settle (1.5 us of loop, delay pacers) | 1977 s | 1990 s | 2110 s | 40 min (2400 s) |
| lock | 1408 s | 1426 s | 1779 s | 25 min (1500 s) |
| model | 679 s | 745 s | 722 s | 15 min (900 s) |
| pfd | 324 s | 351 s | 353 s | 10 min (600 s) |
| vco | 135 s | 189 s | 173 s | 8 min (480 s) |
| sampler | 132 s | 131 s | 132 s | 6 min (360 s) |
| divider | 113 s | 113 s | 125 s | 3 min (180 s) |
| logic (once) | 226 s | | | 5 min |

The same code and decks as the CI of 2fbb474 ran 12 to 25 % cheaper in every bench and 17 % less
wall, so one run's CPU figures carry that much of the machine's own variation. In this run the
settling run met its budget at every corner and lock at typical and slow; in the run before, neither
did.

## CI of 2fbb474

`.ci/run` on a fresh clone of 2fbb474 with an empty HOME, nothing else on the 8 cores, started at
12:18. This tree adds to fa75eea the settling run's slow mode read on NZ and its loop back at
1.5 us (settling note). It took 3375 s of wall and 336.7 CPU minutes, at most 8 ngspice at once,
and ended SIGNOFF OPEN: every failed item is on the pending list, and both agreement rows were read
and met at every corner. The spec phase took 2586 s, the faults, 3 of 3 caught, 714 s.

| bench | typical | slow | fast | budget |
|---|---|---|---|---|
| settle (1.5 us of loop, delay pacers) | 2457 s | 2410 s | 2576 s | 40 min (2400 s) |
| lock | 1560 s | 1600 s | 2023 s | 25 min (1500 s) |
| model | 745 s | 836 s | 798 s | 15 min (900 s) |
| pfd | 438 s | 473 s | 485 s | 10 min (600 s) |
| vco | 155 s | 214 s | 187 s | 8 min (480 s) |
| sampler | 175 s | 171 s | 180 s | 6 min (360 s) |
| divider | 153 s | 170 s | 165 s | 3 min (180 s) |
| logic (once) | 281 s | | | 5 min |

The wall and the CPU are within the CI issue's 70 minutes and 370 CPU minutes. The settling run's
0.5 us less loop saved 270 to 330 CPU s a corner against the CI of fa75eea, less than the 11 CPU
minutes its loop rate promised: pfd, sampler and divider also ran 10 to 25 % dearer on the same
code, so the load on the machine moved every bench. Settle (by 10 to 176 s) and lock stay over their
budgets.

## CI of fa75eea

`.ci/run` on a fresh clone of fa75eea with an empty HOME, nothing else on the 8 cores, started at
07:26. This tree adds to 3ef1725 the vco bench without its room points (cbe76a4) and the settling
deck's delay pacers (settling note). It took 3620 s of wall and 338.8 CPU minutes, at most 8
ngspice at once, and ended SIGNOFF FAIL: agree_settle and agree_overshoot were not read at typical
(settling note). The spec phase took 2918 s, the faults, 3 of 3 caught, 639 s.

| bench | typical | slow | fast | budget |
|---|---|---|---|---|
| settle (2.0 us of loop, delay pacers) | 2731 s | 2722 s | 2909 s | 40 min (2400 s) |
| lock | 1578 s | 1593 s | 1937 s | 25 min (1500 s) |
| model | 733 s | 842 s | 846 s | 15 min (900 s) |
| pfd | 352 s | 377 s | 382 s | 10 min (600 s) |
| vco | 174 s | 220 s | 193 s | 8 min (480 s) |
| sampler | 145 s | 143 s | 143 s | 6 min (360 s) |
| divider | 120 s | 122 s | 132 s | 3 min (180 s) |
| logic (once) | 234 s | | | 5 min |

The wall and the CPU are within the CI issue's 70 minutes and 370 CPU minutes. Every bench ran
cheaper than in the CI of 3ef1725, the settling run too, though its pacers cost 13 % more time
points at fast (107.8 k against 95.3 k on the same deck): the benches' CPU moves with the load on
the machine, which this comparison does not separate. Settle and lock stay over their budgets.

## CI of 3ef1725

`.ci/run` on a fresh clone of 3ef1725 with an empty HOME, nothing else on the 8 cores, started at
01:53. This tree adds the bench model cuts (the divider's latency once, the helper's sweep in two
runs, a shorter cold start), the room points of bench vco, the prescaler, divider and output
buffer driven at the tank's smallest swing from the bias cell, and a third planted fault (presc45).
It took 4280 s of wall and 407.6 CPU minutes, at most 8 ngspice at once, and ended SIGNOFF FAIL:
agree_overshoot at fast was not read (settling note). The faults, 3 of 3 caught, took 791 s.

| bench | typical | slow | fast | budget |
|---|---|---|---|---|
| settle (2.0 us of loop) | 3201 s | 3108 s | 3405 s | 40 min (2400 s) |
| lock | 1861 s | 1872 s | 2341 s | 25 min (1500 s) |
| model | 900 s | 968 s | 973 s | 15 min (900 s) |
| pfd | 479 s | 522 s | 514 s | 10 min (600 s) |
| vco (with the room points) | 298 s | 298 s | 273 s | 8 min (480 s) |
| sampler | 185 s | 186 s | 190 s | 6 min (360 s) |
| divider | 146 s | 159 s | 164 s | 3 min (180 s) |
| logic (once) | 275 s | | | 5 min |

The model bench's cuts took 30 % off its helper stage and half off its divider stage alone, but in
CI it came out within 1 % of 49d4845's; its oscillator and sampler stages ran 10 to 25 % dearer
beside the other benches. The wall fell by 206 s, mostly in the fault phase. The settling run at
fast still sets the spec phase (about 57 minutes).

## CI with one ngspice a bench

`.ci/run` on a fresh clone of 49d4845 with an empty HOME, nothing else running on the 8 cores,
started at 20:32. Every bench runs its ngspice runs one after another, and signoff starts its runs
in the order of the locked rows, so the three settling runs, then the lock and model runs, start
first. CI counts the ngspice processes every 10 s: at most 8 ran at once. Each bench's `cpu_s` in
that run (the script and its ngspice children), against the plan's budget a corner:

| bench | typical | slow | fast | budget |
|---|---|---|---|---|
| settle (2.0 us of loop) | 3220 s | 3237 s | 3417 s | 40 min (2400 s) |
| lock | 1758 s | 1794 s | 2342 s | 25 min (1500 s) |
| model | 904 s | 975 s | 1157 s | 15 min (900 s) |
| pfd | 489 s | 535 s | 533 s | 10 min (600 s) |
| vco | 204 s | 263 s | 250 s | 8 min (480 s) |
| sampler | 201 s | 199 s | 201 s | 6 min (360 s) |
| divider | 145 s | 158 s | 160 s | 3 min (180 s) |
| logic (once) | 283 s | | | 5 min |

The spec phase ended about 62 minutes after the start, when the settling run at fast ended; the
other benches had ended by about 50 minutes, so for the last 12 minutes 5 of the 8 cores
stood idle. The fault phase then reran bench model at slow for the sscp fault and bench logic for
the band-search fault, both caught, in 986 s. The whole run took 4486 s of wall (about 75 minutes)
and 407.1 CPU minutes, ending SIGNOFF OPEN, against this landing's aims of 70 minutes and 370 CPU
minutes (pending `ci_wall`).

The settling run sets the wall: at 2.0 us of loop it takes 54 to 57 CPU minutes a corner. At 1.5 us
(45 to 47 minutes) its tail fit was not accepted at typical and fast (settling note), so the longer
run buys the agreement rows at the cost of about 11 minutes of wall. The lock and model benches miss
their budgets too; pfd, vco, sampler and divider meet theirs.

## CI before one ngspice a bench

`.ci/run` on a fresh clone of e8a9199 with an empty HOME took 3307 s of wall time and 357.9 CPU
minutes on 8 cores, and ended SIGNOFF OPEN. Each bench's `cpu_s` in that run (the script and its
ngspice children; the deck benches through ngspice's own CPU):

| bench | typical | slow | fast | plan's budget a corner |
|---|---|---|---|---|
| bias | 1.2 s | 1.2 s | 1.1 s | block benches 15 min in all |
| cml_buf | 5.9 s | 5.8 s | 6.4 s | |
| presc (slow only, and 8 mismatch samples) | | 64.6 s | | |
| vco | 593 s | 625 s | 692 s | |
| divider | 170 s | 160 s | 184 s | |
| sampler | 336 s | 288 s | 280 s | |
| pfd | 575 s | 590 s | 559 s | |
| model | 776 s | 749 s | 813 s | 10 min |
| lock | 1452 s | 1483 s | 1869 s | 25 min |
| settle | 2503 s | 2293 s | 2152 s | 35 min |
| the planted fault (bench model again at three corners) | | | | 279 s of wall |

The block benches sum to 28 to 31 CPU minutes a corner against the plan's 15 (vco and pfd lead;
pfd now measures K_vco for its HACT margin rows). The settling run misses its 35 minutes at every
corner (42, 38 and 36), the lock bench its 25 at fast (31), and bench model its 10 everywhere.
The settling run on one thread sets the wall time: it started about 12 minutes in, after the block
runs, and ran about 42 minutes. The whole is 358 CPU minutes and 55 minutes of wall, against the
about 400 and 60 that the plan allows with every part in, but this landing still lacks the logic,
spur, gate, relock, flow and layout runs. The specification's aim of 30 minutes is out of reach
with these transistor runs on 8 cores (pending `ci_wall`).

The CI run before it (the clone of 6ced6ff, stopped by hand once its settling runs had ended) had
the same per-bench CPU within 10 %, and its settling run at typical stopped at its 2.0 us limit
before the tail it needed (settling note).


`.ci/run` on a fresh clone of 2da3de8 took 6055 s of wall time and 673.4 CPU minutes on 8 cores,
and ended SIGNOFF FAIL (bandwidth_max at slow, and with it the planted fault, which must turn a
passing row into a failing one). It added the model's measured laws and the loaded vco points to
bench model and bench settle. The lock bench's runs took 2.5 to 4 times their CPU of e8a9199 (its
sweep 1052 s against 256 s), with 10 to 18 ngspice runs on the 8 cores. A scratch count on the
sampler's deck (30 ns, one thread each) gave 65 CPU s alone, 68 to 86 s four at once, 72 to 82 s
eight at once and 73 to 79 s sixteen at once, so time-slicing alone does not explain it; the larger
loop decks, or the host, do.

### Attempts at CI's budget

1. Bench step went, and its comparison is read on the settling run:
   615.0 CPU minutes and 5632 s of wall (ae846fd) fell to 357.9 minutes and 3307 s (e8a9199).
2. The two longest benches, settle and lock, were listed first in `signoff/pipwake.toml` (e8a9199).
   That does not start them first: signoff starts its runs in the order of the locked rows, which
   since this landing put the settling, lock and model rows first.
3. The planted sscp fault is judged by the sampler bench's row sampler_gain instead of bench model's
   bandwidth_max: three sampler runs (475 CPU s at typical by hand on a patched copy, K_ss 1.126
   uA/rad against the row's 0.87) instead of three model runs (1853 to 2046 CPU s each in the CI of
   2da3de8), after the spec runs have ended.
4. One ngspice a bench, the settling run from a preset phase step, bench model and the block benches
   cut, the sscp fault on bench model at slow alone (49d4845): 4486 s of wall and 407.1 CPU minutes,
   against the 7927 s and 813 minutes of the clean-clone CI of deda2f6.
5. Bench model's block runs cut (3ef1725): 4280 s of wall and 407.6 CPU minutes. The lock bench
   without its calibration run and the settling run at trtol 5 were tried and dropped (loop and
   settling notes).

The best run so far, e8a9199, missed this landing's aim of 45 minutes and 300 CPU minutes (pending
`ci_wall`). Every part still to come adds runs.

`.ci/run` on a fresh clone of ae846fd took 5632 s of wall time and 615.0 CPU minutes on 8 cores.
It added bench `step` (3482 to 3599 s of CPU a corner). The settling run took 3887, 3231 and 3800 s,
the lock bench 1963, 1998 and 2503 s and bench `model` 833, 817 and 855 s at typical, slow and fast.
It ended SIGNOFF OPEN.

`.ci/run` on a fresh clone of 2f2d004 took 4899 s of wall time and 426.5 CPU minutes on 8 cores. It
added bench `model` (856 to 891 s of CPU a corner) and its planted fault (three more model runs,
399 s of wall), and it was led by the settling run (3659, 3097 and 3751 s of CPU at typical, slow and
fast, all run to the held stop). The lock bench took 1766, 1791 and 2270 s of CPU. That run ended
SIGNOFF FAIL only because the pending list still held lock_settle and settle_helper_quiet, which it
met at every corner; the rows were taken out after it.

`.ci/run` on a fresh clone of 2c6d4e9 took 3804 s of wall time and 286.0 CPU minutes on 8 cores, led
by the settling run (3373 and 3038 s of CPU at typical and slow, both run to the held stop; fast
stopped at 1.9 us on a time step too small).

`.ci/run` on a fresh clone of 94cfb57 took 4323 s of wall time and 346.0 CPU minutes on 8 cores. The
settling run led it at about 62 CPU minutes a corner (typical and fast ran through the hand-over to
the held stop at 3.78 and 3.46 us of loop; slow stalled at 1.5 us on a stop-time rounding, since
fixed), and the lock bench took 2115, 2141 and 2556 s of CPU (35, 36 and 43 minutes) at typical, slow
and fast. The run before it (b954070) took 3918 s and 316.7 CPU minutes. Both are over the 30
minutes that CI aims at and the 20 CPU minutes a corner that the settling run is allowed; the
helper's 2.3 to 2.6 us before it goes quiet is most of the settling run's cost, and the first to cut.
