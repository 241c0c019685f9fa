* model testbench: long x-path record for its spectrum

* ======================================================================
* tone.sp  x a 100 kHz sine, y at full-scale DC, many cycles
* ======================================================================

* The run folder's tone.inc sets the number of cycles after the first
* (cycles) and the amplitude of x (amplitude, V peak differential) with
* .csparam and .param.
.include dut.inc
.include tone.inc

.param xdc=0 fx=100k phx=0 xac=0
.param ydc=0.2 yamp=0 fy=100k
vdd vdd 0 {vdd}
.include benches/drive.inc
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
let stop = (cycles + 1) / 100k
tran 20n $&stop 0 20n
let out = v(out)
wrdata tone.txt out
.endc
.end
