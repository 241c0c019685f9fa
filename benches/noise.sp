* noise testbench: input-referred noise of the x path, y at full-scale DC

* ======================================================================
* noise.sp  Small-signal noise of the x path
* ======================================================================

.param xdc=0 xamp=0 fx=250k phx=0 xac=0
.param ydc=0.2 yamp=0 fy=250k
vdd vdd 0 {vdd}
.include benches/channel.inc

.control
set wr_singlescale
set wr_vecnames

* referred to the xp source, whose step is a step of x
noise v(out) vxp dec 20 1k 10meg 1
setplot noise1
let in_density = inoise_spectrum
let out_density = onoise_spectrum
wrdata noise.txt in_density out_density

* integrated totals of the whole circuit and of each device
setplot noise2
print all > noise_totals.txt
.endc
.end
