v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: beta multiplier and tracking replicas} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -670 0 0 {name=p2 lab=vss}
C {opin.sym} 0 -640 0 0 {name=p3 lab=pbias}
C {opin.sym} 0 -610 0 0 {name=p4 lab=nbias}
C {opin.sym} 0 -580 0 0 {name=p5 lab=vcg}
C {opin.sym} 0 -550 0 0 {name=p6 lab=nsink}
C {opin.sym} 0 -520 0 0 {name=p7 lab=ncent}
C {opin.sym} 0 -490 0 0 {name=p8 lab=psq}
C {opin.sym} 0 -460 0 0 {name=p9 lab=nc}
C {ipin.sym} 0 -430 0 0 {name=p10 lab=ncs}
C {ipin.sym} 0 -370 0 0 {name=p11 lab=pd}
T {nc and ncs are joined one level up; they are two ports so that a testbench can open the servo loop} 40 -400 0 0 0.2 0.2 {}
T {beta multiplier} 200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -660 0 0 {name=MP1 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3 uA: 4 um fingers at 1 uA, the pbias design point} 240 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -690 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -660 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -630 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 220 -660 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -660 0 0 {name=MP2 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP1; drives several pF of pbias} 440 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -690 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -660 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -630 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 420 -660 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -560 0 0 {name=MN1 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 um fingers at 1 uA, the nbias design point} 240 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -590 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 180 -560 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 -530 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 -560 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -560 0 0 {name=MN2 l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 x MN1} 440 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -590 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 380 -560 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 -530 0 0 {name=l15 lab=n2s}
C {lab_pin.sym} 420 -560 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -560 0 0 {name=RS w=1u l=88u model=rppd body=vss spiceprefix=X b=0 m=1}
T {22.8 kohm sets 3 uA at typical} 620 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -590 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 600 -530 0 0 {name=l18 lab=vss}
T {start-up} 800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -660 0 0 {name=MSU l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, about 0.1 uA; gate on pdr, so it is off in power-down} 840 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -690 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -660 0 0 {name=l20 lab=pdr}
C {lab_pin.sym} 820 -630 0 0 {name=l21 lab=st}
C {lab_pin.sym} 820 -660 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -560 0 0 {name=MSD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector; L of MN1 so it shares its threshold} 840 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -590 0 0 {name=l23 lab=st}
C {lab_pin.sym} 780 -560 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 820 -530 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 -560 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -560 0 0 {name=MSI l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, off once nbias is up} 1040 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -590 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 980 -560 0 0 {name=l28 lab=st}
C {lab_pin.sym} 1020 -530 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1020 -560 0 0 {name=l30 lab=vss}
T {squarer replica} 200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=RR1 w=1u l=139u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.5 R_L as two R_L segments and a half, so 2Ib is 2.5 times the replica current} 220 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -410 0 0 {name=l31 lab=rtop}
C {lab_pin.sym} 200 -350 0 0 {name=l32 lab=r1}
C {sg13g2_pr/rppd.sym} 300 -380 0 0 {name=RR2 w=1u l=139u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -410 0 0 {name=l33 lab=r1}
C {lab_pin.sym} 300 -350 0 0 {name=l34 lab=r2}
C {sg13g2_pr/rppd.sym} 400 -380 0 0 {name=RR3 w=1u l=69.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -410 0 0 {name=l35 lab=r2}
C {lab_pin.sym} 400 -350 0 0 {name=l36 lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=MNR l=7.35u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W 1.1 um: a squarer device at the same density carries 1.34 times its current, which lifts the summing nodes; L as the squarers} 640 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -410 0 0 {name=l39 lab=rep}
C {lab_pin.sym} 580 -380 0 0 {name=l40 lab=rep}
C {lab_pin.sym} 620 -350 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 -380 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -380 0 0 {name=MNRC l=7.35u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNR} 840 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -410 0 0 {name=l43 lab=psq}
C {lab_pin.sym} 780 -380 0 0 {name=l44 lab=rep}
C {lab_pin.sym} 820 -350 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 -380 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MPI l=6u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 6 um holds the Ib copies within 1 % of each other; 8 fingers set the 2.5 R_L ratio; psq feeds the output stage sources} 1040 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -410 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 980 -380 0 0 {name=l48 lab=psq}
C {lab_pin.sym} 1020 -350 0 0 {name=l49 lab=psq}
C {lab_pin.sym} 1020 -380 0 0 {name=l50 lab=vdd}
T {sink gate: V-I quiescent plus Ib, half scale} 200 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPIS l=6u w=38u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Ib less 5 %, which offsets the DIBL excess of MNRC, MNS and the wide sinks} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l52 lab=psq}
C {lab_pin.sym} 220 -170 0 0 {name=l53 lab=nsink}
C {lab_pin.sym} 220 -200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPQS l=2u w=19.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a V-I output copy; 4.9 um fingers offset its 2 % DIBL excess over the tails} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 420 -170 0 0 {name=l57 lab=nsink}
C {lab_pin.sym} 420 -200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNCS l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common-gate copy in triode at half the density of the common-gate devices; holds MNS drain near vb} 640 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -230 0 0 {name=l59 lab=nsink}
C {lab_pin.sym} 580 -200 0 0 {name=l60 lab=vcg}
C {lab_pin.sym} 620 -170 0 0 {name=l61 lab=y}
C {lab_pin.sym} 620 -200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNS l=15u w=120u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a whole sink, at its current, so that the branch charges nsink of both channels within the start-up time} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 0 {name=l63 lab=y}
C {lab_pin.sym} 580 -100 0 0 {name=l64 lab=nsink}
C {lab_pin.sym} 620 -70 0 0 {name=l65 lab=fs}
C {lab_pin.sym} 620 -100 0 0 {name=l66 lab=vss}
T {common-gate bias} 800 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPCV l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pbias share of the MNB current} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l68 lab=pbr2}
C {lab_pin.sym} 820 -170 0 0 {name=l69 lab=vcg}
C {lab_pin.sym} 820 -200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPIV l=6u w=19u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPIS at half size, so MNB sees the sink current mix} 1240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l74 lab=psq}
C {lab_pin.sym} 1220 -170 0 0 {name=l75 lab=vcg}
C {lab_pin.sym} 1220 -200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNCR l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow finger: its extra Vgs puts vb about 0.1 V above the sink Vdsat, which covers the dip at full scale} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l77 lab=vcg}
C {lab_pin.sym} 980 -100 0 0 {name=l78 lab=vcg}
C {lab_pin.sym} 1020 -70 0 0 {name=l79 lab=x}
C {lab_pin.sym} 1020 -100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPCX l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tops MNB up to 97 % of the sink density} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l82 lab=pbr2}
C {lab_pin.sym} 1220 -70 0 0 {name=l83 lab=x}
C {lab_pin.sym} 1220 -100 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RPB1 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
T {230 kohm with CPB keeps the x signal on pbias out of the vcg replica above 0.4 MHz} 1420 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -230 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 1400 -170 0 0 {name=l138 lab=pb1}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RPB2 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as RPB1} 1520 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -230 0 0 {name=l139 lab=pb1}
C {lab_pin.sym} 1500 -170 0 0 {name=l140 lab=pbr}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CPB model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
T {1.5 pF, since a larger one slows pbias at start-up} 1620 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -230 0 0 {name=l141 lab=pbr}
C {lab_pin.sym} 1600 -170 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CCG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF against the common-gate coupling near 15 MHz; a larger one slows vcg at start-up} 1720 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -230 0 0 {name=l143 lab=vcg}
C {lab_pin.sym} 1700 -170 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=15u w=60u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three sink fingers at 95 % density, just inside triode, so x tracks their Vdsat} 1040 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l85 lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l86 lab=nsb}
C {lab_pin.sym} 1020 30 0 0 {name=l87 lab=fb}
C {lab_pin.sym} 1020 0 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=RPB3 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
T {one RPB segment, which with CPB2 gives the direct pbias share of the replica the pole that nsb gives the other} 1420 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 30 0 0 {name=l161 lab=pbr}
C {lab_pin.sym} 1400 90 0 0 {name=l162 lab=pbr2}
C {sg13g2_pr/cap_cmim.sym} 1700 60 0 0 {name=CPB2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {0.3 pF, the best of 0 to 1 pF at slow} 1720 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 30 0 0 {name=l163 lab=pbr2}
C {lab_pin.sym} 1700 90 0 0 {name=l164 lab=vdd}
T {sink gate copy of the vcg replica} 1900 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPISB l=6u w=19u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPIS at half size} 1940 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -230 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l146 lab=psq}
C {lab_pin.sym} 1920 -170 0 0 {name=l147 lab=nsb}
C {lab_pin.sym} 1920 -200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPQSB l=2u w=9.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPQS at half size, on the filtered pbias} 2140 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -230 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2080 -200 0 0 {name=l150 lab=pbr}
C {lab_pin.sym} 2120 -170 0 0 {name=l151 lab=nsb}
C {lab_pin.sym} 2120 -200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MNCSB l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCS at half size} 1940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 -130 0 0 {name=l153 lab=nsb}
C {lab_pin.sym} 1880 -100 0 0 {name=l154 lab=vcg}
C {lab_pin.sym} 1920 -70 0 0 {name=l155 lab=yb}
C {lab_pin.sym} 1920 -100 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=MNSB l=15u w=60u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNS at half size, with only MNB on nsb, so it settles well ahead of nsink and its pole sits near 2 MHz} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -130 0 0 {name=l157 lab=yb}
C {lab_pin.sym} 2080 -100 0 0 {name=l158 lab=nsb}
C {lab_pin.sym} 2120 -70 0 0 {name=l159 lab=fsb}
C {lab_pin.sym} 2120 -100 0 0 {name=l160 lab=vss}
T {centring servo} 200 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RC1 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
T {two RF segments above and below: Thevenin vdd/2 through RF} 220 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 70 0 0 {name=l89 lab=ctop}
C {lab_pin.sym} 200 130 0 0 {name=l90 lab=c1}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RC2 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l91 lab=c1}
C {lab_pin.sym} 300 130 0 0 {name=l92 lab=nc}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RC3 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l93 lab=nc}
C {lab_pin.sym} 400 130 0 0 {name=l94 lab=c2}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RC4 w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 0 {name=l95 lab=c2}
C {lab_pin.sym} 500 130 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MZC l=6u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MZ, so MNCL also carries the common-gate standing current} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l98 lab=psq}
C {lab_pin.sym} 620 130 0 0 {name=l99 lab=nc}
C {lab_pin.sym} 620 100 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNCL l=12u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MCENT; sinks what the Thevenin source and MZC deliver into nc} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 70 0 0 {name=l101 lab=nc}
C {lab_pin.sym} 780 100 0 0 {name=l102 lab=ncent}
C {lab_pin.sym} 820 130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MTR l=0.18u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTIA replica: 20 pbias units against its 80; W 10 um rather than 8 offsets the DIBL of its lower drain} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 70 0 0 {name=l105 lab=vr}
C {lab_pin.sym} 980 100 0 0 {name=l106 lab=vr}
C {lab_pin.sym} 1020 130 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPR l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 pbias units} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 1220 130 0 0 {name=l111 lab=vr}
C {lab_pin.sym} 1220 100 0 0 {name=l112 lab=vdd}
T {error amplifier: holds nc at vr} 200 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MOT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one pbias unit, 1 uA tail} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} 220 330 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MOA l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS pair for inputs near 0.3 to 0.45 V, well at the tail for tail headroom at slow; 64 um2 for about 0.5 mV offset} 440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l117 lab=tail}
C {lab_pin.sym} 380 300 0 0 {name=l118 lab=ncs}
C {lab_pin.sym} 420 330 0 0 {name=l119 lab=oa}
C {lab_pin.sym} 420 300 0 0 {name=l120 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MOB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MOA} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l121 lab=tail}
C {lab_pin.sym} 580 300 0 0 {name=l122 lab=vr}
C {lab_pin.sym} 620 330 0 0 {name=l123 lab=ncent}
C {lab_pin.sym} 620 300 0 0 {name=l124 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MOL1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long mirror load; ncent with MCENT and MNCL gates is the dominant pole} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l125 lab=oa}
C {lab_pin.sym} 780 300 0 0 {name=l126 lab=oa}
C {lab_pin.sym} 820 330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MOL2 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MOL1} 1040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 0 {name=l129 lab=ncent}
C {lab_pin.sym} 980 300 0 0 {name=l130 lab=oa}
C {lab_pin.sym} 1020 330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MCN l=16u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {about 6 pF of gate to vss on ncent, for 60 degrees or more of servo phase margin against the pole at nc; an NMOS to vss, because a PMOS to vdd leaks 0.2 uA through its gate in power-down at fast} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l134 lab=ncent}
C {lab_pin.sym} 1220 330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l136 lab=vss}
T {power-down} 200 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, threshold near 0.4 V; a narrow PMOS, because with pd at 90 % of vdd it leaks about 20 nA at fast} 240 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 510 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 180 540 0 0 {name=l202 lab=pd}
C {lab_pin.sym} 220 570 0 0 {name=l203 lab=pdb}
C {lab_pin.sym} 220 540 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MIP} 240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 610 0 0 {name=l205 lab=pdb}
C {lab_pin.sym} 180 640 0 0 {name=l206 lab=pd}
C {lab_pin.sym} 220 670 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=MSR l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the replica chain; about 0.3 kohm against 90 kohm, so Ib moves 0.3 % or less} 440 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 510 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 380 540 0 0 {name=l210 lab=pdr}
C {lab_pin.sym} 420 570 0 0 {name=l211 lab=rtop}
C {lab_pin.sym} 420 540 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=MSC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens the servo divider; 1.5 kohm against 460 kohm moves nc by under 1 mV} 640 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 580 540 0 0 {name=l214 lab=pdr}
C {lab_pin.sym} 620 570 0 0 {name=l215 lab=ctop}
C {lab_pin.sym} 620 540 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=MHPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pbias at vdd; smallest device, since only leakage and MP2 fight it} 840 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 510 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 780 540 0 0 {name=l218 lab=pdb}
C {lab_pin.sym} 820 570 0 0 {name=l219 lab=pbias}
C {lab_pin.sym} 820 540 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=MHPQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds psq at vdd, as MHPB, once MSR has starved MNRC} 1040 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 510 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 980 540 0 0 {name=l222 lab=pdb}
C {lab_pin.sym} 1020 570 0 0 {name=l223 lab=psq}
C {lab_pin.sym} 1020 540 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MHNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds nbias at vss; L 0.13 um has the highest threshold, so the least leakage in normal operation} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 610 0 0 {name=l225 lab=nbias}
C {lab_pin.sym} 380 640 0 0 {name=l226 lab=pdr}
C {lab_pin.sym} 420 670 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 420 640 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MHNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds nsink at vss, as MHNB} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 610 0 0 {name=l229 lab=nsink}
C {lab_pin.sym} 580 640 0 0 {name=l230 lab=pdr}
C {lab_pin.sym} 620 670 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MHCG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds vcg at vss, as MHNB} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 610 0 0 {name=l233 lab=vcg}
C {lab_pin.sym} 780 640 0 0 {name=l234 lab=pdr}
C {lab_pin.sym} 820 670 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 820 640 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MHNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ncent at vss, as MHNB} 1040 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 610 0 0 {name=l237 lab=ncent}
C {lab_pin.sym} 980 640 0 0 {name=l238 lab=pdr}
C {lab_pin.sym} 1020 670 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MHST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the injector gate low, so the start-up branch stays off} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 610 0 0 {name=l241 lab=st}
C {lab_pin.sym} 1180 640 0 0 {name=l242 lab=pdr}
C {lab_pin.sym} 1220 670 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1220 640 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 740 0 0 {name=MSN2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cuts the leakage of MN2 at fast; 65 ohm against the 22.8 kohm of RS moves the reference by 0.3 %} 440 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 710 0 0 {name=l301 lab=n2s}
C {lab_pin.sym} 380 740 0 0 {name=l302 lab=pdb}
C {lab_pin.sym} 420 770 0 0 {name=l303 lab=rs}
C {lab_pin.sym} 420 740 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MFS l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNS source switch at the current density of the foot switch of the core (MNS carries one sink current of eight), so nsink rises by the same drop as the sink sources} 640 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 710 0 0 {name=l305 lab=fs}
C {lab_pin.sym} 580 740 0 0 {name=l306 lab=pdb}
C {lab_pin.sym} 620 770 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 620 740 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 740 0 0 {name=MFB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MFS at half width for MNB, which carries half a sink current, so vb follows the sink sources} 840 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 710 0 0 {name=l309 lab=fb}
C {lab_pin.sym} 780 740 0 0 {name=l310 lab=pdb}
C {lab_pin.sym} 820 770 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 820 740 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 740 0 0 {name=MFSB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MFB, for MNSB} 1040 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 710 0 0 {name=l313 lab=fsb}
C {lab_pin.sym} 980 740 0 0 {name=l314 lab=pdb}
C {lab_pin.sym} 1020 770 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1020 740 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MHRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the replica gate low, so MNRC does not copy what MSR leaks} 1240 680 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 710 0 0 {name=l317 lab=rep}
C {lab_pin.sym} 1180 740 0 0 {name=l318 lab=pdr}
C {lab_pin.sym} 1220 770 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1220 740 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 540 0 0 {name=MIPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores pd at full swing for the holds, the series switches and MSU} 1440 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 510 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 1380 540 0 0 {name=l414 lab=pdb}
C {lab_pin.sym} 1420 570 0 0 {name=l415 lab=pdr}
C {lab_pin.sym} 1420 540 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MINR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MIPR} 1440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 610 0 0 {name=l417 lab=pdr}
C {lab_pin.sym} 1380 640 0 0 {name=l418 lab=pdb}
C {lab_pin.sym} 1420 670 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1420 640 0 0 {name=l420 lab=vss}
