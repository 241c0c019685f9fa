* supply_iq testbench: mean supply current of the pair at zero input

* ======================================================================
* supply_iq.sp  Supply current of the demodulator pair
* ======================================================================

.param xdc=0 xamp=0 fx=250k phx=0 xac=0
.param yidc=0 yiamp=0 yqdc=0 yqamp=0 fy=250k
vdd vdd 0 {vdd}
.include benches/pair.inc

.save i(vdd)

.control
set wr_singlescale
set wr_vecnames

* a transient, because a failed operating point would pass silently
tran 5n 12u 0 20n
let idd = -i(vdd)
wrdata supply.txt idd
let points = length(idd)
echo "supply_points = $&points"
.endc
.end
