* ======================================================================
* pd_low.inc  Power-down pin held low, as a logic output drives it
* ======================================================================

vpd spd 0 dc 0
rpd spd pd 1k
