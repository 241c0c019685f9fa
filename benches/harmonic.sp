* harmonic testbench: x at two and three times the carrier at every quarter phase

* ======================================================================
* harmonic.sp  DC output from carrier harmonics on x
* ======================================================================

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param ydc=0 yamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames
save out

* quiescent output
op
let vout = v(out)
echo "zero $&vout" > harmonic_points.txt

* Every run is one carrier cycle to settle and two to average. A 4 us
* carrier period holds whole cycles of 500 and 750 kHz as well.

* x in phase with the carrier
tran 5n 12u 0 20n
let out = v(out)
wrdata harmonic_inphase.txt out
let points = length(out)
echo "inphase_points = $&points"

* carrier alone, the reference of the harmonics, so that the DC that y
* makes by itself is not counted as harmonic feedthrough
alterparam xamp = 0
reset
tran 5n 12u 0 20n
let out = v(out)
wrdata harmonic_carrier.txt out
let points = length(out)
echo "carrier_points = $&points"

* second harmonic
alterparam xamp = 0.2
alterparam fx = 500k
reset
tran 5n 12u 0 20n
let out = v(out)
wrdata harmonic_h2_0.txt out
let points = length(out)
echo "h2_0_points = $&points"

alterparam phx = 90
reset
tran 5n 12u 0 20n
let out = v(out)
wrdata harmonic_h2_90.txt out
let points = length(out)
echo "h2_90_points = $&points"

* third harmonic at every quarter phase
alterparam fx = 750k
foreach phase 0 90 180 270
  alterparam phx = $phase
  reset
  tran 5n 12u 0 20n
  let out = v(out)
  wrdata harmonic_h3_{$phase}.txt out
  let points = length(out)
  echo "h3_{$phase}_points = $&points"
end
.endc
.end
