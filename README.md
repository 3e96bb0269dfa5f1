# Pipwake

Pipwake is a sub-sampling PLL on IHP SG13G2 that clocks a time-interleaved data converter at 7.50 or
7.75 GHz from a 250 MHz reference. Between conversion bursts it sleeps with its band code and filter
node held, then relocks fast. In lock the divider is out of the phase path: a sampler takes the
tank's differential voltage at each REF edge and a sub-sampling pump drives the filter for a short
pulse. A frequency-locked helper (dead-zone PFD, its own pump and a pulse-swallow divider) centres
the divider on REF first and then hands over to the sampler.

```
REF 250 MHz ─┬─────────────► spd: sampler, pulser, window comparator ─SP/SN, PUL─► sscp ─┐
             │                   ▲ TP/TN                                  WIN ─► logic   │ VCTRL
             ├─► pfd_dz ─UP/DN─► fll_cp (preset, standby isolation) ───────────────────►─┼─► lpf
             │   (REF replica ▲ FB                                                        │
             │    delay)      │                                                           ▼
             │   swallow (N=7, A=2|3) ◄─ presc45 (CML 4/5) ◄─ TP/TN ◄─ vco: npn13G2 pair, 3-bit bank,
             │     │ FB                                     │            segmented varactor; coil pi, Q 10
             │     ▼                                        └─► cml_buf ─► OUT 7.50 | 7.75 GHz
             └─► ref4 (static) ─► CLK62 ─► logic ◄─ FB4, 2 state bits ◄─ div4 (TSPC) ◄─ FB
bias (beta multiplier, constant g_m) ─► every analog block
```

## Results

Every figure names the run that made it and whether it comes from the schematic (transistors), the
model or an extracted layout. Limits are the specification's. Rows not met yet are in
`signoff/pending` with their reasons; CI prints that list.

| figure | limit | value | run | from |
|---|---|---|---|---|
| 7.50 GHz inside one band, distance to the nearer edge | at least 40 MHz | 56.8 MHz (slow), 128.1 (typical), 119.5 (fast) | bench `vco` with the product's loads on the tank, CI run of 49d4845; see `doc/notes/vco.md` | schematic |
| 7.75 GHz inside one band, distance to the nearer edge | at least 40 MHz | 77.7 MHz (slow), 138.1 (typical), 130.0 (fast) | the same runs | schematic |
| prescaler divides by 4 at 9 GHz, at the tank's smallest swing (0.25 V a side behind 115 ohm), bias from the bias cell | 4 within 0.001 | 3.99998 | bench `presc`, slow (125 C), tree of 78ddcb3 with this drive | schematic |
| prescaler divides by 5 at 9 GHz, the same drive | 5 within 0.001 | 4.99998; 4.99998 worst of 8 mismatch samples | the same run | schematic |
| power, both supplies, in lock at 7.75 GHz | at most 45 mW | 28.9 mW | bench `lock`, typical (CI run of 49d4845) | schematic |
| oscillator cycles between REF edges and between FB edges, from M | 0 | 0 at every corner | bench `lock`, every corner (CI run of 49d4845) | schematic |
| correction opposes a 3 ps error, both signs | 1 | 1 at every corner | bench `lock`, every corner (CI run of 49d4845) | schematic |
| static phase error before trim, the tank's rising differential crossing ahead of the REF edge at the REF pin | reported | 53.3 ps | bench `lock`, typical (CI run of 49d4845) | schematic |
| closed-loop bandwidth, both rates | 2 to 5 MHz | 2.76 / 3.32 MHz (typical, 7.50 / 7.75 GHz), 4.57 / 4.29 (slow), 2.46 / 2.71 (fast) | bench `model`, CI run of 3ef1725; see `doc/notes/model.md` | linear model, every parameter from the schematic at the corner |
| jitter-transfer peaking, both rates | at most 1.5 dB | 1.05 / 0.93 dB (typical), 0.83 / 0.78 (slow), 1.36 / 1.31 (fast) | the same runs | linear model, every parameter from the schematic at the corner |
| cold start from reset (band search, helper, hand-over with WIN) to the phase held within 2 ps, the larger of the two rates | at most 20 us | 12.99 us (typical), 12.61 (slow), 12.42 (fast) | the same runs; see `doc/notes/cosim.md` | time-domain model with the RTL co-simulated, every parameter from the schematic at the corner, the bands not measured from the bank's law |
| settling to 2 ps of the tail-fitted final value, from preset codes and voltages in lock (g_m 011, helper at DZ_f) with a 0.2 T_vco phase error, 1.5 us of loop | at most 5 us | 0.493 us (typical), 0.401 (slow), 0.535 (fast); the helper pump quiet over the last 100 REF cycles at every corner; see `doc/notes/settle.md` | bench `settle`, CI run of 2fbb474 | schematic with behavioural oscillator and dividers |
| acquisition from the preset (VMID, FB 150 ps off), helper quiet and settled to 2 ps; the model from the same preset under the product's hand-over rule beside it | not a row; the model within 20 % is the aim | transistors: helper quiet at 2.467 / 2.339 / 2.003 us, settled at 2.869 / 2.573 / 2.244 us (typical / slow / fast); model: 2.709 / 2.277 / 2.373 us and 3.250 / 2.579 / 2.759 us (settling 23 % late at fast, pending) | `make acquire` at 7482a0f, every corner | schematic with behavioural oscillator and dividers, and the time-domain model |
| the hand-over from the worst start (helper quiet, FB in its zone nearest the sampler's unstable zero): pull-in (hand-over to the last WIN) and hand-over length against the logic's time-out | not a row; the time-out is the WIN hold plus 116 CLK62 cycles (148) | pull-in 0.498 / 0.067 / 0.466 us, hand-over 64 / 37 / 62 of 148 cycles, settled at 0.904 / 0.491 / 0.773 us (typical / slow / fast); model pull-in 15 to 18 % shorter, settling 26 % late at typical and 22 % at fast (pending) | `make acquire START=worst` at 1cfd4ee / 8f4b413 / 24941e6 | schematic with behavioural oscillator and dividers, and the time-domain model |
| model against transistors through the settling run, settling time to 5 %, each tail fitted at its loop's slow mode read on the filter's integrating node | at most 20 % apart | 12.4 % at typical (model 0.693 against 0.616 us), 16.4 % at slow (0.494 against 0.591 us), 12.0 % at fast (0.735 against 0.656 us); at typical decks with tighter truncation control settle at 0.67 to 0.70 us (settling note) | bench `settle`, CI run of 2fbb474 | schematic with behavioural oscillator and dividers, against the time-domain model |
| the same, overshoot | at most 20 % apart | 0.7 % at typical (11.1 % model, 11.2 % transistors), 5.7 % at slow (11.0 % against 11.6 %), 9.7 % at fast (14.4 % against 13.1 %) | the same runs | schematic with behavioural oscillator and dividers, against the time-domain model |
| helper dead zone DZ_h, REF ahead / FB ahead | 5 to 40 ps | 24 / 24 ps (typical), 36 / 36 (slow), 18 / 15 (fast) | bench `pfd` | schematic |
| HACT threshold, REF ahead / FB ahead | 5 to 40 ps | 24 / 24 ps (typical), 36 / 36 (slow), 18 / 15 (fast) | bench `pfd` | schematic |
| one held helper pulse from DZ_h: how far inside HACT's threshold the error lands once the pulse's proportional kick is complete, REF ahead / FB ahead | at least 3 ps | 9.6 / 11.2 ps (typical), 13.4 / 13.8 (slow), 5.5 / 7.3 (fast) | bench `pfd`, with K_vco of the vco cell at 7.75 GHz from two points about the lock (CI run of 49d4845) | schematic |
| helper dead zone with DZSEL (DZ_f), REF ahead / FB ahead | 150 to 300 ps | 216 / 224 ps (typical), 288 / 296 (slow), 168 / 168 (fast) | bench `pfd` | schematic |
| FLAG threshold, REF ahead / FB ahead | 150 to 300 ps | 200 / 200 ps (typical), 264 / 272 (slow), 160 / 152 (fast) | bench `pfd` | schematic |
| helper pulses or flags between pfd_en rising and the first FB edge | 0 | 0 at every corner | bench `pfd` | schematic |
| VCTRL against VMID with PRESET high (VMID from the bias cell) | at most 10 mV | 2.5 mV (typical), 2.8 (slow), 3.9 (fast) | bench `pfd` | schematic |
| helper pump leakage onto VCTRL in standby, 125 C, no shunt | at most 0.5 nA | 0.23 nA (typical models), 0.21 (slow), 0.27 (fast) | bench `pfd` | schematic |
| divider ratio, ASEL low / high, presc45 at the tank's smallest swing behind 115 ohm, bias from the bias cell | 30 / 31 | 30 / 31 at every corner | bench `divider`, tree of 78ddcb3 with this drive | schematic |
| output buffer swing into 150 fF a side, driven at the tank's smallest swing behind 115 ohm, bias from the bias cell | at least 300 mV | 387 mV (typical), 430 (slow), 390 (fast) | bench `cml_buf`, tree of 78ddcb3 with this drive | schematic |
| bias start-up after a supply ramp | 1 | 1 at every corner | bench `bias` | schematic |

Jitter, reference spur, relock, the gated output's shortest pulse, the noise budget and the logic's
flow are not built yet. The control logic runs inside the loop model, and bench `logic` passes its
ten cases there on made-up tuning curves, and bench `model` runs the cold start with it on the
curves measured at each corner. The model meets the transistors' settling and overshoot through
the settling run at every corner (CI run of 2fbb474), each read at its loop's slow mode, which the
filter's integrating node shows far clear of the phase's wander. At fast the model rings more than every transistor deck tried
(14.4 against 11.2 to 13.1 % overshoot), and the sampler inside the transistor loop is steeper at
its rest than the sampler bench's curve (settling note). The settling run takes 33 to 43 CPU
minutes a corner against 40 and the lock bench misses its budget (at every corner in one run, at fast in the other); CI took 3375 s of wall
and 336.7 CPU minutes (CI run of 2fbb474) and 2800 s and 283.6 CPU minutes on the same code (CI
run of 672ed75), within the aims of 70 minutes and 370 CPU minutes and over the specification's
30 minutes (`doc/speed.md`). Both ended SIGNOFF OPEN: every item that failed is on the pending
list.
`signoff/pending` lists each with its reason.

## Control logic

The logic in `rtl/` runs on CLK62 (62.5 MHz) and takes the loop from reset to lock by itself. Its
design, counting plan and checks are in `doc/notes/logic.md`. Bench `logic` closes it around the
loop model, with WIN from the model's sampled phase, in ten cases (cold starts at both rates, a
target 0.95 of a band step from a band's centre, two bands counting exactly on the first midpoint,
a target outside the bank, a 100-cycle WIN at the 128-cycle hold, a rate change, a helper time-out
and a slip in lock) and meets rows logic_bench, logic_cases and logic_reset (`make logic-bench` on
d59b0fb, 316 CPU s). Bench
`model` takes the loop from reset to lock with it at both rates and meets cold_start at every
corner (results above). The unit testbench below runs the logic against a simple stand-in for the
loop.

| state (STATUS 7:4) | what runs | exit |
|---|---|---|
| 0 reset | bias only | 1 us → band search |
| 1 band search | VCO and divider, VCTRL at VMID, pumps off; four counts of 128 cycles | band found → helper; no band → failed |
| 2 helper | helper pump at DZ_h | HACT and FLAG clear 16 cycles → hand-over; 6 us → band search once, then failed |
| 3 hand-over | sampler on at g_m 111, then DZSEL high | WIN and FLAG clear for the WIN hold (32 cycles) → g_m from GM, locked; the hold + 116 cycles → as the helper's time-out |
| 4 locked | sampler, helper at DZ_f, output on | FLAG → helper; rate change → band search; sleep → standby |
| 5 standby | bias only, codes held | wake, or band search if the rate changed |
| 6 wake | VCO on, sampler at g_m 111, helper off | FLAG clear → hand-over; FLAG → SLIP, up to the slip limit, then helper |
| 7 freeze | pumps and output off from the FB4-domain watchdog, codes held | REF back 16 cycles → helper |
| 8 failed | `cal_fail` | recal or run low |

| address | register | contents |
|---|---|---|
| 0 | CTRL | run (reset 1), rate (`asel`), band_manual, recal |
| 1 | BAND | manual band code; the band the last search chose |
| 2 | GM | g_m code in lock (reset 011) |
| 3 | STATUS | locked, lol, lor (write 1 clears; not latched in reset), cal_fail, state |
| 4 | COUNT | last count less 510, signed |
| 5 | LOCKCFG | helper quiet cycles, WIN hold cycles, slips allowed after a wake |

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the build machine and is not
part of this repository. `signoff run signoff/pipwake.toml` runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
It also needs ngspice, xschem and OpenVAF (which compiles the loop model's Verilog-A at each run),
and for the logic Verilator, Yosys and Icarus Verilog, all on the build machine's PATH.

## Use

Set up once (a Python venv with the packages in `requirements.txt`), then run the main job, the cold
start at typical: every block is measured, the loop model is fitted to it, and the control logic
takes the model from reset through band search, the helper and the hand-over to lock at both rates,
with the plot `doc/plots/cold_start.png`:

    make setup && make

It takes about 30 minutes on one core, one ngspice run at a time. make prints one line as bench
`model` starts and nothing more until signoff prints the figures and the bench's rows at the end
(also kept in `build/signoff/model_typical.log`). The rows jitter, jitter_stretch and area read "not
measured", because their figures are not built yet, so signoff exits non-zero. make then judges the
run itself (`make model-run`, which can be repeated on the same log): it stops if bench `model`
failed or any other row missed or was not measured, and otherwise prints `model-run: bench model
met its rows` and draws the plot.

The whole transistor loop at typical, ten REF cycles either side of its equilibrium, with its plot
`doc/plots/lock.png`: `make lock`.

Each block's shortest bench at the crossings of process, supply and temperature beyond the three
corners, recorded in `doc/crossings.md`, outside CI (about 1.5 CPU hours): `make crossings`.

Run the tests (netlists from the xschem sources, pytest, the whole sign-off, the pending list):

    make test

One bench at one corner while designing: `make bench B=vco C=slow`. The helper's own acquisition
from the preset, about an hour of CPU a corner and so outside CI: `make acquire C=typical`, and the
hand-over from its worst start: `make acquire C=typical START=worst`. The
control logic's checks in seconds (Verilator lint, Yosys synthesis with no latch, the reset test
and the unit testbench in Icarus; pytest runs them too): `make logic`. They need Verilator, Yosys
and Icarus Verilog on the PATH.
The logic as a library for the model's ngspice deck (`d_cosim`, built by `ngspice vlnggen` into
`build/cosim/`): `make cosim`. pytest builds its own copy and runs a cold start through band search
with it, in about 30 s. The logic bench around the model, about 5 CPU minutes: `make logic-bench`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic a block, netlisted into `build/cells/` |
| `netlists/` | hand-written SPICE above the cells: coil, divider, the loop |
| `benches/` | ngspice decks and command benches; each command bench also gives the model its block measurement (oscillator curves, divider latency, sampler gain, filter impedance); `settle.py` holds the settling and acquisition decks and their reading; `corner.py` is the one script a corner that measures the blocks for the model and runs it (stages `model`, `settle`, `acquire` and `acquire_worst`); `acquire.toml` is the configuration of `make acquire`; `ngspice_cpu.py` prints a deck bench's CPU; every bench runs its ngspice processes one at a time |
| `sim/` | the ngspice runner, waveform measurements and netlist reading, imported by benches and model alike |
| `model/` | the loop model and its fit: `loop.py` (linear), `timedomain.py` with `oscillator.va` and `filter.va` (the time-domain model, compiled by OpenVAF at each run), `fit.py` (parameters from the block runs), `plots.py`; it imports only `sim/` |
| `rtl/` | the control logic in SystemVerilog, one module a file (`doc/notes/logic.md`) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table, review status, speed of the transistor loop, design notes, plots |
| `tests/` | pytest tests, their cases and planted faults |
