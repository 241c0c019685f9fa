* ======================================================================
* vi_headroom.sp  V-I converter saturation margins and gain
* ======================================================================

* ----------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------
vss vss 0 0
vdd vdd 0 {vdd}
xbias vdd vss pbias nbias vcg nsink ncent psq nc nc bias_ref

* ----------------------------------------------------------------------
* Converter, gates through 1 kohm, outputs held at vb
* ----------------------------------------------------------------------
.param vp=0.2 vn=0.2 vb=0.24
vinp inps 0 {vp}
vinn inns 0 {vn}
rinp inps inp 1k
rinn inns inn 1k
xdut vdd vss inp inn pbias opa ona opb onb vi_conv

vopa opa 0 {vb}
vona ona 0 {vb}
vopb opb 0 {vb}
vonb onb 0 {vb}

.control
let margin = 1

* gate pairs over 0.1 to 0.3 V, outputs at both ends of the vb window
foreach out 0.2 0.27
  foreach gates 0.1 0.2 0.3
    foreach other 0.1 0.2 0.3
      alterparam vb = $out
      alterparam vp = $gates
      alterparam vn = $other
      reset
      op
      foreach device xmt1 xmt2 xmpa xmpb xmna xmnb
        let m = @n.xdut.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$device}.nsg13_lv_pmos[vdss]
        if m lt margin
          let margin = m
        end
      end
    end
  end
end

set margin = $&margin

* signal per copy at full scale
alterparam vb = 0.24
alterparam vp = 0.3
alterparam vn = 0.1
reset
op
let plus = i(vopa)
set plus = $&plus
alterparam vp = 0.1
alterparam vn = 0.3
reset
op
let minus = i(vopa)
set minus = $&minus

let vi_headroom_mv = 1e3*$margin
let copy_signal_ua = 1e6*($plus - $minus)/2
echo "vi_headroom_mv = $&vi_headroom_mv"
echo "copy_signal_ua = $&copy_signal_ua"
.endc
.end
