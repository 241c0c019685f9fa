* node_poles testbench: local pole of each node on the x path

* ======================================================================
* node_poles.sp  Node impedance corner, one node at a time
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0.2 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

* A 1 A AC current goes into one node at a time (into sp and out of sn for
* the summing pair). R is the node's impedance at 100 kHz and C comes from
* its admittance at 100 MHz, above the slow couplings through the bias
* lines, so R and C give the node's own pole. tia_mhz is the corner of the
* transimpedance from tin to out with the loop closed.
isp   0 xdut.xcore.sp  dc 0 ac 0
isn   xdut.xcore.sn 0  dc 0 ac 0
isq2  0 xdut.xcore.sq2 dc 0 ac 0
isq1  0 xdut.xcore.sq1 dc 0 ac 0
itin  0 xdut.tin       dc 0 ac 0

.control
* summing pair, half of the differential impedance
alter isp ac = 1
alter isn ac = 1
ac dec 1 100k 100meg
let z = (v(xdut.xcore.sp) - v(xdut.xcore.sn))/2
let r = mag(z[0])
let c = imag(1/z[3])/(2*pi*1e8)
let kohm = r/1e3
let ff = c*1e15
let mhz = 1/(2*pi*r*c)/1e6
echo "sum_kohm = $&kohm"
echo "sum_ff = $&ff"
echo "sum_mhz = $&mhz"
alter isp ac = 0
alter isn ac = 0

* single nodes
set sources = ( isq2 isq1 itin )
set probes  = ( xdut.xcore.sq2 xdut.xcore.sq1 xdut.tin )
set names   = ( sq2 sq1 tin )
foreach index 1 2 3
  alter $sources[$index] ac = 1
  ac dec 1 100k 100meg
  let z = v($probes[$index])
  let r = mag(z[0])
  let c = imag(1/z[3])/(2*pi*1e8)
  let kohm = r/1e3
  let ff = c*1e15
  let mhz = 1/(2*pi*r*c)/1e6
  echo "$names[$index]_kohm = $&kohm"
  echo "$names[$index]_ff = $&ff"
  echo "$names[$index]_mhz = $&mhz"
  alter $sources[$index] ac = 0
end

* closed-loop transimpedance
alter itin ac = 1
ac dec 100 100k 3G
let f = real(frequency)
let h = mag(v(out))/mag(v(out)[0])
let k = 1
let found = 0
repeat 600
  if found eq 0
    if h[k] lt 0.7071
      let found = f[k-1] + (f[k] - f[k-1])*(h[k-1] - 0.7071)/(h[k-1] - h[k])
    end
  end
  let k = k + 1
end
let tia_kohm = mag(v(out)[0])/1e3
let tia_mhz = found/1e6
echo "tia_kohm = $&tia_kohm"
echo "tia_mhz = $&tia_mhz"
.endc
.end
