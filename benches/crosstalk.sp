* crosstalk testbench: outq with the in-phase carrier off and on

* ======================================================================
* crosstalk.sp  Change of outq from the in-phase carrier
* ======================================================================

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=250k
vdd vdd 0 {vdd}
.include benches/pair.inc

.save v(outi) v(outq)

.control
set wr_singlescale
set wr_vecnames

op
let vouti = v(outi)
let voutq = v(outq)
echo "zero_i $&vouti" > crosstalk_points.txt
echo "zero_q $&voutq" >> crosstalk_points.txt

* x full scale, yq at zero, yi off then at full scale. The Q channel's
* own even terms are the same in both runs and drop out of the change.
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata crosstalk_off.txt outi outq
alterparam yiamp = 0.2
reset
tran 5n 12u 0 20n
let outi = v(outi)
let outq = v(outq)
wrdata crosstalk_on.txt outi outq
echo "crosstalk_runs = 2"
.endc
.end
