* servo testbench: centring servo loop opened between nc and ncs

* ======================================================================
* servo.sp  Loop gain of the centring servo in the whole channel
* ======================================================================

.include spice/spequad.spice

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/drive.inc
.include benches/pd_low.inc

* channel with the servo open, ncs to loopin and nc to loopret
xbias vdd 0 pbias nbias vcg nsink ncent psq loopret loopin pd bias_ref
xvix  vdd 0 xp xn pbias xpa xna xpb xnb vi_conv
xviy  vdd 0 yp yn pbias ypa yna ypb ynb vi_carrier
xcore vdd 0 nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out tin tin pd spequad_core
xnets 0 pbias nsink psq xpa xna xpb xnb ypa yna ypb ynb spequad_nets

.include benches/load.inc
.include benches/loop_probe.inc
.end
