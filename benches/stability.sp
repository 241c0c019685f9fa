* stability testbench: transimpedance loop opened between tin and fb

* ======================================================================
* stability.sp  Loop gain of the output stage in the whole channel
* ======================================================================

.include spice/spequad.spice

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/drive.inc

* channel with the loop open
xbias vdd 0 pbias nbias vcg nsink ncent psq bias_ref
xvix  vdd 0 xp xn pbias xpa xna xpb xnb vi_conv
xviy  vdd 0 yp yn pbias ypa yna ypb ynb vi_conv
xcore vdd 0 pbias nbias vcg nsink ncent psq xpa xna xpb xnb ypa yna ypb ynb
+ out fb tin spequad_core
xnets 0 pbias nsink psq xpa xna xpb xnb ypa yna ypb ynb spequad_nets

.include benches/load.inc

* ----------------------------------------------------------------------
* Loop probe, amplifier input tin, feedback return fb
* ----------------------------------------------------------------------
vz tin fb  dc 0 ac 1
iz 0   tin dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1k 10g
let vx = v(tin)
let vy = v(fb)

* current injection
alter vz ac = 0
alter iz ac = 1
ac dec 20 1k 10g

let vx_re = real(ac1.vx)
let vx_im = imag(ac1.vx)
let vy_re = real(ac1.vy)
let vy_im = imag(ac1.vy)
let iz_re = real(i(vz))
let iz_im = imag(i(vz))
wrdata stb.txt vx_re vx_im vy_re vy_im iz_re iz_im

let points = length(frequency)
echo "stb_points = $&points"
.endc
.end
