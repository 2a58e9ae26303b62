Design failures
===============

Each entry is a failure met while designing Huallo, with its cause and the fix
that went in. Figures are from the schematic, except in the last part, where
they come from the extracted core.

Gain stage tank tuned below the band
------------------------------------

The first tap (150 fF in series, 216 fF to ground) and Q2's input put the
tank's resonance at 4.85 GHz with L1 at 5 nH, so the noise figure at 5.5 GHz
was 6.5 dB and the gain to Q1's collector only 19 dB. The tap's series
capacitor appears in full across the tank. The tap was cut to 74 fF and 30 fF
and L1 set to 5.6 nH, which centres the tank in the band at tt.

Q2's base feed loading the tank
-------------------------------

A 1 kohm base feed for Q2 appears at Q1's collector as about 6 kohm through a
0.4 tap, which halved the tank's impedance and added its own noise. The feed
is now 4.3 kohm (14 kohm at the tank). Its replica copy scales with it.

Base stopper noise at rfout
---------------------------

A 200 ohm rppd base stopper on Q3 added 0.24 to the noise factor at 5.15 GHz,
because its noise voltage reaches rfout through the follower in full while the
signal there is only about 17 dB above the source. The stopper is now about
20 ohm of rsil. The stab bench shows the follower stays stable with it.

Source resistor temperature in .noise
-------------------------------------

ngspice 45 takes a resistor's instance ``temp`` as TNOM plus that value when it
computes thermal noise, so ``temp=16.85`` puts the 50-ohm source at 317 K.
A noise figure taken as inoise squared over the 290 K source noise then reads
high by 0.093 in the noise factor (0.39 dB at 0 dB, about 0.15 dB at 3 dB).
The matched 6 dB pad showed it (6.12 dB instead of 6.02 dB). The rf bench now
uses a noiseless source resistor and ``rf.tcl`` adds the 290 K source noise,
which holds at every corner without a per-corner ``dtemp``. The J_opt study,
which writes its own decks per corner, holds its source with ``dtemp``. Both
pass the pad at 290 K and at 85 C.

Release settling read through the tone's lead-in
------------------------------------------------

``tran.tcl`` first took the settled value of IC1 after the pd release from the
interval just before the tone window. The tone source starts 20 ns before that
window so that the tank has filled, and IC1 carries the tone there, so the
release never read as settled. The quiet interval now ends where the source
first moves. A test with a 10% lift of IC1 under the tone covers it.

Unit arrays written as vectored instances
-----------------------------------------

Q1 was first drawn as one vectored xschem instance (``Q1[31:0]``). ngspice
accepts the names, but a device probe such as ``@q.xdut.xcb.xq1[0].qnpn13g2[gm]``
can't be parsed, so Q1's summed gm could not be read. Every unit is now its
own instance (``Q1_0`` to ``Q1_31``).

Slow power-down at slow_hot
---------------------------

The first full signoff run read 12.9 uA with pd asserted at slow_hot, against
the 10 uA row, while the bias cell alone draws 0.7 uA in power-down. The supply
current was still falling when it was read, 100 ns after pd. Nothing pulled the
core's base down, so it discharged only through the QA diodes, and the 64 core
and slave units kept conducting from vdd while it did. An NMOS switch (MSB)
now takes the core base to vss in power-down, and the mirror gate pull-ups
were widened from 1 to 4 um. The same bench reads 1.9 uA at slow_hot.

Noise figure over 4.0 dB at slow_hot
------------------------------------

The first whole-chain run at every corner read 4.43 dB at slow_hot at
5.85 GHz. The tank peaked at 5.25 GHz there (5.55 GHz at tt), because hbt wcs
alone moves it down by 0.18 GHz, and the tap into Q2 was 0.35, so the gain
stage and the buffer added 0.55 to the noise factor at the band edge. The rf
bench's deck, rerun with a per-device ``.noise`` summary at slow_hot and
5.85 GHz, gave Q1 0.99, L1's loss 0.15, and the gain stage and buffer 0.55
together.

Three attempts were made, each run with the rf bench at slow_hot and the
twotone bench at fast_cold:

1. Tap widened to 0.56 (CS 9 x 9 um, CP 3 x 3 um) and L1 cut to 5.3 nH, so
   that the slow_hot tank sits between the band edges: 4.08 dB, IIP3 -10.8 dBm
   at -30 dBm a tone (-8.0 dBm before). This is the design now.
2. As 1, with RE cut from 64 to 40 ohm and R2 scaled to keep the stage gain:
   4.00 dB, but IIP3 fell to -13.7 dBm at fast_cold, too close to the
   specification's -14 dBm. Not taken.
3. As 1, with Q2's current raised 29% at the same RE drop (RE 50 ohm, R2
   82 ohm, L2 0.37 nH): 4.04 dB and IIP3 -10.4 dBm for 1.1 mW more. Not taken.

At that point the row stayed open at 4.08 dB. What was left was Q1's own
noise (1.0 of the noise factor at 85 C), L1's loss (0.15 to 0.20) and Le's
(0.05 to 0.06), which the coil Q of 10 fixes, and about 0.25 from the gain
stage and buffer.

The revision of the gain stage closed it. Q2's degeneration became a 1.8 nH
coil (Le2) over a 12 ohm rsil, which took RE's 0.085 down to 0.012, and the
smaller levers followed, each tried with the rf bench at the four corners and
the fast and hot crossing:

- R_ptat as 30% rppd and 70% rhigh, in place of 20% rsil and 80% rhigh
  (3.92 to 3.87 dB at slow_hot, see the entry on S11 at slow_cold below)
- Le from 3.3 to 4 nH (4.5 nH gave 0.045 dB)
- Q2's base feed from 4.3 to 16 kohm and Q3's stopper from 20 to 11 ohm
  (0.06 dB for the step from 8 to 16 kohm and the stopper together)
- a smaller snubber capacitor across Le2 (0.1 instead of 0.2 pF)
- R2 in rppd, about 123 ohm, which raised the gain stage's gain at the cold
  corners

The signoff run at the commit that closed the corners reads the figures in
the README. Sweeps of L1 and the tap showed the slow_hot tank already centred
between the band edges, so they stayed at 5.3 nH and 0.56.

Biased Vce over 1.4 V with the -20 dBm tone
-------------------------------------------

The first chain read 1.58 V on Q2 at fast_cold with the tone, because Q2 and
Q3 swing to cut-off, so their collectors reach the supply while their
emitters fall. Trial runs of a shortened tran deck (the -30 and -20 dBm
steps and a power-down with the tone present) on copies of the netlists at
fast_cold gave these steps:

1. Le2 alone: Q2 1.62 V biased and 1.74 V while pd was asserted.
2. A tank limiter made with ideal offsets, conducting 0.3 V and 0.15 V from
   the rail: Q2 1.44 V and 1.29 V. A catch device on Q1's collector alone,
   with an ideal base 0.2 V and 0.3 V under the usual level: 1.29 V and
   1.40 V. Only the downward swing of the tank matters, because Q2 cuts off
   when the tank is low.
3. The catch device (QL) with a real reference, one VBE above the rail: Q2
   1.41 V, with R2 still in rsil. R2 in rsil was 1.79 times higher at
   slow_hot than at fast_cold, so Q2 idled at 1.21 V Vce at fast_cold. R2 in
   rppd idles Q2 at 1.09 V there and keeps slow_hot's headroom, which took Q2
   to 1.31 V.

Q3 takes its collector through 33 ohm with 2.4 pF, which takes it from
1.35 to 1.28 V in the same trial.

Tank limiter reference too slow
-------------------------------

The first limiter reference charged a 0.9 pF hold capacitor from 2 uA. It
had not reached its level 250 ns after the supply ramp, when the tone
started, so the limiter did nothing and Q2 read 1.68 V in the shortened tran
deck at fast_cold. The reference was given more current and less
capacitance.

Tank limiter IM3
----------------

With the limiter referenced through 16 single-emitter units at 0.5 uA each,
it idled at 0.5 uA, and its exponential took IIP3 at fast_cold to -16.7 dBm
(twotone on a copy of the netlists, -48 and -42 dBm tones), against -2.0 dBm
with the limiter removed. Its IM3 falls with its idle current, while the
limiting at -20 dBm needs a low onset, so the two pull against each other.
A divider that dropped the reference by a fixed 30 mV gave -6.4 dBm at
fast_cold, but the limiter still idled at 0.6 uA at slow_hot (-12.3 dBm
there). The reference now runs 160 emitters at 25 nA each, which holds the
limiter's idle current near 30 nA at every corner where vdd allows, and
near 1 nA at slow_cold, where low vdd pulls it lower. Q2 then reads 1.37 V
at fast_cold in the shortened deck.

Q2 over 1.6 V around power-down with the tone present
-----------------------------------------------------

Two sequencing faults read just over the locked 1.6 V in the shortened tran
deck at fast_cold. A reference that discharged in power-down came back slower
than Q1's bias after the release, so the tank swung unlimited for about
40 ns (1.602 V). A capacitor to slow vb1's rise also slowed its fall, so Q1
kept conducting after the rail and the limiter reference collapsed
(1.630 V). At power-down Q1 must stop first and Q2 last. MS1 is now 10/0.5
and vb2 is released through 51 kohm into 1.4 pF, which gives 1.581 V, the
supply plus 6 mV.

S11 at slow_cold with a larger Le
---------------------------------

Le at 4.5 to 8 nH lowered the noise figure by up to 0.07 dB but took S11 at
slow_cold to -12.3 to -10.5 dB. 1/gm was 66 ohm there, because rhigh is
+25% at wcs and rises further when cold, and 80% of R_ptat was rhigh. With
30% of R_ptat in rppd (+170 ppm/K, 10% spread) slow_cold reads -13.5 dB at
4 nH, and slow_hot gains about 0.05 dB from the remaining rhigh.

Q2's headroom at the fast and hot crossing
------------------------------------------

With R2 at 129 ohm, Q2's idle collector-base voltage was 0.049 V at the fast
and hot crossing (ff, bcs, 85 C, 1.425 V), because bcs passives raise Q2's
current while rppd hardly moves. R2 was cut to about 123 ohm (0.076 V there),
for 0.01 dB of noise figure at slow_hot.

Failures on the extracted core
------------------------------

The entries below were met once cb_stage, ce_stage and ptat_bias were drawn.
Their figures come from signoff sim on the extracted core (C only), at the
four corners unless a corner is named.

Tank detuned by the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the coils of the schematic (L1 5.3 nH, Le 4 nH) the gain peak moved from
5.60 to 5.25 GHz at tt and from 5.25 to 5.00 GHz at slow_hot, and the noise
figure at slow_hot rose from 3.71 to 4.05 dB at 5.85 GHz. The drawn input
stage puts 18 fF to ground and 9 fF to e on the collector, against the 10 fF
that the schematic estimated, and the emitter has 22 fF to ground and 11 fF to
the bypassed base. L1 is now 4.7 nH, which puts the peak back at 5.60 GHz at
tt. Le stays at 4 nH. At 3.3 nH it resonated the larger emitter capacitance
better (3.79 dB at slow_hot, S11 -13.3 dB or lower), but the coil's series
resistance sets Q1's emitter drop at DC, which RE1 in Q1's replica copies, so
rin at tt fell from 49.72 to 47.92 ohm. With 4 nH the noise figure at
slow_hot is 3.83 dB.

Slow restart after power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tran bench stopped at slow_hot and slow_cold, because Q1's current had not
settled 0.35 us after pd was released (it took about 0.4 us at slow_hot). The
pd input node pdb_weak is pulled up by ML, which gave about 1 uA at 0.5/5, and
its extracted capacitance is 120 fF, half of it to pd_buf, the output that it
drives. ML is now 0.5/2.5. The restart takes 0.32 us at the slow corners, and
the supply current in power-down is 7.9 uA at slow_hot (startup bench, limit
10 uA).

Core devices over 1.6 V at each start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_cold the delta-VBE devices QB read 1.62 V in the tran bench and QS
1.60 V, just after each start. The start-up current lifts core_base by
0.77 V in about 15 ns, and the collector-base capacitance of the 32 units
plus 44 fF of wiring lifts pgate, which is left floating once the pd
pull-up MSP lets go, to 70 mV above the supply. A 0.5 pF capacitor from pgate
to vdd cut this only to 50 mV in a trial. The fix is in the order of events:
MJA, which lets go of the mirror gates, is now 0.5/2, so pdb_buf rises a few
nanoseconds later and MSP still holds pgate while core_base rises. QB then
reads 1.575 V, the supply, at fast_cold in a copy of the startup bench that
saves the core's nodes.

Bent resistors in LVS
~~~~~~~~~~~~~~~~~~~~~

LVS measures a bent rppd along its centre line, (b + 1) l + b (2 w + ps),
while the extracted netlist keeps the PCell's l and b, which the model reads
as shorter. With seven bends RB2 could not be within 1% on both. RB2, RS2 and
RB3 now have five, three and one bends, with l chosen between the two, and
each is within 0.7% of the schematic on both counts.

QA joined in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four QA units are drawn as four npn13G2 PCells, but the extracted netlist
has one npn13g2 with nx=4 in their place, which takes one mismatch draw
instead of four. Over the same 30 seeds at tt, rin spread from 42.47 to
54.49 ohm (sigma 3.35 ohm) with Le at 3.3 nH, and from 44.23 to 52.77 ohm
(sigma 2.08 ohm) once the joined device was split into four again in
the same netlists, in a trial run outside the benches. The drawn core is not
at fault, so nothing in it changed.
The bench rin_units splits the device again before it simulates, and its own
row holds the same limits as rin.

Strap short of a large MIM's top plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first strap to CB in cb_stage stopped at the MIM's edge and failed
TM1.b and LVS, because the cmim PCell insets its TopMetal1 plate by 0.45 um
from 45 um upwards (0.02 um at 5 um). The strap now runs 0.9 um into the
plate. In ptat_bias, abutting ptap1 strips failed Cnt.b at their corners, so
the substrate rings and tap rows are drawn from Activ, pSD, Cont and Metal1.

Space beside wide lines
~~~~~~~~~~~~~~~~~~~~~~~

Forty places in three blocks stood closer than the kit's space beside a wide
line (M1.e, 0.22 um on Metal1 beside a line wider than 0.3 um; Mn.e, 0.24 um
on Metal2 to Metal5 beside a line wider than 0.39 um; each over a run of more
than 1 um), though signoff's DRC passed: the kit's deck checks these rules
only between a narrow line and a wide one, and here both lines were wide. In
ce_stage RE's plate stood 0.21 um below the centre unit's base pad, in
ef_buffer the collector plate 0.22 um above the units' emitter Metal2 and the
ring's vss drop 0.21 um from the base strap, and in ptat_bias the
collector-base bars of the limiter reference and the clamp 0.20 um from each
row's outer emitters. Each shape moved by 0.02 to 0.03 um. The path figures
of ``make vias`` and nf, S11 and gain of the rf bench at slow_hot (3.971 dB,
-15.15 dB and 17.19 dB) are unchanged at their printed precision at commit
7e59a96.

Repair of the drawn core
------------------------

Single cuts in the current paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn core passed DRC and LVS and met every row on its
capacitance-only extraction, but its paths crossed single cuts that the
extraction does not see. Counted from the GDS by ``layout/vias.py``, Q1's
emitter had 12.3 ohm (one Via4 and one TopVia1 at the array's centre), its
base 31.9 ohm and Q2's emitter 11.3 ohm, and the via carrying Q1's emitter
current ran at 2.4 times its limit. Put back into the extracted netlist, Q1's
emitter alone took nf at tt from 3.28 to 4.14 dB. Every path is now drawn to
a budget of cuts and metal, with a stack at every unit of Q1 and Q2, and the
check and the wired benches run in CI.

Resistor heads counted as one contact
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rsil and rppd PCells draw each head as one long contact bar. The
first version of the check counted such a bar as one contact of 17 ohm and
0.3 mA, which put 34 ohm into each replica's path and failed every head. A
head is now a segment of its own, counted as one contact each 0.34 um of bar
for its current, with its resistance left to the resistor's model, which
already holds it. RE, R2, RK and RC grew wider and longer in proportion so
that their heads hold their current, and RE1 and RE2 in the replicas grew
the same way, each with its value kept to 0.1% by the model's formula.

Device currents under bracketed names
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.options savecurrents`` saves no current for a device whose instance name
holds brackets, such as the replica units ``xqr1[0]``, and a probe of one
stops ngspice. The currents bench prints the table of ``show q : ic ie``
instead, whose names ngspice cuts to about twenty characters, and
``benches/measure/currents.tcl`` groups the devices by name prefixes that
stay inside that width and checks the number of units in each group.

The tank after the repair
~~~~~~~~~~~~~~~~~~~~~~~~~

The stacks, fingers and foot bar of cb_stage added 7 fF to Q1's collector and
13 fF to its emitter, in all, and the tank moved down. L1 is 4.52 nH now. The
smaller coil has a lower parallel resistance at the same Q, so its loss rose to
0.23 of F - 1 at slow_hot and 5.15 GHz, against 0.19 on the schematic, and
the capacitance-only noise figure at slow_hot is 3.887 dB, against an aim of
3.80 dB. Attempts, each at slow_hot on the capacitance-only extraction:

1. L1 from 4.3 to 4.7 nH on the first repaired layout: 3.98, 3.90, 3.92 and
   3.96 dB at 4.3, 4.45, 4.6 and 4.7 nH, with S11 at slow_cold -12.0 to
   -11.4 dB.
2. Le at 3.5 and 4.5 nH with L1 at 4.5 nH: 3.85 and 3.94 dB, but with RE1
   unchanged Q1's current moved with Le's resistance. Le at 3.6 nH with RE1
   scaled to copy it gained 0.01 dB on the schematic and moved rin at tt by
   1 ohm, so Le stays at 4 nH.
3. cb_stage redrawn for less capacitance on c (narrower collector bars, a
   2 x 4 stack a unit): c fell from 39.5 to 36.3 fF in all and the figure
   from 3.905 to 3.887 dB with L1 retuned, but a base foot bar and larger
   emitter stacks, which the wired figure needed, took back most of the gain
   on e.

The best is 3.887 dB, and the specification's 4.0 dB holds there, on the
extraction and with the wiring put back (3.926 dB). Most of c is now inside
the npn13G2 cells and between each cell's own collector and emitter.

Wired noise figure at slow_hot over the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first repaired layout the wired bench read 4.012 dB at slow_hot, over
the 4.0 dB limit. Taking each path out of the wired netlist in turn showed
Q1's base (0.443 ohm of cuts, mostly seven foot stacks of 12 cuts and three
TopVia1) worth 0.096 dB and Q1's emitter 0.048 dB. The seven straps now land
on one bar across the array's foot with about 780 cuts a level and 225
TopVia1, and the emitter stacks are 4 x 4 with three TopVia1: the base is
0.200 ohm and the emitter 0.172 ohm, and the wired figure is 3.926 dB.

S11 at slow_cold short of the -12 dB aim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wiring put back, S11 at slow_cold is -11.9 dB, against an aim of
-12 dB (the specification's -9 dB holds). At -20 C the rhigh share of R_ptat
raises 1/gm, which sets most of the mismatch there, and the extra
capacitance on Q1's emitter takes a little more. Attempts, each on the
capacitance-only extraction unless named:

1. L1 from 4.3 to 4.7 nH: S11 at slow_cold -11.95 to -11.42 dB, best at the
   smallest coil, which costs 0.1 dB of noise at slow_hot.
2. Le at 3.5 nH with L1 at 4.5 nH: -12.15 dB, but with RE1 unchanged Q1's
   current rose 3%, and Le with RE1 scaled to copy it moved nothing that
   mattered on the schematic, so Le stays at 4 nH.
3. cb_stage redrawn with narrower collector bars and the base foot bar:
   -11.57 to -11.76 dB, and -11.92 dB wired (the clean-clone CI run of
   b5281ee).

The best wired figure is -11.92 dB.

The model
---------

Two-tone floor at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first two-tone deck ramped the supply and read IM3 from 0.4 us. At
slow_cold IM3 at -48 dBm stood 0.5 dB above the half-spacing bins, so no pair
of levels gave an IM3 slope near 3, and the deck's fixed 2 ps steps and tight
tolerances, which left 50 to 65 dB at the other corners, were not the cause.
The same deck without tones showed lim still rising 72 mV across the window
on the extracted core, because the limiter reference's 160 emitters run at
nanoamps when cold and charge their node slowly. That drift alone put -156 dBV
in the IM3 bins. The deck now starts from the operating point, where lim is
already settled. The tone-free bins then read -280 dBV, and slow_cold gives
IIP3 -1.39 dBm at an IM3 slope of 3.015 with IM3 54 dB clear
(``doc/records_twotone.txt``).

Short step after a level change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first 100 MHz run for the model read each level 10 ns after the tone step.
The -48 dBm window then stood only 19.9 dB above the half-spacing bins at
slow_cold, against 25 dB or more at the other levels, because Q1's base feed
(2 kohm into the 3 pF bypass) settles with a time constant near 6 ns after
the rectified base current changes. The model bench now waits 30 ns after
the step, and the margin there is 36 dB.

The resistance view
-------------------

These entries come from Magic's resistance extraction ("rc") of the four
blocks, with the wiring to the npn13G2 terminals put back by the wired
benches. Figures are from single ``signoff sim`` runs named in each entry.

Unlabelled nets
~~~~~~~~~~~~~~~

Q1's bases carried no label, so Magic hung all 32 of them on the first
terminal node it met, RB's head, and logged an orphaned node. RB's own feed
(34.6 ohm) then sat between the bases and CB, and nf at slow_hot read 6.19 dB.
Q2's bases sat behind RB2's 51 ohm feed in the same way, and ef_buffer's
base, collector and the bias cell's nets did too. Every net that an npn13G2
terminal touches now carries one text label where its array meets it, and
``make orphans`` fails on any orphaned node in the four extraction logs.
Without a label on ef_buffer's collector net Magic also gave up on the net
("Error in extracting node") and wrote it with no resistance at all.

A port's pin is its label
~~~~~~~~~~~~~~~~~~~~~~~~~

A second text on a port net is ignored, so the terminals sit at the pin.
ce_stage's collectors sat at the out pin on the right edge, 6.2 ohm from R2's
head. In the bias cell QR1's collectors sat at the left-edge vb1 pin, so
MB1's 125 uA ran along the vb1 spine past RB1's tap and Q1's base lost
2.9 mV, about half of the 1/gm shift from 49.7 to 56.6 ohm at tt. The pins of
out, vb1, vb2, vb3, e and lim now sit where their arrays meet the net (the
blocks are joined in the SPICE top level, not in layout).

R_ptat's wiring
~~~~~~~~~~~~~~~

The other half of that shift was real wiring, about 200 ohm in series with
R_ptat's 3.3 kohm: 71 ohm from the core's emitters to the first head through a
narrow Metal4 bus and single cuts, 3 to 23 ohm between segments and 64 ohm from
the last head to the vss spine. RS had 183 ohm the same way. Metal5 plates with
cuts at every pitch, a cut tower to the first head, heads joined on Metal1 and
a Metal5 vss plate that rises to the TopMetal1 main took it out. 1/gm at tt
now reads 48.956 ohm on the resistance view and 48.773 ohm on the
capacitance-only record (``doc/records_c.txt``). The first tower left 0.075 um
of Metal2 to the head's own Via1 pad (M2.b), so the tower now starts on the head.

Q2's base path
~~~~~~~~~~~~~~

With its label, Q2's base read 13.4 ohm from one strap to CS through
three-cut stacks and a 0.65 um Metal5 arm, about 6.5 ohm for both rows, in no
budget. Each unit now has its own 4 x 2 stack from Via1 to Via4 up to a 1.8 um
Metal5 strap a row, fed from a block on CS's plate (0.321 + 0.369 ohm against
0.5 + 0.5). The first stack put its pads 0.25 um from the emitter straps and
doubled the base-to-emitter coupling to 21.5 fF. With the pads 1.0 um off it
is back at 11.0 fF. Q3's base path was over its budget at RS's lower head and
on a 0.8 um strap, and is now 0.397 + 0.630 ohm against 1 + 1.

A replica segment left out
~~~~~~~~~~~~~~~~~~~~~~~~~~

Listing RE's Metal3 plate in Q2's emitter path (0.028 ohm) moved the replica
balance to 0.405 ohm against its 0.4 ohm limit. The plate lies under the ei
label, where neither side of the split counts much, and the replica was
balanced against the list without it, so it stays out. The balance reads
0.377 ohm.

Gaps in the path lists
~~~~~~~~~~~~~~~~~~~~~~

The check that splits each path at its label found Q1's collector risers
listed from 0.5 um past the TopVia1 rows, so they joined nothing. They now
start at the rows. Boxes closer than 0.3 um are taken as joined, because a
list's cut boxes sit a little inside the metal they land on.

Noise figure at slow_hot on the whole view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every block labelled and drawn as above, nf at slow_hot read 4.014 dB
(S11 -14.8 dB), against 3.926 dB on the capacitance-only extraction with the
counted paths. The noise split at 5.15 GHz put F - 1 at 1.504 against 1.447.
About 0.027 of it is the counted terminal wiring, as before, 0.009 is Q1's
collector noise because Q1 ran 0.9% below its current on this view (0.6101
against 0.6156 mA), and the rest is wiring that the resistance extraction
adds, the heads of ef_buffer's stopper (2.8 ohm each) the largest.

1. L1 4.49 nH to centre the tank at slow_hot: 4.003 dB (5.15 GHz read 3.987
   and 5.85 GHz 4.014 dB before), S11 at slow_cold -11.64 dB.
2. L1 4.50 nH: 4.007 dB.
3. L1 back at 4.52 nH and R_ptat's four segments 2% shorter (rppd 3.455 um,
   rhigh 3.165 um), which raises every current that follows I_ptat by 2%:
   nf 3.971 dB and S11 -15.15 dB at slow_hot, S11 -11.84 dB at slow_cold, 1/gm
   48.96 ohm at tt. This is the design now.

CI time on the resistance view
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tran bench takes about 1.5 times as long on the resistance view as on the
capacitance-only extraction (2196 s against 1466 s at tt, timed with other
runs on the machine), and the model bench 1.7 times (1274 s against 749 s).
With ptat_bias alone on the capacitance-only view tran took 1408 s, so the
cost is the bias cell's resistor mesh: its "rc" netlist holds 1,993
resistors, 1,323 of them on vdd between the mirrors' sources. In the
clean-clone CI run of b143d39 the main configuration's rows took 3547 s, and
CI as a whole took 5573 s, against an aim of 50 minutes.

1. The time-outs of tran and the model bench were raised to 75 and 45
   minutes, because the first "rc" tran run at tt stopped at 25 minutes.
2. ngspice's KLU solver in place of SPARSE 1.3 for tran: one run at tt took
   1520 s, on a quieter machine, and gave the CI run's power, start-up and
   largest Vce at tt to the third digit. It is not in the decks, because the
   model bench's noise runs can't use it and it was not run at every corner.
3. Not tried: a vdd main of fewer, wider plates in the bias cell, which would
   give Magic fewer terminal nodes to mesh.

Tone window stepped at 1 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone CI run of fee4720 the tran bench at tt stopped with 232
points for the tone window's 220 periods. Its step-pacing dummy ran at
10 GHz, and both it and the 5.5 GHz tone are zero at every multiple of 1 ns
from their start. ngspice reached 2.2 us on steps of the 1 ns maximum that
fell on that grid, saw no change at any node and kept the step to 2.259 us.
A first try at 10.25 GHz left the ripple window's two pacing sources out of
step, so the dummy ran on through the idle stretch and the four runs were
still going after an hour. The dummy now runs at 502 periods in the ripple
window's 49 ns (10.2449 GHz): the window's sources cancel after it, and steps
on a 1 ns grid see the dummy swing. In the clean-clone CI run of cc7a66d each
corner has 8,673 to 8,689 points in the window, and every tran row is met.
