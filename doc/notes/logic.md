# Control logic

The logic is synchronous SystemVerilog in `rtl/`, clocked by CLK62 (62.5 MHz, 16 ns), one module a
file. The sequencer owns the state and hands work to the band search, the hand-over and the lock
detector. FLAG, HACT, WIN, `sleep` and the watchdog's freeze enter through two-flop synchronisers.
Every output leaves through a register with an asynchronous reset, so nothing glitches into an
analog block.

| module | function |
|---|---|
| `pipwake_logic` | top: the plan's ports, input synchronisers, output registers |
| `sequencer` | states, retries, rate change, standby and wake |
| `band_search` | four counts and the band decision |
| `fb_count` | FB edges from `fb4` and `fbcnt[1:0]`, read from CLK62 while they run |
| `handover` | preset, helper, make before break, WIN hold, time-outs |
| `lock_detect` | FLAG in lock, `lol`, SLIP pulses after a wake |
| `flag_quiet` | clears a sticky flag and counts the cycles it stays clear |
| `ref_watchdog` | loss of REF seen from the FB4 domain, asynchronous freeze |
| `registers` | CTRL, BAND, GM, STATUS, COUNT, LOCKCFG |
| `sync2` | two-flop synchroniser |

## Counting FB

The divider and div4 are restarted for each window through `div_rst_n`, and the same signal clears
two 9-bit counters in the logic, clocked by the rising and the falling edge of `fb4`. The rising edge
comes as div4 wraps to 00 and the falling edge as it enters 11, so while div4 sits in states 1 and 2
the rise counter is steady, and in states 3 and 0 the fall counter is. Both counters are Gray coded
and pass with `fbcnt` through one synchroniser, and the count is

| div4 state (S1 S0) | count |
|---|---|
| 01, 11 (1, 2) | 4 × rises + state |
| 10 (3) | 4 × falls − 1 |
| 00 (0) | 4 × falls |

The window is 128 cycles at the pin. The release reaches the swallow's REF flops on the next REF
edges and its first FB comes 2.5 ns after the second (divider note), so at the rate's own frequency
FB = REF and the window holds 510 edges, not 512. The target is the same at both rates and the rate
only sets the size of a count.

| rate | M | target count | one count | half band step (115 MHz) | reach |
|---|---|---|---|---|---|
| 7.50 GHz | 30 | 510 | 14.6 MHz | 4 counts | 6 counts (88 MHz) |
| 7.75 GHz | 31 | 510 | 15.1 MHz | 4 counts | 6 counts (91 MHz) |

## Band search

Band codes count down in frequency. VCTRL is preset to VMID throughout. Three binary steps probe
band 3, then 1 or 5, then 0, 2, 4 or 6. Each step compares the count with the midpoint to the next
slower band, target + 4, and a count at or above it moves the search to the slower half. The fourth count
is taken on the neighbour of the last probe on the target's side (the next slower band if the probe
counted above 510, the next faster one if below), and the band whose count lies nearer 510 is kept.
If that count is more than 6 counts from the target, no band can hold the rate and the search ends
in `cal_fail`.

A count exactly on the midpoint is a doubtful call. Sent to the slower half, it can be undone: the
later probes land below the target and the neighbour step counts the faster band again. Sent to the
faster half, it cannot, because every later probe counts above and the neighbour step returns only to
the doubtful band. With 115 MHz steps and band 3 62 or 66 MHz fast of 7.75 GHz, band 3 counts 514
and band 4, 53 or 49 MHz slow, is nearer. The search now tries bands 3, 5, 4 and 3 and keeps band 4.
With the earlier `count > 514` it tried 3, 1, 2 and 3 and kept band 3, 4 counts off.

The midpoint is the same for every band. The measured band steps spread from 106 to 136 MHz over
the corners (vco note), which moves a true midpoint by at most one count, and the neighbour's own
count absorbs that.

A search takes 536 CLK62 cycles (8.58 µs, measured in the testbench) from entering the state: 2 of
latency, 4 for the oscillator to start, four windows of 131 cycles (128 at the pin, one for the output
register, two for the synchroniser) and 2 after each band switch.

## States

| STATUS code | state | runs | exit |
|---|---|---|---|
| 0 | reset | bias only, all enables low | 64 cycles (1 µs) → band search, or helper with a manual band |
| 1 | band search | VCO, prescaler, divider restarts; `preset` high; pumps and PFD off | band found → helper; out of reach → failed |
| 2 | helper | `preset` 4 cycles, then `pfd_en`, `fll_en`, `dz_sel` low | HACT and FLAG clear 16 cycles → hand-over; 6 µs → band search once, then failed |
| 3 | hand-over | `ss_en` and g_m 111, next cycle `dz_sel` high | WIN and FLAG clear for the WIN hold → g_m from GM, locked; FLAG → helper (three times at most); WIN hold + 116 cycles → as the helper's time-out |
| 4 | locked | sampler, helper at DZ_f, `out_en`, `locked` | FLAG → helper, `lol` set; rate change → band search; `sleep` → standby |
| 5 | standby | bias only; band, g_m code and rate held; divider held in reset | `sleep` low → wake, or band search if the rate changed |
| 6 | wake | VCO on, sampler at g_m 111, helper pump off, `dz_sel` high; divider and PFD released after 4 cycles | FLAG clear 4 cycles → hand-over; FLAG → one SLIP and clear, up to the slip limit, then helper |
| 7 | freeze | pumps, sampler, `out_en` and `locked` cleared by the watchdog; codes held | freeze clear 16 cycles → helper (band search if it came during one) |
| 8 | failed | bias only, `cal_fail` high | CTRL recal or run low |

The helper and hand-over time-outs share one retry: the first sends the loop to a new band search,
the second ends in `cal_fail`. The retry is cleared once the loop locks. Clearing CTRL run returns to
reset from any state.

A sticky flag is read by clearing it and then watching it through the synchroniser. The clear leaves
through the output register and its effect returns through two synchroniser flops, so a reading is
taken only from the fourth cycle after a clear, and "clear for 16 cycles" ends about 20 cycles after
the clear. A flag seen set restarts the count with a new clear.

The hand-over starts one cycle after the sequencer enters the state, so for that cycle the start
pulses hold `ss_en`, g_m 111 and `dz_sel` (from a wake) or `preset` (after a search) at the pins.

The hand-over's time-out is the WIN hold that LOCKCFG sets, plus 100 cycles (1.6 µs, twice the
longest pull-in on record) for WIN to stop returning, plus 16 cycles for the watcher itself. Those
16 cycles cover the MAKE cycle, the REF edge that sets WIN after a sample, two synchroniser flops,
the read every fifth cycle while WIN keeps returning, and the flush after the last clear. The
time-out is 148 cycles (2.37 µs) at the reset hold of 32 and 244 cycles (3.90 µs) at 128. It was
188 cycles for every hold, so a pull-in of 0.8 µs at the 128-cycle hold left 2 cycles.

## Loss of REF

CLK62 stops with REF, so the watchdog runs on `fb4`, which keeps running from the free oscillator. A
heartbeat (bit 2 of a CLK62 counter, an edge every 4 cycles) is synchronised into the FB4 domain. With
no heartbeat edge for 16 FB4 cycles (about 0.26 µs), the watchdog asynchronously sets a two-flop
CLK62 shift register whose output clears the `fll_en`, `ss_en`, `out_en` and `locked` flops and
drives `lor`. The heartbeat runs at a quarter of CLK62 because a toggle every cycle would alias to DC
when FB4 sits at exactly 62.5 MHz in lock. When REF returns, the heartbeat clears the FB4 side and the
shift register releases two CLK62 edges later. By then the sequencer has seen the freeze and holds
the cleared outputs low itself.

## Registers

The bus is synchronous to CLK62: `reg_addr[2:0]`, `reg_write` and `reg_wdata[7:0]` are sampled on
the rising edge, and `reg_rdata[7:0]` is registered, valid the cycle after the address.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 run | rw | 1 | low holds the loop in reset |
| | | 1 rate | rw | 0 | `asel`: 0 is 7.50 GHz (M = 30), 1 is 7.75 GHz (M = 31) |
| | | 2 band_manual | rw | 0 | skip band search and use BAND[2:0] |
| | | 3 recal | w, reads 0 | 0 | write 1: new band search, clears `cal_fail` |
| 1 | BAND | 2:0 manual | rw | 3 | band code used with band_manual |
| | | 6:4 found | r | 3 | last band chosen by the search |
| 2 | GM | 2:0 | rw | 011 | g_m code in lock (×1.0) |
| 3 | STATUS | 0 locked | r | 0 | |
| | | 1 lol | r, write 1 clears | 0 | FLAG seen in lock |
| | | 2 lor | r, write 1 clears | 0 | loss of REF seen |
| | | 3 cal_fail | r | 0 | |
| | | 7:4 state | r | 0 | state code, table above |
| 4 | COUNT | 7:0 | r | 0 | last count less 510, after a search the chosen band's; signed, saturated |
| 5 | LOCKCFG | 1:0 | rw | 01 | helper quiet cycles 8, 16, 32, 64 |
| | | 3:2 | rw | 01 | WIN hold cycles 16, 32, 64, 128 |
| | | 5:4 | rw | 11 | slips allowed after a wake |

Unused bits read 0. The `lol` and `lor` pins are the sticky bit and the live freeze respectively.
The watchdog holds its freeze for two CLK62 edges after `rst_n` rises, so STATUS.lor latches the
freeze only outside the reset state. A loss of REF during the 1 µs reset wait is therefore not
recorded.

## Checks

`make logic` and `tests/test_logic.py` run the same four checks, in about 4 s on one core:

| check | tool | result at this commit |
|---|---|---|
| lint of `pipwake_logic` | `verilator --lint-only -Wall` | clean |
| synthesis | Yosys `read_slang`, `synth`, `check -assert` | no latch, 1496 generic cells |
| reset test (`tests/cases/logic_reset_tb.sv`) | Icarus `-g2012` | `reset_unknowns = 0`, `reset_status_errors = 0` |
| unit testbench (`tests/cases/logic_tb.sv`) | Icarus `-g2012` | `logic.cases = 14`, `logic.failures = 0` |

The reset test applies reset with the clock stopped and then running, from power-up and after seven
seeds of random bus writes and inputs, and counts unknown bits on every output. Removing the reset of
`band` gave `reset_unknowns = 6`. After each release it also reads STATUS 0.5 µs later, still in the
reset state, and counts every reading other than 0. Before LOR was gated by the state, all 8
readings were 0000_0100 (`reset_status_errors = 8`).

The unit testbench drives the top with a stand-in for the loop: band centres at VMID a fixed step
apart, FB from the band (or from the target once the helper runs) while `vco_en`, `presc_en` and
`div_rst_n` are all high, HACT and FLAG set for 1.5 µs after the helper starts and WIN for 0.4 µs
after the sampler starts. Every case also fails if OUT_EN differs from LOCKED on any CLK62 edge.
Bench logic, below, closes the logic around the model instead.

| case | expects | result |
|---|---|---|
| cold_7g50 | band 4, nearest to 7.50 GHz; locked; hand-over in order | pass, COUNT +3 |
| cold_7g75 | band 2, nearest to 7.75 GHz; locked; hand-over in order | pass, COUNT +2 |
| step_0p95 | target 0.95 of a step from band 3's centre: band 2 | pass, COUNT −1 |
| first_midpoint | target 10 MHz inside the first decision's midpoint: band 3 | pass, COUNT +3 |
| beyond_midpoint_62 | 115 MHz steps, band 3 62 MHz fast (on the midpoint, 514), band 4 53 MHz slow: band 4 | pass, COUNT −4 |
| beyond_midpoint_66 | the same with band 3 66 MHz fast, band 4 49 MHz slow: band 4 | pass, COUNT −3 |
| outside_bank | every band above 8.16 GHz: `cal_fail`, never locked | pass, COUNT +45 |
| helper_timeout | HACT never clears: two searches, then `cal_fail`, never locked | pass |
| win_hold_100 | LOCKCFG WIN hold 128 cycles, WIN set by samples for 100 cycles after the sampler starts: one search, locked, g_m back 128 cycles after the last WIN | pass, last sample outside at 99.7 cycles, locked at 15.35 µs |
| handover_timeout | WIN never clears: two hand-over time-outs with a search between them, then `cal_fail`, never locked | pass |
| flag_in_lock | FLAG in lock: helper at DZ_h with g_m 011, `lol`, then locked again; `locked` never high with `ss_en` low | pass |
| rate_change | rate 1 written in lock: second search, band 2, locked | pass |
| loss_of_ref | REF stopped 1 µs: `lor`, outputs gated, codes held; then locked again | pass |
| standby_wake | codes held in standby; wake with two slips, no search, locked in 1.11 µs | pass |

"In order" means `ss_en` rose with g_m 111, `dz_sel` rose later with g_m still 111, and g_m returned
at least the WIN hold (32 cycles, 128 in win_hold_100) after WIN was last set.

pytest (`tests/test_logic.py`) applies two planted faults to a copy of `rtl/` and expects the unit
testbench to fail. With `tests/faults/out_en_tied_low.patch` (the output gate's register loaded with
0) 11 of 14 cases failed, every one that locks. With `tests/faults/presc_en_tied_low.patch` (the
prescaler's enable loaded with 0) 13 failed, all but outside_bank, because no window counted an
edge. Before the stand-in was gated by PRESC_EN and OUT_EN compared with LOCKED, both edits passed
every case. With the midpoint comparison put back to `count > 514`, beyond_midpoint_62 and
beyond_midpoint_66 failed and kept band 3.

We tried three deliberate edits of the band search, each
on a copy outside the project. Reversing the binary decision's sense failed 9 cases and reversing the
neighbour's choice failed 7. Moving the midpoint from target + 4 to target − 4 was not caught,
because the neighbour's count corrects a midpoint error of that size.

The co-simulation with the model through Verilator is described in the note "Control logic in the
model". Not run: the OpenROAD flow and any timing analysis. A wake with a changed rate and the
wake's fall-back to the helper are in the RTL but have no case in either bench.

## Bench logic

Bench `logic` (`benches/logic.py`, `make logic-bench`) builds the RTL with Verilator into its own run
folder and closes it around the time-domain model in eight runs, one after another, from which it
judges ten cases. It also runs the reset test above and prints its `reset_unknowns`, and counts a
failure if STATUS read other than 0 after a reset. Every case starts from reset with VCTRL at VMID,
made-up linear curves for all eight bands (−380 to −420 MHz/V), and the model tests' typical
parameter set (R1 9 kΩ, C1 56 pF, C2 1.6 pF, K_ss 0.62 µA/rad, I_fll 75 µA, DZ_h 20 ps, DZ_f
200 ps) with a held charge of 18 fC each side. WIN comes from the model's sampled phase against the
window that bench sampler measured at typical (V_w / A_s = 76.3 / 300.9 mV, spd note). The model's
divider stops while PRESC_EN is low. The bench writes CTRL over the bus and reads STATUS back the
rest of the time.

Unless a case says otherwise, the bank has bands 0 to 7 at 8.370, 8.252, 8.130, 8.012, 7.895, 7.780,
7.662 and 7.550 GHz at VMID, so 7.50 GHz lies 50 MHz below band 7 and 7.75 GHz 30 MHz below band 5.

A case checks the STATUS codes in the order they were held, and passes only if it meets all its
expectations. Two readings are left out of that order: a single CLK62 cycle of 3 next to a 2, which
STATUS shows as the helper starts or times out because the hand-over block acts a cycle after the
sequencer, and the cycle after a bus write, which reads the written register back. "Phase held"
means that the phase error, wrapped into one oscillator period, stays within ±2 ps of the sampler's
rest over the last 0.5 µs. With no charge offset in these parameters the rest is at zero error. Every
case also fails if `locked` is ever high while `ss_en` is low, or if OUT_EN differs from LOCKED at
any REF edge.

The two cold starts are not run on their own. They are judged on the first 16 µs of rate_change
(M = 30) and slip (M = 31), which start the same way and change nothing before 16 µs.

| case | M | expects | result |
|---|---|---|---|
| cold_7g50 | 30 | the first 16 µs of rate_change: bands 3, 5, 6, 7 tried; band 7 kept; states 0 1 2 3 4; locked; phase held | pass; locked at 13.28 µs |
| cold_7g75 | 31 | the first 16 µs of slip: band 5 kept; states 0 1 2 3 4; locked; phase held | pass; bands 3, 5, 4, 5; locked at 12.90 µs |
| step_0p95 | 31 | 120 MHz steps with 7.75 GHz 0.95 of a step below band 4's centre, so 6 MHz (0.4 count) above band 5's. Band 5 counts below the midpoint, band 4 is the last binary probe at +7.5 counts, and the neighbour's count keeps band 5, the nearer; bands tried 3, 5, 4, 5; locked; phase held | pass; locked at 13.62 µs; 29.6 CPU s |
| beyond_midpoint_62 | 31 | 115 MHz steps, band 3 62 MHz above 7.75 GHz (on the first midpoint) and band 4 53 MHz below: bands tried 3, 5, 4, 3; band 4 kept; locked; phase held | pass; locked at 13.55 µs; 32.4 CPU s |
| beyond_midpoint_66 | 31 | the same with band 3 66 MHz above and band 4 49 MHz below (the review's case) | pass; locked at 13.63 µs; 30.8 CPU s |
| outside_bank | 31 | every band 350 MHz or more above 7.75 GHz (115 MHz steps); band 7 counts beyond the reach; states 0 1 8, `cal_fail`, no pump enabled, never locked | pass; bands 3, 5, 6, 7; 24.9 CPU s |
| win_hold | 31 | LOCKCFG written with the 128-cycle WIN hold, and the window shrunk to V_w / A_s = 0.004 so that the pull-in after the hand-over keeps samples outside it for at least 100 cycles; states 0 1 2 3 4 with no time-out; locked; phase held | pass; last sample outside 102 cycles after the sampler started; locked at 15.95 µs; 32.8 CPU s |
| rate_change | 30, then 31 | locked at 7.50 GHz in band 7 before CTRL rate 1 is written at 16 µs; then states 1 2 3 4 again, ASEL high, band 5, locked, phase held | pass; bands 3, 5, 4, 5 after the write; locked again 12.64 µs after it; 51.2 CPU s |
| helper_timeout | 31 | I_fll and the held charge 1000 times smaller, so the helper cannot pull in; states 0 1 2 1 2 8, the helper running 6 µs each time, `cal_fail`, the sampler never on | pass; bands 3, 5, 4, 5 twice; the helper ran 6.08 µs each time; 54.9 CPU s |
| slip | 31 | a REF phase step of 300 ps (beyond DZ_f) at 16 µs in lock; states 4 2 3 4 after it, FLAG seen, `lol` set, locked again, phase held | pass; locked again 2.81 µs after the step; 42.5 CPU s |

The results are from `make logic-bench` (`signoff sim signoff/pipwake.toml logic`) on the tree of
d59b0fb (model with made-up curves). The bench printed `failures = 0`, `cases = 10`,
`reset_unknowns = 0` and `cpu_s = 316.2`, which includes the Verilator build and the reset test;
the rows logic_bench, logic_cases and logic_reset were met. The CPU column is each run's ngspice.
The held phase error stayed within 2 fs of the rest in every case that locks. With the model's own
window the samples left it for 0 to 7 cycles after the hand-over. The win_hold window was chosen
from a first run of the case at the sampler's window, whose phase error after the hand-over gave
96 cycles at 0.005 and 110 at 0.003; the trajectory does not depend on the window until g_m
returns, 128 cycles after the last WIN.

With the midpoint comparison put back to `count > 514` on a copy of that tree,
beyond_midpoint_62 and beyond_midpoint_66 (`python benches/logic.py beyond_midpoint_62
beyond_midpoint_66`, 71 CPU s) tried bands 3, 1, 2 and 3, kept band 3 and failed. Dropping the two separate cold-start runs saved about 53 CPU
s, and the three new runs cost about 96.

The planted fault `tests/faults/band_search_reach_of_probe.patch` makes the reach check read the
last probe's distance from the target when the search keeps the neighbour. Applied by hand to a
copy of the tree of 0422052, it gave `failures = 6` and `cases = 7`. Every case but outside_bank,
whose search keeps a band beyond the reach anyway, ended in `cal_fail` after its first search. The
entry in `signoff/pipwake.toml` judges it by row logic_bench. Applied by hand to a copy of
61d9a6e and run as `python benches/logic.py`, it gave `failures = 7` and `cases = 10` (250.8 CPU s).
outside_bank and both beyond_midpoint cases passed, because each keeps its last binary probe, whose
distance the faulty line reads correctly.

The bench does not show the following:

- The curves are made up and linear, and the parameters are not fitted at any corner. The cold start
  on the curves and parameters of each corner is bench model's `cold_lock_us`.
- The model has no standby or loss of REF (`sleep` is tied low and REF never stops), so the wake and
  the freeze are checked by the unit testbench alone.
- What the model cannot show of the divider's restart and of a rate change is listed in the note
  "Control logic in the model".

## Design failures

- **A hand-over time-out of the WIN hold plus 100 cycles failed a 100-cycle pull-in.** With WIN
  set by samples until 99.7 cycles after the sampler started, at the 128-cycle hold, the unit
  testbench's win_hold_100 timed out and searched again. The quiet count starts only once the
  watcher has seen WIN stop: the MAKE cycle, WIN's REF edge, the synchroniser and the read every
  fifth cycle come before it, and the flush after the last clear. A margin of 106 cycles was the least
  that passed in that case, and the worst phase of the watcher's reads needs about 113. Fix: the
  time-out is the hold plus 100 plus 16 cycles.
- **After a slip in lock the sequencer went straight back to locked with the sampler off.** FLAG
  sends the sequencer from lock to the helper with a start pulse, but for that one cycle the
  hand-over block still sat in its done phase, so the sequencer read `acquire_done` and returned
  to lock while the hand-over block restarted the helper. `locked` and `out_en` stayed high with
  `ss_en` low for the whole reacquisition. The case slip of bench logic found it (STATUS read 4, 3,
  4 within 0.08 µs of the step). The unit testbench's flag_in_lock had passed, because its
  stand-in sets FLAG again for 0.75 µs once the helper restarts, and the second loss of lock
  caught the sequencer in the helper state. Fix: the start pulses mask `done` for the cycle they
  arrive in. flag_in_lock now also fails if `locked` is ever high with `ss_en` low.
- **The count ran 4 low and chose band 1 for a target next to band 2's centre.** The window counter
  released and cleared `div_rst_n` inside the logic, but the pin moves one cycle later through the
  output register, so the divider counted 127 cycles. Fix: the window closes at tick 129 and the count
  is read at tick 130.
- **`ss_en` fell for one cycle at the wake's hand-over.** The hand-over starts from a registered pulse
  one cycle after the sequencer leaves the wake state, so for that cycle neither drove the sampler.
  The same gap dropped `preset` for a cycle after band search. Fix: the start pulses themselves hold
  the outputs through that cycle.
- **The FB counters stayed unknown in the first simulation.** The testbench held `rst_n` at 0 from
  time zero, so the counters' asynchronous clear saw no falling edge. The testbench now starts with
  `rst_n` high, and the reset test starts from unknown.
- **The helper never went quiet in the testbench.** The stand-in's flag conditions were continuous
  assignments on `$realtime`, which are not re-evaluated as time passes. They are now functions called
  at each REF edge.
