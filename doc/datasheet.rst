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
out    output     demodulated output around VDD/2, 737 ohm, for 2 pF and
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
In-phase output (mV)                     >= 55                extracted  94.2      117.6     61.6
In-phase output over FS                  0.47 to 0.53 (typ.)  extracted  0.507
Full-scale output FS (mV)                                     extracted  185.7     230.1     122.5
Quadrature rejection (dB)                >= 30                extracted  41.0      41.4      38.9
THD, x 100 kHz full scale (%)            <= 2                 extracted  0.77      1.26      0.41
x-path -3 dB bandwidth (MHz)             >= 20                extracted  32.2      29.0      35.1
Supply current (uA)                      <= 300 (typ.)        extracted  295.4
TIA loop phase margin (deg)              >= 45                extracted  63.4      62.7      63.8
Centring servo phase margin (deg)        >= 45                extracted  65.1      67.5      65.4
Start-up after a 10 us ramp (us)         <= 20                extracted  11.0      14.0      10.6
Quiescent output less VDD/2 (mV)         within 50            extracted  -6.6      1.4       -20.8
Quiescent output sigma, 30 samples (mV)  <= 20                extracted  17.6      17.2      16.1
x offset of the model fit (mV)           within 5             extracted  0.000     0.000     0.000
y offset of the model fit (mV)           within 5             extracted  0.000     0.000     0.000
Model against transistors, 8 phases (%)  <= 3 (typ.)          model      0.490     0.504     0.506
x signal on vcg, worst (V/V)             <= 0.025             extracted  0.0006    0.0007    0.0006
Harmonic rejection, worst phase (dB)     >= 40                extracted  46.1      43.4      53.1
Harmonic error, mean + 3 sigma (%)       <= 1, 30 samples     extracted            1.21      0.71
Power-down current (uA)                  <= 1                 extracted  0.034     0.018     0.48
Wake time from pd falling (us)           <= 20                extracted  4.0       6.4       3.7
=======================================  ===================  =========  ========  ========  ========

The model agreement row is judged at typical, and its figure at slow and
fast is given for information. The x and y offsets are the systematic
offsets of the transfer fitted by the model testbench (section 6) and
hold no mismatch. 10 mV of either offset alone spends the 5 %
feedthrough budget, so half of it is left to mismatch.

Harmonic rejection is judged at the worst phase of the electrode
harmonic (section 4.5).

4.2 Mismatch
------------

The mismatch rows use fixed-seed samples of the kit's mismatch models
(extracted, same run). Over 100 samples at slow and at fast, every sample
keeps the 90-degree output at least 30 dB below in-phase (least 35.1 dB
at slow and 33.8 dB at fast), against at least 95 of 100. Feedthrough is
judged at slow, 1.08 V, at 0 and 85 C over 100 samples: 100 of 100
samples stay below 5 % of FS for x and for y at both temperatures,
against at least 95 (the worst samples reach 4.76 % for x and 3.47 %
for y). The sigma of the V-I converter a/b copy mismatch is 0.25 % of a
copy's full-scale current over 30 samples at slow, against the 0.5 %
line of the feedthrough budget, and its mean is 0.06 %. The worst-phase
harmonic error is judged over 30 samples at slow and fast (section 4.5).
The stretch goals give THD 0.77 % at typical (at most 1 %, met) and a
bandwidth of 29.0 to 35.1 MHz (at least 50 MHz, missed).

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
In-phase output (mV)                            >= 55         61.8 to 133.8
Quadrature rejection (dB)                       >= 30         37.2 to 42.8
Quiescent output less VDD/2 (mV)                within 50     -20.8 to 1.7
x-path -3 dB bandwidth (MHz)                    >= 25         26.7 to 36.5
TIA loop phase margin (deg)                     >= 45         60.2 to 67.3
Centring servo phase margin (deg)               >= 45         61.5 to 69.7
Start-up after a 10 us ramp (us)                <= 20         10.5 to 13.9
Wake time from pd falling, spequad (us)         <= 20         3.3 to 6.4
Wake time from pd falling, spequad_iq (us)      <= 20         4.7 to 8.2
Replica over squarer density                    0.9 to 1.1    0.920 to 1.062
Common-gate Vds - Vdsat, least (mV)             >= 50         77.6
Sink Vds - Vdsat, least (mV)                    >= 50         53.6
Squarer Vds - Vdsat, least (mV)                 >= 50         125.1
Output stage Vds - Vdsat, least (mV)            >= 50         73.3
V-I converter Vds - Vdsat, least (mV)           >= 50         77.2
Centring servo Vds - Vdsat, least (mV)          >= 50         74.8
Pair phase error, fast_cold only (deg)          within 1      0.14
Quiescent output sigma, fast_cold only (mV)     <= 20         20.8
==============================================  ============  ======================

At ff, 1.32 V, 0 C with bcs passives (fast_cold) the quiescent output
sigma over 30 samples is 20.8 mV on the schematic, above the 20 mV
held at the locked corners, and it is kept as an own row of
crossings.toml. The replica sets 10.7 uA in each squarer device there
against 7.9 uA at typical, and the squarer, sink and mirror errors grow
with that current. The sinks (1800 um2) and squarers (10.8 um2) were
enlarged for it, which lowered the sigma by about a tenth. The rest
comes mostly from the squarers, the mirror and the loads, whose area
costs x bandwidth, so the row is listed as open in signoff/pending.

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
Input noise density at 250 kHz (nV/rtHz)          875
Input noise, 1 kHz to 10 MHz (uV rms)             2611
Output noise, 1 kHz to 10 MHz (uV rms)            2550
Share of output noise power from rppd (%)         4.8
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

4.5 Harmonic rejection
----------------------

The electrode's harmonics reach x at any phase to the carrier. With x at
full scale at three times the carrier and phase phi, and y at full
scale, the DC output moves by E + A cos(phi) + B sin(phi), and at twice
the carrier by E2 + A2 sin(phi). E is the even part (x^2 through the
gain difference of the two squarer paths, and x^2 y^2), A the odd part
(x y^3, mostly the third harmonic of the carrier current) and B its
quadrature part. The harmonic bench measures x at 0, 90, 180 and 270
degrees at three times the carrier and at 0 and 90 degrees at twice,
against the carrier alone, and the row takes the worst phase of the
fitted parts, |E| + sqrt(A^2 + B^2). The figures in the next table come
from the harmonic bench on the extracted core (``signoff sim
signoff/spequad.toml harmonic --corner typical,slow,fast``, on the
netlists of the present design).

==========================================  =========  ========  ========  ========
Figure (extracted)                          Limit      typical   slow      fast
==========================================  =========  ========  ========  ========
In-phase output (mV)                                   94.15     117.57    61.59
E, even part, third harmonic (mV)                      +0.130    +0.096    -0.010
A, odd part (mV)                                       +0.333    +0.694    +0.123
B, odd part in quadrature (mV)                         +0.057    +0.091    +0.027
Worst phase of the third harmonic (deg)                9.8       7.4       192.3
DC change at the worst phase (mV)                      0.468     0.797     0.136
Second harmonic, worst phase (mV)                      0.154     0.168     0.005
Harmonic rejection, worst phase (dB)        >= 40      46.1      43.4      53.1
==========================================  =========  ========  ========  ========

A sets the rejection at slow. Its largest share is the third harmonic of
the carrier current, 0.38 % of the fundamental at slow on the schematic
(``benches/dev/carrier_alone.sp``), which vi_carrier keeps low with a
larger tail current than vi_conv. E stays small because MLOAD has a
bias diode of its own (section 8.1) and MC2 is 1.6 % wider than MD2.
On the schematic at the ten corners of signoff/crossings.toml the worst
phase keeps 42.4 dB or more (ff, 1.08 V, 0 C, wcs passives).

Over mismatch the row harmonic_error_sigma takes, for each of 30
fixed-seed samples, the largest DC change of x at three times the
carrier at 0 and 180 degrees and at twice at 0 degrees over the
in-phase output, and judges the mean plus three sigma. On the extracted
core (``signoff sim signoff/spequad.toml harmonic_error --corner
slow,fast``, same seeds as the sign-off run) it is 0.789 % plus three
times 0.142 %, so 1.21 %, at slow, against 1 %, and 0.71 % at fast.
The samples move E through the gain match of the MD2 and MC2 mirror,
the R_L loads of the two add_sub cells and the squarers. Those devices
sit on nodes of the x path, and the areas that would bring the figure
under 1 % take the bandwidth at the crossings below 25 MHz. The row
stands open with four recorded attempts.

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
   (``make plots``). The -3 dB frequency is 33.8, 30.9 and 36.4 MHz on
   the schematic against 32.2, 29.0 and 35.1 MHz extracted at typical,
   slow and fast. The response rises by up to about 0.8 dB near 13 MHz,
   because the gate capacitance of the V-I pair bypasses the pair's own
   source resistance. MLOAD no longer couples the output into pbias,
   which had added about 0.7 dB to that rise.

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

   The drawn core spequad_core, 406.42 um by 96.6 um (``make plots``).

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
K (1/V)                                4.885       6.236       3.156
Vq (mV)                                593.5       541.6       639.0
ox (mV)                                0.000       0.000       0.000
oy (mV)                                0.000       0.000       0.000
c3 (1/V^2)                             -0.527      -0.860      -0.294
fp (MHz)                               35.8        31.7        39.9
cin (pF)                               3.90        3.78        4.02
rout (ohm)                             737         877         626
idd (uA)                               295.8       215.1       408.6
Fit residual, worst (% of FS)          0.43        0.64        0.20
x-path delay at 250 kHz (ns)           59.8        64.4        56.1
Model against transistors (% of FS)    0.490       0.504       0.506
=====================================  ==========  ==========  ==========


rin is left at 1 Tohm, since the inputs are gates. The model has one c3
for both inputs and one capacitance on every pin. The carrier converter
is more linear than the x converter and has the larger pair, so the x^3
y and x y^3 terms of the transistors differ by 0.79 % of FS in the DC
grid, and the model departs from the transistors by about 0.5 % of FS at
90 degrees (extracted, same run), where it was 0.11 % with two equal
converters. The model
does not carry the delay of the x path. From the pins, the transistors
lag about 60 ns at 250 kHz, far more than the 4.4 ns of a pole at 35.8
MHz. The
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
Phase sweep, 64 phases, in-phase output over FS           make phase-sweep   0.506
Phase sweep, 90-degree output over FS                     make phase-sweep   0.00026
DC grid 41 by 41, refit of the model, worst (% of FS)     make linearity     0.013
DC grid, departure from a line in x at y = FS (% of FS)   make linearity     0.83
Spectrum, THD at 50 / 100 / 150 mV of x (%)               make spectrum      0.034 / 0.14 / 0.31
Spectrum, THD at 200 / 250 / 300 mV of x (%)              make spectrum      0.55 / 0.86 / 1.26
========================================================  =================  ===================


On the transistors (extracted core, ``make thd-amplitude``) THD at
typical is 0.068, 0.20, 0.43, 0.77, 1.25 and 1.91 % at 50 to 300 mV of
x, so the model falls short by 0.03 points at 50 mV, where the even term
that it leaves out dominates, and by 0.07 to 0.65 points above, since
its c3 is shared with the more linear carrier. At slow the transistors
exceed the 2 % of the THD row above full scale (2.12 % at 250 mV and
3.38 % at 300 mV), and they stay within it at full scale at every
corner. At 90 degrees the model's output is 0.026 % of FS from its
quiescent output. The model holds no mismatch and no difference between
the x and y paths, so it cannot stand in for the transistors in a
quadrature figure.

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
model carries that term as c3, with c3 = -0.527 /V^2 at typical. It
sets most of the THD (0.55 % on the model against 0.77 % on the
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
x^2 y^2 (fourth order)                            0.43
x^4 and y^4 (fourth order)                        0.01
x^3 y against x y^3, unequal part (fourth order)  0.79
x^2 and y^2 (second order)                        0.02
================================================  =======================

The x^2 y^2 term is the largest even term left out. It has the form
(x y)^2 of an even-order curvature that acts on the product after the
squarers, while x^2 and y^2 remain where the two squarer paths differ in
gain. These are even in x, so they add a second harmonic in the x path
that the model does not show: at 50 mV of x the transistors give
0.068 % THD against 0.034 % on the model (section 6.3). The unequal
x^3 y and x y^3 come from the carrier converter, which is more linear
than the x converter, while the model has one c3 for both inputs. Along
one y line the transistors depart up to 1.29 % of FS from a straight
line in x, against 0.83 % on the model (``make linearity``). The
demodulated outputs agree within 0.49 % of FS at eight phases, which
bounds what these terms add to the main figure.

8. Circuit
==========

8.1 Signal path
---------------

Each V-I converter is a PMOS pair with rppd degeneration between two
tail sources. Each side of the pair is split into two equal drains of
L = 10 um, so each converter delivers two copies (a and b) of both
complementary output currents, +-2.5 uA per copy at full scale. The x
converter (vi_conv) has 10 uA tails and about 5 uA quiescent per copy.
The carrier converter (vi_carrier) has tails of 1.375 times that current
and a longer RD at the same full-scale current, so the third harmonic of
the carrier current falls from 1.0 to 0.38 % at slow (schematic,
benches/dev/carrier_alone.sp). That harmonic sets
most of the odd part of the harmonic rejection (section 4.5), while the
linearity of x sets only its THD. The adder-subtractor for the sum
(add_sub) takes x and y straight and the one for the difference takes y
crossed. Its inputs are the sources of four common-gate NMOS devices
held at vb by vcg, above four NMOS sinks that remove the V-I quiescent
current plus Ib. The two common-gate drains of each side sum into one 36
kohm rppd load. The sinks (W = 120 um, L = 15 um, seven 20 um fingers on
the carrier inputs for its larger quiescent current) are large for the
offset of the quiescent output, and their sources meet on foot, the
power-down switch of the core.

Each squarer is an NMOS pair (W = 1.47 um, L = 7.35 um) driven with
opposite signals, so the linear terms cancel in its joined drains. Each
device carries about 7.9 uA at typical. In the output stage, PMOS DC
sources on the replica line psq (MQ1 and MQ2) supply about half of each
squarer's quiescent current. The rest of squarer 2's current flows
through the PMOS diode MD2, which is copied by MC2 into sq1, where
squarer 1 takes its current away again. MC2 is 1.6 % wider than MD2,
which makes up what the output conductance of squarer 2 and MD2 takes
from the sq2 path. The difference of the two squarer currents thus forms
at sq1, in one mirror. A PMOS common gate (MCG) holds sq1 at the level
of sq2 and carries that difference, plus a standing current from MZ,
into tin. An NMOS common-source transimpedance stage (MTIA, L = 0.18 um,
80 uA from the load MLOAD) with a 115 kohm rppd feedback resistor and
about 10 fF across it turns the current into the output voltage. A
long-channel sink (MCENT) on tin takes the standing current and centres
the output at VDD/2. The stage is inverting, so the output rises with x
times y. MLOAD is biased by a diode of its own in each channel (MPL, fed
from nbias), because the output coupled into pbias through MLOAD's
gate-drain capacitance would modulate the V-I tails and form an x^2 y^2
term in the output.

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
centroid, the add_sub common-gate devices and loads interdigitated in
common-centroid groups with dummies, and MQ1 with MQ2 and MD2 with MC2
interdigitated. The add_sub sinks (six and seven fingers) are
interdigitated in two rows of 13 fingers, with the outp and outn sinks
on one vertical axis. MLOAD's diode MPL and its hold sit at the end of
the load rows. The power-down devices sit in a strip under out_stage,
and the sink sources of both cells meet on a Metal5 trunk to MSF. The
drawn core measures 406.42 um by 96.6 um. Its
figures from the sign-off run of signoff/spequad_core.toml are given in
the next table.

=============================================  =============  ==========
Check                                          Limit          Result
=============================================  =============  ==========
DRC, kit KLayout deck                          no error       0
LVS against leaves and core netlist            match          match
LU.b, farthest N+ from a tie (um), own script  <= 20          10.63
Space beside wide metal less required (um)     >= 0           0.06
x-path bandwidth, extracted core (MHz)         >= 20          29.0 to 35.1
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
harmonic     x full scale at 3 times the carrier (0, 90,     harmonic_rejection_db,
             180, 270 deg) and twice (0, 90 deg), y full     h3_even_mv, h3_odd_mv,
             scale, against y alone                          h3_quadrature_mv
harmonic_    as harmonic, x at 3 times the carrier at 0      harmonic_error_pct
error        and 180 deg and twice at 0 deg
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

The harmonic bench fits E + A cos(phi) + B sin(phi) to the four phases
at three times the carrier and E2 + A2 sin(phi) to the two at twice,
and its row takes the worst phase of the fit, |E| + sqrt(A^2 + B^2),
or the largest measured case if that is larger. The harmonic_error
bench runs five short transients per mismatch sample for the row
harmonic_error_sigma.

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
outi   output     in-phase output around VDD/2, 737 ohm, for 2 pF and
                  100 kohm
outq   output     quadrature output, as outi
pd     input      power-down of both channels, as pd of spequad
=====  =========  ===========================================================

The x pins carry two vi_conv pairs and each carrier pin one vi_carrier
pair, whose input capacitance and delay differ, so x and the carriers
reach the squarers with a small difference of phase (+0.16 degrees in
the angle at typical through 1 kohm sources, extracted core, sign-off
run of signoff/spequad_iq.toml). It is the same in both
channels, so it turns the measured angle atan2(Q, I) and leaves the
magnitude. A source impedance other than 1 kohm scales it.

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
In-phase output, I (mV)                    >= 55          94.1      117.5     61.5
In-phase output, Q (mV)                    >= 55          94.1      117.5     61.5
Quadrature rejection, I (dB)               >= 30          51.1      51.9      46.0
Quadrature rejection, Q (dB)               >= 30          49.3      46.0      65.2
Phase error at 45 deg (deg)                within 1       +0.18     +0.22     +0.16
Phase error at 135 deg (deg)               within 1       +0.07     +0.07     +0.28
Gain balance (%)                           within 0.2     0.000     0.000     0.000
Crosstalk into Q (% of in-phase)           <= 1           0.0000    0.0000    0.0000
Supply current (uA)                        <= 540 (typ.)  520.8
Start-up after a 10 us ramp (us)           <= 20          12.8      14.6      12.1
x signal on vcg, worst (V/V)               <= 0.025       0.0007    0.0008    0.0007
Centring servo phase margin (deg)          >= 45          69.1      71.1      69.4
Power-down current (uA)                    <= 1           0.067     0.036     0.85
Wake time from pd falling (us)             <= 20          6.1       7.3       6.1
=========================================  =============  ========  ========  ========

The two channels differ in quadrature rejection with no mismatch,
because x lags both carriers alike. The I output at 90 degrees and the
Q output at 0 degrees hold that lag with opposite signs, on top of the
same even-term DC (about 0.11 mV at typical), so one residual adds and
the other cancels. At typical the angle at 135 degrees holds +0.16
degrees from that difference of phase (phase_lag_135_deg) and -0.09
degrees from the even term (phase_even_135_deg), extracted, in the same
sign-off run.

Crosstalk is the change of the Q output's DC when yi goes from zero to
full scale, with x at full scale at 250 kHz and yq at zero. It is the
difference of two runs, so the Q channel's own even terms drop out and
only coupling through the shared lines and the supply is left. Without
mismatch that coupling is below 1 uV.

10.3 Gain balance over mismatch
-------------------------------

Over 30 fixed-seed mismatch samples (same run, extracted cores), the
gain balance has a sigma of 0.71 % at slow and 0.63 % at fast, against
at most 1 %. The full-scale output of one channel spreads more (sigma
2.0 % at slow and 1.2 % at fast), because the reference current sets
both gains, and its share cancels in the ratio. The quiescent outputs
of the two channels spread independently (sigma 17.2 and 17.3 mV at
slow).

10.4 Model
----------

The I/Q model is two instances of the Verilog-A model of section 6 on
shared x pins, each with the parameters fitted to its own channel on the
pair's transistors at the run's corner (``python3 -m spequad.model
iq-bench``, bench iq_model). At typical (same run, extracted cores) the
model lies within 0.49 % of FS of the transistors at eight phases on
outi and 0.49 % on outq, against at most 3 %, for the reason given in
section 6.2. The fits of the two channels agree to four digits: K
4.884 /V, c3 -0.527 /V2, pole 35.8 MHz, 3.92 pF on each pin of each
channel and 737 ohm at each output.

.. figure:: figures/iq_sweep.png

   Magnitude sqrt(I^2 + Q^2) and angle atan2(Q, I) less the applied
   phase of x against that phase, x, yi and yq at full scale at
   250 kHz, typical. Line: I/Q model, 64 phases (``make iq-sweep``).
   Dots: transistors with extracted cores, the eight phases of the
   iq_model bench.

The model carries the lag of x in its pin capacitances, all alike, so
its angle is a flat -0.36 degrees. On the transistors the carrier pins
carry the larger vi_carrier pair, so the carriers lag as well and the
angle lies between +0.07 and +0.29 degrees at the eight phases.

10.5 Crossings
--------------

The pair's start-up, servo and demodulation benches were run once on the
schematic at the seven crossings of signoff/crossings.toml (``signoff
sim signoff/crossings.toml startup_iq servo_iq iq_demod --corner ...
--samples 0``, as ``make crossings`` runs them). Start-up lies within
11.3 to 15.2 us, the servo keeps 65.9 to 73.0 degrees, the in-phase
output is 61.8 mV or more and the quadrature rejection 42.8 dB or more.
The worse phase error of 45 and 135 degrees lies between +0.14 and
+0.47 degrees, the most at ff, 1.08 V, 85 C (fast_low). Before the
harmonic rework it reached -0.86 degrees at ff, 1.32 V, 0 C with bcs
passives, and -1.04 degrees before the V-I copies were trimmed, so that
case is kept as the own row phase_error_fast_cold of crossings.toml
(+0.14 degrees now).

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
to near vss for about 2 us during the wake and rises by up to 0.24 V for
less than 1 us when pd rises (fast; 0.17 V at typical and 0.14 V at
slow, extracted core, wake testbench of the sign-off run of
signoff/spequad.toml; figure below).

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
spequad, power-down current (uA)           <= 1         0.034     0.018     0.48
spequad, wake time (us)                    <= 20        4.0       6.4       3.7
spequad_iq, power-down current (uA)        <= 1         0.067     0.036     0.85
spequad_iq, wake time (us)                 <= 20        6.1       7.3       6.1
=========================================  ===========  ========  ========  ========

At fast most of the power-down current of a channel is gate tunnelling
of the four squarer devices, whose gates R_L holds at vdd (about
0.12 uA), the drain leakage of MTIA from the load (about 0.12 uA), MSW
(0.07 uA) and the input inverter. On the schematic at the seven
crossings of signoff/crossings.toml the wake time is 3.3 to 6.4 us for spequad
and 4.7 to 8.2 us for the pair (sign-off run of crossings.toml). The switches
cost no row its margin, and their drops in operation are 3.6 mV or less
(design notes, section 8.2).

11.3 Duty cycle
---------------

A channel that measures for 10 ms in every second draws on average
0.01 times its supply current plus 0.99 times its power-down current:
2.99 uA for spequad and 5.27 uA for spequad_iq at typical, from the
figures above and the supply current of sections 4.1 and 10.2. The
current during a wake is part of the 10 ms. The output is valid once
the wake time has passed, so a measurement should start 9 us
after pd falls.

12. Open items
==============

signoff/pending lists every open item, and CI prints it after each run.
Two measured misses stand. The worst-phase harmonic error over mismatch
at slow is 1.21 % (mean plus three sigma over 30 samples) against 1 %
(section 4.5), with four attempts recorded in the design notes. The
quiescent output sigma at ff, 1.32 V, 0 C with bcs passives is 20.8 mV
over 30 samples on the schematic, against the 20 mV held at the locked
corners (section 4.3). Eleven attempts are recorded in the design notes,
and the last, larger sinks and squarers, is built. The layout of the V-I
converters (vi_conv and vi_carrier), the bias reference and both tops is
not built yet and stands on the list as such.

The kit's KLayout deck checks the space beside wide metal only between a
wide line and a narrower one. The project's own rows wide_space and
wide_edges of signoff/spequad_core.toml measure both kinds (section
8.3), and the deck itself reports no error on the drawn core, so no open
item stands for it.
