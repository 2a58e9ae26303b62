Design review
=============

Huallo's plan was reviewed before any design work by reviewers who had no part
in it and worked concrete cases through it by hand. A second review of the plan
and the specification followed. Nothing in either review was simulated. A
third review read the first chain's netlists and decks, repeated its
clean-clone CI run and ran single benches on copies of its netlists. The
tables keep each fault that held, its failing case, its severity, the fix, and
the bench or run that covers it with the result measured here. The results of
the first three tables are schematic figures, and each names its run: the
whole ``signoff run signoff/huallo.toml``, or ``make records``, which writes
``doc/records.txt``. The first two tables give the first chain's results, and
the third those of the revised circuit. A fourth review read the drawn core's
layout, extracted netlists and decks, counted cuts and metal at each current
path and reran the extracted rf bench with the counted resistance inserted;
its table gives results on the repaired core, extracted. A fifth review
traced Magic's resistance extraction into its logs, measured what a datasheet
review asks for with decks of its own, and read the schematics, model,
datasheet and faults. Its table gives results on the resistance view: Magic's
"rc" extraction of the four blocks with the wiring to the npn13G2 terminals
put back.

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
       crossing (ff, bcs, 85 C, 1.425 V) has had rf, stab, rin and tran in
       ``make records`` on the revised circuit (third table): tran there
       reads 1.49 V in any state and 1.21 V while biased.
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
     - A row of our own holds the largest Vce while biased to 1.4 V. In the
       first chain Q2 and Q3 cut off on the tone, so their collectors reached
       vdd while their emitters sat low. The revision closed it (C2).
     - vce_biased in the first chain's signoff run: 1.27 V (slow_hot) to
       1.58 V (fast_cold). For the revised circuit see C2.
   * - 5
     - The IIP3 terms add to -10 to -13 dBm at tt and less when cold, and a
       model fitted from a single-tone third harmonic at 16.5 GHz would miss
       Q1's in-band share.
     - Medium
     - The model's cubic term is fitted from in-band IM3 of a two-tone run
       of the extracted transistors with the real source and load, 100 MHz
       apart in CI, at levels whose IM3 slope is within 3 +- 0.3.
     - twotone in ``make records``, tones of -48 and -42 dBm each: IIP3
       -11.2 dBm (tt), -11.0 dBm (slow_hot), -9.1 dBm (slow_cold) and
       -8.3 dBm (fast_cold), with IM3 slopes of 3.01 to 3.02 and IM3 at least
       46 dB above the half-spacing bins. The earlier run at -36 and -30 dBm
       read an IM3 slope of 3.66 at fast_cold, outside the weakly nonlinear
       range, and its variable steps add IM3 of their own (the deck's comment
       gives the figures). On the extracted core the model bench reads
       -7.69, -8.79, -2.02 and -6.37 dBm at tt, slow_hot, slow_cold and
       fast_cold (``make records-twotone``, IM3 slopes 3.01 to 3.07).

Review of the first chain
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - C1
     - nf at slow_hot read 4.08 dB at the band edges, which left nothing for
       extraction.
     - High
     - Le2 (1.8 nH) in Q2's emitter over a 12 ohm rsil, R_ptat as 30% rppd
       and 70% rhigh, Le at 4 nH, a 16 kohm feed for Q2, an 11 ohm stopper
       for Q3 and R2 in rppd. The design failures note lists each step.
     - rf in the signoff run: 3.13 dB (tt), 3.71 dB (slow_hot), 3.28 dB
       (slow_cold) and 2.61 dB (fast_cold), against an aim of 3.80 dB at
       slow_hot. ``make noise-split`` at slow_hot and 5.85 GHz: Q1 0.954 of
       F - 1, L1 0.145, Q2 0.063, R2 0.046, Le 0.041, in all 1.351.
   * - C2
     - With the -20 dBm tone Q2 read 1.58 V and Q3 1.52 V while biased at
       fast_cold, because both swing to cut-off.
     - High
     - A single-emitter limiter QL on Q1's collector that takes 1 mA once the
       tank is 0.25 V below the rail, referenced by 160 emitters at its own
       idle density in the bias cell. R2 in rppd lowers Q2's idle Vce at
       fast_cold, and Q3 takes its collector through 33 ohm with 2.4 pF.
     - vce_biased in the signoff run: 1.310 V (tt), 1.249 V (slow_hot),
       1.332 V (slow_cold) and 1.380 V (fast_cold), all from Q2. tran at the
       five crossings in ``make records``: 1.18 to 1.34 V.
   * - C3
     - Le2 rang against the emitter node when Q2 stopped conducting and took
       Q2 to 1.75 V while pd was asserted with the tone present.
     - High
     - A 195 ohm and 0.1 pF snubber across Le2, vb2 released through
       51 kohm into 1.4 pF, and a 10/0.5 pull-down on vb1 so that Q1 stops
       before the rail and the limiter reference fall.
     - vce in the signoff run: 1.515 V (tt), 1.443 V (slow_hot), 1.449 V
       (slow_cold) and 1.587 V (fast_cold). The aim of 1.55 V can't be met at
       fast_cold, because every device that is off in power-down has its
       collector at the 1.575 V supply. The transient above the supply is
       12 mV.
   * - C4
     - A resistor drop in Q2's supply big enough for fast_cold takes Q2's
       collector below its base at slow_hot.
     - High
     - No supply drop for Q2. R2 in rppd, whose spread and TC are far below
       rsil's, keeps Q2's collector drop nearly equal at both ends. Q3, an
       emitter follower, takes a 33 ohm drop.
     - tran in the signoff run, Q2's and Q3's idle collector-base voltage:
       0.173 and 0.144 V (tt), 0.135 and 0.113 V (slow_hot), 0.132 and
       0.106 V (slow_cold), 0.240 and 0.183 V (fast_cold). q2_headroom now
       asks 0.05 V.
   * - C5
     - The tran bench read Q3 as vdd less rfout, which over-reads once Q3 has
       its own collector feed, and never read the bias cell's devices.
     - Medium
     - The deck reads every npn13G2 at its own collector and emitter nets
       (twelve groups, 145 instances), and tran.tcl prints each group's
       largest biased Vce. ``tests/test_benches.py`` checks the deck against
       the netlists and catches Q3 read at vdd.
     - pytest in CI. The bias cell's largest biased Vce in the signoff run is
       0.96 V (QR2, slow_hot).
   * - C6
     - With little DC degeneration left, Q2's current follows the mismatch
       of a one-unit replica.
     - Medium
     - Q2 as 14 single-emitter units and its replica as two, at Q2's density.
     - startup with 30 samples in ``make records``: Q2's idle collector-base
       voltage 0.090 to 0.159 V at slow_hot (sigma 19 mV) and 0.089 to
       0.155 V at slow_cold. Start-up at slow_cold 0.218 to 0.228 us.
   * - C7
     - The two-tone IIP3 was read at -36 and -30 dBm, where the IM3 slope was
       3.66 at fast_cold, and at one corner only.
     - Medium
     - twotone at every corner at -48 and -42 dBm a tone, with fixed 2 ps
       steps, and at fast_cold and slow_cold at other levels where the
       limiter or the numerical floor needs them.
     - ``make twotone``: see the table below. On the extracted core every
       corner qualifies (D12).
   * - C8
     - rin_method stood on the pending list with no limit behind it.
     - Low
     - rin_ohm (NF VT / IC1 from the sense source) stays the row's figure,
       because the specification defines 1/gm by the current. The gap to the
       summed device gm is Q1's own emitter and base resistance. rin_method
       has left the pending list.
     - ``make rin``: 49.72 ohm against 50.39 ohm summed at tt (1.3%), and
       51.35 against 52.70 ohm at slow_hot (2.6%). 300 samples at tt: 44.9
       to 56.7 ohm, sigma 2.04 ohm (4.1%).

Two-tone runs of C7, from ``make twotone`` (tones 10 MHz apart at 5.5 GHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tones (dBm each)
     - IIP3 (dBm)
     - IM3 slope
     - IM3 over the floor (dB)
   * - tt
     - -48, -42
     - -8.9
     - 3.14
     - 50
   * - slow_hot
     - -48, -42
     - -9.4
     - 3.02
     - 51
   * - fast_cold
     - -48, -42
     - -8.6
     - 3.33
     - 65
   * - fast_cold
     - -54, -48
     - -7.6
     - 3.08
     - 56
   * - slow_cold
     - -48, -42
     - -3.8
     - 2.12
     - 0.5
   * - slow_cold
     - -36, -30
     - -8.0
     - 4.19
     - 20

At fast_cold the limiter's exponential bends IM3 upward at -42 dBm, so the
figure at -54 and -48 dBm is the intercept there. At slow_cold no pair of
levels gave a slope within 3 +- 0.3 on the schematic, which D12 traced to the
supply ramp and mended.


Review of the drawn core
------------------------

Results are from the clean-clone CI run of commit b5281ee (``make check``:
``make vias``, the tests and ``signoff run`` of all five configurations), on
the extracted core unless named otherwise, at tt / slow_hot / slow_cold /
fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - D1
     - The core's currents passed single cuts that the capacitance-only
       extraction does not see: about 11 ohm in Q1's emitter, 29 ohm to Q1's
       base bypass, 11 ohm around RE, a 0.3 um strip into R2 and single-cut
       chains in the replicas. With the counted resistance inserted, nf at tt
       read 5.00 dB and S11 -8.4 dB.
     - High
     - Every path drawn to a budget of cuts and metal: a stack at every unit
       of Q1 into TopMetal1 fingers, the base straps on one foot bar, RE,
       R2, RC and RK widened and longer in proportion, the replicas matched
       to their stages. ef_buffer drawn the same way.
     - ``make vias``: every path within its budget and the kit's current
       limits (Q1's emitter 0.172 ohm, base 0.200 ohm, Q2's emitter 0.629
       ohm; the README gives the table). rf_wired: nf 3.37 / 3.93 / 3.49 /
       2.87 dB, S11 -16.5 / -15.3 / -11.9 / -19.0 dB, gain 17.9 / 17.3 /
       17.3 / 16.7 dB; rin_wired 46.3 to 55.5 ohm over 30 samples. ``make
       records-rc`` (Magic's "rc"): nf 5.14 / 6.19 / 5.34 / 4.49 dB, S11
       -8.0 / -8.6 / -8.0 / -7.2 dB. Its netlist joins Q1's 32 bases at one
       node of the device region and reaches CB through one 34.6 ohm piece,
       where the check counts 0.200 ohm of drawn cuts and metal. With only
       cb_stage in "rc", nf at tt reads 4.80 dB. Where Magic's 34.6 ohm
       comes from was not traced further; this stays open in the README.
   * - D2
     - The three block rows stood on the pending list as tool faults, while
       each block configuration listed all four blocks.
     - High
     - Each block configuration lists its own block alone, and its deck
       (``make decks``) includes the other three as schematics.
     - cb_stage s11 -11.9 dB, ce_stage gain 15.1 dB, ptat_bias rin 47.1 to
       56.2 ohm, each judged on its extraction, SIGNOFF PASS. The three rows
       left the pending list.
   * - D3
     - No row of the main configuration was judged extracted while ef_buffer
       was a schematic.
     - Medium
     - ef_buffer drawn, with its own configuration and row (the buffer's
       own peaking).
     - ef_buffer SIGNOFF PASS, 0.055 dB at most. The main configuration
       judges every row on the extraction of the four blocks (SIGNOFF OPEN,
       open only on the model's two rows).
   * - D4
     - ``benches/blocks`` held two stale decks that nothing ran.
     - Low
     - Removed.
     - The tree.
   * - D5
     - The tran windows left 0.35 us after the pd release, against the
       start-up row's 1 us.
     - Low
     - The supply ramp and the pd release each have 1 us before the window
       that reads their settled point, and the tone starts 1 us after the
       release.
     - tran: start-up 0.24 / 0.33 / 0.32 / 0.17 us, all other tran rows
       met. The huallo configuration took 639 s in CI, which ran 749 s in
       all.
   * - D6
     - The limiter reference was thought to run at nanoamps, within reach of
       a junction leak.
     - Low
     - None needed: each of its 160 emitters runs near QL's 30 nA, so the
       reference carries about 5 uA in all.
     - ``make records-lim``: QL idles at 37.60 nA at slow_hot and reads
       37.595 and 37.612 nA with 1 nA drawn from lim and fed into it, and
       26.20 to 26.22 nA at fast_cold. nf and S11 do not move in the
       fourth digit. 1 uA drawn moves QL to 29.3 nA, which shows the source
       acts.
   * - D7
     - One layout script of 917 lines for three blocks.
     - Style
     - One script a block under ``layout/``, with the shared helpers in
       ``layout/common.py``.
     - The split drew GDS identical to the old script's (XOR empty on every
       layer), before the repair.
   * - D8
     - A budget spent on cuts alone, and a check that could pass with about
       1 ohm of metal in the path.
     - High
     - Each budget splits into cuts and metal, and the check sums squares
       segment by segment, each with its share of the current.
     - ``tests/test_vias.py``: a strip and stacks drawn by the test give
       their resistance and current density exactly. On the layout drawn at
       b267ff1 the check counts Q1's emitter at 12.3 ohm, its base at 31.9
       ohm and Q2's emitter at 11.3 ohm, within 20% of the review's 11, 29
       and 11 ohm.
   * - D9
     - The noise aims did not add up, and no run carried the counted
       resistance.
     - High
     - The capacitance-only aim at slow_hot is 3.80 dB, and rf_wired and
       rin_wired put the counted resistance back at the corner's temperature
       and resistance corner, held by rows of our own.
     - nf at slow_hot 3.89 dB on the extraction, against the 3.80 dB aim
       (missed after three attempts, listed in the design failures), and
       3.93 dB wired, against 4.0 dB (met).
   * - D10
     - Currents below what the circuit draws, and contacts and resistor
       heads left out.
     - High
     - ``make currents`` takes the largest current of each path over the
       four corners and five crossings from operating points, and the
       check adds 10%. Heads are segments of their own, counted at one
       contact each 0.34 um of bar.
     - ``build/currents.txt``: Q1 0.874 mA and Q2 4.42 mA at fast_hot, the
       supply 9.81 mA. The heads of RE, R2, RC and RK carry 0.26 to 0.29 mA
       a contact.
   * - D11
     - The 1/gm guard could not see the replica balance.
     - Medium
     - The check compares each replica's resistance over its unit ratio with
       its stage's, and rin runs on the wired netlist too.
     - Q1's replica 0.171 ohm against 0.172 ohm, Q2's 0.252 against 0.629
       ohm (within 0.3 and 0.4 ohm). The planted case that leaves the
       replica's far head at one cut a level fails the check. rin_units
       46.6 to 55.0 ohm, at least 2.5 ohm from each limit.
   * - D12
     - The two-tone remedy at slow_cold was already in the deck, and the
       model's CI cost was open.
     - Medium
     - The twotone deck starts from the operating point. A tone-free run
       from the old supply ramp shows lim rising 72 mV over the old window,
       because its 160 emitters run at nanoamps when cold, and IM3 bins at
       -156 dBV. From the operating point nothing drifts and the bins read
       -280 dBV. CI's model bench takes its cubic from a 100 MHz run at -54
       and -48 dBm of about 6 minutes a corner, and the 10 MHz runs stay in
       ``make records-twotone``. The planted model fault (Le2 at a tenth) is
       aimed at the iip3 row.
     - ``doc/records_twotone.txt``: 10 MHz IIP3 -7.40, -9.25, -1.39 and
       -5.47 dBm at tt, slow_hot, slow_cold and fast_cold (slopes 3.01 to
       3.07, IM3 54 to 76 dB above the bins). The 100 MHz run agrees within
       0.3 to 0.9 dB and reads 0.46 dB high at slow_hot, the worst corner.
       Le2 at a tenth reads -14.7 dBm at fast_cold and fails the row.

Review of the whole view
------------------------

Rows closed here give their run. Rows left to later work say so, and each of
them stands on ``signoff/pending`` under its own key until it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - E1
     - Magic's "rc" extraction hung the npn13G2 terminals of every unlabelled
       net on an arbitrary node: Q1's bases behind RB's 34.6 ohm feed, Q2's
       behind RB2's 51 ohm (nf 6.19 dB at slow_hot).
     - High
     - A text label on every net that an npn13G2 terminal touches, where its
       array meets it, and pins moved to where their arrays meet port nets.
       Every row of the main configuration is judged on "rc" with the
       terminal wiring put back by the wired benches, each path split at its
       label.
     - ``make orphans``: no orphaned node in the four logs (tests with a
       planted orphan and a missing log). ``make vias`` fails on a segment
       counted on both sides of a label or on neither (planted cases in
       ``tests/test_vias.py``).
   * - E2
     - The bias cell's wiring moved 1/gm at tt from 49.7 to 56.6 ohm.
     - High
     - vb1 to vb3 pins at their resistors' taps, R_ptat's and RS's feeds
       drawn as plates and towers, new paths for the core's and slave's
       emitters and R_ptat's feeds.
     - 1/gm at tt 48.956 ohm on the resistance view (``signoff sim`` rin)
       against 48.773 ohm on the capacitance-only record
       (``doc/records_c.txt``).
   * - E3
     - Q2's base path, 13.4 ohm a strap, was in no budget.
     - High
     - Per-unit stacks into Metal5 straps a row, q2_base, q2_tap and q3_base
       in the budget, and ``make vias`` fails on a net of a block's schematic
       that no path lists and ``[quiet]`` does not name.
     - ``make vias``: q2_base 0.321 + 0.369 ohm (0.5 + 0.5), q2_tap 0.183 +
       0.173 ohm, q3_base 0.397 + 0.630 ohm (1 + 1).
   * - E4
     - The match rests on the coil model's DC resistance.
     - High
     - Left to the work on the coils and power-down.
     - Open (``signoff/pending``: coil_dc).
   * - E5
     - QL's base floats in power-down.
     - High
     - Left to the work on the coils and power-down.
     - Open (``signoff/pending``: powerdown_hold).
   * - E6
     - The limiter sets P1dB, and the model can't show it.
     - Medium
     - Left to the work on compression and the model.
     - Open (``signoff/pending``: p1db).
   * - E7
     - The IIP3 fault is caught by less than the spacing's own error.
     - Medium
     - Left to the work on compression and the model.
     - Open (``signoff/pending``: fault_short_bench).
   * - E8
     - The datasheet said that 32 units give the best noise figure.
     - Medium
     - The datasheet and README give the reason for 32 with the input
       stage's figures at 32, 40 and 60 units. The missing datasheet items
       are left to the datasheet's work.
     - Open for the rest (``signoff/pending``: datasheet_integrator).
   * - E9
     - The mu row read the passive state.
     - Low
     - The stab bench prints each state's minimum and its frequency
       (mu_min_pdlow, mu_min_pdhigh), and the row stays the smaller.
     - The CI run below.
   * - E10
     - The README opens with layout, not results.
     - Low
     - Left to the work on the coils and power-down.
     - Open (``signoff/pending``: readme).
   * - E11
     - The noise split lost its grouping on the extracted core.
     - Low
     - Devices of one instance with the same cell, nets and parameters are
       one array, largest shares first, at most 30 figures with the rest
       summed.
     - noise_split_5p15 at slow_hot on the resistance view: Q1 as
       ``xdut_xcb_npn13g2_x32`` (0.970 of F - 1 = 1.504).
   * - E12
     - Aims that the records showed out of reach.
     - High
     - The aims of this work are those of the review: nf at most 3.98 dB at
       slow_hot, S11 no worse than -15.1 and -11.8 dB at slow_hot and
       slow_cold.
     - ``doc/failures.rst``, "Noise figure at slow_hot on the whole view".
   * - E13
     - Q2's current follows the coils' DC resistance more than Q1's.
     - High
     - Left to the work on the coils and power-down.
     - Open (``signoff/pending``: coil_dc).
   * - E14
     - The power-down row could not fail.
     - High
     - Left to the work on the coils and power-down.
     - Open (``signoff/pending``: powerdown_hold).
   * - E15
     - CI time with "rc" netlists.
     - High
     - tran and the model bench timed on "rc" against "c" before the switch.
     - The CI run below.
   * - E16
     - A 2 kV rating needs a clamp from vdd to vss.
     - High
     - Left to the ESD work.
     - Open (``signoff/pending``: rfin_esd).
   * - E17
     - The datasheet left the pad's topology, IIP3 tone level and coils' DC
       resistance open.
     - Medium
     - All three named, with QL's effect on larger tones and 1/gm failing
       for coils with less DC resistance.
     - Datasheet text. Open (``signoff/pending``: coil_dc).

The CI run of the table is the clean-clone run of commit b143d39 (``.ci/run``,
CI time 5573 s on 8 cores). Its stab bench reads mu 1.62 / 1.55 / 1.62 /
1.42 with pd released and 1.12 / 1.09 / 1.12 / 1.15 with pd asserted at tt /
slow_hot / slow_cold / fast_cold, the asserted minimum at 30 GHz. Before the
switch, one tran run at tt took 1466 s on the capacitance-only extraction and
2196 s on "rc" (1408 s with only ptat_bias on "c", so the bias cell's
resistor mesh, 1,323 resistors on vdd alone, is the cost). One model run at
tt took 749 s and 1274 s. These were timed with other simulations running on
the machine, so they compare with each other and not with CI.
