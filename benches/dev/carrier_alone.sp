* carrier_alone testbench: third harmonic of the carrier at the squarer inputs

* ======================================================================
* carrier_alone.sp  Carrier share of the odd harmonic part
* ======================================================================

.param xdc=0 xamp=0 fx=250k phx=0 xac=0
.param ydc=0 yamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/channel.inc

* y alone at full scale. The third harmonic of sp - sn in phase with its
* fundamental, as a share of it, times the in-phase output is the part
* of A that the carrier converter gives. One cycle settles, two average.
.control
save xdut.xcore.sp xdut.xcore.sn
tran 2n 12u 0 2n
linearize
let s = v(xdut.xcore.sp) - v(xdut.xcore.sn)
let window = time ge 4u
let share = mean(window)
let wt = 2*pi*250e3*time
let a1 = 2*mean(window*s*sin(wt))/share
let b1 = 2*mean(window*s*cos(wt))/share
let a3 = 2*mean(window*s*sin(3*wt))/share
let b3 = 2*mean(window*s*cos(3*wt))/share

* third harmonic in the frame of the lagging fundamental
let lag = atan(b1/a1)
let inphase3 = a3*cos(3*lag) + b3*sin(3*lag)
let fundamental = sqrt(a1*a1 + b1*b1)
let carrier_fund_mv = 1e3*fundamental
let carrier_h3_pct = 100*inphase3/fundamental
let carrier_lag_deg = 180*lag/pi
echo "carrier_fund_mv = $&carrier_fund_mv"
echo "carrier_h3_pct = $&carrier_h3_pct"
echo "carrier_lag_deg = $&carrier_lag_deg"
.endc
.end
