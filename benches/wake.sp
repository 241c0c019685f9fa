* wake testbench: pd cycles and a short pd pulse, against the working point

* ======================================================================
* wake.sp  Supply current in power-down and wake time of the channel
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include spice/spequad.spice
.include benches/drive.inc
.include benches/pd_cycles.inc

xdut vdd 0 xp xn yp yn out pd spequad

.include benches/load.inc
.save v(out)

* working output and the DC points of its full scale, pd low
.control
op
let vout = v(out)
echo "out $&vout" > wake_op.txt
alter vxp dc = 0.3
alter vxn dc = 0.1
alter vyp dc = 0.3
alter vyn dc = 0.1
op
let vout = v(out)
echo "out_pp $&vout" >> wake_op.txt
alter vyp dc = 0.1
alter vyn dc = 0.3
op
let vout = v(out)
echo "out_pn $&vout" >> wake_op.txt
alter vxp dc = 0.1
alter vxn dc = 0.3
op
let vout = v(out)
echo "out_nn $&vout" >> wake_op.txt
alter vyp dc = 0.3
alter vyn dc = 0.1
op
let vout = v(out)
echo "out_np $&vout" >> wake_op.txt
alter vxp dc = 0.2
alter vxn dc = 0.2
alter vyp dc = 0.2
alter vyn dc = 0.2
.endc

.include benches/wake.inc

.control
let out = v(out)
wrdata wake_out.txt out
.endc
.end
