Design review
=============

The plan was reviewed twice before and during the first transistor work, by reading and hand
calculation. Each row gives the failing case, its severity, the fix taken into the design (or the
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
     - logic bench (pending)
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
