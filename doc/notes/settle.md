# Settling run

## Design

The settling run (bench `settle`, `python3 model/corner.py settle`) is the product loop of
`netlists/pipwake.spice` at 7.75 GHz (M = 31), started from preset codes and taken through the
logic's hand-over until the sampler phase holds. The script reads the product netlist and replaces
exactly five instance lines. It fails if any of them is missing or appears twice, so the deck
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

The oscillator integrates its excess phase against f_nom = 31 x 250 MHz on a 1 F capacitor.
Each tank node is VCC +- A sin(2 pi f_nom t + theta) behind the tank resistance. The divider makes
FB, a 1.2 V edge of 40 ps (10-90 %) behind 200 ohm, once every 31 cycles of the same total phase,
one measured latency after the crossing that ends the count. The first count ends 150 ps after
the buffered REF edge, which is 150 ps off the replica's rest point.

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

Before the hand-over the carrier is off (its gate source is 0). The spd samples and compares from
the start as in the product, but nothing reads what it holds: the sscp is disabled until SS_EN,
and WIN is not looked at before the WIN_CLR that follows the hand-over. The spd therefore holds
zero while the helper runs, and we save the carrier's steps over the whole helper phase. The
sequence raises the gate one CLK62 cycle (four REF cycles) before SS_EN, when the helper has gone
quiet. The spd's coupling high-pass (about 0.2 ns) and its hold capacitor forget the quiet tank
within one REF cycle, so the first held value the pump sees is a real one.

## Sequence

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
| hand-over | sampler with code 111, helper enabled at DZ_f | WIN and FLAG clear for 32 CLK62 cycles since the last clear; WIN set clears both and restarts; FLAG set goes back to helper | g_m code 011 | `win_held_us`, `gm_back_us` |
| locked | sampler with code 011, helper at DZ_f as a guard | every 2 CLK62 cycles: FLAG since the lock goes back to helper; the excess phase within +-1.8 ps of its mean over the last 50 REF cycles stops the run | run stops | `stop_us` |

The helper stays enabled throughout and the divider is never restarted. Going back to helper
lowers SS_EN and DZSEL and sets code 011. The bench fails if it ever happens in the run, because
a slip in a settling run is a failure to settle.

The run ends at 4 us of loop at the latest (a limit by count, not by seconds); signoff's minutes
bound the bench.

## Measurement

At each REF edge the sampler phase is the time from the edge to the nearest rising crossing of the
tank, from the behavioural phase. The edges are the REF source edges plus the mean delay of the
buffered REF's crossing over the run, because that crossing, interpolated between steps of 10-30 ps,
scatters by 2-3 ps. The equilibrium is the mean over the last 50 REF cycles, and the run fails
unless all 50 lie within +-2 ps of it. settle_us is the time from the start after which the phase
stays within +-2 ps of that equilibrium. The run's own stop uses +-1.8 ps on the continuous excess
phase, so the edge-by-edge check after the run has margin.

From the record the script also checks what the logic saw: the hand-over came after a span of at
least 64 REF edges over which HACT and FLAG stayed below vdd/2, and SS_EN rose once, after that.
helper_pulses counts the rising edges of pfd_dz's UP and DN (the helper pump's inputs) from the
moment WIN holds to the end of the run. preset_error_mv is VCTRL - VMID at the end of preset. The
bench also prints equilibrium_ps, vctrl_final, cpu_s (the script and all its simulations) and
steps_per_us (accepted time points a microsecond of loop). `$SIGNOFF_DIR/settle.csv` holds time,
phase and VCTRL at each REF edge, and `python3 model/corner.py plot TABLE.csv doc/plots/settle.png`
draws it.

RESULTS_PLACEHOLDER
