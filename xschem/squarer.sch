v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {squarer: NMOS pair, sources at vss, drains joined} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p2 lab=inp}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=inn}
C {iopin.sym} 0 -80 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=7.35u w=1.47u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L 0.2; Vgs about 0.69 V at 7.9 uA, which lifts the summing nodes; 10.8 um2 for the quiescent sigma, since more area costs x bandwidth} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=7.35u w=1.47u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M1, driven with the opposite signal} 540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
