* ======================================================================
* pair.inc  Demodulator pair between its drive and its loads
* ======================================================================

.include spice/spequad_iq.spice
.include benches/drive_iq.inc

.include benches/pd_low.inc

xdut vdd 0 xp xn yip yin yqp yqn outi outq pd spequad_iq

* each output loaded as the single channel's
.include benches/load_iq.inc
