# presc45: CML 4/5 dual-modulus prescaler

## Design

The prescaler is a synchronous divide-by-4/5 of three CML master-slave flip-flops clocked
together from the tank. Each master latch is a single-level OR gate (its inputs against a
reference half a swing below VCC), so every flip-flop input carries exactly one gate and the
critical path is no longer than that of a plain divide-by-2:

- D1 = NOR(Q2, Q3, RESET)
- D2 = Q1 and not RESET
- D3 = Q2 and MC and not RESET

With MC low, Q3 stays low and (Q1, Q2) counts 00, 10, 11, 01 (divide by 4). With MC high, the
state 001 is inserted after 011 (divide by 5). Every unused state returns to the loop within two
cycles. OUT is the complement of Q1, so it rises on the very input edge at which the modulus
decision for the coming output period is taken.

The tank drives two npn emitter followers through a capacitive divider (50 fF series, 120 fF to
VCC), so the follower bases see 0.28 of the tank swing around VCC - 0.35 V. The followers drive
the clock pairs of all six latches directly. Latches run at 300 µA with 850 Ω loads (255 mV
swing). RSTN enters through a thick-oxide cascoded nMOS switch that pulls a CML load from VCC.
MC and its local inverse drive the bases of an npn pair that steers a 300 µA sink between the
modulus load and VCC (see "MC input" below). OUT leaves through followers and a second V_BE
(gates near 0.7 V), an nMOS differential amplifier with a pMOS mirror, and two inverters. Every
current is mirrored from the 50 µA at IB (npn diode, IB pin at 0.67 to 0.83 V). EN low pulls the
mirror line to VSS, so every tail turns off and OUT is held high.

| port | direction | level | function |
|---|---|---|---|
| INP, INN | in | tank, DC at VCC, 0.5 to 0.7 V peak a side | clock, AC coupled |
| MC | in | 1.2 V CMOS | high: divide by 5 |
| RSTN | in | 1.2 V CMOS, active low | holds state 000, OUT high |
| OUT | out | 1.2 V CMOS | input / 4 or / 5 |
| EN | in | 1.2 V CMOS | low: every tail off |
| IB | in | 50 µA into the pin | bias |
| VCC, VDD, VSS | supply | 2.5 V, 1.2 V, ground | |

The tank sees about 36 fF a side (the coupling capacitor in series with the shunt and follower),
constant over the division states to first order.

## MC and RSTN timing

- MC is sampled once per output period. A change of MC must reach the MC pin no later than
  175 ps (slow corner, 9 GHz) or 326 ps (typical, 7.75 GHz) after an OUT rising edge; it then
  sets the length of the output period that begins at the next OUT rising edge. With the npn MC
  input (below) a rising MC may arrive up to 211 ps (slow, 9 GHz) or 302 ps (slow, 7.75 GHz)
  after OUT, and a falling MC up to 535 ps (slow, 7.75 GHz, after a divide-by-5 period). A swallow counter
  clocked on OUT rising edges therefore sees no extra period of latency.
- While RSTN is low the state is 000 and OUT is high. The input edge that captures the release
  moves the state to 100 and OUT falls. OUT rises on the third input edge after the capturing one,
  for both moduli, plus the CML-to-CMOS delay (163 ps typical, about 210 ps slow at 9 GHz). With
  the release swept over a whole input cycle at typical, 9 GHz, the first OUT rising edge stayed on
  the same input edge, 5.1 to 6.0 input periods after RSTN crossed VDD/2. The bench prints the
  number of input rising edges between the RSTN crossing and the first OUT rising edge at its
  release phase.

## Results (bench presc, schematic)

9 GHz, 0.5 V peak a side from 250 Ω, OUT loaded by 3 fF plus a 12 fF wire estimate. The ratio is
counted over 32 output periods from the 12th output edge after release. CPU time is one run of
the deck (both moduli), single thread.

| figure | slow | typical | fast |
|---|---|---|---|
| ratio4 | 3.99995 | 4.00000 | 4.00000 |
| ratio5 | 4.99997 | 5.00000 | 4.99999 |
| first_edge_cycles4, first_edge_cycles5 | 7, 7 | 5, 5 | 5, 5 |
| i_vcc_ma | 2.71 | 3.09 | 3.21 |
| CPU a run | 49 s | 51 s | 56 s |

The eight mismatch samples of the slow corner all divide by 5 (signoff, schematic). Further
runs of the same deck, schematic:

- 7.75 GHz, typical: ratio4 3.99999, ratio5 4.99999.
- 11 GHz, slow: ratio4 3.99987, ratio5 4.99992 (the residue is the OUT stage still settling).
- 0.3 V peak a side, 9 GHz, slow: ratio4 3.99997, ratio5 4.99998.
- Largest npn stress with 0.7 V peak a side (typical 7.75 GHz, fast 9 GHz) and 0.5 V (slow):
  forward V_BC 0.398 V, V_CE 1.34 V, reverse V_BE 0.82 V; largest LV MOS terminal difference 1.31 V.
  The V_BC peaks are clock ripple on the latch outputs, a few picoseconds each cycle.

The bench now drives the prescaler as the product does: 0.25 V peak a side, the tank's smallest
swing of the three corners (the vco bench's lowest point, 504 mV differential peak at typical),
behind the tank's own resistance (115 ohm a side), with IB from the bias cell (IBPRE; the cell on a
VCC source of its own, so i_vcc_ma stays the prescaler's). Bench presc at slow on the tree of
78ddcb3 with this drive: ratio4 3.99998, ratio5 4.99998, first edge 7 and 7 input cycles, i_vcc_ma
3.17 (the bias cell gives more than 50 uA at 125 C), 72 to 80 CPU s a run; the eight mismatch
samples (bias cell and prescaler) all divide by 4 and 5, with i_vcc_ma from 2.99 to 3.51.

VDD draws a further 0.49 mA at typical (bias mirror, amplifier, inverters), so the block takes
8.3 mW at typical against the 8 mW budget.

With EN low, VCC draws 7 to 18 µA over the corners, VDD under 1 µA, and OUT sits at VDD. The tail
sinks then see up to 2.6 V V_CE with their bases held at VSS by the enable switch, which the
base-driven rule allows. No LV MOS sees more than 1.27 V.

## Design failures

- We first took the tank straight onto the follower bases. Forward V_BC of the followers reached
  the tank amplitude (0.5 to 0.7 V), because the tank swings above the collector supply. The fix
  was AC coupling with base bias at VCC - 0.35 V.
- With 0.65 of the tank swing at the clock pairs, the common-mode ripple of a sine clock (twice the
  input frequency) swung the tail nodes by 0.17 V. The tail capacitance turned that into a current
  as large as the tail current, so the latch outputs rang by 0.15 V and forward V_BC reached
  0.55 V. The fix was a divider of 0.28 and a smaller swing (850 Ω at 300 µA). The slow corner
  still divides with 0.3 V peak a side.
- The static CML nodes for RESET and MC (4.8 kΩ loads) were kicked by the OR-input bases by
  ±90 mV, leaving 20 mV to the reference. The fix was lower loads and hold capacitors.
- The thick-oxide cascode of the MC and RSTN switches was too narrow, which left the nMOS sink
  below it in triode and the swing at 240 mV. The cascode was widened fivefold.
- The pMOS diode of the CMOS bias line (4/1 µm) dropped 0.9 V and saturated the npn feeding it. It
  became 10/0.5 µm.
- The sinks behind the reference and the follower bias had V_CE up to 2.3 V, and 1.65 V at the
  fast corner after a first series resistor. Series rppd of 28 kΩ and 24 kΩ hold them under 1.4 V.
- OUT was first the complement of Q2. The modulus decision then came three input cycles after the
  internal OUT edge, which, after the 210 ps OUT delay, left the swallow counter almost nothing at
  9 GHz, slow. Taking OUT from Q1 moves the decision onto the OUT edge itself and gives MC a whole
  output period.
- Even then MC had to reach the pin within 84 ps of OUT (slow, 9 GHz), because the MC node had a
  2.4 kΩ load with 55 fF. An 850 Ω load at 300 µA with 10 fF raised that to 175 ps.
- The ratio counted from the second output edge after release read 4.0005 at the fast corner. The
  OUT amplifier's delay settles over about ten output periods after release, so the count starts at
  the 12th edge.
- A 7.75 GHz run of the deck ran out of simulated time in the modulus-5 run and printed a negative
  ratio. The deck clears every measured value before each run, so a failed measure gives a wrong
  figure that fails its row, never the previous run's value.

## MC input (revised for the divider's MC margin)

The divider had too little MC margin at the slow corner (doc/notes/divider.md). Its cause was
here: MC switched a 300 µA sink on and off through an 8 µm switch under a 40 µm thick-oxide
cascode. With the switch off, the sink drain sat at VSS and the stack node floated, so the switch
drew no current until MC was near 0.95 V, and its 8 µm gate slowed MC's own edge (177 ps 10-90 %
from a sg13g2_buf_1 at slow). MC to the modulus node took 137 ps at slow.

Now MC and a local inverse (1 µm / 2 µm inverter, low threshold so that mc_bar falls early as MC
rises) drive the bases of an npn pair. The pair steers the same 300 µA sink between the modulus
load (850 Ω, unchanged) and VCC, so the sink never turns off and the tail waits only for the bases
to cross. The MC pin now loads about 4 fF. The npn bases are driven from CMOS outputs, so their
V_CE of up to 2.3 V (fast) is within the base-driven rule; reverse V_BE stays under 0.45 V.

MC aperture, presc45 alone, 7.75 GHz, 0.6 V peak a side, MC from a sg13g2_buf_1 into 5 fF,
swept in 20 ps steps (scratch deck, schematic). Times are from the OUT rising edge to MC at the
pin; MC later than this moves the modulus change one output period later:

| | slow, old input | slow, new input | fast, new input |
|---|---|---|---|
| MC rising (after a divide-by-4 period) | 245 ps | 302 ps | 445 ps |
| MC falling (after a divide-by-5 period) | | 535 ps | 622 ps |

At 9 GHz, slow, the rising aperture moved from 165 ps to 211 ps by the same sweep. The sink current
now flows in both moduli, so VCC draws 0.3 mA more while dividing by 4 than before (0.75 mW);
the bench's i_vcc_ma (modulus 5) is unchanged, and the block takes 8.3 mW in both moduli.

Figures after the change (bench presc, schematic, through signoff; the run at each corner also
ran eight mismatch samples, and CPU is the whole signoff run):

| figure | slow | typical | fast |
|---|---|---|---|
| ratio4 | 3.99995 | 4.00000 | 4.00000 |
| ratio5 | 4.99997 | 5.00000 | 5.00000 |
| first_edge_cycles4, first_edge_cycles5 | 7, 7 | 5, 5 | 5, 5 |
| i_vcc_ma | 2.77 | 3.11 | 3.21 |
| mismatch samples, ratio5 | 4.9999 to 5 | 5 | 5 |
| CPU, nine runs | 511 s | 494 s | 538 s |

## Design failures (MC input)

- A first retry kept nMOS switches: local inverters, a complementary pair of 4 µm switches and npn
  cascodes. MC to the modulus node became slower, 179 ps at slow. The inverters are weak at ss,
  125 C, 1.14 V (230 µA/µm nMOS at full gate), the switches opened before they closed, and the
  emitter of the off cascode floated 0.45 V up and had to be pulled back first. The fix was the
  npn pair above, driven straight from MC and one inverter.
- Taking OUT from the master latch (D1 bar) instead of Q1 bar moves the decision half an input
  cycle later against OUT. At slow it added 43 ps of MC margin, but at fast a falling MC then had
  only about 80 ps before the decision of the period already running. We kept Q1 bar.

## Planted fault

Signoff plants `tests/faults/presc_mc_steering_swapped.patch` in a copy of the project: the bases of
the MC steering pair are swapped, so the sink current loads modulus_bar while MC is low. The
prescaler then divides by 5 with MC low and by 4 with MC high. Applied by hand to a copy of the
tree at 77566f0, bench presc at slow read ratio4 4.99997 and ratio5 3.99996, and every one of the 8
mismatch samples divided by 4 with MC high, so rows presc_div4_9g, presc_div5_9g and
presc_div5_mismatch all missed (about 2.7 minutes of wall with the samples).

We first tried the MC latch (master3) clocked on the slave's phase. That copy still divided by 4
and 5 at 9 GHz, slow, and only one of the 8 mismatch samples missed (4.9751), so it was not kept as
the planted fault.

## Open

- The MC window (175 ps at slow, 9 GHz) must be met by the swallow counter's OUT-to-MC delay,
  including its sg13g2_buf_1. At the real 7.75 GHz it is 326 ps at typical. A faster OUT stage
  would widen it.
  Now 211 ps at slow, 9 GHz, and 302 ps at slow, 7.75 GHz; the swallow counter's MC arrives
  140 ps (rising) and 197 ps (falling) after OUT at slow.
- At fast, the mismatch samples of bench presc put the first OUT edge 4 or 5 input edges after the
  release (nominal 5). The RSTN input did not change; the reset aperture is still not located.
- The first-edge count depends on the release phase against the tank, which the loop fixes in
  lock. The reset aperture, where the capturing edge moves by one input cycle, was not located.
- The block is a schematic. Layout and extraction follow.
