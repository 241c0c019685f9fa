* ======================================================================
* channel.inc  Whole channel between its drive and its load
* ======================================================================

.include spice/spequad.spice
.include benches/drive.inc

.include benches/pd_low.inc

xdut vdd 0 xp xn yp yn out pd spequad

.include benches/load.inc
