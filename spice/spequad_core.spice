* ======================================================================
* spequad_core.spice  Multiplier core: adder-subtractors, squarers, output
* ======================================================================

* fb and tin are separate ports so that the stability testbench can open
* the transimpedance loop; the level above joins them.
.subckt spequad_core vdd vss nbias vcg nsink ncent psq
+ xpa xna xpb xnb ypa yna ypb ynb out fb tin pd

* sum and difference cells; the difference cell takes y crossed
xsum  vdd vss vcg nsink xpa xna ypa yna sp sn foot add_sub
xdiff vdd vss vcg nsink xpb xnb ynb ypb dp dn foot add_sub

* squarers
xsq1 vss sp sn sq1 squarer
xsq2 vss dp dn sq2 squarer

* output stage
xout vdd vss nbias psq ncent sq1 sq2 tin fb out pd foot out_stage

* Estimated wire loads, about 100 um of Metal2 per net. They are dropped
* from the netlist that layout is compared with, and the extracted core
* replaces them.
cwsp  sp  vss 20f
cwsn  sn  vss 20f
cwdp  dp  vss 20f
cwdn  dn  vss 20f
cwsq1 sq1 vss 20f
cwsq2 sq2 vss 20f
cwtin tin vss 10f
cwft  foot vss 40f
.ends spequad_core
