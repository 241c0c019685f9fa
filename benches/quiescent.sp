* quiescent testbench: output at zero input against VDD/2

* ======================================================================
* quiescent.sp  Quiescent output of the whole channel
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
op
let offset = (v(out) - v(vdd) / 2) * 1000
echo "quiescent_offset_mv = $&offset"
.endc
.end
