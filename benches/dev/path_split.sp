* path_split testbench: where the gain difference of the squarer paths arises

* ======================================================================
* path_split.sp  Terms of the sq1 and sq2 path difference
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

* x alone steps both squarers alike, so every term below is a share of
* the squarer 1 step that differs between the two paths. Currents are
* magnitudes into sq1 and sq2 from the PMOS devices, and out of them
* into the squarers.
.control

* zero input
op
let sq1a  = @n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq1.xm2.nsg13_lv_nmos[ids]
let sq2a  = @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[ids]
let mq1a  = abs(@n.xdut.xcore.xout.xmq1.nsg13_lv_pmos[ids])
let mq2a  = abs(@n.xdut.xcore.xout.xmq2.nsg13_lv_pmos[ids])
let mza   = abs(@n.xdut.xcore.xout.xmz.nsg13_lv_pmos[ids])
let md2a  = abs(@n.xdut.xcore.xout.xmd2.nsg13_lv_pmos[ids])
let mc2a  = abs(@n.xdut.xcore.xout.xmc2.nsg13_lv_pmos[ids])
let mcga  = abs(@n.xdut.xcore.xout.xmcg.nsg13_lv_pmos[ids])
let gmd2  = @n.xdut.xcore.xout.xmd2.nsg13_lv_pmos[gm]
let gmc2  = @n.xdut.xcore.xout.xmc2.nsg13_lv_pmos[gm]
let gdsd2 = @n.xdut.xcore.xout.xmd2.nsg13_lv_pmos[gds]
let gdsc2 = @n.xdut.xcore.xout.xmc2.nsg13_lv_pmos[gds]
let gdsq2 = @n.xdut.xcore.xout.xmq2.nsg13_lv_pmos[gds]
let gdssq = @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[gds] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[gds]
let v1a   = v(xdut.xcore.sq1)
let v2a   = v(xdut.xcore.sq2)
let pcas  = v(xdut.xcore.xout.pcas)
let vdda  = v(vdd)

* x at full scale
alter vxp dc = 0.3
alter vxn dc = 0.1
op
let sq1b  = @n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq1.xm2.nsg13_lv_nmos[ids]
let sq2b  = @n.xdut.xcore.xsq2.xm1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xsq2.xm2.nsg13_lv_nmos[ids]
let mq1b  = abs(@n.xdut.xcore.xout.xmq1.nsg13_lv_pmos[ids])
let mq2b  = abs(@n.xdut.xcore.xout.xmq2.nsg13_lv_pmos[ids])
let mzb   = abs(@n.xdut.xcore.xout.xmz.nsg13_lv_pmos[ids])
let md2b  = abs(@n.xdut.xcore.xout.xmd2.nsg13_lv_pmos[ids])
let mc2b  = abs(@n.xdut.xcore.xout.xmc2.nsg13_lv_pmos[ids])
let mcgb  = abs(@n.xdut.xcore.xout.xmcg.nsg13_lv_pmos[ids])
let v1b   = v(xdut.xcore.sq1)
let v2b   = v(xdut.xcore.sq2)

* quiescent point
let sq1_ua       = 1e6*op1.sq1a
let mq_ua        = 1e6*op1.mq2a
let mz_ua        = 1e6*op1.mza
let mirror_ua    = 1e6*op1.md2a
let cg_ua        = 1e6*op1.mcga
let sq1_mv       = 1e3*op1.v1a
let sq2_mv       = 1e3*op1.v2a
let sq1_over_sq2_mv = 1e3*(op1.v1a - op1.v2a)
let pcas_mv      = 1e3*op1.pcas
let cg_vsg_mv    = 1e3*(op1.v1a - op1.pcas)
echo "sq1_ua = $&sq1_ua"
echo "mq_ua = $&mq_ua"
echo "mz_ua = $&mz_ua"
echo "mirror_ua = $&mirror_ua"
echo "cg_ua = $&cg_ua"
echo "sq1_mv = $&sq1_mv"
echo "sq2_mv = $&sq2_mv"
echo "sq1_over_sq2_mv = $&sq1_over_sq2_mv"
echo "pcas_mv = $&pcas_mv"
echo "cg_vsg_mv = $&cg_vsg_mv"

* mirror at the quiescent point
let copy_dc_pct  = 100*(op1.mc2a/op1.md2a - 1)
let copy_gm_pct  = 100*(op1.gmc2/op1.gmd2 - 1)
let diode_gm_us  = 1e6*op1.gmd2
let node2_load_pct = 100*(op1.gdsd2 + op1.gdsq2 + op1.gdssq)/op1.gmd2
let mq2_load_pct = 100*op1.gdsq2/op1.gmd2
let sq2_load_pct = 100*op1.gdssq/op1.gmd2
echo "copy_dc_pct = $&copy_dc_pct"
echo "copy_gm_pct = $&copy_gm_pct"
echo "diode_gm_us = $&diode_gm_us"
echo "node2_load_pct = $&node2_load_pct"
echo "mq2_load_pct = $&mq2_load_pct"
echo "sq2_load_pct = $&sq2_load_pct"

* terms of the step, shares of the squarer 1 step
let step1 = sq1b - op1.sq1a
let step_na        = 1e9*step1
let squarer_pct    = 100*((sq2b - op1.sq2a) - step1)/step1
let sq2_source_pct = -100*(mq2b - op1.mq2a)/step1
let mirror_pct     = 100*((mc2b - op1.mc2a) - (md2b - op1.md2a))/step1
let sq1_source_pct = 100*((mq1b - op1.mq1a) + (mzb - op1.mza))/step1
let path_pct       = 100*(mcgb - op1.mcga)/step1
let terms_pct      = squarer_pct + sq2_source_pct + mirror_pct + sq1_source_pct
let sq1_move_mv    = 1e3*(v1b - op1.v1a)
let sq2_move_mv    = 1e3*(v2b - op1.v2a)
echo "step_na = $&step_na"
echo "squarer_pct = $&squarer_pct"
echo "sq2_source_pct = $&sq2_source_pct"
echo "mirror_pct = $&mirror_pct"
echo "sq1_source_pct = $&sq1_source_pct"
echo "path_pct = $&path_pct"
echo "terms_pct = $&terms_pct"
echo "sq1_move_mv = $&sq1_move_mv"
echo "sq2_move_mv = $&sq2_move_mv"
.endc
.end
