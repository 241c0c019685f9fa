* ======================================================================
* pd_cycles.inc  Power-down cycles and a short pulse on pd
* ======================================================================

* A CMOS output drives pd through 1 kohm with 10 ns edges, between 10 %
* and 90 % of vdd. pd is high from the start, falls at 5 us, is high
* again from 35 to 55 us, and pulses high for 300 ns at 85 us. The dc
* value gives the working point; the transient starts from the first
* pwl value.
.param pdl = {0.1*vdd}
.param pdh = {0.9*vdd}
vpd spd 0 dc {pdl} pwl(0 {pdh} 5u {pdh} 5.01u {pdl} 35u {pdl} 35.01u {pdh} 55u {pdh} 55.01u {pdl}
+ 85u {pdl} 85.01u {pdh} 85.3u {pdh} 85.31u {pdl})
rpd spd pd 1k
