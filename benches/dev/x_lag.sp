* x_lag testbench: phase of the x path at its inner nodes, y at full scale

* ======================================================================
* x_lag.sp  Lag of the x path from the pins to each stage
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=1
.param ydc=0.2 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
ac dec 10 100k 10meg

* differential voltages over the pin voltage
let pins = v(xp) - v(xn)
let vi_source = 180 / pi * ph((v(xdut.xvix.sp) - v(xdut.xvix.sn)) / pins)
let add_sub_in = 180 / pi * ph((v(xdut.xpa) - v(xdut.xna)) / pins)
let squarer_in = 180 / pi * ph((v(xdut.xcore.sp) - v(xdut.xcore.sn)) / pins)
let output = 180 / pi * ph(v(out) / pins)
let add_sub_gain = mag((v(xdut.xpa) - v(xdut.xna)) / pins)
print frequency vi_source add_sub_in squarer_in output add_sub_gain > x_lag.txt
let lag_1mhz = add_sub_in[10]
echo "add_sub_lag_1mhz_deg = $&lag_1mhz"
.endc
.end
