* model testbench: demodulated outputs of the pair at count phases

* ======================================================================
* iq_phase.sp  x, yi and yq at full scale, x phase stepped
* ======================================================================

* The run folder's phases.inc sets the number of phases (count), equally
* spaced over the cycle, with .csparam. Record k holds phase 360 k/count.
.include dut.inc
.include phases.inc

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param yidc=0 yiamp=0.2 yqdc=0 yqamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/drive_iq.inc
.include benches/load_iq.inc

.control
set wr_singlescale
set wr_vecnames

* one carrier cycle to settle, two to average
let index = 0
while index < count
  let phase = 360 * index / count
  alterparam phx = $&phase
  reset
  tran 5n 12u 0 20n
  let outi = v(outi)
  let outq = v(outq)
  set record = phase_{$&index}.txt
  wrdata $record outi outq
  let index = index + 1
end
.endc
.end
