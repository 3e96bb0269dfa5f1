# LC oscillator (vco) and coil

## Circuit

Ports: TP TN VCTRL B0 B1 B2 EN IB VCC VDD VSS (`cells/vco.sch`). The coil is `netlists/coil.spice`
(TP TN CT VSS) and sits outside the cell; CT goes to vcc.

- Coil: 0.6 nH differential as two 0.3 nH halves, 1.46 ohm in series with each half (Q = 10 at
  7.75 GHz), and 20 fF in series with 500 ohm from each end to VSS for the substrate.
- Pair: two npn13G2, Nx=8. Each base is AC-coupled from the other collector through 200 fF and biased
  through 10 kohm from base_bias. base_bias is 0.84 VCC and comes from an rppd chain, so that it follows
  VCC. The chain also gives the cascode gate (0.67 VCC) and carries 52 uA.
- Tail: an LV nMOS diode takes the 50 uA at IB (0.47-0.58 V) and drives an 80x mirror (4 mA) through a
  20 kohm, 1.9 pF filter. A thick-oxide nMOS cascode (sg13_hv_nmos) sits between the mirror and the
  emitters. EN low pulls the mirror gate to VSS through a local inverter and nMOS.
- Bank: three binary cap_cmim pairs (61 fF a side for B0), with an LV nMOS switch between the two plates
  of each pair. Each bit drives a local inverter and a 40 k/40 k divider, so that a plate sits at 0 V
  when its switch is on and at 0.6 V when it is off.
- Varactor: three segments of sg13_lv_nmos with rfmode=1 (the model attribute carries it onto the
  netlist line), 40 um, L 0.2 um, ng=2. The gates are on VCTRL. S/D connects to the tank through
  294 fF and is biased through 20 kohm at 0, 0.25 and 0.50 V (a VDD divider, decoupled). VCTRL
  reaches gates only.
- A 413 fF MIM across the tank is the fixed part of the tank.

## Figures

From the oscillator bench (`benches/vco.py`) on the schematic, run through `signoff sim`. The real
cml_buf and presc45 (netlists in build/cells at 21:00) load the tank, and spd is replaced by a 10 fF
estimate on each side. There are 6 control points per band over 0.25 V to vdd-0.25 V.

| figure | typical | slow | fast |
|---|---|---|---|
| margin_7g50_mhz | 74.4 | 105.5 | 62.7 |
| band_7g50 | 5 | 2 | 7 |
| kvco_7g50_mhz_per_v | -404 | -393 | -414 |
| vctrl_7g50 (V) | 0.481 | 0.555 | 0.833 |
| margin_7g75_mhz | 79.0 | 121.7 | 104.8 |
| band_7g75 | 2 | 0 | 5 |
| kvco_7g75_mhz_per_v | -482 | -434 | -447 |
| vctrl_7g75 (V) | 0.761 | 0.618 | 0.749 |
| amplitude_mv (differential peak) | 585 | 566 | 620 |
| i_vcc_ma | 4.13 | 3.90 | 4.36 |
| vce_max_v | 1.378 | 1.406 | 1.405 |
| vbc_max_v | 0.212 | 0.013 | 0.317 |
| ib_pin_v | 0.524 | 0.584 | 0.474 |
| step_mhz (mean) | 127.6 | 125.5 | 129.6 |
| range_min_mhz | 239.5 | 200.0 | 283.3 |

At typical the bands span 7.112 to 8.245 GHz. The band step falls from 146 MHz (band 0 to 1) to
106 MHz (band 6 to 7), because a fixed step of capacitance moves the frequency as f^3. Each run takes
3.8-4.2 CPU minutes. presc45 triples the cost of a point (4.4 s against 1.5 s). Without presc45 a run
takes 1.5-1.9 CPU minutes.

Stress over the waveform, checked at slow and fast, bands 0 and 7, both window ends:
- varactor |V_GS| stays at or below 1.22 V;
- an off bank switch sees V_GD down to -0.89 V and V_DS up to 0.56 V;
- an on switch sees V_GS of 1.26 V;
- the base never goes below the emitter (no reverse V_BE);
- the tail drain stays at 0.36-0.72 V.

## Design failures

- The first tank ran at 14.4 GHz. The device parasitics were far below the hand budget, and the band
  plan's capacitance ratio of 1.41 leaves most of the tank fixed. We added a MIM across the tank.
- The rfmode=1 varactor has a Q of only 4-12 at 7.75 GHz, from the model's gate and substrate
  resistances, and more fingers make it worse. We kept ng=2 with wide fingers and left the varactor
  a small share of the tank.
- An npn diode at IB reaches 0.84 V at -40 C, too close to the 0.9 V limit, and a single-emitter npn
  had a beta of about 90 at 2 mA. We use an nMOS diode at IB instead (0.47-0.58 V).
- An LV cascode cannot stand the emitter node, which reaches 1.65 V at fast, so we used a thick-oxide
  cascode. At 100 um it needed V_GS = 1.19 V, which left the tail at 0.28 V, in triode, giving
  3.66 mA. We widened it to 300 um and raised its gate to 0.67 VCC.
- With base_bias at 1.87 V, V_CE reached 1.58 V. Raising base_bias gave V_CE 1.47 V at slow but
  V_BC 0.404 V at fast (Nx=4); hot and cold corners pull apart. Nx=8 lowers the peak V_BE, and the
  window opened to V_CE 1.41 V at slow and V_BC 0.32 V at fast.
- A 0.2 V .ic kick stopped the fast corner (time step too small in the npn). The bench now kicks the
  tank with 60 fC from a 30 ps current pulse.
- At fast, 7.50 GHz first sat 47 MHz inside band 7: the plan was high. When the real next stages came
  in, presc45 loaded the tank about 22 fF a side more than its 15 fF share of the estimate, and
  cml_buf about 12 fF less. We moved the pad three times to re-centre the plan between slow and fast.

## Open

- K_vco at the 7.75 GHz lock point is -482 MHz/V at typical, just past the +20 % bound (480). The
  slope peaks at -480 to -560 MHz/V in bands 0-2 at VCTRL 0.6-0.85 V and drops to -250 to -350
  below 0.37 V, where the first segment cannot be biased below VSS. The fix is a narrower third
  segment or biases spread to about 0, 0.3 and 0.6 V.
- At slow, bands 5-7 cover only 200-220 MHz against the plan's 225 MHz. They hold neither rate at
  slow.
- The amplitude is 0.28-0.31 V a side, below the interface's 0.5-0.7 V. With a Q = 10 coil of 0.6 nH
  and 4 mA, the tank gives about 115 ohm a side. More swing would break V_CE <= 1.5 V or
  V_BC <= 0.4 V while the centre tap sits at VCC.
- If VCTRL is driven to the VDD rail, segment 1 sees V_GS up to 1.45 V at fast. Inside the window it
  stays at 1.22 V or below.
- spd is still an estimate. The plan moves about 60 MHz for each 20 fF a side, so it needs
  re-centring with the pad once spd and the final presc45 are in.
- The bias block's IB moves by -24 % to +42 % over temperature, and the tail follows it. This bench
  feeds a fixed 50 uA.
