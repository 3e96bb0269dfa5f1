# Review status

Each finding of the design review (the table in `doc/design_review.rst`) with the run or test that
covers it and where it stands. Figures are from the schematic unless a row says otherwise.

| finding | covered by | status |
|---|---|---|
| R1 dead zone shorter than the PFD reset pulse | bench `pfd`: offset swept through zero with DZSEL low and high; rows `dead_zone_helper_*`, `dead_zone_flag_*` | handled at every corner: DZ_h 12/18 ps (typical), DZ_f 200/208 ps; reset pulse not seen by the pump |
| R2 one dead zone for release and guard | bench `settle` from a 150 ps FB offset; two thresholds in pfd_dz; replica of the divider latency (494 ps at typical against the divider's 493) | first part handled (settling run at typical); offsets swept over one oscillator period and the logic case are pending |
| R3 band search one band off | logic bench | pending: logic not written |
| R4 K_vco against band coverage | bench `vco`: K_vco at each band's lock point, every corner | bands hold both rates at every corner; K_vco at the 7.75 GHz lock point is -474 MHz/V at typical (bench vco, schematic), inside the +-20 % bound by 1 %, and -482 MHz/V in the oscillator helper's earlier run; model rows pending |
| R5 relock budget | bench `relock` | pending: standby and model not built |
| R6 standby leakage | bench `pfd` (`leak_125c_na`), sampler note (sscp in SLEEP) | fll_cp 0.24 nA at 125 C fast, sscp under 0.1 nA; the whole filter-node leakage bench is pending |
| R7 loss of REF | ref4 of static kit flip-flops; logic bench | ref4 built; watchdog pending |
| R8 lock observability | bench `lock`: equilibrium found by the run, ten cycles from +3 ps and -3 ps; WIN in spd | see the README's results |
| R9 spur bench blind to tank load | bench `sampler` (`load_change_ff`), dummy sampler in antiphase | load change 0.03 fF at typical; spur bench pending |
| R10 loop bench CPU time | `doc/speed.md`; every bench's `cpu_s`; CI's wall time and CPU minutes | measured; the whole transistor loop runs 4 to 7 ns a CPU minute, so the settling run keeps the oscillator and dividers behavioural and starts at the hand-over; the step bench is gone (R22, R24) |
| R11 divider restart far from the PFD's balance point | bench `settle` (no restart in the hand-over); bench `lock` (FB - REF in the ten cycles) | hand-over without a restart built; the preload, SLIP and relock are pending (standby) |
| R12 hand-over before the helper settled | `make acquire` (hand-over after HACT and FLAG clear for 64 REF cycles, make before break, helper kept at DZ_f); bench `settle` (make before break, WIN hold and g_m return on transistors); bench `pfd` (HACT thresholds and margin) | HACT now set by UP and DN, so its threshold is the pump's; the acquisition hands over at 2.48 / 2.36 / 2.02 us (typical / slow / fast) with no helper pulse after the g_m return (settling note) |
| R13 PFD on the prescaler's enable | bench `pfd` (`pulses_before_fb`, release runs) | own enable and release on the first FB built, 0 pulses before the first FB at every corner |
| R14 tank amplitude follows the bias | vco, presc, divider and cml_buf benches from the bias cell | the vco, presc, divider and cml_buf benches take IB from the bias cell; the sampler bench does not yet (pending sampler_bias); the temperature-flat tail reference is not built |
| R15 window flag collapses at slow and cold | sampler bench at the slow-cold crossing | pending: corner work |
| R16 pump offset at one control voltage | sampler bench over the control window | pending: corner work |
| R17 pulse timed from REF's falling edge | sampler bench at 40 % and 60 % duty | pending: corner work |
| R18 tank loads qualified at twice the swing | presc, divider and cml_buf benches at the tank's smallest swing (0.25 V a side, the vco bench's lowest point of the three corners) behind 115 ohm, bias from the bias cell | built: presc divides by 4 and 5 at 9 GHz, slow, in every mismatch sample; cml_buf swing 387 / 430 / 390 mV; the divider counts 30 and 31 at every corner, its latency at slow 22.5 ps shorter (divider note) |
| R19 preset short of VMID | bench `pfd` (`preset_error_mv`, VMID from the bias cell); bench `settle` prints it | the preset now works with the pump's enable low: 2.5 / 2.8 / 3.9 mV (typical / slow / fast) |
| R20 settling run apart from the product, over its CPU | bench `settle` (deck built from `pipwake.spice`), `cpu_s` of every bench, CI's wall time and CPU minutes | deck built from the product; the run in CI now starts at the hand-over (R24); its CPU against the plan's 35 minutes is in the speed note and the pending list |
| R21 model's helper never goes quiet; sampler too strong | the model's blocks by their measured laws (pending); `make acquire` records the transistor acquisition they must meet | open: the model's helper law, sampler curve and C2 are not built; the acquisition's figures are in the settling note |
| R22 step read against a window on the slow tail | bench `settle` (tail fit for both sides); `tests/test_measure.py` | built: the step bench is gone; final values are tail fits |
| R23 settling run stopped on a moving phase, helper counted over 8 cycles | bench `settle` (`settle_us` on the tail fit, `helper_pulses` over at least 100 REF cycles after the g_m return) | built |
| R24 CI too costly | the settling run from the hand-over; `make acquire` out of CI; `cpu_s` of every bench | built; CI's figures in the speed note |
| R25 tail fit across the overshoot | `measure.response` (fit from twice the peak and past the g_m return's disturbance; tau and residual judged); `tests/test_measure.py` | built |
| R26 budgets that could not hold | the speed note's table from one CI run; pending `ci_wall`, `settle_cpu`, `lock_cpu`, `model_cpu` | recorded |
| R27 a start at the sampler's rest hides the hand-over; HACT's margin at fast | bench `settle` from the helper's state; bench `pfd` rows `hact_margin_up`, `hact_margin_dn` | built; margins 10.4 / 12.1, 15.2 / 15.6, 6.4 / 8.3 ps (typical, slow, fast; pfd note) |
| R28 the oscillator bench's curve is not the product's | bench `vco` on `pipwake.spice` less the blocks off the tank (bias cell, spd on a running REF, the divider dividing, cml_buf, the wire estimates, the product's filter on VCTRL), one REF cycle a point; bench `lock`'s `loop_offset_mhz` | the loop runs 0.20 MHz above the bench's curve at typical (lock bench at 5f397e8, against 35.9 MHz below before); lock not run at slow or fast; band rows met at every corner on the new curve; the bench takes 253 to 418 CPU s a corner against 240 (vco note) |
| R29 band search keeps a band that is not the nearest | unit testbench and bench `logic` (beyond_midpoint_62, beyond_midpoint_66) | fixed: a count at the midpoint goes to the slower half; both cases keep the nearer band (logic note) |
| R30 neither logic bench fails on OUT_EN or PRESC_EN | `tests/test_logic.py` with the two planted edits; bench `logic` | fixed: 11 and 13 of 14 unit cases fail with the edits |
| R31 STATUS.lor reads 1 after reset | reset test (`reset_status_errors`) | fixed: 0 of 8 resets |
| R32 bench logic runs two cases twice | bench `logic` (`cpu_s`) | fixed: the cold starts are judged on the heads of the rate-change and slip cases |
| R33 CI's schedule and oversubscription | `.ci/run` (wall, CPU minutes, most ngspice at once); `doc/speed.md` | every bench runs one ngspice at a time; the locked rows start the settling, lock and model runs first |
| R34 settling run from the hand-over too long, unread at slow | bench `settle`; `make acquire` and `make acquire START=worst` | the run starts from preset codes in lock with a 0.2 T_vco step; the hand-over stays in `make acquire`, whose worst start ran at every corner (pull-in at most 0.498 us, 64 of the time-out's 148 cycles; settling note) |
| R35 no circuit fault on a model row | the sscp fault on `bandwidth_max_slow` | built: bw_mhz 7.5 MHz at slow on the patched copy (model note) |
| R36 settling run too short to read the agreement | bench `settle` | the run lasts 1.5 us and the tail's tau is the slow mode's, read on the filter's integrating node NZ, where it stands clear of the wander that scattered the phase tail's own tau (in the CIs of 3ef1725 and fa75eea it missed its bound at fast and at typical and withheld the rows); both agreement rows met at every corner in the CI run of 2fbb474 (settling note) |
| R37 the fault phase reruns bench model at every corner | the sscp fault at slow alone | built |
| R38 budgets below the measured CPU | each bench's `cpu_s`; `doc/speed.md` | pfd, divider, vco and sampler within budget; settle, lock and model over theirs (pending) |
| R39 hand-over time-out too short, no WIN in the model | unit testbench (win_hold_100, handover_timeout); bench `logic` (win_hold); bench `model` | fixed: time-out is the WIN hold plus 116 cycles (logic note); WIN in the model; cold start met at every corner with it |
