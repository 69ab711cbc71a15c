v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -600 -740 0 0 0.2 0.2 {}
T {xvi: X followers, Rx and the Ix sinks (3 x ibx a side, self-biased wide-swing cascode)} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=og_p}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=og_n}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=a}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=b}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=bp}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=bn}
C {ipin.sym} -500 -280 0 0 {name=p9 lab=ibx}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MF1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 lab=bp}
C {lab_pin.sym} 180 -500 0 0 {name=l2 lab=og_p}
C {lab_pin.sym} 220 -470 0 1 {name=l3 lab=a}
C {lab_pin.sym} 220 -500 0 1 {name=l4 lab=vss}
T {follower a: Ix+Vx/Rx, 60..540 uA; wide and short
for low VGS (gate <= 2.35 V at 3.0 V, -40 C, a =
1.15 V)} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -500 0 0 {name=MF2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l5 lab=bn}
C {lab_pin.sym} 740 -500 0 0 {name=l6 lab=og_n}
C {lab_pin.sym} 780 -470 0 1 {name=l7 lab=b}
C {lab_pin.sym} 780 -500 0 1 {name=l8 lab=vss}
T {follower b: Ix-Vx/Rx; as MF1} 740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 -500 0 0 {name=RX w=4u l=31.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -530 0 0 {name=l9 lab=a}
C {lab_pin.sym} 1320 -470 0 0 {name=l10 lab=b}
T {Rx = 2.08 kohm: Ix*Rx = 0.625 V; 4 um x 32 um:
sigma(Rx) ~0.17%, K =
2RL*Rref/(vref*NX*Rx*Ry_eff)} 1300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 -500 0 0 {name=RB w=1u l=11.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -530 0 0 {name=l11 lab=ibx}
C {lab_pin.sym} 1880 -470 0 0 {name=l12 lab=ng1}
T {3 kohm: ibx*RB = 0.3 V sets the sink VDS (self-
biased wide-swing cascode)} 1860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -500 0 0 {name=MC0 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -530 0 1 {name=l13 lab=ng1}
C {lab_pin.sym} 2420 -500 0 0 {name=l14 lab=ibx}
C {lab_pin.sym} 2460 -470 0 1 {name=l15 lab=nc0}
C {lab_pin.sym} 2460 -500 0 1 {name=l16 lab=vss}
T {input cascode, unit as MCA/MCB} 2420 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -180 0 0 {name=MB0 l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l17 lab=nc0}
C {lab_pin.sym} 180 -180 0 0 {name=l18 lab=ng1}
C {lab_pin.sym} 220 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -180 0 1 {name=l20 lab=vss}
T {input unit at ibx = 100 uA; 320 um2 a unit for
matching (K = Ix*Rx), L = 4 um for output
resistance} 180 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -180 0 0 {name=MBA[2:0] l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l21 lab=nca}
C {lab_pin.sym} 740 -180 0 0 {name=l22 lab=ng1}
C {lab_pin.sym} 780 -150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -180 0 1 {name=l24 lab=vss}
T {Ix sink a: 3 units = 300 uA; VDS ~0.3 V} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -180 0 0 {name=MCA[2:0] l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -210 0 1 {name=l25 lab=a}
C {lab_pin.sym} 1300 -180 0 0 {name=l26 lab=ibx}
C {lab_pin.sym} 1340 -150 0 1 {name=l27 lab=nca}
C {lab_pin.sym} 1340 -180 0 1 {name=l28 lab=vss}
T {cascode a: a >= 0.6 V keeps both saturated} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -180 0 0 {name=MBB[2:0] l=4u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 1 {name=l29 lab=ncb}
C {lab_pin.sym} 1860 -180 0 0 {name=l30 lab=ng1}
C {lab_pin.sym} 1900 -150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1900 -180 0 1 {name=l32 lab=vss}
T {Ix sink b: 3 units = 300 uA} 1860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -180 0 0 {name=MCB[2:0] l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -210 0 1 {name=l33 lab=b}
C {lab_pin.sym} 2420 -180 0 0 {name=l34 lab=ibx}
C {lab_pin.sym} 2460 -150 0 1 {name=l35 lab=ncb}
C {lab_pin.sym} 2460 -180 0 1 {name=l36 lab=vss}
T {cascode b} 2420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 140 0 0 {name=CWA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {name=l37 lab=a}
C {lab_pin.sym} 200 170 0 0 {name=l38 lab=vss}
T {estimated wire load of a} 180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 140 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 110 0 0 {name=l39 lab=b}
C {lab_pin.sym} 760 170 0 0 {name=l40 lab=vss}
T {estimated wire load of b} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 140 0 0 {name=CWG model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1320 110 0 0 {name=l41 lab=ng1}
C {lab_pin.sym} 1320 170 0 0 {name=l42 lab=vss}
T {sink gate line, seven units} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 140 0 0 {name=CWNA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 110 0 0 {name=l43 lab=nca}
C {lab_pin.sym} 1600 170 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 140 0 0 {name=CWNB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 110 0 0 {name=l45 lab=ncb}
C {lab_pin.sym} 1880 170 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 140 0 0 {name=CWBP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2160 110 0 0 {name=l47 lab=bp}
C {lab_pin.sym} 2160 170 0 0 {name=l48 lab=vss}
T {route to the core} 2140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2440 140 0 0 {name=CWBN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2440 110 0 0 {name=l49 lab=bn}
C {lab_pin.sym} 2440 170 0 0 {name=l50 lab=vss}
T {route to the core} 2420 190 0 0 0.2 0.2 {}
