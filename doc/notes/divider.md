# Divider: presc45 + swallow, div4, ref4

## What was built

- `swallow` (cells/swallow.sch), ports CK ASEL RSTN REF FB MC PRSTN VDD VSS. The program counter is a
  four-flop TSPC Johnson ring with a NOR feedback: seven states s0 = 0000 … s6 = 0001. Since N is fixed,
  the swallow counter shares the ring's state. Its own TSPC flop stores MC next = QB2·QB1·(QB0 + ASEL),
  so MC is high in s0, s1 (A = 2) or s0, s1, s2 (A = 3), and MC comes straight from a flop through one
  inverter. RSTN clears two kit flops (sg13g2_dfrbp_1) clocked by REF. Its release reaches PRSTN on the
  second REF rising edge, PRSTN holds the ring, the MC flop and presc45 (through RSTN), and a NAND holds
  the ring's clock low until PRSTN rises.
- FB is Q3, a square wave. It is high in s4, s5 and s6, which are all divide-by-4 cycles, so it is high
  for 12 of the M input cycles: 38.7 % duty at M = 31, 40.0 % at M = 30. FB rises once every M input
  cycles, and its rising edge marks the end of a count.
- `div4` (cells/div4.sch): a two-flop TSPC Johnson ring on FB. (S1, S0) runs 00, 01, 11, 10 (Gray
  code, so the bits can be read asynchronously) and Q = NOT S1 rises as the count wraps to 0. RSTN
  holds it at 00, with the clock gated low.
- `ref4` (cells/ref4.sch): a two-flop Johnson ring of sg13g2_dfrbp_1 on REF with 50 % duty, through
  sg13g2_buf_4. The static flops keep their state through a stopped REF.
- `netlists/divider.spice`: `.subckt divider INP INN ASEL RSTN REF FB MC EN IB VCC VDD VSS`. It
  contains presc45 and swallow, with PRSTN wired to presc45 RSTN and wire estimates on CK, MC, PRSTN
  and FB.

## Figures (bench divider, schematic)

| figure | typical | slow | fast |
|---|---|---|---|
| ratio31 (7.75 GHz, ASEL high) | 31 | 31 | 31 |
| ratio30 (7.50 GHz, ASEL low) | 30 | 30 | 30 |
| restart_latency_ps, 7.75 / 7.50 GHz | 2494 / 2446 | 2923 / 2885 | 2263 / 2210 |
| restart_latency_cycles, 7.75 / 7.50 GHz | 19.33 / 18.35 | 22.65 / 21.64 | 17.54 / 16.57 |
| fb_latency_ps, 7.75 / 7.50 GHz | 493 / 492 | not read † | 377 / 376 |
| fb_latency_cycles, 7.75 / 7.50 GHz | 3.82 / 3.69 | not read † | 2.92 / 2.82 |
| window_count_slips | 0 | 2 | 0 |
| fb_duty_pct, 7.75 / 7.50 GHz | 38.7 / 40.0 | 38.7 / 40.0 | 38.7 / 40.0 |
| mc_delay_ps (CK rise to MC, swallow alone) | 142 | 199 | 103 |
| ck_to_fb_ps (swallow alone) | 330 | 458 | 242 |
| swallow_power_uw at 1.9375 GHz | 271 | 238 | 309 |
| divider_vdd_power_uw (swallow + presc45's CMOS side) | 841 | 707 | 1007 |
| div4_ratio, ref4_ratio | 4, 4 | 4, 4 | 4, 4 |
| div4_ref4_power_uw | 37 | 33 | 42 |

† At slow a count slips inside the delay window, so the bench takes no reading. Scratch runs read
686 to 692 ps (5.3 cycles); treat these as indicative only. Where a reading exists, the count ends on
a rising differential crossing, and the reading is within 1.2 ps of an integer step. CPU time through
`signoff sim` (five ngspice runs a corner): 141 s at typical, 141 s at slow, 161 s at fast.

Also measured: swallow alone counts 7 at 2.5 GHz at the slow corner (29 % over 1.9375 GHz). With a
steady 7.15 GHz or 8.15 GHz input at ASEL high, the whole divider counts 31 at every corner.

## Failures, causes and fixes

- **MC landed on presc45's modulus decision at slow.** The first swallow counted 30 for 31 and 29 for
  30 at the slow corner. Cause: MC left CK by 319 ps (clock gate, clock driver, TSPC flop, inverter),
  and presc45 takes another 150 ps to turn MC into its CML modulus. The modulus therefore changed 450 to
  480 ps after CK, where presc45 samples it. Adding an extra delay on MC mapped the bad zone: the
  modulus is wrong when it arrives about 480 to 560 ps after CK at every corner. Fix: the MC flop is
  clocked by CK itself, ahead of the gated ring clock, and a reset pMOS holds its y node high, so the
  reset holds whatever level CK has. CK to MC is now 103 / 142 / 199 ps (fast / typical / slow). Hold
  is met, because the ring moves 150 ps or more after CK. At slow the margin is still small: an extra
  120 ps on MC fails, while 60 ps and 180 ps pass.
- **Count slips at slow while the input phase moves.** At slow, the latency window (a 5 ps phase step
  at every peak of the input) makes one count 30 and the next 32. At 8 ps steps, the same happened in
  the plain periods that follow. At a steady 7.15 GHz or 8.15 GHz there is no slip. The bench reports
  `window_count_slips` and takes no latency reading when a slip occurs. This stays open (see below).
- **The operating point failed gmin stepping** at slow and fast. Cause: the nodes between two stacked
  transistors that are both off float in DC. Fix: the bench decks set `.option rshunt=1e9`. That is
  1 nA at 1.2 V, or 0.25 aC over a 250 ps hold, against about 2 fC stored.
- **div4's first netlist had the wrong data polarity.** Flop A took the stored node instead of its
  inverse, so the ring would have stayed at 00. We found it by reading the netlist and fixed it before
  the first run.
- **The first latency reading picked the wrong crossing at 7.5 GHz.** That reading used a linear phase
  ramp, and a 1.4 ps change in path delay moved the estimate by 32 ps, half-way to the falling crossing.
  Fix: a staircase of phase steps placed at the input's peaks and troughs. The FB shift is then an
  integer number of steps, which names the crossing directly.

## Design facts for the neighbours

- presc45 holds OUT high in reset. As PRSTN rises, the NAND gate passes one rising edge, so the ring
  steps once at release. This is deterministic, and it is part of restart_latency.
- pfd_dz: the replica must follow fb_latency, which is 376 / 492 / 691 ps (fast / typical / slow). It
  is made of presc45's path (about 135 / 165 / 230 ps) and the swallow's CK-to-FB path.
- The divider restarts on a REF edge only when the input is coherent with REF, as in lock. With a free
  oscillator, restart_latency moves by up to one input cycle.

## MC margin fix (presc45 MC input) and the window count

Figures after the change (bench divider, schematic, through signoff; 7.75 / 7.50 GHz):

| figure | typical | slow | fast |
|---|---|---|---|
| ratio31, ratio30 | 31, 30 | 31, 30 | 31, 30 |
| window_count_slips | 0 | 0 | 0 |
| fb_latency_ps | 491.6 / 491.5 | 685.7 / 686.7 | 374.6 / 374.6 |
| fb_latency_cycles | 3.81 / 3.69 | 5.31 / 5.15 | 2.90 / 2.81 |
| restart_latency_ps | 2492 / 2445 | 2923 / 2886 | 2259 / 2208 |
| mc_after_ck_ps (latest MC edge at the presc45 pin after CK) | 133 | 190 | 97 |
| divider_vdd_power_uw | 843 / 846 | 710 / 713 | 1009 / 1012 |
| CPU, one signoff run (five ngspice runs) | 164 s | 154 s | 177 s |

The swallow figures (mc_delay_ps, ck_to_fb_ps, swallow_power_uw) and div4/ref4 are unchanged;
swallow changed only in two comments.

MC margin at slow, 7.75 GHz, measured by adding delay to MC (kit buffers and load between
swallow and presc45, scratch netlist only): MC reaches the pin 140 ps (rising) and 197 ps
(falling) after CK. With +135 ps / +124 ps the divider still counts 31, with the delay window too;
with +163 ps / +147 ps it counts 30. Before the change +120 ps failed. The early side has more
room: the previous decision lies 354 ps (rising) and 307 ps (falling) before MC at slow. At fast
it lies about 120 ps before a falling MC (from presc45's aperture sweep and mc_after_ck_ps); that
is the smallest margin left.

- **The count slips in the delay window were a bench artefact.** At slow the FB edge fell within
  2 ps of an input rising crossing. The bench counted input rising crossings between FB edges, and a
  phase step taken during the latency moved that crossing across the FB edge, so it read 30 then 32
  while every prescaler period in the window was right (5, 5, 5, 4, 4, 4, 4). The old presc45
  counted 31 through the window when re-read the new way. Fix: the bench interpolates the input
  phase between its crossings and rounds the phase difference between FB edges. The steps taken
  during one latency move it by under 0.45 cycle (0.40 at slow), while a real slip moves it by one.
- **The MC margin at slow was set by presc45's MC input.** It took 137 ps from MC to the modulus
  node because its switch waited for MC near 0.95 V. An npn pair steered from MC and a local inverse
  takes 75 to 80 ps, and the rising aperture moved from 245 ps to 302 ps after OUT (presc45 note).
- benches/divider.py now takes crossings() and read_wrdata() from sim/measure.py (its decks set
  wr_singlescale and wr_vecnames) and prints mc_after_ck_ps.

## Bench cost

The plan gives the divider bench 3 CPU minutes a corner, and the last clean-clone CI took 170 to
184 s. On this machine, with the other helpers' runs beside it, the bench took 264.5 s at typical
on the tree of 97fdd0d: the swallow run 34 s, div4 and ref4 9 s, and the whole divider about 110 s
at each rate. Three cuts, on the same schematic:

- The whole-divider decks release RSTN at 0.1 ns, before the first REF edge at 0.6 ns, so the
  prescaler starts about 3.9 ns earlier. Three plain FB counts end before the delay window, and
  the run stops one REF period after the window, when the FB edge whose count ended after it has
  moved by the whole window. The 7.75 GHz run is 29.6 ns long against 37.3.
- The 7.50 GHz run counts its three plain periods and stops (20.9 ns). The latency window runs at
  7.75 GHz alone, since the two rates read within 0.1 ps of each other; `divider.latency` still
  runs the window at either rate for the model and the settling run.
- Every deck runs KLU, as the loop decks do.

| figure (bench divider, schematic, tree of 8371837) | typical | slow | fast |
|---|---|---|---|
| ratio31, ratio30 | 31, 30 | 31, 30 | 31, 30 |
| fb_latency_ps (7.75 GHz) | 491.9 | 686.1 | 374.9 |
| restart_latency_ps, 7.75 / 7.50 GHz | 2521 / 2478 | 2952 / 2919 | 2288 / 2241 |
| window_count_slips | 0 | 0 | 0 |
| cpu_s | 146.9 | 146.9 | 172.1 |

The restart latency moved by 29 ps at typical, because REF now meets the input sine at another
phase; it moves by up to one input cycle with that phase (above). The swallow run (31 s) is now the
largest. Fast meets the 3 minutes by 8 s only, on a machine with five workers' runs; the same
bench of 97fdd0d took 264.5 s at typical under the same load.

## Drive and bias as in the product

The whole-divider decks now drive presc45 at the tank's smallest swing, 0.25 V peak a side (the vco
bench's lowest point of the three corners, 504 mV differential peak at typical), behind the tank's
own resistance (115 ohm a side), and take presc45's bias from the bias cell (IBPRE), whose other
outputs run into diodes like their blocks'. Before, the drive was 0.6 V through 250 ohm and the
bias an ideal 50 uA. Bench divider on the tree of 78ddcb3 with this change, schematic:

| figure | typical | slow | fast |
|---|---|---|---|
| ratio31, ratio30 | 31, 30 | 31, 30 | 31, 30 |
| fb_latency_ps (7.75 GHz) | 490.0 | 663.6 | 375.2 |
| mc_after_ck_ps | 133 | 188 to 190 | 97 |
| window_count_slips | 0 | 0 | 0 |
| cpu_s | 138 | 129 | 167 |

The latency moved by 2 ps at typical and fast and by 22.5 ps at slow, where the bias cell gives
presc45 more than 50 uA at 125 C. pfd_dz's replica (693 ps at slow in bench model) is now about
29 ps longer than the latency at slow, against 7 ps before, which moves the helper's balance by as
much (Open).

## Open

- The MC timing margin at slow is below about 60 ps of presc45 decision movement. A better fix lies in
  presc45: a shorter MC-to-modulus conversion (its 1.6 kΩ / 40 fF node is about 63 ps τ), or retiming
  MC on an internal phase. This needs to be agreed with presc45.
  Done with the npn MC input in presc45 (above). Still open: the fast corner keeps about 120 ps
  before the previous decision on a falling MC, and the slow corner about 135 to 160 ps after it on a
  rising MC; the corner spread of the OUT and MC delays (CMOS) is what limits both.
- pfd_dz: fb_latency at slow is now read, 686 ps (7.75 GHz).
- pfd_dz's replica follows the latency at typical and fast within 3 ps, but at slow the latency with
  the bias cell (664 ps) is 29 ps shorter than it. The bias cell's temperature slope (R14) sets this;
  the replica is left until the bias is repaired.
