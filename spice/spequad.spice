* ======================================================================
* spequad.spice  Whole demodulator: bias, V-I converters and core
* ======================================================================

.include spice/spequad_core.spice

* ----------------------------------------------------------------------
* Estimated wire loads of the nets between the blocks and the core
* ----------------------------------------------------------------------
.subckt spequad_nets vss pbias nsink psq xpa xna xpb xnb ypa yna ypb ynb

* inputs, about 150 um from the V-I converters
cwxpa xpa vss 30f
cwxna xna vss 30f
cwxpb xpb vss 30f
cwxnb xnb vss 30f
cwypa ypa vss 30f
cwyna yna vss 30f
cwypb ypb vss 30f
cwynb ynb vss 30f

* bias lines
cwpb  pbias vss 100f
cwns  nsink vss 100f
cwpq  psq   vss 100f
.ends spequad_nets

* ----------------------------------------------------------------------
* Demodulator
* ----------------------------------------------------------------------
.subckt spequad vdd vss xp xn yp yn out pd

* bias
xbias vdd vss pbias nbias vcg nsink ncent psq nc nc pd bias_ref

* V-I converters, two copies of each output
xvix vdd vss xp xn pbias xpa xna xpb xnb vi_conv
xviy vdd vss yp yn pbias ypa yna ypb ynb vi_carrier

* core, transimpedance loop closed
xcore vdd vss nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out tin tin pd spequad_core
xnets vss pbias nsink psq xpa xna xpb xnb ypa yna ypb ynb spequad_nets
.ends spequad
