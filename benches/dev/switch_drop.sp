* switch_drop testbench: drops of the power-down switches in operation

* ======================================================================
* switch_drop.sp  Power-down switch drops at zero input and full scale
* ======================================================================

.param xdc=0 xamp=0 fx=1k phx=0 xac=0
.param ydc=0 yamp=0 fy=1k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control

* worst of zero input and x = y = +FS
let msw  = 0
let mswr = 0
let msf  = 0
let mfs  = 0
let msr  = 0
let msn2 = 0
foreach level 0 0.1
  alter vxp dc = 0.2 + $level
  alter vxn dc = 0.2 - $level
  alter vyp dc = 0.2 + $level
  alter vyn dc = 0.2 - $level
  op
  let msw  = max(msw, v(vdd) - v(xdut.xcore.xout.vsw))
  let mswr = max(mswr, v(vdd) - v(xdut.xcore.xout.vswr))
  let msf  = max(msf, v(xdut.xcore.foot))
  let mfs  = max(mfs, v(xdut.xbias.fs))
  let msr  = max(msr, v(vdd) - v(xdut.xbias.rtop))
  let msn2 = max(msn2, v(xdut.xbias.n2s) - v(xdut.xbias.rs))
end
let msw_mv  = 1e3*msw
let mswr_mv = 1e3*mswr
let msf_mv  = 1e3*msf
let mfs_mv  = 1e3*mfs
let msr_mv  = 1e3*msr
let msn2_mv = 1e3*msn2
echo "msw_mv = $&msw_mv"
echo "mswr_mv = $&mswr_mv"
echo "msf_mv = $&msf_mv"
echo "mfs_mv = $&mfs_mv"
echo "msr_mv = $&msr_mv"
echo "msn2_mv = $&msn2_mv"
.endc
.end
