* ======================================================================
* pd_cycles.inc  Power-down cycles and a short pulse on pd
* ======================================================================

* A logic output drives pd through 1 kohm with 10 ns edges. pd is high
* from the start, falls at 5 us, is high again from 35 to 55 us, and
* pulses high for 300 ns at 85 us. The dc value of 0 V gives the
* working point; the transient starts from its first pwl value.
vpd spd 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 35u 0 35.01u {vdd} 55u {vdd} 55.01u 0
+ 85u 0 85.01u {vdd} 85.3u {vdd} 85.31u 0)
rpd spd pd 1k
