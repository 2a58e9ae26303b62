Huallo datasheet
================

Huallo is a receive LNA for the 5.15 to 5.85 GHz WLAN band on IHP SG13G2. Its
input is a common-base npn13G2 stage whose 1/gm is the 50-ohm match, so the
match needs no base coil and survives the pad and wiring parasitics of the
layout. A PTAT constant-gm bias cell holds that 1/gm near 50 ohm. A degenerated
common-emitter stage with a shunt-peaked resistive load gives the gain, and an
emitter follower drives the mixer input (200 fF in parallel with 1 kohm). The
core draws 12.1 mW from 1.5 V and has a power-down pin.

Unless a figure says otherwise, it comes from the extracted core (Magic's
resistance extraction of all four drawn blocks, with the wiring to the
npn13G2 terminals put back), in the clean-clone CI run of commit b143d39
(``signoff run signoff/huallo.toml``, the figures in its ``spec/values.csv``).
The circuit and layout of that commit are the ones described here, and the
model's figures come from the same run. The transistors' 10 MHz two-tone runs
come from ``doc/records_twotone.txt``, made before R_ptat was shortened by 2%
and on the capacitance-only extraction. Curves are from ``make curves`` and
``make curves-im3`` of that earlier circuit, and each picture names its run.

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
They are placed outside the core, and the figures assume a Q of 10 at 5.5 GHz
with the same series loss at DC. Q1's bias replica copies Le's share of that
loss. A coil with only a fraction of that resistance at DC raises Q1's current
and takes 1/gm at tt below the specification's window, so such a coil fails
the 1/gm row. QL is a single-emitter limiter on Q1's collector. It idles near
30 nA and clamps the tank's downward swing on a large input, so that no biased
device runs above 1.4 V collector to emitter.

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
-20 C) and fast_cold (ff, bcs, 1.575 V, -20 C). The source is 50 ohm, and
the pad model is 15 ohm in series with 80 fF from rfin to ground. The load is
the mixer input. In-band figures are the worst from 5.15 to 5.85 GHz.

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
     - 3.37
     - 3.97
     - dB
     - CI b143d39, rf
   * - S11, worst in band
     - -18.8
     - -16.4
     - -11.8
     - dB
     - CI b143d39, rf
   * - Voltage gain from the available source voltage, lowest in band
     - 16.7
     - 18.0
     - 18.0
     - dB
     - CI b143d39, rf
   * - Gain of a -30 dBm 5.5 GHz tone in transient
     - 18.4
     - 19.5
     - 19.5
     - dB
     - CI b143d39, tran
   * - IIP3 at 5.5 GHz, 10 MHz spacing, on the model, small-signal (tones of
       -54 and -48 dBm each)
     - -8.47
     - -7.77
     - -3.48
     - dBm
     - CI b143d39, model
   * - IIP3 at 5.5 GHz, 10 MHz spacing, transistors, small-signal (tones of
       -54 and -48 dBm each)
     - -9.25
     - -7.40
     - -1.39
     - dBm
     - records-twotone, twotone
   * - Input 1/gm, 30 mismatch samples at tt
     - 46.1
     - 49.0
     - 55.2
     - ohm
     - CI b143d39, rin
   * - Supply power at tt
     -
     - 12.1
     -
     - mW
     - CI b143d39, tran
   * - Supply current, pd asserted at 1.0 V
     - 4.0
     - 4.0
     - 8.6
     - uA
     - CI b143d39, tran
   * - Start-up, supply ramp or pd release to IC1 within 2%
     - 0.17
     - 0.24
     - 0.33
     - us
     - CI b143d39, tran
   * - Stability factor mu, 0.1 to 30 GHz, pd low and high
     - 1.09
     - 1.12
     -
     -
     - CI b143d39, stab
   * - Largest Vce of any npn13G2, any state
     - 1.435
     - 1.510
     - 1.589
     - V
     - CI b143d39, tran
   * - Largest Vce while biased, -20 dBm tone
     - 1.216
     - 1.287
     - 1.362
     - V
     - CI b143d39, tran
   * - rfout DC level
     - 0.369
     - 0.435
     - 0.438
     - V
     - CI b143d39, tran
   * - Output with no input, peak to peak
     - 0.023
     - 0.034
     - 0.047
     - mV
     - CI b143d39, tran

The 1/gm row is the specification's at tt only, and its typical figure is the
nominal run (``signoff sim`` rin at tt, 48.96 ohm). With the four drawn QA
units kept apart the 30 samples read 45.9 to 54.1 ohm. Over 300 samples at tt,
on the capacitance-only extraction before R_ptat was shortened, it spread
from 41.3 to 58.2 ohm (sigma 2.76 ohm) with the extraction's QA joined into
one device, and from 45.1 to 55.4 ohm (sigma 1.98 ohm) with the four units
kept apart (``doc/records_extracted.txt``). The specification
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

All in ohm, from ``make curves`` at d26741f (the rin bench), before R_ptat was
shortened by 2%, which lowers each figure by about 2% (1/gm at tt, nominal,
now reads 48.96 ohm). S11 stays at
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

The figures above stand on Magic's resistance extraction, which counts
every wire but those to npn13G2 terminals, with those put back from counted
cuts and metal (``make vias``). Against the capacitance-only extraction with
no wiring at all (``make records-c``, ``doc/records_c.txt``, same circuit) the
wiring costs up to 0.11 dB of noise figure:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Noise figure, capacitance only / resistance view (dB)
     - 3.32 / 3.37
     - 3.86 / 3.97
     - 3.43 / 3.50
     - 2.84 / 2.87
   * - S11, capacitance only / resistance view (dB)
     - -16.4 / -16.4
     - -15.3 / -15.1
     - -11.9 / -11.8
     - -18.8 / -18.8
   * - Gain, capacitance only / resistance view (dB)
     - 18.0 / 18.0
     - 17.4 / 17.2
     - 17.3 / 17.3
     - 16.7 / 16.7

1/gm at tt, nominal, reads 48.77 ohm on the capacitance-only extraction and
48.96 ohm on the resistance view. The paths, their budgets and the part that
each view counts are tabled in the README ("Current paths").

.. image:: layout.png

The blocks measure 131.0 x 124.1 um (cb_stage), 65.0 x 35.0 um (ce_stage),
135.0 x 51.0 um (ef_buffer) and 169.4 x 225.0 um (ptat_bias). All four are
clean in DRC and match in LVS.

Start-up and power-down
-----------------------

The bias settles within 0.33 us of the supply ramp or of pd's release at every
corner, a third of the 1 us allowed. With pd asserted the core draws at most
8.6 uA (slow_hot). At power-down vb2 falls slowly, to keep Le2 from ringing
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
     - -7.79
     - -7.77
     - 0.0009
   * - slow_hot
     - -9.25
     - -8.45
     - -8.47
     - 0.005
   * - slow_cold
     - -1.39
     - -3.48
     - -3.48
     - 0.005
   * - fast_cold
     - -5.47
     - -5.72
     - -5.72
     - 0.004

The 10 MHz transistor column is ``doc/records_twotone.txt``, of the earlier
circuit on the capacitance-only extraction. The other columns are from the
CI run of b143d39 on the resistance view.

In the records every 10 MHz transistor run reads an IM3 slope of 3.01 to
3.07 between -54 and -48 dBm a tone, and IM3 stands 36 dB or more above the
half-spacing bins. Larger tones read a lower intercept, because QL starts to
conduct on the envelope's peaks, and the model's cubic does not show this.
In the same records the fast_cold run reads a slope of 3.27 already between
-48 and -42 dBm. The short run agreed with the 10 MHz run within 0.3 to
0.9 dB there. The worst IIP3 is about 5 dB above the specification's -14 dBm
on either. The model's gain differs from the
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
