# pfd_dz and fll_cp: design notes

## Design

The phase detector is a tri-state PFD of two kit flip-flops (`sg13g2_dfrbp_1`, D tied high). The
reset is NAND of both outputs, delayed by one `buf_1` and gated with EN, so EN low holds both flops
clear and forces UP and DN low. REF passes through an input `buf_1` and a replica chain
`xreplica[N-1:0]` of `buf_1` cells before its flop, and FB through one matching `buf_1`. The chain
length is set by the bus ranges on `xreplica` and on the output label of `xrefin` (N = 4 now).

Dead zones act on the error, never on the reset pulse that both raw outputs carry. The UP error is
`NOR(UPRAWN, DNWIDE)`, where DNWIDE is DNRAW through two `buf_1` and a trim load. The error pulse is
therefore widened by about 130 ps, so that short errors reach the filter as healthy pulses. Because
Q_N of the kit flop switches one inverter ahead of Q, the error gate cannot glitch when the reset
clears both flops. DZ_h is a delay-and-NAND whose delay (one `buf_1`) exceeds the widening by
DZ_h. DZ_f adds an rppd/MIM RC delay, chosen because the passives spread less over the corners than
gate delays. A NAND mux picks the DZ_h or DZ_f pulse for the pump outputs by DZSEL. FLAG is a third
kit flop, clocked by the end of any DZ_f pulse and cleared by CLR.

The helper pump mirrors the 50 uA IB into a 60 uA nMOS sink (UP) and, through a 30 uA pMOS
diode, a 60 uA pMOS source (DN). Each current is steered either to VCTRL or to a dump node, which a
pMOS-input unity-gain buffer holds at VCTRL, with 0.6 pF of MIM on the dump node. Thick-oxide
switches (`sg13_hv_nmos` in the sink path, `sg13_hv_pmos` in the source path, both in the preset
path) isolate VCTRL in standby. Their inner nodes are then tied to the dump node.

## Figures (bench pfd, typical, schematic)

| figure | value | target |
|---|---|---|
| replica_ps (FB offset at which both raw outputs rise together) | 219.7 | about 250 |
| dz_h_up_ps / dz_h_dn_ps | 67.5 / 82.5 | 0 < DZ_h <= 40 |
| dz_f_up_ps / dz_f_dn_ps | 345 / 345 | 150 to 300 |
| dz_flag_up_ps / dz_flag_dn_ps | 325 / 325 | 150 to 300 |
| reset_pulse_ps | 446 | (R1: 310 to 480) |
| wrong_sign_h, wrong_sign_f | 0, 0 | 0 |
| pfd_power_uw | 142 | |
| i_up_ua / i_dn_ua | 56.0 / 40.3 | 50 to 100 |
| pump_power_uw | 185 | pfd_dz and fll_cp together 300 |
| leak_na (SLEEP, VCTRL forced at 0.3 and 0.9 V, five input states) | 0.19 | <= 0.5 at 125 C, fast |

The pfd part of the bench took 3 min 11 s of CPU at typical, the pump part 3 s. The slow and fast
corners were not run.

## Failures

- The first error gate, AND(UPRAW, not DNRAW) followed by a delay-and-AND of one `buf_1`, gave a
  dead zone near 90 ps (prototype, typical). The kit `and2_1` rises about 40 ps slower than it falls,
  so every AND stage shrinks a pulse, and pulses under about 40 ps do not pass a gate at all. We
  moved to NOR of Q_N and a widened Q and cut the widening back with the DZ_h delay. In the
  prototype, with the pulse taken straight off the delay-and-NAND, this gave DZ_h of +17/-14 ps.
- A `buf_4` as the DZ_h delay made the threshold larger, not smaller. Its input loads the error
  node. We went back to `buf_1`.
- In the committed cell, DZ_h is 67.5/82.5 ps. The DZSEL mux (two `nand2_1` levels) and the 15 fF
  on UP and DN swallow another 50 ps of short pulses. This is still open. The fix is to take UP as
  one NOR of the DZ_h pulse and a DZSEL-gated block signal (no mux), and to retrim the widening load.
- The first DZ_f RC (3.2 kohm, 51 fF) never tripped its inverter. The driver's on-resistance is
  comparable to the rppd, so the RC node did not reach mid-rail. We raised R against C and added
  two sharpening inverters. DZ_f then measured 345 ps, beyond 300. This is open. The RC must be
  shortened once the mux is gone.
- In the first prototype sweeps, two runs shared one folder and read each other's waveforms. Every
  run now has its own folder.
- fll_cp: the pMOS-input dump buffer follows VCTRL only up to about 0.5 V. At 0.6 V the dump node
  sits hundreds of mV low (dump_error_mv about 800 in the pump run). A rail-to-rail input
  (complementary pairs) is needed. This is open.
- fll_cp: DN sources only 40 uA at VCTRL 0.6 V. The thick-oxide pMOS in the source path needs close
  to 1 V of gate drive with its gate at 0 V, which leaves the 1 um pMOS mirror in triode. Widening
  the pMOS mirror for less saturation voltage made it worse (14 uA). This is open. A possible fix is
  to take the source-path isolation out of the current path (isolate on the far side of a cascode),
  or to raise the reference ratio.
- The `option temp=125` inside the leakage control block gave a lower leakage than at 25 C, so it
  probably does not take effect. We dropped that figure. The bench prints leak_na at the corner's own
  temperature, and fast at 125 C still has to be run with a 125 C header.
