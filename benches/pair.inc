* ======================================================================
* pair.inc  Demodulator pair between its drive and its loads
* ======================================================================

.include spice/spequad_iq.spice
.include benches/drive_iq.inc

xdut vdd 0 xp xn yip yin yqp yqn outi outq spequad_iq

* each output loaded as the single channel's: 2 pF and 100 kohm to VDD/2
vmid   mid 0 {vdd/2}
rloadi outi mid 100k
cloadi outi mid 2p
rloadq outq mid 100k
cloadq outq mid 2p
