# Huallo

Huallo is a 5.15 to 5.85 GHz WLAN receive LNA on IHP SG13G2 (npn13G2 SiGe HBTs,
1.425 to 1.575 V, -20 to 85 C). Its input is a common-base stage whose 1/gm is
the 50-ohm match. A PTAT constant-gm bias cell holds that gm over temperature, so
the match does not depend on a base coil that pad and wiring parasitics would
detune. A degenerated common-emitter gain stage and an emitter follower drive
the mixer (200 fF in parallel with 1 kohm).

```
          on chip                                                     mixer
 rfin o--||--+------[Q1]-------+--tap--[Q2]-------+--||--[Q3]----+--o rfout
        5 pF |  CB, 32 units   |   CE, 14 units   |      EF      |
             Le           QL --+ L1      |        R2 + L2        sink
             |      (limiter)   (rail)   Le2      (to vdd)
            vss                          |
                 ^ vb1  ^ lim           vss   ^ vb2         ^ vb3
                 +------+---- ptat_bias ------+-------------+---- rail
                               ^ pd
```

The four coils (Le 4 nH, L1 4.7 nH, L2 0.6 nH and Le2 1.8 nH) are lumped
models with a Q of 10 at 5.5 GHz, in the top level `spice/huallo.spice`,
outside the blocks. L1 was 5.3 nH until the core was drawn, and the extracted
capacitance on Q1's collector moved the tank down by 0.35 GHz.

A single-emitter device QL on Q1's collector limits the tank's downward swing,
because Q2 cuts off when the tank is low. QL idles near 30 nA and takes about
1 mA once the tank is 0.25 V below the rail, which the -20 dBm tone reaches.
Q2 then never swings to cut-off, and every biased collector-emitter voltage
stays under the 1.4 V minimum BVCEO. Its reference `lim` comes from 160
emitters at that idle current density in the bias cell.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `cb_stage` | rfin e c rail vb lim vdd vss | 5 pF input DC block, Q1 as 32 single-emitter npn13G2, 3 pF base bypass and a 2 kohm base feed, 5 pF rail bypass, the tank limiter QL |
| `ce_stage` | in out lp e vb vss | Capacitive tap (0.56) into Q2 (14 single-emitter units), a 16 kohm base feed, RE 12 ohm rsil to e, a 195 ohm and 0.1 pF snubber across Le2, R2 about 123 ohm rppd to lp |
| `ef_buffer` | in out vb vdd vss | Coupling capacitor, 2 kohm base feed, 11 ohm base stopper, Q3 (2 x Nx=6) fed through 33 ohm with 2.4 pF, 176 ohm sink |
| `ptat_bias` | pd vb1 vb2 vb3 rail lim vdd vss | 4:32 delta-VBE core with R_ptat of 30% rppd and 70% rhigh (each two equal segments), PMOS mirrors, a replica per stage (Q2's of two units), the limiter reference, Q1's rail feed and clamp, start-up and power-down with vb2 released slowly |

Compared with the architecture, `ce_stage` has no vdd port because nothing in
it uses it, `cb_stage` has no de-Q resistor across the tank, because it added
noise that the corners could not afford, and both `cb_stage` and `ptat_bias`
have a `lim` port for the limiter's reference.

| Pin | Description |
|---|---|
| rfin | RF input, DC-isolated on chip |
| rfout | Output into the mixer, DC level 0.44 V at tt |
| pd | Power-down, active high. Low at most 0.3 V, high at least 1.0 V |
| vdd | 1.425 to 1.575 V |
| vss | Ground |

## Layout

cb_stage, ce_stage and ptat_bias are drawn by one KLayout script,
`layout/huallo_core.py`, with the kit's PCells (library SG13_dev). `make gds`
writes `build/gds/CELL.gds`, and `make layout-png` draws the three blocks side
by side into `doc/layout.png`. Every npn13G2 unit is its own PCell, and every
port is a labelled pin on metal at the block's edge. The coils stay in the top
level.

![Drawn core: cb_stage, ce_stage and ptat_bias](doc/layout.png)

In cb_stage, Q1's 32 units form a 4 x 8 array in a contacted substrate ring,
with every second row mirrored. The emitter comes in on TopMetal1 from the DC
block's top plate to the array's centre and feeds four row bars from their
middle, and the collector leaves on TopMetal2 from the centre, so the feeds
are mirrored in both axes. The emitter strap differs by at most 1.7 ohm
between units, against 1.6 kohm of 1/gm per unit. The base bypass CB sits
under the array, the DC block and rail bypass on the pad side, and QL with CL
next to the collector exit.

In ce_stage, Q2 is two mirrored rows of seven units whose collectors share a
plate between the rows, tapped at the centre and taken out on Metal5 toward
the buffer. The base straps are fed at the centre line from the tap
capacitors on the left edge, and the emitter straps are tapped symmetrically
and run down to RE and the e pin.

In ptat_bias the delta-VBE core and the slave are one 4 x 19 array: QB and QS
in a mirrored checkerboard, QA in the middle column and a dummy column at
each end. Q1's replica row (8 units, then Q2's 2 and Q3's 1, with dummies
between the groups) lies directly under the core at the same unit size. The
two R_ptat sections are two equal segments each, side by side next to the
core. In the pgate row, four MB1 units flank MP1 and MP2 on each side. In the
two sgate rows, MB2 and MB3 units alternate two to one, symmetric about MD.
Each row has its own NWell and ntap row.
The limiter reference (16 units of Nx=10) and the rail clamp are at the
bottom. Nets shared between groups run on Metal3 spines in a channel at the
left edge, where the bias outputs leave. The 12 dummies have every terminal
on vss, so LVS leaves them out.

| Block | Size (um) | Area (um2) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| cb_stage | 131.0 x 124.1 | 16257 | 170.2 | 0 errors | match |
| ce_stage | 56.5 x 29.0 | 1638.5 | 88.2 | 0 errors | match |
| ptat_bias | 168.9 x 210.2 | 35503 | 1881.2 | 0 errors | match |

Area and wiring are signoff's CELL.area_um2 and CELL.wiring_fF, and DRC and
LVS its checks, from `signoff run` on each block's configuration at commit
ecabf8c. The wiring of the RF nets against the wire loads that the
schematics estimated is below, from `make wiring` at the same commit (the
extracted capacitors of each net, to vss and in all, which also counts
coupling to other nets).

| Net | Estimated (fF) | To vss (fF) | In all (fF) |
|---|---|---|---|
| cb_stage rfin | 30 | 30.8 | 34.7 |
| cb_stage e | 10 | 22.4 | 46.7 |
| cb_stage c | 10 | 18.2 | 29.2 |
| cb_stage b | 2 | 37.4 | 51.3 |
| ce_stage in | 0 | 0.9 | 2.7 |
| ce_stage b | 10 | 14.2 | 27.6 |
| ce_stage ei | 2 | 9.2 | 30.9 |
| ce_stage out | 10 | 9.1 | 21.9 |
| ptat_bias vb1 | 10 | 19.7 | 119.3 |
| ptat_bias vb2 | 10 | 30.1 | 203.1 |
| ptat_bias vb3 | 10 | 19.4 | 178.7 |
| ptat_bias lim | 10 | 48.6 | 160.1 |

The estimates held for rfin and ce_stage's output, but Q1's emitter and
collector carry two to three times theirs, mostly from the DC block's plate
edge and the emitter bars of 32 units. The bias cell's nets carry far more,
mostly coupling inside the mirror rows and the limiter array, which is
harmless on DC nets but slowed the pd buffer (see `doc/failures.rst`).

Each block also has a configuration of kind analog (`signoff/cb_stage.toml`,
`ce_stage.toml` and `ptat_bias.toml`) with its locked row: s11, gain and rin.
They run DRC, LVS and the extraction of their block, and the bench with the
other blocks as schematics. signoff counts such a row as extracted only when
every cell of the bench is drawn, and ef_buffer is not, so the three rows
stay open with a 'tool:' reason on the pending list. The same rows on the
whole extracted core, in `signoff/huallo.toml`, stand in for them and are
met.

## Results

The schematic columns are from `signoff run signoff/huallo.toml` at commit
7d74a8c, with estimated wire loads and the coils of that time (L1 5.3 nH). The
extracted columns are from the same command at commit ecabf8c, with
cb_stage, ce_stage and ptat_bias extracted from their layout (capacitance
only) and ef_buffer still a schematic with its wire loads. signoff labels the
extracted figures "met on the schematic", because ef_buffer is in every
bench. The rin rows are the range of 30 mismatch samples at tt.

| Row | Limit | Schematic tt | slow_hot | slow_cold | fast_cold | Extracted tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|---|---|
| Noise figure, worst in band (dB) | at most 4.0 | 3.13 | 3.71 | 3.28 | 2.61 | 3.28 | 3.83 | 3.41 | 2.78 |
| S11, worst in band (dB) | at most -9 | -17.8 | -17.0 | -13.5 | -22.7 | -17.1 | -15.8 | -12.3 | -20.7 |
| Gain into the mixer, lowest in band (dB) | at least 12 | 19.9 | 18.4 | 18.4 | 18.7 | 18.7 | 17.7 | 17.7 | 17.4 |
| Input 1/gm, 30 samples (ohm) | 42.5 to 57.5 | 46.4 to 54.6 | | | | 44.2 to 56.4 | | | |
| Input 1/gm, QA as four devices (ohm) | 42.5 to 57.5 | | | | | 46.0 to 54.6 | | | |
| Supply power (mW) | at most 14 | 12.4 | | | | 12.4 | | | |
| Stability factor mu, smallest | above 1 | 1.13 | 1.10 | 1.13 | 1.17 | 1.13 | 1.10 | 1.13 | 1.17 |
| Largest Vce, any state (V) | at most 1.6 | 1.515 | 1.443 | 1.449 | 1.587 | 1.510 | 1.454 | 1.436 | 1.588 |
| Largest Vce while biased (V) | at most 1.4 | 1.310 | 1.249 | 1.332 | 1.380 | 1.295 | 1.235 | 1.318 | 1.355 |
| Peaking, 10 to 30 GHz over in-band (dB) | at most 0 | -16.1 | -15.2 | -16.3 | -14.3 | -16.7 | -16.3 | -17.5 | -15.1 |
| Buffer's own peaking (dB) | at most 0.5 | 0.009 | 0.036 | 0.011 | 0.001 | 0.011 | 0.038 | 0.012 | 0.001 |
| Output ripple, no input (mV) | at most 1 | 0.029 | 0.038 | 0.030 | 0.021 | 0.035 | 0.044 | 0.021 | 0.023 |
| Ripple decay after a kick | at most 0.5 | 0.009 | 0.012 | 0.008 | 0.006 | 0.010 | 0.015 | 0.027 | 0.005 |
| Transient gain, -30 dBm tone (dB) | at least 12 | 20.9 | 19.7 | 19.6 | 20.5 | 20.1 | 19.1 | 18.9 | 19.5 |
| Start-up (us) | at most 1 | 0.17 | 0.20 | 0.22 | 0.14 | 0.24 | 0.32 | 0.32 | 0.17 |
| Supply current in power-down (uA) | at most 10 | 2.26 | 3.16 | 2.35 | 2.74 | 3.83 | 7.87 | 4.60 | 4.54 |
| Q2 collector above base, idle (V) | at least 0.05 | 0.173 | 0.135 | 0.132 | 0.240 | 0.174 | 0.137 | 0.133 | 0.241 |
| Q3 collector above base, idle (V) | printed only | 0.144 | 0.113 | 0.106 | 0.183 | 0.144 | 0.113 | 0.106 | 0.184 |
| rfout DC level, idle (V) | at least 0.35 (0.42 at tt) | 0.442 | 0.445 | 0.375 | 0.441 | 0.442 | 0.445 | 0.375 | 0.440 |
| IIP3 on the model (dBm) | at least -14 | not built | | | | not built | | | |
| Model gain against transistors (dB) | at most 0.5 | not built | | | | not built | | | |

Every row that is built is met on the extracted core. The noise figure at
slow_hot, the headline, is 3.83 dB against the 4.0 dB limit. The drawn core
costs 0.12 dB of it, mostly through the larger capacitance on Q1's emitter,
which Le (4 nH) no longer resonates exactly. Le is kept at 4 nH, because its
series resistance is what RE1 in Q1's replica copies. Start-up and the
current in power-down grew with the extracted capacitance of the pd buffer
and with ML at 0.5/2.5, which replaced 0.5/5 so that the bias restarts within
0.32 us. The largest Vce in any state is the supply plus a few millivolts,
from devices that are off in power-down with the collector at vdd, so it
can't fall to the 1.55 V that the plan aimed for at fast_cold (1.575 V
supply). Stretch rows at tt on the extracted core: the noise figure is
3.28 dB against 3.0 dB (missed) and S11 -17.1 dB against -12 dB (met). The
rows still open are on the pending list (`signoff/pending`), with the reason.

The extraction joins the four QA units of the bias core into one device with
nx=4, which then takes one mismatch draw instead of four, so the rin row
reads a wider spread than the drawn core has. The bench `rin_units` splits
that device again before it simulates, and its own row holds the same
limits. The cause is in `doc/failures.rst`.

## Building and checking

The project needs ngspice 45, xschem, KLayout, Magic and Netgen, Tcl with
tcllib, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. signoff judges every
row of the specification from our benches. Its last line is the verdict, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN says that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, runs the rf, stab, rin and tran benches at tt and prints the results table |
| `make check` | The test command. Builds the netlists and the layouts, runs the tests (pytest) and the whole `signoff run` of every configuration in `signoff/` at every corner with the mismatch samples, then prints `signoff/pending` |
| `make gds` | Draws the three blocks into `build/gds` |
| `make wiring` | Extracts the three blocks and prints each net's capacitance against its estimated wire load |
| `make layout-png` | Writes `doc/layout.png` from the drawn blocks |
| `make jopt` | The J_opt study of npn13G2, which writes `doc/jopt.csv`, `doc/jopt_count.csv` and `doc/jopt.png` |
| `make records` | Runs kept outside CI, written to `doc/records.txt` (see below) |
| `make records-extracted` | The crossings' shortest benches and the 300-sample rin and rin_units runs on the extracted core, written to `doc/records_extracted.txt` |

`.ci/run` installs what CI needs and runs `make check`.

## Records outside CI

`make records` runs each record below as `signoff sim
records/huallo_records.toml BENCH --corner CORNER`, with one core a run and
three runs at once, and writes one line a run to `doc/records.txt`. The line
is signoff's summary of the run, followed by the time that the run took. A run
that misses a row still gives its line, because its figures are what we want
to keep. Any other failure stops the target and leaves `doc/records.txt` as it
was. Each group also has its own target, which prints its lines and writes no
file, and `make records-file` rebuilds `doc/records.txt` from the lines
already in `build/records`. A whole `make records` takes about an hour, so
start it in the background.

| Target | Runs | What they show |
|---|---|---|
| `make rin` | rin_gm at tt and slow_hot, rin and rin_dcblock at tt, rin with 300 samples at tt | Q1's 1/gm against its summed device gm, the DC block, and the spread |
| `make noise-split` | noise_split_5p15, noise_split_5p5 and noise_split_5p85 at the four corners | Each instance's share of F - 1 |
| `make startup` | startup with 30 samples at slow_hot and at slow_cold | Q2's idle collector-base voltage and the start-up time under mismatch |
| `make twotone` | twotone at the four corners, and again at fast_cold and slow_cold with other levels | IIP3 of the whole chain, with its IM3 slope |
| `make crossings` | rf, stab and rin at the five crossings | The shortest benches at the crossings |
| `make crossings-tran` | tran at the five crossings | The whole-circuit transient at the crossings |

The run folders are `build/signoff/rec_BENCH.CORNER` (with `.SAMPLES` for a
mismatch run), and the logs and lines are in `build/records/`.

The `doc/records.txt` in the repository was written at commit 7d74a8c, before
the core was drawn, so every figure in it and in the sections below comes
from the schematic with estimated wire loads, unless it is named as
extracted. Since then each line also names its netlist. Once the core was
drawn, `make records-extracted` ran the crossings' shortest benches and the
300-sample rin run again on the extracted core, with rin_units beside it,
into `doc/records_extracted.txt` (commit ecabf8c). Over 300 samples at tt,
rin reads 42.2 to 59.9 ohm (sigma 3.18 ohm) with QA joined as the extraction
gives it, and rin_units 45.9 to 55.0 ohm (sigma 2.03 ohm) with QA as its four
drawn units. The schematic gave 44.9 to 56.8 ohm (sigma 2.04 ohm).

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
| `xdut_xce_xq2` | Q2, 14 units |
| `xdut_xle2`, `xdut_xce_xrd` | Le2's loss and the snubber's resistor |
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
beats each. The level comes from the deck's `tone_dbm` parameter, which the
records configuration sets to -54 dBm at `fast_cold_low_tones` and -36 dBm at
`slow_cold_high_tones` (the corners' process, supply and temperature are
fast_cold's and slow_cold's). At fast_cold the tank limiter's exponential
bends IM3 upward at -42 dBm, and at slow_cold IM3 sits at the numerical floor
at -48 dBm. At -36 and -30 dBm the IM3 slope read 3.66 at fast_cold, so those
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

Every row of the specification and of our own holds at the crossings
(`make records`, schematic):

| Corner | nf (dB) | S11 (dB) | Gain (dB) | mu | Vce biased (V) | Vce any (V) | Q2 headroom (V) | rin (ohm) |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 2.98 | -18.5 | 19.8 | 1.13 | 1.21 | 1.49 | 0.076 | 35.8 |
| slow_hbt_cold | 2.71 | -17.0 | 19.2 | 1.17 | 1.27 | 1.47 | 0.081 | 45.8 |
| slow_hbt_hot | 3.14 | -17.3 | 18.8 | 1.13 | 1.18 | 1.50 | 0.079 | 36.3 |
| fast_hbt_cold | 3.18 | -14.6 | 19.1 | 1.13 | 1.34 | 1.43 | 0.132 | 65.3 |
| fast_hbt_hot | 3.51 | -19.4 | 20.5 | 1.10 | 1.26 | 1.44 | 0.116 | 50.4 |

1/gm leaves the ±15% window at three crossings, because rhigh's wide spread
and negative TC move R_ptat there (bcs and heat lower it, wcs and cold raise
it). The rin row holds at tt
only, and S11 stays at -14.6 dB or better.

On the extracted core (`make records-extracted`, commit ecabf8c) the shortest
benches give:

| Corner | nf (dB) | S11 (dB) | Gain (dB) | mu | rin (ohm) |
|---|---|---|---|---|---|
| fast_hot | 3.16 | -15.4 | 18.5 | 1.13 | 36.0 |
| slow_hbt_cold | 2.86 | -16.8 | 18.2 | 1.16 | 46.0 |
| slow_hbt_hot | 3.29 | -19.5 | 18.2 | 1.13 | 36.5 |
| fast_hbt_cold | 3.32 | -14.1 | 18.0 | 1.13 | 65.1 |
| fast_hbt_hot | 3.66 | -18.4 | 19.3 | 1.10 | 50.2 |

Every row but rin holds there as on the schematic. The tran bench was not run
again at the crossings on the extracted core.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The four leaf blocks and their symbols |
| `spice/huallo.spice` | Top level and the coil model |
| `benches/` | ngspice decks, and `benches/measure/` the Tcl measurements that read their output |
| `jopt/` | J_opt study (Python) |
| `layout/` | The KLayout script that draws the core, and the wiring comparison |
| `signoff/` | Sign-off configurations, the copy of the locked limits and the pending list |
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
