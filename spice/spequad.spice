* ======================================================================
* spequad.spice  Whole demodulator: bias, V-I converters and core
* ======================================================================

.include spice/spequad_core.spice

.subckt spequad vdd vss xp xn yp yn out

* bias
xbias vdd vss pbias nbias vcg nsink ncent psq bias_ref

* V-I converters, two copies of each output
xvix vdd vss xp xn pbias xpa xna xpb xnb vi_conv
xviy vdd vss yp yn pbias ypa yna ypb ynb vi_conv

* core
xcore vdd vss pbias nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out spequad_core
.ends spequad
