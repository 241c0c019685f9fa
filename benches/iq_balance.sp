* iq_balance testbench: full-scale output of each channel from DC points

* ======================================================================
* iq_balance.sp  Full-scale output of both channels of the pair
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/pair.inc

.save v(outi) v(outq) v(vdd)

.control
set wr_singlescale
set wr_vecnames

* The I channel is taken with yq at zero and the Q channel with yi at
* zero, so that neither figure holds coupling from the other carrier.
op
let vouti = v(outi)
let voutq = v(outq)
let vsupply = v(vdd)
echo "zero_i $&vouti" > balance_points.txt
echo "zero_q $&voutq" >> balance_points.txt
echo "vdd $&vsupply" >> balance_points.txt

* I channel: x and yi at plus and minus full scale
alter vxp dc = 0.3
alter vxn dc = 0.1
alter vyip dc = 0.3
alter vyin dc = 0.1
op
let vout = v(outi)
echo "i_pp $&vout" >> balance_points.txt
alter vyip dc = 0.1
alter vyin dc = 0.3
op
let vout = v(outi)
echo "i_pn $&vout" >> balance_points.txt
alter vxp dc = 0.1
alter vxn dc = 0.3
op
let vout = v(outi)
echo "i_nn $&vout" >> balance_points.txt
alter vyip dc = 0.3
alter vyin dc = 0.1
op
let vout = v(outi)
echo "i_np $&vout" >> balance_points.txt
alter vyip dc = 0.2
alter vyin dc = 0.2

* Q channel: x and yq at plus and minus full scale
alter vxp dc = 0.3
alter vxn dc = 0.1
alter vyqp dc = 0.3
alter vyqn dc = 0.1
op
let vout = v(outq)
echo "q_pp $&vout" >> balance_points.txt
alter vyqp dc = 0.1
alter vyqn dc = 0.3
op
let vout = v(outq)
echo "q_pn $&vout" >> balance_points.txt
alter vxp dc = 0.1
alter vxn dc = 0.3
op
let vout = v(outq)
echo "q_nn $&vout" >> balance_points.txt
alter vyqp dc = 0.3
alter vyqn dc = 0.1
op
let vout = v(outq)
echo "q_np $&vout" >> balance_points.txt
echo "balance_points = 11"
.endc
.end
