# Sampling phase detector and sub-sampling pump

## Design

The sampler AC-couples each tank node through 30 fF (cap_cmim) onto a 50 fF node biased at VCM
through 20 kohm of rppd. The 1:3.6 divider puts about 0.16 V peak a side into the 1.2 V domain and
loads the tank with about 24 fF a side. An 8 um LV nMOS switch tracks that node onto a 20 fF hold
cap during a window of about 170 ps that opens on the REF edge and closes about 450 ps after REF at
the spd pin. A dummy switch with its own 20 fF cap and a matching follower gate tracks the same node
in antiphase, so the tank sees the same load in track and in hold. The dummy closes about 20 ps after
the sample is taken, so its charge never reaches the hold cap. Own-well pMOS source followers at 20 uA
buffer the hold nodes onto SP and SN.

PUL comes from two bias-starved delays fed from IB. The first one gives the pump mirrors about
400 ps to settle after the sample, and the second sets T_p. The window comparators are two StrongARM
latches comparing SP with SN + V_w and SN with SP + V_w. Each V_w is the 20 uA follower current in
4.5 kohm of rppd between SPH and SP (or SNH and SN). The latches decide 200 ps after PUL ends, so
their kickback does not reach the pump. A kit flip-flop holds the sticky flag.

| port | dir | function |
|---|---|---|
| TP, TN | in | tank nodes, DC at VCC |
| REF | in | 250 MHz CMOS, sampled on its rising edge |
| SP, SN | out | held tank voltage, common mode about 0.6 V |
| PUL | out | pump pulse, CMOS, starts about 450 ps after the sample |
| WIN | out | high once any sample since the last clear had abs(SP - SN) > V_w |
| WCLR | in | high clears WIN (asynchronous) |
| EN | in | low: no sampling, no PUL, WIN held |
| IB | in | 50 uA from the bias block, into a 4/1 um nMOS diode |
| VCC, VDD, VSS | supply | VCC is not used inside (the tank is AC-coupled) |

WIN window: V_w = 76 mV (typical, schematic, 73 to 81 mV over the corners), about a third of the
measured A_s. The flag is taken
300 ps after REF falls, while the latches still hold their decision. WIN goes high when a sample
falls outside, and stays high until WCLR.

The pump is a degenerated nMOS pair (40 kohm rppd between the sources, 10 uA a side) on pMOS mirror
loads. Output legs of 1/20 of the mirror take the left current and, through an nMOS mirror, the
right current. Seven legs are fixed, and G0, G1 and G2 add 1, 2 and 5 legs. The code then gives
x0.7, 0.8, 0.9, 1.0, 1.2, 1.3, 1.4 and 1.5, with 011 = x1.0. The output is steered onto an inner node
during PUL, and otherwise into a dump node. A rail-to-rail unity-gain buffer holds the dump node at
VCTRL. The inner node reaches VCTRL through a thick-oxide transmission gate (100 um sg13_hv_nmos and
sg13_hv_pmos, the pMOS well on the inner node). With SLEEP high that gate opens, the inner node is
tied to the dump node, and the pump stops.

| port | dir | function |
|---|---|---|
| SP, SN | in | from spd |
| PUL | in | from spd |
| VCTRL | inout | loop filter node, current into it when SP > SN during PUL |
| G0, G1, G2 | in | g_m code, reset default 011 |
| EN | in | low: pump off, output steered to the dump node |
| SLEEP | in | high: VCTRL isolated by the thick-oxide gate, pump off |
| IB | in | 50 uA |

## Results

Bench sampler (benches/sampler.py): 7.75 GHz at 0.6 V peak a side, through 250 ohm a side. REF comes
through a kit buffer, and its delay steps by T_osc/16 every two REF cycles. The second cycle of each
step is measured, with WCLR pulsed 0.6 ns before its edge. The loop filter is R1, C1 and C2, with C1
held near 0.6 V through 10 kohm. Pump charge is the integral of the current into VCTRL over the
measured cycle. This equals the change of C1 V(c1) + C2 V(vctrl) plus the small current in the
holding resistor. The run starts from a supply ramp, without a DC point. All figures are from the
schematic at code 011, one run a corner through signoff sim.

| figure | typical | slow | fast |
|---|---|---|---|
| as_mv (held amplitude) | 236 | 285 | 275 |
| kss_ua_per_rad | 0.46 | 0.41 | 0.58 |
| gm_us | 17.7 | 15.0 | 25.3 |
| tp_ps | 425 | 438 | 395 |
| win_mv | 75.6 | 81.3 | 72.7 |
| win_errors (flag against abs(v) > V_w, 15 mV guard) | 0 | 0 | 0 |
| offset_ps (REF edge to tank crossing at zero pump charge) | 431 | 604 | 308 |
| sample_delay_ps (REF edge to sampling edge) | 454 | 639 | 329 |
| load_change_ff (track minus hold, a side) | -0.03 | -0.07 | 0.25 |
| load on the tank, a side (fF) | 23.8 | 25.9 | 21.7 |
| p_spd_mw (including the 50 uA of IB) | 0.32 | 0.29 | 0.36 |
| p_sscp_mw (including IB) | 0.12 | 0.11 | 0.13 |
| CPU (s) | 265 | 264 | 265 |

The load change comes from a least-squares fit of i = C dv/dt + G v to the tank pin current. One fit
is made over each track window and another over an equal span in hold. The largest difference is
0.25 fF (fast), which is 0.018 % of 1.4 pF. The charge kicks at the switch edges are left out of both
fits. The spur bench has to show them.

In sleep, with VCTRL held at 0.25, 0.6 and 0.95 V, the VCTRL pin carries 35, 1.5 and 64 pA (schematic,
fast process at 125 C, scratch deck, not a committed bench). With SLEEP low and PUL low, the
thin-oxide steering switch faces VCTRL, and the same deck gives 0.1 to 0.5 nA.

## Failures, causes and fixes

- The track window collapsed to a 21 ps, 0.6 V pulse. The kit NAND drove the switch drivers through
  an always-on pass gate, and that pass gate handed the 9 um driver gate load to the cell. We put a
  3/1.5 um inverter after the NAND and split the main and dummy paths after it.
- Both window comparators reported "outside" for equal inputs. Kickback reached the SPH and SNH inputs
  through the window resistors, so it was larger there than on SP and SN. We put 20 fF across each
  window resistor, used 1 um input pairs, and moved the decision to after PUL.
- PUL started before the sample was taken. The switch drivers put about 150 ps between the tapped
  "sampled" edge and the real sampling edge. PUL now starts from a first starved delay, about 450 ps
  after the sample.
- Comparator kickback at the end of PUL reached VCTRL while the sscp steering gate was still closing.
  The comparator clock now comes five buffers (200 ps) after PUL ends.
- WIN never set. The flip-flop clock came 100 ps after the comparator clock, and the latches take
  about 250 ps to resolve. The flip-flop is now clocked two buffers after the reset edge of the first
  starved delay, about 450 ps after REF falls, while the latches still hold.
- The 10/20 um thick-oxide gate had a dead zone mid-window. With 1.2 V gate drive and a thick-oxide
  threshold near 0.7 V, both halves sit near threshold at VCTRL = 0.6 V. The inner node lagged VCTRL by
  40 mV, and the pump charge leaked in over the whole cycle. We use 100 um devices and put the pMOS
  well on the inner node, which removes its body effect. The inner node now follows VCTRL within
  0.5 mV.
- The dump buffer lost the headroom of both tails mid-window at 5 uA. Tails are now 10 uA and the
  pairs and loads are wide. The remaining error is +10 mV at 0.25 V and -26 mV at 0.95 V, because the
  buffer also carries the legs' imbalance current.
- Bench: ngspice ignored .ic on the filter when it solved the DC point, which put VCTRL at the pump's
  own balance of 0.45 V. C1 is now also held at 0.6 V through 10 kohm, and the charge is taken from
  the ammeter.
- Bench: the DC point failed at the slow corner, and node sets that fixed slow broke fast. With REF
  low, the hold nodes float. The run now starts from a 1 ns supply ramp with uic, with the filter
  caps' inner nodes set by .ic as well (the first try left them at 0 V).
- Bench: WIN was read 0.7 ns after REF fell, which is before the flag clock at the slow corner. It is
  now read 3.3 ns after the edge, and WCLR follows at 3.4 ns.
- Bench: with one REF cycle a step, the charge depended on the previous step's sample (a hysteresis of
  about 0.7 fC between the rising and falling branches). Two cycles a step halve it, at 265 s a
  corner. Three REF cycles a step at about 6.5 ms a time step would have taken 12 minutes.

## Open

- K_ss is 0.46 uA/rad at typical against 0.62, and spans 0.41 to 0.58 over the corners. A_s is 236 mV
  against 300, and g_m is 15 to 25 uS against 21. The g_m spread over corners is wider than the loop's
  spread budget.
- The pump charge per cycle has an offset of about -0.7 fC with the held voltage at zero, so the
  charge crosses zero at a held voltage of about +110 mV (typical). A loop would lock about 28 degrees
  from the tank crossing, where the slope is lower. Some memory of the previous sample is left. We
  suspect the pump mirrors (30 um^2 of pMOS gate at 10 uA, time constant near 0.8 ns) and the extra
  mirror in the nMOS path. Together they turn the
  common-mode step at each sample into a differential current during PUL. Next: smaller, faster mirror
  units, PUL later in the cycle, and the coupling divider set for 300 mV.
- The legs are unbalanced by about 0.6 uA at VCTRL = 0.6 V, and more near the window edges, because
  the pMOS legs lose headroom.
- The sampling edge is about 450 ps after REF through ten gates. The path is only a static offset,
  but its spread over corners moves the static phase.
