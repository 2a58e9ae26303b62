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

The four coils (Le 4 nH, L1 4.52 nH, L2 0.6 nH and Le2 1.8 nH) are lumped
models with a Q of 10 at 5.5 GHz, in the top level `spice/huallo.spice`,
outside the blocks. The model's series loss is its DC resistance too, and Q1's
bias replica copies Le's share of it. A coil with only a fraction of that
resistance at DC raises Q1's current and takes 1/gm at tt below the
specification's window, so such a coil fails the 1/gm row. L1 was 5.3 nH on
the schematic. The drawn core's capacitance on Q1's collector moved the tank
down, to 4.7 nH for the first layout and 4.52 nH once its paths were widened
for their currents.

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
| `ef_buffer` | in out vb vdd vss | Coupling capacitor, 2 kohm base feed, 11 ohm base stopper, Q3 (2 x Nx=6) fed through 33 ohm with 2.4 pF, 179 ohm sink |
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

All four blocks are drawn in KLayout with the kit's PCells (library SG13_dev),
one short script a block (`layout/cb_stage.py`, `ce_stage.py`, `ef_buffer.py`
and `ptat_bias.py`), which share the layer map and a few via and ring helpers
in `layout/common.py`. `make gds` writes `build/gds/CELL.gds`, and `make
layout-png` draws the four blocks side by side into `doc/layout.png`. Every
npn13G2 unit is its own PCell, and every port is a labelled pin on metal.
The coils stay in the top level.

Every net that an npn13G2 terminal touches carries one text label where its
array meets it, because Magic's resistance extraction puts all npn13G2
terminals of a net on its label and, on a net with no label, on an arbitrary
node. A second text on a port net is ignored, so a port's pin stands where
its array meets the net: e where Q1's fingers leave the DC block's plate, lim
on QL's base feed, out on Q2's collector plate, and vb1 to vb3 at their
replicas' base resistor taps. The blocks are joined in the SPICE top level,
not in layout, so a pin need not sit at the edge.

![Drawn core: cb_stage, ce_stage, ef_buffer and ptat_bias](doc/layout.png)

Every path that carries a bias current, and every RF node, is drawn as wide
metal with via arrays sized by its current and by a series resistance budget,
because the capacitance-only extraction sees neither (see "Current paths"
below). A single cut costs 9 ohm, which in Q1's emitter is in series with the
50-ohm source.

In cb_stage, Q1's 32 units form a 4 x 8 array in a contacted substrate ring,
with every second row mirrored. Each unit's emitter rises through its own
stack (the PCell's eight Via1 cuts, then 4 x 4 cuts at Via2 to Via4 and three
TopVia1) into one TopMetal1 finger a row, and the four fingers run straight
from the DC block's top plate. The fingers sit 1.2 um off their rows, away from
the collector bars, to keep the collector's capacitance to the emitter down.
The base plates are picked up by seven Metal3 straps between the columns,
which land on one bar across the foot of the array. That bar goes up to a
TopMetal1 plate on CB through about 780 cuts a level and 225 TopVia1. The
collectors of each facing pair of rows rise through a 2 x 4 stack at each
facing pair of units to a Metal5 bar, and the bars leave on TopMetal1 at the right edge. The DC block
and rail bypass sit on the pad side, CB under the array, and QL with CL next
to the collector exit.

In ce_stage, Q2 is two mirrored rows of seven units whose collectors share a
Metal2 plate between the rows. R2 stands at the end of that plate, so Q2's
collector current never leaves wide metal. The out pin sits on that plate
at its centre stack, and lp on the right edge. Each unit's base rises through
its own 4 x 2 stack from Via1 to Via4 to a Metal5 strap a row, and both
straps are fed from a Metal5 block on CS's plate at the left edge. The emitter bars run down onto a Metal1 to Metal3 plate over
RE's upper head. RE (rsil, 6 um wide) lies below the array, and its lower head
carries the e pin.

In ef_buffer, Q3's two Nx=6 devices stand side by side in one substrate ring,
with CQ and CC on the left, RC standing above Q3 and the sink RK along the
bottom edge. The emitters rise to a Metal3 bar that drops to RK's head and to
the out pin on the right edge. The base strap is 3 um wide, fed from about 90
Via1 cuts under the stopper's lower head.

In ptat_bias the delta-VBE core and the slave are one 4 x 19 array: QB and QS
in a mirrored checkerboard, QA in the middle column and a dummy column at
each end. The replica row (Q1's 8 units, Q3's one, then Q2's two, with dummies
between the groups) lies directly under the core at the same unit size, and
each replica sits over its emitter resistor. The replicas' emitters come down
on Metal2 straps to a plate over the resistor's near head, and the far heads
rise through via towers to a TopMetal1 vss main. The two R_ptat sections are
two equal segments each, side by side next to the core, their heads joined
on Metal1. The core's and the slave's emitters gather on Metal5 plates with
a Via4 at every pitch, core_emit drops through a cut tower to R_ptat's first
head, and R_ptat's far head and QA's emitters meet on a Metal5 vss plate that
rises through 143 TopVia1 to the TopMetal1 vss main. RS is fed by a TopMetal1
strap down the right edge. In the pgate row,
four MB1 units flank MP1 and MP2 on each side. In the two sgate rows, MB2 and
MB3 units alternate two to one, symmetric about MD. Each row has its own
NWell and ntap row, and a TopMetal1 vdd main feeds the rail feed MF and the
sgate rows. MF feeds a plate over RF's head, and rail leaves on TopMetal1 at
the right edge. The limiter reference (16 units of Nx=10) and the rail clamp
are at the bottom. Other nets shared between groups run on Metal3 spines in a
channel at the left edge. The 12 dummies have
every terminal on vss, so LVS leaves them out.

| Block | Size (um) | Area (um2) | Wiring (fF) | DRC | LVS |
|---|---|---|---|---|---|
| cb_stage | 131.0 x 124.1 | 16257 | 202.8 | 0 errors | match |
| ce_stage | 65.0 x 35.0 | 2275 | 105.5 | 0 errors | match |
| ef_buffer | 135.0 x 51.0 | 6885 | 175.5 | 0 errors | match |
| ptat_bias | 169.4 x 225.0 | 38115 | 2144.6 | 0 errors | match |

Area and wiring are signoff's CELL.area_um2 and CELL.wiring_fF, and DRC and
LVS its checks, from `signoff run signoff/BLOCK.toml --only drc,lvs,pex` of
each block at commit 7e59a96.

signoff's DRC is the kit's KLayout deck, whose rules for the space beside a
wide line (M1.e, 0.22 um beside Metal1 wider than 0.3 um, and M2.e to M5.e,
0.24 um beside Metal2 to Metal5 wider than 0.39 um, each over a parallel run
of more than 1 um) report a narrow line beside a wide one but not two wide
lines: a 1 um wide Metal2 line 0.21 um beside another, over 3 um, gives no
M2.e. So those spaces are drawn to the rule and measured apart from the deck.
KLayout's space check with projection metrics (`Region.space_check` on each
merged metal, with the wide parts found by sizing it down and up by half the
width) finds no place under M1.e, M2.e to M5.e, M1.f or M2.f to M5.f (0.6 um
beside lines wider than 10 um over 10 um) in the four GDS files of commit
7e59a96. That measurement was run once and is not part of `make check`.

`doc/layout.png` is of commit b5281ee, before the labels and the redrawn base
and bias paths. The wiring of the RF nets against the wire loads that the
schematics estimated is below, from `make wiring` at that commit (the
extracted capacitors of each net, to vss and in all, which also counts
coupling to other nets).

| Net | Estimated (fF) | To vss (fF) | In all (fF) |
|---|---|---|---|
| cb_stage rfin | 30 | 30.7 | 34.8 |
| cb_stage e | 10 | 20.1 | 59.4 |
| cb_stage c | 10 | 18.9 | 36.3 |
| cb_stage b | 2 | 53.8 | 81.8 |
| ce_stage in | 0 | 0.9 | 2.7 |
| ce_stage b | 10 | 14.0 | 27.8 |
| ce_stage ei | 2 | 11.1 | 33.6 |
| ce_stage out | 10 | 10.7 | 23.5 |
| ef_buffer bi | 10 | 16.1 | 20.0 |
| ef_buffer b | 2 | 3.2 | 10.4 |
| ef_buffer out | 10 | 5.4 | 20.3 |
| ptat_bias vb1 | 10 | 20.1 | 125.6 |
| ptat_bias vb2 | 10 | 28.1 | 207.6 |
| ptat_bias vb3 | 10 | 19.3 | 181.7 |
| ptat_bias lim | 10 | 48.7 | 168.7 |
| ptat_bias rail | 10 | 59.9 | 166.1 |

Q1's emitter and collector carry two to four times the estimate, from the
stacks at every unit, the fingers and the DC block's plate edge, and the base
carries the foot bar's plate. Each extra femtofarad on c moves the tank down,
which is why L1 went from 4.7 to 4.52 nH with the repair. The bias cell's nets
carry far more, mostly coupling inside the mirror rows and the limiter array,
which is harmless on DC nets.

Each block also has a configuration of kind analog (`signoff/cb_stage.toml`,
`ce_stage.toml`, `ef_buffer.toml` and `ptat_bias.toml`) that lists that block
alone. It runs DRC, LVS and the extraction of its block, and one bench whose
deck (`build/benches/BENCH_BLOCK.sp`, written by `make decks`) includes the
other three blocks as schematics with their wire loads. The locked rows are
s11 for cb_stage, gain for ce_stage and rin for ptat_bias, and ef_buffer has a
row of our own, the buffer's own peaking at most 0.5 dB.

## Current paths

The paths of the budget table are listed by hand beside each block, in
`layout/BLOCK.paths.toml`: each path is a chain of segments, a box on a metal
with the direction of its current, or a box on a cut level, each with its
share of the path's current and the number of copies. `make vias` runs
`layout/vias.py`, which reads the GDS, counts the cuts a level inside each cut
box, and sums the squares of each metal box from cross-sections of the drawn
metal. A path's resistance is the sum over its segments of R times the
square of the share, which gives R / n for n equal branches. The kit's
figures are those of the SG13G2 Process Specification, sections 2.14 and
2.15, and of the kit's Magic extraction rules (typical): 17 ohm a contact,
9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1, 110 and 88 milliohm a square on
Metal1 and Metal2 to Metal5, 18 on TopMetal1. A resistor head is one contact
bar in the kit's PCells. It is counted as one contact each 0.34 um of its
length for the current, an estimate and not a rating of the kit.

Magic's resistance extraction counts every wire but those to npn13G2
terminals, which all sit on the net's label. So a path that reaches npn13G2
terminals names its label (`label = [metal, x, y]`), and the segments past
the label, toward a resistor, capacitor or pin, are marked `extracted`. The
rest of the path is left to the wired benches. The check fails on:

- a path over its budget, or a cut or metal line over the kit's current limit
- a box with no metal across it or no cut in it
- a path of the budget table that is not listed
- a replica whose resistance over its unit ratio is not within 0.3 ohm (Q1)
  or 0.4 ohm (Q2) of its stage's path
- a label that is missing from the GDS, stated elsewhere, or not the net's
  only text
- an unmarked segment that the units reach only through the label (the
  extraction and the wired benches would both count it), or a marked one
  that the units reach but the label does not (neither would)
- a net of a block's schematic that no path lists and the file's `[quiet]`
  table does not name with its reason

The currents are the largest of any corner or crossing plus 10%, which
`make currents` takes from operating points of the schematic (`benches/currents.sp`
at the four corners and five crossings) into `build/currents.txt`. Nothing
there is copied by hand. The bias cell's mains carry the supply current less
Q2's and Q3's collector currents, which reach vdd through L2 and the buffer.

The paths from `make vias` at commit b143d39 (typical resistance at 27 C;
the current is the run's largest plus 10%, with its corner; the worst load is
the most loaded cut, contact or line of the path against the kit's limit; the
last column is the part that the wired benches add):

| Path | Block | Current (mA) | Cuts (ohm) | Metal (ohm) | Budget, cuts + metal (ohm) | Worst load | Wired (ohm) |
|---|---|---|---|---|---|---|---|
| Q1 emitter: DC block's plate to the units | cb_stage | 0.977 (fast_hot) | 0.111 | 0.063 | 0.3 + 0.2 | 1% | 0.174 |
| Q1 base: plates to CB | cb_stage | 0.003 (slow_hbt_hot) | 0.070 | 0.130 | 0.6 + 0.4 | 0% | 0.200 |
| Q1 collector: units to the c pin | cb_stage | 0.976 (fast_hot) | 0.419 | 0.459 | 0.5 + 0.5 | 12% | 0.878 |
| Q2 emitter: bars to RE and the e pin | ce_stage | 4.873 (fast_hot) | 0.355 | 0.274 | 0.5 + 0.5 | 94% (RE's heads) | 0.171 |
| Q2 collector: plate to R2 | ce_stage | 4.868 (fast_hot) | 0.172 | 0.398 | 1 + 1 | 94% (R2's head) | 0.123 |
| Q2 base: CS's plate to the straps | ce_stage | 0.015 (slow_hbt_hot) | 0.321 | 0.370 | 0.5 + 0.5 | 0% | 0.660 |
| Q2 tap: CP's plate to the base label | ce_stage | 0.015 (slow_hbt_hot) | 0.183 | 0.173 | 0.5 + 0.5 | 0% | 0 |
| Q3 collector: vdd through RC | ef_buffer | 4.186 (fast_cold) | 0.467 | 0.286 | 1 + 1 | 98% (RC's heads) | 0.256 |
| Q3 emitter: units to out | ef_buffer | 4.188 (fast_cold) | 0.049 | 0.330 | 1 + 1 | 61% | 0.379 |
| Q3 sink: out to RK | ef_buffer | 3.702 (fast_cold) | 0.214 | 0.037 | 1 + 1 | 86% (RK's head) | 0 |
| Q3 base: coupling capacitor through the stopper | ef_buffer | 0.011 (slow_hbt_hot) | 0.397 | 0.630 | 1 + 1 | 1% | 0.371 |
| Q1's replica emitters to vss | ptat_bias | 0.243 (fast_hot) | 0.352 | 0.332 | 2.0 + 1.2 | 3% | 0.188 |
| Q2's replica emitters to vss | ptat_bias | 0.701 (fast_hot) | 1.033 | 0.731 | 7 + 7 | 28% | 0.510 |
| Core emitters to R_ptat | ptat_bias | 0.031 (fast_hot) | 2.258 | 1.918 | 3.0 + 2.5 | 2% | 2.266 |
| Slave emitters to RS | ptat_bias | 0.035 (fast_hot) | 2.835 | 2.260 | 3.5 + 3.0 | 14% | 2.004 |
| R_ptat's feeds (three) | ptat_bias | 0.031 (fast_hot) | 0 | 0.198 to 0.379 | 0.5 + 0.5 | 2% | 0 |
| Rail feed | ptat_bias | 1.065 (fast_cold) | 0.404 | 0.081 | 0.5 + 0.5 | 31% (RF's heads) | 0 |
| vdd main | ptat_bias | 2.422 (fast_hot) | 0.111 | 0.126 | 0.5 + 0.5 | 70% | 0 |
| vss main | ptat_bias | 2.422 (fast_hot) | 0.272 | 0.131 | 0.5 + 0.5 | 12% | 0 |

Q1's replica reads 0.171 ohm over its ratio of 4 against 0.173 ohm of Q1's
emitter path, and Q2's 0.252 ohm over its ratio of 7 against 0.629 ohm,
within 0.3 and 0.4 ohm. The replicas are trimmed by the Via1 columns at their
resistors' near heads (`RE1_HEAD_COLUMNS` and `RE2_HEAD_COLUMNS` in
`layout/ptat_bias.py`). Note that most of a replica's path lies past its
label and is extracted, while most of its stage's is wired, and only the
wired part follows the corner (below), so the balance holds at typical only.

The wired benches (`benches/wired.tcl`, with its procedures in
`benches/wiring.tcl`) take signoff's extracted netlist and put each path's
wired part back as one resistor between its net and the npn13G2 terminals
behind it (Q1's emitters, for example). They scale the typical figures to the
corner: cuts by 2.22 and metal by 1.17 at the kit's high-resistance corner
(wcs), 0.56 and 0.83 at the low one (bcs), and both by 0.345% a kelvin from
27 C, which is metal's 20% at 85 C. Every bench of the main configuration and
of the block configurations runs this way, so every row is judged on the
resistance extraction with the terminal wiring put back. Magic's extraction
itself gives one typical netlist, with no corner and no temperature.

## Results

Every row is judged on Magic's resistance extraction ("rc") of the four
drawn blocks, with the wiring to the npn13G2 terminals put back by the wired
benches at the corner's temperature and resistance corner (see "Current
paths"). The table is from the clean-clone CI run of commit b143d39
(`.ci/run`, CI time 5573 s on 8 cores), every configuration SIGNOFF PASS.
The rin rows are the range of 30 mismatch samples at tt.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Noise figure, worst in band (dB) | at most 4.0 | 3.37 | 3.97 | 3.50 | 2.87 |
| S11, worst in band (dB) | at most -9 | -16.4 | -15.1 | -11.8 | -18.8 |
| Gain into the mixer, lowest in band (dB) | at least 12 | 18.0 | 17.2 | 17.3 | 16.7 |
| Input 1/gm, 30 samples (ohm) | 42.5 to 57.5 | 46.1 to 55.2 |  |  |  |
| Input 1/gm, QA as four devices (ohm) | 42.5 to 57.5 | 45.9 to 54.1 |  |  |  |
| Supply power (mW) | at most 14 | 12.1 |  |  |  |
| Stability factor mu, smallest (pd asserted) | above 1 | 1.12 | 1.09 | 1.12 | 1.15 |
| Largest Vce, any state (V) | at most 1.6 | 1.510 | 1.460 | 1.435 | 1.589 |
| Largest Vce while biased (V) | at most 1.4 | 1.287 | 1.216 | 1.320 | 1.362 |
| Peaking, 10 to 30 GHz over in-band (dB) | at most 0 | -17.2 | -17.3 | -18.3 | -15.3 |
| Buffer's own peaking (dB) | at most 0.5 | 0.017 | 0.057 | 0.019 | 0.002 |
| Output ripple, no input (mV) | at most 1 | 0.034 | 0.043 | 0.047 | 0.023 |
| Ripple decay after a kick | at most 0.5 | 0.010 | 0.014 | 0.016 | 0.005 |
| Transient gain, -30 dBm tone (dB) | at least 12 | 19.5 | 18.5 | 18.4 | 19.0 |
| Start-up (us) | at most 1 | 0.24 | 0.33 | 0.32 | 0.17 |
| Supply current in power-down (uA) | at most 10 | 3.98 | 8.57 | 5.02 | 4.62 |
| Q2 collector above base, idle (V) | at least 0.05 | 0.182 | 0.141 | 0.141 | 0.251 |
| rfout DC level, idle (V) | at least 0.35 (0.42 at tt) | 0.435 | 0.438 | 0.369 | 0.432 |
| IIP3 on the model (dBm) | at least -14 | -7.77 | -8.47 | -3.48 | -5.72 |
| Model gain against transistors (dB) | at most 0.5 | 0.0009 | 0.0050 | 0.0049 | 0.0043 |

The stability row's minimum is read with pd asserted at 30 GHz, where every
device is off. With pd released mu is at least 1.42 (fast_cold, at
0.5 GHz), and 1.55 to 1.62 at the other corners. The
headline, nf at slow_hot, is 3.97 dB against the 4.0 dB limit. Stretch rows
at tt: nf 3.37 dB against 3.0 dB (missed) and S11 -16.4 dB against -12 dB
(met). `signoff/pending` lists the failing case of a coil with less DC
resistance, the work that is not built yet (power-down held in order, the ESD
pair, compression, a fault on a short bench, the datasheet's integrator
items, the README's order) and the CI time.

The capacitance-only extraction without any wiring (`make records-c`,
`doc/records_c.txt`, same circuit) reads:

| Row | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Noise figure (dB) | 3.32 | 3.86 | 3.43 | 2.84 |
| S11 (dB) | -16.4 | -15.3 | -11.9 | -18.8 |
| Gain (dB) | 18.0 | 17.4 | 17.3 | 16.7 |
| 1/gm, nominal (ohm) | 48.77 | 50.01 | 64.23 | 44.94 |

So the wiring costs 0.11 dB of noise figure at slow_hot in all, and 1/gm at
tt moves 0.18 ohm between the two views (48.96 ohm on the resistance view).
The noise split at slow_hot on the resistance view (`signoff sim
records/huallo_records.toml noise_split_5p15 noise_split_5p85`, commit
b143d39) reads F - 1 = 1.480 at 5.15 GHz and 1.495 at 5.85 GHz, the worst
edge:

| Share of F - 1 | 5.15 GHz | 5.85 GHz |
|---|---|---|
| Q1, 32 units (`xdut_xcb_npn13g2_x32`) | 0.955 | 0.973 |
| L1's loss | 0.225 | 0.173 |
| Q2, 14 units | 0.044 | 0.073 |
| R2 (`xdut_xce_x2`) | 0.057 | 0.064 |
| Le's loss | 0.053 | 0.041 |
| Q3 | 0.032 | 0.044 |
| cb_stage's wiring (`xdut_xcb`) | 0.032 | 0.034 |
| RE (`xdut_xce_x3`) | 0.016 | 0.012 |
| ef_buffer's stopper and its heads (`xdut_xef_x5`, `xdut_xef`) | 0.016 | 0.025 |

Most of cb_stage's wiring is the counted terminal wiring of Q1's base, emitter
and collector (0.010, 0.010 and 0.007 at 5.15 GHz).

The extraction joins the four QA units of the bias core into one device with
nx=4, which then takes one mismatch draw instead of four, so the rin row
reads a wider spread than the drawn core has. The bench `rin_units` splits
that device again before it simulates, and its own row holds the same
limits. The cause is in `doc/failures.rst`.

## Building and checking

The project needs ngspice 45, OpenVAF, xschem, KLayout, Magic and Netgen, Tcl with
tcllib, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit
under `PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. The datasheet's curves and their test need gnuplot as well. signoff judges every
row of the specification from our benches. Its last line is the verdict, and
only SIGNOFF PASS means signed off. SIGNOFF OPEN says that everything that
failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Builds the netlists, runs the rf, stab, rin and tran benches at tt and prints the results table |
| `make check` | The test command. Builds the netlists, the layouts and the block decks, takes the path currents and runs the via and current check, checks the resistance extraction for orphaned nodes, runs the tests (pytest) and the whole `signoff run` of every configuration in `signoff/` at every corner with the mismatch samples, then prints `signoff/pending` |
| `make gds` | Draws the four blocks into `build/gds` |
| `make model` | Compiles the Verilog-A model with OpenVAF into `build/model/huallo_lna.osdi` |
| `make decks` | Writes each block configuration's deck, with the other blocks' netlists included, into `build/benches` |
| `make currents` | Operating points of the schematic at the four corners and five crossings, and the largest current of each path into `build/currents.txt` |
| `make vias` | The via and current check of every listed path, which also writes the path resistances for the wired benches into `build/paths.tsv` |
| `make wiring` | Extracts the four blocks and prints each net's capacitance against its estimated wire load |
| `make layout-png` | Writes `doc/layout.png` from the drawn blocks |
| `make jopt` | The J_opt study of npn13G2, which writes `doc/jopt.csv`, `doc/jopt_count.csv` and `doc/jopt.png` |
| `make records` | Runs kept outside CI, written to `doc/records.txt` (see below) |
| `make records-extracted` | The crossings' shortest benches and the 300-sample rin and rin_units runs on the extracted core, written to `doc/records_extracted.txt` |
| `make records-c` | rf and rin at the four corners on the capacitance-only extraction, without the wiring put back, written to `doc/records_c.txt` |
| `make orphans` | Magic's resistance extraction of the four blocks, which fails on any npn13G2 terminal hung on an arbitrary node |
| `make records-twotone` | The two-tone runs with 10 MHz spacing at the four corners, slow_cold without tones, and the model bench at the four corners, written to `doc/records_twotone.txt` |
| `make curves` | The datasheet's curves from runs of the extracted core (`doc/curve_*.png`), with gnuplot |
| `make curves-im3` | The two-tone plot `doc/curve_im3.png`, from the model bench's runs of `make records-twotone` |
| `make records-lim` | QL's idle current and the rf figures with 1 nA drawn from lim and fed into it, at slow_hot and fast_cold, written to `doc/records_lim.txt` |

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
| `make twotone` | twotone at the four corners (10 MHz spacing), and twotone_quiet at slow_cold from a supply ramp and from the operating point | IIP3 of the whole chain with its IM3 slope, and the drift of the bias without tones |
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
into `doc/records_extracted.txt`. The file now holds the run on the repaired
core (commit e8559e9, whose circuit and layout are those of b5281ee). Over
300 samples at tt, rin reads 41.3 to 58.2 ohm (sigma 2.76 ohm) with QA joined
as the extraction gives it, and rin_units 45.1 to 55.4 ohm (sigma 1.98 ohm)
with QA as its four drawn units, 2.6 and 2.1 ohm inside the limits. Before the
repair (commit ecabf8c) they read 42.2 to 59.9 ohm (sigma 3.18 ohm) and 45.9
to 55.0 ohm (sigma 2.03 ohm). The schematic gave 44.9 to 56.8 ohm (sigma 2.04 ohm).
With QA joined, rin's tails fall 1.2 ohm under and 0.7 ohm over the
specification's window of 42.5 to 57.5 ohm, because the joined device takes
one mismatch draw for four units ("QA joined in the extraction" in the design
failures). The drawn core has four units, so rin_units is the figure held to
the window; both rows pass on CI's 30 samples.

### Noise split

The noise_split bench is the rf bench's circuit with three one-point `noise`
analyses that keep each device's contribution (5.15, 5.5 and 5.85 GHz). The
deck writes the noise plot of each to a file, and
`benches/measure/noise_split.tcl` reads one of them. A device's share of
F - 1 is its output noise, squared, over the output noise that the 290 K
source would give through the same gain, 4kT0 x 50 ohm x (onoise/inoise)^2.
Every device is charged to the subcircuit instance that holds it, so the
kit's npn13G2, rsil and MOS cells and our coil each count as one, and the
units of an array are charged together. On the schematic xq1_0 to xq1_31
become `xdut_xcb_xq1`. The extraction renames every device, so there the
devices of one instance with the same cell, nets and parameters are one
array, named after the instance, the cell and the count: Q1's units become
`xdut_xcb_npn13g2_x32`. Names are printed with underscores in place of dots,
for example (schematic):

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
bench because signoff's summary line shows at most 30 figures. Beyond 27
shares the line keeps the 25 largest and adds their `rest` and
`rest_count`. The benches run with the terminal wiring put back, whose
resistors are charged to their block (`xdut_xcb` for Q1's paths).

### Two-tone run

The twotone deck starts from the operating point and applies two tones about
5.5 GHz from t = 0 at -54 dBm each, stepped to -48 dBm and -42 dBm (each step
in phase with the running tones). With 10 MHz spacing the levels end at 0.3,
0.54 and 0.78 us, and each is read over its last two beats (0.2 us).
`benches/measure/twotone_pick.tcl` takes IIP3 from the pair of adjacent levels
whose IM3 slope is within 3 +- 0.3 and whose IM3 stands 20 dB or more above
the half-spacing bins, where no product falls, and marks the figure as not
qualified where no pair does. The deck runs at fixed 2 ps steps with reltol
1e-6, because steps that follow the envelope make IM3 of their own (the deck's
comment gives the figures).

The first two-tone deck started from a supply ramp and read its windows from
0.4 us. At slow_cold IM3 then stood only 0.5 dB above the half-spacing bins
at -48 dBm. The same deck without tones (`twotone_quiet` in `make
records-twotone`) shows why: over that window the limiter's reference lim
still rises by 72 mV, because its 160 emitters run at nanoamps when cold, and
IC1 moves by 0.11%. The spectrum at the IM3 bins is then -156 dBV. Started
from the operating point, nothing drifts and the same bins read -280 dBV. In
`doc/records_twotone.txt` every corner now qualifies at -54 and -48 dBm: IIP3
-7.40 dBm (tt), -9.25 dBm (slow_hot), -1.39 dBm (slow_cold) and -5.47 dBm
(fast_cold), with IM3 slopes of 3.01 to 3.07 and IM3 54 to 76 dB above the
half-spacing bins. Each 10 MHz run takes 43 to 50 minutes on the extracted
core.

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

On the repaired and extracted core (`make records-extracted`, commit
b5281ee, and again at e8559e9 with the same figures) the shortest benches give:

| Corner | nf (dB) | S11 (dB) | Gain (dB) | mu | rin (ohm) |
|---|---|---|---|---|---|
| fast_hot | 3.26 | -14.6 | 17.7 | 1.10 | 36.1 |
| slow_hbt_cold | 2.94 | -16.2 | 17.5 | 1.13 | 46.1 |
| slow_hbt_hot | 3.37 | -18.0 | 18.0 | 1.10 | 36.6 |
| fast_hbt_cold | 3.41 | -13.8 | 17.3 | 1.10 | 65.0 |
| fast_hbt_hot | 3.75 | -17.4 | 18.6 | 1.08 | 50.1 |

Every row but rin holds there as on the schematic. The tran bench was not run
again at the crossings on the extracted core, and the wired benches were not
run at the crossings.

### Magic's resistance extraction

The "rc" record of commit b5281ee read nf 6.19 dB at slow_hot, with Q1's 32
bases behind a 34.6 ohm piece. That piece was RB's own feed (one contact, one
Via1, one Via2 and thin metal): the base net had no label, so Magic hung the
bases on the first terminal node it met, RB's head, and logged an orphaned
node. It was not the device's own connection, as this README once read. The
labels, the pins moved to where their arrays meet their nets and the redrawn
bias paths are in "Layout" above, and `doc/failures.rst` keeps each fault
found on the way. `make orphans` runs the extraction of the four blocks and
fails on any orphaned node in their logs (`layout/orphans.tcl`).

Magic still logs "Error in extracting node" for the emitters of the
multi-emitter units (Q3's two Nx=6 devices, the limiter reference's 16 Nx=10
units and the clamp QC). Magic finds such an emitter as a diffusion node with
no metal of its own, and signoff joins it to its net's label like every
npn13G2 emitter, so nothing is lost.

`make records-c` runs rf and rin at the four corners on the
capacitance-only extraction without any wiring put back, into
`doc/records_c.txt`, beside the signed view. At commit b143d39 1/gm at tt
reads 48.773 ohm there and 48.956 ohm on the resistance view with the
terminal wiring.

### A leak on the limiter's reference

`make records-lim` runs the rf deck with 1 nA drawn from lim and fed into it,
at slow_hot and fast_cold, into `doc/records_lim.txt` (commit b5281ee). QL
idles at 37.60 nA at slow_hot and reads 37.595 and 37.612 nA with the leak,
and 26.20 to 26.22 nA at fast_cold. nf and S11 don't move in their fourth
digit. Each of the reference's 160 emitters runs near QL's density, so the
reference carries about 5 uA in all and a leak of a nanoamp is 0.02% of it.
A trial with 1 uA drawn took QL to 29.3 nA.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | The four leaf blocks and their symbols |
| `spice/huallo.spice` | Top level and the coil model |
| `benches/` | ngspice decks, the command benches (`rin_units.tcl`, `wired.tcl`, `model.tcl`) and `benches/measure/` the Tcl measurements that read their output |
| `model/` | The Verilog-A model of the LNA |
| `plots/` | The datasheet's curves (`make curves`, `make curves-im3`) |
| `jopt/` | J_opt study (Python) |
| `layout/` | One KLayout script a block with its path list, the shared helpers, the via and current check, the currents collector and the wiring comparison |
| `signoff/` | Sign-off configurations, the copy of the locked limits and the pending list |
| `records/` | Configuration of the runs kept outside CI and the crossing corners |
| `doc/` | Datasheet, design review, design failures, curves and records |
| `tests/` | Tests of the measurements, the model's fit, the curves, the via check, the wired netlist and the J_opt fit, with their inputs and planted cases in `tests/cases/`, and the planted faults of the sign-off in `tests/faults/` |

## Model

`model/huallo_lna.va` is a behavioural model of the whole LNA, written for
OpenVAF (`make model`). Its input is rin in series with lin. The input voltage,
plus a noise voltage vn, drives a compressive cubic,
av (u - 4 u^3 / (3 vip3^2)), where vip3 is the amplitude of each tone at the
two-tone intercept. The cubic drives a parallel RLC of 1 ohm whose peak gain
is av at f0 with a quality factor q, and rfout follows the tank through rout
with a DC level vout_dc. The band-pass uses `ddt` on internal nodes, because
OpenVAF has no Laplace filters, and the resistive contributions make no noise
of their own, so vn is the model's only noise.

The `model` bench (`benches/model.tcl`, a command bench in
`signoff/huallo.toml`) fits it at each corner from the extracted core and then
runs it:

1. `benches/model_ac.sp` on the transistors gives the input and output
   impedance, the gain from rfin and from the source, and the input noise,
   5.0 to 6.0 GHz.
2. The twotone deck on the transistors with 100 MHz spacing, -54 and -48 dBm,
   levels ending at 60 and 110 ns (30 ns after the step, because Q1's base
   feed settles in about 6 ns), gives IIP3 as in the records.
3. `benches/measure/model_fit.tcl` takes rin and lin from the input impedance
   at 5.5 GHz, rout from the output impedance with the mixer load taken off,
   and av, f0 and q from a least-squares fit of the open-circuit gain in band
   (1/|H|^2 is linear in 1, f^2 and 1/f^2). vip3 and vn are the intercept and
   the input noise moved from the source's EMF to rfin.
4. The model runs `model_ac.sp` and the twotone deck with 10 MHz spacing, and
   `benches/measure/model_check.tcl` compares gain and noise figure.

It prints `gain_error_db`, the model's gain at 5.5 GHz less the transistors',
in magnitude, and `iip3_dbm` from the model's own two-tone run, with the
transistor figures (`transistor_*`), the fit (`fit_*`) and the in-band
differences beside them. A corner takes about 6 minutes, nearly all of it the
transistors' two-tone run. The records show the 100 MHz run within 0.3 to
0.9 dB of the 10 MHz run at every corner (`doc/records_twotone.txt`), and the
datasheet gives both.

## Planted faults

Each `[[fault]]` entry is a patch in `tests/faults/` that signoff applies to a
copy of the project. It must fail its check there.

| Patch | Slip | Caught by |
|---|---|---|
| `le2_tenth.patch` | Le2 typed as 0.18 nH instead of 1.8 nH in the top level | iip3 on the model, -14.75 dBm at fast_cold (-10.1 to -13.7 dBm elsewhere). nf, S11 and gain still hold, and mu at tt too |
| `l1_at_schematic_value.patch` | L1 left at the schematic's 5.3 nH instead of 4.52 nH | nf, 4.19 dB at slow_hot (3.89 dB clean), only 0.19 dB over the limit |
| `foot_plate_without_via3.patch` | The plate under Q1's base bar drawn from Metal4 instead of Metal3 in `layout/cb_stage.py` | LVS of cb_stage, which finds the base net split in three (DRC stays clean) |

The first two are in `signoff/huallo.toml` and the third in
`signoff/cb_stage.toml`. In the CI run of 2772f96 the two circuit faults took
682 s together, nearly all of it the model bench at four corners with Le2 at
a tenth, and the layout fault 3 s.

## J_opt

The study (`make jopt`, schematic-level device runs) sweeps NF_MIN of a single
npn13G2 at 5.5 GHz, fitting the noise parameters from `.noise` runs at several
source impedances. The kit model puts
J_opt at 1.22 mA/um2, and NF_MIN stays within 0.1 dB of its minimum down to
0.257 mA/um2. Q1 is 32 units, the count at that low-density end. The input
stage alone would still gain a little from more units at the slow_hot band
edge (3.216 dB at 32, 3.165 dB at 40 and 3.118 dB at 60 units,
`doc/jopt_count.csv`), but each unit adds collector capacitance to the tank,
which then needs a smaller L1 with more loss, and the study does not count
that (`doc/jopt.png`). Measured silicon can put J_opt elsewhere, since the figure
comes from the kit's model only. `doc/datasheet.rst` says so with its
reference.
