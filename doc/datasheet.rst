Huallo datasheet
================

Huallo is a receive LNA for the 5.15 to 5.85 GHz WLAN band on IHP SG13G2. Its
input is a common-base npn13G2 stage whose 1/gm is the 50-ohm match, so the
match needs no base coil and survives the pad and wiring parasitics of the
layout. A PTAT constant-gm bias cell holds that 1/gm near 50 ohm. A degenerated
common-emitter stage with a shunt-peaked resistive load gives the gain, and an
emitter follower drives the mixer input (200 fF in parallel with 1 kohm). The
core draws 12.3 mW from 1.5 V and has a power-down pin.

Unless a figure says otherwise, it comes from the extracted core (capacitance
only, all four blocks drawn), in the clean-clone CI run of commit d26741f
(``signoff run signoff/huallo.toml``, the figures in its ``spec/values.csv``).
The circuit and layout of that commit are the ones described here. The
model's figures come from the clean-clone CI run of commit 2772f96, which
added the model and read the same figures as ``make records-twotone`` on its
sources (``doc/records_twotone.txt``). The transistors' 10 MHz two-tone runs
come from that record only. Curves are
from ``make curves`` and ``make curves-im3``, and each picture names its run.

Block diagram
-------------

::

              on chip                                              mixer
     rfin o--||--+----[Q1]----+--tap--[Q2]-------+--||--[Q3]----+--o rfout
            5 pF |  CB, 32    |   CE, 14         |      EF      |
                 Le     QL ---+ L1     |         R2 + L2        sink
                 |            (rail)   Le2       (to vdd)
                vss                    |
                                      vss
          vb1, lim, rail, vb2, vb3 from ptat_bias, which pd powers down

The four coils (Le 4 nH, L1 4.52 nH, L2 0.6 nH and Le2 1.8 nH) are not drawn.
They are placed outside the core, and the figures assume a Q of 10 at
5.5 GHz. QL is a single-emitter limiter on Q1's collector. It idles near
30 nA and clamps the tank's downward swing on a large input, so that no
biased device runs above 1.4 V collector to emitter.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Description
   * - rfin
     - RF input
     - 50-ohm input, DC-isolated on chip by 5 pF. It has no ESD protection.
   * - rfout
     - RF output
     - Into the mixer input, DC level 0.44 V at tt (0.375 V at slow_cold).
       The buffer is sized for 200 fF in parallel with 1 kohm.
   * - pd
     - Digital input
     - Power-down, active high. Low at most 0.3 V, high at least 1.0 V.
   * - vdd
     - Supply
     - 1.425 to 1.575 V.
   * - vss
     - Ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Maximum
     - Unit
   * - Supply vdd
     - 1.425
     - 1.575
     - V
   * - Junction temperature
     - -20
     - 85
     - C
   * - Source impedance at rfin
     - 50
     - 50
     - ohm
   * - Largest input tone
     -
     - -20
     - dBm

Absolute limits
---------------

rfin has no ESD protection yet, so the die must be handled and bonded as an
unprotected RF input, and the product's pad ring must add it. The kit's ESD
pair at rfin is planned, and its capacitance will load the match and the
noise figure. Every npn13G2 stays within 1.6 V collector to emitter, the
model card's maximum, through start-up, power-down toggles and a -20 dBm tone
(1.589 V at fast_cold, with Q2 and Q3 at vdd while off). A supply above
1.575 V or a larger tone is outside what was simulated.

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the four corners tt (1.5 V, 27 C),
slow_hot (ss, wcs passives and HBT, 1.425 V, 85 C), slow_cold (the same at
-20 C) and fast_cold (ff, bcs, 1.575 V, -20 C). The source is 50 ohm through
a pad model (15 ohm and 80 fF) and the load is the mixer input. In-band
figures are the worst from 5.15 to 5.85 GHz.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Noise figure, worst in band (290 K source)
     - 2.87
     - 3.36
     - 3.89
     - dB
     - CI d26741f, rf
   * - S11, worst in band
     - -19.0
     - -16.4
     - -11.8
     - dB
     - CI d26741f, rf
   * - Voltage gain from the available source voltage, lowest in band
     - 16.7
     - 18.0
     - 18.0
     - dB
     - CI d26741f, rf
   * - Gain of a -30 dBm 5.5 GHz tone in transient
     - 18.5
     - 19.6
     - 19.6
     - dB
     - CI d26741f, tran
   * - IIP3 at 5.5 GHz, 10 MHz spacing, on the model
     - -8.79
     - -7.69
     - -2.02
     - dBm
     - CI 2772f96, model
   * - IIP3 at 5.5 GHz, 10 MHz spacing, transistors
     - -9.25
     - -7.40
     - -1.39
     - dBm
     - records-twotone, twotone
   * - Input 1/gm, 30 mismatch samples at tt
     - 46.8
     - 49.7
     - 56.1
     - ohm
     - CI d26741f, rin
   * - Supply power at tt
     -
     - 12.3
     -
     - mW
     - CI d26741f, tran
   * - Supply current, pd asserted at 1.0 V
     - 3.9
     - 3.9
     - 8.2
     - uA
     - CI d26741f, tran
   * - Start-up, supply ramp or pd release to IC1 within 2%
     - 0.17
     - 0.24
     - 0.33
     - us
     - CI d26741f, tran
   * - Stability factor mu, 0.1 to 30 GHz, pd low and high
     - 1.08
     - 1.10
     -
     -
     - CI d26741f, stab
   * - Largest Vce of any npn13G2, any state
     - 1.436
     - 1.510
     - 1.589
     - V
     - CI d26741f, tran
   * - Largest Vce while biased, -20 dBm tone
     - 1.221
     - 1.283
     - 1.344
     - V
     - CI d26741f, tran
   * - rfout DC level
     - 0.375
     - 0.442
     - 0.445
     - V
     - CI d26741f, tran
   * - Output with no input, peak to peak
     - 0.023
     - 0.034
     - 0.047
     - mV
     - CI d26741f, tran

The 1/gm row is the specification's at tt only. Over 300 samples at tt it
spreads from 41.3 to 58.2 ohm (sigma 2.76 ohm) with the extraction's QA joined
into one device, and from 45.1 to 55.4 ohm (sigma 1.98 ohm) with the four
drawn QA units kept apart (``doc/records_extracted.txt``). The specification
asks for IIP3 on the model. The transistors' own 10 MHz runs are given beside
it, and the model follows the short 100 MHz run that CI makes, as described
under Linearity below.

Input match over temperature
----------------------------

The bias holds gm constant only as far as R_ptat's resistors allow. R_ptat is
30% rppd and 70% rhigh, and rhigh's negative temperature coefficient raises
Q1's current when hot. We chose that share for noise at slow_hot, and it costs
the match its constancy, so 1/gm falls with temperature at tt:

.. list-table::
   :header-rows: 1

   * - Where
     - -20 C
     - 27 C
     - 85 C
   * - tt, temperature swept
     - 55.5
     - 49.7
     - 43.3
   * - Corners
     - 65.5 (slow_cold), 45.8 (fast_cold)
     -
     - 51.0 (slow_hot)

All in ohm, from ``make curves`` at d26741f (the rin bench). S11 stays at
-11.8 dB or better at every corner all the same. A designer who places Huallo where the
die runs hot should expect the input to look nearer 43 ohm.

.. image:: curve_rin_temperature.png

.. image:: curve_rin_histogram.png

Small-signal curves
-------------------

.. image:: curve_rf_nf.png

.. image:: curve_rf_gain.png

.. image:: curve_rf_s11.png

Layout effects
--------------

The capacitance-only extraction leaves out every via and wire resistance, so
the project counts the cuts and metal squares of each current path in the GDS
(``make vias``) and puts them back into the extracted netlist (the wired
benches). The wiring costs at most 0.04 dB of noise figure:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Noise figure, capacitance only / wired (dB)
     - 3.36 / 3.37
     - 3.89 / 3.93
     - 3.48 / 3.49
     - 2.87 / 2.87
   * - S11, capacitance only / wired (dB)
     - -16.4 / -16.5
     - -15.1 / -15.3
     - -11.8 / -11.9
     - -19.0 / -19.0
   * - Gain, capacitance only / wired (dB)
     - 18.0 / 17.9
     - 17.6 / 17.3
     - 17.5 / 17.3
     - 16.7 / 16.7

The 1/gm over 30 samples at tt reads 46.3 to 55.5 ohm wired. All from the CI
run of d26741f.

The paths, from ``make vias`` at commit b5281ee (typical resistance at 27 C,
the current is the largest of any corner or crossing plus 10%):

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Cuts (ohm)
     - Metal (ohm)
     - Budget (ohm)
   * - Q1 emitter
     - 0.958
     - 0.111
     - 0.061
     - 0.3 + 0.2
   * - Q1 base
     - 0.003
     - 0.070
     - 0.130
     - 0.6 + 0.4
   * - Q1 collector
     - 0.957
     - 0.419
     - 0.447
     - 0.5 + 0.5
   * - Q2 emitter
     - 4.865
     - 0.355
     - 0.274
     - 0.5 + 0.5
   * - Q2 collector
     - 4.860
     - 0.172
     - 0.398
     - 1 + 1
   * - Q3 collector
     - 4.170
     - 0.467
     - 0.286
     - 1 + 1
   * - Q3 emitter
     - 4.172
     - 0.049
     - 0.330
     - 1 + 1
   * - Q3 sink
     - 3.687
     - 0.214
     - 0.037
     - 1 + 1
   * - Q1's replica
     - 0.238
     - 0.352
     - 0.332
     - 2.0 + 1.2
   * - Q2's replica
     - 0.700
     - 1.033
     - 0.731
     - 7 + 7
   * - Rail feed
     - 1.064
     - 0.404
     - 0.081
     - 0.5 + 0.5
   * - vdd main
     - 2.407
     - 0.111
     - 0.126
     - 0.5 + 0.5
   * - vss main
     - 2.407
     - 0.272
     - 0.131
     - 0.5 + 0.5

.. image:: layout.png

The blocks measure 131.0 x 124.1 um (cb_stage), 65.0 x 35.0 um (ce_stage),
135.0 x 51.0 um (ef_buffer) and 169.4 x 225.0 um (ptat_bias). All four are
clean in DRC and match in LVS.

Start-up and power-down
-----------------------

The bias settles within 0.33 us of the supply ramp or of pd's release at every
corner, a third of the 1 us allowed. With pd asserted the core draws at most
8.2 uA (slow_hot). At power-down vb2 falls slowly, to keep Le2 from ringing
against Q2's emitter.

.. image:: curve_startup.png

Linearity and the model
-----------------------

Huallo's Verilog-A model (``model/huallo_lna.va``, compiled by OpenVAF) stands
in for the transistors in long records. It is a series input impedance
rin + j w lin, a noise voltage vn and a compressive cubic on the input voltage,
a second-order band-pass into an output resistance rout, and a DC level at
rfout. CI fits it at each corner from two transistor runs of the extracted
core (``benches/model.tcl``): an AC and noise run for the impedances, the gain
in band and the noise, and a two-tone run with 100 MHz spacing at -54 and
-48 dBm a tone for the cubic term. The model then runs the same small-signal
deck and a two-tone test with 10 MHz spacing.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, transistors, 10 MHz (dBm)
     - IIP3, transistors, 100 MHz (dBm)
     - IIP3, model, 10 MHz (dBm)
     - Gain at 5.5 GHz, model less transistors (dB)
   * - tt
     - -7.40
     - -7.71
     - -7.69
     - 0.0004
   * - slow_hot
     - -9.25
     - -8.78
     - -8.79
     - 0.005
   * - slow_cold
     - -1.39
     - -2.02
     - -2.02
     - 0.004
   * - fast_cold
     - -5.47
     - -6.36
     - -6.37
     - 0.004

Every transistor run reads an IM3 slope of 3.01 to 3.07 between its two
levels, and IM3 stands 36 dB or more above the half-spacing bins. The short
run agrees with the 10 MHz run within 0.3 to 0.9 dB, and the model reads
0.46 dB high at slow_hot, the worst corner. The worst IIP3 is then about 5 dB above
the specification's -14 dBm on either. The model's gain differs from the
transistors' by up to 0.8 dB at the band edges, because its input resistance
is the one at 5.5 GHz, while the transistors' changes by about 20 ohm across
the band (45 to 64 ohm at tt). Its noise figure is within 0.013 dB at 5.5 GHz and
0.24 dB in band.

.. image:: curve_im3.png

J_opt
-----

The kit's model puts the optimal-noise current density of npn13G2 at
5.5 GHz, J_opt, at 1.22 mA/um2, and NF_MIN stays within 0.1 dB of its minimum
down to 0.257 mA/um2 (``make jopt``, schematic device runs). Q1 runs at the
low-density end of that plateau, 32 emitters of 0.07 x 0.90 um at 0.52 mA.
The input stage alone at 50 ohm would still gain a little from more units
(3.216 dB at 32, 3.165 dB at 40 and 3.118 dB at 60 units at the slow_hot
band edge, ``doc/jopt_count.csv``), but every unit adds collector
capacitance to the tank, which then needs a smaller L1 with more loss, and
the device study does not count that. We took the plateau's end. Measured
J_opt can differ from the kit's prediction. "A Circuit Designer's Perspective
on Transistor Modelling Challenges for 6G, Fiberoptics, and Quantum Computing
ICs", section II.A, reports measured J_opt of SiGe HBT amplifiers near the
peak-fMAX current density, well above what design-kit models predict. Q1's
size should be checked against measured noise parameters before a product
depends on the last tenth of a dB.

.. image:: jopt.png
