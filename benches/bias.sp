* bias testbench: replica density and add_sub input level at zero input

* ======================================================================
* bias.sp  Bias operating point in the whole channel
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
op

* reference
let iref_ua = 1e6*@n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]
echo "iref_ua = $&iref_ua"

* replica diode (W = 1.1 um) against the squarer devices (W = 1.47 um)
let squarer = (@n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq1.xm2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[ids])/4
let replica_density_ratio = (@n.xdut.xbias.xmnr.nsg13_lv_nmos[ids]/1.1)/(squarer/1.47)
let squarer_ua = 1e6*squarer
echo "replica_density_ratio = $&replica_density_ratio"
echo "squarer_ua = $&squarer_ua"

* add_sub input level over the sink Vdsat
let vb = v(xdut.xpa)
let vb_over_vdsat_mv = 1e3*(vb - @n.xdut.xcore.xsum.xmsap.nsg13_lv_nmos[vdss])
echo "vb_over_vdsat_mv = $&vb_over_vdsat_mv"
.endc
.end
