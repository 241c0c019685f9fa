* vcg_signal_iq testbench: small signal into x, both carriers at full-scale DC

* ======================================================================
* vcg_signal_iq.sp  x signal on the shared common-gate bias line
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=1
.param yidc=0.2 yiamp=0 yqdc=0.2 yqamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/pair.inc
.include benches/vcg_signal.inc
.end
