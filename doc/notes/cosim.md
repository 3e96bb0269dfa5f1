# Control logic in the model

The time-domain model can run with the control logic in the loop. The RTL is compiled by Verilator
through `ngspice vlnggen` into a shared library, which an XSPICE `d_cosim` instance loads, and the
logic then drives every control of the model from reset. `make cosim` builds the library into
`build/cosim/` with one build job and one Verilator thread, and `timedomain.run(..., logic=library)`
adds the logic to the deck. Without `logic` the deck is exactly the text it was before, which
`tests/test_cosim.py` checks against decks stored from the earlier code.

## Wiring

vlnggen reorders a module's ports, so the wrapper `pipwake_cosim` (in `model/`) packs the inputs of
`pipwake_logic` into one 21-bit vector and its outputs into one 31-bit vector. `d_cosim` connects the
most significant bit first. Analog levels enter through `adc_bridge` at vdd/2 and the outputs leave
through `dac_bridge` (0 to vdd, 20 ps edges). The `d_cosim` output delay of 0.1 ns stands for the
output registers' clock to output.

| logic input | source in the model |
|---|---|
| clk (CLK62) | pulse rising 0.1 ns after every fourth REF edge, on the model's own time base |
| rst_n | low until 10 ns |
| fb4, fbcnt[1:0] | the divider model below |
| hact, flag | the model's `hact` and `flag` nodes |
| win | the model's `win` node (below), or tied low when the parameters give no window |
| sleep | tied low |
| reg bus | CTRL written after reset (run, and rate 1 when M = 31), then the run's own writes, each on one CLK62 edge; STATUS addressed in between |

| logic output | model node |
|---|---|
| band[2:0] | b0 to b2 |
| gm[2:0] | g0 to g2 |
| ss_en, fll_en, dz_sel, vco_en | ss_en, fll_en, dzsel, vco_en |
| flag_clr | clr |
| preset | a conductance of up to 1/(1 kohm) from VCTRL to VMID (vdd/2), in proportion to the pin's level |
| div_rst_n | the divider model's restart |
| presc_en | the divider model: FB stops while it is low |
| win_clr | `wclr`, which clears the model's WIN |
| reg_rdata[7:4] | `state`, the STATUS state code, one cycle late |

`asel` sets the divider's modulus (below). `locked`, `cal_fail`, `lol`, `out_en` and `win` are saved
with the other levels. `pfd_en`, `slip` and `lor` drive nothing in the model.
`Record.logic` holds every saved output half a REF cycle after each edge. For the CLK62 cycle after
a bus write, `reg_rdata` returns the written register, so the state code read there is not STATUS
(`timedomain.write_edge` gives the edge).

## Divider model

FB is the oscillator's phase over M. `div_rst_n` clears two XSPICE flip-flops clocked by REF at once,
as it clears the swallow's restart flops, and its release reaches PRSTN on the second REF edge. While
PRSTN is low, two holds in the aperture window store the REF edge's index and the oscillator's excess
phase. The FB count is then

    count = floor(f_ref (t - t_release) + (phi - phi_release) / (2 pi M) + 1 - f_ref t_latency)

with the first FB edge t_latency = 2.5 ns after PRSTN, as in the divider note (design facts), and
M = 30 + ASEL. div4's
state is the count modulo 4 in Gray code (00, 01, 11, 10) and FB4 is NOT S1. With PRSTN low the count,
and so div4, is held at zero.

The model shows the restart's timing as the logic sees it: the window opens two REF edges after the
pin, the first FB edge comes a fixed latency later, and a window of 128 CLK62 cycles holds 510 FB
edges at the target. It cannot show the following:

- The latency is one number. The divider bench measures 2.2 to 2.9 ns over corners and rates.
- The model has no carrier, so the count starts from the exact phase at the REF edge. The real
  swallow starts on a tank edge, and with a free oscillator the latency moves by up to one oscillator
  cycle (divider note, design facts). A count therefore carries no ±1 from the restart.
- The restart flops are ideal. RSTN released near a REF edge, and any metastability, are not modelled.
- FB edges are computed by behavioural sources and reach the bridges at the simulator's next time
  point, and the deck's largest step is 1 ns. A count read at a window's close can miss an edge that
  falls that close to it.
- The helper PFD in the model compares the oscillator's phase with the reference's directly and
  keeps its own wrap count from time zero. It does not restart with the divider, so the first helper
  pulses after a search differ from the circuit's.

## WIN

The sampler's held voltage is A_s sin x about its rest, x being the oscillator's lead in radians,
and spd sets WIN when a sample's magnitude passes V_w. The model keeps one parameter for it,
`win_window` = V_w / A_s, which bench model takes from the sampler run at each corner's own tank
amplitude (`win_mv` over `as_mv` of `sampler.kss`). With the logic and a window above 0, a hold in
the aperture keeps abs(sin x) of each sample. A master loaded in the pump's pulse sets when that
passes the window with `ss_en` high and clears while `wclr` is high, and a slave loaded in the next
aperture drives `win`. So WIN shows a sample on the next REF edge, as the flag flip-flop does, and
holds while the sampler is off. The held voltage's offset at the charge's zero (−1.7 to +2.8 mV
against a window of 73 to 82 mV, spd note) is left out. Without the logic the deck carries no WIN.

Bench logic's cases now pass through the WIN hold: with the sampler bench's typical window
(76.3 / 300.9 mV) the samples after the hand-over left it for 0 to 7 CLK62 cycles, and its win_hold
case shrinks the window to hold WIN for 102 cycles (logic note).

## Rate change

The oscillator's Verilog-A counts its phase as the excess against the run's own M f_ref. With the
logic, a current into the phase node of 2π f_ref (M - 30 - ASEL) while `vco_en` is high makes it the
excess against (30 + ASEL) f_ref instead, so a run can start at one rate and lock at the other. The
divider counts with the same M, the helper's time error divides the phase by 2π (30 + ASEL) f_ref,
and `Record.phase` and `Record.error` are scaled to that period. A run without the logic has none of
this, and its deck is unchanged.

The model shows the rate change as the logic sees it: the new modulus from the cycle after the
write, a new band search with the counts of the new rate, and the helper and sampler locking at the
new frequency. It cannot show the following:

- The real oscillator has no modulus, and the sampler sees its whole phase modulo one cycle. The
  model's phase reference changes rate when ASEL crosses, about 0.2 ns after a REF edge, so from then
  on the sampler's phase differs from the real one by a constant 0.05 of a cycle. The oscillator runs
  free through the band search that follows, so this only moves the phase it starts the helper from.
- `initial_phase` and `phase_step` are still given in periods of the run's own M.
- The helper's wrap count runs on through the change, as it does through a band search.

## Results

`tests/test_cosim.py` builds the library and runs 10 µs from reset with made-up curves for all eight
bands at M = 31 and an 18 fC held charge (band 5 lies 30 MHz above 7.75 GHz at VMID, band 6 88 MHz below). The logic tries
bands 3, 5, 4 and 5 and keeps band 5. Every window's FB count on the model equals the count of the
band's own FB periods from PRSTN to the pin's fall (535, 519, 527 and 519). STATUS reads 0, 1, then 3
for one CLK62 cycle, then 2, and the helper starts at 9.65 µs with the preset released four cycles
later.

STATUS reads 3 (hand-over) for the cycle between the sequencer's entry into the helper state and the
hand-over block's start, because `ho_helper` is still low then. It is harmless to the loop, but a
register poll can see it. The RTL was left unchanged.

We ran the same start to 20 µs twice more (scratch runs, not in the test suite):

- With no held charge in the helper's law, the helper brought the frequency to
  7.75 GHz by 10.8 µs but rested on the dead zone's edge with HACT set every cycle. It timed out
  after 6 µs, and the logic searched again.
- With a held charge of 18 fC on both sides (inside the pfd bench's 14 to 22 fC), HACT cleared, the
  hand-over started at 11.44 µs, the phase stayed within ±2 ps of its final value from 11.55 µs, and
  the logic reported locked at 12.08 µs.

So the model needs the measured minimum held charge for the helper to go quiet, and a cold start
with the logic should not be judged on parameters without it.

| run | CPU |
|---|---|
| `build_logic` (Verilator and g++, one job) | 12 s wall, 11 s CPU |
| model with the logic, 10 µs from reset | 16.1 s (1.6 s per µs) |
| model with the logic, 20 µs from reset | 29.1 s, and 25.7 s with the held charge (1.3 to 1.5 s per µs) |
| model without the logic, 10 µs | 3.1 s (0.31 s per µs) |

The first microsecond is cheaper, since the oscillator is stopped in reset. A cold start to the
20 µs limit therefore costs about 30 CPU seconds on the model with made-up curves.

## Cold start in bench model

Bench model measures the tuning curves of only the two bands that hold the targets, and a cold
start can select any band. The other six are built from the bank's law. The tank runs at
1/(2π√(LC)) and a band code adds its own capacitance to C, so 1/f² is linear in the code at any
VCTRL:

    1/f_b(V)² = 1/f_r(V)² + (b − r)·k(V),   k(V) = (1/f_c(V)² − 1/f_a(V)²)/(c − a)

with a and c the measured bands and r the one nearer b. k(V) keeps the varactor's share. Each
built band gets a cubic on nine points across the control window. The bench prints the law's
largest miss against the points the band search measured on other bands as `bank_law_miss_mhz`
(none at typical). It ran a check point of its own at VMID on the next faster band until bench
model was cut to what its rows need (model note); the runs below had it.

At each rate the model then runs 22 µs from reset (26 µs in the runs below) with the logic, VCTRL
starting at VMID, every band from the law. `cold_lock_<rate>_us` is the time from rst_n's release
to the phase held within ±2 ps of its final value. The final value is the tail fit of the
hand-over's response, with the g_m return as its restart, as in the settling run. `cold_lock_us` is
the larger of the two and is judged against the cold-start limit of 20 µs. A run that never
reaches the locked state prints no figure, so its row fails as unmeasured. The run at 7.75 GHz is
written to `cold_7g75.csv`, and `make` draws it in `doc/plots/cold_start.png`.

Bench model at typical on the working tree after f66b783 (`make bench B=model C=typical`, model
with the logic, parameters from the schematic's block runs):

| rate | measured band | band kept by the search | cold_lock (µs) | model CPU (s) |
|---|---|---|---|---|
| 7.50 GHz | 4 | 4 | 10.34 | 35.7 |
| 7.75 GHz | 2 | 2 | 13.00 | 43.7 |

The bank's law was checked by hand against two extra vco points at VMID on the same netlists
(scratch script): it misses band 1 by 0.15 MHz and band 0 by 5.1 MHz. One search count is 15 MHz,
so the law places every band well within the search's resolution.

At fast (`signoff sim ... model --corner fast` on cce9d65, the same netlists) the search kept the
measured bands, 7 at 7.50 GHz and 5 at 7.75 GHz. The loop locked in 11.53 and 11.84 µs, and the
law missed the check point on band 4 by 7.5 MHz. At slow (the same command on 226a74f, after the
failure below) it kept bands 1 and 0, locked in 13.14 and 10.90 µs, and the law missed a point the
band choice had measured on another band by 5.2 MHz. Each cold start took 38 to 49 CPU s of model.

| corner | cold_lock 7.50 / 7.75 GHz (µs) | bands kept | bank_law_miss_mhz |
|---|---|---|---|
| typical | 10.34 / 13.00 | 4 / 2 | (not printed: only the measured bands) |
| slow | 13.14 / 10.90 | 1 / 0 | 5.2 |
| fast | 11.53 / 11.84 | 7 / 5 | 7.5 |

### With WIN in the model

The same bench at typical on d59b0fb (`make`, which runs `signoff sim ... model --corner typical`,
1270.7 CPU s in all) ran both cold starts with WIN from the sampled phase, the window taken from
that corner's sampler runs (V_w / A_s = 0.242 at 7.75 GHz). The search kept the measured bands again,
and the rows bandwidth_min, bandwidth_max, peaking and cold_start were met.

| rate | band kept | samples outside the window after the sampler started | g_m back after the sampler started | cold_lock (µs) | model CPU (s) |
|---|---|---|---|---|---|
| 7.50 GHz | 4 | 2.3 CLK62 cycles | 39 cycles | 10.34 | 39.2 |
| 7.75 GHz | 2 | 20.3 cycles (0.32 µs) | 57 cycles | 12.76 | 40.8 |

`cold_lock_us` is 12.76 µs at typical against 13.00 µs without WIN on the tree of 9cb3858. At
7.75 GHz the hand-over starts 48 ps from the sampler's rest (`helper_offset`), and WIN holds the
boosted g_m for 20 cycles longer than FLAG alone did.

Slow and fast with WIN, after bench model's cut (`signoff sim signoff/pipwake.toml model --corner
CORNER` on the tree of 90581ab, the two corners side by side beside other runs): `cold_lock_us` is
13.06 µs at slow (13.06 at 7.50 GHz, 11.15 at 7.75 GHz) and 12.44 µs at fast (12.44 and 11.35), in
1087 and 1101 CPU s. Bandwidth and peaking there are those of the model note.
The hand-over's worst pull-in, from the helper's balance nearest the sampler's unstable zero, is a
start of `make acquire` (R39) and is not read here.

### Failure: the preset switch at slow

At slow the first cold start stopped with a time step too small at 1.057 µs, on the preset switch,
as the band search raised PRESET and the ideal switch stepped from 1e12 to 1 kohm within one time
point. PRESET now drives a conductance that follows the pin's level through its 20 ps edge. The
failed deck ran to its end with that change. The run at 7.75 GHz then stopped at the same moment
on the node that sums the STATUS bits, a sum of step functions of the bridges' outputs. It now sums
the bits' levels, which follow the bridges' 20 ps edges, and that deck also ran to its end. The
state is read half a REF cycle after each edge, where both forms agree.

Bench logic runs the logic around the model on made-up curves of all eight bands (logic note).
