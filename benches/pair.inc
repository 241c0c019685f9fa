* ======================================================================
* pair.inc  Demodulator pair between its drive and its loads
* ======================================================================

.include spice/spequad_iq.spice
.include benches/drive_iq.inc

xdut vdd 0 xp xn yip yin yqp yqn outi outq spequad_iq

* each output loaded as the single channel's
.include benches/load_iq.inc
