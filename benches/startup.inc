* ======================================================================
* startup.inc  Reference current and bias lines after a supply ramp
* ======================================================================

* The deck defines the drive and instances the device under test as
* xdut before the include.

.save v(xdut.pbias) v(xdut.nbias) v(xdut.vcg) v(xdut.nsink) v(xdut.ncent) v(xdut.psq)
.save @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames

* working point at the full supply, the reference in its design state
op
let iref   = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
let pbias  = v(xdut.pbias)
let nbias  = v(xdut.nbias)
let vcg    = v(xdut.vcg)
let nsink  = v(xdut.nsink)
let ncent  = v(xdut.ncent)
let psq    = v(xdut.psq)
echo "iref $&iref" > startup_op.txt
echo "iref_design 3e-6" >> startup_op.txt
echo "pbias $&pbias" >> startup_op.txt
echo "nbias $&nbias" >> startup_op.txt
echo "vcg $&vcg" >> startup_op.txt
echo "nsink $&nsink" >> startup_op.txt
echo "ncent $&ncent" >> startup_op.txt
echo "psq $&psq" >> startup_op.txt

* ramp from 0 V, then 40 us at the full supply
tran 10n 50u 0 20n
let iref  = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
let pbias = v(xdut.pbias)
let nbias = v(xdut.nbias)
let vcg   = v(xdut.vcg)
let nsink = v(xdut.nsink)
let ncent = v(xdut.ncent)
let psq   = v(xdut.psq)
wrdata startup.txt iref pbias nbias vcg nsink ncent psq
let points = length(iref)
echo "startup_points = $&points"
.endc
