* ======================================================================
* pd_low.inc  Power-down pin low, as a logic output drives it
* ======================================================================

* A CMOS output low, at its 10 % of vdd, through 1 kohm
vpd spd 0 dc {0.1*vdd}
rpd spd pd 1k
