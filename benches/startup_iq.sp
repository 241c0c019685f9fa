* startup_iq testbench: 10 us supply ramp from 0 V on the pair, against the working point

* ======================================================================
* startup_iq.sp  Shared reference and bias lines after a supply ramp
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=1k
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
.include benches/pair.inc
.include benches/startup.inc
.end
