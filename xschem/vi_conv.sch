v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_conv: degenerated PMOS pair, split outputs} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=pbias}
C {opin.sym} 0 -250 0 0 {name=p6 lab=opa}
C {opin.sym} 0 -220 0 0 {name=p7 lab=ona}
C {opin.sym} 0 -190 0 0 {name=p8 lab=opb}
C {opin.sym} 0 -160 0 0 {name=p9 lab=onb}
T {tail sources} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MT1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA; 80 um2 for offset, 5 um fingers as the sink gate copy} 240 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -360 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=sp}
C {lab_pin.sym} 220 -360 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -360 0 0 {name=MT2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MT1} 640 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -390 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -360 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 620 -330 0 0 {name=l7 lab=sn}
C {lab_pin.sym} 620 -360 0 0 {name=l8 lab=vdd}
T {degeneration} 400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=RD w=1u l=66.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {17 kohm: with 2/gm, 40 kohm for 2.5 uA per copy at full scale} 420 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -250 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 400 -190 0 0 {name=l10 lab=sn}
T {pair, each side split into copies a and b} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPA l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {400 um2 at W/L 4 for a 0.4 % a/b split; 90 mV of tail headroom remains at slow and 85 C} 240 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -90 0 0 {name=l11 lab=sp}
C {lab_pin.sym} 180 -60 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=ona}
C {lab_pin.sym} 220 -60 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPB l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPA} 440 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -90 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 380 -60 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=onb}
C {lab_pin.sym} 420 -60 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MNA l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPA} 640 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 580 -60 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=opa}
C {lab_pin.sym} 620 -60 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MNB l=10u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPB} 840 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -90 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 780 -60 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 820 -30 0 0 {name=l25 lab=opb}
C {lab_pin.sym} 820 -60 0 0 {name=l26 lab=vdd}
