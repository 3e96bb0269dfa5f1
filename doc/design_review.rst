Design review
=============

The plan was reviewed before and during the first transistor work, and again once the model, the
step bench and the settling run had landed, by reading and hand calculation. Each row gives the failing case, its severity, the fix taken into the design (or the
reason for none) and the run or test that covers it. Status is kept in ``doc/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A tri-state PFD of kit flip-flops puts 0.31 to 0.48 ns on both UP and DN every cycle, longer
       than a 300 ps dead zone, so the helper pump and the flag fire every cycle.
     - high
     - Dead zones act on the error pulses UP and not DN, DN and not UP, never on the shared reset
       pulse.
     - bench ``pfd`` (offset swept through zero; ``dz_h_ps``, ``dz_f_ps``)
   * - R2
     - With one dead zone the helper goes quiet inside it, the sampler then moves FB by up to half an
       oscillator period and the phase parks off lock or the flag cycles through loss of lock.
     - high
     - Two thresholds (pump beyond DZ_h, flag beyond DZ_f), helper pump off at hand-over, REF through
       a replica of the divider latency, divider restarted on a REF edge.
     - bench ``settle`` from a 150 ps offset; offsets over one period and the logic case are pending
   * - R3
     - Band search with a 121 MHz count resolution can end one band off, with VCTRL at a rail and no
       calibration failure.
     - high
     - Count FB through div4 and its state bits (15 MHz), decide against midpoints, finish with the
       neighbour, time-outs to band search, then cal_fail.
     - bench ``logic`` (cases step_0p95, outside_bank, helper_timeout; planted fault
       band_search_reach_of_probe); bench ``model`` (``cold_lock_us`` on every band from the bank's law)
   * - R4
     - At the slow corner the control window needs a mean K_vco of 390 MHz/V while the loop assumed
       300; a single varactor spreads K_vco two to three times.
     - high
     - Window 0.25 V to vdd - 0.25 V, segmented varactor, lower filter zero, constant-g_m bias.
     - bench ``vco`` (K_vco at each lock point); model bandwidth rows (pending)
   * - R5
     - The relock budget left out the helper's quiet wait and settling, 1.6 to 2.4 us against 1.5.
     - high
     - Wake goes straight to the sampler with a boosted g_m code, helper only beyond DZ_f.
     - bench ``relock`` (pending)
   * - R6
     - Thin-oxide switches leak tens of nA onto VCTRL at 125 C, fast, drooping 0.4 V in 1 ms.
     - high
     - Thick-oxide isolation in standby, inner nodes held at VCTRL.
     - filter-node leakage bench (pending); ``leak_na`` of bench ``pfd`` at typical
   * - R7
     - Loss of REF stops CLK62, so a freeze held in CLK62 flops never happens.
     - medium
     - Watchdog in the FB4 domain with asynchronous clears; REF/4 from static kit flip-flops.
     - logic bench (pending); ``ref4`` uses static kit flip-flops
   * - R8
     - Lock judged from the raw REF edge never reaches 2 ps because the sampler's buffers offset the
       equilibrium by tens of ps; a sign test then reads the offset's sign.
     - high
     - Window comparator with sticky WIN; lock measured from the equilibrium each run finds; ten
       cycles from +3 ps and from -3 ps.
     - bench ``lock``
   * - R9
     - A ripple-only spur bench misses the sampler's modulation of the tank load (0.5 % gives
       -42 dBc).
     - high
     - Spur bench on the transistor oscillator with the sampler loop locked, dummy sampler in
       antiphase, load change under 0.1 %.
     - bench ``sampler`` (``load_change_ff``); spur bench (pending)
   * - R10
     - A whole-transistor settling run needs 1.6 to 3.3 hours a corner.
     - high
     - Separate settle, lock and step benches; carrier only where the sampler tracks; loop speed
       measured first.
     - benches ``settle`` and ``lock`` (CPU time recorded in ``doc/speed.md``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A divider restart resets only the swallow counter; the prescaler's free state puts FB 0 to 3
       oscillator cycles (up to 387 ps) late, outside DZ_f, so FLAG stays set in hand-over and the
       helper forces slips on wake.
     - high
     - presc45 has a reset (RSTN) released together with the swallow counter's on a REF edge
       (PRSTN from swallow).
     - bench ``divider`` (restart latency in oscillator cycles); hand-over from every prescaler
       state in the logic bench (pending)
   * - C2
     - A rate change during standby wakes into the old band; the helper drives VCTRL to a rail and
       neither wake nor hand-over has a time-out, so the part never locks and never reports cal_fail.
     - high
     - Wake and hand-over get a time-out to the helper state, whose own time-out reaches band search;
       a wake with a changed rate goes straight to band search.
     - logic cases (pending, listed)
   * - C3
     - sscp joins VCTRL with no standby isolation; its LV steering switch leaks about 5 nA at 125 C,
       fast, drooping VCTRL 87 mV in 1 ms.
     - high
     - sscp has a SLEEP port that turns its steering off. Its thick-oxide isolation switch was taken
       out again, because with 1.2 V of gate drive it sat near threshold and stretched the pump's
       charge into a 3 ns tail; the 0.3 um steering switches alone leak at most 38 pA onto VCTRL at
       125 C, fast (sampler note). fll_cp keeps thick-oxide devices on VCTRL. The leakage bench
       must include every block on VCTRL.
     - filter-node leakage bench (pending); sscp scratch leakage runs in the sampler note
   * - C4
     - The sticky WIN flag's polarity was undefined between the sampler and the logic, so one choice
       ends the boost or accepts lock early and the other never ends hand-over.
     - medium
     - WIN is set by any sample outside a stated window and held until WCLR; every condition reads
       WIN low.
     - bench ``sampler`` (window and flag); logic bench (pending)
   * - C5
     - The bandwidth budget leaned on a g_m code that nothing selects on a real part; a fit free to
       pick a code per corner hides a 1.8 MHz bandwidth.
     - high
     - One reset-default g_m code (011) at every corner and mismatch run; the spread is budgeted
       without trimming.
     - model bandwidth rows at every corner (pending)

Review of the first transistor loop
-----------------------------------

Held on the first landed loop (schematics, netlists, benches and notes), with short DC and transient
runs of the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A divider restart's first FB comes 1.9 to 2.2 ns after the releasing REF edge while the
       replica is 0.36 to 0.71 ns, so a hand-over with a restart never finishes and a wake with the
       helper on pumps about 140 fC a cycle.
     - high
     - No restart at hand-over. At wake the restart is preloaded so the first FB lands within about
       one oscillator cycle of the replica, and the logic pulses SLIP with the helper pump off.
     - bench ``settle`` (no restart in the sequence); bench ``lock`` records FB - REF; the preload,
       SLIP and the relock bench are pending (standby)
   * - R12
     - The hand-over came while FB sat 62 to 69 ps from the replica, outside DZ_h and inside DZ_f,
       so the helper pumped 2.4 uA on average unseen by FLAG; switching it off moved VCTRL 20 mV
       (+9 MHz), beyond the sampler's lock-in range, and the run slipped.
     - high
     - Sticky HACT beyond DZ_h; the helper state ends after HACT and FLAG stay clear for 64 REF
       cycles; make before break (sampler with g_m 111, then DZSEL high); helper kept at DZ_f in lock.
     - bench ``settle`` (the sequence and the moment each condition was met); bench ``pfd`` (HACT);
       bench ``logic`` and bench ``model`` (the hand-over run by the RTL on the model)
   * - R13
     - pfd_dz ran from the prescaler's enable; through a restart UP stayed high 6.3 ns, about 410 fC
       and a 0.59 V kick before any real comparison.
     - high
     - pfd_dz has its own enable (``pfd_en``) and stays in reset until the first FB edge after it
       rises.
     - bench ``pfd`` (no pulse before the first FB); relock bench pending
   * - R14
     - The tank amplitude followed the constant-g_m bias (0.22 to 0.41 V a side from -40 to 125 C),
       so K_ss·K_vco spread x0.75 to x1.6 against the x0.75 to x1.4 budget; benches fed an ideal
       50 uA and could not show it.
     - high
     - Benches take their currents from the bias cell; the tail reference sums the beta multiplier's
       current and a V_BE/R current.
     - corner work (pending): vco and sampler benches from the bias cell at both temperature ends
   * - R15
     - At ss, -40 C, 1.14 V the held common mode leaves the window source 0.19 V, the window shrinks
       to 42 mV against 24 to 47 mV of held offset, and WIN reads outside in a settled loop.
     - high
     - Lower held common mode, 0.25 V on the window source, window from a replica.
     - corner work (pending): sampler bench at the slow-cold crossing
   * - R16
     - The pump's standing current is +1.24/+0.19/-0.50 uA at VCTRL 0.25/0.6/0.89 V (ss, 125 C):
       0.64 fC a cycle against a 2.76 fC S-curve peak.
     - high
     - Cascoded pump legs, offset within 0.2 fC a cycle over the window.
     - corner work (pending): sampler bench at each rate's lock VCTRL, every corner
   * - R17
     - PUL's end and the comparator's precharge hang on REF's falling edge; at 43 % duty 9 of 16
       flags were wrong.
     - medium
     - Both timed from the sampling edge.
     - corner work (pending): sampler bench with 40 % and 60 % duty at slow
   * - R18
     - The prescaler, divider and buffer benches drove 0.5 to 0.6 V a side from 250 ohm where the
       tank gives 0.28 to 0.31 V from about 115 ohm.
     - high
     - Drive these benches at the corner's smallest tank swing through the tank's resistance.
     - corner work (pending): bench ``presc`` at slow, 125 C
   * - R19
     - With PRESET high VCTRL sat at 0.488 V against VMID 0.616 V, so the helper started about
       96 MHz off rather than 45 MHz.
     - medium
     - The cause is found and fixed in fll_cp; VCTRL within 10 mV of VMID at every corner.
     - bench ``pfd`` (``preset_error_mv``, VMID from the bias cell); bench ``settle`` prints it
   * - R20
     - The settling run departed from the product (sampler enabled with the pump, no varactor on
       VCTRL, light REF and FB wires) and cost 42 to 48 CPU minutes; pfd_dz held 328 of its 753 MOS
       devices; CI took 55 minutes.
     - high
     - The settle deck is ``pipwake.spice`` with only the oscillator and dividers behavioural; it
       stops once the phase has held 2 ps for 50 REF cycles; a lighter pfd_dz; fewer lock-bench runs.
     - bench ``settle`` (its deck and ``cpu_s``); bench ``lock`` (``cpu_s``); CI's printed wall time
       and CPU minutes; ``doc/speed.md``

Third and fourth reviews
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The model's helper pumps I_fll times the error beyond DZ_h (0.2 fC at DZ_h + 3 ps) where the
       cell holds its first pulse to about 400 ps (14 to 22 fC), and trips HACT and FLAG exactly at
       the dead zones; the model's helper parks at DZ_h with HACT set and never hands over. Its
       sampler pulls 21 to 39 % harder than the measured S-curve.
     - high
     - Each model block by its measured law: the helper's held charge past DZ_h, HACT and FLAG at
       their measured thresholds, the sampler's charge-against-phase curve, C2 as everything on
       VCTRL.
     - ``tests/test_timedomain.py`` (the helper's law, both signs; HACT and FLAG at their own
       thresholds; the sampler's curve); bench ``model`` and ``settle`` (the laws measured at the
       corner); ``make acquire`` (the model's helper-quiet time beside the transistors')
   * - R22
     - The step bench read overshoot and settling against the mean of its last tenth, still on the
       loop's slow real pole (about 0.44 us at typical): 9.5 % overshoot read as 8.2 %.
     - high
     - Both sides read against a final value fitted as a + b·exp(-t/tau) on the tail alone; bench
       ``step`` removed.
     - bench ``settle`` (``agree_settle_pct``, ``agree_overshoot_pct``); ``tests/test_measure.py``
       (a third-order response read on its tail, and the window mean that misses it)
   * - R23
     - The settling run stopped once a window's mean held 2 ps, 2 ps from the true equilibrium, so
       settle_us read 0.21 us after the hand-over against a true 0.52 us; the helper's pulses were
       counted over 8 REF cycles.
     - high
     - settle_us read against the tail fit; the run lasts 1.25 us after the hand-over and at least
       100 REF cycles after the g_m return, over which the helper's pulses are counted.
     - bench ``settle`` (``settle_us``, ``helper_pulses``, ``counted_cycles``)
   * - R24
     - CI took 81 minutes of wall and 526 CPU minutes, led by the settling run's 3.5 us of
       acquisition at 17 CPU minutes a microsecond, the step bench and the lock bench.
     - high
     - The settling run in CI starts at the hand-over and serves the settling and agreement rows in
       one transistor run; the acquisition is ``make acquire``; every bench prints ``cpu_s``.
     - ``.ci/run`` (wall time and CPU minutes); ``doc/speed.md``
   * - R25
     - A tail fit started before the overshoot takes the trough for the final value (overshoot read
       under 1 %).
     - high
     - The fit runs from twice the peak's time to the end and is accepted only with tau within 30 %
       of the linear loop's slow pole and its residual within twice the record's noise floor. In
       the settling run tau is the slow mode's, read on the filter's integrating node NZ, whose tail
       stands clear of the wander that scatters the phase tail's own tau (settling note).
     - ``tests/test_measure.py`` (a wrong pole, a ringing tail and a short record refused; a mode
       read and flagged); ``tests/test_settle.py``; bench ``settle``
   * - R26
     - The budgets could not hold: the plan's own lines summed over its total, the mismatch rows and
       the fault reruns were left out, and a lock run with the helper at DZ_f would pump 120 fC a
       cycle with FB 1.1 to 1.7 ns off.
     - medium
     - Budgets from measured figures (about 400 CPU minutes and 60 minutes of wall on 8 cores); the
       lock bench keeps the helper off; the specification's 30 minutes recorded as out of reach.
     - ``doc/speed.md``; ``signoff/pending`` (``ci_wall``); bench ``lock`` (``cpu_s``)
   * - R27
     - A settling run started at the sampler's own rest never reads HACT or WIN, so two met rows
       could no longer fail; at fast one held helper pulse from DZ_h lands only 1 to 3 ps inside
       HACT's threshold.
     - high
     - The settling run starts in the state the helper leaves (HACT and FLAG clear, FB at the
       helper's rest, the largest frequency error the 64-cycle rule admits, g_m 111 at the
       hand-over) and runs make-before-break, the WIN hold and the g_m return on transistors; a pfd
       row holds HACT's threshold 3 ps inside where one held pulse lands.
     - bench ``settle``; bench ``pfd`` (``hact_margin_*``)
   * - R28
     - The vco bench's curve is not the product's: the whole loop runs 23 to 29 MHz below the
       oscillator alone, so the band rows, the model's K_vco and lock voltage and the settling
       deck's oscillator start from the wrong curve.
     - high
     - The vco bench biases and loads the tank as the product does (bias cell, REF running, the
       prescaler dividing, wire loads), long enough for the amplitude to settle; its curve within
       5 MHz of the whole loop's.
     - bench ``vco`` (the product's netlist around the tank); bench ``lock`` (``loop_offset_mhz``)

Fifth review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - At 7.75 GHz with 115 MHz steps, band 3 66 MHz fast and band 4 49 MHz slow: band 3 counts
       exactly on the midpoint (514), the search goes to the faster half, the neighbour step reaches
       only band 3 again and band 4 is never counted.
     - high
     - A count at or above the midpoint goes to the slower half, which the neighbour step can undo.
     - unit testbench and bench ``logic`` (cases beyond_midpoint_62 and beyond_midpoint_66; both
       keep band 3 with the old comparison)
   * - R30
     - OUT_EN or PRESC_EN tied low passes both logic benches; in the product there is then no
       output clock, or every search counts 0 and ends in cal_fail.
     - high
     - The unit testbench's stand-in divides only with PRESC_EN high and checks OUT_EN against
       LOCKED on every CLK62 edge; the model's divider stops with PRESC_EN low, and bench ``logic``
       fails a case where OUT_EN differs from LOCKED.
     - ``tests/test_logic.py`` (``tests/faults/out_en_tied_low.patch``,
       ``presc_en_tied_low.patch``: 11 and 13 of 14 cases fail); bench ``logic``
   * - R31
     - The watchdog's freeze lasts two CLK62 edges past reset and is latched into STATUS.lor, so
       STATUS reads 0000_0100 after every reset.
     - medium
     - LOR is latched only outside the reset state.
     - reset test (``reset_status_errors``, 8 of 8 resets before the fix, 0 after)
   * - R32
     - Bench ``logic``'s two cold starts repeat the first 16 µs of its rate-change and slip cases.
     - low
     - Both cold starts are judged on the first 16 µs of those cases.
     - bench ``logic`` (``cpu_s``)
   * - R33
     - signoff starts its runs in the order of the locked rows, which put the block and model benches
       first, so the three settling runs started 9th to 11th; benches ran two or three ngspice side
       by side, 17 to 20 shared the 8 cores, and the clean-clone CI of deda2f6 took 7927 s against
       the landing's 7200 s.
     - high
     - The locked rows put the settling, lock and model rows first; every bench runs its ngspice
       runs one after another, so signoff's 8 slots are the 8 cores.
     - ``.ci/run`` (wall, CPU minutes and the most ngspice at once); ``doc/speed.md``
   * - R34
     - The settling run from the hand-over needs 2.4 us of loop at typical (a start near the
       sampler's unstable zero, the 32-cycle WIN hold, 1 us after the g_m return), and at slow the
       g_m return's kick leaves a tail whose tau misses the slow pole, so the agreement rows are never
       printed there.
     - high
     - The settling run in CI starts in the locked configuration from preset codes and voltages with
       a 0.2 T_vco phase error; the model replays the same start. The hand-over on transistors stays
       in ``make acquire``.
     - bench ``settle`` at every corner
   * - R35
     - No circuit fault moves a model row, and bench model took 32 to 36 CPU minutes a corner, so a
       fault on it would cost 100.
     - medium
     - Bench model measures only what its rows need, one ngspice at a time, within 15 CPU minutes a
       corner; the sscp fault is judged by a model row at one corner (R37).
     - the sscp fault in CI; bench model's ``cpu_s``
   * - R36
     - A 1.0 us settling run leaves the tail fit 1.1 to 1.4 slow taus, and with the transistor
       record's wander the free tau misses its bound in about half the trials at slow and fast.
     - high
     - The settling run lasts 1.5 us at every corner; the tail fit and its acceptance stay as R25
       sets them.
     - bench ``settle`` at every corner
   * - R37
     - The planted faults run after every bench run has ended, on 2 cores each, so a fault on a model
       row at every corner reruns bench model three times after the spec phase.
     - medium
     - The model fault is judged on the project row ``bandwidth_max_slow`` (the locked limit, slow
       alone), so it reruns one model run; the budget is written as the spec phase plus the fault
       phase.
     - ``.ci/run``'s printed wall; the sscp fault
   * - R38
     - Several budgets sat far below the measured CPU (bench model 26 to 35 CPU minutes against 10,
       vco 10 to 11.5 against 5, the settling run 32 against 25, the faults 94 against 40).
     - medium
     - Budgets restated from the measured figures: settle 40, lock 25, model 15, vco 8, pfd 10,
       sampler 6, divider 3 CPU minutes a corner; each bench prints ``cpu_s``.
     - ``doc/speed.md``'s table from one clean-clone CI; ``signoff/pending`` for the budgets missed
   * - R39
     - At the 128-cycle WIN hold the hand-over timed out at 188 cycles, so a pull-in of 0.8 µs
       left 2 cycles; the model tied WIN low and no bench read it.
     - high
     - The time-out is the WIN hold plus 100 cycles of pull-in plus the watcher's 16 cycles of
       delay; the model raises WIN from its sampled phase against the window of bench
       ``sampler``.
     - unit testbench (win_hold_100, handover_timeout); bench ``logic`` (win_hold); bench
       ``model`` (``cold_lock_us`` with WIN)
