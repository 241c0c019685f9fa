* startup testbench: 10 us supply ramp from 0 V, against the working point

* ======================================================================
* startup.sp  Reference and bias lines after a supply ramp
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/channel.inc
.include benches/startup.inc
.end
