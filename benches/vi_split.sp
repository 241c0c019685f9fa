* vi_split testbench: a/b copy mismatch of the x V-I converter at zero input

* ======================================================================
* vi_split.sp  V-I converter copy mismatch in the whole channel
* ======================================================================

.include spice/spequad.spice

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/drive.inc
.include benches/pd_low.inc

* channel with 0 V probes between the x converter and the core inputs
xbias vdd 0 pbias nbias vcg nsink ncent psq nc nc pd bias_ref
xvix  vdd 0 xp xn pbias vxpa vxna vxpb vxnb vi_conv
xviy  vdd 0 yp yn pbias ypa yna ypb ynb vi_carrier
vopa  vxpa xpa 0
vona  vxna xna 0
vopb  vxpb xpb 0
vonb  vxnb xnb 0
xcore vdd 0 nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out tin tin pd spequad_core
xnets 0 pbias nsink psq xpa xna xpb xnb ypa yna ypb ynb spequad_nets

.include benches/load.inc

* split as a share of one copy's full-scale signal current, 2.5 uA
.control
op
let ab_split_pct   = 100*(i(vopa)-i(vopb))/2.5e-6
let ab_split_n_pct = 100*(i(vona)-i(vonb))/2.5e-6
echo "ab_split_pct = $&ab_split_pct"
echo "ab_split_n_pct = $&ab_split_n_pct"
.endc
.end
