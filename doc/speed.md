# Speed of the transistor loop

We timed the whole transistor deck (`netlists/pipwake.spice`: every analog block in kit devices,
the coil model, kit buffers on every logic input) before building the model, because the `step`
bench depends on it. All runs are single-threaded ngspice 45, trap, a fixed 2.5 ps step (52 steps an
oscillator cycle at 7.75 GHz), typical corner, schematic netlists.

| run | simulated | CPU | simulated time per CPU minute |
|---|---|---|---|
| whole loop, pumps off (bench `lock`, run `reference`) | 60.2 ns | 491 s | 7.4 ns |
| whole loop, sampler pump on, REF phase swept (bench `lock`, run `sweep`) | 56.1 ns | 565 s | 6.0 ns |
| whole loop, start-up and frequency (bench `lock`, runs `frequency0` to `frequency3`) | 13.5 ns each | 117 to 135 s | 6.0 to 6.9 ns |

The sampler's pump on and the REF edges moving add about 20 % to the cost of a step. The lock bench
as a whole (the oscillator sweep for its band and first control voltage, four secant steps for the
control voltage, the pumps-off reference and the phase sweep side by side, then the runs started at
equilibrium, +3 ps and -3 ps side by side) took 36 minutes of wall time at typical on a shared
8-core machine (`signoff sim signoff/pipwake.toml lock --corner typical`, 23:28 to 00:04), about 60
CPU minutes by the sum of its runs.

The settling run (bench `settle`, behavioural oscillator and divider, every other block in
transistors) cost about 18 ms a time step: 0.13 us of simulated time per CPU minute before the
hand-over and 0.05 us after it, so a 5 us run took about an hour of CPU (settling note).

## What this means for the step bench

The `step` bench asks for the whole transistor loop in lock through a 10 ps REF phase step for
1.2 us. At 6 to 7 ns a CPU minute that is 170 to 200 CPU minutes a corner, against the 30 minutes a
corner that the check allows and the 20 minutes it aims at, so the bench cannot run as planned. The
options, none built yet:

- Run the step on transistors only for the first part of the response (about 0.2 us, 30 to 35 CPU
  minutes), where the overshoot is, and judge settling on the model alone.
- Replace the carrier by a behavioural one only where the sampler tracks (as the settling run does),
  keeping every other block in transistors; the oscillator then stops being the transistor one.
- Split the 1.2 us into segments run in parallel from saved states. ngspice cannot restart a
  transient from a saved state of every node, so this needs `.ic` of each node and loses the
  oscillator's phase.

The choice is recorded with the `step` bench, which stays pending.

## CI

The whole sign-off (`.ci/run` on a fresh clone) took 3299 s of wall time on 8 cores, led by the lock
bench run at all three corners side by side (its rows lock_count and lock_sign hold at every corner).
That is over the 30 minutes that CI aims at.
