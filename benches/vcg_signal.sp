* vcg signal testbench: small signal into x, y at full-scale DC

* ======================================================================
* vcg_signal.sp  x signal on the common-gate bias line
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=1
.param ydc=0.2 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc
.include benches/vcg_signal.inc
.end
