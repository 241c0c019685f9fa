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
are not drawn. A Verilog-A model (model/spequad.va) carries the transfer,
the loading of the pins and one pole, fitted at each corner from block
testbenches of the transistors.

Every figure below names its source: extracted (the drawn core from its
extraction, with the bias and the V-I converters as schematics),
schematic (every block from its schematic, with estimated wire loads) or
model (the Verilog-A model).

2. Pins
=======

The pins of the top cell spequad are listed in the next table. The
loading figures are those that the model testbench measures at typical
(extracted, in the sign-off run of signoff/spequad.toml).

=====  =========  ===========================================================
Pin    Direction  Function
=====  =========  ===========================================================
vdd    supply     1.08 to 1.32 V, 284 uA at typical
vss    supply     ground
xp     input      electrode signal, positive, 0.2 V common mode, 3.9 pF
xn     input      electrode signal, negative, as xp
yp     input      carrier, positive, as xp
yn     input      carrier, negative, as xp
out    output     demodulated output around VDD/2, 757 ohm, for 2 pF and
                  100 kohm
pd     input      power-down, active high, CMOS levels (section 11)
=====  =========  ===========================================================

The inputs are MOS gates with no DC path. The input capacitance is the
gate capacitance of the V-I pair seen from one pin with differential
drive. The output resistance is that of the closed transimpedance loop at
1 kHz.

3. Operating conditions
=======================

The IP is specified under the conditions below. Every testbench drives
each input pin through 1 kohm and loads out with 2 pF and 100 kohm to
VDD/2.

=============================  ============================================
Quantity                       Value
=============================  ============================================
Supply                         1.08 to 1.32 V
Temperature                    0 to 85 C
Input common mode              0.2 V
Full scale, each input         200 mV peak differential (+-100 mV per pin)
Carrier                        250 kHz sine
=============================  ============================================

The full-scale output FS is the output change with both inputs at
full-scale DC, taken as [V(+,+) - V(+,-) - V(-,+) + V(-,-)]/4 so that
offsets cancel. The in-phase output is the mean output over whole carrier
cycles at 0 degrees less the quiescent output, and it is signed.

4. Electrical characteristics
=============================

4.1 Corners
-----------

The figures in the next table come from one sign-off run of
signoff/spequad.toml (signoff 1.6c, ``signoff run signoff/spequad.toml``,
on the netlists of the present design).
Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs
resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs). signoff marks
the extracted rows as met on the schematic because the bias and the V-I
converters have no layout.

=======================================  ===================  =========  ========  ========  ========
Figure                                   Limit                Source     typical   slow      fast
=======================================  ===================  =========  ========  ========  ========
In-phase output (mV)                     >= 55                extracted  94.3      116.1     62.8
In-phase output over FS                  0.47 to 0.53 (typ.)  extracted  0.510
Full-scale output FS (mV)                                     extracted  185.1     226.0     124.3
Quadrature rejection (dB)                >= 30                extracted  54.5      90.9      59.1
THD, x 100 kHz full scale (%)            <= 2                 extracted  0.81      1.34      0.44
x-path -3 dB bandwidth (MHz)             >= 20                extracted  32.0      28.9      34.6
Supply current (uA)                      <= 300 (typ.)        extracted  283.9
TIA loop phase margin (deg)              >= 45                extracted  55.9      55.3      57.5
Centring servo phase margin (deg)        >= 45                extracted  64.7      67.1      65.0
Start-up after a 10 us ramp (us)         <= 20                extracted  11.7      15.2      10.6
Quiescent output less VDD/2 (mV)         within 50            extracted  -0.3      10.8      -17.8
Quiescent output sigma, 30 samples (mV)  <= 20                extracted  18.3      17.5      16.7
x offset of the model fit (mV)           within 5             extracted  0.000     0.000     0.000
y offset of the model fit (mV)           within 5             extracted  0.000     0.000     0.000
Model against transistors, 8 phases (%)  <= 3 (typ.)          model      0.110     0.239     0.054
x signal on vcg, worst (V/V)             <= 0.025             extracted  0.0048    0.0069    0.0031
Harmonic rejection, 2nd and 3rd (dB)     >= 40                extracted  46.0      41.4      47.8
Power-down current (uA)                  <= 1                 extracted  0.041     0.022     0.47
Wake time from pd falling (us)           <= 20                extracted  4.9       7.7       4.1
=======================================  ===================  =========  ========  ========  ========

The model agreement row is judged at typical, and its figure at slow and
fast is given for information. The x and y offsets are the systematic
offsets of the transfer fitted by the model testbench (section 6) and
hold no mismatch. 10 mV of either offset alone spends the 5 %
feedthrough budget, so half of it is left to mismatch.

Harmonic rejection is the change of the DC output when x is added at
full scale at twice or three times the carrier (0 and 90 degrees) to y
at full scale, against the carrier alone, as a share of the in-phase
output. The worst case is the third harmonic at every corner (90
degrees at slow, 0 degrees at typical and fast). At slow the x^2 term
and a term that x and y form together (design notes, section 7.1)
leave 1.4 dB of margin.

4.2 Mismatch
------------

The mismatch rows use fixed-seed samples of the kit's mismatch models
(extracted, same run). Over 100 samples at slow and at fast, every sample
keeps the 90-degree output at least 30 dB below in-phase (least 39.6 dB
at slow and at fast), against at least 95 of 100. Feedthrough is judged
at slow, 1.08 V, at 0 and 85 C over 100 samples: 100 of 100 samples stay
below 5 % of FS for x and for y at both temperatures, against at least
95 (the worst samples reach 4.19 % for x and 3.78 % for y). The sigma of
the V-I converter a/b copy mismatch is 0.25 % of a copy's full-scale
current over 30 samples at slow, against the 0.5 % line of the
feedthrough budget. Its mean is -0.49 %, the deliberate trim of the
copies (section 8.1). The stretch goals give THD 0.81 % at typical (at
most 1 %, met) and a bandwidth of 28.9 to 34.6 MHz (at least 50 MHz,
missed).

4.3 Crossings
-------------

The rows judged on the schematic at the locked corners and at seven
crossings are given in the next table, from the sign-off run of
signoff/crossings.toml (``signoff run signoff/crossings.toml``). The
crossings are ss at 1.08 V, 85 C (wcs), ff at 1.08 V, 85 C (bcs), ff at
1.32 V, 0 C (bcs), ss at 1.08 V, 0 C with bcs passives, ff at 1.32 V,
85 C with wcs passives, and ff at 1.08 V, 85 C and 0 C with wcs passives.

==============================================  ============  ======================
Figure (schematic)                              Limit         Least to greatest
==============================================  ============  ======================
In-phase output (mV)                            >= 55         63.1 to 132.9
Quadrature rejection (dB)                       >= 30         48.8 to 64.6
Quiescent output less VDD/2 (mV)                within 50     -18.6 to 11.8
x-path -3 dB bandwidth (MHz)                    >= 25         27.0 to 36.3
TIA loop phase margin (deg)                     >= 45         55.7 to 61.5
Centring servo phase margin (deg)               >= 45         61.2 to 69.3
Start-up after a 10 us ramp (us)                <= 20         10.6 to 15.2
Wake time from pd falling, spequad (us)         <= 20         4.0 to 7.6
Wake time from pd falling, spequad_iq (us)      <= 20         6.3 to 10.1
Replica over squarer density                    0.9 to 1.1    0.914 to 1.073
Common-gate Vds - Vdsat, least (mV)             >= 50         69.9
Sink Vds - Vdsat, least (mV)                    >= 50         53.0
Squarer Vds - Vdsat, least (mV)                 >= 50         130.6
Output stage Vds - Vdsat, least (mV)            >= 50         70.2
V-I converter Vds - Vdsat, least (mV)           >= 50         92.7
Centring servo Vds - Vdsat, least (mV)          >= 50         74.8
Pair phase error, fast_cold only (deg)          within 1      -0.86
Quiescent output sigma, fast_cold only (mV)     <= 20         21.5
==============================================  ============  ======================

At ff, 1.32 V, 0 C with bcs passives (fast_cold) the quiescent output
sigma over 30 samples is 21.5 mV on the schematic, above the 20 mV
held at the locked corners, and it is kept as an own row of
crossings.toml. The replica sets 10.7 uA in each squarer device there
against 7.9 uA at typical, and the squarer, sink and mirror errors grow
with that current. The sinks (1800 um2) and squarers (10.8 um2) were
enlarged for it, which lowers the sigma by about a tenth (21.2 mV rms
over three seeds of 100 samples). The rest comes mostly from the
squarers, the mirror and the loads, whose area costs x bandwidth, so the
row is listed as open in signoff/pending.

4.4 Noise
---------

The input-referred noise of the x path is taken from an ngspice .noise
run with y at full-scale DC and x at zero, at typical (extracted, noise
bench of signoff/spequad.toml). It is a small-signal estimate. The
multiplier is linearised at one DC value of y, so the noise that a
moving carrier folds from its harmonics is not included, and ngspice has
no periodic noise analysis to add it.

================================================  =========
Figure (extracted, typical)                       Value
================================================  =========
Input noise density at 250 kHz (nV/rtHz)          849
Input noise, 1 kHz to 10 MHz (uV rms)             2519
Output noise, 1 kHz to 10 MHz (uV rms)            2457
Share of output noise power from rppd (%)         5.1
================================================  =========

The own row rppd_noise requires at least 1 % of the output noise power
from the rppd resistors, so that their noise is known to be modelled.
Of the device noise power in the run of the design before power-down,
the core gave 75 %, the x and y V-I converters 11 % and 12 %, and the
bias 2.5 %. The pair devices of the V-I converters were the largest
single generators (2 to 4.7 % each).
The y converter adds noise although x is zero, because each pair side is
split into two copies (a and b) whose noise is not correlated, so the
noise of one copy reaches one squarer only and the quarter-square
difference does not cancel it.

5. Typical curves
=================

The curves below are plotted by ``make plots`` and ``make records``.
Each caption names the run that made it.

.. figure:: figures/phase_sweep.png

   Demodulated output against the phase of x to y, both inputs at full
   scale at 250 kHz, typical. Line: model, 64 phases (``make
   phase-sweep``). Dots: transistors, extracted core, the eight phases of
   the model testbench.

.. figure:: figures/dc_transfer.png

   DC transfer at typical. Lines: model, a 41 by 41 grid (``make
   linearity``). Dots: transistors, extracted core, the 21 by 21 grid of
   the model testbench.

.. figure:: figures/bandwidth.png

   x-path response with y at full-scale DC, normalised to 10 kHz. Solid:
   extracted core, sign-off run of signoff/spequad.toml. Dashed:
   schematic, ``signoff sim signoff/spequad.toml bandwidth --schematic``
   (``make plots``). The -3 dB frequency is 33.7, 30.9 and 36.2 MHz on
   the schematic against 32.0, 28.9 and 34.6 MHz extracted at typical,
   slow and fast. The response rises about 1.6 dB near 18 MHz, because
   the gate capacitance of the V-I pair bypasses the pair's own source
   resistance.

.. figure:: figures/thd_amplitude.png

   THD against the amplitude of x (100 kHz, y at full-scale DC).
   Transistors with the extracted core at the three corners (``make
   thd-amplitude``), and the model at typical (``make spectrum``).

.. figure:: figures/spectrum.png

   Spectrum of the output on the model, x a full-scale 100 kHz sine for
   200 cycles, y at full-scale DC, typical (``make spectrum``).

.. figure:: figures/demod.png

   Output with both inputs at full scale, carrier at 0 and 90 degrees,
   typical, extracted core (sign-off run of signoff/spequad.toml).

.. figure:: figures/startup.png

   Reference current after a 10 us supply ramp at the three corners,
   extracted core (sign-off run of signoff/spequad.toml).

.. figure:: figures/core_layout.png

   The drawn core spequad_core, 391.4 um by 96.6 um (``make plots``).

6. Behavioural model
====================

6.1 Equation
------------

model/spequad.va has the pins of spequad. With x = V(xp, xn) and
y = V(yp, yn), its output is

   out = Vq + K (x - ox) (y - oy) (1 + c3 (x^2 + y^2))

through one pole fp, driven from an output resistance rout. Each input
pin has cin and rin to vss, and the model draws idd from vdd. It uses
continuous-time constructs only. The Makefile compiles it with OpenVAF
into build/model/spequad.osdi (``make model``), and signoff loads it in
every simulation of signoff/spequad.toml.

6.2 Fit
-------

The model testbench (bench model of signoff/spequad.toml, ``python3 -m
spequad.model bench``) runs at the corner that signoff gives it, on the
transistors of that corner: a DC grid of 21 by 21 points over full scale
of x and y, an AC run on x with y at full-scale DC, and an AC run of the
output impedance. K, ox, oy, Vq and c3 are fitted to the grid by least
squares (scipy), after the grid is corrected for the 100 kohm load with
the measured output resistance. fp is the -3 dB frequency of the response
from the pins to out, and cin comes from the admittance of xp below
1 MHz. The model then runs beside the transistors at eight carrier
phases with both inputs at full scale, and max_error_pct is the worst
difference of the demodulated outputs as a share of FS. The fitted
parameters are given in the next table (extracted, sign-off run of
signoff/spequad.toml).

=====================================  ==========  ==========  ==========
Parameter                              typical     slow        fast
=====================================  ==========  ==========  ==========
K (1/V)                                4.944       6.279       3.229
Vq (mV)                                600.1       551.5       642.2
ox (mV)                                0.000       0.000       0.000
oy (mV)                                0.000       0.000       0.000
c3 (1/V^2)                             -0.710      -1.149      -0.392
fp (MHz)                               34.7        31.0        38.3
cin (pF)                               3.90        3.78        4.02
rout (ohm)                             757         855         656
idd (uA)                               284.3       211.0       388.1
Fit residual, worst (% of FS)          0.62        0.54        0.38
x-path delay at 250 kHz (ns)           54.4        58.6        51.1
Model against transistors (% of FS)    0.110       0.239       0.054
=====================================  ==========  ==========  ==========


rin is left at 1 Tohm, since the inputs are gates. The model does not
carry the delay of the x path. From the pins, the transistors lag about
54 ns at 250 kHz, far more than the 4.6 ns of a pole at 34.7 MHz. The
lag is already present at the inputs of the adder-subtractors, 14.5
degrees at 1 MHz while the magnitude there is flat within 1 %
(schematic, typical, development testbench benches/dev/x_lag.sp). x and
y lag alike, so the demodulated output does not depend on it, as the
agreement at eight phases shows. A system model that needs the absolute
phase of out must add that delay.

6.3 Records on the model
------------------------

The records too long for CI run on the model, fitted at typical, as make
targets. Each writes a table in doc/records and a plot in doc/figures.
Their results are given in the next table.

========================================================  =================  ===================
Record                                                    Target             Result
========================================================  =================  ===================
Phase sweep, 64 phases, in-phase output over FS           make phase-sweep   0.508
Phase sweep, 90-degree output over FS                     make phase-sweep   -0.00002
DC grid 41 by 41, refit of the model, worst (% of FS)     make linearity     0.018
DC grid, departure from a line in x at y = FS (% of FS)   make linearity     1.13
Spectrum, THD at 50 / 100 / 150 mV of x (%)               make spectrum      0.046 / 0.18 / 0.42
Spectrum, THD at 200 / 250 / 300 mV of x (%)              make spectrum      0.75 / 1.18 / 1.73
========================================================  =================  ===================


On the transistors (extracted core, ``make thd-amplitude``) THD at
typical is 0.085, 0.23, 0.46, 0.81, 1.29 and 1.96 % at 50 to 300 mV of
x, so the model falls short by 0.04 points at 50 mV, where the even term
that it leaves out dominates, and by 0.05 to 0.23 points above. At slow
the transistors exceed the 2 % of the THD row above full scale (2.21 %
at 250 mV and 3.48 % at 300 mV), and they stay within it at full scale
at every corner. At 90 degrees the model's output is 0.002 % of FS from
its quiescent output, which gives quadrature rejection on the model of
88 dB against 54.5 dB on the transistors. The model holds no mismatch
and no difference between the x and y paths, so it cannot stand in for
the transistors in a quadrature figure.

7. What the single supply forced
================================

7.1 Input common mode
---------------------

The inputs sit at 0.2 V common mode because no PMOS pair fits a tail
source at mid-supply at 1.08 V when slow and cold. With the pair gates
at 0.2 V, the tail sources keep 92 mV of Vds - Vdsat or more at every
crossing (schematic, signoff/crossings.toml). The driving stage must
level-shift the electrode signal and the carrier to 0.2 V.

7.2 Saturation headroom
-----------------------

Saturation headroom in the adder-subtractor is the tightest constraint.
The summing nodes sit at one squarer Vgs and swing about +-0.18 V at full
scale, while vb must stay above the sink Vdsat. At ff, 1.08 V, 85 C with
wcs passives the common-gate devices keep 70 mV and the sinks 53 mV of
Vds - Vdsat (schematic, signoff/crossings.toml). In the output stage, sq2
sits one PMOS Vsg below the supply and tin one TIA Vgs above ground, and
the output-stage devices between them keep 70 mV or more (schematic, same
run). The full-scale output follows the squarer beta, RF and the
transimpedance loop gain, of which only the resistor ratios track, so FS
spreads from 0.67 of typical at fast to 1.22 of typical at slow
(extracted, section 4.1).

7.3 Fourth-order term
---------------------

The squarers follow the square law only approximately at the overdrive
that this headroom allows. Each squarer pair cancels its odd terms, so
its next term is of fourth order in its drive, and the quarter-square
difference turns it into (x + y)^4 - (x - y)^4 = 8 x y (x^2 + y^2). The
model carries that term as c3, with c3 = -0.710 /V^2 at typical. It
sets most of the THD (0.75 % on the model against 0.81 % on the
transistors at full scale, typical).

The model neglects the other terms of fourth order and the even terms of
second order. A polynomial of fourth order in x and y fitted to the
transistors' DC grid at typical (extracted, the grid of the model
testbench in the sign-off run of signoff/spequad.toml, as ``make
linearity`` reads it) gives their size at full scale as a share of FS in
the next table.

================================================  =======================
Term left out of the model                        At full scale (% of FS)
================================================  =======================
x^2 y^2 (fourth order)                            0.41
x^4 and y^4 (fourth order)                        0.02
x^3 y against x y^3, unequal part (fourth order)  0.00
x^2 and y^2 (second order)                        0.22
================================================  =======================

The x^2 y^2 term is the neglected fourth-order term. It has the form
(x y)^2 of an even-order curvature that acts on the product after the
squarers, while x^2 and y^2 remain where the two squarer paths differ in
gain. All three are even in x, so they add a second harmonic in the x
path that the model does not show: at 50 mV of x the transistors give
0.085 % THD against 0.046 % on the model (section 6.3). Along one y line
the transistors depart up to 1.42 % of FS from a straight line in x,
against 1.13 % on the model (``make linearity``). The demodulated
outputs still agree within 0.110 % of FS at eight phases, which bounds
what these terms add to the main figure.

8. Circuit
==========

8.1 Signal path
---------------

Each V-I converter (vi_conv) is a PMOS pair with rppd degeneration
between two 10 uA tail sources. Each side of the pair is split into two
drains of L = 10 um, so both converters deliver two copies (a and b) of
both complementary output currents, about 5 uA quiescent and +-2.5 uA
at full scale per copy. The b drains (W = 40.08 um) are 0.4 % wider than
the a drains (W = 39.92 um). The b copies feed the difference and so
squarer 2, whose path loses 1.3 % (typical) to 1.6 % (slow) more gain
than squarer 1's in the output stage, and the wider drains make up about
0.6 % of it. The even term and the phase error of the demodulator pair
fall with it. The adder-subtractor for the sum (add_sub) takes x and y
straight and the one for the difference takes y crossed. Its inputs are
the sources of four common-gate NMOS devices held at vb by vcg, above
four NMOS sinks that remove the V-I quiescent current plus Ib. The two
common-gate drains of each side sum into one 36 kohm rppd load. The
sinks (W = 120 um, L = 15 um) are large for the offset of the quiescent
output, and their sources meet on foot, the power-down switch of the
core.

Each squarer is an NMOS pair (W = 1.47 um, L = 7.35 um) driven with opposite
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

8.2 Bias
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
vcg. Its gate is therefore nsb, from a second copy of the nsink branch
that drives no other gate, so vcg does not wait for the heavily loaded
nsink at start-up. The replica and the nsb branch take pbias through a
filter of 230 kohm and 1.5 pF, and MPCV and MPCX through one more
115 kohm and 0.3 pF, which matches the pole of nsb near 2 MHz. The x
signal that the lines carry then cancels in the replica, and 0.6 pF of
MIM on vcg takes the coupling from the common-gate devices.

The centring current must be the standing current of MCG plus
(VDD/2 - V_tin)/RF. A servo makes it: a Thevenin source of VDD/2 through
RF (four RF segments) and a copy of MZ feed node nc, and an error
amplifier drives MNCL, a copy of MCENT, until nc sits at the gate level
of MTR, a replica of the TIA device at its current density. ncent carries
about 6 pF of NMOS gate to vss (MCN), which sets the servo's phase
margin.

8.3 Layout
----------

The core is drawn as one cell from its placed leaves. The sum cell sits
at the origin and the difference cell above it, flipped, so that their
vdd rails form one bar. Each squarer sits just right of its cell, the
output stage to the right of the squarers, and the bias lines rise on
Metal3 from pins at the bottom edge. The leaves use Metal1 and Metal2,
the routing between them Metal2 to Metal4. The squarer pairs are common
centroid, the add_sub sinks, common-gate devices and loads interdigitated
in common-centroid groups with dummies, and MQ1 with MQ2 and MD2 with MC2
interdigitated. The power-down devices sit in a strip under out_stage,
and the sink sources of both cells meet on a Metal5 trunk to MSF. The
drawn core measures 391.4 um by 96.6 um. Its
figures from the sign-off run of signoff/spequad_core.toml are given in
the next table.

=============================================  =============  ==========
Check                                          Limit          Result
=============================================  =============  ==========
DRC, kit KLayout deck                          no error       0
LVS against leaves and core netlist            match          match
LU.b, farthest N+ from a tie (um), own script  <= 20          10.63
Space beside wide metal less required (um)     >= 0           0.06
x-path bandwidth, extracted core (MHz)         >= 20          28.9 to 34.6
=============================================  =============  ==========

9. Verification
===============

The testbenches are plain ngspice decks in benches/, run by signoff at
every corner that their rows name. Figures are computed by the Python
package spequad from the waveforms the decks write. The benches are
listed in the next table.

===========  ==============================================  ==============================
Bench        Stimulus                                        Figures
===========  ==============================================  ==============================
demod        x and y full scale at 250 kHz, 0 and 90 deg,    inphase_mv, inphase_ratio,
             DC points for FS and the quiescent output       quadrature_rejection_db
thd          x a 100 kHz full-scale sine, y full-scale DC    thd_pct
bandwidth    AC into x, y full-scale DC                      bw_mhz
vcg_signal   AC into x, y full-scale DC                      vcg_gain, vcg_peak_mhz
feedthrough  one input at +-FS DC, the other zero            x_pass, y_pass
startup      10 us supply ramp, against the working point    settle_us
supply       as demod at 0 deg                               idd_ua
stability    loop probe between fb and tin                   phase_margin_deg
servo        loop probe between nc and ncs                   phase_margin_deg
bias         operating point at zero input                   replica_density_ratio
margins      nine DC input points                            cg_margin_mv, sink_margin_mv,
                                                             sq_margin_mv, out_margin_mv,
                                                             vi_margin_mv, bias_margin_mv
vi_split     whole channel at zero input, x copies probed    ab_split_pct
rules        drawn GDS of the core and its extraction        lub_distance_um,
                                                             wide_space_margin_um
noise        .noise of the x path, y full-scale DC           in_density_nv, rppd_share_pct
model        DC grid, AC of x and of out, 8 phases on        max_error_pct, k_per_v, ox_mv,
             the model and on the transistors                oy_mv, c3_per_v2, pole_mhz
harmonic     x full scale at 2 and 3 times the carrier,      harmonic_rejection_db
             0 and 90 deg, y full scale, against y alone
quiescent    operating point at zero input                   quiescent_offset_mv
iq_demod     pair, x full scale at 0, 45, 90 and 135 deg     inphase_mv, quadrature_rejection_db,
             against yi and yq at full scale                 phase_error_deg
iq_balance   pair, DC points of each channel, the other      gain_balance_pct
             carrier at zero
crosstalk    pair, x full scale, yq zero, yi off and on      crosstalk_pct
iq_model     as model, for each channel of the pair          max_error_pct
wake         pd high, low, high for 20 us, low, a 300 ns     pd_current_ua, wake_us
             pulse, against the working point
wake_iq      as wake, on the pair                            pd_current_ua, wake_us
===========  ==============================================  ==============================

The startup and wake benches take their final values from the operating
point at the full supply and the same corner, with pd low. That point's reference current must lie
within 0.5 to 2 times the 3 uA design current, and a line that never
enters its 1 % band is reported as the whole 50 us record.

The bias and margins benches probe devices inside the core by name, so
they run in signoff/crossings.toml, which simulates every leaf from its
schematic. spequad.layout_rules measures LU.b and the wide-metal spaces
on the drawn GDS by itself, apart from the kit's deck.

The model testbench is a command of signoff/spequad.toml (``python3 -m
spequad.model bench``) that writes its own decks from benches/model and
runs ngspice on the netlists that signoff gives it. Its fit is tested in
tests/test_fit.py on synthetic grids of known K, offsets and c3, and on
truncated and garbled records, which must fail.

Three circuit faults are planted in copies of the project by signoff. A
start-up detector wired to pbias must fail the startup row, and a V-I
tail source drawn with seven fingers instead of eight must fail the
x_offset row through the fitted model (9.4 to 16.2 mV at the three
corners, against within 5 mV). A start-up pull-up whose gate is wired to
pdb instead of pdr is off whenever the channel runs, so the reference
does not restart after a power-down and the wake row fails (29.9 us at
typical and slow, where only leakage lifts the injector gate). Two layout faults are planted in
signoff/spequad_core.toml. In the pair, the Q channel's y converter
wired to the in-phase carrier pins must fail the gain_balance row, since
with yi at zero that channel then gives no full-scale output (-100 % at
the three corners).

The benches of the pair (signoff/spequad_iq.toml) probe labelled nets
of spequad_iq and the reference current of bias_ref, which stays a
schematic there, as it does for the wake bench of spequad. The pair's stability rows are those of its servo. Each
channel's transimpedance loop sees the same load as spequad's and was
not opened again in the pair.

10. Demodulator pair
====================

10.1 Description
----------------

spequad_iq (spice/spequad_iq.spice) gives both products that a
bioimpedance channel needs: the electrode signal in phase with the
carrier (resistance) and in quadrature (reactance). It holds two copies
of the signal path of spequad, I and Q, each with its own x converter,
y converter and drawn core, and one bias_ref for both. The electrode
pins drive both x converters. The carriers come from outside, yi the
sine and yq the cosine. Because both gains follow one reference current,
their ratio depends only on the mismatch inside each channel, and on
gradients between the channels once the pair is drawn. The bias lines
carry twice the load of spequad's (nsink about 96 pF), which is why
bias_ref gives its vcg replica its own copy of the nsink branch
(section 8.2).

The pins are given in the next table, with the loading that the I/Q
model testbench measures at typical (extracted cores).

=====  =========  ===========================================================
Pin    Direction  Function
=====  =========  ===========================================================
vdd    supply     1.08 to 1.32 V, 498 uA at typical
vss    supply     ground
xp     input      electrode signal, positive, 0.2 V common mode, 7.8 pF
xn     input      electrode signal, negative, as xp
yip    input      in-phase (sine) carrier, positive, 0.2 V common mode,
                  3.9 pF
yin    input      in-phase carrier, negative, as yip
yqp    input      quadrature (cosine) carrier, positive, as yip
yqn    input      quadrature carrier, negative, as yip
outi   output     in-phase output around VDD/2, 757 ohm, for 2 pF and
                  100 kohm
outq   output     quadrature output, as outi
pd     input      power-down of both channels, as pd of spequad
=====  =========  ===========================================================

The x pins carry two V-I pairs and the carrier pins one, so through a
1 kohm source x lags the carriers by about 0.36 degrees at 250 kHz. The
lag is the same in both channels, so it turns the measured angle
atan2(Q, I) and leaves the magnitude. A source impedance other than
1 kohm scales it.

10.2 Characteristics
--------------------

The figures in the next table come from one sign-off run of
signoff/spequad_iq.toml (signoff 1.6c, ``signoff run
signoff/spequad_iq.toml``, on the netlists of the present design), with
both cores extracted and the bias and the V-I converters as schematics.
The rows are the project's own. In-phase outputs are taken against each
channel's own carrier, the phase error as atan2(Q, I) less the applied
phase of x, and the gain balance as the full-scale output of Q over
that of I, less one, from DC points.

=========================================  =============  ========  ========  ========
Figure (extracted)                         Limit          typical   slow      fast
=========================================  =============  ========  ========  ========
In-phase output, I (mV)                    >= 55          94.4      116.4     62.8
In-phase output, Q (mV)                    >= 55          94.4      116.2     62.8
Quadrature rejection, I (dB)               >= 30          40.5      41.3      41.9
Quadrature rejection, Q (dB)               >= 30          49.9      47.3      46.5
Phase error at 45 deg (deg)                within 1       -0.37     -0.39     -0.37
Phase error at 135 deg (deg)               within 1       -0.69     -0.55     -0.57
Gain balance (%)                           within 0.2     0.000     0.000     0.000
Crosstalk into Q (% of in-phase)           <= 1           0.0000    0.0002    0.0002
Supply current (uA)                        <= 540 (typ.)  497.8
Start-up after a 10 us ramp (us)           <= 20          14.1      17.4      12.6
x signal on vcg, worst (V/V)               <= 0.025       0.0068    0.0103    0.0041
Centring servo phase margin (deg)          >= 45          68.6      70.6      68.9
Power-down current (uA)                    <= 1           0.081     0.043     0.83
Wake time from pd falling (us)             <= 20          7.6       10.2      6.9
=========================================  =============  ========  ========  ========

The two channels differ in quadrature rejection with no mismatch,
because x lags both carriers alike. The I output at 90 degrees and the
Q output at 0 degrees hold that lag with opposite signs, on top of the
same even-term DC (about 0.37 mV at typical), so one residual adds and
the other cancels. The same even term turns the angle at 135 degrees by
about 0.3 degrees beyond the lag of 0.37 degrees, and at 45 degrees not
at all. The iq_demod bench prints the two parts (phase_lag_135_deg and
phase_even_135_deg).

Crosstalk is the change of the Q output's DC when yi goes from zero to
full scale, with x at full scale at 250 kHz and yq at zero. It is the
difference of two runs, so the Q channel's own even terms drop out and
only coupling through the shared lines and the supply is left. Without
mismatch that coupling is below 1 uV.

10.3 Gain balance over mismatch
-------------------------------

Over 30 fixed-seed mismatch samples (same run, extracted cores), the
gain balance has a sigma of 0.58 % at slow and 0.56 % at fast, against
at most 1 %. The full-scale output of one channel spreads more (sigma
2.1 % at slow and 1.2 % at fast), because the reference current sets
both gains, and its share cancels in the ratio. The quiescent outputs
of the two channels spread independently (sigma 17.5 and 12.9 mV at
slow).

10.4 Model
----------

The I/Q model is two instances of the Verilog-A model of section 6 on
shared x pins, each with the parameters fitted to its own channel on the
pair's transistors at the run's corner (``python3 -m spequad.model
iq-bench``, bench iq_model). At typical (same run, extracted cores) the
model lies within 0.081 % of FS of the transistors at eight phases on
outi and 0.060 % on outq, against at most 3 %. The fits of the two
channels agree to four digits: K 4.943 /V, c3 -0.710 /V2, pole
35.7 MHz, 3.92 pF on each pin of each channel and 757 ohm at each
output.

.. figure:: figures/iq_sweep.png

   Magnitude sqrt(I^2 + Q^2) and angle atan2(Q, I) less the applied
   phase of x against that phase, x, yi and yq at full scale at
   250 kHz, typical. Line: I/Q model, 64 phases (``make iq-sweep``).
   Dots: transistors with extracted cores, the eight phases of the
   iq_model bench.

The model carries the lag of x in its pin capacitances, so its angle is
a flat -0.36 degrees. The transistors swing about it by up to 0.3
degrees, because the even-term DC, which the model folds into its
quiescent output, adds a fixed vector to (I, Q).

10.5 Crossings
--------------

The pair's start-up, servo and demodulation benches were run once on the
schematic at the seven crossings of signoff/crossings.toml (``signoff
sim signoff/crossings.toml startup_iq servo_iq iq_demod --corner ...
--samples 0``, as ``make crossings`` runs them). Start-up lies within
12.0 to 16.9 us, the servo keeps 65.5 to 72.5 degrees, the in-phase
output is 63.1 mV or more and the quadrature rejection 38.9 dB or more.
The worse phase error of 45 and 135 degrees lies between -0.38 and
-0.86 degrees, the most at ff, 1.32 V, 0 C with bcs passives. Before
the V-I copies were trimmed it reached -1.04 degrees there, so that case
is kept as the own row phase_error_fast_cold of crossings.toml.

11. Power-down
==============

11.1 Operation
--------------

pd stops the whole IP (spequad and spequad_iq alike). It is active high
and needs CMOS levels only, because bias_ref and each core restore it
with two inverters of their own, whose threshold lies near 0.4 V. Every
testbench drives pd through 1 kohm at 10 % of vdd for low and 90 % of
vdd for high, with 10 ns edges.

In power-down bias_ref holds its lines off and opens the replica chain
and the servo divider at their tops, and each core opens the common
source of its mirror, the sources of its eight sinks, and RF. out then
rests at the level of its load (VDD/2 for the specified 100 kohm and
2 pF), and draws no current from it beyond the leakage given below.
When pd falls, the start-up branch starts the reference as after a
supply ramp, and the centring servo brings ncent up from vss. out dips
to near vss for about 2 us during the wake and rises by up to 0.17 V for
less than 1 us when pd rises (figure below).

.. figure:: figures/wake.png

   Reference current and out through the pd cycles of the wake
   testbench at the three corners, extracted core (sign-off run of
   signoff/spequad.toml, ``make plots``).

11.2 Characteristics
--------------------

The figures in the next table come from the sign-off runs of
signoff/spequad.toml and signoff/spequad_iq.toml (cores extracted, the
bias and the V-I converters as schematics). The power-down current is
the mean current from vdd, plus any current that the outputs draw from
their load, over the last 5 us of a 20 us power-down entered from
operation. The wake time runs from pd falling until the reference
current and every bias line are within 1 % of their working values and
each output within 1 % of its full-scale output of its working value,
the worst of two long power-downs and a 300 ns pulse.

=========================================  ===========  ========  ========  ========
Figure (extracted)                         Limit        typical   slow      fast
=========================================  ===========  ========  ========  ========
spequad, power-down current (uA)           <= 1         0.041  0.022  0.47
spequad, wake time (us)                    <= 20        4.9  7.7  4.1
spequad_iq, power-down current (uA)        <= 1         0.081  0.043  0.83
spequad_iq, wake time (us)                 <= 20        7.6  10.2  6.9
=========================================  ===========  ========  ========  ========

At fast most of the power-down current of a channel is gate tunnelling
of the four squarer devices, whose gates R_L holds at vdd (about
0.12 uA), the drain leakage of MTIA from the load (about 0.12 uA), MSW
(0.07 uA) and the input inverter. On the schematic at the seven
crossings of signoff/crossings.toml the wake time is 4.0 to 7.6 us for spequad
and 6.3 to 10.1 us for the pair (sign-off run of crossings.toml). The switches
cost no row its margin, and their drops in operation are 3.6 mV or less
(design notes, section 8.2).

11.3 Duty cycle
---------------

A channel that measures for 10 ms in every second draws on average
0.01 times its supply current plus 0.99 times its power-down current:
2.88 uA for spequad and 5.06 uA for spequad_iq at typical, from the
figures above and the supply current of sections 4.1 and 10.2. The
current during a wake is part of the 10 ms. The output is valid once
the wake time has passed, so a measurement should start 11 us
after pd falls.

12. Open items
==============

signoff/pending lists every open item, and CI prints it after each run.
One measured miss stands. The quiescent output sigma at ff, 1.32 V, 0 C
with bcs passives is 21.5 mV over 30 samples on the schematic, against
the 20 mV held at the locked corners (section 4.3). Eleven attempts are
recorded in the design notes, and the last, larger sinks and squarers,
is built. The kit's KLayout deck checks the space beside wide metal
only between a wide line and a narrower one, so that item stands as a
'tool:' row, and the project's own measurement of LU.b and of that
space (section 8.3) stands in for it. The layout of the V-I converters,
the bias reference and both tops is not built yet and stands on the
list as such.
