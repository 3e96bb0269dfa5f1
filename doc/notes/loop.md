# Whole transistor loop: design notes

The loop netlist (`netlists/pipwake.spice`) holds every analog block in transistors, the coil model,
and a kit buffer on every logic input. The bench `lock` runs it at typical: it finds the control
voltage for 7.75 GHz with the pumps off, sweeps the REF phase over one oscillator period with the
sampler's pump on to find the stable zero of the pump charge, and then runs ten REF cycles started at
that equilibrium, 3 ps after it and 3 ps before it.

## Failures, causes and fixes

- The operating point of the whole loop failed in gmin and source stepping, although each block's own
  bench converged. A node in the divider floats at DC while REF is low. The lock bench now sets a
  1 Gohm shunt on every node (`rshunt`), which converged at once. It leaks 0.7 nA from VCTRL, under
  0.03 fC over the judged cycles. Finding the floating node and giving it a DC path is still open.
- The filter charge read at one instant wandered by several fC from cycle to cycle. VCTRL carries a
  few mV of ripple at the oscillator's harmonics through the varactor gates, so C2's charge at an
  instant is off by up to 8 fC. The bench now averages the charge over two oscillator periods.
- After start-up the filter charge drifted by about 0.2 uA for tens of ns with the pumps off. The
  varactor's average charge changes as the tank amplitude builds, and C2 re-settles through R1 with
  a 20 ns time constant. Each judged run now subtracts the same quantity from a pumps-off reference
  run that shares its start.
- With the first sampler cut, the pump charge never crossed zero over the REF phase in the loop
  (peak 0.34 fC against an offset of -0.43 fC). The sampler had been designed for 0.6 V a side on the
  tank, and the oscillator gives 0.29 V. The sampler was reworked for the real swing (sampler note);
  the loop then showed a clean S-curve of 2.1 fC peak with an offset of -0.09 fC.
- The oscillator bench failed with the reworked sampler on the tank: the frequency moved 5 MHz
  between the two halves of its short record, because the sampler tracked inside the record. The
  bench now holds REF low, so the sampler stays in hold and its load is constant.
- The first sign test failed (both runs gave positive charge). The pump's enable injects about
  1.5 fC in the first cycle and about 0.5 fC a cycle for several more, larger than the 0.3 fC a cycle
  that a 3 ps error gives. The same transient also moved the equilibrium fitted from the sweep by
  2.6 ps. The sweep now leaves out the first cycle after the enable, and the sign test takes the
  charge beyond that of a third run started at the equilibrium.
- At the slow corner (CI run of bench lock) the corrections had the right signs (+3.67 fC for the
  +3 ps start, -3.63 fC for -3 ps) but sign_ok and count_err failed. The equilibrium there lies
  1.3 ps after a rising crossing, so the -3 ps start fell in the previous oscillator cycle. The bench
  measures the REF phase from the preceding rise, in 0 to 2 pi, so it read that start as +126 ps.
  The count of rising crossings between REF edges also flips when an edge sits on a crossing. Fix,
  not yet run: wrap the phase error into half a period either side, and count the crossings of the
  sense that lies farther from the REF edge. The rows stay pending until that run.
- Every kit buffer on a logic input of `netlists/pipwake.spice` had its output net named as its
  input port in lower case (`xbuf_fll fll_en FLL_EN`). ngspice folds case, so each buffer drove its
  own input and the blocks saw the bench's logic sources directly, through whatever resistance the
  bench put in series. The buffered nets now carry the suffix `_buf`. A scan of every cell's netlist
  for nets that differ only in case found one more pair, in pfd_dz (pfd note). Lock-bench figures
  recorded before this change come from the loop with the buffers shorted.
