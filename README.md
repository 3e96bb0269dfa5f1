# Pipwake

Pipwake is a sub-sampling PLL on IHP SG13G2 that clocks a time-interleaved data converter at 7.50 or
7.75 GHz from a 250 MHz reference. Between conversion bursts it sleeps with its band code and filter
node held, then relocks fast. In lock the divider is out of the phase path: a sampler takes the
tank's differential voltage at each REF edge and a sub-sampling pump drives the filter for a short
pulse. A frequency-locked helper (dead-zone PFD, its own pump and a pulse-swallow divider) centres
the divider on REF first and then hands over to the sampler.

```
REF 250 MHz ─┬─────────────► spd: sampler, pulser, window comparator ─SP/SN, PUL─► sscp ─┐
             │                   ▲ TP/TN                                  WIN ─► logic   │ VCTRL
             ├─► pfd_dz ─UP/DN─► fll_cp (preset, standby isolation) ───────────────────►─┼─► lpf
             │   (REF replica ▲ FB                                                        │
             │    delay)      │                                                           ▼
             │   swallow (N=7, A=2|3) ◄─ presc45 (CML 4/5) ◄─ TP/TN ◄─ vco: npn13G2 pair, 3-bit bank,
             │     │ FB                                     │            segmented varactor; coil pi, Q 10
             │     ▼                                        └─► cml_buf ─► OUT 7.50 | 7.75 GHz
             └─► ref4 (static) ─► CLK62 ─► logic ◄─ FB4, 2 state bits ◄─ div4 (TSPC) ◄─ FB
bias (beta multiplier, constant g_m) ─► every analog block
```

## Results

Every figure names the run that made it and whether it comes from the schematic (transistors), the
model or an extracted layout. Limits are the specification's. Rows not met yet are in
`signoff/pending` with their reasons; CI prints that list.

| figure | limit | value | run | from |
|---|---|---|---|---|
| (filled in as benches land) | | | | |

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the build machine and is not
part of this repository. `signoff run signoff/pipwake.toml` runs every bench at the typical, slow
and fast corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

Set up once (a Python venv with the packages in `requirements.txt`), then run the main job, the loop
at typical with its lock transient plot:

    make setup && make

Run the tests (netlists from the xschem sources, pytest, the whole sign-off, the pending list):

    make test

One bench at one corner while designing: `make bench B=vco C=slow`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one xschem schematic a block, netlisted into `build/cells/` |
| `netlists/` | hand-written SPICE above the cells: coil, divider, the loop |
| `benches/` | ngspice decks and command benches |
| `model/` | measurement code, the ngspice runner, the corner fit and settling run |
| `signoff/` | the locked limits, the configuration and the pending list |
| `docs/` | review status, speed of the transistor loop, design notes, plots |
| `doc/` | design review table |
| `tests/` | pytest tests, their cases and planted faults |
