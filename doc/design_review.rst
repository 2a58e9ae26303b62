Design review
=============

Huallo's plan was reviewed before any design work by reviewers who had no part
in it and worked concrete cases through it by hand. A second review of the plan
and the specification followed. Nothing in either review was simulated. The
tables keep each fault that held, its failing case, its severity, the fix, and
the bench or run that covers it with the result measured here. All results are
schematic figures, and each names its run: the whole ``signoff run
signoff/huallo.toml``, or ``make records``, which writes
``doc/records.txt``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The kit gives every npn13G2 instance its own 10% area sigma, so a
       1:8 core of one unit against one device, and a small replica against
       Q1, spread 1/gm by 9% to 13% and fail the ±15% rin row.
     - High
     - Every ratio that sets Q1's current is built from single-emitter
       units: core 4 against 32, Q1 32 units against a replica of 8 at the
       same density, R_ptat's rhigh section 30 um2, mirror units 42 um2.
     - rin with 30 samples in the signoff run: 45.3 to 53.5 ohm, sigma 4.2%.
       300 samples in ``make records``: 44.2 to 56.1 ohm, sigma 2.09 ohm,
       which is 4.2% of the nominal 50.07 ohm (aim 5%).
   * - R2
     - The plan left out Q1's emitter resistance and understated its base
       resistance, so nf at slow_hot reads about 4.2 dB at the band edge.
     - High
     - Q1's count from the J_opt study's input-stage noise figure at the
       slow_hot band edge (32 units at 0.258 mA/um2, from ``make jopt``), R_ptat of 20% rsil and
       80% rhigh, the tank centred between the corners.
     - rf at slow_hot in the signoff run: 4.08 dB, against an aim of 3.8 dB
       and the specification's 4.0 dB. The row is open, with three attempts
       in the design failures note.
   * - R3
     - With the -20 dBm tone at fast_cold, Q1's collector swings about an
       unclamped rail and its Vce reaches 1.62 V, 1.75 V at the tone's onset.
     - High
     - Q1's rail is clamped near 0.85 V by a shunt device with no loop, and
       its feed opens in power-down. L2 is damped by R2.
     - tran at fast_cold in the signoff run: Q1's largest Vce is 1.43 V with
       the tone (aim 1.55 V). The largest of any device in any state is
       1.596 V (Q2 at vdd as pd is asserted during the tone). The fast and hot
       crossing (ff, bcs, 85 C, 1.425 V) has had rf, stab and rin in ``make
       records``, but not its tran run yet (``make crossings-tran``).
   * - R4
     - Summing 32 device gm probes fails on an extracted netlist, whose
       devices are renumbered.
     - Medium
     - Q1's current is read from a 0 V source in Le's return in the top
       level, and rin_ohm is NF VT / IC1.
     - ``rin_gm`` in ``make records``: 50.07 ohm from the sense source against
       50.75 ohm from the summed @q[gm] at tt (1.3%), and 54.43 against
       55.84 ohm at slow_hot (2.5%). Both miss the 1% aim. The model's gm at
       this density is below IC / (NF VT), more so at slow_hot, so rin_ohm
       reads low by that much. Still open, and listed.
   * - R5
     - With PTAT currents, Q2's collector falls below its base at slow_hot,
       and rfout falls to 0.30 V at slow_cold.
     - Medium
     - Q2's and Q3's currents come from a slave pair whose current rises less
       than PTAT, through replicas of each stage.
     - tran idle points in the signoff run, v(c2) - v(b2): 0.068 V (tt),
       0.021 V (slow_hot), 0.046 V (slow_cold), 0.105 V (fast_cold); rfout:
       0.441, 0.443, 0.374 and 0.445 V. Over 30 mismatch samples of the
       startup bench in ``make records``, v(c2) - v(b2) spans -0.054 to
       0.062 V at slow_hot and -0.024 to 0.086 V at slow_cold, and rfout
       falls to 0.347 V at slow_cold. Neither row has samples, so signoff
       does not see this.
   * - R6
     - A DC-coupled 50-ohm port in parallel with Le moves IC1 by 9%.
     - Medium
     - A 5 pF cap_cmim DC block at rfin in ``cb_stage``.
     - ``rin`` (DC-coupled source) against ``rin_dcblock`` in ``make
       records``: 50.073 ohm in both, no difference to five digits.
   * - R7
     - A 5 ps step cap over the whole tran run takes 5 to 15 minutes a corner.
     - Medium
     - Steps are paced near 5 ps only in the ripple and tone windows.
     - tran at tt took 4 min 39 s alone (``signoff sim`` at tt) and 4 min
       53 s inside the signoff run, which ran the other corners and benches
       alongside.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - No figure shows that power-down turns anything off, and the start-up
       branch could inject for as long as pd is high.
     - High
     - The start-up injection passes through a switch that pd opens. The tran
       bench prints the settled supply current with pd at 1.0 V, and a
       10 uA row of our own holds it at every corner. The first run read
       12.9 uA at slow_hot, because the core's base discharged slowly; a
       pull-down now takes it to vss.
     - pd_current in the signoff run: 1.07 to 1.92 uA.
   * - 2
     - After the bias settles, ngspice's steps grow past the period of a 10 to
       30 GHz mode, so a slowly growing oscillation reads as a flat output.
     - High
     - A 20 ps, 100 uA kick at Q3's base starts the ripple window, and steps
       are paced near 5 ps through it. The ringing in the last quarter of the
       window must be at most half that of the first.
     - buffer_ripple and buffer_decay in the signoff run: 0.026 to 0.044 mV
       and 0.007 to 0.016.
   * - 3
     - The 5.5 GHz tank hides up to 20 dB of follower peaking from the
       whole-chain peaking row, and nothing looks between 5.85 and 10 GHz.
     - Medium
     - A row of our own on the buffer's gain from Q2's collector to rfout, with
       the real driver and load, from 0.1 to 30 GHz, at most 0.5 dB above
       its smallest in-band value.
     - buffer_own_peaking in the signoff run: 0.001 to 0.019 dB.
   * - 4
     - The 1.6 V row lets a biased device run above the 1.4 V minimum BVCEO
       with the -20 dBm tone.
     - High
     - A row of our own holds the largest Vce while biased to 1.4 V. Open:
       Q2 and Q3 cut off on the tone, so their collectors reach vdd while their
       emitters sit low, and the headroom at slow_hot leaves no room for a
       collector supply drop.
     - vce_biased in the signoff run: 1.27 V (slow_hot) to 1.58 V
       (fast_cold), on the pending list.
   * - 5
     - The IIP3 terms add to -10 to -13 dBm at tt and less when cold, and a
       model fitted from a single-tone third harmonic at 16.5 GHz would miss
       Q1's in-band share.
     - Medium
     - The model is not built yet. Its cubic terms must be fitted from in-band
       IM3 of two-tone transistor runs with the real source and load, which
       the pending list's model row says. ``make twotone`` runs the whole
       chain at every corner before layout.
     - twotone in ``make records``, tones of -48 and -42 dBm each: IIP3
       -11.2 dBm (tt), -11.0 dBm (slow_hot), -9.1 dBm (slow_cold) and
       -8.3 dBm (fast_cold), with IM3 slopes of 3.01 to 3.02 and IM3 at least
       46 dB above the half-spacing bins. The earlier run at -36 and -30 dBm
       read an IM3 slope of 3.66 at fast_cold, outside the weakly nonlinear
       range, and its variable steps add IM3 of their own (the deck's comment
       gives the figures). The model rows are on the pending list.
