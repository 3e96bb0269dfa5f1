# Crossings of process, supply and temperature

The three sign-off corners tie process, supply and temperature together (slow is ss, wcs passives,
1.14 V, 125 C; fast is ff, bcs passives, 1.26 V, -40 C). The specification's ranges also allow the
combinations between them, so we ran each block's shortest bench once at six crossings, outside CI.
`make crossings` runs them two at a time and prints the rows that signoff judged, failures too.

## How a crossing is set

`signoff sim` takes a locked corner and moves temperature, vdd and vcc with `--at`, so four crossings
need nothing of their own. It has no option for the resistor, capacitor or HBT models, so the two
crossings of passives against transistors are corners of a small configuration,
`benches/crossings.toml`, which includes the sign-off configuration and adds them. It is kept out of
signoff/ because CI runs every configuration there.

| crossing | MOS | HBT | res, cap | vdd (V) | vcc (V) | temp (C) | signoff sim arguments |
|---|---|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | 1.14 | 2.375 | -40 | `--corner slow --at temp=-40` |
| fast_hot_low | ff | bcs | bcs | 1.14 | 2.375 | 125 | `--corner fast --at temp=125 --at vdd=1.14 --at vcc=2.375` |
| typical_cold | tt | typ | typ | 1.2 | 2.5 | -40 | `--corner typical --at temp=-40` |
| typical_hot | tt | typ | typ | 1.2 | 2.5 | 125 | `--corner typical --at temp=125` |
| fast_wcs | ff | bcs | wcs | 1.26 | 2.625 | -40 | `--corner fast_wcs` |
| slow_bcs | ss | wcs | bcs | 1.14 | 2.375 | 125 | `--corner slow_bcs` |

The HBTs follow the transistors, and the passive crossings keep the supply and temperature of their
transistors' corner. Every run is the schematic, with `--samples 0` (no mismatch), in its own folder
`build/crossings/CROSSING/BENCH`, with the printed figures in the log beside it.

Every bench runs its ngspice processes one at a time, so two crossings share two cores. The runs
recorded below on ff23703 used bench `vco_serial`, a copy of bench `vco` with its points one at a
time and its band rows named `crossing_band_7g50` and `crossing_band_7g75`. Bench `vco` now runs that
way itself, and `make crossings` runs it under its own name and the rows band_7g50 and band_7g75.
Signoff judges a row at any corner given to `--corner`, so the prescaler's 9 GHz rows, which the
specification holds at slow and 125 C only, are printed at every crossing. We report them as met or
missed, but only the slow and 125 C case is a requirement.

## Results

Runs of the `make crossings` recipe on the tree of ff23703 (the cells of cce9d65), schematic, started
in three batches of the same targets on the shared machine beside other work, and read back with
`make crossings-summary`. A bold entry is a failure. "not measured" means the bench voided its run
and printed no figure, which counts as a failure.

| row | limit | slow_cold | fast_hot_low | typical_cold | typical_hot | fast_wcs | slow_bcs |
|---|---|---|---|---|---|---|---|
| bias_startup | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cml_buf_swing | at least 300 mV | 447.198 | 465.521 | 476.494 | 459.941 | 515.675 | 424.325 |
| presc_div4_9g | at least 3.999, at most 4.001 | **not measured** | 3.99997 | 4 | 3.99992 | 3.99999 | 3.99993 |
| presc_div5_9g | at least 4.999, at most 5.001 | **not measured** | 4.99998 | 5 | 4.99995 | 4.99999 | 4.99996 |
| divider_30 | at least 30, at most 30 | **not measured** | 30 | 30 | 30 | 30 | 30 |
| divider_31 | at least 31, at most 31 | **not measured** | 31 | 31 | 31 | 31 | 31 |
| sampler_gain | at least 0.47, at most 0.87 uA/rad | 0.8498 | **0.4678 missed** | 0.6278 | 0.5596 | 0.7511 | 0.5537 |
| sampler_window_flag | at least 0, at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dead_zone_helper_up | at least 5, at most 40 ps | **not measured** | 15 | **not measured** | 21 | 18 | **not measured** |
| dead_zone_helper_dn | at least 5, at most 40 ps | **not measured** | 18 | **not measured** | 21 | 18 | **not measured** |
| dead_zone_flag_up | at least 150, at most 300 ps | **not measured** | 184 | **not measured** | 216 | 192 | **not measured** |
| dead_zone_flag_dn | at least 150, at most 300 ps | **not measured** | 184 | **not measured** | 216 | 192 | **not measured** |
| flag_threshold_up | at least 150, at most 300 ps | **not measured** | 168 | **not measured** | 200 | 176 | **not measured** |
| flag_threshold_dn | at least 150, at most 300 ps | **not measured** | 168 | **not measured** | 200 | 184 | **not measured** |
| hact_threshold_up | at least 5, at most 40 ps | **not measured** | 15 | **not measured** | 21 | 18 | **not measured** |
| hact_threshold_dn | at least 5, at most 40 ps | **not measured** | 18 | **not measured** | 21 | 18 | **not measured** |
| flag_clear | at most 0 | **not measured** | 0 | **not measured** | 0 | 0 | **not measured** |
| pfd_release | at most 0 | **not measured** | 0 | **not measured** | 0 | 0 | **not measured** |
| pfd_release_compare | at most 0 | **not measured** | 0 | **not measured** | 0 | 0 | **not measured** |
| threshold_charge_up | at least 0.25 | **not measured** | 0.7378 | **not measured** | 0.7728 | 0.8139 | **not measured** |
| threshold_charge_dn | at least 0.25 | **not measured** | 0.7129 | **not measured** | 0.8021 | 0.7707 | **not measured** |
| hact_margin_up | at least 3 ps | **not measured** | 7.961 | **not measured** | 9.961 | 8.427 | **not measured** |
| hact_margin_dn | at least 3 ps | **not measured** | 8.516 | **not measured** | 11.34 | 10.9 | **not measured** |
| preset_error | at most 10 mV | **not measured** | 6.921 | **not measured** | 1.878 | 4.611 | **not measured** |
| helper_pump_leakage | at most 0.5 nA | **not measured** | 0.2425 | **not measured** | 0.234 | 0.2677 | **not measured** |
| crossing_band_7g50 | at least 40 MHz | **not measured** | 106.47 | **not measured** | 98.6011 | 128.44 | **not measured** |
| crossing_band_7g75 | at least 40 MHz | **not measured** | 76.7951 | **not measured** | 107.784 | 166.432 | **not measured** |

What the failures are:

- **Prescaler and divider at slow_cold.** At 9 GHz the prescaler gives no output edge after reset
  with modulus 5, and a single edge with modulus 4 (the bench's edge measures find nothing). The
  divider bench at 7.75 GHz gets only 2 FB cycles outside its delay window, so the product's
  divider does not run at its own rate at ss and -40 C. The bias cell delivers 30 uA there against
  49 uA at typical, which starves the CML stages (the constant-g_m currents fall with temperature).
- **Oscillator at both cold crossings with typical and slow transistors.** The vco deck (the product's
  tank fed by the bias cell, with its loads) finds no operating point at typical_cold and slow_cold:
  dynamic gmin, true gmin and source stepping all fail and the transient stops. The pfd bench at
  typical_cold stops in the same way in its own oscillator run for K_vco. Fast at -40 C converges
  (fast_wcs here and the fast corner in CI), so the cause is not the temperature alone. We did not
  find the node that stops the solver.
- **pfd at slow_cold.** The fll_cp preset from the bias cell into the loop filter, started at 0.25 V,
  still moves by more than 2 mV over the last 0.5 us of its 6 us run, and the bench stops there. The
  preset current is set by the bias cell, which delivers its lowest currents at this crossing.
- **Sampler gain at fast_hot_low.** K_ss is 0.4678 uA/rad against the limit's 0.47 (held amplitude
  261 mV, g_m 20.7 uS, T_p 312 ps). The tank amplitude is lowest with ff and hot, and the pulse is
  shortest with fast devices.
- **Oscillator at slow_bcs.** The bench voids the run at band 4, VCTRL 0.25 V: the frequency still
  moves by 1.04 MHz within the read cycle, against its 1 MHz check. The band margins are not measured,
  and the pfd bench stops at the same point in its own oscillator run for K_vco.

Each failure is listed in `signoff/pending` under a key `crossing_...`. No cell was changed for them.

## Bias start-up at typical and 125 C

An earlier deck of the oscillator fed by the bias cell found no operating point at typical and
125 C. The bias cell itself has one state there, and it starts:

- The bias bench at typical_hot meets bias_startup (72.0 uA on each output 2 us after a 10 us ramp).
- Scratch decks in `build/crossings/bias_study` (the cell as netlisted, the bias bench's loads)
  started it from supply ramps of 0.1 us, 10 us and 1 ms and from a supply step with every node at
  zero (`uic`). Every run reached 72.0 uA within 2 us of the ramp's end.
- An operating point started from the zero-current state (`.nodeset` VN = 0, VP = vdd) converges to
  the same 72.0 uA point.
- With the loop cut at M3's gate and VT swept from 0 to vdd in 0.5 mV steps, VP returns VT at one
  point only (VT = 0.577 V, 72.2 uA). At VT = vdd the returned VP is 0.10 V, because the kick
  transistor MS3 pulls the pMOS diode down. A DC sweep of vdd up from 0 and back down from 1.2 V
  gives the same current at every step.

Without the kick transistor the cut loop still shows one DC solution, because leakage and the 4:1
core ratio leave no exact zero-current point in the models. The second state is a slow one instead.
At 25 C and -40 C the core without MS3 stays below 10 nA for 20 us after a 0.1 us or 10 us ramp,
and at 125 C leakage starts it alone within 2 us. With MS3 the cell starts in every case at
-40, 25 and 125 C.

The vco bench at typical_hot now finds its operating point and meets both band rows (98.6 and
107.8 MHz), so the earlier failure at typical and 125 C was the deck's convergence, not a
second state of the bias cell. The deck now fails at -40 C instead (above).

## Not run

Every bench ran once at every crossing. The bench failures above were not investigated further,
and no mismatch sample was run at any crossing.
