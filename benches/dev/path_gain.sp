* path_gain testbench: squarer and mirror path gains from two operating points

* ======================================================================
* path_gain.sp  Gain of the two squarer paths into tin
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

* With x alone both squarers move by the same current, so whatever of it
* reaches tin through the common gate is the gain difference of the paths.
.control

* zero input
op
let i1a = @n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq1.xm2.nsg13_lv_nmos[ids]
let i2a = @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[ids]
let icga = @n.xdut.xcore.xout.xmcg.nsg13_lv_pmos[ids]
let sq1a = v(xdut.xcore.sq1)
let sq2a = v(xdut.xcore.sq2)

* x at full scale
alter vxp dc = 0.3
alter vxn dc = 0.1
op
let i1b = @n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq1.xm2.nsg13_lv_nmos[ids]
let i2b = @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[ids]
let icgb = @n.xdut.xcore.xout.xmcg.nsg13_lv_pmos[ids]

* figures
let squarer_step_na   = 1e9*(i1b - op1.i1a)
let squarer_diff_pct  = 100*((i1b - op1.i1a) - (i2b - op1.i2a))/(i1b - op1.i1a)
let path_diff_pct     = 100*(icgb - op1.icga)/(i1b - op1.i1a)
let sq1_over_sq2_mv   = 1e3*(op1.sq1a - op1.sq2a)
echo "squarer_step_na = $&squarer_step_na"
echo "squarer_diff_pct = $&squarer_diff_pct"
echo "path_diff_pct = $&path_diff_pct"
echo "sq1_over_sq2_mv = $&sq1_over_sq2_mv"
.endc
.end
