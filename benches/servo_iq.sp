* servo_iq testbench: centring servo of the pair opened between nc and ncs

* ======================================================================
* servo_iq.sp  Loop gain of the centring servo driving both channels
* ======================================================================

.include spice/spequad_iq.spice

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/drive_iq.inc
.include benches/pd_low.inc

* pair with the servo open, ncs to loopin and nc to loopret
xbias vdd 0 pbias nbias vcg nsink ncent psq loopret loopin pd bias_ref
xchannels vdd 0 xp xn yip yin yqp yqn outi outq pbias nbias vcg nsink ncent psq pd
+ spequad_iq_channels

.include benches/load_iq.inc

.include benches/loop_probe.inc
.end
