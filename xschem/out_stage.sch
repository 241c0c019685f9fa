v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_stage: squarer difference and transimpedance stage} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=nbias}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=psq}
C {ipin.sym} 0 -250 0 0 {name=p6 lab=ncent}
C {iopin.sym} 0 -220 0 0 {name=p7 lab=sq1}
C {iopin.sym} 0 -190 0 0 {name=p8 lab=sq2}
C {iopin.sym} 0 -160 0 0 {name=p9 lab=tin}
C {iopin.sym} 0 -130 0 0 {name=p10 lab=fb}
C {opin.sym} 0 -100 0 0 {name=p11 lab=out}
C {ipin.sym} 0 -70 0 0 {name=p12 lab=pd}
C {iopin.sym} 0 -40 0 0 {name=p13 lab=foot}
T {squarer DC sources} 200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -360 0 0 {name=MQ1 l=6u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {7 psq fingers, about half the squarer quiescent current, so MC2 carries only the rest} 240 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -390 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -360 0 0 {name=l2 lab=psq}
C {lab_pin.sym} 220 -330 0 0 {name=l3 lab=sq1}
C {lab_pin.sym} 220 -360 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -360 0 0 {name=MQ2 l=6u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to MQ1} 540 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -390 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -360 0 0 {name=l6 lab=psq}
C {lab_pin.sym} 520 -330 0 0 {name=l7 lab=sq2}
C {lab_pin.sym} 520 -360 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MZ l=6u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {standing current of MCG, above the largest squarer difference} 840 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -390 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 -360 0 0 {name=l10 lab=psq}
C {lab_pin.sym} 820 -330 0 0 {name=l11 lab=sq1}
C {lab_pin.sym} 820 -360 0 0 {name=l12 lab=vdd}
T {difference of the squarer currents} 200 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MD2 l=1u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 1 um for length matching; W 48 um keeps Vsg low for the squarer drains at slow} 240 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -190 0 0 {name=l13 lab=vsw}
C {lab_pin.sym} 180 -160 0 0 {name=l14 lab=sq2}
C {lab_pin.sym} 220 -130 0 0 {name=l15 lab=sq2}
C {lab_pin.sym} 220 -160 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=MC2 l=1u w=48.78u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of MD2 into sq1, where squarer 1 takes it away again; 1.6 % wider than MD2 for the gain that the sq2 path loses to the squarer and MD2 output conductance, which sets the x squared DC} 540 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -190 0 0 {name=l17 lab=vsw}
C {lab_pin.sym} 480 -160 0 0 {name=l18 lab=sq2}
C {lab_pin.sym} 520 -130 0 0 {name=l19 lab=sq1}
C {lab_pin.sym} 520 -160 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MCG l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {common gate into tin; weak inversion for a small Vdsat above tin at slow; own well at its source, so its lower Vth keeps MRS saturated} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -190 0 0 {name=l21 lab=sq1}
C {lab_pin.sym} 780 -160 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 820 -130 0 0 {name=l23 lab=tin}
C {lab_pin.sym} 820 -160 0 0 {name=l24 lab=sq1}
T {common-gate bias} 1100 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -360 0 0 {name=MRD l=1u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MD2 at its density from 1 uA: the level of sq2} 1140 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -390 0 0 {name=l25 lab=vswr}
C {lab_pin.sym} 1080 -360 0 0 {name=l26 lab=rd}
C {lab_pin.sym} 1120 -330 0 0 {name=l27 lab=rd}
C {lab_pin.sym} 1120 -360 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=MRC l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCG at its density and in its own well, so sq1 settles at the level of sq2} 1140 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -290 0 0 {name=l29 lab=rd}
C {lab_pin.sym} 1080 -260 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 1120 -230 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 1120 -260 0 0 {name=l32 lab=rd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MRS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one nbias unit, 1 uA} 1140 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -190 0 0 {name=l33 lab=pcas}
C {lab_pin.sym} 1080 -160 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 1120 -130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 -160 0 0 {name=l36 lab=vss}
T {transimpedance stage} 200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MLOAD l=2u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64 units of MPL, 80 uA for a loop crossing near 30 MHz into 2 pF; on its own bias line, since out coupled into pbias through its Cgd modulates the V-I tails and gave an x squared y squared DC of 1 mV at slow} 240 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l38 lab=pload}
C {lab_pin.sym} 220 90 0 0 {name=l39 lab=out}
C {lab_pin.sym} 220 60 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MTIA l=0.18u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.18 um: its higher Vth lifts tin above the MCENT Vdsat, and the gate cap against Rf stays small; source on MST} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l41 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l42 lab=tin}
C {lab_pin.sym} 220 230 0 0 {name=l43 lab=ts}
C {lab_pin.sym} 220 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RF w=0.5u l=222u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 115 kohm for FS near 185 mV; 0.5 um width keeps its end caps small} 520 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 70 0 0 {name=l45 lab=out}
C {lab_pin.sym} 500 130 0 0 {name=l46 lab=rfb}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CF w=2.58u l=2.58u m=1 model=cap_cmim spiceprefix=X}
T {about 10 fF across RF for 60 degrees of phase margin} 820 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 70 0 0 {name=l47 lab=out}
C {lab_pin.sym} 800 130 0 0 {name=l48 lab=rfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MCENT l=12u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {centring sink, 1:1 with MNCL; L 12 um for matching, W/L 2 keeps Vdsat under tin at fast} 1140 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 70 0 0 {name=l49 lab=tin}
C {lab_pin.sym} 1080 100 0 0 {name=l50 lab=ncent}
C {lab_pin.sym} 1120 130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l52 lab=vss}
T {power-down} 1400 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MSW l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the squarer path through MD2 and MC2; W 20 um keeps its drop under 3 mV, and it leaks 55 nA in power-down at fast} 1440 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -390 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1380 -360 0 0 {name=l102 lab=pdr}
C {lab_pin.sym} 1420 -330 0 0 {name=l103 lab=vsw}
C {lab_pin.sym} 1420 -360 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=MSWR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSW at 1/16 for the 1 uA of MRD, so sq1 and sq2 drop alike} 1440 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -290 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 -260 0 0 {name=l106 lab=pdr}
C {lab_pin.sym} 1420 -230 0 0 {name=l107 lab=vswr}
C {lab_pin.sym} 1420 -260 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=MIPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter, threshold near 0.4 V; a narrow PMOS, because with pd at 90 % of vdd it leaks about 20 nA at fast} 1640 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -390 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1580 -360 0 0 {name=l202 lab=pd}
C {lab_pin.sym} 1620 -330 0 0 {name=l203 lab=pdb}
C {lab_pin.sym} 1620 -360 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -260 0 0 {name=MINO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MIPO} 1640 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -290 0 0 {name=l205 lab=pdb}
C {lab_pin.sym} 1580 -260 0 0 {name=l206 lab=pd}
C {lab_pin.sym} 1620 -230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1620 -260 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -160 0 0 {name=MSF l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {foot switch of the eight sinks of both add_sub cells, one for both, so its own mismatch moves them alike; L 0.13 um leaks least, and with the sinks above it about 45 nA leak in power-down at fast; 3 to 4 mV of drop, which MFS, MFB and MFSB copy} 1640 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -190 0 0 {name=l301 lab=foot}
C {lab_pin.sym} 1580 -160 0 0 {name=l302 lab=pdb}
C {lab_pin.sym} 1620 -130 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 1620 -160 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -360 0 0 {name=MIPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores pd at full swing for MSW and MSWR} 1840 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -390 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1780 -360 0 0 {name=l402 lab=pdb}
C {lab_pin.sym} 1820 -330 0 0 {name=l403 lab=pdr}
C {lab_pin.sym} 1820 -360 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -260 0 0 {name=MINR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MIPR} 1840 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -290 0 0 {name=l405 lab=pdr}
C {lab_pin.sym} 1780 -260 0 0 {name=l406 lab=pdb}
C {lab_pin.sym} 1820 -230 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 1820 -260 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -360 0 0 {name=MHT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds tin low in power-down, so MTIA is off} 2040 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -390 0 0 {name=l601 lab=tin}
C {lab_pin.sym} 1980 -360 0 0 {name=l602 lab=pdr}
C {lab_pin.sym} 2020 -330 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 2020 -360 0 0 {name=l604 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -260 0 0 {name=MSRF l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens RF and CF in power-down, so out rests at the level of its load and draws no current through RF; its gate has only about 0.1 V over tin at slow, so 12 um: 0.5 kohm adds 0.4 % to RF, where 4 um lowered the harmonic rejection by 1.4 dB} 2040 -320 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -290 0 0 {name=l605 lab=rfb}
C {lab_pin.sym} 1980 -260 0 0 {name=l606 lab=pdb}
C {lab_pin.sym} 2020 -230 0 0 {name=l607 lab=fb}
C {lab_pin.sym} 2020 -260 0 0 {name=l608 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=MST l=0.13u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source switch of MTIA, so that in power-down MTIA leaks through a stack instead of drawing 0.12 uA from the load at fast; 20 ohm degenerates its 1 mS by 2 %} 2040 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -190 0 0 {name=l701 lab=ts}
C {lab_pin.sym} 1980 -160 0 0 {name=l702 lab=pdb}
C {lab_pin.sym} 2020 -130 0 0 {name=l703 lab=vss}
C {lab_pin.sym} 2020 -160 0 0 {name=l704 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MPL l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of MLOAD, local to the channel: 5 um by 2 um, 1/64 of MLOAD, so 1.25 uA sets its 80 uA} 540 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 30 0 0 {name=l801 lab=vdd}
C {lab_pin.sym} 480 60 0 0 {name=l802 lab=pload}
C {lab_pin.sym} 520 90 0 0 {name=l803 lab=pload}
C {lab_pin.sym} 520 60 0 0 {name=l804 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MNL l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.25 uA from nbias at typical; 2 um, a third of the reference diode, since its higher Vds adds about a quarter} 540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l805 lab=pload}
C {lab_pin.sym} 480 200 0 0 {name=l806 lab=nbias}
C {lab_pin.sym} 520 230 0 0 {name=l807 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l808 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -360 0 0 {name=MHPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pload at vdd in power-down, so MLOAD is off} 2240 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -390 0 0 {name=l809 lab=vdd}
C {lab_pin.sym} 2180 -360 0 0 {name=l810 lab=pdb}
C {lab_pin.sym} 2220 -330 0 0 {name=l811 lab=pload}
C {lab_pin.sym} 2220 -360 0 0 {name=l812 lab=vdd}
