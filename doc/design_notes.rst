.. ======================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ======================================================================

============
Design notes
============

1. Bias reference and V-I converters
====================================

Each failure met while the bias cell and the V-I converters were sized is
listed below with its cause and fix. Figures are from schematic runs of
the development testbenches in benches/dev.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A 40 um single-finger PMOS tail carried 0.8 uA instead of 10 uA.
     - The sg13_lv_pmos model leaves its valid range above about 16 um
       per finger.
     - Tails split into fingers (W = 40 um, ng = 8).
   * - NMOS copies did not track their diodes.
     - NMOS current per um rises about 1.7 times from 1 um to 10 um
       fingers at L = 2 um, and twice at L = 0.5 um.
     - Every copy uses the finger width of the device it copies (the
       nsink diode is one 20 um sink finger).
   * - The reference was held only by the start-up injector.
     - An rppd length written without its micron factor made Rs far too
       large.
     - Units corrected.
   * - The injector stayed on after start-up.
     - A W = 0.5 um, L = 20 um pull-up gave 0.8 uA and overpowered the
       detector.
     - Pull-up made W = 0.15 um, L = 50 um (0.08 to 0.14 uA).
   * - A sink copy at the edge of saturation could not put vb at Vdsat
       plus 50 mV.
     - At that edge the copy already carries 99.9 % of its saturated
       current, so its Vds is ill defined.
     - The copy MNB runs at 97 % of the sink density, just inside
       triode, with a level step above it.
   * - A level step made of pbias current in a 63 kohm rppd gave vb
       margins of 41, 55 and 65 mV (slow, typical, fast).
     - The step followed the reference current (0.81 times at slow,
       1.33 times at fast).
     - Replaced by a narrow common-gate replica MNCR (W = 3.6 um), whose
       extra Vgs tracks the real common-gate device: 54, 59 and 57 mV.
   * - The common-gate current ran 3.9 % high at fast, pulling the
       summing node 25 mV low and the common-gate margin to 30 mV.
     - Copies at a higher Vds than their diodes.
     - L = 6 um Ib mirrors, the cascode MNCS on the nsink diode, a
       2.5 % trim on MPIS and MPIV and 4.9 um MPQS fingers. The error is
       now -1.7 to +1.4 %.
   * - The a/b split sigma of the V-I converter was about 0.96 % at slow
       with a W = 20 um, L = 2 um pair.
     - High gm/I of the short pair.
     - Pair changed to W = 14 um, L = 3 um: 0.73 % (tail margin still
       95 mV or more).
   * - The nsink copies drifted from the sinks once the sinks were made
       80 um wide: Ib rose 2.7 % at fast, 1.08 V, and the replica
       density ratio reached 1.12.
     - The DIBL excess of the copies changed with the wider sinks.
     - MPIS and MPIV cut to 19 um (Ib/2 less 5 %).
   * - 28 kohm of degeneration gave only 2.16 uA per copy at full scale.
     - 2/gm of the pair adds about 23 kohm.
     - RD cut to 17.3 kohm for 2.52 uA per copy.

1.1 x signal on vcg
-------------------

With y at full-scale DC and x driven, vcg carried 0.13 V/V of x near
1.2 MHz at slow (vcg_signal bench). The cause is the replica that makes
vcg. Its node x sits at the Vds of MNB, a sink copy just inside triode,
so vcg sees about 0.7 Mohm and the replica turns a small signal on its
gate lines into a large one on vcg. At slow the gain to vcg is 11.6 V/V
from pbias (through MPCV and MPCX) and 32.6 V/V from nsink (through MNB).
pbias carries about 0.016 V/V of x above 1 MHz, which the Cgd of MLOAD
couples from the output, and nsink about 0.002 V/V. Below 100 kHz the two
shares cancel, because nsink follows pbias through MPQS. The 45 pF of
sink gates put a pole near 0.4 MHz into the nsink share, so above it the
pbias share is left alone. The common-gate devices couple a further
0.016 V/V straight into vcg between 4 and 16 MHz. These shares were
taken on the schematic in a development run, not kept, that fed each
gate line of the replica through an ideal low-pass filter.

The attempts are listed in the next table. Their figures are at slow,
from ``signoff sim signoff/spequad.toml vcg_signal startup --corner slow
-j 2`` on the extracted core with bias_ref and vi_conv as schematics. The
row on vcg allows 0.025 V/V and the startup row 20 us.

.. list-table::
   :header-rows: 1
   :widths: 36 20 16 28

   * - Change
     - vcg (V/V)
     - Start-up (us)
     - Result
   * - None
     - 0.131 at 1.15 MHz
     - 13.5
     - fails the vcg row
   * - 1: MIM capacitor from vcg to vss of 2.0, 3.0, 5.0 and 8.0 pF
       (nominal, wcs adds 10 %)
     - 0.038, 0.028, 0.018, 0.012
     - 20.7, 24.0, 27.8, not run
     - fails. vcg overshoots by 23 % after the ramp and decays through
       the 0.7 Mohm, and no size met both rows.
   * - 2: as 1 with 5.0 pF, and the replica (MNB, MNCR, MPCV, MPIV,
       MPCX) at 2 and 3 times its current
     - 0.033, 0.045
     - 22.4, 19.7
     - fails. The gain from the lines rises with the replica current,
       which showed that the signal enters through the replica's gates.
   * - 3 (kept): MPCV and MPCX fed from pbias through 230 kohm (RPB1,
       RPB2) and 1.5 pF of MIM to vdd (CPB), 0.6 pF of MIM on vcg (CCG)
     - 0.0042 at 18 MHz
     - 15.7
     - met. The filter alone gives 0.016 V/V at 16.6 MHz and 14.6 us.

The filter puts a pole near 0.4 MHz into the pbias share as well, so
the two shares keep cancelling above 100 kHz. Its capacitor was swept at
slow, and 1.1 to 2 pF keep vcg under 0.013 V/V, so 1.5 pF is the middle
of that range. No DC flows in the filter, so no operating point moves
(the saturation margins at the crossings change by 0.03 mV or
less). CCG takes the coupling near 15 MHz down by four. It costs 1.1 us
of start-up and 1.4 degrees of TIA phase margin at slow (57.6 degrees,
against 59.0 with the filter alone).

The figures of the fix at the locked corners are given in the next
table, from ``signoff sim signoff/spequad.toml vcg_signal startup
stability servo --corner typical,slow,fast -j 2`` on the extracted core,
with the same run before the change in parentheses.

========  ===============  ==============  ==============  ============  ============
Corner    vcg (V/V)        Peak (MHz)      Start-up (us)   TIA PM (deg)  Servo PM
                                                                         (deg)
========  ===============  ==============  ==============  ============  ============
typical   0.0035 (0.069)   19.1 (1.51)     12.98 (12.74)   58.1 (59.0)   64.6 (64.6)
slow      0.0042 (0.131)   18.2 (1.15)     15.65 (13.47)   57.6 (58.7)   67.3 (67.3)
fast      0.0040 (0.027)   0.50 (2.00)     11.32 (11.17)   59.8 (60.5)   64.7 (64.8)
========  ===============  ==============  ==============  ============  ============

On the schematic at the locked corners and the crossings of
crossings.toml (``signoff sim signoff/crossings.toml bias startup servo
-j 2``, then stability, margins and bandwidth), start-up lies within
11.27 to 15.07 us (11.11 to 14.69 before), the most at slow_bcs. The
servo keeps 60.8 to 69.6 degrees and the replica density ratio 0.925 to
1.091, both as before. The TIA loop keeps 58.4 to 64.5 degrees (59.5 to
65.3) and the bandwidth is 29.9 to 40.6 MHz (29.5 to 40.0). A development
run of the vcg_signal bench at the crossings on the schematic gives
0.0073 V/V or less (the most at slow_bcs), against up to 0.10 V/V
before (fast_low_cold_wcs).

1.2 Bias lines of the demodulator pair
--------------------------------------

spequad_iq serves both channels from one bias_ref, so every bias line
carries the gates of two cores (about 96 pF on nsink, and twice the
common-gate gates on vcg). With the reference of section 1.1 the pair
missed two rows at slow. vcg carried 0.0316 V/V of x at 0.23 MHz, and
start-up took 23.1 us with vcg the last line to settle (nsink 15.5 us,
reference current 16.1 us). Both misses came from MNB, whose gate was
nsink. The doubled load moved the nsink pole from about 0.4 MHz to about
0.2 MHz, away from the pole of the pbias filter, so the two shares of x
in the replica no longer cancelled. After the supply ramp vcg also
followed the slow tail of nsink with a high gain. At slow it stood 74 %
above its final value at 10 us and still 3.5 % above at 20 us, when
nsink was within 0.2 % of its own.

MNB now takes its gate from nsb, the output of a second copy of the
nsink branch (MPISB, MPQSB, MNCSB and MNSB) that drives no other gate.
nsb carries only the gates of MNSB and MNB, so it settles well before
nsink and its pole sits near 2 MHz. MPQSB takes the filtered pbias
(pbr), so the pbias share of both branches of the replica passes the
filter. The x left on vcg after that step (0.015 V/V at 0.35 MHz at
slow) was traced in a development run that fed each gate line of the
replica through an ideal low-pass filter. Removing the pbias share alone
took it to 0.0068 V/V, and nsb lags pbr by 8 degrees at 0.32 MHz. One
more 115 kohm segment (RPB3) and 0.3 pF of MIM to vdd (CPB2) therefore
give the pbias of MPCV and MPCX the lag that nsb gives the other share.
No DC flows in either filter and the nsb branch is an exact copy of the
nsink branch, so no operating point moves. The second branch adds about
6 uA to the supply current.

The attempts are listed in the next table, at slow on the pair. The
figures of the unchanged design and of attempts 1 and 4 (0.3 pF) come
from ``signoff sim signoff/spequad_iq.toml vcg_signal startup --corner
typical,slow,fast -j 3`` on the extracted cores, with bias_ref and
vi_conv as schematics. The other figures come from the same benches in a
development copy of that configuration, with the bias_ref netlist edited
by hand. Those variants were never drawn in the schematic.

.. list-table::
   :header-rows: 1
   :widths: 36 20 16 28

   * - Change
     - vcg (V/V)
     - Start-up (us)
     - Result
   * - None
     - 0.0316 at 0.23 MHz
     - 23.1
     - fails both rows
   * - 1: MNB on nsb, its own copy of the nsink branch, with MPQSB on
       pbr
     - 0.0151 at 0.35 MHz
     - 16.6
     - met, but the single channel rose to 0.0105 V/V at slow (0.0042
       before)
   * - 2: as 1, CPB at 3.0 and 6.0 pF
     - 0.0103, 0.0072
     - 18.8, 23.6
     - not kept, because a larger CPB slows pbias at start-up
   * - 3: as 1, MPQSB on pbias
     - 0.095 at 0.35 MHz
     - not run
     - fails. The share through nsb then carries x without the filter.
   * - 4 (kept): as 1, MPCV and MPCX behind RPB3 and CPB2 of 0, 0.15,
       0.22, 0.3, 0.38, 0.6 and 1.0 pF
     - 0.0118, 0.0086, 0.0080, 0.0079 at 0.35 MHz, 0.0086, 0.0119,
       0.0192
     - 16.2 (0.3 pF)
     - met. The reference current, which no attempt touched, is now
       the last line to settle.
   * - 5: as 4, CCG at 1.2 pF
     - 0.0057
     - not run
     - not kept, because the row already holds its margin and a larger
       CCG slows vcg at start-up

The figures of the fix at the locked corners are given in the next
table, from ``signoff sim signoff/spequad_iq.toml vcg_signal startup
servo --corner typical,slow,fast -j 3`` for the pair and ``signoff sim
signoff/spequad.toml vcg_signal startup servo stability supply --corner
typical,slow,fast -j 3 --samples 0`` for the single channel, both on the
extracted core with bias_ref and vi_conv as schematics. The same runs
before the change are in parentheses.

=======  ========  ================  ==============  ==============  ============  ============
Top      Corner    vcg (V/V)         Peak (MHz)      Start-up (us)   TIA PM (deg)  Servo PM
                                                                                   (deg)
=======  ========  ================  ==============  ==============  ============  ============
pair     typical   0.0054 (0.0220)   2.19 (0.30)     14.49 (16.97)                 68.6 (68.6)
pair     slow      0.0079 (0.0316)   0.35 (0.23)     16.15 (23.13)                 70.8 (70.8)
pair     fast      0.0033 (0.0115)   19.1 (0.38)     11.43 (13.91)                 68.8 (68.8)
single   typical   0.0034 (0.0035)   20.0 (19.1)     12.90 (12.98)   58.1 (58.1)   64.6 (64.6)
single   slow      0.0042 (0.0042)   0.42 (18.2)     14.67 (15.65)   57.6 (57.6)   67.3 (67.3)
single   fast      0.0023 (0.0040)   21.9 (0.50)     10.29 (11.32)   59.8 (59.8)   64.8 (64.7)
=======  ========  ================  ==============  ==============  ============  ============

The supply current at typical is 277.8 uA for the single channel (271.9
before) and 491.4 uA for the pair (485.5 before), the pair's from
``signoff sim signoff/spequad_iq.toml supply --corner typical``. The
quiescent output sigma of the single channel over 30 fixed-seed samples
is 17.2, 16.4 and 15.2 mV at typical, slow and fast, from ``signoff sim
signoff/spequad.toml demod --corner typical,slow,fast -j 3 --samples
30`` on the extracted core. The last sign-off run gave 17.9, 17.2 and
16.3 mV. At fast_cold it is 21.5 mV (21.8 before) in a development copy
of that configuration with the crossings added, so the open item of
section 3.4 stays open.

On the schematic at the locked corners and the crossings of
crossings.toml (``signoff sim signoff/crossings.toml`` with the benches
bias, startup, servo, margins, stability, bandwidth and demod at all ten
corners, ``-j 3``), start-up lies within 10.29 to 14.61 us (11.27 to
15.07 before). The replica density ratio stays at 0.925 to 1.091, the
servo at 60.8 to 69.6 degrees, the TIA loop at 58.4 to 64.5 degrees and
the bandwidth at 29.9 to 40.6 MHz. The least sink margin is 55.97 mV at
fast_low_wcs (56.14 before), and the other margins move by 0.5 mV or
less. The in-phase output stays at 62.9 mV or more and the quadrature
rejection at 44.7 dB or more. The pair's vcg_signal and startup benches
were also run at the seven crossings, in a development copy of its
configuration with the crossings added, on the extracted cores. They
give 0.0077 V/V or less (fast_low_cold_wcs) and 16.01 us or less
(slow_hot), against up to 0.0338 V/V and 21.45 us before (both at
slow_bcs).

2. Adder-subtractor margins
===========================

The common-gate devices and the sinks of add_sub must keep 50 mV of
Vds - Vdsat over the nine DC input points of the margins testbench, at
every corner and at the crossing fast at 1.08 V with wcs resistors
(fast_low, run outside CI). The first cut held 98, 135 and 56 mV
(common-gate) and 42, 38 and 38 mV (sinks) at typical, slow and fast,
and -7 and 26 mV at fast_low. The sinks failed because vb sat only 55 mV
above their Vdsat and dips 16 to 21 mV at full scale. The common-gate
devices failed at fast_low because the replica set the squarer current
to (vdd - Vgs)/(4 R_L), which leaves the summing node at 0.53 V there.
The common-gate Vdsat sits at its weak-inversion floor, so its geometry
cannot help. The three recorded attempts are listed in the next table
(margins in mV as common-gate / sink).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Change
     - typical
     - slow
     - fast
     - fast_low
     - Other figures
   * - 1: replica chain of 2 R_L, MNCR 2.2 um
     - 181 / 77
     - 194 / 74
     - 168 / 74
     - 77 / 58
     - fails: bandwidth 19.03 MHz at slow, quiescent offset -53.4 mV at
       fast
   * - 2: chain of 2.5 R_L, sinks 80 um (ng = 4) with their copies,
       MNCR 2.3 um
     - 155 / 77
     - 166 / 82
     - 137 / 67
     - 51.2 / 49.3
     - fails: bandwidth 19.97 MHz at slow
   * - 3 (kept): as 2, common-gate devices 10 um, MNCR 1.0 um, MPIS and
       MPIV trimmed to Ib/2 less 5 %
     - 149 / 87
     - 158 / 96
     - 127 / 79
     - 46.6 / 55.8
     - all rows met; bandwidth 20.28 MHz at slow

More squarer current lifts the summing node but also, in the first output
stage, the common-mode current into the transimpedance stage, which
lowered its loop gain. That set the limit of this trade until the output
stage was reworked (section 3). Its squarer quiescent current now comes
from DC sources, so a fourth attempt raised the squarer density instead:
the replica diode went from W = 1 um (against a squarer device of 1.2 um)
to 0.9 um, which lifts every summing node by about 20 mV. The common-gate
margin at fast_low (ff, 1.08 V, 85 C, wcs) is then 68.2 mV and the sink
margin 56.2 mV, both met, in ``make crossings``.

3. Output stage
===============

The first output stage mirrored each squarer current 1:2 and cancelled
the two copies at tin, one through an NMOS return mirror in weak
inversion. About 60 uA of that DC did no work, the three mirrors set
the quiescent output (sigma 41 to 44 mV over 30 samples) and the gain
mismatch behind the 90-degree output, and the mirror outputs loaded tin
so that the x path reached only 19.1 MHz at ff, 1.32 V, 85 C with wcs
resistors. The reworked stage takes each squarer's quiescent current
from PMOS DC sources (MQ1, MQ2) on a line that copies the squarer
replica (psq), forms the difference in one PMOS mirror (MD2 into sq1)
and passes it into tin through a common gate (MCG) with a standing
current from MZ. The failures met on the way are listed in the next
table, with schematic figures from ``signoff sim`` runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A centring diode at the density of a short-channel TIA device gave
       a quiescent sigma of 71 mV.
     - At 1.5 uA/um the diode for a 4 uA centring current is a 0.7 um2
       device, and its mismatch reaches the output through RF.
     - A servo in bias_ref: an error amplifier holds node nc, fed by the
       Thevenin vdd/2 through RF, at the gate level of a 10 um replica
       of the TIA device, by driving MNCL. MCENT copies MNCL at
       L = 12 um. Centring contributes about 5 mV of sigma.
   * - With the long-channel MCENT the transimpedance loop kept only 47 to
       49 degrees of phase margin.
     - tin lost the conductance that had damped the loop.
     - CF of about 10 fF across RF: 60 to 66 degrees at every corner and
       crossing, with the x path above 28 MHz.
   * - sq1 sat 104 mV above sq2 at slow, and the even term of the output
       reached 0.9 % of full scale.
     - The replica that sets pcas ran at other densities than MD2 and
       MCG, and channel-length modulation in the squarers and the mirror
       turned the difference into a 3.6 % gain mismatch between the two
       paths.
     - MRD and MRC at the densities of MD2 and MCG. The two paths then
       differ by 0.5 to 1.7 % (section 3.2).
   * - pcas taken from sq2 itself, so that sq1 follows sq2 in signal too,
       left MCG in triode at slow.
     - sq2 sat at 0.55 V at slow with MD2 at L = 1.5 um.
     - MD2 at L = 0.5 um lifted sq2 by 43 mV, but the 2 nm length
       mismatch of the model is not averaged over fingers, and the mirror
       offset grew from 6 to 13 mV. Kept: the DC replica, MD2 and MC2 at
       W = 48 um, L = 1 um. The remaining 1.3 % loss, squarer output
       conductance against the moving diode node, shows as an even term
       of 0.2 to 0.4 % of full scale.
   * - A second servo form, with the replica TIA device as a common-source
       stage and an NMOS-input amplifier holding its drain at vdd/2, came
       up in a state with the replica off.
     - The amplifier output could not fall below its tail node, about
       0.3 V, where MNCL still conducts more than the Thevenin source
       delivers.
     - Not kept. The diode replica stays, with W = 10 um instead of 8 um
       to offset the DIBL of its drain, 0.2 to 0.3 V below the TIA
       drain. The quiescent output then lies within -9 to +19 mV of
       vdd/2 at every corner and crossing (crossings.toml).
   * - The centring servo kept only 43.8 degrees of phase margin at ff,
       1.32 V, 0 C (found in the design review, finding 19).
     - A second pole at nc, where the RF Thevenin meets the amplifier
       gate, too close to the crossing set by ncent.
     - About 9 pF of PMOS gate on ncent (MCN), and nc and ncs made two
       ports so that benches/servo.sp opens the loop: 60.8 degrees or
       more at every corner and crossing (schematic, crossings.toml).
   * - MRS held 16 mV and the servo tail 26 mV of Vds - Vdsat at ss,
       1.08 V, 0 C, bcs (design review, finding 20).
     - pcas sat one body-effected Vsg below sq1, and the servo pair's
       source one Vsg above its inputs.
     - MCG and MRC in wells tied to their sources, and the servo pair
       (16 um by 4 um) in a well tied to its tail: 72 mV and 84 mV there.
   * - An RC filter between pbias and the MLOAD gate was tried against the
       output signal that MLOAD's Cgd couples into pbias.
     - That coupling costs about 1.5 MHz of x-path bandwidth.
     - Phase margin rose by 5 degrees but the bandwidth did not move, so
       the filter was not kept.

The per-node budget of the x path at slow is given in the next table,
from ``benches/dev/node_poles.sp`` (R at 100 kHz, C from the admittance
at 100 MHz) and the bandwidth testbench, on the schematic with estimated
wire loads.

================================  ========  ========  =========
Node                              R (kohm)  C (fF)    Pole (MHz)
================================  ========  ========  =========
Summing pair (half differential)  38.7      110       37.3
Mirror diode sq2                  4.94      566       56.9
Common gate input sq1             9.54      94        178
tin, loop closed                  7.67      89        232
Transimpedance tin to out                             36.8
x path, bandwidth testbench                           30.9
================================  ========  ========  =========

The V-I outputs (xpa, xna) fall 3 dB at 137 MHz, because the larger V-I
pair loads the 1 kohm source with its gate capacitance. The mirror diode
carries only squarer 2's path, so its pole counts about half in the x
path.

The output-stage offsets were split with the kit's mismatch switch
(mm_ok = 0 on every other device) over 30 samples at typical. The front
end (V-I converters, add_sub and squarers) gives 15.4 mV of sigma, of
which the add_sub sinks give 10.8 mV and the squarers 12 mV, the mirror
MD2 and MC2 7.4 mV, the centring servo 4.6 mV and the DC sources 2.2 mV.
The whole channel gives 17.5 to 20.4 mV at the locked corners on the
schematic and 15.6 to 17.6 mV on the extracted core, against 20 mV
(section 3.4).

3.1 V-I converter split
-----------------------

The a/b split of the V-I converter was 0.79 % of a copy's full-scale
current at slow over 30 samples with pair halves of W = 14 um,
L = 3 um, against the 0.5 % line of the feedthrough budget. Halves of
24 um by 5 um gave 0.47 % over the 30 samples of the row but 0.62 and
0.74 % (two sides) over 100 samples, so the 30-sample figure was luck.
The third attempt, 40 um by 10 um at W/L 4, gives 0.32 and 0.38 % over
100 samples and keeps 92 mV of tail headroom at slow and 85 C. The
vi_split bench was then changed to probe the copies in the whole channel,
with the real bias and the core as the load, instead of a stand-in pbias
diode and ideal sources at the outputs; the row's 30 samples give 0.32 %
there. 32 um by
8 um gave 0.39 and 0.47 %, and 20 um by 8 um lost the tail headroom
(48.6 mV) at slow and 85 C.

The larger pair has a side effect on the response. Its gate capacitance
bypasses the pair's own source resistance (2/gm, about 23 kohm against
the 17 kohm of RD) at high frequency, so the V-I transconductance rises
by 1.2 dB before its pole and the x path by 1.7 dB near 17 MHz at typical
(schematic), where the halves of 14 um by 3 um gave a flat response.
CF of 15 or 19 fF still left 1.5 and 1.3 dB, so the rise does not come
from the transimpedance loop. About 0.7 dB of it is MLOAD's Cgd coupling
the output into pbias and the V-I tails; a 1 nF capacitor on pbias in a
development run took the rise to 1.0 dB. The response is flat at the
carrier and its harmonics, so no change was made.

3.2 Path gains
--------------

``benches/dev/path_gain.sp`` steps x alone to full scale, so that both
squarers move by the same current, and reads how much of that step
reaches tin through the common gate. The figures are given in the next
table for the locked corners and the crossings of crossings.toml.

==================  ===========  ==============  ============  ============
Corner              Step (nA)    Squarers (%)    Paths (%)     sq1 - sq2 (mV)
==================  ===========  ==============  ============  ============
typical             451          0.58            -1.36         9
slow                503          0.80            -1.68         28
fast                332          0.35            -0.87         -29
slow_hot            311          0.48            -0.84         -20
fast_low            327          0.30            -0.54         -44
fast_cold           530          0.51            -1.58         18
slow_bcs            465          0.81            -1.63         22
fast_wcs            366          0.40            -0.98         -22
fast_low_wcs        357          0.42            -0.75         -35
fast_low_cold_wcs   576          0.63            -1.57         14
==================  ===========  ==============  ============  ============

The squarer column is the difference of the two squarer steps, which
comes from the sq2 diode node moving against the squarer output
conductance. The path column adds the mirror's own error.

3.3 Crossings
-------------

``make crossings`` runs each block's shortest bench once at every
crossing of crossings.toml, outside CI, on the schematic: bias
(bias_ref), margins (add_sub, squarers, output stage, V-I converters,
servo), stability and servo (the two loops), bandwidth and startup. The
run of the final design gives the figures in the next table; every block
works at every crossing and no row is missed, so no case needed mending
beyond the rework of section 3. The earlier misses at these crossings
(finding 13 to 16 of the design review and the common-gate margin of
section 2) are kept as rows of crossings.toml.

==================  =======  =======  =======  =======  =======  =======  =======  =======  =======
Crossing            Density  CG (mV)  Sink     Out      Servo    TIA PM   Servo    BW       Start
                    ratio             (mV)     (mV)     (mV)     (deg)    PM       (MHz)    (us)
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======
slow_hot            1.003    137.7    76.3     125.6    111.4    64.9     69.6     30.1     12.5
fast_low            1.071    96.2     63.0     102.1    76.8     64.3     67.9     35.7     11.2
fast_cold           0.977    181.5    93.8     169.1    180.9    59.5     60.8     40.0     12.2
slow_bcs            0.934    205.1    93.7     72.0     83.7     59.7     67.9     38.6     12.7
fast_wcs            1.074    118.9    71.9     71.4     84.6     63.9     64.3     31.2     11.2
fast_low_wcs        1.091    68.2     56.2     90.8     74.1     65.3     67.4     29.5     11.4
fast_low_cold_wcs   0.976    116.7    72.6     144.0    150.9    61.4     64.3     31.6     13.3
==================  =======  =======  =======  =======  =======  =======  =======  =======  =======

slow_hot is ss, 1.08 V, 85 C, wcs; fast_low is ff, 1.08 V, 85 C, bcs;
fast_cold is ff, 1.32 V, 0 C, bcs; slow_bcs is ss, 1.08 V, 0 C, bcs;
fast_wcs is ff, 1.32 V, 85 C, wcs; fast_low_wcs and fast_low_cold_wcs are
ff at 1.08 V, 85 C and 0 C, wcs. The squarer and V-I converter margins
are 134 mV and 92 mV or more. The quiescent sigma at fast_cold stays
open (section 3.4).

3.4 Quiescent sigma at fast_cold
--------------------------------

The quiescent output sigma over the 30 fixed-seed samples of the row is
24.7 mV at fast_cold (ff, 1.32 V, 0 C, bcs) on the present schematic,
from the demod testbench in ``signoff sim`` on a development copy of
spequad.toml with the crossings added. The same copy gives 20.4 mV at
typical and slow, 17.5 mV at fast and 22.2 mV at fast_low_cold_wcs on
the schematic. The same copy run on the extracted core, which the row
judges, gives 17.6 mV at typical and 22.3 mV at fast_cold. Its devices
are split into fingers and resistor segments with draws of their own, so
its samples are not those of the schematic. The 21.1 mV recorded earlier
at fast_cold is not what the present schematic gives.

The replica follows vdd less one Vgs, so at fast_cold it sets 10.7 uA in
each squarer device against 7.9 uA at typical. The errors of the
squarers, the sinks and the mirror are shares of the currents they
carry and grow with it, and the lower RF of bcs passives takes back only
part of that.

The shares in the next table were taken on the same 30 samples at
fast_cold. Note that the kit's mm_ok = 0 removes a device's random draws
from the sequence, so every later device gets other draws and the shares
of such a split do not add up sample by sample. This split used copies
of the kit's device subcircuits that take every draw but apply none, and
its shares add up to the whole within 0.4 mV rms. For the same reason a
finger count that changes between odd and even gives that device new
draws, because the kit's subcircuit takes another branch.

==================================  ==========================  =======  =========
Group                               Devices                     Present  Attempt 9
                                                                (mV)     (mV)
==================================  ==========================  =======  =========
Squarers                            M1, M2                      14.3     11.9
Output mirror                       MD2, MC2                    11.4     7.6
add_sub sinks                       MSAP, MSBP, MSAN, MSBN      10.4     7.0
add_sub loads                       RLP, RLN                    6.8      6.9
Centring servo                      servo devices of bias_ref   4.6      4.6
Transimpedance stage                MTIA, MLOAD, RF, CF, MCENT  4.3      4.3
add_sub common gates                MCGAP to MCGBN              3.1      2.8
V-I converters                      vi_conv                     1.9      1.9
DC sources                          MQ1, MQ2, MZ                1.8      2.2
Rest of bias_ref                    reference and copies        1.4      1.5
Output common gate                  MCG, MRD, MRC, MRS          1.4      1.1
Whole channel                                                   24.7     19.7
==================================  ==========================  =======  =========

On these draws the channel with perfect sinks would still give 22.0 mV
and with a perfect mirror 20.1 mV, while perfect squarers would give
16.4 mV, so the squarers must take part in any fix.

Each attempt below is a copy of the leaf netlists with the named devices
changed, run on the schematic. The sigma is the row's figure from the
demod testbench over 30 samples at fast_cold. Bandwidth, margins, loop
phase margins, start-up and quadrature rejection come from the
testbenches of crossings.toml (schematic with estimated wire loads) at
the ten corners and crossings, and the table gives the least margins
and the longest start-up of the ten. The least margin is the sink margin
at fast_low_wcs in every attempt. The other margins stay at 66.4 mV
(common gate), 130.8 mV (squarer), 71.2 mV (output stage), 92.1 mV (V-I
converter) and 74.1 mV (servo) or more. The bandwidth row of
crossings.toml is 25 MHz and the start-up row 20 us. The results are
given in the next table, with the bandwidth at fast_low_wcs (BW flw)
and at slow. A size holds for every device of its group (the four sinks
of each add_sub, the copies MNS and MNB, the replica MNR and MNRC).

===  =============================================  =====  ======  =======  ====  ======  ========
No.  Change (W/L in um)                             Sigma  BW flw  BW slow  Sink  TIA PM  Start-up
                                                    (mV)   (MHz)   (MHz)    (mV)  (deg)   (us)
===  =============================================  =====  ======  =======  ====  ======  ========
0    Present design                                 24.70  29.54   32.04    56.2  59.5    14.7
1    Sinks 160/20 ng 8, copies 80/20 ng 4           23.03  29.17   31.75    53.0  59.0    23.8
2    Sinks 120/15 ng 6, copies 60/15 ng 3           23.54  29.37   31.91    54.2  59.2    17.8
3    Squarers 1.47/7.35, replica 1.1/7.35           22.94  27.07   29.70    56.2  60.8    14.7
4    Squarers 1.7/8.5, replica 1.275/8.5            21.92  24.76   27.50    56.2  61.8    14.7
5    MQ1, MQ2 60/6 ng 15, MD2, MC2 24/1 ng 6        23.01  28.22   31.97    56.2  59.3    14.7
6    Loads 2/277.4                                  24.05  28.04   30.48    56.0  60.3    14.7
7    MD2, MC2 64/1.333 ng 16                        23.20  25.96   28.72    56.2  58.7    14.7
8    1, 3 and 5                                     19.05  25.66   29.41    53.0  60.5    23.9
9    2, 3 and 5                                     19.72  25.79   29.52    54.2  60.6    17.8
10   2 and 5, squarers 1.34/6.7, replica 1.005/6.7  20.54  26.88   30.66    54.2  59.8    17.8
===  =============================================  =====  ======  =======  ====  ======  ========

Attempts 1 and 2 keep the W/L of the sinks and of their copies, so the
least sink margin falls by 3.2 mV at most. Their gate area on nsink
slows the start-up, which misses its row at four times the area.
Attempts 3 and 4 keep the squarer current density and the replica ratio
(0.919 to 1.092 in every attempt). Their gate area loads the summing
nodes, and at twice the area the bandwidth misses its row. Attempt 5
lets the DC sources carry about two thirds of the squarer quiescent
current instead of one third, so the mirror, at its old current density,
carries half as much current with half the area. This lowers the
mirror's share by a third for 1.3 MHz, but the least quadrature
rejection falls from 45.1 to 40.3 dB. Attempts 6 and 7 cost 1.5 and
3.6 MHz for 0.7 and 1.5 mV, where attempt 3 costs 2.5 MHz for 1.8 mV.

Attempt 9 meets 20 mV at fast_cold with every other row met. A
``signoff run --only spec`` of a development copy of spequad.toml on
this schematic (no wire loads) meets every row that is built, at the
locked corners and at fast_cold. It gives a quiescent sigma of 13.7 to
16.5 mV at the locked corners, an in-phase output of 64.7 mV or more, a
quadrature rejection of 40.1 dB or more with a yield of 1 over 100
samples, THD of 1.35 % at slow, feedthrough yields of 1, a supply
current of 272.9 uA, an a/b split of 0.31 %, TIA and servo phase margins
of 62.6 and 60.8 degrees or more, and 31.1 MHz of bandwidth at slow. At
the six other crossings the quiescent sigma is 10.7 to 17.7 mV (the
operating point of the demod testbench alone, on the same draws). Its
device changes are given in the next table.

=========  ======================  ====================  =====================
Cell       Devices                 Present (W, L, ng)    Attempt 9 (W, L, ng)
=========  ======================  ====================  =====================
add_sub    MSAP, MSBP, MSAN, MSBN  80 um, 10 um, 4       120 um, 15 um, 6
bias_ref   MNS, MNB                40 um, 10 um, 2       60 um, 15 um, 3
squarer    M1, M2                  1.2 um, 6 um, 1       1.47 um, 7.35 um, 1
bias_ref   MNR, MNRC               0.9 um, 6 um, 1       1.1 um, 7.35 um, 1
out_stage  MQ1, MQ2                28 um, 6 um, 7        60 um, 6 um, 15
out_stage  MD2, MC2                48 um, 1 um, 12       24 um, 1 um, 6
=========  ======================  ====================  =====================

The 20 mV is reached, but only by spending the margins of other rows. The
largest share left is the squarers', which falls only with gate area on
the summing nodes, and that area sets their pole in the x path. The
sinks' share falls with gate area on nsink, which sets the start-up
time, and the mirror's with area on sq2 (attempt 7, and 96 um by 2 um in
the design review, finding 21) or with less current in it. Attempt 9 is
left 0.8 MHz above the bandwidth row, 2.2 us below the start-up row and
0.3 mV below the sigma row. A sigma
over 30 samples has a standard error of about 13 %, so the row is met on
its fixed seeds but not by a margin that other draws would respect.
Shrinking CF to 2.0 um by 2.0 um gives back 1.3 MHz at fast_low_wcs for
about 4 degrees of TIA phase margin (slow, fast_cold, fast_wcs and
fast_low_wcs run), if more bandwidth margin is wanted.

These figures are from the schematic. The sinks grow from 800 to
1800 um2 each, so the core must be redrawn and the extracted bandwidth
and sigma judged again before the item can close. L = 15 um lies beyond
the 10 um to which the kit fits its model, as MCENT and MNCL at 12 um
already do. A 160 um by 20 um sink carries 11 to 28 % more current at
the same gate voltage than a stack of two 10 um devices (schematic,
typical, slow, fast and fast_cold), so the copies MNS and MNB must take
the same form as the sinks.

The table predates the pbias filter and the vcg capacitor of section 1.1,
which move the TIA phase margin, bandwidth and start-up columns by the
amounts given there.

Attempt 11 was made when the core was to be redrawn for power-down
(section 8). It starts from attempt 9 (with MNSB as MNB) on the schematic
with the first power-down devices. Its tries are given in the next table,
from ``signoff sim`` runs of crossings.toml (quiescent, and every row at
the ten corners with ``--samples 0``) and of spequad.toml and
spequad_iq.toml with ``--schematic`` at the locked corners.

====  =================================================  =====  =======  ========  =========  ========
Try   Change                                             Sigma  Pair     Phase     BW least   Supply
                                                         (mV)   start-up error at  (MHz)      typical
                                                                (us)     fast_cold            (uA)
                                                                         (deg)
====  =================================================  =====  =======  ========  =========  ========
11a   attempt 9                                          18.66  20.65    -1.18     26.20      278.9
11b   11a, nsink branch at twice its current (MNS,       18.62  16.79    -1.16     26.21      284.9
      MPIS, MPQS, MNCS doubled)
11c   11b without the output-stage change                19.94  16.79    -0.85     27.28      284.9
11d   11c, MQ1 and MQ2 44 um ng 11, MD2 and MC2 36 um    20.63
      ng 9
====  =================================================  =====  =======  ========  =========  ========

The pair's start-up in 11a misses its row at slow_hot, because nsink of
both channels settles last. Doubling the nsink branch at the same
current density gives it twice the charging current, for 6 uA of supply.
The output-stage change of attempt 5 halves the mirror current, which
doubles the even-order output and puts the pair's phase error at
fast_cold past 1 degree, so 11c leaves it out. 11d gives its devices odd
finger counts and so new draws.

11c meets the row by 0.06 mV on its 30 samples. Over 100 samples each at
three seeds (``--samples 100 --seed 1, 2, 3``), with one foot switch for
the core, the sigma at fast_cold is 24.1, 20.4 and 18.8 mV for 11c (rms
21.2 mV), 26.8, 23.5 and 20.7 mV for the present sizes (rms 23.8 mV),
and 24.1, 20.6 and 20.7 mV for the design before power-down (rms
21.9 mV). 11c lowers the sigma by about a tenth, which does not hold
20 mV at fast_cold, and on the row's own seeds it gave 24.3 mV once the
power-down devices had changed the order of the draws.

The core first kept its sizes. Its sign-off run with the power-down
devices drawn then missed the quiescent_sigma row of spequad.toml at
typical (22.37 mV over the row's 30 samples, extracted core), where the
run before had given 16.96 mV. Two hundred samples at typical on the
extracted core (the quiescent bench with ``--samples 100 --seed 1`` and
``--seed 2``) give 19.7 and 18.4 mV for that design and 20.6 and 19.1 mV
for the design before power-down, so the row's limit lies at the true
sigma of both, and its 30 samples had passed and then missed it by the
luck of the draws. 11c is therefore adopted for the locked corners,
where its tenth is a margin, while the item at fast_cold stays open
with 21.5 mV over its row's 30 samples on the present schematic
(``signoff sim signoff/crossings.toml quiescent --corner fast_cold``).

4. Layout
=========

Each leaf is drawn by one Magic script in layout/ with the kit's device
generators, and layout/spequad_core.tcl places the leaves and routes
them into the drawn core. The core is checked with the kit's KLayout
deck, signoff's LVS and the own rule measurement. The failures met while
the leaves and the core were drawn are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Every add_sub device landed at the origin, and Magic reported 19
       output problems.
     - The generators reset the box and draw at the origin of the edit
       cell.
     - Each device is drawn in a cell of its own, placed with getcell and
       flattened (place in layout/common.tcl).
   * - The GDS top cell was named build/layout/squarer.
     - save with a path renames the cell.
     - The scripts change into build/layout and save by name.
   * - LVS found no rppd in add_sub ("has no EXTBlock, so it is no
       device"), although the KLayout deck passed.
     - Magic writes rppd without EXTBlock (111/0).
     - layout/extblock.py copies the resistor's pSD, which already
       encloses the poly by 0.18 um, to 111/0 after each GDS write.
   * - The squarer's outline reached 0.01 um below its origin.
     - pSD grown from the tie passed the rail.
     - A narrower tie.
   * - Splitting each load into four segments put outp 3.3 mV low.
     - Six more contact heads of about 35 ohm.
     - Segments of 34.55 um instead of 34.75 um, so the series total is
       36 kohm again; the drawn length is 0.58 % short, inside the 1 %
       that LVS allows.
   * - outp and outn were coupled by 2.6 fF.
     - Their tracks ran 0.25 um apart.
     - Wider spacing: 1.07 fF.
   * - A tie on one side of each 20 um sink row would leave the far edge
       of the row 20.4 um from a tie.
     - The kit's LU.b check only asks that each N+ shape touch the grown
       tie, so it passes this.
     - Ties on both sides of each sink row; the own rule measurement
       (spequad.layout_rules) checks every point of N+.
   * - MRC was drawn 0.5 um low, its gate poly crossed its well tap, and
       Magic wrote a varactor (nBuLay and ThickGateOx) into the GDS.
     - Tcl integer division: w / 2 with w = 3 gives 1.
     - w / 2.0. Caught in a layer dump before any check ran.
   * - A dummy finger beside MQ1, MQ2 or MZ would have been a real device.
     - With 7 fingers each row ends on a drain, and signoff drops a dummy
       only when its drain, gate and source are one net.
     - Poly dummies over field, tied to the tap. The mirror MD2 and MC2
       has even finger counts and keeps real dummy fingers.
   * - The extracted out_stage lost 3.7 degrees of transimpedance phase
       margin against the schematic (57.5 against 61.2 at typical).
     - RF is drawn as six segments, so its capacitance to substrate is
       spread along it instead of lumped at its two ends as one rppd
       instance has it. The wiring of tin and fb costs only 0.2 degrees.
     - None needed, 12 degrees remain above the 45 degree row. The
       segmented form is the closer model of the real resistor.
   * - The core script could not find the leaves' ports with findlabel.
     - findlabel needs a window, which Magic in batch has not.
     - The script reads the rlabel lines of each leaf's .mag. Their unit
       is 10 nm times the file's magscale ratio (add_sub has none,
       squarer and out_stage 1 2).
   * - The second core build held a copy of every Metal3 line at half its
       coordinates.
     - load of a cell whose .mag already exists reads it, so the script
       drew over the output of the run before.
     - make removes the old .mag and .gds of a cell before Magic runs.
   * - Metal3 and Metal4 pads of the stacked vias were below the least
       area (M3.d, M4.d), and vias at 0.35 um pitch broke V2.b and V3.b.
     - 0.3 um pads standing alone between a via2 and a via3 have
       0.09 um2, against 0.144 um2.
     - 0.4 um pads, and one common pad under vias at 0.45 um pitch.
   * - signoff refused the figures of the rule measurement ("the command
       never read $SIGNOFF_NETLIST").
     - A command bench must work on the netlist that signoff made.
     - The measurement takes the extracted netlist and fails unless the
       labels of the drawn cell are exactly the ports of its extraction,
       so its figures belong to the cell that was extracted.

5. Testbenches
==============

The failures below were met in the testbenches themselves.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Values of one operating point were lost at the next one in the
       development decks.
     - Each op makes a new plot, so a let vector of the first op is not
       seen after the second.
     - Earlier points are read as op1.name.
   * - String tests such as ``if $node eq 'sum'`` in a control loop read
       the word as a vector and stopped the deck.
     - ngspice compares vectors, not words, in if.
     - Parallel word lists (set names = ( ... )) indexed by a number.
   * - Values computed with let in an ngspice control block were lost
       at the next analysis.
     - let vectors belong to the plot of the analysis that made them.
     - Values kept across analyses are read from the named plot (ac1)
       or written to file before the next analysis.
   * - Two development runs of the same bench at once emptied each
       other's run folder.
     - signoff sim uses one folder per configuration and bench.
     - Development runs use a configuration of their own, so each has
       its own folder.
   * - echo of $&length(vector) stopped the supply, thd and bandwidth
       decks with an ngspice error.
     - echo expands $& only for a plain vector name.
     - The count is put in a vector with let first.
   * - The startup deck could not write the design current from a
       .param into its point file.
     - A .param is not visible to let in a control block.
     - The design current (3 uA) is written as a literal.
   * - One of 30 mismatch samples of the pair at slow gave a gain
       balance of 31 %, which took the row's sigma to 5.7 %.
     - The operating point with x and yi at +FS failed to converge
       (gmin and source stepping both failed), and the deck read a
       value from the failed point. A ramp in a transient reached the
       expected output, 0.775 V.
     - rshunt of 1 Tohm from every node to ground in every
       configuration, which converges to the same 0.775 V.
   * - The first wake windows and power-down averages ended at the
       middle of the next pd edge and took in part of it.
     - The circuit reacts before pd reaches the middle of its swing.
     - Both end 50 ns before the next edge.

6. Model
========

The failures below were met while the model testbench and its fit were
built. Figures are from runs of the model testbench at typical with the
extracted core (``signoff sim signoff/spequad.toml model``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A one-pole fit to the complex x-path response put the pole at
       2.1 MHz, against a -3 dB frequency of 38 MHz.
     - Seen from the pins, the x path lags about 52 ns at 250 kHz while
       its magnitude stays flat to 10 MHz. No single pole holds both.
     - The pole is set from the magnitude (the -3 dB frequency), and the
       lag is printed apart as delay_ns. x and y lag alike, so the
       demodulated output does not depend on it.
   * - The DC grid of the transistors was refused as having no row at
       y = 0.12 V.
     - Gate current through the 1 kohm sources moves the pin voltages
       about 0.7 uV from the set levels.
     - Grid levels are merged within 0.1 mV.
   * - The phase testbench stopped with "phases: no such variable".
     - ``source`` reads a file as a netlist, so a list of phases set in
       it never reached the control block.
     - The run folder's phases.inc sets the count with .csparam, and a
       while loop steps the phase.
   * - A deck that printed a vector it never made ended with exit
       status 0, so a model run could fail unseen.
     - ngspice reports a missing vector or a failed analysis only as a
       warning in its log.
     - The model testbench searches each log for those messages as well,
       and a phase record shorter than three carrier cycles fails.
   * - The x-path noise totals could not be read as 'name = value' pairs,
       and the parts of a device did not add up to its total.
     - r3_cmc generator names hold spaces, the kit repeats some MOS
       generator names, and ngspice's integrated part totals are not the
       root sum of squares of the device total.
     - Names are split at the last ' = ', a repeated name keeps its first
       value, and the rppd share is formed from device totals only.
   * - ``make thd-amplitude`` stopped before its plot.
     - signoff sim exits 1 when a row misses, and the THD row misses at
       slow above full scale.
     - The target prints the miss and goes on, and the plot fails unless
       every amplitude of every corner is present.
   * - Records named ``phase_$&index.txt`` were all written to one file
       named ``phase_``.
     - wrdata does not expand $& inside a word.
     - The name is formed first with ``set record = phase_{$&index}.txt``.

7. Demodulator pair
===================

The pair spequad_iq repeats the signal path of spequad once for the sine
carrier (channel I) and once for the cosine carrier (channel Q), with the
electrode pins on both x converters. Its rows are judged on the
transistors with the cores extracted (spequad_iq.toml), and its phase
error is judged again on the schematic at the crossing fast_cold
(crossings.toml).

7.1 Phase error at fast_cold
----------------------------

The phase error is atan2(Q, I) less the applied phase of x, at 45 and
135 degrees. On the schematic at fast_cold (ff, 1.32 V, 0 C, bcs) it was
-0.365 deg at 45 degrees and -1.036 deg at 135 degrees, against 1 deg
(``signoff sim signoff/crossings.toml iq_demod --corner fast_cold
--samples 0``). Two parts add up at 135 degrees. x lags y because the
x pins carry two V-I converters (7.8 pF) and the carrier pins one
(3.9 pF), each pin through 1 kohm. Each output also holds an even-term
constant e, which turns the angle at 135 degrees by about
-sqrt(2) e/A, where A is the in-phase output, and leaves it at 45
degrees.

The iq_demod post script splits the error. It solves each output at the
four phases for its cosine and sine terms, its constant and a cos(2
phase) term, which comes from x^2 y^2 and vanishes at 45 and 135
degrees. It prints the constants of both channels (even_i_mv and
even_q_mv), the 135-degree angle with the constants taken off
(phase_lag_135_deg) and the rest of the error (phase_even_135_deg). At
fast_cold the lag part is -0.376 deg and the even part -0.661 deg, from
constants of 0.804 and 0.811 mV against 99.9 mV in phase. The quick
estimate (I(90) + Q(0))/2 gives 0.726 mV, because it also holds the
cos(2 phase) term of about -0.08 mV. Over the ten corners of
crossings.toml the lag part lies between -0.363 and -0.398 deg and the
even part between -0.155 deg (fast_low) and -0.661 deg (fast_cold).

The constant comes from the gain difference of the two squarer paths.
The quarter-square output is G1(x + y)^2 - G2(x - y)^2, so x^2 and y^2
reach the output with G1 - G2, and e over A is about half the relative
difference. ``benches/dev/path_split.sp`` steps x alone to full scale,
which moves both squarers by the same current (529.5 nA at fast_cold),
and follows that step through the output stage. 1.52 % less of squarer
2's step than of squarer 1's reaches tin, which predicts 0.76 % of the
in-phase output against the 0.81 % measured. The terms are given in
the next table (schematic, fast_cold, ``signoff sim`` in a development
copy of crossings.toml that lists the development benches).

===========================================================  ===========
Term                                                         Share of
                                                             step (%)
===========================================================  ===========
Squarer 2 output conductance on the moving diode node        -0.50
MQ2 output conductance on sq2                                -0.11
Mirror, MD2 output conductance (0.70 % of its gm)            -0.69
Mirror, MC2 below MD2 in gm (sq1 15.4 mV above sq2)          -0.23
MQ1 and MZ on sq1                                            +0.01
Path difference                                              -1.52
===========================================================  ===========

During the step sq2 falls by 1.89 mV and sq1 by 0.06 mV, because the
common gate MCG holds sq1. The squarer term equals the squarers' output
conductance over the gm of MD2 (0.47 %) to within 0.03 %, so the
add_sub loads and the a and b copies of the V-I converters, which are
alike in both paths, add nothing that can be seen. At the quiescent
point each squarer pair carries 21.4 uA, MQ1, MQ2 and MZ 6.9 uA each,
MD2 and MC2 14.5 uA and MCG 6.85 uA, with pcas at 592 mV and 369 mV of
Vsg on MCG. The path difference is -1.28 % at typical and lies between
-0.38 % (fast_low) and -1.60 % (slow) over the ten corners.

Lowering the path difference costs harmonic rejection at slow.
``benches/dev/even_terms.sp`` gives the DC output of each input alone
and of x beside y. At slow, x alone and y alone each give +0.47 mV, and
x at twice the carrier beside y gives -0.02 mV, so the two together add
about -0.96 mV that neither gives alone (-0.29 mV at typical, -0.28 mV
at fast_cold). The harmonic bench counts the x^2 term and this term
together against the carrier alone, so at slow the x^2 term from the
path difference partly cancels it. Every attempt that cancels the path
difference at fast_cold cancels it at slow as well, and the harmonic
rejection at slow falls.

Each attempt in the next table is a copy of the leaf netlists with the
named devices changed, run on the schematic in the development copy of
crossings.toml (``signoff sim ... iq_demod harmonic path_split
bandwidth margins --corner`` with all ten corners ``--samples 0 -j 4
-D variant=NAME``). The phase error is the row's figure at fast_cold.
Harmonic rejection on the extracted core comes from a development copy
of spequad.toml with the same vi_conv netlist (``signoff sim ...
harmonic --corner typical,slow,fast``). It was 44.5, 43.2 and 46.1 dB
at typical, slow and fast before any change.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 30 18

   * - Change
     - Phase error (deg)
     - Lag (deg)
     - Even (deg)
     - Other figures that moved
     - Result
   * - 0: present design
     - -1.036
     - -0.376
     - -0.661
     - Worst harmonic rejection of the ten corners 42.1 dB (slow_bcs),
       least bandwidth 29.9 MHz (fast_low_wcs)
     - misses
   * - 1: out_stage, MC2 1.5 % wider (W = 48.73 um)
     - -0.501
     - -0.375
     - -0.126
     - Path difference -0.19 %. Harmonic rejection at slow 40.8 dB
       on the schematic (44.7 before), quiescent output 18.5 mV lower
       at fast_cold
     - meets, but changes the drawn core, so it is recorded only
   * - 2: out_stage, MD2 and MC2 at W = 72 um, L = 1.5 um
     - -0.937
     - -0.376
     - -0.561
     - Bandwidth 24.8 MHz at fast_low_wcs (row 25 MHz) and 28.0 MHz at
       slow
     - misses, and fails the bandwidth row
   * - 3: bias_ref, psq 20 % weaker (MPI at W = 40 um and ng = 10,
       MPIS, MPIV and MPISB at W = 23.75 um so that their currents
       stay)
     - -0.939
     - -0.385
     - -0.553
     - MQ1, MQ2 and MZ carry 5.5 uA, the mirror 16.5 uA. Least output
       stage margin 59.6 mV at slow_bcs (72.0 before), harmonic
       rejection at slow 42.2 dB
     - misses
   * - 4: vi_conv, a copies 0.76 % narrower than b (39.848 and 40.152
       um)
     - -0.616
     - -0.374
     - -0.242
     - Harmonic rejection at slow 41.4 dB on the schematic and 40.4 dB
       on the extracted core, quiescent output 17.9 mV lower at
       fast_cold
     - meets, not kept, because 0.36 dB is left on the harmonic row
   * - 5: vi_conv, 0.5 % (39.9 and 40.1 um)
     - -0.760
     - -0.375
     - -0.385
     - Harmonic rejection at slow 42.4 dB on the schematic and 41.2 dB
       on the extracted core
     - meets, not kept, because its 4.9875 um finger is off the 5 nm
       grid
   * - 6 (kept): vi_conv, 0.4 % (39.92 and 40.08 um)
     - -0.816
     - -0.375
     - -0.441
     - Harmonic rejection at slow 42.8 dB on the schematic and 41.6 dB
       on the extracted core, quiescent output 9.4 mV lower at
       fast_cold
     - meets, 0.18 deg inside the row

A wider MC2 (attempt 1) cancels most of the path difference where it
arises, but the core is drawn and would need a redraw. A longer mirror
(attempt 2) lowers only the MD2 term and loads sq2. A weaker psq line
(attempt 3) gives the mirror more current, which raises the gm of MD2
against the squarer output conductance, but MD2's own output
conductance grows with it and the phase error moves by 0.1 deg only.
Attempts 4 to 6 leave the core alone. The b copies, which feed the
difference cell and so squarer 2, carry a little more of each pair
side's current than the a copies, so the sq2 path gains back part of
what the output stage takes from it (0.55 % of 1.52 % at fast_cold in
attempt 6). The even term falls in proportion, and the attempt is sized
so that both the phase row and the harmonic row keep a margin. The
finger widths of attempt 6 (4.99 and 5.01 um) lie on the kit's grid.

Attempt 6 was adopted in xschem/vi_conv.sch. Its figures at the ten
corners of crossings.toml come from ``signoff sim
signoff/crossings.toml demod bandwidth stability servo startup bias
margins startup_iq servo_iq iq_demod`` with all ten corners,
``--samples 0 -j 4``, on the schematic. Every row is met. The phase
error lies between -0.361 and -0.816 deg, the in-phase output is
62.7 mV or more and the quadrature rejection 50.1 dB or more (44.7 dB
before). The quiescent output lies within -12.9 to +10.9 mV of VDD/2
(-3.8 to +17.9 mV before). The least bandwidth, loop phase margins,
start-up times and replica density ratio move by 0.05 MHz, 0.01 degree,
0.02 us and 0.0001 or less. The least saturation margins move by 0.4 mV
or less, except that the least squarer margin rises from 134.4 to
136.5 mV and the least output stage margin from 71.4 to 72.1 mV. The
same benches on the unchanged netlists in the development copy of
crossings.toml give the figures before.

The figures at the locked corners on the extracted core are given in
the next table, from ``signoff sim signoff/spequad.toml demod bandwidth
thd stability startup supply vcg_signal harmonic servo`` and ``signoff
sim signoff/spequad_iq.toml iq_demod iq_balance startup vcg_signal
crosstalk servo supply``, both with ``--corner typical,slow,fast
--samples 0 -j 4``, and bias_ref and vi_conv as schematics. The
figures before the change, in parentheses, come from the same benches
on the unchanged vi_conv netlist in development copies of both
configurations.

=======================================  ================  ================  ================
Figure                                   typical           slow              fast
=======================================  ================  ================  ================
Pair phase error (deg)                   -0.656 (-0.880)   -0.548 (-0.783)   -0.535 (-0.744)
Pair quadrature rejection (dB)           40.8 (38.5)       41.5 (38.9)       42.3 (39.8)
Quadrature rejection (dB)                57.0 (47.5)       70.9 (51.4)       63.1 (49.7)
Harmonic rejection (dB)                  46.6 (44.5)       41.6 (43.2)       48.6 (46.1)
Quiescent output less VDD/2 (mV)         0.2 (8.5)         10.0 (16.8)       -12.5 (-3.3)
In-phase output (mV)                     93.0 (93.2)       113.8 (114.1)     62.2 (62.4)
THD (%)                                  0.81 (0.82)       1.34 (1.35)       0.43 (0.45)
=======================================  ================  ================  ================

The bandwidth is 35.6, 32.1 and 38.4 MHz (35.6, 32.0 and 38.3 MHz
before). The loop phase margins and vcg signal of both tops are those
of section 1.2 to the digits given there, the start-up times differ
from them by 0.02 us or less, and the supply current at typical is
277.9 uA for the single channel and 491.6 uA for the pair. The gain
balance of the pair is 0.0003 % or less and its crosstalk 0.0005 % or
less. The model bench (``signoff sim signoff/spequad.toml model
--corner typical,slow,fast``) gives 0.12 % of FS between model and
transistors at typical and x and y offsets of 2 nV or less. Over 30
fixed-seed samples the a/b split sigma is 0.249 % at slow (0.247 %
before, ``signoff sim signoff/spequad.toml vi_split --corner slow
--samples 30``). The quiescent sigma at fast_cold is 22.56 mV on the
schematic (22.52 mV before, ``signoff sim signoff/crossings.toml
quiescent --corner fast_cold --samples 30``), so the open item of
section 3.4 neither gains nor loses. The feedthrough and quadrature
yield rows (100 samples), the quiescent sigma at the locked corners and
the gain balance sigma were run next in the CI run of the trimmed
design (``signoff run`` of spequad.toml and spequad_iq.toml, extracted
cores). x feedthrough passes in 97 and 98 of 100 samples at 0 and 85 C
(99 and 99 in the last sign-off run before), y feedthrough in 100 of
100, every quadrature sample keeps 38.6 dB or more, the quiescent sigma
is 17.1, 16.4 and 15.2 mV, and the gain balance sigma 0.66 and 0.55 %
at slow and fast.

The quiescent output moves down by 6.4 to 10.0 mV over the ten corners
on the schematic and by 6.8 to 9.3 mV at the locked corners on the
extracted core, because the b copies carry 0.4 % more DC into the
difference cell than the a copies carry into the sum cell. The spread,
which was mostly positive before, is now centred closer to VDD/2. The lag
part (-0.36 to -0.40 deg) is left as it is, because the doubled input
capacitance of the x pins belongs to the application.

7.2 Gain balance over mismatch
------------------------------

One channel's full-scale output spreads with a sigma of 1.85 % over the
30 samples of the demod bench at typical, so two independent channels
were expected to differ by 1.6 to 2.6 % sigma, against the 1 % row.
The ratio was then measured on the pair itself (``signoff sim
signoff/spequad_iq.toml iq_balance --corner slow,fast``, extracted
cores): 0.66 % at slow and 0.55 % at fast. The reference current and
the lines of bias_ref set the gain of both channels, and that share,
most of one channel's spread, cancels in the ratio. No device was
enlarged.

7.3 Failures
------------

The failures below were met while the pair and the harmonic rejection
row were built.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The harmonic rejection row gave 40.7 dB at typical and 41.2 dB at
       slow, 3 dB below the review's figures, with the 2nd harmonic
       cases mostly flat in phase.
     - Each case was taken against the quiescent output at zero input.
       The carrier alone moves the DC output by 0.29 mV at typical and
       0.44 mV at slow (the y^2 term of the two squarer paths), which
       is no harmonic feedthrough.
     - Each case is taken against the carrier alone, a fifth transient:
       44.5, 43.2 and 46.1 dB at typical, slow and fast (extracted
       core, ``signoff sim signoff/spequad.toml harmonic``), and 46.6,
       41.6 and 48.6 dB once the V-I copies were trimmed (section 7.1).
   * - The planted fault that wires the Q channel's y converter to the
       in-phase carrier pins would have stopped the balance figure
       instead of failing its row.
     - The post script refused a full-scale output that was not
       positive in either channel, and signoff counts a crash as no
       catch.
     - Only a zero I full scale, which leaves no ratio, is an error. A
       dead or inverted Q channel gives -100 or -200 %, which the row
       fails.
   * - The quiescent sigma at fast_cold read 20.2 mV in the first run of
       its new row in crossings.toml, 22.5 mV once bias_ref had its nsb
       branch, and 24.7 mV in the run recorded in section 3.4.
     - Each seed draws the mismatch of the devices in netlist order. The
       run of section 3.4 used a copy of spequad.toml, which lists
       spequad_core with its leaves in another order, and the nsb branch
       added devices ahead of the core, so each run drew other values.
     - None needed. Sigma figures are compared only between runs of
       one netlist, and the pending item names the run of its figure.

8. Power-down
=============

The pd pin stops the whole IP. bias_ref and each out_stage restore it
with two inverters of their own (pdb, then pdr at full swing), so that
any CMOS level that crosses about 0.45 V is enough. In power-down
bias_ref holds pbias and psq at vdd and nbias, nsink, vcg, ncent, the
injector gate st and the replica gate rep at vss, and opens the replica
chain (MSR) and the servo divider (MSC) at their tops. In each core MSW
opens the common source of MD2 and MC2, MSF the sources of the eight
add_sub sinks, MHT holds tin low and MSRF opens RF and CF, so out rests
at the level of its load. The figures below come from ``signoff sim``
runs of signoff/crossings.toml on the schematic unless a line says
otherwise.

8.1 Leakage at fast
-------------------

The first cut held only the bias lines, as the plan had it, and drew
1.74 uA in power-down at fast (spequad) and 2.96 uA (spequad_iq), from
the wake testbench with pd at 0 and vdd. A DC operating point with pd at
vdd, read device by device, gave the shares in the next table. sg13_lv
NMOS with long channels keep a threshold near 0.13 V at ff and 85 C, so
they leak at a gate voltage of zero.

==========================================================  ============  =======================================
Path at fast, one channel                                   Share (uA)    Fix
==========================================================  ============  =======================================
R_L, common gate and sink of each add_sub input, eight      0.98          MSF, one foot switch under all eight
in series, gates at zero                                                  sinks of the core (L 0.13 um)
Gate tunnelling of the PMOS servo capacitor MCN (to vdd)    0.21          MCN an NMOS capacitor to vss
pbias hold into MN2 (W 24 um, L 2 um) and RS                0.18          MSN2 under MN2
MSR leakage copied by MNRC into psq                         0.05          MHRP holds the replica gate low
MSW, MLOAD and the rest                                     0.32          none
==========================================================  ============  =======================================

The foot switch was first drawn into each add_sub cell. With the sizes
of attempt 11 (section 3.4) the sigma of the quiescent output at
fast_cold over the row's 30 samples was 21.9 mV, and 19.5 mV on the same
draws with both switches four times wider, so the mismatch of the two
switches moved the two cells' sinks apart. One switch for both cells
moves all eight alike. MFS, MFB and
MFSB give the copies of the sinks in bias_ref the same drop, within
0.17 mV at every corner, so nsink and vb follow the sink sources.

Three faults of this cut were found by the review of the power-down
design (design review, section 7). With tin held low, the load's
mid-supply drove 3.27 uA at fast through its 100 kohm and RF into the
tin hold, which the vdd current did not show. The pins of every hold
and switch took pd directly, and a pd of 0.3 V moved vcg by 73 mV while
a pd of vdd less 0.12 V let 1.7 uA through the PMOS switches. The drawn
core had none of the new devices. A first fix that let tin follow out
and opened the source of MTIA still drew 0.37 uA from the load, through
the well diode of MCG, whose well sits on sq1 near vss. MSRF, which
opens RF and CF instead, leaves only the drain leakage of MTIA on out.

The larger squarers of attempt 11 (section 3.4) tunnel more through
their gates, which R_L holds at vdd in power-down, and took the pair to
0.995 uA at fast. MST now opens the source of MTIA, whose drain leaked
0.12 uA per channel from the load, and MSW was narrowed from 24 to
20 um. The present design draws the currents in the next table with pd
at 90 % of vdd (wake testbench, pd current row, schematic).

================  ==========  ===========  ============
Top at fast       vdd (uA)    load (uA)    total (uA)
================  ==========  ===========  ============
spequad           0.43        0.02         0.45
spequad_iq        0.74        0.04         0.78
================  ==========  ===========  ============

Per channel at fast, gate tunnelling of the four squarer devices takes
0.18 uA, MSW 0.055 uA, and each input inverter about 0.02 uA.

8.2 Cost in operation
---------------------

``benches/dev/switch_drop.sp`` reads the drop of each switch at zero
input and at x = y = +FS. The largest drops over the ten corners and
crossings are given in the next table.

=================  ==========  ==========================================
Switch             Drop (mV)   Effect
=================  ==========  ==========================================
MSW                1.4 to 2.7  sq2 lower, MSWR gives MRD 1.0 to 1.9 mV
MSF                2.3 to 3.6  sinks, copied by MFS within 0.13 mV
MSR                0.9 to 1.3  replica chain, 0.3 % of its 90 kohm
MSN2               0.1 to 0.3  reference, 0.3 % of the current
=================  ==========  ==========================================

With attempt 11 and every power-down device, the least margins over the
ten corners are 69.9 mV (common gate) and 53.0 mV (sink, both at
fast_low_wcs) and 70.2 mV (output stage, slow_bcs), the bandwidth is
27.0 MHz (fast_low_wcs) and the transimpedance phase margin 55.7
degrees (slow_bcs). Before attempt 11 was adopted, the power-down
devices had lowered the supply current at typical from 278.2 to 277.6 uA
on the schematic, because MSN2 lowers the reference current by 0.3 %,
and the quiescent output had moved
by -2.0 mV at typical and by -7.7 mV at fast (``signoff sim
signoff/spequad.toml demod --schematic`` against the same run of the
design before power-down), 6.7 mV of it because MCN no longer leaks
into ncent.

MSRF is the costliest switch, because it lies in the feedback path at
the level of tin, where its gate at vdd has only about 0.1 V of
overdrive at slow. At 4 um it added about 1.7 kohm to RF at slow and an
even-order term that took the harmonic rejection of the extracted core
at slow to 39.96 dB, below its 40 dB row (sign-off run of spequad.toml).
Its width was swept on the schematic, with a short in its place for
comparison, in the next table (``signoff sim`` of the harmonic bench at
slow, of bandwidth at fast_low_wcs and of stability at slow_bcs).

============  ===============  ===============  ================
MSRF W (um)   Harmonic (dB)    Bandwidth (MHz)  TIA margin (deg)
============  ===============  ===============  ================
short         43.12            29.91            58.31
4             40.99            29.76            56.43
8             41.94            29.61            55.66
12            42.43            29.41            54.71
20            42.78            28.94            53.04
============  ===============  ===============  ================

12 um keeps most of the harmonic rejection for 0.5 MHz and 3.6 degrees.

8.3 Wake
--------

When pd falls the start-up branch starts the reference as after a
supply ramp, and ncent is slewed up from vss by the servo. The wake
testbench takes the time until the reference current and every bias
line are within 1 % of their working values and out within 1 % of full
scale of its own. Over the ten corners spequad wakes in 4.0 to 7.6 us
(slow) and the pair in 6.3 to 10.1 us (slow_hot), and a 300 ns pulse
wakes faster than a long power-down. In power-down out rests at the
level of its load. It falls to near vss for about 2 us after pd falls,
while ncent is still low, and it rises by up to 0.24 V for less than
1 us when pd rises (fast; 0.17 V at typical and 0.14 V at slow,
extracted core, wake testbench of the sign-off run of
signoff/spequad.toml).

8.4 Layout
----------

MSW and MSWR sit beside the mirror and MRD, MHT beside MCG, and a strip
under the vss rail of out_stage holds the restoring inverters (in a well
of their own), MSF, MSRF and MST. MST takes the sources of MTIA on a
Metal1 plate of about 0.1 ohm (a hand estimate). In each add_sub cell the
sink sources rise to Metal2 bars under one Metal3 plate, which leaves the
cell at its top edge as the pin foot. In the core an 8.7 um Metal5 trunk
runs from MSF to the axis between the two cells, so that about 1.8 ohm (a
hand estimate from the kit's sheet and via resistances) is shared by
both cells and their two branches are mirror images.

The sinks of attempt 11 are two rows of twelve 15 um fingers with a
dummy at each end, in the order AP BP AN AP BN AN over BN AN BP BN AP BP.
Each device is three drain-sharing pairs, so no grid puts every device
on the common centroid. AP and BP, and AN and BN, sit on opposite sides
of it, so the outp sinks and the outn sinks share one centroid, which is
the sum that sets the differential offset. The core measures 391.4 um by
96.6 um, against 271.8 um before attempt 11, and its extracted wiring
capacitance is 3.7 pF, against 1.6 pF. The failures met while it was
drawn are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - MSW did not fit a row of out_stage.
     - Its 6 um fingers and pads need about 6.7 um, and the rows are
       5.8 um apart.
     - MSW is placed turned by 90 degrees (place in layout/common.tcl
       takes an orientation).
   * - The Metal1 wide-space margin fell from 0.25 to 0.08 um.
     - The vsw bar under the mirror sat 0.30 um from the gate strap of
       the row below.
     - The bar's lower edge moved up, which leaves 0.18 um.
   * - Joining MSW's lower terminal solidly to the vsw bar would have
       left 0.03 um of wide-space margin.
     - The terminal would then be the edge of a wide line 0.25 um from
       the next terminal.
     - Narrow stubs join it, so it stays a narrow line.
   * - The Metal3 wide-space margin went negative (-0.5 um on M3.f).
     - The via2 fields beside the end terminals of the foot plate
       reached 0.65 um past it, 0.1 um from the nsink line.
     - The fields end at the plate's edges, which leaves 0.15 um.
   * - foot coupled 23 fF to ap but 5.6 fF to an.
     - The foot bars ran 0.35 um from the drain tracks, and the track
       of ap runs 84 um beside one of them.
     - The bar edges moved to 1.35 um from the tracks: 10.8, 5.8, 4.8
       and 4.8 fF, all on low-impedance nodes.
   * - The planted tie fault of add_sub no longer applied.
     - Its context held the old wiring of the sink sources.
     - The patch was made again on the new script, with the same slip.
   * - The squarer fingers of 0.735 um came out 0.74 um wide.
     - Magic's generator centres each finger, so both halves were
       rounded up to the 5 nm grid. LVS would have passed at 0.7 % high.
     - 0.74 um fingers with 5 nm of diffusion trimmed off their lower
       edge. The extracted device is 0.735 um wide.
   * - The wider squarer broke M2.b (0.205 um against 0.21 um).
     - Its inp strap moved 0.07 um closer to the inn line.
     - The inn line moved up by 0.1 um.
   * - With the larger sinks, foot coupled unevenly to the four drains.
     - The drain tracks had unequal lengths beside the foot bars.
     - Equal tracks and Metal2 vss shields between the outer tracks and
       the bars: 6.4 to 7.3 fF, alike in both cells.
   * - MST's gate heads pushed the outline of out_stage 0.07 um down.
     - The heads reach 0.37 um below the active area.
     - MST moved up by 0.07 um and the ts plate's lower edge to -0.2 um.

MHT's two Metal2 pads sit 0.21 um apart, exactly the least space, since
a 0.5 um device has no room for more with a via on each terminal.

9. Harmonic rejection at every phase
====================================

With x at three times the carrier at phase phi and y full scale, the DC
output is E + A cos(phi) + B sin(phi), and with x at twice the carrier
it is E2 + A2 sin(phi). The harmonic testbench now runs x at 0, 90, 180
and 270 degrees at three times the carrier and at 0 and 90 degrees at
twice, and the row takes the worst phase of the fitted parts,
|E| + sqrt(A^2 + B^2). E is the even part (x squared through the path
difference of the two squarer paths, and x squared y squared), A the odd
part (x times y cubed) and B its quadrature part. The design before
this section gave E = -1.08 mV and A = +1.44 mV against 116.1 mV in
phase at slow on the extracted core (``signoff sim signoff/spequad.toml
harmonic --corner typical,slow,fast`` with the four-phase bench), so
33.2 dB at 183.8 degrees (40.0 dB at typical, 47.7 dB at fast).

The figures of this section come from ``signoff sim`` on development
copies of crossings.toml with the development benches added, on the
schematic, at the corners named. The runs at slow are in the next table.

9.1 Even part
-------------

``benches/dev/even_terms.sp`` separates the terms. At slow, x alone and
y alone each gave +0.33 mV and x at twice the carrier beside y -0.35 mV,
so x squared y squared was -1.00 mV (-0.27 mV at typical, -0.02 mV at
fast). Three development runs found its cause.

* An ideal transimpedance stage (a VCVS holding tin) made it larger,
  -1.58 mV, so it does not come from the amplifier, whose own
  compression had cancelled part of it.
* An ideal mirror as well (sq2 held by a source and its current copied
  into sq1) left -1.63 mV, so it does not come from the motion of sq2
  or the mirror.
* The mean square of each squarer input, with x at twice the carrier
  beside y, was 1.2 % below the sum of x alone and y alone in the sum
  cell and 1.2 % above it in the difference cell. Such a cross term
  needs an x y product in the differential input of both cells with the
  same sign, which a gain of the x converter that follows the output
  gives. The output's signal reached pbias through the Cgd of MLOAD
  (320 um wide), and pbias sets the tails of both V-I converters. With
  MLOAD fed from a copy of pbias through an ideal buffer, x squared y
  squared fell to +0.13 mV at slow, +0.21 mV at typical and +0.11 mV at
  fast.

MLOAD now has a diode of its own in each out_stage (MPL, 5 um by 2 um,
64 units of MLOAD) fed from nbias through MNL. MNL sits at a higher Vds
than the reference diode MN1, which adds about a quarter to its current
at L = 2 um, so it has a third of MN1's width. The ratio moves by about
5 % over the corners, and the quiescent output lies at -6.6, +1.4 and
-20.8 mV at typical, slow and fast on the extracted core, against -0.3,
+10.8 and -17.8 mV before. A low-pass filter between pbias and the
MLOAD gate was rejected, because a filter slow enough to isolate 250 to
750 kHz adds several microseconds to the wake time.

With x squared y squared small, E is the x squared term of the static
path difference. Without the V-I a/b trim the sq2 path loses 1.1 to
1.7 % at the locked corners (``benches/dev/path_split.sp``), and MC2 at
1.6 % above MD2 (48.78 um against 48 um) brings it to -0.24 % at slow,
+0.09 % at typical and +0.59 % at fast, and between -0.24 % and
+0.95 % (fast_low) over the ten corners. The ratio is set for the slow
corners, where the row is tightest, so fast_low is 0.35 % outside the
path budget of the plan while its harmonic rejection is 46.9 dB. A
cascode on the squarer drains was not tried, since it does not fit the
squarer margin at slow (design review, section 8, finding 19). The V-I
a/b trim is removed, and both copies are 40 um wide.

9.2 Odd part
------------

A is split by driving y alone and reading the third harmonic of the
summing-node difference sp - sn in phase with its fundamental. That
ratio times the in-phase output is the share of the y converter. At
slow it was 1.00 % (1.20 mV of A = 1.47 mV on the schematic), 0.61 % at
typical and 0.32 % at fast, so the squarers and the output stage gave
only about 0.27 mV at slow and the y converter was lowered.

A larger tail at the same transconductance lowers the third harmonic of
a degenerated pair, since the pair swings a smaller share of its current
and its own gm is larger against RD. The tails of both converters at
1.25 times their current gave 0.51 % at slow but 299.4 uA of supply at
typical against 300 uA, and a wider pair (80 or 160 um halves) lagged
the carrier by up to 5 degrees more for less gain. Only the carrier
needs the linearity, since x y cubed is the only term of A, so the
carrier input has a V-I converter of its own, vi_carrier: tails of 55
um (1.375 times vi_conv), pair halves of 55 um by 10 um at the density
of vi_conv, and RD of 88 um, which keeps the full-scale current. Its
third harmonic is 0.38 % at slow, 0.23 % at typical and 0.13 % at fast.
The carrier sinks of add_sub have seven 20 um fingers (140 um) against
six, so the load current of the carrier inputs stays that of the x
inputs (7.28 uA against 7.10 uA at typical). A 144 um sink of 24 um
fingers drew 7.5 % more than its width in weak inversion and took 31 mV
off the common-gate margin.

9.3 Attempts
------------

Each attempt is a copy of the leaf netlists with the named change. The
figures are harmonic rejection at the worst phase, E and A at slow, and
the supply current at typical, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 10 8 8 10 24

   * - Change
     - Slow (dB)
     - E (mV)
     - A (mV)
     - Supply (uA)
     - Result
   * - 0: design before this section
     - 33.7
     - -0.96
     - +1.47
     - 284.4
     - misses
   * - 1: MLOAD on its own diode
     - 36.2
     - +0.39
     - +1.46
     - 309.5
     - misses; MNL at 6 um gave 25 % too much current
   * - 2: V-I tails 1.25 times, sinks scaled, trim removed
     - 39.9
     - -0.29
     - +0.90
     - 295.9
     - misses
   * - 3: 1 and 2, MNL at 2 um, MC2 1.25 % wider
     - 40.7
     - +0.21
     - +0.88
     - 299.4
     - meets with 0.6 uA of supply left, not kept
   * - 4: as 3, tails 1.2 times
     - 40.0
     - +0.21
     - +0.97
     - 296.8
     - misses at slow
   * - 5: vi_carrier with 60 um tails, sinks of 144 um, MC2 1.6 %
     - 44.2
     - +0.10
     - +0.64
     - 297.7
     - common-gate margin 31 mV lower
   * - 6: vi_carrier with 55 um tails and 40 um halves, sinks of seven
       fingers
     - 42.7
     - +0.12
     - +0.75
     - 295.8 (RD of 85 um)
     - V-I margin 51.2 mV at slow_hot
   * - 7 (kept): as 6, pair halves of 55 um, RD of 88 um
     - 43.2
     - +0.12
     - +0.71
     - 295.9
     - meets

The next table gives each attempt at the locked corners on the schematic
(harmonic, bandwidth, margins and supply testbenches; a dash marks a
testbench that was not run for that attempt). The margin is the least
Vds - Vdsat of the margins testbench at that corner.

=======  ========  =========  =======  =======  =======  =======  =========  ========  ========
Attempt  Corner    In phase   E        A        B        Worst    Bandwidth  Margin    Supply
                   (mV)       (mV)     (mV)     (mV)     (dB)     (MHz)      (mV)      (uA)
=======  ========  =========  =======  =======  =======  =======  =========  ========  ========
1        typical   96.3       +0.355   +0.709   +0.077   39.1     -          81.1      309.5
1        slow      118.9      +0.390   +1.457   +0.108   36.2     -          81.5      224.8
2        typical   94.1       +0.192   +0.423   +0.058   43.6     -          36.7      295.9
2        slow      118.6      -0.294   +0.897   +0.092   39.9     -          33.4      219.9
3        typical   94.9       +0.217   +0.421   +0.062   43.4     30.4       80.6      299.4
3        slow      119.4      +0.208   +0.884   +0.102   40.7     28.0       80.8      218.3
3        fast      62.2       +0.040   +0.154   +0.027   50.0     32.5       75.1      413.2
4        typical   95.0       +0.218   +0.467   +0.066   42.8     30.8       80.8      296.8
4        slow      119.2      +0.209   +0.975   +0.105   40.0     28.3       81.1      216.4
4        fast      62.4       +0.041   +0.171   +0.029   49.3     32.9       75.6      409.2
5        typical   97.0       +0.124   +0.309   +0.051   46.9     31.9       73.5      297.7
5        slow      121.4      +0.100   +0.638   +0.087   44.2     29.1       73.6      216.8
5        fast      62.8       -0.020   +0.112   +0.023   53.4     34.1       70.6      411.5
6        typical   96.0       +0.146   +0.359   +0.060   45.5     32.3       80.4      -
6        slow      120.0      +0.119   +0.750   +0.104   42.7     29.5       80.6      -
6        fast      62.8       -0.006   +0.133   +0.027   52.9     34.6       76.8      -
7        typical   95.6       +0.145   +0.338   +0.056   45.9     32.3       80.5      295.9
7        slow      119.5      +0.119   +0.706   +0.089   43.2     29.4       80.7      215.7
7        fast      62.6       -0.006   +0.126   +0.026   53.4     34.6       76.8      407.9
=======  ========  =========  =======  =======  =======  =======  =========  ========  ========

Attempt 2 scaled the nsb branch, which sets vcg, with the sinks, and
the sink margin fell to 33 mV. From attempt 3 on only the sinks and MPQS
were scaled.

The kept attempt gives the figures of the next table on the schematic
at the ten corners of crossings.toml (harmonic, even_terms and
path_split testbenches). x squared y squared is 0.21 mV at fast_cold
and 0.31 mV at fast_low_cold_wcs, above the 0.2 mV budget of the plan,
and at most 0.19 mV elsewhere. Both are cold corners with the largest
in-phase output, and both keep more than 42 dB.

==================  =========  =======  =======  =======  ===========  =========  ==========
Corner              In phase   E        A        B        Worst        x^2 y^2    Path
                    (mV)       (mV)     (mV)     (mV)     phase (dB)   (mV)       (%)
==================  =========  =======  =======  =======  ===========  =========  ==========
typical             95.6       +0.145   +0.338   +0.056   45.9         +0.179     +0.09
slow                119.5      +0.119   +0.706   +0.089   43.2         +0.086     -0.24
fast                62.6       -0.006   +0.126   +0.026   53.4         +0.094     +0.59
slow_hot            73.1       -0.081   +0.275   +0.035   46.2         +0.046     +0.65
slow_bcs            91.0       +0.052   +0.470   +0.065   44.7         +0.022     -0.22
fast_cold           101.6      +0.225   +0.336   +0.069   45.1         +0.205     -0.12
fast_low            61.8       -0.096   +0.182   +0.029   46.9         +0.059     +0.95
fast_wcs            83.7       +0.069   +0.194   +0.037   49.9         +0.188     +0.50
fast_low_wcs        81.8       -0.010   +0.256   +0.039   49.7         +0.157     +0.73
fast_low_cold_wcs   133.8      +0.300   +0.710   +0.096   42.4         +0.305     -0.12
==================  =========  =======  =======  =======  ===========  =========  ==========

B is 13 to 20 % of A, about the third harmonic of the lag that x and y
share on their way to the squarers (5 degrees at the carrier, from
``benches/dev/carrier_alone.sp``). Supply current at typical is 295.9
uA and THD 1.26 % at slow on the schematic. The model's agreement with the
transistors fell from 0.11 to 0.49 % of FS at typical (extracted,
sign-off run), because its one c3 and one pin capacitance cannot follow
two unequal converters. It stays within the 3 % of its row, so the
model was not changed.

9.4 Harmonic error over mismatch
--------------------------------

The row harmonic_error_sigma takes the largest harmonic DC change of
each sample (x at three times the carrier at 0 and 180 degrees and at
twice at 0 degrees) over its in-phase output, and judges mean plus three
sigma over 30 samples. On the schematic of the kept attempt it gives
0.778 % mean and 0.141 % sigma at slow, so 1.20 %, and 0.74 % at fast.
The samples move E, while A stays near its nominal value, so the figure
is about A plus 2.6 times the sigma of E. For 1 % at slow with A at
0.59 % of the in-phase output, the sigma of E must stay below about
0.16 %.

The kit's mismatch switch (mm_ok = 0 on every device outside one cell)
split the sigma of the second-harmonic change at slow over 30 samples as
follows: out_stage 0.15 %, add_sub 0.12 %, squarers 0.085 %, vi_conv
0.011 % and vi_carrier 0.005 % of the in-phase output. Each is a gain
difference of the two squarer paths over four: the mirror MD2 and MC2,
the loads R_L of the two cells and the squarer gains. The a/b split of
the V-I copies is not a visible share. Every device of the first three
groups sits on a node of the x path, so area bought for matching costs
bandwidth, as the attempts in the next table show (schematic, 30
samples at slow, bandwidth from the bandwidth testbench).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Change
     - Mean (%)
     - Sigma (%)
     - Mean + 3 sigma (%)
     - Other figures
   * - 1: kept attempt
     - 0.778
     - 0.141
     - 1.20
     - bandwidth 26.7 MHz at fast_low_wcs
   * - 2: MD2 and MC2 at 72 and 73.14 um by 1.5 um
     - 0.721
     - 0.103
     - 1.03
     - bandwidth 21.3 MHz at fast_low_wcs, against 25 MHz
   * - 3: as 2, R_L at 2 um by 278 um (four times the area)
     - 0.716
     - 0.091
     - 0.99
     - bandwidth 19.8 MHz at fast_low_wcs
   * - 4: MQ1 and MQ2 at 16 um, so the mirror carries 40 % more
     - 0.775
     - 0.135
     - 1.18
     - output stage margin unchanged at 73 mV

Attempt 3 meets the row but fails the bandwidth row by 5 MHz, and the
mirror and the loads cannot grow at all without taking the least
bandwidth (26.7 MHz) below 25 MHz. The other way, a lower A, needs a
carrier converter of more current than the supply row leaves (4 uA at
typical). The row stands open at slow with the figure of the extracted
core, and is met at fast.

9.5 Layout
----------

The core was drawn again for the carrier sinks, the wider MC2 and the
load diode, and measures 406.42 um by 96.6 um (391.4 um before). Each
sink row holds 13 fingers (AP BN BP AN BN AP and one BP finger at the
end, the second row its mirror), and the outp and outn sinks sit on one
vertical axis 1.7 um apart, since seven-finger devices in two rows
cannot share one centroid. The failures met on the way are given in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The device generator drew 4.065 um fingers for MC2 as 4.07 um.
     - It centres each finger and rounds both halves to the grid, and
       MC2 and MD2 share one generated row.
     - The row is drawn at 4 um and each MC2 pair gets 65 nm more
       diffusion and gate at its lower edge, 0.07 um short of the next
       gate (Gat.d). LVS reads 4.065 um.
   * - A dummy finger at the free end of a seven-finger sink would be a
       transistor from bp to foot, or 2 pF of gate on bp.
     - The odd finger leaves a drain at one end of each row.
     - Poly dummies over field at both ends, tied to the outer taps,
       which adds 15 um of width.
   * - MNL could not sit beside the pload line.
     - The left column of out_stage is one n-well with no substrate.
     - MNL sits under the upper load rows with a tie of its own, and
       nbias runs 45 um on Metal3 instead of pload.
   * - MHPL had no pdb nearby.
     - pdb exists only in the strip under the vss rail, and the pdr line
       blocks Metal3 across the left column.
     - pdb reaches MHPL on Metal4 (about 42 um).

In the extraction pload couples 25.2 fF to out (pbias coupled 24.95 fF
before), and foot
couples 6.5 to 7.8 fF to each of the four drains, alike in both cells.

9.6 Commands in a fresh shell
-----------------------------

Every post script and command of the configurations now runs
build/venv/bin/python, so a ``signoff sim`` typed in a fresh shell finds
numpy and scipy without build/venv on PATH. ``make`` alone builds the
netlists, the layout, the model and the environment, and .ci/run runs
one ``signoff sim`` in its own shell after it.

The mismatch row adds 60 samples of five transients to
signoff/spequad.toml, which would have taken CI past 30 minutes on 8
cores. Its transients settle one carrier cycle and average one (8 us
instead of 12 us), which gives the same DC to four digits at slow and
fast, and ``make check`` runs the four configurations at once, so that
the DRC, LVS and fault rebuilds of one overlap the simulations of
another. CI then takes about 27 minutes on a fresh clone.
