v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {add_sub: current adder-subtractor, eight transistors} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=vcg}
C {ipin.sym} 0 -270 0 0 {name=p4 lab=nsink}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=ap}
C {ipin.sym} 0 -210 0 0 {name=p6 lab=an}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=bp}
C {ipin.sym} 0 -150 0 0 {name=p8 lab=bn}
C {opin.sym} 0 -120 0 0 {name=p9 lab=outp}
C {opin.sym} 0 -90 0 0 {name=p10 lab=outn}
C {iopin.sym} 0 -60 0 0 {name=p11 lab=foot}
T {loads} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=RLP w=1u l=139u model=rppd body=vss spiceprefix=X b=0 m=1}
T {36 kohm: R_L*2Ib = vdd - Vgs_sq; 139 um2 for 0.3 % matching} 260 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 240 -270 0 0 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 640 -300 0 0 {name=RLN w=1u l=139u model=rppd body=vss spiceprefix=X b=0 m=1}
T {matched to RLP} 660 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 640 -270 0 0 {name=l4 lab=outn}
T {common-gate inputs} 200 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MCGAP l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion at Ib; 10 um halves the drain load on the summing node} 240 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=vcg}
C {lab_pin.sym} 220 -70 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MCGBP l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCGAP} 440 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=vcg}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MCGAN l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCGAP} 640 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 580 -100 0 0 {name=l14 lab=vcg}
C {lab_pin.sym} 620 -70 0 0 {name=l15 lab=an}
C {lab_pin.sym} 620 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MCGBN l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCGAP} 840 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=vcg}
C {lab_pin.sym} 820 -70 0 0 {name=l19 lab=bn}
C {lab_pin.sym} 820 -100 0 0 {name=l20 lab=vss}
T {sinks: V-I quiescent current plus Ib} 200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MSAP l=15u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1800 um2 for the quiescent sigma; W/L kept for Vdsat about 0.14 V; 20 um fingers as MNS, MNB and MNSB; sources on foot, the power-down switch of the core} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 0 {name=l21 lab=ap}
C {lab_pin.sym} 180 100 0 0 {name=l22 lab=nsink}
C {lab_pin.sym} 220 130 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 220 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSBP l=15u w=140u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the carrier input: 7 fingers of MSAP for the larger V-I current of vi_carrier, so its load current stays} 440 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=nsink}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSAN l=15u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MSAP} 640 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=an}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=nsink}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=foot}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MSBN l=15u w=140u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MSBP} 840 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l33 lab=bn}
C {lab_pin.sym} 780 100 0 0 {name=l34 lab=nsink}
C {lab_pin.sym} 820 130 0 0 {name=l35 lab=foot}
C {lab_pin.sym} 820 100 0 0 {name=l36 lab=vss}
