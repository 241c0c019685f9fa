* margins testbench: saturation margins of the channel at full scale

* ======================================================================
* margins.sp  Least Vds - Vdsat over nine DC input points
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
let cg_margin = 1
let sink_margin = 1
let vi_margin = 1
let sq_margin = 1
let out_margin = 1
let bias_margin = 1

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
        let m = @n.xdut.xcore.{$cell}.xmcg{$side}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.xmcg{$side}.nsg13_lv_nmos[vdss]
        if m lt cg_margin
          let cg_margin = m
        end
        let m = @n.xdut.xcore.{$cell}.xms{$side}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.xms{$side}.nsg13_lv_nmos[vdss]
        if m lt sink_margin
          let sink_margin = m
        end
      end
    end

    * squarers
    foreach cell xsq1 xsq2
      foreach device xm1 xm2
        let m = @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$cell}.{$device}.nsg13_lv_nmos[vdss]
        if m lt sq_margin
          let sq_margin = m
        end
      end
    end

    * output stage sources, mirror copy, common gate and amplifier
    foreach device xmq1 xmq2 xmz xmc2 xmcg xmload
      let m = @n.xdut.xcore.xout.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xcore.xout.{$device}.nsg13_lv_pmos[vdss]
      if m lt out_margin
        let out_margin = m
      end
    end
    foreach device xmtia xmcent xmrs
      let m = @n.xdut.xcore.xout.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xout.{$device}.nsg13_lv_nmos[vdss]
      if m lt out_margin
        let out_margin = m
      end
    end

    * centring servo
    foreach device xmot xmoa xmob xmzc xmpr
      let m = @n.xdut.xbias.{$device}.nsg13_lv_pmos[vds] - @n.xdut.xbias.{$device}.nsg13_lv_pmos[vdss]
      if m lt bias_margin
        let bias_margin = m
      end
    end
    foreach device xmncl xmol2
      let m = @n.xdut.xbias.{$device}.nsg13_lv_nmos[vds] - @n.xdut.xbias.{$device}.nsg13_lv_nmos[vdss]
      if m lt bias_margin
        let bias_margin = m
      end
    end

    * converter tails and pairs
    foreach cell xvix xviy
      foreach device xmt1 xmt2 xmpa xmpb xmna xmnb
        let m = @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vdss]
        if m lt vi_margin
          let vi_margin = m
        end
      end
    end
  end
end

let cg_margin_mv   = 1e3*cg_margin
let sink_margin_mv = 1e3*sink_margin
let vi_margin_mv   = 1e3*vi_margin
let sq_margin_mv   = 1e3*sq_margin
let out_margin_mv  = 1e3*out_margin
let bias_margin_mv = 1e3*bias_margin
echo "cg_margin_mv = $&cg_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "vi_margin_mv = $&vi_margin_mv"
echo "sq_margin_mv = $&sq_margin_mv"
echo "out_margin_mv = $&out_margin_mv"
echo "bias_margin_mv = $&bias_margin_mv"
.endc
.end
