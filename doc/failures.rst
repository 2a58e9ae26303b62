Design failures
===============

Each entry is a failure met while designing Huallo, with its cause and the fix
that went in. Figures are from the schematic.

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

The row stays open at 4.08 dB. What is left is Q1's own noise (1.0 of the
noise factor at 85 C), L1's loss (0.15 to 0.20) and Le's (0.05 to 0.06), which
the coil Q of 10 fixes, and about 0.25 from the gain stage and buffer.
