* model testbench: DC transfer over a grid of x and y

* ======================================================================
* grid.sp  DC output over a grid of x and y, and idle supply current
* ======================================================================

* xn and yn mirror xp and yp about the common mode, so that one nested
* sweep steps both differential inputs. The run folder's sweep.inc sets
* the limits of xp and yp (lo, hi, step) with .csparam.
.include dut.inc
.include sweep.inc

.param cm = 0.2
vdd vdd 0 {vdd}
vxp sxp 0 dc {cm}
vyp syp 0 dc {cm}
bxn sxn 0 v = {2*cm} - v(sxp)
byn syn 0 v = {2*cm} - v(syp)
rxp sxp xp 1k
rxn sxn xn 1k
ryp syp yp 1k
ryn syn yn 1k

.include benches/load.inc

.control
set wr_singlescale
set wr_vecnames

* idle point
op
let idd = -i(vdd)
let vout = v(out)
echo "idd $&idd" > grid_op.txt
echo "out $&vout" >> grid_op.txt

* grid
dc vxp $&lo $&hi $&step vyp $&lo $&hi $&step
let x = v(xp) - v(xn)
let y = v(yp) - v(yn)
let out = v(out)
wrdata grid.txt x y out
.endc
.end
