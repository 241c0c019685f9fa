* vcg signal testbench: small signal into x, y at full-scale DC

* ======================================================================
* vcg_signal.sp  x signal on the common-gate bias line
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=1
.param ydc=0.2 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.save v(xdut.vcg)

.control
set wr_singlescale
set wr_vecnames
ac dec 50 10k 100meg
let vcg_re = real(v(xdut.vcg))
let vcg_im = imag(v(xdut.vcg))
wrdata vcg.txt vcg_re vcg_im
let points = length(vcg_re)
echo "vcg_points = $&points"
.endc
.end
