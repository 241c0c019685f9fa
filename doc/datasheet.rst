.. ======================================================================
.. datasheet.rst  spequad synchronous demodulator datasheet
.. ======================================================================

==================================
spequad synchronous demodulator
==================================

1. Description
==============

spequad is the synchronous demodulator of the bioimpedance channel of a
wearable monitor. It multiplies the electrode voltage x by a 250 kHz sine
carrier y in a current-mode four-quadrant multiplier, so that the DC part
of its output is the in-phase component of the electrode signal. The
product is formed with the quarter-square identity
(I1 + I2)^2 - (I1 - I2)^2 = 4 I1 I2, as in "New Design Of A 0.18 um CMOS
Low Power High Frequency Four Quadrant Multiplier" (Kaboli), sections on
the current adder-subtractor and the saturation-region squarer. A squared
harmonic of the electrode signal therefore cannot beat with the carrier
into the result.

The IP uses IHP SG13G2 sg13_lv devices only, on one supply of 1.08 to
1.32 V, from 0 to 85 C. Leaf cells are xschem schematics and the two
levels above them are SPICE netlists. The multiplier core (spequad_core:
the two adder-subtractors, the two squarers and the output stage) is
drawn in Magic as one cell. The bias reference and the V-I converters
are not drawn. Each figure below says whether it comes from the
extracted core (with the bias and V-I converters as schematics) or from
the schematic netlists with estimated wire loads.

2. Pins
=======

The pins of the top cell spequad are listed in the next table.

=====  =========  ==========================================================
Pin    Direction  Function
=====  =========  ==========================================================
vdd    supply     1.08 to 1.32 V
vss    supply     ground
xp     input      electrode signal, positive (0.2 V common mode)
xn     input      electrode signal, negative
yp     input      carrier, positive (0.2 V common mode)
yn     input      carrier, negative
out    output     demodulated output around VDD/2, for 2 pF and 100 kohm
=====  =========  ==========================================================

3. Operating conditions
=======================

The IP is specified under the conditions below. Every testbench drives
each input pin through 1 kohm and loads out with 2 pF and 100 kohm to
VDD/2.

=============================  ==================================
Quantity                       Value
=============================  ==================================
Supply                         1.08 to 1.32 V
Temperature                    0 to 85 C
Input common mode              0.2 V
Full scale, each input         200 mV peak differential (+-100 mV per pin)
Carrier                        250 kHz sine
=============================  ==================================

The full-scale output FS is the output change with both inputs at
full-scale DC, taken as [V(+,+) - V(+,-) - V(-,+) + V(-,-)]/4 so that
offsets cancel. The in-phase output is the mean output over whole carrier
cycles at 0 degrees less the quiescent output, and it is signed.

4. Electrical characteristics
=============================

The figures in the next table come from one sign-off run of
signoff/spequad.toml (signoff 1.6c, ``signoff run signoff/spequad.toml``),
in which spequad_core is simulated from its extraction with
capacitance and bias_ref and vi_conv from their schematics. signoff marks
these rows as met on the schematic because those two blocks have no
layout. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs).

=======================================  ===================  ========  ========  ========
Figure                                   Limit                typical   slow      fast
=======================================  ===================  ========  ========  ========
In-phase output (mV)                     >= 55                93.2      114.0     62.4
In-phase output over FS                  0.47 to 0.53 (typ.)  0.511
Full-scale output FS (mV)                                     182.5     221.5     123.2
Quadrature rejection (dB)                >= 30                48.5      56.9      49.9
THD, x 100 kHz full scale (%)            <= 2                 0.83      1.36      0.45
x-path -3 dB bandwidth (MHz)             >= 20                34.9      31.4      37.8
Supply current (uA)                      <= 300 (typ.)        271.9
TIA loop phase margin (deg)              >= 45                59.0      58.7      60.5
TIA loop unity-gain frequency (MHz)                           28.4      25.2      32.1
Centring servo phase margin (deg)        >= 45                64.6      67.3      64.8
Start-up after a 10 us ramp (us)         <= 20                12.7      13.5      11.2
Quiescent output less VDD/2 (mV)         within 50            8.5       16.8      -3.3
Quiescent output sigma, 30 samples (mV)  <= 20                17.6      16.7      15.6
=======================================  ===================  ========  ========  ========

Over 100 fixed-seed mismatch samples at slow and at fast, every sample
keeps the 90-degree output at least 30 dB below in-phase (least 39.1 dB
at slow, 38.5 dB at fast), against at least 95 of 100. Feedthrough is
judged at slow, 1.08 V, at 0 and 85 C over 100 samples: 99 of 100
samples stay below 5 % of FS for x and 100 of 100 for y at both
temperatures, against at least 95 (the worst x sample reaches 5.44 %).
The sigma of the V-I converter a/b copy mismatch is 0.32 % of a copy's
full-scale current over 30 samples at slow, against the 0.5 % line of
the feedthrough budget (vi_split bench in the whole channel, run with
``signoff sim signoff/spequad.toml vi_split --corner slow``). The stretch goals give THD 0.83 % at typical (at
most 1 %, met) and a bandwidth of 31.4 to 37.8 MHz (at least 50 MHz,
missed).

The x-path response rises by about 1.7 dB near 17 MHz before it falls
(schematic, typical), because the gate capacitance of the V-I pair
bypasses the pair's own source resistance, so part of the bandwidth
figure comes from that rise. At 250 kHz and its harmonics the response is
flat.

The pbias filter and the vcg capacitor of bias_ref (section 5.2) were
added after that run, and only the benches that they bear on were run
again (``signoff sim signoff/spequad.toml vcg_signal startup stability
servo bandwidth --corner typical,slow,fast -j 2``, extracted core). Their
figures at typical, slow and fast are given in the next table.

=======================================  ============  ========  ========  ========
Figure                                   Limit         typical   slow      fast
=======================================  ============  ========  ========  ========
x signal on vcg, worst (V/V)             <= 0.025      0.0035    0.0042    0.0040
x-path -3 dB bandwidth (MHz)             >= 20         35.5      32.0      38.3
TIA loop phase margin (deg)              >= 45         58.1      57.6      59.8
Centring servo phase margin (deg)        >= 45         64.6      67.3      64.7
Start-up after a 10 us ramp (us)         <= 20         12.98     15.65     11.32
=======================================  ============  ========  ========  ========

The vcg figure is the worst x signal on vcg per volt of differential x,
with y at full-scale DC, over 10 kHz to 100 MHz.
vb follows vcg, so its swing at full-scale x comes off the common-gate
and sink saturation margins, and the row keeps it within 5 mV.

The rows judged on the schematic at the locked corners and at seven
crossings are given in the next table, from the sign-off run of
signoff/crossings.toml (``signoff run signoff/crossings.toml``). The
crossings are ss at 1.08 V, 85 C (wcs), ff at 1.08 V, 85 C (bcs), ff at
1.32 V, 0 C (bcs), ss at 1.08 V, 0 C with bcs passives, ff at 1.32 V,
85 C with wcs passives, and ff at 1.08 V, 85 C and 0 C with wcs passives.

==============================================  ============  ======================
Figure (schematic)                              Limit         Least to greatest
==============================================  ============  ======================
In-phase output (mV)                            >= 55         62.9 to 131.9
Quadrature rejection (dB)                       >= 30         45.1 to 60.2
Quiescent output less VDD/2 (mV)                within 50     -3.8 to 17.9
x-path -3 dB bandwidth (MHz)                    >= 25         29.5 to 40.0
TIA loop phase margin (deg)                     >= 45         59.5 to 65.3
Centring servo phase margin (deg)               >= 45         60.8 to 69.6
Start-up after a 10 us ramp (us)                <= 20         11.1 to 14.7
Replica over squarer density                    0.9 to 1.1    0.925 to 1.091
Common-gate Vds - Vdsat, least (mV)             >= 50         68.2
Sink Vds - Vdsat, least (mV)                    >= 50         56.2
Squarer Vds - Vdsat, least (mV)                 >= 50         134.4
Output stage Vds - Vdsat, least (mV)            >= 50         71.4
V-I converter Vds - Vdsat, least (mV)           >= 50         92.1
Centring servo Vds - Vdsat, least (mV)          >= 50         74.1
==============================================  ============  ======================

At ff, 1.32 V, 0 C with bcs passives the quiescent output sigma is
21.1 mV over 30 samples (schematic), above the 20 mV held at the locked
corners, and it is listed as open.

The table above predates the change to bias_ref. The same crossings with
it (``signoff sim signoff/crossings.toml`` of the bias, startup, servo,
stability, margins and bandwidth benches) give a start-up of 11.3 to
15.1 us, a TIA loop phase margin of 58.4 to 64.5 degrees and a bandwidth
of 29.9 to 40.6 MHz. The other figures of those benches are unchanged.

The x-path response and the demodulated output are plotted in
figures/bandwidth.png and figures/demod.png, and the reference current
after the supply ramp in figures/startup.png, all from the run of
signoff/spequad.toml above. figures/core_layout.png shows the drawn core.

5. Circuit
==========

5.1 Signal path
---------------

Each V-I converter (vi_conv) is a PMOS pair with rppd degeneration
between two 10 uA tail sources. Each side of the pair is split into two
equal drains of W = 40 um, L = 10 um, so both converters deliver two
copies (a and b) of both complementary output currents, about 5 uA
quiescent and +-2.5 uA at full scale per copy. The adder-subtractor for
the sum (add_sub) takes x and y straight and the one for the difference
takes y crossed. Its inputs are the sources of four common-gate NMOS
devices held at vb by vcg, above four NMOS sinks that remove the V-I
quiescent current plus Ib. The two common-gate drains of each side sum
into one 36 kohm rppd load.

Each squarer is an NMOS pair (W = 1.2 um, L = 6 um) driven with opposite
signals, so the linear terms cancel in its joined drains. Each device
carries about 7.9 uA at typical. In the output stage, PMOS DC sources on
the replica line psq (MQ1 and MQ2) supply about half of each squarer's
quiescent current. The rest of squarer 2's current flows through the
PMOS diode MD2, which is copied 1:1 by MC2 into sq1, where squarer 1
takes its current away again. The difference of the two squarer
currents thus forms at sq1, in one mirror. A PMOS common gate (MCG)
holds sq1 at the level of sq2 and carries that difference, plus a
standing current from MZ, into tin. An NMOS common-source
transimpedance stage (MTIA, L = 0.18 um, 80 uA from a pbias-mirrored
load) with a 115 kohm rppd feedback resistor and about 10 fF across it
turns the current into the output voltage. A long-channel sink (MCENT)
on tin takes the standing current and centres the output at VDD/2. The
stage is inverting, so the output rises with x times y.

5.2 Bias
--------

bias_ref is a beta multiplier with an rppd Rs (3 uA per branch at
typical) and a start-up branch whose detector uses the multiplier's
channel length. Its lines are given in the next table.

=======  ====================================================================
Line     Use
=======  ====================================================================
pbias    PMOS current sources: 1 uA per W = 4 um, L = 2 um finger
nbias    NMOS gate line of the multiplier (1 uA per W = 2 um, L = 2 um finger)
nsink    add_sub sinks: V-I quiescent copy plus Ib = (vdd - Vgs_sq)/(2 R_L)
vcg      add_sub common-gate devices: vb about 0.1 V above the sink Vdsat
psq      output-stage DC sources, a copy of the squarer replica current
ncent    centring sink on tin, set by the centring servo
nc, ncs  servo node and error-amplifier input, joined in spequad
=======  ====================================================================

Ib comes from a replica: an rppd chain of 2.5 R_L (segments matched to
R_L) feeds a diode-connected squarer copy at the squarers' current
density, and 2 Ib is mirrored at 2.5 times its current. R_L times 2 Ib is
then vdd less the squarer Vgs, so the summing nodes sit at the squarer
Vgs over supply, process and temperature. vcg comes from a narrow
common-gate replica above a sink copy held just inside triode.
That copy leaves the replica with a high gain from its gate lines to
vcg, so MPCV and MPCX take pbias through a filter of 230 kohm and 1.5 pF
whose pole sits with that of nsink (45 pF of sink gates). The x signal
that the two lines carry then cancels in the replica, and 0.6 pF of MIM
on vcg takes the coupling from the common-gate devices.

The centring current must be the standing current of MCG plus
(VDD/2 - V_tin)/RF. A servo makes it: a Thevenin source of VDD/2 through
RF (four RF segments) and a copy of MZ feed node nc, and an error
amplifier drives MNCL, a copy of MCENT, until nc sits at the gate level
of MTR, a replica of the TIA device at its current density. ncent carries
about 9 pF of PMOS gate, which sets the servo's phase margin.

5.3 Layout
----------

The core is drawn as one cell from its placed leaves. The sum cell sits
at the origin and the difference cell above it, flipped, so that their
vdd rails form one bar. Each squarer sits just right of its cell, the
output stage to the right of the squarers, and the bias lines rise on
Metal3 from pins at the bottom edge. The leaves use Metal1 and Metal2,
the routing between them Metal2 to Metal4. The squarer pairs are common
centroid, the add_sub sinks, common-gate devices and loads interdigitated
in common-centroid groups with dummies, and MQ1 with MQ2 and MD2 with MC2
interdigitated. The drawn core measures 271.8 um by 96.6 um. Its
figures from the sign-off run of signoff/spequad_core.toml are given in
the next table.

=============================================  =============  ==========
Check                                          Limit          Result
=============================================  =============  ==========
DRC, kit KLayout deck                          no error       0
LVS against leaves and core netlist            match          match
LU.b, farthest N+ from a tie (um), own script  <= 20          10.63
Space beside wide metal less required (um)     >= 0           0.06
x-path bandwidth, extracted core (MHz)         >= 20          31.4 to 37.8
=============================================  =============  ==========

6. What the single supply forced
================================

The low input common mode of 0.2 V is needed because no PMOS pair fits a
tail source at mid-supply at 1.08 V when slow and cold. The inputs must
be level-shifted to it by the driving stage.

Saturation headroom in the adder-subtractor is the tightest constraint.
The summing nodes sit at one squarer Vgs and swing about +-0.18 V at full
scale, while vb must stay above the sink Vdsat. At ff, 1.08 V, 85 C with
wcs passives the common-gate devices keep 68 mV and the sinks 56 mV of
Vds - Vdsat (schematic, signoff/crossings.toml). In the output stage, sq2 sits one PMOS Vsg below the supply
and tin one TIA Vgs above ground, and the output-stage devices between
them keep 71 mV or more (schematic, same run).

The squarers follow the square law only approximately at the overdrive
that this headroom allows. Their fourth-order term is not cancelled by
the quarter-square difference, where it becomes a term in
x y (x^2 + y^2). It sets most of the THD, and the planned model carries
it as a cubic coefficient.

The full-scale output follows the squarer beta, RF and the transimpedance
loop gain, of which only the resistor ratios track. FS spreads from 0.67
of typical at fast to 1.21 of typical at slow (extracted core, section 4).

7. Verification
===============

The testbenches are plain ngspice decks in benches/, run by signoff at
every corner that their rows name. Figures are computed by the Python
package spequad from the waveforms the decks write. The benches are
listed in the next table.

===========  ===============================================  ============================
Bench        Stimulus                                         Figures
===========  ===============================================  ============================
demod        x and y full scale at 250 kHz, 0 and 90 deg;      inphase_mv, inphase_ratio,
             DC points for FS and the quiescent output        quadrature_rejection_db
thd          x a 100 kHz full-scale sine, y full-scale DC     thd_pct
bandwidth    AC into x, y full-scale DC                       bw_mhz
vcg_signal   AC into x, y full-scale DC                       vcg_gain, vcg_peak_mhz
feedthrough  one input at +-FS DC, the other zero             x_pass, y_pass
startup      10 us supply ramp, against the working point     settle_us
supply       as demod at 0 deg                                idd_ua
stability    loop probe between fb and tin                    phase_margin_deg
servo        loop probe between nc and ncs                    phase_margin_deg
bias         operating point at zero input                    replica_density_ratio
margins      nine DC input points                             cg_margin_mv, sink_margin_mv,
                                                              sq_margin_mv, out_margin_mv,
                                                              vi_margin_mv, bias_margin_mv
vi_split     whole channel at zero input, x copies probed      ab_split_pct
rules        drawn GDS of the core and its extraction         lub_distance_um,
                                                              wide_space_margin_um
===========  ===============================================  ============================

The startup bench takes its final values from the operating point at the
full supply and the same corner. That point's reference current must lie
within 0.5 to 2 times the 3 uA design current, and a line that never
enters its 1 % band is reported as the whole 50 us record.

The bias and margins benches probe devices inside the core by name, so
they run in signoff/crossings.toml, which simulates every leaf from its
schematic. spequad.layout_rules measures LU.b and the wide-metal spaces
on the drawn GDS by itself, apart from the kit's deck.

8. Open items
=============

The Verilog-A model and its fault are not built yet. Every open item and
unmet figure is listed in signoff/pending, which CI prints after each
run.
