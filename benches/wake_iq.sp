* wake_iq testbench: pd cycles and a short pd pulse on the pair, against the working point

* ======================================================================
* wake_iq.sp  Supply current in power-down and wake time of the pair
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=1k
vdd vdd 0 {vdd}
.include spice/spequad_iq.spice
.include benches/drive_iq.inc
.include benches/pd_cycles.inc

xdut vdd 0 xp xn yip yin yqp yqn outi outq pd spequad_iq

.include benches/load_iq.inc
.save v(outi) v(outq)

* Working outputs and the DC points of each channel's full scale, pd
* low. Both carriers move together, because the channels share only
* their bias and the full scale sets no more than the band of out.
.control
op
let vouti = v(outi)
let voutq = v(outq)
echo "outi $&vouti" > wake_op.txt
echo "outq $&voutq" >> wake_op.txt
alter vxp dc = 0.3
alter vxn dc = 0.1
alter vyip dc = 0.3
alter vyin dc = 0.1
alter vyqp dc = 0.3
alter vyqn dc = 0.1
op
let vouti = v(outi)
let voutq = v(outq)
echo "outi_pp $&vouti" >> wake_op.txt
echo "outq_pp $&voutq" >> wake_op.txt
alter vyip dc = 0.1
alter vyin dc = 0.3
alter vyqp dc = 0.1
alter vyqn dc = 0.3
op
let vouti = v(outi)
let voutq = v(outq)
echo "outi_pn $&vouti" >> wake_op.txt
echo "outq_pn $&voutq" >> wake_op.txt
alter vxp dc = 0.1
alter vxn dc = 0.3
op
let vouti = v(outi)
let voutq = v(outq)
echo "outi_nn $&vouti" >> wake_op.txt
echo "outq_nn $&voutq" >> wake_op.txt
alter vyip dc = 0.3
alter vyin dc = 0.1
alter vyqp dc = 0.3
alter vyqn dc = 0.1
op
let vouti = v(outi)
let voutq = v(outq)
echo "outi_np $&vouti" >> wake_op.txt
echo "outq_np $&voutq" >> wake_op.txt
alter vxp dc = 0.2
alter vxn dc = 0.2
alter vyip dc = 0.2
alter vyin dc = 0.2
alter vyqp dc = 0.2
alter vyqn dc = 0.2
.endc

.include benches/wake.inc

.control
let outi = v(outi)
let outq = v(outq)
wrdata wake_out.txt outi outq
.endc
.end
