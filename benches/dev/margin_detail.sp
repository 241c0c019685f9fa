* margin_detail testbench: add_sub and squarer headroom at full scale

* ======================================================================
* margin_detail.sp  Headroom terms of the add_sub stack
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
let cg_margin = 1
let sink_margin = 1
let squarer_margin = 1
let vb_min = 1
let vb_max = 0
let sum_min = 2
let sum_max = 0
let cg_vdsat_max = 0
let sink_vdsat_max = 0

* x and y each at +FS, -FS and zero
foreach xv 0.3 0.1 0.2
  foreach yv 0.3 0.1 0.2
    let xn = 0.4 - $xv
    let yn = 0.4 - $yv
    alter vxp dc = $xv
    alter vxn dc = $&xn
    alter vyp dc = $yv
    alter vyn dc = $&yn
    op

    * common-gate devices and sinks
    foreach cell xsum xdiff
      foreach side ap bp an bn
        let vds = @n.xdut.xcore.{$cell}.xmcg{$side}.nsg13_lv_nmos[vds]
        let vdsat = @n.xdut.xcore.{$cell}.xmcg{$side}.nsg13_lv_nmos[vdss]
        if vds - vdsat lt cg_margin
          let cg_margin = vds - vdsat
        end
        if vdsat gt cg_vdsat_max
          let cg_vdsat_max = vdsat
        end
        let vds = @n.xdut.xcore.{$cell}.xms{$side}.nsg13_lv_nmos[vds]
        let vdsat = @n.xdut.xcore.{$cell}.xms{$side}.nsg13_lv_nmos[vdss]
        if vds - vdsat lt sink_margin
          let sink_margin = vds - vdsat
        end
        if vdsat gt sink_vdsat_max
          let sink_vdsat_max = vdsat
        end
        if vds lt vb_min
          let vb_min = vds
        end
        if vds gt vb_max
          let vb_max = vds
        end
      end
    end

    * summing nodes and squarers
    foreach node sp sn dp dn
      let v = v(xdut.xcore.{$node})
      if v lt sum_min
        let sum_min = v
      end
      if v gt sum_max
        let sum_max = v
      end
    end
    foreach cell xsq1 xsq2
      foreach device xm1 xm2
        let m = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss]
        if m lt squarer_margin
          let squarer_margin = m
        end
      end
    end
  end
end

* quiescent point
alter vxp dc = 0.2
alter vxn dc = 0.2
alter vyp dc = 0.2
alter vyn dc = 0.2
op
let vb_quiescent_mv  = 1e3*v(xdut.xpa)
let sum_quiescent_mv = 1e3*v(xdut.xcore.sp)
let ib_ua = 1e6*@n.xdut.xcore.xsum.xmcgap.nsg13_lv_nmos[ids]
let squarer_ua = 1e6*@n.xdut.xcore.xsq1.xm1.nsg13_lv_nmos[ids]
let idd_op_ua = -1e6*i(vdd)

let cg_margin_mv      = 1e3*cg_margin
let sink_margin_mv    = 1e3*sink_margin
let squarer_margin_mv = 1e3*squarer_margin
let vb_min_mv         = 1e3*vb_min
let vb_max_mv         = 1e3*vb_max
let sum_min_mv        = 1e3*sum_min
let sum_max_mv        = 1e3*sum_max
let cg_vdsat_mv       = 1e3*cg_vdsat_max
let sink_vdsat_mv     = 1e3*sink_vdsat_max
echo "cg_margin_mv = $&cg_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "squarer_margin_mv = $&squarer_margin_mv"
echo "vb_min_mv = $&vb_min_mv"
echo "vb_max_mv = $&vb_max_mv"
echo "vb_quiescent_mv = $&vb_quiescent_mv"
echo "sum_min_mv = $&sum_min_mv"
echo "sum_max_mv = $&sum_max_mv"
echo "sum_quiescent_mv = $&sum_quiescent_mv"
echo "cg_vdsat_mv = $&cg_vdsat_mv"
echo "sink_vdsat_mv = $&sink_vdsat_mv"
echo "ib_ua = $&ib_ua"
echo "squarer_ua = $&squarer_ua"
echo "idd_op_ua = $&idd_op_ua"
.endc
.end
