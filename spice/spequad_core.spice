* ======================================================================
* spequad_core.spice  Multiplier core: adder-subtractors, squarers, output
* ======================================================================

* ----------------------------------------------------------------------
* Core with the transimpedance loop open between fb and tin
* ----------------------------------------------------------------------
.subckt spequad_core_open vdd vss pbias nbias vcg nsink ncent psq
+ xpa xna xpb xnb ypa yna ypb ynb out fb tin

* sum and difference cells; the difference cell takes y crossed
xsum  vdd vss vcg nsink xpa xna ypa yna sp sn add_sub
xdiff vdd vss vcg nsink xpb xnb ynb ypb dp dn add_sub

* squarers
xsq1 vss sp sn sq1 squarer
xsq2 vss dp dn sq2 squarer

* output stage
xout vdd vss pbias nbias psq ncent sq1 sq2 tin fb out out_stage

* estimated wire loads, about 100 um of Metal2 per net
cwsp  sp  vss 20f
cwsn  sn  vss 20f
cwdp  dp  vss 20f
cwdn  dn  vss 20f
cwsq1 sq1 vss 20f
cwsq2 sq2 vss 20f
cwtin tin vss 10f

* estimated wire loads of the inputs, about 150 um from the V-I converters
cwxpa xpa vss 30f
cwxna xna vss 30f
cwxpb xpb vss 30f
cwxnb xnb vss 30f
cwypa ypa vss 30f
cwyna yna vss 30f
cwypb ypb vss 30f
cwynb ynb vss 30f
cwpb  pbias vss 100f
cwns  nsink vss 100f
cwpq  psq   vss 100f
.ends spequad_core_open

* ----------------------------------------------------------------------
* Core as placed, loop closed
* ----------------------------------------------------------------------
.subckt spequad_core vdd vss pbias nbias vcg nsink ncent psq
+ xpa xna xpb xnb ypa yna ypb ynb out
xcore vdd vss pbias nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out tin tin spequad_core_open
.ends spequad_core
