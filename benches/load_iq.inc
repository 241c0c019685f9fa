* ======================================================================
* load_iq.inc  Output loads of the pair: 2 pF and 100 kohm to mid-supply
* ======================================================================

vmid   mid 0 {vdd/2}
rloadi outi mid 100k
cloadi outi mid 2p
rloadq outq mid 100k
cloadq outq mid 2p
