v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -600 -740 0 0 0.2 0.2 {}
T {xota: folded-cascode DDA; pairs (xp,a) and (xn,b); cmc trims the fold sinks; biases from iota} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=xp}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=xn}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=a}
C {ipin.sym} -500 -400 0 0 {name=p6 lab=b}
C {opin.sym} -500 -360 0 0 {name=p7 lab=og_p}
C {opin.sym} -500 -320 0 0 {name=p8 lab=og_n}
C {ipin.sym} -500 -280 0 0 {name=p9 lab=cmc}
C {ipin.sym} -500 -240 0 0 {name=p10 lab=iota}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RN w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=iota}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=nb1}
T {6 kohm: iota*RN = 0.3 V, fold-sink VDS} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -500 0 0 {name=MNC0[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l3 lab=nb1}
C {lab_pin.sym} 740 -500 0 0 {name=l4 lab=iota}
C {lab_pin.sym} 780 -470 0 1 {name=l5 lab=nn0}
C {lab_pin.sym} 780 -500 0 1 {name=l6 lab=vss}
T {bias cascode, 2 units for iota = 50 uA} 740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -500 0 0 {name=MNB0[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l7 lab=nn0}
C {lab_pin.sym} 1300 -500 0 0 {name=l8 lab=nb1}
C {lab_pin.sym} 1340 -470 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1340 -500 0 1 {name=l10 lab=vss}
T {bias input, 2 units for iota = 50 uA} 1300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -500 0 0 {name=MNB1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 1 {name=l11 lab=nn1}
C {lab_pin.sym} 1860 -500 0 0 {name=l12 lab=nb1}
C {lab_pin.sym} 1900 -470 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1900 -500 0 1 {name=l14 lab=vss}
T {25 uA into the PMOS bias stack} 1860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -500 0 0 {name=MNC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -530 0 1 {name=l15 lab=vbp2}
C {lab_pin.sym} 2420 -500 0 0 {name=l16 lab=iota}
C {lab_pin.sym} 2460 -470 0 1 {name=l17 lab=nn1}
C {lab_pin.sym} 2460 -500 0 1 {name=l18 lab=vss}
T {its cascode} 2420 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=RP w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -210 0 0 {name=l19 lab=vbp1}
C {lab_pin.sym} 200 -150 0 0 {name=l20 lab=vbp2}
T {10 kohm: 25 uA*RP = 0.25 V, top VSD (wide swing)} 180 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -180 0 0 {name=MPC0 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l21 lab=np0}
C {lab_pin.sym} 740 -180 0 0 {name=l22 lab=vbp2}
C {lab_pin.sym} 780 -150 0 1 {name=l23 lab=vbp1}
C {lab_pin.sym} 780 -180 0 1 {name=l24 lab=vdd}
T {PMOS bias cascode} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=MPB0 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 -180 0 0 {name=l26 lab=vbp1}
C {lab_pin.sym} 1340 -150 0 1 {name=l27 lab=np0}
C {lab_pin.sym} 1340 -180 0 1 {name=l28 lab=vdd}
T {PMOS unit at 25 uA: W/L = 40 sets |Vov| ~0.2 V
for the og ceiling} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -180 0 0 {name=MPT1[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1860 -180 0 0 {name=l30 lab=vbp1}
C {lab_pin.sym} 1900 -150 0 1 {name=l31 lab=tc1}
C {lab_pin.sym} 1900 -180 0 1 {name=l32 lab=vdd}
T {tail, pair 1: 50 uA} 1860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -180 0 0 {name=MPTC1[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -210 0 1 {name=l33 lab=tc1}
C {lab_pin.sym} 2420 -180 0 0 {name=l34 lab=vbp2}
C {lab_pin.sym} 2460 -150 0 1 {name=l35 lab=t1}
C {lab_pin.sym} 2460 -180 0 1 {name=l36 lab=vdd}
T {tail cascode: tail current = fold share exactly,
else the CM loop must absorb it} 2420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 140 0 0 {name=MPT2[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 140 0 0 {name=l38 lab=vbp1}
C {lab_pin.sym} 220 170 0 1 {name=l39 lab=tc2}
C {lab_pin.sym} 220 140 0 1 {name=l40 lab=vdd}
T {tail, pair 2: 50 uA} 180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 140 0 0 {name=MPTC2[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 110 0 1 {name=l41 lab=tc2}
C {lab_pin.sym} 740 140 0 0 {name=l42 lab=vbp2}
C {lab_pin.sym} 780 170 0 1 {name=l43 lab=t2}
C {lab_pin.sym} 780 140 0 1 {name=l44 lab=vdd}
T {tail cascode} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 140 0 0 {name=MI1P[1:0] l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 1300 140 0 0 {name=l46 lab=xp}
C {lab_pin.sym} 1340 170 0 1 {name=l47 lab=fl}
C {lab_pin.sym} 1340 140 0 1 {name=l48 lab=t1}
T {pair 1, xp side: 25 uA, bulk at the tail (no
body effect)} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 140 0 0 {name=MI1A[1:0] l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 110 0 1 {name=l49 lab=t1}
C {lab_pin.sym} 1860 140 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1900 170 0 1 {name=l51 lab=fr}
C {lab_pin.sym} 1900 140 0 1 {name=l52 lab=t1}
T {pair 1, a side} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 140 0 0 {name=MI2N[1:0] l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 110 0 1 {name=l53 lab=t2}
C {lab_pin.sym} 2420 140 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 2460 170 0 1 {name=l55 lab=fr}
C {lab_pin.sym} 2460 140 0 1 {name=l56 lab=t2}
T {pair 2, xn side} 2420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 460 0 0 {name=MI2B[1:0] l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l57 lab=t2}
C {lab_pin.sym} 180 460 0 0 {name=l58 lab=b}
C {lab_pin.sym} 220 490 0 1 {name=l59 lab=fl}
C {lab_pin.sym} 220 460 0 1 {name=l60 lab=t2}
T {pair 2, b side: fl gets xp and b, fr gets a and
xn} 180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 460 0 0 {name=MSL[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 430 0 1 {name=l61 lab=fl}
C {lab_pin.sym} 740 460 0 0 {name=l62 lab=nb1}
C {lab_pin.sym} 780 490 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 780 460 0 1 {name=l64 lab=vss}
T {fold sink l, fixed part 50 uA} 740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 460 0 0 {name=MML[1:0] l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l65 lab=fl}
C {lab_pin.sym} 1300 460 0 0 {name=l66 lab=cmc}
C {lab_pin.sym} 1340 490 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1340 460 0 1 {name=l68 lab=vss}
T {fold sink l, CM-controlled part 50 uA} 1300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 460 0 0 {name=MSR[1:0] l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 430 0 1 {name=l69 lab=fr}
C {lab_pin.sym} 1860 460 0 0 {name=l70 lab=nb1}
C {lab_pin.sym} 1900 490 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1900 460 0 1 {name=l72 lab=vss}
T {fold sink r, fixed part} 1860 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 460 0 0 {name=MMR[1:0] l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 430 0 1 {name=l73 lab=fr}
C {lab_pin.sym} 2420 460 0 0 {name=l74 lab=cmc}
C {lab_pin.sym} 2460 490 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2460 460 0 1 {name=l76 lab=vss}
T {fold sink r, CM part} 2420 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 780 0 0 {name=MNCL[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l77 lab=og_n}
C {lab_pin.sym} 180 780 0 0 {name=l78 lab=iota}
C {lab_pin.sym} 220 810 0 1 {name=l79 lab=fl}
C {lab_pin.sym} 220 780 0 1 {name=l80 lab=vss}
T {fold cascode l: 50 uA} 180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 780 0 0 {name=MNCR[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l81 lab=og_p}
C {lab_pin.sym} 740 780 0 0 {name=l82 lab=iota}
C {lab_pin.sym} 780 810 0 1 {name=l83 lab=fr}
C {lab_pin.sym} 780 780 0 1 {name=l84 lab=vss}
T {fold cascode r} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 780 0 0 {name=MPCL[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 750 0 1 {name=l85 lab=pl}
C {lab_pin.sym} 1300 780 0 0 {name=l86 lab=vbp2}
C {lab_pin.sym} 1340 810 0 1 {name=l87 lab=og_n}
C {lab_pin.sym} 1340 780 0 1 {name=l88 lab=vdd}
T {top cascode l} 1300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 780 0 0 {name=MPTL[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1860 780 0 0 {name=l90 lab=vbp1}
C {lab_pin.sym} 1900 810 0 1 {name=l91 lab=pl}
C {lab_pin.sym} 1900 780 0 1 {name=l92 lab=vdd}
T {top source l: 50 uA} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 780 0 0 {name=MPCR[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 750 0 1 {name=l93 lab=pr}
C {lab_pin.sym} 2420 780 0 0 {name=l94 lab=vbp2}
C {lab_pin.sym} 2460 810 0 1 {name=l95 lab=og_p}
C {lab_pin.sym} 2460 780 0 1 {name=l96 lab=vdd}
T {top cascode r} 2420 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1100 0 0 {name=MPTR[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l98 lab=vbp1}
C {lab_pin.sym} 220 1130 0 1 {name=l99 lab=pr}
C {lab_pin.sym} 220 1100 0 1 {name=l100 lab=vdd}
T {top source r} 180 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 1100 0 0 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 760 1070 0 0 {name=l101 lab=og_p}
C {lab_pin.sym} 760 1130 0 0 {name=l102 lab=vss}
T {0.5 pF: dominant pole of the X loops, UGF ~40
MHz} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1100 0 0 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l103 lab=og_n}
C {lab_pin.sym} 1320 1130 0 0 {name=l104 lab=vss}
T {0.5 pF} 1300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 1100 0 0 {name=CWL model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1880 1070 0 0 {name=l105 lab=fl}
C {lab_pin.sym} 1880 1130 0 0 {name=l106 lab=vss}
T {estimated wire load} 1860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1100 0 0 {name=CWR model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2440 1070 0 0 {name=l107 lab=fr}
C {lab_pin.sym} 2440 1130 0 0 {name=l108 lab=vss}
T {estimated wire load} 2420 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1450 0 0 {name=CWB1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 200 1420 0 0 {name=l109 lab=nb1}
C {lab_pin.sym} 200 1480 0 0 {name=l110 lab=vss}
T {NMOS bias line, five gates} 180 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 1450 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1420 0 0 {name=l111 lab=vbp1}
C {lab_pin.sym} 480 1480 0 0 {name=l112 lab=vss}
T {PMOS bias line, six gates} 460 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 1450 0 0 {name=CWP2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 1420 0 0 {name=l113 lab=vbp2}
C {lab_pin.sym} 760 1480 0 0 {name=l114 lab=vss}
T {cascode line, four gates} 740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1450 0 0 {name=CWT1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1420 0 0 {name=l115 lab=t1}
C {lab_pin.sym} 1040 1480 0 0 {name=l116 lab=vss}
T {tail, pair 1} 1020 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1450 0 0 {name=CWT2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 0 {name=l117 lab=t2}
C {lab_pin.sym} 1320 1480 0 0 {name=l118 lab=vss}
T {tail, pair 2} 1300 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1450 0 0 {name=CWPL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1420 0 0 {name=l119 lab=pl}
C {lab_pin.sym} 1600 1480 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 1450 0 0 {name=CWPR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 1420 0 0 {name=l121 lab=pr}
C {lab_pin.sym} 1880 1480 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 1450 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2160 1420 0 0 {name=l123 lab=og_p}
C {lab_pin.sym} 2160 1480 0 0 {name=l124 lab=vss}
T {route to xvi} 2140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 1450 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2440 1420 0 0 {name=l125 lab=og_n}
C {lab_pin.sym} 2440 1480 0 0 {name=l126 lab=vss}
T {route to xvi} 2420 1500 0 0 0.2 0.2 {}
