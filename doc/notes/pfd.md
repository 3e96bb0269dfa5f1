# pfd_dz and fll_cp: design notes

## pfd_dz

The cell is a tri-state PFD with dead-zone qualifiers, built from 139 hand-drawn `sg13_lv` devices and
two kit `buf_1` at the inputs: 147 MOS devices in all. The cell it replaces had 328 (seven
`sg13g2_dfrbp_1`, a `dlygate4sd3_1`, two `mux2_1` and seventeen smaller kit cells), and 402 once HACT and
the enable flop were added to it as kit flops. The settling run spends much of its time in this cell, so
the count matters beyond its area.

| port | direction | function |
|---|---|---|
| REF, FB | in | reference and divider output, each through a kit `buf_1` |
| UP, DN | out | to fll_cp: the phase error beyond DZ_h, or beyond DZ_f with DZSEL high |
| FLAG | out | sticky: an error beyond DZ_f since the last CLR, whatever DZSEL |
| HACT | out | sticky: an error beyond DZ_h since the last CLR, whatever DZSEL |
| CLR | in | clears FLAG and HACT |
| DZSEL | in | high: the pump acts beyond DZ_f only |
| EN | in | from the logic's `pfd_en`; low holds the PFD in reset |
| VDD, VSS | supply | |

### Normal operation

- **Replica.** REF passes an inverter into a 28 um rppd and a 3 um MIM, a threshold inverter loaded by a
  2.3 um MIM, and two more inverters that drive the UP flop's clock as the kit buffer drives FB. About
  40 % of the delay is in the RC, so that the replica spreads over corners like the divider's latency
  (tank crossing to FB) rather than like bare gates: 495/674/363 ps against the divider's 492/686/375.
- **Flops.** UP and DN are true single-phase flops with D high and a reset: X is armed while the clock
  is low, Y evaluates on the rising edge and Q holds through the low phase on a weak keeper. The reset
  disarms X, lifts Y and clears Q, so a reset while the clock is still high holds until the next edge.
- **Reset.** An AOI21 gives RSTB = not(UP and DN, or not ARMED), with a weak pull-up and a 1 um MIM, so
  the pulse lasts until both flops are clear (248 ps at typical).
- **Qualifiers.** Each side has two latches on an nMOS stack: the DZ_h latch pulls its node Z low when
  its own Q rises while the other side's Q_N is still high; the DZ_f latch does the same with a clock
  that is Q delayed through an inverter, a 31 um rppd and a 1.6 um MIM, and has its own Q in the stack
  too, so the end of a reset cannot set it. Q_N lags its Q by one inverter, so the DZ_h stack must
  discharge Z, with its 2.2 um MIM, before the other Q_N cuts it: that time is DZ_h. A keeper nMOS
  regenerates once Z crosses, and RSTB cuts the keeper, so the reset always clears the latch. A
  qualifier that sets stays set until the PFD reset, so the pump gets the error less DZ plus the reset
  delay. The dead zones therefore act on the phase error, never on the reset pulse both flops carry.
- **Outputs.** Transmission gates pick the DZ_h or DZ_f latch output by DZSEL, and two inverters drive
  the pump's input. The gates hang on the latches' restored outputs, not on Z, so no charge reaches the
  latch nodes.
- **Held shortest pulse.** Once UP (DN) rises, a stacked nMOS pair holds the output stage's input low
  until a copy of UP, delayed by an inverter, a 12 um rppd into a 1.6 um MIM (the DZ_f RC) and two
  inverters, releases it; two series pMOS cut the buffer's pull-up meanwhile. Every pulse into the pump
  lasts at least 392/551/283 ps (typical/slow/fast), beyond fll_cp's own dead zone in width, and the
  first one past DZ_h moves 13 to 21 fC in its REF window. Its whole kick moves the oscillator 6.3 to
  15.6 ps (fifth cut, below).
- **FLAG and HACT.** Each is a latch cleared by CLR through a pMOS. FLAG is set by 0.15 um nMOS from the
  two DZ_f qualifier outputs, so it sits within one or two 8 ps steps inside the pump's DZ_f. HACT is set
  by 0.42 um nMOS from UP and DN themselves, so with DZSEL low its threshold is the pump's, on every
  corner and every mismatch sample: HACT clear means that the pump did not act. With DZSEL high, UP and
  DN answer DZ_f only, so two weak nMOS (0.15 by 0.5 um) from the DZ_h qualifier outputs set HACT; they
  need a settled output, so a runt inside DZ_h does not set it.

### Enable and restart

EN low clears ARMED, a third flop of the same kind clocked by FB, and ARMED low holds the reset. After
EN rises, the first FB edge sets ARMED and releases the PFD, so no pulse or flag can come from REF edges
that arrive first. The first comparison is the next REF edge against the next FB edge. At a restart FB
must therefore land after its REF edge, so that the logic's SLIP (FB one oscillator cycle earlier)
walks it in. A FB that leads at the release is compared with the following FB edge and seen wrapped, as
UP for nearly a reference period, and sets FLAG. FLAG and HACT are cleared by CLR only, so the logic
must pulse CLR after a restart.

## fll_cp

- **Currents.** IB (50 uA) feeds a twenty-finger nMOS diode. Every mirror uses the same 2 um by 1 um
  finger, because the kit's models change the current a finger with the finger width. The sink is 26
  fingers (66 uA at mid window), one below the source's match, so that the preset offset centres over
  the corners. The source is 23 pMOS fingers on a two-finger 5 uA pMOS diode. By ratio that is 58 uA;
  55-73 uA was measured over the window and the corners.
- **Three paths a current.** Each current goes to VCTRL (UP or DN), to the dump node (idle), or to a
  rail when only the other pump is on. In idle the two currents meet in the dump node and cancel. During
  a pulse the unused current goes to VDD or VSS instead of the dump, so the buffer carries only their
  mismatch.
- **Cascodes.** Each path passes a thick-oxide cascode: `sg13_hv_nmos`, gate at VDD, for the sink paths;
  `sg13_hv_pmos`, gate at VSS, for the source paths. The cascodes sit at the rail end, so their gate
  drive is large. They shield the current sources from VCTRL and from the dump voltage. The dump and
  waste cascodes are replicas of the ones on VCTRL.
- **Standby.** In standby the cascode gates go to the off rail. VCTRL then touches only thick-oxide
  drains. Their sources are parked at the far rail, SINKON at VDD and SOURCEON at VSS, so each gate sits
  at least 0.25 V beyond turn-off.
- **Dump buffer.** A single-stage rail-to-rail transconductor: an nMOS and a pMOS five-transistor OTA
  (10 uA tails) with their outputs tied at the dump node. The node carries 0.6 pF of MIM, its dominant
  pole. The buffer sees VCTRL through a thick-oxide transmission gate into SENSE, because no thin gate
  may sit on VCTRL.
- **Preset.** PRESET turns the pump into a transconductor. Two pairs, gated from SENSE and VMID, steer
  the sink and source currents between VCTRL and the dump. The preset then settles at the filter's own
  R1·C1. PRESET wakes the mirrors by itself (the enable is EN or PRESET, and not SLEEP), because band
  search presets VCTRL with the pump's EN low. Its offset is the sink-source mismatch over the sum of
  the two pairs' g_m, (I_source − I_sink)/(g_m,n + g_m,p), plus the pairs' own mismatch. The pairs are
  96 um (nMOS) and 192 um (pMOS) of 2 um fingers, 0.26 um long: close to weak inversion, where g_m per
  ampere is largest, and long enough to match.

## Figures (bench pfd, schematic)

From `signoff sim signoff/pipwake.toml pfd --corner C` (schematic), typical and slow side by side,
then fast, on the cell with HACT set by UP and DN and the held pulse of the fourth cut (fifth cut,
below). The dead zones are the smallest swept offset that passes (3 ps steps through DZ_h, 8 ps from
120 to 320 ps).

| figure | typical | slow | fast | limit |
|---|---|---|---|---|
| replica_ps | 495.9 | 674 | 363.2 | divider fb_latency 492 / 686 / 375 |
| dz_h_up_ps / dz_h_dn_ps | 24 / 24 | 36 / 36 | 18 / 15 | 5 to 40 |
| dz_hact_up_ps / dz_hact_dn_ps | 24 / 24 | 36 / 36 | 18 / 15 | 5 to 40 |
| dz_f_up_ps / dz_f_dn_ps | 216 / 224 | 288 / 296 | 168 / 168 | 150 to 300 |
| dz_flag_up_ps / dz_flag_dn_ps | 200 / 200 | 264 / 272 | 160 / 152 | 150 to 300 |
| wrong_sign_h, wrong_sign_f | 0, 0 | 0, 0 | 0, 0 | 0 |
| flags_left_after_clear | 0 | 0 | 0 | 0 |
| pulses_before_fb | 0 | 0 | 0 | 0 |
| first_compare_errors | 0 | 0 | 0 | 0 |
| min_pulse_h_ps / min_pulse_f_ps | 392 / 396 | 551 / 566 | 283 / 281 |  |
| reset_pulse_ps | 233 | 325 | 172 |  |
| pfd_power_uw (in lock, within 20 ps of balance) | 97 | 86 | 119 |  |
| i_up_min_ua .. i_up_max_ua | 58.5 .. 66.8 | 58.4 .. 63.7 | 59.2 .. 71.8 | 50 to 100 |
| i_dn_min_ua .. i_dn_max_ua | 62.4 .. 67.2 | 54.9 .. 63.1 | 68.4 .. 73.2 | 50 to 100 |
| pump_idle_na (into VCTRL at 0.6 V, idle) | -0.40 | 0.38 | -0.31 |  |
| dump_error_mv (largest, pulses included) | 68 | 71 | 87 |  |
| pump_power_uw (IB excluded: bias budget) | 112 | 100 | 127 |  |
| pfd_pump_power_uw | 209 | 186 | 246 | 300 at typical |
| preset_us (to 10 mV of final) | 2.13 | 2.81 | 1.80 |  |
| preset_error_mv (\|VCTRL − VMID\|, settled) | 2.5 | 2.8 | 3.9 | at most 10 |
| preset_vmid_v (bias cell) | 0.616 | 0.587 | 0.643 |  |
| leak_na (corner temperature) | < 0.001 | 0.21 | < 0.001 |  |
| leak_125c_na (corner models at 125 C) | 0.23 | 0.21 | 0.27 | at most 0.5 |
| replica_loop_ps (REF and FB driven as in the loop, pin to pin) | 506.2 | 693.4 | 368.8 | |
| replica_loop_shift_ps (against replica_ps) | 10.3 | 19.4 | 5.6 | |
| w_threshold_up_ps / w_threshold_dn_ps (first pulse past DZ_h, into fll_cp) | 443 / 395 | 614 / 555 | 282 / 282 | |
| q_threshold_up_fc / q_threshold_dn_fc (its net charge in its REF window, right sign positive) | 16.8 / 18.4 | 21.2 / 21.2 | 13.2 / 14.6 | |
| q_threshold_up_ratio / q_threshold_dn_ratio (over I_fll times the width) | 0.65 / 0.75 | 0.59 / 0.69 | 0.79 / 0.76 | at least 0.25 (rows threshold_charge_up, threshold_charge_dn) |
| kvco_7g75_mhz_per_v / vctrl_7g75_v (vco cell, 7.75 GHz lock point) | −463.7 / 0.696 | −450.2 / 0.548 | −441.1 / 0.684 | |
| pulse_phase_up_ps / pulse_phase_dn_ps (that pulse's whole proportional kick, in oscillator phase) | 10.36 / 12.12 | 15.20 / 15.60 | 6.35 / 8.30 | |
| hact_margin_up_ps / hact_margin_dn_ps (HACT threshold less where the error lands) | 10.36 / 12.12 | 15.20 / 15.60 | 6.35 / 8.30 | at least 3 (rows hact_margin_up, hact_margin_dn) |
| cpu_s (the script and its ngspice runs) | 479 | 517 | 499 | |

The sweep holds one REF cycle a FB offset, FB high for 1.6 ns of the 4 ns as the divider's is, with CLR
late in each cycle, and reads FLAG and HACT just before and just after it. The start-up run raises EN with REF edges ahead of the first FB edge, from
power-up and again at a restart with FB 300 ps behind its REF edge. The preset runs take VMID and IB
from the bias cell and put the lpf cell on VCTRL, one from 0.25 V with the pump's EN low (band search),
one from vdd − 0.25 V with EN high. The leakage deck has no shunt on the forced node.

The loop-drive run repeats the balance probe with REF from a kit `buf_4` behind 50 ohm, loaded by ref4,
a NAND input for the spd and 20 fF, and FB through 200 ohm with a 40 ps tanh edge and 20 fF, and takes
the offset between the REF and FB pins. The threshold-charge run drives fll_cp (bench IB, lpf on VCTRL
at 0.6 V) from pfd_dz with the product's 3 fF on UP and DN. After 85 idle cycles (the pump's idle
current settles for about 100 ns after power-up, and the voltage across R1 for longer) it steps the
error on each side in 3 ps steps from 9 ps inside the offset sweep's DZ_h to 3 ps beyond it, and
integrates the current into the filter over each REF cycle, less the two cycles before it. The two
steps 6 ps or more inside DZ_h are followed by 3 idle cycles, the others by 20. The bench fails if
the smallest step already pulses, or if a pulse falls within the kick of the first. Its resolution is about 0.5 fC, so a runt of a few ps would
give a ratio without meaning. The 20 idle cycles (80 ns) are more than five times the kick's decay
across R1, about 15 ns, so no pulse falls within the kick of the one before.

The same run gives the phase of the first pulse past DZ_h, as its whole proportional kick. From the
pulse's rising edge over 20 REF cycles we integrate the voltage across R1, VCTRL − V(NZ), less its mean
over the two cycles before the pulse, times K_vco, over 7.75 GHz. That is where the error lands once the
pulse's effect is complete; the charge left on C1 changes the frequency, which the next comparisons
meet. The bench fails if the mean over the last two cycles is still above 5 % of the kick's peak, or
if another UP or DN pulse rises within the span. K_vco is the slope at the 7.75 GHz lock point of the
line through two points of the vco bench's tank (cml_buf, presc45 and spd on it) either side of it,
in the band that one point at the start band's centre places (`benches/lock_point.py`, the lock
bench's own search). The HACT margin is dz_hact − (dz_h − pulse phase) on each side.

The integral across R1 is R1 times the charge that reaches C1, so the figure should be
K_vco·R1·Q·C1/(C1+C2)/f_vco. With q_threshold as Q the bench reads 7 to 32 % more than that:
10.36/12.12 ps against 8.83/9.68 ps at typical (R1 9.03 kohm at 260 ohm/sq), 15.2/15.6 against
11.9/11.9 ps at slow (9.93 kohm), 6.35/8.30 against 5.95/6.56 ps at fast (8.12 kohm). fll_cp goes on
sending charge of the pulse's sign for some 40 ns after the REF window that q_threshold counts.
Integrated over the whole 80 ns (a scratch read of the bench's record, not a bench figure), the current
gives 19.8/23.4 fC at typical, 27.0/27.8 fC at slow and 14.4/18.9 fC at fast, 1.1 to 6.6 fC more than
q_threshold; with that charge the formula and the bench agree within 2.5 % at every corner. So
q_threshold, and the ratio rows built on it, count 76 to 92 % of what a pulse delivers. The tail is
larger on DN and at slow; we have not traced it to a device.

The bench prints cpu_s: 479, 517 and 499 s at typical, slow and fast with this cell and measure. The 20
idle cycles after each step make the threshold-charge run 303 to 324 REF cycles long, against 82
before. Over the whole 6 to 45 ps grid on each side it was 618 cycles and took 718 and 741 s at typical
and fast, with the same figures within 0.15 ps (10.22/12.12 and 6.35/8.29 ps), so the steps now lie
around DZ_h. With the 1 ns hold and the phase read by the next REF edge it took 269, 290 and 299 s;
K_vco and the longer threshold-charge run had added about 113 s at typical to the 156 s before them
(user time of `signoff sim`), of which the 12 to 14 vco points are about 55 to 60 s by the vco note's
4.4 s a point. Before, the bench took 180, 181 and 174 s of ngspice CPU at typical, slow and fast with
the held-pulse cell, three runs side by side (139, 141 and 136 s before it), of which the loop-drive
and threshold-charge runs take about 40 s. Before them it took 95, 95 and 93 s. With the 328-device
cell it took about 200 s at typical (measured here with `time make bench B=pfd C=typical`). Of the
95 s, the sweeps take about 70 s, the start-up run 8 s and the pump part 20 s.

## Bench cost

The plan gives the pfd bench 10 CPU minutes a corner; the last clean-clone CI took 1056 to 1076 s.
On this machine, beside the other helpers' runs, the bench of 97fdd0d took 828 s at typical: the
threshold-charge run about 430 s (323 REF cycles), the six oscillator points of K_vco 234 s, the
offset sweep 113 s and every other run together about 50 s. Three cuts, the rows' method kept:

- K_vco comes from two or three points of the lock bench's search (K_vco above) in place of the
  band search and the model's cubic (six to fourteen points).
- The threshold-charge run steps from 9 ps inside DZ_h to 3 ps beyond it, and only the steps that
  can pulse carry 20 idle cycles: 227 REF cycles at typical. A first cut started the steps after
  30 idle cycles and failed at typical: the voltage across R1 was still falling by 4 % of the kick's
  peak a cycle when the first pulse came (cycle 38), so the kick's tail read 7.7 % of its peak
  against the 5 % check. The steps now start after 85 idle cycles, so that the first step that can
  pulse comes at cycle 93, as it did with the whole grid.
- The offset sweep runs ±48 ps through DZ_h (the rows stop at 40) and 128 to 312 ps through DZ_f,
  90 cycles against 104, and every deck runs KLU, as the loop decks do.

K_vco from the line reads 7 to 13 % below the cubic's slope (−429 against −461 MHz/V at typical,
−397 against −450 at slow, −385 against −441 at fast), and the pulse phases and HACT margins follow it
by the same ratio (9.59 / 11.15 ps against 10.31 / 12.06 at typical, 5.54 / 7.26 against 6.35 / 8.30
at fast). The line is the direct reading near the lock point; the cubic spans the whole band.

| figure (bench pfd, schematic, tree of 8371837) | typical | slow | fast |
|---|---|---|---|
| dz_h_up_ps / dz_h_dn_ps | 24 / 24 | 36 / 36 | 18 / 15 |
| dz_hact_up_ps / dz_hact_dn_ps | 24 / 24 | 36 / 36 | 18 / 15 |
| dz_f_up_ps / dz_f_dn_ps | 216 / 224 | 288 / 296 | 168 / 168 |
| dz_flag_up_ps / dz_flag_dn_ps | 200 / 200 | 264 / 272 | 160 / 152 |
| flags_left_after_clear, pulses_before_fb, first_compare_errors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| preset_error_mv | 2.52 | 2.76 | 3.85 |
| leak_125c_na | 0.234 | 0.207 | 0.268 |
| q_threshold_up_ratio / q_threshold_dn_ratio | 0.649 / 0.750 | 0.591 / 0.694 | 0.794 / 0.757 |
| kvco_7g75_mhz_per_v / vctrl_7g75_v | −429.0 / 0.621 | −397.4 / 0.479 | −385.2 / 0.598 |
| hact_margin_up_ps / hact_margin_dn_ps | 9.59 / 11.15 | 13.42 / 13.81 | 5.54 / 7.26 |
| cpu_s | 462.9 | 540.1 | 535.6 |

At typical the threshold-charge run took 268 s, the offset sweep 79 s, the two oscillator points
71 s and the rest 43 s; at slow 293, 84 and 116 s (three points). Every row is met at every corner,
slow and fast on `signoff sim` of the same tree.

## Failures

### First cut

- The first error gate, AND(UPRAW, not DNRAW) followed by a delay-and-AND of one `buf_1`, gave a
  dead zone near 90 ps (prototype, typical). The kit `and2_1` rises about 40 ps slower than it falls,
  so every AND stage shrinks a pulse, and pulses under about 40 ps do not pass a gate at all. We
  moved to NOR of Q_N and a widened Q and cut the widening back with the DZ_h delay. In the
  prototype, with the pulse taken straight off the delay-and-NAND, this gave DZ_h of +17/-14 ps.
- A `buf_4` as the DZ_h delay made the threshold larger, not smaller. Its input loads the error
  node. We went back to `buf_1`.
- In the committed first cut, DZ_h was 67.5/82.5 ps. The DZSEL mux (two `nand2_1` levels) and the
  15 fF on UP and DN swallowed another 50 ps of short pulses.
- The first DZ_f RC (3.2 kohm, 51 fF) never tripped its inverter. The driver's on-resistance is
  comparable to the rppd, so the RC node did not reach mid-rail. We raised R against C and added
  two sharpening inverters. DZ_f then measured 345 ps, beyond 300.
- In the first prototype sweeps, two runs shared one folder and read each other's waveforms. Every
  run now has its own folder.
- fll_cp: the pMOS-input dump buffer followed VCTRL only up to about 0.5 V. At 0.6 V the dump node
  sat hundreds of mV low (dump_error_mv about 800).
- fll_cp: DN sourced only 40 uA. The thick-oxide pMOS in the source path needed close to 1 V of gate
  drive with its gate at 0 V, which left the pMOS mirror in triode.
- The `option temp=125` inside the leakage control block gave a lower leakage than at 25 C, so it
  did not take effect.

### Second cut

- **The delay-and dead zone.** Any dead zone made by subtracting a delay from a pulse width hands the
  pump a zero-width pulse at the threshold. The gates after it then decide the real threshold. We
  replaced it with qualifier flops: a flop decides whether the other edge has arrived by a set time, and
  its output lasts until the reset. DZ_h went from 67.5/82.5 to 12/18 ps (bench pfd, typical, schematic).
- **The DZ_h clock.** With one `buf_1` as the DZ_h clock delay, DZ_h was 57/60-100 ps (typical). With
  the clock taken straight from UPRAW it was 0/8 ps. With `inv_1` of UPRAWN and nothing else, both
  sides fired at zero error, from -25 to +15 ps. The loaded Q comes later than an inverter of Q_N. A
  6.6 fF MIM on the inverter's output sets the threshold. 9.4 fF gave 22/28 ps (typical) and 42/36 ps
  (slow), too close to 40; 6.6 fF gives 24/27 ps at slow.
- **DZ_f spread.** DZ_f with a 10 kohm rppd and three gates after the RC spread from 158 to 280 ps
  (fast to slow). Gate delay was about half the total. With a 21 kohm rppd, a 3.8 fF MIM and one
  threshold gate it spreads from 168 to 256 ps. A 31 kohm, 3.8 fF version measured 310 ps at typical:
  the rppd's own capacitance counts.
- **Mirror finger width.** A `sg13_lv_pmos` of w=36u with ng=1 carried 6.7 uA where ng=4 carried
  46 uA at the same bias. For nMOS, one 12 um finger gives 1.5 times the current of six 2 um fingers.
  The first mirrors mixed finger widths and gave DN 6 uA. Every mirror now uses one finger size, and
  ratios are finger counts.
- **Thick-oxide switches at mid window.** A thick-oxide transmission gate on VCTRL with gates at the
  rails is 130-310 kohm near 0.6 V (40 um each, all corners) and drops 0.2-0.4 V at 60 uA. With it,
  preset had not reached 10 mV in 6 us. The thick-oxide devices are now cascodes whose sources sit near
  a rail, where the gate drive is large.
- **Thin gates on VCTRL.** A thin-oxide gate of 10 um by 0.5 um at 0.9 V leaks 3.5 nA at 125 C, fast.
  No thin gate may sit on VCTRL, so the buffer senses VCTRL through a thick-oxide gate.
- **Standby leakage at Vgs = 0.** In standby the cascodes' inner nodes floated to the gate rail (1.18 V
  on the pMOS), which left the thick-oxide devices at Vgs = 0. Leakage was 0.60 nA at 125 C, typical
  process. Parking the inner nodes at the far rail puts each gate 0.25 V or more beyond turn-off:
  0.21 nA (typical process) and 0.24 nA (fast process) at 125 C.
- **Buffer current.** With two-way steering, the dump node took the whole idle current of the other pump
  during a pulse. A buffer for that would cost about 80 uA. The third path to a rail removed it, but we
  first used switch types of the wrong polarity on those paths: a pMOS on the sink side had 0.45 V of
  gate drive. The sink fell into triode during DN, and the dump node then swung 60-90 mV. The third
  path now uses the same switch type as the other two paths of that current, with a replica cascode.
- **The preset pairs.** With one enable switch at the common source, the preset pairs stayed biased in
  normal operation and passed 144 nA from the dump paths into VCTRL. The enable switches now sit at the
  drains: -0.5 nA.
- **A slow sense gate.** A 2 um sense gate made SENSE too slow (about 0.15 us), and the preset loop
  overshot to 0.74 V. It is 30 um now.
- **Preset time.** A preset that holds VCTRL at VMID charges C1 through R1, so no switch can do better
  than about ln(35)·R1·C1 = 1.8 us to 10 mV from a window end. Ours takes 1.9-2.7 us.
- **The bench's leakage parser.** The parser expected five fields where the deck printed four, so the
  first leakage run printed nothing. The bench now fails when a leakage value is missing.

### Third cut (HACT, own enable, fewer devices, preset)

- **Preset with the pump off (R19).** The enable of the mirrors and of the preset pairs was EN and not
  SLEEP, so PRESET did nothing while the pump's EN was low, as it is in band search and in the settling
  run's preset. With EN low the old cell left VCTRL where it started (0.250 V against VMID 0.616 V,
  typical, bench pfd, schematic). PRESET now enables the mirrors by itself. The settling run's 60 ns
  preset is also far shorter than the 1.8-2.6 us that R1·C1 allows.
- **Preset offset with the bias cell's VMID.** With VMID and IB from the bias cell the offset was
  −4.0/−9.9/+9.3 mV (typical/slow/fast), because the sink-source mismatch changes sign over corners and
  4 um pairs gave too little g_m. Pairs 12 times wider (0.13 um long) gave 3.6/2.4/5.6 mV, but eight
  mismatch samples at typical reached 7.3 mV. Pairs of 0.26 um and four times the area cut the
  mismatch part (5.3 to 1.6 mV in one sample) but left −6.5 mV at slow. One sink finger fewer centres
  it: 2.5/2.8/3.9 mV, and 1.1-5.3 mV over eight samples at typical. A pMOS reference pair twice as
  large changed nothing, so the pairs, not the mirrors, set the random part.
- **The leakage shunt.** The 10 Gohm `rshunt` across the forced node added 25-95 pA. Without it the
  figure is 0.23/0.21/0.27 nA at 125 C.
- **The bench and the release.** Once the PFD waits for the first FB edge, the first cycle of each
  sweep had no raw output and the balance run failed. The sweep now starts with one FB edge before the
  first REF window.
- **A keeper stronger than the reset.** The first hand-drawn latches had a keeper nMOS that the 0.84 um
  reset pMOS could not overcome once the pump's load on the latch output slowed it: Z rose only to 0.5
  V and DN stayed high for the rest of the sweep. RSTB now cuts the keeper.
- **Charge sharing on the latch node.** With the DZSEL gates on Z, the gate's far side held Z at
  0.35 V at slow and the pump saw runts. The gates moved to the restored outputs.
- **A late qualifier reset.** Delaying the qualifiers' reset behind the flops', to widen the smallest
  pulse, let the end of the PFD reset set a qualifier: pulses on both sides at zero error (wrong_sign_h
  2-3). The qualifiers are reset with the flops again, and a keeper nMOS of 0.42 um (from 0.15 um)
  regenerates fast enough to widen the pulses at the threshold (min_pulse_f from 73 to 115 ps at typical).
- **Flags set by runts.** HACT and FLAG set by pMOS gated from Z responded to a partial dip of Z: HACT's
  threshold was 3 ps at slow against a DZ_h of 21 ps. They are now set by nMOS from the restored
  outputs. With 0.84 um set devices FLAG still set at 144 ps at fast (pump 160 ps), with 0.15 um of
  0.5 um length only at 400 ps at slow. 0.15 um of minimum length puts FLAG within one step of the pump.
- **Replica of bare gates.** Four inverters into MIMs spread 1.58/0.65 of typical against the divider's
  1.39/0.76 (776/318 ps at slow/fast). Putting 40 % of the delay in an RC gives 1.36/0.73.
- **DZ_h below zero.** Once the latch was fast, it decided before the other side's Q_N fell and both
  sides pulsed at zero error. A 2.2 um MIM on each DZ_h latch node sets the threshold.
- **An AOI21 on the latch nodes.** Driving UP straight from ZH, ZF and DZSEL saved ten devices but the
  pump then saw every partial dip (4 ps pulses at fast) and the DN side failed at slow. Dropped.
- **Case-folded nets.** The UP and DN flops' stack nodes were labelled `upF` and `dnF`, and the DZ_f
  qualifier outputs `UPF` and `DNF`. xschem keeps them apart, but ngspice folds case, so each flop's
  stack node was tied to the DZ_f output of its own side, and every figure of the third cut was taken
  on that circuit. The stack nodes are now `upS` and `dnS`. Bench pfd at typical then gave DZ_h 21/24 ps,
  HACT 18/18 ps, DZ_f 232/232 ps and FLAG 224/224 ps (schematic), and at slow DZ_f 304 ps, beyond 300.
  The DZ_f resistors went from 31 to 26 um: 208/216, 280/280 and 160/160 ps (typical, slow, fast).

## Helper at the edge of its dead zone

The settling run (settling note) never left the helper state: pfd_dz sent a DN pulse in every REF
cycle and HACT never stayed clear. Two scratch decks, run on the cell before its case-folded nets
were repaired, found the cause in the pump:

- fll_cp alone (bias cell, lpf at 0.69 V, DN through a kit `buf_1`, four pulses a width, typical)
  moved 0.1, 3.7, 9.1 and 13.0 fC for 100, 150, 200 and 250 ps pulses, against 6.5, 9.8, 13.0 and
  16.2 fC of I_fll times the width; UP the same with the other sign. The pump moves nothing below
  about 110 ps (typical), 145 ps (slow) and 90 ps (fast).
- pfd_dz's first pulse past DZ_h is 113/73/81 ps (typical, slow, fast). Driving fll_cp from pfd_dz,
  it moved 0.2 to 0.9 fC, and 0.34 fC of the wrong sign on DN at fast.
- With REF and FB driven as in the loop (REF from a kit `buf_4` through 50 ohm with ref4, spd and
  20 fF; FB through 200 ohm with a 40 ps edge and 20 fF), the zero-error point is 505 ps pin to pin,
  10 ps from the bench's replica, so the loop of the settling run sat on the edge of DZ_h.

So the helper creeps to the edge of its dead zone, where its pulses do almost nothing, and pulses
every cycle. A remedy was built and measured on that unrepaired cell: once UP or DN rises, two
stacked nMOS hold the output stage's input until a delayed copy of the output (an inverter, a 12 um
rppd into a 1.6 um MIM, two inverters) releases them, so the shortest pulse into the pump is
297/420/215 ps, beyond the pump's own dead zone. It adds 16 MOS devices, and bench rows on the charge
of the first pulse past DZ_h (at least a quarter of I_fll times its width). It is kept in the
project's history (merged without its changes) and is not in the cell yet, because it has not been
measured on the repaired netlist nor in the settling run, and because near the dead zone it turns
the helper's correction into fixed kicks of 9 to 15 fC, which the settling run must judge.

### Fourth cut: the helper that never goes quiet

In the settling run (typical, behavioural oscillator and divider, helper pump on with DZSEL low)
pfd_dz sent a DN pulse of about 190 ps in every REF cycle from 0.1 us on, with FB − REF at 484 ps,
so HACT was set in every cycle. Two causes were suspected: a pump with a dead zone in charge wider
than pfd_dz's in time, and a zero-error point moved in the loop by about 95 ps. Scratch decks
(schematic, typical unless named) gave:

- **The zero-error point has not moved.** pfd_dz with REF from a kit `buf_4` behind 50 ohm, loaded
  by ref4, the spd's NAND input and 20 fF, and FB through 200 ohm with a 40 ps tanh edge and 20 fF,
  balances at 505 ps pin to pin, against 495.5 ps with the bench's drive. The DN width in that deck
  (168 ps at 478 ps, 227 ps at 458 ps, 300 ps at 393 ps) follows the settling run's law. At 484 ps the
  loop therefore sat 21 ps from balance, exactly on DZ_h, not 80 ps outside it.
- **The pulses were not lost charge.** In the settling run's record each DN pulse lifts the filter's
  integrating node NZ by about 0.1 mV (about 6 fC on C1), with VCTRL held 14.6 mV above NZ. VCTRL
  stands still because the phase holds the frequency, while C1 catches up with a time constant
  near R1·C1. The pulses shrink as it does.
- **The pump delivers no charge for the pulse at DZ_h.** fll_cp alone (bias cell, lpf at 0.69 V,
  pulses from a kit `buf_1`, four a width) gives a net charge a DN pulse of 0.1 fC at 100 ps,
  3.7 fC at 150 ps, 9.1 fC at 200 ps and 13.0 fC at 250 ps, against I_fll times the width of 6.5,
  9.8, 13.0 and 16.2 fC. UP is alike (−0.1, −4.5, −8.1, −11.0 fC). The dead zone in width is about
  110 ps at typical, 145 ps at slow (0.5 fC at 150 ps) and 90 ps at fast (1.0 fC at 100 ps). pfd_dz's
  pulse at the threshold is 113/73/81 ps (typical/slow/fast), so the first pulses past DZ_h move
  nothing. Once C1 has caught up, the loop can stay on the edge of DZ_h and pulse every cycle for no
  charge, and HACT never stays clear.

So the fault is the first suspect. The second accounts for 10 ps at typical (bench pfd,
replica_loop_shift_ps), about half of DZ_h.

**Fix tried and withdrawn.** A falling-edge stretch after the DZSEL gates (the buffer's pMOS pulling
UPN and DNN up through a 32 or 60 um rppd, with and without a 2.5 um MIM) widened full pulses by
90-260 ps but not the pulses at the threshold. There the qualifier's output is short, so the buffer's
nMOS only partly discharges the RC node. UP then peaked at 0.97 V with a slow tail, and in bench
pfd's new deck (60 um, typical) a 227 ps DN pulse at the threshold still moved nothing. The stretch
also moved DZ_f at slow to 296 ps and HACT at fast to 6 ps. The cell stays as it was.

**Fix: a held shortest pulse, as a complementary gate.** Once UP (DN) rises, two stacked 1.68 um nMOS
hold UPN (DNN) low until a copy of the output, delayed by an inverter, a 12 um rppd into a 1.6 um MIM
and two inverters, releases them. Two 1.68 um pMOS in series with the buffer's pMOS (one gated by the
output, one by the delayed copy) cut the buffer's pull-up while the hold is on, so the gate is
UPN = NOT(UPSEL + UP and not delayed UP) in complementary CMOS.

A first version without those pMOS (the hold only stronger than the buffer's pMOS, branch `pfd2`
applied to the repaired netlist) left runts at the threshold: bench pfd gave a 65 ps UP pulse of
0.22 fC at typical (ratio 0.06) and a ratio of 0.07 at slow, so rows threshold_charge_up missed at
typical and slow. Cause: with the pull-up still on, a partly risen UP fought the buffer's pMOS and
the latch barely regenerated. Fix: the series pMOS above.

With them (bench pfd, three corners side by side, this cell) every pulse into the pump is at least
389/547/280 ps (typical/slow/fast), against the pump's own dead zone of 110/145/90 ps. The first
pulse past DZ_h moves 13.7-22.0 fC of the right sign (0.62-0.83 of I_fll times its width), where the
cell without a hold moved 0.2-0.9 fC. DZ_h moved by one 3 ps sweep step (21 to 24 ps at typical on
UP, 33 to 36 at slow, 15 to 18 on UP at fast), DZ_f by one 8 ps step. Rows threshold_charge_up and
threshold_charge_dn (at least 0.25) gate it. The cell has 159 MOS devices (netlist count).

The settling run has not been repeated with the new cell.

### Fifth cut: HACT after one held pulse

HACT is sticky, and the helper can leave its state only once HACT stays clear for 64 REF cycles. One
held pulse from DZ_h must therefore bring the error inside HACT's threshold, with room: rows
hact_margin_up and hact_margin_dn ask for 3 ps at every corner. The first version of those rows read
the pulse's phase only up to the next REF edge. By that measure the cell of the fourth cut missed both
rows at every corner (bench pfd, three corners, schematic):

| | typical | slow | fast |
|---|---|---|---|
| dz_h_up / dz_h_dn (ps) | 24 / 24 | 36 / 36 | 18 / 15 |
| dz_hact_up / dz_hact_dn (ps) | 18 / 18 | 27 / 27 | 12 / 9 |
| pulse_phase_up / pulse_phase_dn, by the next REF edge (ps) | 1.41 / 1.53 | 1.34 / 1.41 | 1.29 / 1.40 |
| hact_margin_up / hact_margin_dn (ps) | −4.59 / −4.47 | −7.66 / −7.60 | −4.71 / −4.60 |

Two things missed. HACT set on runts of the DZ_h qualifier output 6 to 9 ps inside the pump's
threshold, and the phase read by the next REF edge was 1.3 to 1.5 ps. A HACT threshold inside DZ_h
makes the margin worse by the whole gap: the error must land inside HACT, so HACT belongs at DZ_h.

- **Scratch, narrower HACT set and a longer hold.** HACT set devices of 0.15 um (from 0.42 um) and
  the hold's RC at 48 um into a 5 um MIM (from 12 um into 1.6 um), on the bench's sweep and
  threshold-charge run alone at typical and fast. HACT moved one 3 ps step at most (typical 18/18
  ps, fast 12/12 against DZ_h 21/24 and 18/15): a 0.15 um device still sets on a runt. The 1 ns hold
  gave 4.7 to 4.9 ps a pulse by the next REF edge.
- **Attempt 1: HACT set by UP and DN, and the 1 ns hold.** 0.42 um nMOS from UP and DN set HACT, and
  the DZ_h qualifier set devices became weak (0.15 by 0.5 um) for DZSEL high. With DZSEL low HACT
  trips on the pump's own held pulse, so its threshold equals DZ_h at every corner and the margin is
  the pulse's phase. With the hold at 48 um into 5 um (0.95 to 1.2 ns, 31 to 62 fC a pulse) and the
  phase read by the next REF edge, the margins were 4.68/4.70 (typical), 3.48/3.60 (slow) and
  4.86/4.80 ps (fast). In the DZSEL-high sweep HACT was set at ±60 ps and clear at 0 at every corner.
- **Why the 1 ns hold was put back.** Read by the next REF edge, the phase holds only about a sixth of
  the pulse's effect: the kick across R1 decays with about R1·C2 = 15 ns, and the pulse starts 0.7 to
  1.5 ns after its REF edge. What decides whether HACT stays clear is where the error lands once the
  kick is complete, K_vco·R1·Q·C1/(C1+C2)/f_vco. For the 1 ns hold's 31 to 62 fC that is 17 to 32 ps
  without the pump's tail (below), 25 ps at fast against a dead band of 33 ps (DZ_h 18 + 15): one pulse
  from one edge of the dead zone lands near the other, and the helper can bounce between them. The
  loop model's minimum held charge (14 to 22 fC) and the acquisition runs were also built on the
  ~0.4 ns hold. The hold is back at 12 um into 1.6 um, as in the fourth cut.
- **This cell: HACT set by UP and DN, the fourth cut's hold, the whole kick.** The bench now reads the
  pulse's phase as its whole proportional kick, K_vco times the integral of VCTRL − V(NZ) over 80 ns
  (figures, above). Margins: 10.36/12.12 (typical), 15.20/15.60 (slow), 6.35/8.30 ps (fast), each
  equal to the pulse's phase since HACT's threshold is DZ_h. The first pulse moves 16.8/18.4 fC at
  typical, 21.2/21.2 fC at slow and 13.2/14.6 fC at fast in its REF window (ratios 0.65/0.75,
  0.59/0.69, 0.79/0.76). Every pfd row is met at every corner. The cell has 161 MOS devices.

Fast has the least room, 6.35 ps on UP: its pulse is the shortest and its R1 the smallest. Slow has
the largest kick, 15.6 ps against a dead band of 72 ps. DZ_f on DN at slow is 296 ps against the
limit of 300 (288 ps in the fourth cut, with the same hold), one 8 ps step of room. In the DZSEL-high
sweep HACT is set at ±60 ps and clear at 0 at every corner (a scratch read of the sweep's record).

## Open

- **Helper rest point.** The settling run and `make acquire` have not been run with this cell, so
  whether HACT now stays clear for 64 cycles there is not known. Near the dead zone the helper gives
  fixed kicks of 13 to 21 fC in the pulse's REF window and 14 to 28 fC with the pump's tail (bench
  pfd, three corners). One kick moves the phase by 6.3 to 15.6 ps once it is complete, against dead
  bands of 48, 72 and 33 ps (DZ_h up plus down, typical, slow, fast), so a kick from one edge lands
  well short of the other.
- **HACT with DZSEL high.** Only the sweep's ±60 ps and zero points read it; its threshold through
  the weak set devices is not measured.
- **DZ_f spread.** DZ_f runs from 168 (fast) to 296 ps (slow) against 150-300. About half of it is gate
  delay (drive, threshold inverter, latch), which spreads 1.8 to 1 over the corners. A larger RC share
  would need a faster threshold stage.
- **Mismatch.** On the cell before the held pulse, eight mismatch samples at typical (`signoff sim signoff/pipwake.toml pfd --samples 8`,
  schematic) gave DZ_h 15-24 ps, HACT 9-18 ps, DZ_f 208-224 ps, FLAG 200-224 ps, the replica 474-496 ps
  and a preset offset of 1.1-5.3 mV, with no wrong-sign pulse and no pulse before the first FB edge.
  The corners were not run with mismatch, and DZ_h at fast (12 ps) lay close to the 5 ps floor. With
  HACT set by UP and DN its threshold now follows DZ_h in every sample by construction; the
  mismatch run has not been repeated.
- **Restart.** The first comparison after a release is correct only with FB behind its REF edge. The
  logic's preload must place it there.
- **Replica.** 12 ps short at slow and at fast.
- **Dump error.** The dump node follows VCTRL within 68 mV (typical) and 87 mV (fast), pulses included.
  It rose from 56 mV at typical with the last preset change (longer pairs on SINKTOP and SOURCETOP,
  one sink finger fewer). The cascodes keep this off the pump currents.
- **Standby hold.** The architecture says the pump's inner nodes are held at VCTRL by the buffer in
  standby. They are parked at the rails, because a hold needs a gate on VCTRL in standby.
- **FLAG in standby.** FLAG and HACT keep their state until CLR, through standby too.
