* ======================================================================
* vcg_signal.inc  AC run that records vcg
* ======================================================================

* The deck defines the drive and instances the device under test as
* xdut before the include.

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
