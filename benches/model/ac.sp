* model testbench: x-path response and input admittance

* ======================================================================
* ac.sp  x-path response at the pins, y at full-scale DC
* ======================================================================

.include dut.inc

.param xdc=0 xamp=0 fx=250k phx=0 xac=1
.param ydc=0.2 yamp=0 fy=250k
vdd vdd 0 {vdd}
.include benches/drive.inc
.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1G

* response from the pins, so that the 1 kohm source and the input
* capacitance stay out of the pole
let h = v(out) / (v(xp) - v(xn))
let h_re = real(h)
let h_im = imag(h)

* admittance of the xp pin
let ypin = (v(sxp) - v(xp)) / 1k / v(xp)
let ypin_re = real(ypin)
let ypin_im = imag(ypin)
wrdata ac.txt h_re h_im ypin_re ypin_im
.endc
.end
