* ======================================================================
* spequad_iq.spice  In-phase and quadrature demodulator pair
* ======================================================================

.include spice/spequad.spice

* ----------------------------------------------------------------------
* Estimated wire loads of the nets that both channels share
* ----------------------------------------------------------------------

* The bias lines run from the one reference past both cores, so they
* are about twice as long as in spequad. Each channel also keeps the
* loads of its own V-I nets and bias taps (spequad_nets).
.subckt spequad_iq_nets vss xp xn pbias nbias vcg nsink ncent psq

* electrode pins, about 200 um to the two x converters
cwxp xp vss 40f
cwxn xn vss 40f

* bias lines between the channels
cwpb pbias vss 100f
cwnb nbias vss 100f
cwcg vcg   vss 100f
cwns nsink vss 100f
cwnc ncent vss 100f
cwpq psq   vss 100f
.ends spequad_iq_nets

* ----------------------------------------------------------------------
* Both channels on their bias lines
* ----------------------------------------------------------------------

* The reference is left out of this level so that the servo testbench
* can open the centring loop between nc and ncs.
.subckt spequad_iq_channels vdd vss xp xn yip yin yqp yqn outi outq
+ pbias nbias vcg nsink ncent psq pd
xnets vss xp xn pbias nbias vcg nsink ncent psq spequad_iq_nets

* in-phase channel, carrier yi
xvixi vdd vss xp xn pbias ixpa ixna ixpb ixnb vi_conv
xviyi vdd vss yip yin pbias iypa iyna iypb iynb vi_carrier
xcorei vdd vss nbias vcg nsink ncent psq ixpa ixna ixpb ixnb iypa iyna iypb iynb
+ outi tini tini pd spequad_core
xnetsi vss pbias nsink psq ixpa ixna ixpb ixnb iypa iyna iypb iynb spequad_nets

* quadrature channel, carrier yq
xvixq vdd vss xp xn pbias qxpa qxna qxpb qxnb vi_conv
xviyq vdd vss yqp yqn pbias qypa qyna qypb qynb vi_carrier
xcoreq vdd vss nbias vcg nsink ncent psq qxpa qxna qxpb qxnb qypa qyna qypb qynb
+ outq tinq tinq pd spequad_core
xnetsq vss pbias nsink psq qxpa qxna qxpb qxnb qypa qyna qypb qynb spequad_nets
.ends spequad_iq_channels

* ----------------------------------------------------------------------
* Demodulator pair
* ----------------------------------------------------------------------
.subckt spequad_iq vdd vss xp xn yip yin yqp yqn outi outq pd
xbias vdd vss pbias nbias vcg nsink ncent psq nc nc pd bias_ref
xchannels vdd vss xp xn yip yin yqp yqn outi outq pbias nbias vcg nsink ncent psq pd
+ spequad_iq_channels
.ends spequad_iq
