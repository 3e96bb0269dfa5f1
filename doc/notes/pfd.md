# pfd_dz and fll_cp: design notes

## pfd_dz

The phase detector is a tri-state PFD of two kit flip-flops (`sg13g2_dfrbp_1`, D tied high). Its reset
is NAND of both outputs, delayed by one `buf_1` and gated with ARMED. ARMED is a flop that EN low clears
and the first FB edge after EN sets, so EN low holds every flop clear and forces UP and DN low, and after
EN rises the PFD stays in reset until the first FB edge. The first comparison is the next REF edge
against the next FB edge. FB must therefore land after its REF edge at a restart, so that the logic's
SLIP (FB one oscillator cycle earlier) walks it in. A FB that leads at the release is seen wrapped, as
UP for nearly a full reference period, and sets FLAG. HACT is a flop like FLAG, clocked by OR of the two
DZ_h qualifiers and cleared by CLR, so its threshold is DZ_h itself. EN comes from the logic's
`pfd_en`, not from the prescaler's enable.

REF reaches its flop through an input `buf_1`, a `dlygate4sd3_1`, two `buf_1` and a small MIM trim
(`Creplica`). FB passes through one matching `buf_1`. The chain replicates the divider's latency from the
tank crossing to FB. The gates track the divider's CMOS part over the corners. The length sits in the
bus range of `xreplica` and the `Creplica` value.

The dead zones act on the phase error, never on the reset pulse both raw outputs carry. Each side has
two qualifier flops, cleared by the PFD reset:

- DZ_h: the UP qualifier is clocked by UPRAW's edge, taken as `inv_1` of UPRAWN with a 6.6 fF MIM on
  the clock (`Cclockup`). It samples DNRAWN. It sets only when DN has not yet arrived, that is when REF
  leads by more than DZ_h.
- DZ_f: the UP qualifier is clocked by UPRAW through an RC. An `inv_1` drives a 21 kohm rppd into a
  3.8 fF MIM, and one `inv_1` sets the threshold. It samples UPERR = NOR(UPRAWN, DNRAW), not DNRAWN.
  Once the reset is over DNRAWN is high again, and the slow clock could still catch it. UPERR stays low
  through the reset because Q_N leads Q.

A qualifier that sets stays high until the reset. The pump therefore gets a pulse of the error less
DZ, plus the reset delay, and nothing below the threshold. The narrowest pulse at the threshold was
96 ps (typical), so no later gate can swallow it. A `mux2_1` picks DZ_h or DZ_f for UP by DZSEL. FLAG is a third flop,
clocked by OR of the two DZ_f qualifiers and cleared by CLR, so its threshold is DZ_f itself.

## fll_cp

- **Currents.** IB (50 uA) feeds a twenty-finger nMOS diode. Every mirror uses the same 2 um by 1 um
  finger, because the kit's models change the current a finger with the finger width. The sink is 27
  fingers (68 uA at mid window). The source is 23 pMOS fingers on a two-finger 5 uA pMOS diode. By
  ratio that is 58 uA; 63-68 uA was measured.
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
  R1·C1.

## Figures (bench pfd, schematic)

| figure | typical | slow | fast | target |
|---|---|---|---|---|
| replica_ps | 494.3 | 711.8 | 355.8 | 492 at typical (divider fb_latency_ps) |
| dz_h_up_ps / dz_h_dn_ps | 12 / 18 | 24 / 27 | 9 / 6 | 0 < DZ_h <= 40 |
| dz_f_up_ps / dz_f_dn_ps | 200 / 208 | 248 / 256 | 168 / 168 | 150 to 300 |
| dz_flag_up_ps / dz_flag_dn_ps | 200 / 208 | 248 / 256 | 168 / 168 | 150 to 300 |
| wrong_sign_h, wrong_sign_f | 0, 0 | 0, 0 | 0, 0 | 0 |
| min_pulse_h_ps / min_pulse_f_ps | 96 / 169 | 150 / 190 | 128 / 133 | |
| reset_pulse_ps | 522 | 733 | 383 | |
| pfd_power_uw (in lock, within 20 ps of balance) | 169 | 145 | 200 | |
| i_up_min_ua .. i_up_max_ua | 61.8 .. 68.7 | 61.2 .. 65.8 | 62.6 .. 73.5 | 50 to 100 |
| i_dn_min_ua .. i_dn_max_ua | 63.0 .. 67.6 | 55.6 .. 63.3 | 69.2 .. 73.6 | 50 to 100 |
| pump_idle_na (into VCTRL at 0.6 V, idle) | -0.46 | 0.35 | -0.46 | |
| dump_error_mv (largest, pulses included) | 54 | 88 | 74 | |
| pump_power_uw (IB excluded: bias budget) | 113 | 102 | 129 | |
| pfd_pump_power_uw | 282 | 246 | 328 | 300 at typical |
| preset_us (to 10 mV of final) / preset_error_mv | 2.22 / 3.0 | 2.72 / 2.0 | 1.86 / 10.4 | |
| leak_na (corner temperature) | 0.095 | 0.18 | 0.10 | |
| leak_125c_na (corner models at 125 C) | 0.21 | 0.18 | 0.24 | <= 0.5 at 125 C, fast |

The pump currents hold over the window from 0.25 V to vdd − 0.25 V. The dump error there is steady
(idle) at +40, 0, −10, −18 and −50 mV at VCTRL 0.25, 0.45, 0.6, 0.75 and 0.95 V (typical). It is
largest at the window ends, where one input pair is off. A run at one corner took 161 s of CPU under
`signoff sim` (typical) and 167-179 s with the three corners run side by side: the pfd part about
150 s, the pump part 14 s. The bench feeds IB from its own supply, not the cell's: the bias block's
budget carries the currents it delivers.

The replica is set to the divider helper's `fb_latency_ps` of 492 ps at typical, the tank crossing to
FB. That figure came from the divider helper's working runs; the divider has no note yet. Its slow and
fast latency are not known yet.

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

## Open

- **Dump error.** The dump node follows VCTRL within about 50 mV at the window ends (typical) and 88 mV
  at slow, pulses included. The single-stage buffer loses gm where one pair is off. The cascodes keep
  this off the pump currents; more tail current costs power we do not have.
- **Power.** pfd_dz and fll_cp take 282 uW at typical, 328 uW at fast.
- **Preset.** Preset takes 1.9-2.7 us, set by R1·C1. The preset offset is 10 mV at fast, from the
  sink-source mismatch. Band search must allow for both.
- **Standby hold.** The architecture says the inner nodes are held at VCTRL by the buffer in standby.
  They are parked at the rails instead, because a hold needs a gate on VCTRL in standby.
- **Replica.** It matches the divider's latency at typical only. The divider's latency at slow and
  fast is not known yet.
- **Mismatch.** No mismatch run yet, for DZ_h (within 12 ps of zero at fast) or for the preset offset.
