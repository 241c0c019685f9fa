* ======================================================================
* wake.inc  Working point, and bias lines through the pd cycles
* ======================================================================

* The deck instances the device under test as xdut with pd cycled by
* pd_cycles.inc and its outputs loaded to vmid, and starts wake_op.txt
* with the working values of its outputs and their full-scale outputs
* before the include. iload is the current that the outputs draw from
* their load's mid-supply.

.save v(pd) i(vdd) i(vmid) v(xdut.pbias) v(xdut.nbias) v(xdut.vcg) v(xdut.nsink) v(xdut.ncent)
.save v(xdut.psq) @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames

* working point with pd low, the reference in its design state
op
let iref  = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
let pbias = v(xdut.pbias)
let nbias = v(xdut.nbias)
let vcg   = v(xdut.vcg)
let nsink = v(xdut.nsink)
let ncent = v(xdut.ncent)
let psq   = v(xdut.psq)
echo "iref $&iref" >> wake_op.txt
echo "iref_design 3e-6" >> wake_op.txt
echo "pbias $&pbias" >> wake_op.txt
echo "nbias $&nbias" >> wake_op.txt
echo "vcg $&vcg" >> wake_op.txt
echo "nsink $&nsink" >> wake_op.txt
echo "ncent $&ncent" >> wake_op.txt
echo "psq $&psq" >> wake_op.txt

* the pd cycles, from power-down
tran 10n 115u 0 20n
let idd   = -i(vdd)
let iload = -i(vmid)
let pd    = v(pd)
let iref  = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
let pbias = v(xdut.pbias)
let nbias = v(xdut.nbias)
let vcg   = v(xdut.vcg)
let nsink = v(xdut.nsink)
let ncent = v(xdut.ncent)
let psq   = v(xdut.psq)
wrdata wake.txt idd iload pd iref pbias nbias vcg nsink ncent psq
let points = length(iref)
echo "wake_points = $&points"
.endc
