.. ======================================================================
.. design_review.rst  Findings against the plan and what covers them
.. ======================================================================

=============
Design review
=============

1. Scope
========

The architecture was reviewed by reading it against the specification
before any circuit was drawn, and again later by a second reading of the
plan. The changes made to the plan while the first cut was built were
reviewed against the specification and the circuit, with short schematic
runs. Each finding below states the failing case, its severity, the fix
(or the reason for none) and the testbench or row that covers it. Rows
named ``own`` are the project's own rows in the sign-off configuration,
the others are locked rows of the specification.

2. Findings
===========

The findings of the first review are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical, x = y = +FS. The TIA inverts, so a squarer difference
       sourced into tin gives a negative full-scale output and the
       centring current has the wrong sign.
     - high
     - sq2 is sourced into tin and sq1 sunk through an NMOS mirror; the
       centring current is a sink; the in-phase output stays signed.
     - demod bench, rows demodulation_typical and demodulation
   * - 2
     - Typical. A squarer replica fed from R_L runs at 3.2 times the
       squarer density, so the squarers and mirrors draw too much and the
       supply reaches 327 uA.
     - high
     - The replica runs at the squarer density from an rppd of n times
       R_L, and Ib is mirrored by ratio.
     - supply_current; own row replica_density (bias bench)
   * - 3
     - Fast at 1.08 V with wcs resistors. The common-gate device and the
       sink cannot both be saturated under the squarer Vgs.
     - high
     - Squarer Vov about 0.4 V, vcg from a wide-swing replica,
       common-gate devices in weak inversion.
     - own rows cg_margin and sink_margin (margins bench); thd, demod
   * - 4
     - Fast corner. FS falls to about 0.62 of typical, below a 75 mV
       floor for the in-phase output.
     - high
     - Floor set at 55 mV from the computed spread before the rows were
       locked; the spread is stated in the datasheet.
     - demodulation at every corner
   * - 5
     - Slow, before extraction. Summing node, PMOS diode node and TIA
       together give about 18 MHz.
     - high
     - R_L about 36 kohm with a small squarer, 10 um2 mirror units, TIA
       gm of at least 0.8 mS, a per-node bandwidth budget.
     - bandwidth at every corner
   * - 6
     - Slow at 0 and 85 C. The a/b drain split of the V-I converters was
       missing from the feedthrough budget.
     - high
     - Each drain half of at least 40 um2; split and even terms budgeted.
     - feedthrough_x, feedthrough_y; own row ab_split (vi_split bench)
   * - 7
     - Fast at 1.08 V. A centring current from pbias puts the quiescent
       output near 0.73 V instead of 0.54 V.
     - medium
     - The centring sink follows a supply-tracking replica (ncent).
     - own row quiescent_offset (demod bench); thd
   * - 8
     - Every corner. The 25 pF nsink line settles late on a small
       reference current, and a short-channel start-up detector may not
       turn off.
     - low
     - Reference diodes sized to slew the lines, detector at the beta
       multiplier's channel length.
     - startup at every corner
   * - 9
     - Every corner. A gain difference between the sq1 and sq2 mirror
       paths leaks into the 90 degree output.
     - low
     - Identical mirror units in both paths.
     - quadrature_rejection at every corner
   * - 10
     - CI. Long transients in the 200-run feedthrough row break the
       30 minute budget.
     - low
     - The feedthrough bench uses operating points only.
     - CI wall time

The second reading of the plan added two cases, listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Extracted-core rows. Drawing and extracting only the leaves leaves
       the wiring between add_sub, squarer and out_stage with no
       capacitance, so a summing node pole near 44 MHz would be seen near
       55 MHz and the routing would get no DRC or LVS.
     - high
     - spequad_core is to be drawn whole from the placed leaves, with its
       routing, and the thd and bandwidth rows judged on its extraction.
       Not built yet, so the case stands on the pending list.
     - pending item core_layout
   * - 12
     - Every corner. A reference resting near zero current settles
       quickly to its wrong state, and a settle time taken against the
       end of the ramp run passes.
     - high
     - The startup bench takes its final values from the working
       operating point at the same corner, requires that point's
       reference current to lie within 0.5 to 2 times the design
       current, and reports the record length when a line never
       reaches its band.
     - startup at every corner; planted fault with the detector gate on
       pbias, which leaves the reference off at slow (settle_us 50)

3. Review of the changes made while building
============================================

The first cut departs from the plan in five places: no Cf in the output
stage, a weak-inversion sq1 return mirror with a trim resistor and a
1 uA balance source, a squarer replica chain of 2.5 R_L (squarers at
about 7.4 uA), 800 um2 sinks with vb about 0.1 V above their Vdsat, and
V-I pair halves of 14 um by 3 um. Their review worked cases at the locked
corners and at crossings run outside CI (ff at 1.32 V, 85 C with wcs;
ff at 1.08 V, 0 C with wcs; ff at 1.32 V, 0 C; ss at 1.08 V with bcs; ss
at 85 C). The findings are listed in the next table. None was fixed in
the first cut. The reworked output stage of section 4 answers 13 to 16,
and a filter in bias_ref answers 17.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ff, 1.32 V, 85 C, wcs and ff, 1.08 V, 0 C, wcs on the schematic.
       The x-path bandwidth is 19.14 and 19.43 MHz. The TIA loop crosses
       unity at about 14 MHz because the return mirror output (32 uS) and
       the centring sink load tin, so the feedback factor is about 0.27.
       The locked slow corner keeps only 0.28 MHz above 20 MHz.
     - high
     - Open. Running the TIA at 1.5 times its current gives 23 MHz or
       more but takes the supply to about 299 uA, so current must come
       from elsewhere or the conductance on tin must fall.
     - bandwidth row; pending item review_bandwidth_crossings
   * - 14
     - fast, x = y = +FS. tin falls to about 0.18 V, leaving MCENT 44 mV,
       MNO 49 mV and MND 23 mV of Vds - Vdsat (30 to 35 mV at ff, 1.32 V,
       85 C, wcs).
     - medium
     - Open. Raise tin (a longer TIA device) or budget the return mirror
       Vdsat against the lowest tin.
     - pending item review_tin_headroom
   * - 15
     - Quiescent output -54.1 mV from VDD/2 at ff, 1.32 V, 85 C, wcs and
       -52.5 mV at ff, 1.32 V, 0 C. Over 30 mismatch samples its sigma is
       about 41 to 44 mV at slow and fast.
     - medium
     - Open. The weak-inversion return mirror and the small centring pair
       dominate, and MBAL follows the reference rather than the excess it
       cancels.
     - own row quiescent_offset at the locked corners; pending item
       review_quiescent_offset
   * - 16
     - Demod over 30 mismatch samples. Quadrature rejection falls to
       30.6 dB at ff, 1.32 V, 85 C, wcs and 31.4 dB at slow, about 28 dB
       at 3 sigma.
     - low
     - Open. Same cause as 15, the gain mismatch of the two mirror paths.
     - quadrature_rejection row (nominal only); pending item
       review_quadrature_mismatch
   * - 17
     - slow, x AC with y at full-scale DC. vcg carries 0.10 V/V of x near
       1.5 MHz. It cancels as common mode at the output.
     - low
     - The replica's PMOS copies MPCV and MPCX take pbias through a
       230 kohm, 1.5 pF filter whose pole matches that of nsink, so the
       x signal on the two lines cancels in the replica, and 0.6 pF of
       MIM sits on vcg. vcg then carries 0.0042 V/V or less at the
       locked corners and start-up stays within 15.7 us (signoff sim
       of spequad.toml, extracted core).
     - own row vcg_signal (vcg_signal bench), at most 0.025 V/V at
       every corner

The same runs found no fault in start-up (11.0 to 13.6 us at eight
corners), stability (76 to 87 degrees), THD (0.52 to 1.40 %), the
saturation margins at the new crossings (71 mV or more), the replica
density (0.93 to 1.07) and the in-phase output (57.4 mV or more, the
least at ss, 1.32 V, 85 C).

4. Review of the reworked output stage
======================================

A later reading of the first cut measured five cases on the schematic,
listed in the next table (R1 to R5). They led to the reworked output
stage: the squarer quiescent current from DC sources on the replica line
psq, one PMOS mirror (MD2, MC2) that forms the squarer difference at sq1,
a common gate MCG into tin, a short-channel TIA device, a long-channel
centring sink MCENT set by a servo in bias_ref, and 400 um2 V-I pair
halves. Figures of the fix are from ``signoff run`` of spequad.toml (on
the extracted core) and crossings.toml (on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - x-path bandwidth 20.3 MHz at slow before any layout, 19.1 and
       19.4 MHz at the ff crossings with wcs resistors.
     - high
     - TIA at 80 uA with L = 0.18 um, no mirror outputs loading tin, CF
       for damping: 29.5 MHz or more on the schematic at every locked
       corner and crossing, 31.4 MHz or more on the extracted core.
     - bandwidth row; own row bandwidth (at least 25 MHz) in
       crossings.toml
   * - R2
     - Typical, zero input. The two 1:2 mirror paths carried about 60 uA
       that only cancelled at tin, out of 277 uA.
     - medium
     - Squarer DC from MQ1 and MQ2, one mirror path. 272 uA in all, with
       the TIA at 80 uA and the servo.
     - supply_current
   * - R3
     - 30 mismatch samples. Quadrature rejection 31.4 dB least at slow,
       about 30 dB at 3 sigma.
     - high
     - One mirror path, with sq1 held at the sq2 level: 38.5 dB least
       over 100 samples at slow and fast, on the extracted core.
     - own row quadrature_yield (100 samples, slow and fast)
   * - R4
     - 30 mismatch samples. Quiescent output sigma 41 to 44 mV.
     - high
     - One mirror, long-channel MCENT, servo against a TIA replica:
       17.6, 16.7 and 15.6 mV at typical, slow and fast.
     - own row quiescent_sigma (30 samples, every locked corner)
   * - R5
     - tin at 0.18 V at fast with x = y = +FS (MND 23 mV), common-gate
       margin 46.6 mV at ff, 1.08 V, 85 C, wcs, a/b split sigma 0.79 %.
     - medium
     - tin lifted by the L = 0.18 um TIA device, MND and MNO gone,
       replica density raised, V-I halves of 40 um by 10 um: output
       stage 71 mV, common gate 68 mV, split 0.32 %.
     - own rows out_margin, cg_margin (crossings.toml) and ab_split

The reworked stage was then given, with the specification and the plan,
to a reviewer who had no part in it, who worked the cases in the next
table on the schematic at the locked corners and ten crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The pending row of the a/b split stood after the split was met,
       which fails the sign-off run.
     - high
     - Row removed from the pending list.
     - signoff run of spequad.toml
   * - 19
     - Centring servo opened at the amplifier input: phase margin 43.8
       degrees at ff, 1.32 V, 0 C, and 26 % overshoot on a 0.2 uA step
       into nc. A second pole sits at nc, where the RF Thevenin meets the
       amplifier gate.
     - medium
     - About 9 pF of PMOS gate on ncent (MCN). nc and the amplifier
       input ncs became two ports of bias_ref so that a testbench can
       open the loop: 60.8 to 69.6 degrees.
     - own row servo_margin (servo bench) in spequad.toml and
       crossings.toml
   * - 20
     - MRS 39.2 mV of Vds - Vdsat at slow and 16.1 mV at ss, 1.08 V,
       0 C, bcs; the servo tail MOT 50.0 and 26.1 mV. Neither was in a
       margin row.
     - low
     - MCG and MRC in wells tied to their sources, which lifts pcas by
       their body effect; the servo pair (now 16 um by 4 um) in a well
       tied to its tail. The output stage, MRS with it, then keeps 71 mV
       and the servo 74 mV at the worst crossing.
     - own rows out_margin and bias_margin (crossings.toml)
   * - 21
     - Quiescent output sigma over 30 samples at ff, 1.32 V, 0 C, bcs of
       24.7 mV on the present schematic and 22.3 mV on the extracted
       core, against the 20 mV of the locked corners (first seen as
       21.1 mV). Single samples reach -55 and +53 mV. The schematic also
       gives 22.2 mV at ff, 1.08 V, 0 C, wcs.
     - low
     - MD2 and MC2 at 96 um by 2 um halve their share but take the x
       path to 20 MHz at ff, 1.08 V, 85 C, wcs. No larger sink,
       squarer, load or mirror reaches 20 mV alone, and the squarers and
       sinks meet the bandwidth and start-up rows first. Sinks at
       120 um by 15 um with their copies, squarers and replica at 1.5
       times the area, and MQ1 and MQ2 at 60 um taking current from MD2
       and MC2 (now 24 um) give 19.7 mV on the schematic with every row
       met, 0.8 MHz above the bandwidth row (design notes, section 3.4).
       Not adopted, since the core must be redrawn and extracted. The
       crossing stays open.
     - own row quiescent_sigma_fast_cold (crossings.toml, 30 samples),
       on the pending list
   * - 22
     - Datasheet, design notes and pending list described the first
       output stage.
     - low
     - Rewritten with the reworked stage.
     - none (documents)

The same review found no fault in the TIA loop (59 to 69 degrees at 11
corners, with and without full-scale inputs), the common-gate standing
current (MCG keeps 1.7 uA or more at full scale), the saturation margins
of the signal devices, the servo's start-up and its states (with MNCL
off, nc rests above vr, so the loop recovers), the supply current
(272 uA), THD (0.47 to 1.34 %) and the in-phase output (56.1 mV least,
at ss, 1.08 V, 85 C, bcs).

5. Review of the second-release plan
====================================

The plan of the second release (the demodulator pair spequad_iq, a
power-down pin and every block drawn) was read by a reviewer who had no
part in it, against the specification, the plan and the landed
netlists. The findings are listed in the next table. Those of parts not
built yet stand on the pending list under keys of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Power-down, every corner. With the sinks and common gates off, R_L
       pulls the summing nodes to vdd and the squarers conduct through
       MD2 and MC2 (80 to 110 uA per channel). The servo divider and the
       replica chain have no switch. Holding tin low leaves out near
       0.3 V, not at VDD/2.
     - high
     - A PMOS switch at the common source of MD2 and MC2 and series
       switches at the tops of the divider and the replica chain. The
       0.3 V output and its 3 uA from the load were found again by the
       review of section 7 (P2) and removed.
     - own rows pd_current and wake of spequad.toml and spequad_iq.toml
       (every corner), wake and wake_pair of crossings.toml
   * - 24
     - Slow, x full scale at 750 kHz. From the fitted c3 alone the
       x y^3 term puts the DC output 38.5 dB below the in-phase output,
       against 40 dB.
     - high
     - None needed. The transistors give 43.4 dB at slow with the core
       extracted, so the symmetric c3 overstates the y-path cubic term.
     - own row harmonic_rejection (spequad.toml, every corner)
   * - 25
     - Every corner, with a top drawn whole. The startup bench reads the
       reference current of a named device in bias_ref, which a flat
       extracted netlist renumbers.
     - medium
     - Benches that probe devices or open loops keep a configuration in
       which that block is a schematic. In spequad_iq.toml only the
       cores are extracted.
     - startup and servo_margin rows of spequad_iq.toml
   * - 26
     - spequad_iq at slow after a 10 us ramp. nsink carries about 96 pF
       of sink gates and vcg twice the common-gate gates.
     - medium
     - The vcg replica takes its sink gate from nsb, its own copy of the
       nsink branch that drives no other gate, and one more filter
       section (115 kohm, 0.3 pF) matches its pbias share to the pole of
       nsb. At slow the pair then settles in 16.2 us and vcg carries
       0.0079 V/V, against 23.1 us and 0.032 V/V before (design notes,
       section 1.2).
     - own rows startup and vcg_signal of spequad_iq.toml (every corner)
       and the pair's crossing runs
   * - 27
     - A linear gradient across the axis between two mirrored cores
       reaches the two channels' gain-setting devices differently.
     - low
     - The cores are to be placed side by side with RF, the squarers,
       MD2, MC2 and R_L facing each other across the shared axis, and
       the balance budget holds about 0.1 % for the gradient.
     - a budget, which no simulation row checks; the drawn pair is not
       built yet (pending item spequad_iq_layout)

6. Review of the first release
==============================

The signed first release was cloned and run with an empty HOME, and its
figures were checked with review runs on the extracted core. The cases
found are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - The pending row of the kit's deck gap (M1.e and Mn.e not checked
       between two wide lines) was a bare key whose reason did not say
       that the sign-off command cannot make the check.
     - low
     - Keyed row spequad_core:drc:spequad_core whose reason starts with
       'tool:'. The own rows wide_space and wide_edges stand in.
     - signoff/pending; own rows wide_space, wide_edges
   * - R7
     - The quiescent sigma at fast_cold stood as a bare key, and no CI
       run measured its figure again.
     - medium
     - Own row quiescent_sigma_fast_cold in crossings.toml (30 samples
       of an operating-point bench on the schematic), on the pending
       list with its figure.
     - own row quiescent_sigma_fast_cold
   * - R8
     - spequad/model.py and spequad/records.py imported each other.
     - low
     - records has its own entry point (python3 -m spequad.records),
       and model no longer imports it.
     - tests/test_fit.py, tests/test_iq_model.py
   * - R9
     - Harmonic rejection (x at 2 and 3 times the carrier, 0 and 90
       deg) had no row. The review measured 44.4, 43.4 and 46.1 dB for
       the third harmonic at typical, slow and fast.
     - medium
     - New harmonic bench and row (at least 40 dB at every corner).
     - own row harmonic_rejection
   * - R10
     - Gain of one channel over mismatch: FS sigma 1.85 % at typical, so
       two channels were expected to differ by 1.6 to 2.6 % sigma,
       against 1 %.
     - medium
     - None needed. The two channels share the reference, whose share
       of the gain spread cancels in the ratio. The ratio itself gives
       0.66 % at slow and 0.55 % at fast over 30 samples, with the cores
       extracted.
     - own rows gain_balance and gain_balance_sigma (spequad_iq.toml)
   * - R11
     - ``make demod`` on a fresh clone stopped because the drawn core
       had not been built, and CI never ran it as a new user would.
     - medium
     - The target builds the layout first, and .ci/run runs
       ``make demod`` on the clean clone before ``make check``.
     - .ci/run

7. Review of the power-down design
==================================

The power-down design, with the foot switches and source switches that
the leakage at fast had called for (design notes, section 8.1), was read
by a reviewer who had no part in it, against the specification, the
plan and the netlists, with short schematic runs. Its findings are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The drawn core had none of the power-down devices, so the rows
       of both tops judged on the extracted core could not hold. The
       new bias_ref around the old core drew 128 uA at fast in
       power-down.
     - high
     - The core is drawn again with every power-down device and the pd
       and foot nets.
     - LVS of spequad_core.toml; pd_current of spequad.toml and
       spequad_iq.toml on the extracted cores
   * - P2
     - Power-down at fast. With tin held low the load's mid-supply
       drove 3.27 uA per channel through 100 kohm and RF into the tin
       hold, and the pd current row read vdd alone.
     - medium
     - MSRF opens RF and CF, so out rests at its load's level. The pd
       current adds what the outputs draw from their load.
     - pd_current (wake bench, pd_load_ua and pd_current_ua)
   * - P3
     - pd at 0.3 V moved vcg by 73 mV at fast and collapsed the bias at
       0.36 V. pd at vdd less 0.12 V let 1.7 uA through the PMOS
       switches. The holds and switches took pd directly.
     - medium
     - Two inverters in bias_ref and in each out_stage restore pd. Every
       testbench drives pd at 10 % of vdd, and the wake bench cycles it
       between 10 and 90 %.
     - every row (pd_low.inc), pd_current and wake

The reviewer found no fault in the leakage of the holds in operation
(1.3 nA at most at fast), the drops of the switches, the margins at the
worst crossings, the servo with MCN to vss, pulses of 20 ns to 3 us and
repeated cycles at slow and fast, DC sweeps of pd up and down (no
latched state), and the wake post script.


8. Review of the demodulator pair
=================================

The landed pair was cloned and run with an empty HOME (.ci/run green,
crossings OPEN with its one listed miss, the other configurations PASS),
and review runs on the extracted core through ``signoff sim`` with fixed
seeds gave the cases R12 to R16. A fresh reviewer then read the plan of
the harmonic rework against the specification and the netlists and
found 16 to 20. Both sets are listed in the next table with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - x at three times the carrier at 180 degrees, where the even and
       odd parts add: 33.3 dB at slow and 39.8 dB at typical on the
       extracted core. The row judged 0 and 90 degrees only and read
       41.6 dB at slow.
     - high
     - The harmonic testbench runs 0, 90, 180 and 270 degrees at three
       times the carrier and 0 and 90 at twice, prints E, A and B, and
       the row takes the worst phase of the fitted parts.
     - harmonic_rejection (harmonic bench); tests/test_post.py
   * - R13
     - The harmonic bench over 16 samples at slow: 38.5 to 43.4 dB, one
       sample below 40 dB. No row held it over mismatch.
     - medium
     - Row harmonic_error_sigma (finding 20).
     - harmonic_error_sigma, open at slow (design notes, section 9.4)
   * - R14
     - The V-I b copies 0.4 % wider than the a copies made up a fixed
       part of a path difference that moves from -0.38 to -1.60 % over
       the corners.
     - medium
     - The cause of the level-dependent even term was found (the output
       coupled into the V-I tails through pbias) and removed, MC2 is
       1.6 % wider than MD2, and the a and b copies are equal again.
     - harmonic_rejection at every corner; design notes, section 9.1
   * - R15
     - gain_balance reads 0.000 % at every corner, because both channels
       are one extracted cell on identical nets.
     - low
     - Judged again on the drawn pair, whose channels are wired apart.
     - spequad_iq_layout on the open list
   * - R16
     - The datasheet's ``signoff sim`` commands stopped in every post
       script on a missing scipy in a fresh shell, since only the
       Makefile put build/venv on PATH.
     - low
     - Every post script and command of the configurations runs
       build/venv/bin/python, and ``make`` alone builds the netlists,
       the layout, the model and the environment.
     - tests/test_configs.py; .ci/run runs a ``signoff sim`` in its own
       shell after ``make``
   * - 16
     - The odd part alone failed 40 dB at slow (A of +1.1 to +1.4 mV);
       the plan's 44.7 dB was the trimmed total in which E cancels A at
       0 degrees.
     - high
     - A was split between the carrier converter (1.20 mV of 1.47 mV at
       slow) and the rest, and the carrier converter got a cell of its
       own at 1.375 times the current (vi_carrier).
     - harmonic_rejection; benches/dev/carrier_alone.sp
   * - 17
     - The worst phase was not in the row.
     - high
     - As R12. B is printed and stays at 13 to 20 % of A.
     - harmonic_rejection
   * - 18
     - The even-term budget bounded the x^2 term, while x^2 y^2 was the
       larger at slow (-0.96 mV).
     - high
     - benches/dev/even_terms.sp at every corner found x^2 y^2 in the
       output's coupling into pbias. MLOAD has its own diode, and x^2
       y^2 is now +0.02 to +0.21 mV at eight of ten corners and 0.31 mV
       at fast_low_cold_wcs (schematic, development runs of design notes
       section 9.3).
     - design notes, sections 9.1 and 9.3
   * - 19
     - A cascode on the squarer drains does not fit at 1.08 V, and the
       power-down switch lowers sq2 but not the replica of sq1.
     - high
     - No cascode. The fixed MC2 ratio was chosen, and MSW and MSWR stay
       matched (section 8.2 of the design notes). The path difference
       lies within -0.24 to +0.95 % over the ten corners on the
       schematic, 0.35 % over the plan's budget at fast_low, where the
       row keeps 46.9 dB.
     - path_split in the design notes, section 9.1
   * - 20
     - A yield of 95 % over 30 samples is a weak statistic.
     - medium
     - Row harmonic_error_sigma: mean plus three sigma of the worst-phase
       error at most 1 % over 30 samples at slow and fast, on a short
       bench of five transients.
     - harmonic_error_sigma (harmonic_error bench), open at slow

With the core drawn again, the kit's deck reports no error on it and
signoff reports that nothing fails under the row
spequad_core:drc:spequad_core of R6, so that row was removed from
signoff/pending. The own rows wide_space and wide_edges still measure
the spaces that the deck leaves out.
