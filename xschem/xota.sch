v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The .sch is the source and is edited directly.} -900 -1000 0 0 0.2 0.2 {}
T {xota: folded-cascode DDA; pairs (xp,a) and (xn,b); cmc trims the fold sinks; biases from iota} -900 -960 0 0 0.3 0.3 {}
C {iopin.sym} -900 -820 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 -40 0 1 {name=p2 lab=vss}
C {ipin.sym} 1740 -420 0 0 {name=p3 lab=xp}
C {ipin.sym} 2860 -420 0 1 {name=p4 lab=xn}
C {ipin.sym} 2180 -420 0 1 {name=p5 lab=a}
C {ipin.sym} 2420 -420 0 0 {name=p6 lab=b}
C {opin.sym} 3480 -480 0 0 {name=p7 lab=og_p}
C {opin.sym} 1120 -480 0 1 {name=p8 lab=og_n}
C {ipin.sym} 2300 -110 0 0 {name=p9 lab=cmc}
C {ipin.sym} -840 -560 0 0 {name=p10 lab=iota}
C {sg13g2_pr/rppd.sym} 0 -470 0 1 {name=RN w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {6 kohm: iota*RN = 0.3 V,
fold-sink VDS} -150 -530 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -360 0 0 {name=MNC0[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias cascode, 2 units for iota = 50 uA} -100 -394 0 1 0.2 0.2 {}
C {lab_pin.sym} 0 -360 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -160 0 1 {name=MNB0[1:0] l=6u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias input, 2 units for
iota = 50 uA; unit as MSL} -100 -184 0 1 0.2 0.2 {}
C {lab_pin.sym} 0 -160 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -720 0 1 {name=MPB0 l=3u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS unit at 25 uA: W/L = 20 sets |Vov| ~0.25 V
for the og ceiling; L = 3 so that the top sources
add 0.7 mV rms of X offset, not 2.1} 460 -806 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -720 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -600 0 0 {name=MPC0 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias cascode} 540 -612 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 -470 0 0 {name=RP w=0.5u l=19.19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm: 25 uA*RP = 0.25 V,
top VSD (wide swing)} 560 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -360 0 0 {name=MNC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {its cascode} 540 -372 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -360 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -160 0 0 {name=MNB1 l=6u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA into the PMOS bias stack} 540 -172 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -160 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 140 -300 0 0 {name=l7 lab=nb1}
C {lab_wire.sym} 0 -260 0 0 {name=l8 lab=nn0}
C {lab_wire.sym} 400 -660 0 0 {name=l9 lab=np0}
C {lab_wire.sym} 520 -620 0 0 {name=l10 lab=vbp1}
C {lab_wire.sym} 340 -500 0 0 {name=l11 lab=vbp2}
C {lab_wire.sym} 400 -260 0 0 {name=l12 lab=nn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -720 0 0 {name=MPTL[1:0] l=3u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top source l: 50 uA} 1500 -732 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -720 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -600 0 0 {name=MPCL[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top cascode l} 1500 -612 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -600 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1360 -600 0 0 {name=l15 lab=vbp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -360 0 0 {name=MNCL[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode l: 50 uA} 1500 -372 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -360 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1360 -360 0 0 {name=l17 lab=iota}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -160 0 0 {name=MSL[2:0] l=6u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink l, fixed part 75 uA:
3 units of 25 uA, 30/6 so that
its VT match costs 1.3 mV rms
of X offset} 1500 -184 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -160 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1360 -160 0 0 {name=l19 lab=nb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1970 -160 0 1 {name=MML l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink l, CM-controlled part
25 uA: one unit of xcmfb's MCD,
10/2; small, for the cmc pole} 2000 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1950 -160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -330 0 0 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF} 1215 -290 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 -660 0 0 {name=l21 lab=pl}
C {lab_wire.sym} 1600 -250 0 0 {name=l22 lab=fl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -720 0 1 {name=MPT1[1:0] l=3u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, pair 1: 50 uA} 1860 -732 0 1 0.2 0.2 {}
C {lab_pin.sym} 1960 -720 0 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -600 0 1 {name=MPTC1[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail cascode: tail current =
fold share exactly, else the
CM loop must absorb it} 1860 -618 0 1 0.2 0.2 {}
C {lab_pin.sym} 1960 -600 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -420 0 0 {name=MI1P[1:0] l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 1, xp side: 25 uA, bulk at
the tail (no body effect); 80 um
x 2 um a side: 1.0 mV rms of X
offset from the two pairs} 1832 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -420 0 1 {name=l25 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -420 0 1 {name=MI1A[1:0] l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 1, a side} 2115 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -420 0 0 {name=l26 lab=t1}
C {lab_wire.sym} 1960 -660 0 0 {name=l27 lab=tc1}
C {lab_wire.sym} 1960 -520 0 0 {name=l28 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -720 0 1 {name=MPTR[1:0] l=3u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top source r} 3100 -732 0 1 0.2 0.2 {}
C {lab_pin.sym} 3200 -720 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 3240 -720 0 1 {name=l30 lab=vbp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -600 0 1 {name=MPCR[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top cascode r} 3100 -612 0 1 0.2 0.2 {}
C {lab_pin.sym} 3200 -600 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 3240 -600 0 1 {name=l32 lab=vbp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -360 0 1 {name=MNCR[1:0] l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold cascode r} 3100 -372 0 1 0.2 0.2 {}
C {lab_pin.sym} 3200 -360 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 3240 -360 0 1 {name=l34 lab=iota}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -160 0 1 {name=MSR[2:0] l=6u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink r, fixed part} 3100 -172 0 1 0.2 0.2 {}
C {lab_pin.sym} 3200 -160 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 3240 -160 0 1 {name=l36 lab=nb1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2630 -160 0 0 {name=MMR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fold sink r, CM part} 2600 -140 0 1 0.2 0.2 {}
C {lab_pin.sym} 2650 -160 0 1 {name=l37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 -330 0 1 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF: dominant pole of
the X loops, UGF ~40 MHz} 3415 -290 0 0 0.2 0.2 {}
C {lab_wire.sym} 3200 -660 0 0 {name=l38 lab=pr}
C {lab_wire.sym} 3000 -290 0 0 {name=l39 lab=fr}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -720 0 0 {name=MPT2[1:0] l=3u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, pair 2: 50 uA} 2740 -732 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 -720 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -600 0 0 {name=MPTC2[1:0] l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail cascode} 2740 -612 0 0 0.2 0.2 {}
C {lab_pin.sym} 2640 -600 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -420 0 1 {name=MI2N[1:0] l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 2, xn side} 2750 -365 0 1 0.2 0.2 {}
C {lab_pin.sym} 2780 -420 0 0 {name=l42 lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -420 0 0 {name=MI2B[1:0] l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 2, b side: fl gets
xp and b, fr gets a and xn} 2470 -365 0 1 0.2 0.2 {}
C {lab_pin.sym} 2500 -420 0 1 {name=l43 lab=t2}
C {lab_wire.sym} 2640 -660 0 0 {name=l44 lab=tc2}
C {lab_wire.sym} 2640 -520 0 0 {name=l45 lab=t2}
C {lab_wire.sym} 2300 -720 0 0 {name=l46 lab=vbp1}
C {lab_wire.sym} 2300 -600 0 0 {name=l47 lab=vbp2}
N -840 -560 -780 -560 {lab=iota}
N -780 -560 0 -560 {lab=iota}
N 0 -560 220 -560 {lab=iota}
N 0 -560 0 -500 {lab=iota}
N -780 -560 -780 -360 {lab=iota}
N -780 -360 -40 -360 {lab=iota}
N 220 -560 220 -360 {lab=iota}
N 220 -360 360 -360 {lab=iota}
N 0 -440 0 -415 {lab=nb1}
N 0 -415 0 -390 {lab=nb1}
N 0 -415 140 -415 {lab=nb1}
N 140 -415 140 -160 {lab=nb1}
N 40 -160 140 -160 {lab=nb1}
N 140 -160 360 -160 {lab=nb1}
N 0 -330 0 -190 {lab=nn0}
N 0 -130 0 -40 {lab=vss}
N 400 -820 400 -750 {lab=vdd}
N 400 -690 400 -630 {lab=np0}
N 400 -570 400 -535 {lab=vbp1}
N 400 -535 400 -500 {lab=vbp1}
N 400 -535 520 -535 {lab=vbp1}
N 520 -720 520 -535 {lab=vbp1}
N 440 -720 520 -720 {lab=vbp1}
N 520 -720 1360 -720 {lab=vbp1}
N 400 -440 400 -415 {lab=vbp2}
N 400 -415 400 -390 {lab=vbp2}
N 340 -415 400 -415 {lab=vbp2}
N 340 -600 340 -415 {lab=vbp2}
N 340 -600 360 -600 {lab=vbp2}
N 400 -330 400 -190 {lab=nn1}
N 400 -130 400 -40 {lab=vss}
N 1400 -820 1400 -750 {lab=vdd}
N 1400 -690 1400 -630 {lab=pl}
N 1400 -570 1400 -480 {lab=og_n}
N 1400 -480 1400 -390 {lab=og_n}
N 1200 -480 1400 -480 {lab=og_n}
N 1120 -480 1200 -480 {lab=og_n}
N 1200 -480 1200 -360 {lab=og_n}
N 1200 -300 1200 -40 {lab=vss}
N 1400 -330 1400 -250 {lab=fl}
N 1400 -250 1400 -190 {lab=fl}
N 1400 -130 1400 -40 {lab=vss}
N 1950 -130 1950 -40 {lab=vss}
N 1990 -160 2300 -160 {lab=cmc}
N 1960 -820 1960 -750 {lab=vdd}
N 1960 -690 1960 -630 {lab=tc1}
N 1960 -570 1960 -480 {lab=t1}
N 1820 -480 1820 -450 {lab=t1}
N 1820 -480 1960 -480 {lab=t1}
N 1960 -480 2100 -480 {lab=t1}
N 2100 -480 2100 -450 {lab=t1}
N 1740 -420 1780 -420 {lab=xp}
N 2140 -420 2180 -420 {lab=a}
N 3200 -820 3200 -750 {lab=vdd}
N 3200 -690 3200 -630 {lab=pr}
N 3200 -570 3200 -480 {lab=og_p}
N 3200 -480 3200 -390 {lab=og_p}
N 3200 -480 3400 -480 {lab=og_p}
N 3400 -480 3480 -480 {lab=og_p}
N 3400 -480 3400 -360 {lab=og_p}
N 3400 -300 3400 -40 {lab=vss}
N 3200 -330 3200 -290 {lab=fr}
N 3200 -290 3200 -190 {lab=fr}
N 3200 -130 3200 -40 {lab=vss}
N 2650 -130 2650 -40 {lab=vss}
N 2300 -160 2610 -160 {lab=cmc}
N 2640 -820 2640 -750 {lab=vdd}
N 2640 -690 2640 -630 {lab=tc2}
N 2640 -570 2640 -480 {lab=t2}
N 2780 -480 2780 -450 {lab=t2}
N 2640 -480 2780 -480 {lab=t2}
N 2500 -480 2640 -480 {lab=t2}
N 2500 -480 2500 -450 {lab=t2}
N 2820 -420 2860 -420 {lab=xn}
N 2420 -420 2460 -420 {lab=b}
N 2000 -720 2600 -720 {lab=vbp1}
N 2000 -600 2600 -600 {lab=vbp2}
N 2300 -160 2300 -110 {lab=cmc}
N 1820 -390 1820 -250 {lab=fl}
N 1400 -250 1820 -250 {lab=fl}
N 1820 -250 1950 -250 {lab=fl}
N 1950 -250 2500 -250 {lab=fl}
N 1950 -250 1950 -190 {lab=fl}
N 2500 -390 2500 -250 {lab=fl}
N 2100 -390 2100 -290 {lab=fr}
N 2100 -290 2650 -290 {lab=fr}
N 2650 -290 2780 -290 {lab=fr}
N 2780 -290 3200 -290 {lab=fr}
N 2650 -290 2650 -190 {lab=fr}
N 2780 -390 2780 -290 {lab=fr}
N -900 -820 400 -820 {lab=vdd}
N 400 -820 1400 -820 {lab=vdd}
N 1400 -820 1960 -820 {lab=vdd}
N 1960 -820 2640 -820 {lab=vdd}
N 2640 -820 3200 -820 {lab=vdd}
N -900 -40 0 -40 {lab=vss}
N 0 -40 400 -40 {lab=vss}
N 400 -40 1200 -40 {lab=vss}
N 1200 -40 1400 -40 {lab=vss}
N 1400 -40 1950 -40 {lab=vss}
N 1950 -40 2650 -40 {lab=vss}
N 2650 -40 3200 -40 {lab=vss}
N 3200 -40 3400 -40 {lab=vss}
T {Estimated wire loads (cparasitic)} -900 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -860 160 0 0 {name=CWB1 model=cparasitic C=15f spiceprefix=X}
T {NMOS bias line, five gates} -880 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -860 130 0 0 {name=l48 lab=nb1}
C {lab_pin.sym} -860 190 0 0 {name=l49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 160 0 0 {name=CWP1 model=cparasitic C=20f spiceprefix=X}
T {PMOS bias line, six gates} -640 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 130 0 0 {name=l50 lab=vbp1}
C {lab_pin.sym} -620 190 0 0 {name=l51 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -380 160 0 0 {name=CWP2 model=cparasitic C=20f spiceprefix=X}
T {cascode line, four gates} -400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 130 0 0 {name=l52 lab=vbp2}
C {lab_pin.sym} -380 190 0 0 {name=l53 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -140 160 0 0 {name=CWT1 model=cparasitic C=10f spiceprefix=X}
T {tail, pair 1} -160 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 130 0 0 {name=l54 lab=t1}
C {lab_pin.sym} -140 190 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 160 0 0 {name=CWT2 model=cparasitic C=10f spiceprefix=X}
T {tail, pair 2} 80 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 130 0 0 {name=l56 lab=t2}
C {lab_pin.sym} 100 190 0 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 160 0 0 {name=CWPL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 130 0 0 {name=l58 lab=pl}
C {lab_pin.sym} 340 190 0 0 {name=l59 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 160 0 0 {name=CWPR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 130 0 0 {name=l60 lab=pr}
C {lab_pin.sym} 460 190 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 160 0 0 {name=CWL model=cparasitic C=15f spiceprefix=X}
T {estimated wire load} 560 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 130 0 0 {name=l62 lab=fl}
C {lab_pin.sym} 580 190 0 0 {name=l63 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 160 0 0 {name=CWR model=cparasitic C=15f spiceprefix=X}
T {estimated wire load} 800 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 130 0 0 {name=l64 lab=fr}
C {lab_pin.sym} 820 190 0 0 {name=l65 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 160 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
T {route to xvi} 1040 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 130 0 0 {name=l66 lab=og_n}
C {lab_pin.sym} 1060 190 0 0 {name=l67 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 160 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
T {route to xvi} 1280 210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 130 0 0 {name=l68 lab=og_p}
C {lab_pin.sym} 1300 190 0 0 {name=l69 lab=vss}
