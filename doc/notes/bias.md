# Bias, loop filter and CML output buffer

## Bias

The reference is a beta multiplier on VDD. Its two branches run about 5 uA each, and RS (rppd, 95 um by
1 um) sets g_m, so the output currents follow 1/(R²·µC_ox) as a constant-g_m source should. A
weak pMOS pull-up (MS1), an nMOS on the core gate (MS2) and a kick transistor (MS3) form the start-up.
While the core is off, MS3 pulls the pMOS diode low. Once VN rises, MS2 holds MS3 off, so the start-up
draws about 1 uA. The VDD outputs (IBSPD, IBSS, IBCP) are ten core units of pMOS each. For the VCC
outputs (IBVCO, IBBUF, IBPRE), one core unit M5 sinks current from a thick-oxide pMOS diode, with a
thick-oxide nMOS cascode whose gate is at VDD so that M5 never sees VCC. VMID comes from an rppd
divider buffered by a class-AB source-follower pair whose replicas hang on the divider node. EN low pulls
the core gates to the rails and opens the divider. The bias block stays on in standby because the
loop holds EN high.

| port | direction | note |
|---|---|---|
| IBVCO, IBBUF, IBPRE | out | 50 uA from VCC into an npn diode |
| IBSPD, IBSS, IBCP | out | 50 uA from VDD into an nMOS diode |
| VMID | out | about vdd/2 |
| EN | in | power-on enable, 1.2 V CMOS |
| VCC, VDD, VSS | supply | |

Results from the bias bench on the schematic. The bench loads each VCC output with an npn13G2 diode and
each VDD output with a 2 um by 1 um nMOS diode.

| figure | typical | slow | fast |
|---|---|---|---|
| ib_vco_ua (and buf, pre) | 49.1 | 57.4 | 47.7 |
| ib_spd_ua (and ss, cp) | 49.3 | 59.9 | 46.1 |
| vmid_v | 0.616 | 0.587 | 0.643 |
| vmid_rout_kohm | 4.8 | 7.0 | 3.3 |
| p_bias_mw | 0.592 | 0.658 | 0.604 |
| startup_ok | 1 | 1 | 1 |
| i_off_ua (EN low) | 0.08 | 0.19 | 0.06 |

The supplies ramp from 0 V to full scale in 10 us, and startup_ok requires every output to be within
10 % of its settled value 2 us after the ramp ends. A 0.1 us ramp also passes at all three corners, and
so do typical process at -40 C and 125 C, ss at -40 C and ff at 125 C. Output currents are 38 uA at
-40 C and 71 uA at 125 C (typical process), which is the constant-g_m temperature slope. Of the 0.59 mW, 0.56 mW is the six
delivered currents, so the 0.6 mW budget is exceeded at slow (0.66 mW) because the currents are higher.
At typical, VMID is 0.616 V with 4.8 kohm small-signal output resistance. Large-signal, the follower
sources 200 uA with VMID held at 0.2 V and sinks 35 uA at 0.8 V (90 uA at 1.0 V), well beyond its
quiescent current of a few microamperes. This matters when the preset charges the 58 pF filter.

## Loop filter

R1 is one rppd strip, 2 um by 69.5 um. C1 is 15 cap_cmim units of 50 um by 50 um, and C2 is a single
cap_cmim of 32.6 um by 32.6 um. NZ is brought out only for benches. Values come from a DC and a 1 MHz AC
run on the schematic.

| element | typical | slow (wcs, 125 C) | fast (bcs, -40 C) |
|---|---|---|---|
| R1 (kohm) | 9.01 | 10.11 | 8.04 |
| C1 (pF) | 56.4 | 62.0 | 50.7 |
| C2 (pF) | 1.61 | 1.77 | 1.45 |

## CML output buffer

Each tank node reaches its emitter follower through a 96 fF cap_cmim. The follower base sits on
VBB = VCC - 0.3 V from an rppd divider through 10 kohm. The followers drive an npn13G2 pair (Nx=2)
with rppd loads of about 200 ohm. All current sinks are thick-oxide nMOS mirrored from a
diode-connected unit at IB (10 um by 0.5 um): 54 units for the tail and 10 for each follower. EN low
turns on a pMOS that takes the IB current and drops the gate line to about 0.47 V. In the same state, a
thick-oxide switch opens the VBB divider.

Results from the cml_buf bench on the schematic. The bias current comes from the bias cell (IBBUF),
whose other outputs run into diodes like their blocks'. The drive is a 7.75 GHz sine of 0.25 V peak
a side on VCC through 115 ohm, the tank's smallest swing of the three corners (the vco bench's lowest
point, 504 mV differential peak at typical) behind its own resistance, with 150 fF on each output. The
bench measures the last 7 periods of a 15 ns run (`signoff sim signoff/pipwake.toml cml_buf` on the
tree of 78ddcb3 with this drive).

| figure | typical | slow | fast |
|---|---|---|---|
| out_mv_pk (differential; row cml_buf_swing, at least 300) | 387 | 430 | 390 |
| i_vcc_ma | 3.68 | 4.19 | 3.67 |
| input_ff | 3.9 | 4.7 | 3.3 |
| rise_ps (20-80 %) | 20.5 | 21.9 | 20.0 |
| i_vcc_off_ua (EN low) | 3.8 | 22.6 | 1.0 |
| cpu_s | 21 | 22 | 21 |

The tail current now follows the bias cell: 0.3 mA lower at typical and fast and 0.3 mA higher at
slow (125 C) than with the ideal 50 uA. With the earlier drive (0.6 V peak through 250 ohm, ideal
50 uA) the swing was 471, 436 and 502 mV.

Device stress over the same runs: follower forward V_BC is at most 0.25 V, and follower V_CE is at most 1.40 V. Pair
forward V_BC stays below 0 V. Pair V_CE reaches 1.81 V, which is allowed because the followers drive
the pair bases from a low impedance. The tail node does not fall below 0.74 V.

## Failures and fixes

- The first start-up check in the bias bench compared the transient against vectors of the operating-point
  plot. Those vectors are not visible after `tran`, so the test passed even with the kick transistor
  removed. We now compare each output at 12 us with its own value at 35 us in the same run. With MS3
  removed, the check reports startup_ok = 0.
- The first beta multiplier (RS 40 um) ran 16 uA a branch and delivered 160 uA per output. We lengthened
  RS to 95 um, which gives 4.9 uA a branch and 49 uA per output.
- A plain rppd divider for VMID came out at 38 kohm for 8 uA. Reaching 10 kohm would have cost 30 uA,
  which the budget does not have. We added the class-AB follower pair, which gives 4.8 kohm at about
  10 uA in total. Its first cut sat 23 mV high because the two replica currents differed. Trimming RGP
  to 160 um balanced them, and VMID came to 0.616 V.
- Follower bases at VCC DC would forward-bias V_BC by the whole tank swing, 0.6 V against the 0.4 V
  limit. We AC-couple the tank and bias the bases 0.3 V below VCC. The buffer therefore does not take the
  tank directly at DC.
- An npn tail under npn followers did not fit at -40 C. Three V_BE plus the tail's V_BC margin came to
  about 2.6 V, which left no room for the swing under the V_BC limit. We use thick-oxide nMOS for
  the tail and the follower sinks. The follower sinks see up to 1.96 V, which is too much for LV MOS.
- With 2 um mirror units, the IB pin sat at 1.03 V, over the 0.9 V limit. We widened the units to 10 um
  (0.78 to 0.86 V over corners).
- A 3 ns run read 5.6 mA from VCC against 4.1 mA at the operating point. The gate-drain capacitance of
  the wide mirrors coupled the rise in the tail's average voltage onto the gate line, and the gate line
  then settled over several nanoseconds. An RC filter (1 kohm, 1 pF) on the gate line made the settling
  slower. We removed the filter and lengthened the run to 15 ns, which now reads within 1.2 % of a 40 ns
  run. Then we set the tail to 54 units for 3.97 mA under drive.
- With a 4 um pull-down pMOS, the buffer drew 96 to 221 uA with EN low. At that width the pMOS held
  the IB node only down to 0.59 V, which left the thick-oxide sinks partly on. A 20 um device (4 fingers)
  pulls the node to 0.47 V, and the off current is now 1 to 19 uA.
- The VBB divider drew 190 uA instead of 50 uA because we had drawn the resistors 1 um wide. It is now 0.5 um wide.
- The first rise-time measure took the 20 % and 80 % crossings from different cycles and gave a negative
  value. The 80 % crossing is now searched from the 20 % crossing onward.
