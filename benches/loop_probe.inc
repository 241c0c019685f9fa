* ======================================================================
* loop_probe.inc  Middlebrook probe between loopin and loopret
* ======================================================================

* The deck wires the amplifier input of the opened loop to loopin and the
* feedback return to loopret.
vz loopin loopret dc 0 ac 1
iz 0      loopin  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1 10g
let vx = v(loopin)
let vy = v(loopret)

* current injection
alter vz ac = 0
alter iz ac = 1
ac dec 20 1 10g

let vx_re = real(ac1.vx)
let vx_im = imag(ac1.vx)
let vy_re = real(ac1.vy)
let vy_im = imag(ac1.vy)
let iz_re = real(i(vz))
let iz_im = imag(i(vz))
wrdata stb.txt vx_re vx_im vy_re vy_im iz_re iz_im

let points = length(frequency)
echo "stb_points = $&points"
.endc
