* model testbench: demodulated output at eight carrier phases

* ======================================================================
* phase.sp  Both inputs at full scale, x phase stepped
* ======================================================================

* The run folder's phases.inc sets the number of phases (count), equally
* spaced over the cycle, with .csparam. Record k holds phase 360 k/count.
.include dut.inc
.include phases.inc

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param ydc=0 yamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/drive.inc
.include benches/load.inc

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
  let out = v(out)
  set record = phase_{$&index}.txt
  wrdata $record out
  let index = index + 1
end
.endc
.end
