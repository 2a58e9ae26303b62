# Huallo

Huallo is a 5.15 to 5.85 GHz WLAN receive LNA on IHP SG13G2 (npn13G2 SiGe HBTs,
1.425 to 1.575 V, -20 to 85 C). Its input is a common-base stage whose 1/gm is
the 50-ohm match. A PTAT constant-gm bias cell holds that gm over temperature, so
the match does not depend on a base coil that pad and wiring parasitics would
detune. A degenerated common-emitter gain stage and an emitter follower drive
the mixer (200 fF in parallel with 1 kohm).

```
          on chip                                                     mixer
 rfin o--||--+--------[Q1]-------+--tap--[Q2]------+--||--[Q3]---+--o rfout
        5 pF |   CB, 32 units    |       CE, RE    |      EF     |
             Le                  L1 (to rail)      R2 + L2       sink
             |        ^ vb1                ^ vb2   (to vdd)  ^ vb3
            vss       |                    |                 |
                      +------ ptat_bias ---+-----------------+---- rail (Q1)
                                   ^ pd
```

The three coils (Le 3.3 nH, L1 5.3 nH, L2 0.6 nH) are lumped models with a Q
of 10 at 5.5 GHz, in the top level `spice/huallo.spice`, outside the blocks.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin e c rail vb vss | 5 pF input DC block, Q1 as 32 single-emitter npn13G2, 3 pF base bypass and a 2 kohm base feed, 5 pF rail bypass |
| `ce_stage` | in out lp vb vss | Capacitive tap (0.56) into Q2 (2 x Nx=7), RE 64 ohm rsil, R2 105 ohm rsil load to lp |
| `ef_buffer` | in out vb vdd vss | Coupling capacitor, 2 kohm base feed, 20 ohm base stopper, Q3 (2 x Nx=6), 176 ohm sink |
| `ptat_bias` | pd vb1 vb2 vb3 rail vdd vss | 4:32 delta-VBE core with R_ptat of 20% rsil and 80% rhigh, PMOS mirrors, a replica per stage, Q1's rail feed and clamp, start-up and power-down |

Compared with the architecture, `cb_stage` and `ce_stage` have no vdd port
because nothing in them uses it, and `cb_stage` has no de-Q resistor across the
tank, because it added noise that the corners could not afford.

| Pin | Description |
|---|---|
| rfin | RF input, DC-isolated on chip |
| rfout | Output into the mixer, DC level 0.44 V at tt |
| pd | Power-down, active high. Low at most 0.3 V, high at least 1.0 V |
| vdd | 1.425 to 1.575 V |
| vss | Ground |

## Results

All figures below are schematic figures (estimated wire loads, no layout yet)
from `signoff run signoff/huallo.toml` at the commit that added this table.
The rin row is the worst of 30 mismatch samples at tt.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Noise figure, worst in band (dB) | at most 4.0 | 3.37 | **4.08** | 3.49 | 2.68 |
| S11, worst in band (dB) | at most -9 | -16.2 | -15.7 | -12.7 | -17.2 |
| Gain into the mixer, lowest in band (dB) | at least 12 | 20.5 | 17.3 | 18.4 | 19.6 |
| Input 1/gm, 30 samples (ohm) | 42.5 to 57.5 | 45.3 to 53.5 | | | |
| Supply power (mW) | at most 14 | 11.9 | | | |
| Stability factor mu, smallest | above 1 | 1.13 | 1.10 | 1.13 | 1.17 |
| Largest Vce, any state (V) | at most 1.6 | 1.505 | 1.429 | 1.430 | 1.596 |
| Largest Vce while biased (V) | at most 1.4 | **1.474** | 1.267 | **1.403** | **1.581** |
| Peaking, 10 to 30 GHz over in-band (dB) | at most 0 | -14.3 | -14.0 | -14.5 | -10.6 |
| Buffer's own peaking (dB) | at most 0.5 | 0.003 | 0.019 | 0.004 | 0.001 |
| Output ripple, no input (mV) | at most 1 | 0.034 | 0.042 | 0.044 | 0.026 |
| Ripple decay after a kick | at most 0.5 | 0.011 | 0.015 | 0.016 | 0.007 |
| Transient gain, -30 dBm tone (dB) | at least 12 | 22.9 | 19.5 | 20.7 | 23.6 |
| Start-up (us) | at most 1 | 0.17 | 0.20 | 0.22 | 0.14 |
| Supply current in power-down (uA) | at most 10 | 1.17 | 1.92 | 1.07 | 1.67 |
| Q2 collector above base, idle (V) | at least 0 | 0.068 | 0.021 | 0.046 | 0.105 |
| rfout DC level, idle (V) | at least 0.35 (0.42 at tt) | 0.441 | 0.443 | 0.374 | 0.445 |
| IIP3 on the model (dBm) | at least -14 | not built | | | |
| Model gain against transistors (dB) | at most 0.5 | not built | | | |

Figures in bold miss their limit and are on the pending list
(`signoff/pending`), with the reason. Stretch rows at tt: the noise figure is
3.37 dB against 3.0 dB (missed) and S11 -16.2 dB against -12 dB (met).

## Building and checking

The project needs ngspice 45, xschem, Tcl with tcllib, Python 3 with the
packages in `requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the sign-off command installed on the machine. signoff judges every
row of the specification from our benches. Its last line is the verdict, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN says that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, runs the rf, stab, rin and tran benches at tt and prints the results table |
| `make check` | The test command. Builds the netlists, runs the tests (pytest) and the whole `signoff run` at every corner with the mismatch samples, then prints `signoff/pending` |
| `make jopt` | The J_opt study of npn13G2, which writes `doc/jopt.csv`, `doc/jopt_count.csv` and `doc/jopt.png` |
| `make records` | Runs kept outside CI, written to `doc/records.txt` (see below) |

`.ci/run` installs what CI needs and runs `make check`.

## Records outside CI

`make records` runs each record below as `signoff sim
records/huallo_records.toml BENCH --corner CORNER`, with one core a run and
three runs at once, and writes one line a run to `doc/records.txt`. The line
is signoff's summary of the run, followed by the time that the run took. A run
that misses a row still gives its line, because its figures are what we want
to keep. Any other failure stops the target and leaves `doc/records.txt` as it
was. Each group also has its own target, which prints its lines and writes no
file. A whole `make records` takes about 35 minutes, so start it in the
background.

| Target | Runs | What they show |
|---|---|---|
| `make rin` | rin_gm at tt and slow_hot, rin and rin_dcblock at tt, rin with 300 samples at tt | Q1's 1/gm against its summed device gm, the DC block, and the spread |
| `make noise-split` | noise_split_5p15, noise_split_5p5 and noise_split_5p85 at the four corners | Each instance's share of F - 1 |
| `make startup` | startup with 30 samples at slow_hot and at slow_cold | Q2's idle collector-base voltage and the start-up time under mismatch |
| `make twotone` | twotone at the four corners | IIP3 of the whole chain, with its IM3 slope |
| `make crossings` | rf, stab and rin at the five crossings | The shortest benches at the crossings |
| `make crossings-tran` | tran at the five crossings | Not part of `make records` |

The run folders are `build/signoff/rec_BENCH.CORNER` (with `.SAMPLES` for a
mismatch run), and the logs and lines are in `build/records/`.

### Noise split

The noise_split bench is the rf bench's circuit with three one-point `noise`
analyses that keep each device's contribution (5.15, 5.5 and 5.85 GHz). The
deck writes the noise plot of each to a file, and
`benches/measure/noise_split.tcl` reads one of them. A device's share of
F - 1 is its output noise, squared, over the output noise that the 290 K
source would give through the same gain, 4kT0 x 50 ohm x (onoise/inoise)^2.
Every device is charged to the subcircuit instance that holds it, so the
kit's npn13G2, rsil and MOS cells and our coil each count as one, and the
units of an array are charged together (xq1_0 to xq1_31 become
`xdut_xcb_xq1`). Names are printed with underscores in place of dots, for
example:

| Figure | Instance |
|---|---|
| `xdut_xcb_xq1` | Q1, 32 units |
| `xdut_xl1` | L1's loss |
| `xdut_xle` | Le's loss |
| `xdut_xce_xre`, `xdut_xce_xr2` | RE and R2 |
| `xdut_xce_xq2a`, `xdut_xce_xq2b` | The two halves of Q2 |
| `rpad` | The pad model's 15 ohm |

Shares above 0.002 are printed, along with their sum over every device
(`f_minus_1`), the noise figure from that sum (`nf_db`) and the one from
inoise as the rf bench takes it (`nf_inoise_db`). The script fails when the
sum and inoise disagree by more than 1e-4 of F - 1, which is what counting a
device's parts as well as its total would do. Each frequency is its own
bench because signoff's summary line shows at most 30 figures.

### Two-tone run

Two tones at 5.495 and 5.505 GHz start at 0.2 us at -48 dBm each and step to
-42 dBm at 0.6 us. IM3 is read over 0.4 to 0.6 us and 0.62 to 0.82 us, two
beats each. At -36 and -30 dBm the IM3 slope read 3.66 at fast_cold, so those
levels were outside the weakly nonlinear range. The deck runs at fixed 2 ps
steps with reltol 1e-6, because steps that follow the 10 MHz envelope make
IM3 of their own (the deck's comment gives the figures). `im3_margin_db` is
the smaller IM3 of the two windows over the largest amplitude at the
half-spacing bins, where no product falls, so it shows how far IM3 stands
above the numerical floor. An IM3 slope within 3 +- 0.3 and a margin of
40 dB or more make a trustworthy IIP3.

### Start-up bench

The startup bench is the tran bench without the tones, the kick and the step
pacing. It ramps the supply, idles, asserts pd from 0.5 to 0.65 us and runs
to 1.0 us, which takes seconds instead of five minutes.
`benches/measure/startup.tcl` and `tran.tcl` share their procedures in
`benches/measure/bias.tcl`, so both give the same idle, power-down and
start-up figures on the same data.

### Crossings

The specification's supply and temperature ranges allow process crossings
beyond the four corners of the limits. They are defined as corners in
`records/huallo_records.toml`, which signoff accepts next to the included
ones.

| Corner | Process | res, cap | hbt | vdd (V) | temp (C) |
|---|---|---|---|---|---|
| fast_hot | ff | bcs | bcs | 1.425 | 85 |
| slow_hbt_cold | ss | bcs | wcs | 1.425 | -20 |
| slow_hbt_hot | ss | bcs | wcs | 1.425 | 85 |
| fast_hbt_cold | ff | wcs | bcs | 1.425 | -20 |
| fast_hbt_hot | ff | wcs | bcs | 1.425 | 85 |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The four leaf blocks and their symbols |
| `spice/huallo.spice` | Top level and the coil model |
| `benches/` | ngspice decks, and `benches/measure/` the Tcl measurements that read their output |
| `jopt/` | J_opt study (Python) |
| `signoff/` | Sign-off configuration, the copy of the locked limits and the pending list |
| `records/` | Configuration of the runs kept outside CI and the crossing corners |
| `doc/` | Design review, design failures, J_opt curves and records |
| `tests/` | Tests of the measurements and the J_opt fit, with their inputs in `tests/cases/` |

## J_opt

The study (`make jopt`, schematic-level device runs) sweeps NF_MIN of a single
npn13G2 at 5.5 GHz, fitting the noise parameters from `.noise` runs at several
source impedances. The kit model puts
J_opt at 1.22 mA/um2, and NF_MIN stays within 0.1 dB of its minimum down to
0.257 mA/um2. Q1 is 32 units, the count at that low-density end, which also
gives the input stage's best noise figure at the slow_hot band edge
(`doc/jopt.png`). Measured silicon can put J_opt elsewhere, since the figure
comes from the kit's model only.
