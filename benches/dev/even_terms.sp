* even_terms testbench: DC output of x and y alone and of x beside y

* ======================================================================
* even_terms.sp  Even-term DC of the channel, input by input
* ======================================================================

.param xdc=0 xamp=0.2 fx=250k phx=0 xac=0
.param ydc=0 yamp=0.2 fy=250k
vdd vdd 0 {vdd}
.include benches/channel.inc

* Every run settles one carrier cycle and averages two. The output is
* given less its quiescent value, in mV.
.control
save out
op
let zero = v(out)

* y alone
alterparam xamp = 0
reset
tran 5n 12u 0 20n
meas tran y_alone avg v(out) from=4u to=12u
let y_alone_mv = 1e3*(y_alone - op1.zero)
echo "y_alone_mv = $&y_alone_mv"

* x alone at the carrier and at twice the carrier
alterparam xamp = 0.2
alterparam yamp = 0
reset
tran 5n 12u 0 20n
meas tran x_alone avg v(out) from=4u to=12u
let x_alone_mv = 1e3*(x_alone - op1.zero)
echo "x_alone_mv = $&x_alone_mv"

alterparam fx = 500k
reset
tran 5n 12u 0 20n
meas tran x2_alone avg v(out) from=4u to=12u
let x2_alone_mv = 1e3*(x2_alone - op1.zero)
echo "x2_alone_mv = $&x2_alone_mv"

* x at twice and three times the carrier beside y
alterparam yamp = 0.2
reset
tran 5n 12u 0 20n
meas tran x2_y avg v(out) from=4u to=12u
let x2_y_mv = 1e3*(x2_y - op1.zero)
echo "x2_y_mv = $&x2_y_mv"

alterparam fx = 750k
reset
tran 5n 12u 0 20n
meas tran x3_y avg v(out) from=4u to=12u
let x3_y_mv = 1e3*(x3_y - op1.zero)
echo "x3_y_mv = $&x3_y_mv"

* x at the carrier, 90 degrees from y
alterparam fx = 250k
alterparam phx = 90
reset
tran 5n 12u 0 20n
meas tran x_quadrature avg v(out) from=4u to=12u
let x_quadrature_mv = 1e3*(x_quadrature - op1.zero)
echo "x_quadrature_mv = $&x_quadrature_mv"
.endc
.end
