* iq_demod testbench: x at four phases against the sine and cosine carriers

* ======================================================================
* iq_demod.sp  Demodulated outputs of both channels of the pair
* ======================================================================

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param yidc=0 yiamp=0.2 yqdc=0 yqamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/pair.inc

.save v(outi) v(outq) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* quiescent outputs
op
let vouti = v(outi)
let voutq = v(outq)
let vsupply = v(vdd)
echo "zero_i $&vouti" > iq_points.txt
echo "zero_q $&voutq" >> iq_points.txt
echo "vdd $&vsupply" >> iq_points.txt

* x at 0, 45, 90 and 135 degrees: one cycle to settle, two to average
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata iq_0.txt outi outq
alterparam phx = 45
reset
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata iq_45.txt outi outq
alterparam phx = 90
reset
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata iq_90.txt outi outq
alterparam phx = 135
reset
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata iq_135.txt outi outq
echo "iq_phases = 4"
.endc
.end
