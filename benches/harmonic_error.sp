* harmonic_error testbench: worst-phase harmonic DC over mismatch

* ======================================================================
* harmonic_error.sp  Five short runs of the harmonic error per sample
* ======================================================================

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param ydc=0 yamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames
save out

* Every run settles one carrier cycle and averages one, a third shorter
* than the harmonic bench, since it runs for every mismatch sample.
op
let vout = v(out)
echo "zero $&vout" > harmonic_points.txt

* in phase
tran 5n 8u 0 20n
let out = v(out)
wrdata harmonic_inphase.txt out

* carrier alone
alterparam xamp = 0
reset
tran 5n 8u 0 20n
let out = v(out)
wrdata harmonic_carrier.txt out

* twice the carrier at 0 deg
alterparam xamp = 0.2
alterparam fx = 500k
reset
tran 5n 8u 0 20n
let out = v(out)
wrdata harmonic_h2_0.txt out

* three times the carrier at 0 and 180 deg, where the even and odd
* parts add at one or the other
alterparam fx = 750k
foreach phase 0 180
  alterparam phx = $phase
  reset
  tran 5n 8u 0 20n
  let out = v(out)
  wrdata harmonic_h3_{$phase}.txt out
end
.endc
.end
