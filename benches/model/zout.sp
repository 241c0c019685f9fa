* model testbench: output impedance

* ======================================================================
* zout.sp  Output impedance, inputs at zero, no load
* ======================================================================

.include dut.inc

.param xdc=0 xamp=0 fx=250k phx=0 xac=0
.param ydc=0 yamp=0 fy=250k
vdd vdd 0 {vdd}
.include benches/drive.inc

* The 100 kohm load is left off, so that the impedance is the output's
* own. out is held at mid-supply through 10 Mohm, with a test current
* into it.
vmid  mid 0 {vdd/2}
rbias out mid 10meg
itest 0 out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1meg
let z_re = real(v(out))
let z_im = imag(v(out))
wrdata zout.txt z_re z_im
.endc
.end
