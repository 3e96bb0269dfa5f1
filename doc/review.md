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
| R10 loop bench CPU time | `doc/speed.md`; bench `step` | measured; the whole transistor loop does not fit the step bench's budget, so bench `step` runs the settling run's deck (behavioural oscillator and dividers) and still takes about 50 CPU minutes a corner against 20 (pending `step_cpu`) |
| R11 divider restart far from the PFD's balance point | bench `settle` (no restart in the hand-over); bench `lock` (FB - REF in the ten cycles) | hand-over without a restart built; the preload, SLIP and relock are pending (standby) |
| R12 hand-over before the helper settled | bench `settle` (hand-over after HACT and FLAG clear for 64 REF cycles, make before break, helper kept at DZ_f); bench `pfd` (HACT thresholds) | HACT built (18/18 ps at typical, bench pfd); the settling run hands over at 2.88 / 2.45 / 2.55 us and holds by 3.81 / 3.12 / 3.43 us (typical / slow / fast), settle_us 3.24 / 2.66 / 2.76 us (CI run of 2f2d004), see the settling note |
| R13 PFD on the prescaler's enable | bench `pfd` (`pulses_before_fb`, release runs) | own enable and release on the first FB built, 0 pulses before the first FB at every corner |
| R14 tank amplitude follows the bias | vco and sampler benches from the bias cell | pending: corner work |
| R15 window flag collapses at slow and cold | sampler bench at the slow-cold crossing | pending: corner work |
| R16 pump offset at one control voltage | sampler bench over the control window | pending: corner work |
| R17 pulse timed from REF's falling edge | sampler bench at 40 % and 60 % duty | pending: corner work |
| R18 tank loads qualified at twice the swing | presc, divider and cml_buf benches at the tank's swing | pending: corner work |
| R19 preset short of VMID | bench `pfd` (`preset_error_mv`, VMID from the bias cell); bench `settle` prints it | the preset now works with the pump's enable low: 2.5 / 2.8 / 3.9 mV (typical / slow / fast) |
| R20 settling run apart from the product, over its CPU | bench `settle` (deck built from `pipwake.spice`), `cpu_s` of benches `settle` and `lock`, CI's wall time and CPU minutes | deck built from the product; the run takes 51 to 64 CPU minutes a corner against 20, led by the helper's 2.5 us before it goes quiet (settling note: cause and four attempts; `doc/speed.md`); pending |
