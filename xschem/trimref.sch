v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -860 -1120 0 0 0.2 0.2 {}
T {trimref: PTAT current for the pair trim, I = VT ln 8 / R1, one copy on each output} -860 -960 0 0 0.35 0.35 {}
T {ipa, ipb sink I from a trimdac's PMOS diode} -860 -910 0 0 0.25 0.25 {}
C {iopin.sym} -860 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -860 260 0 1 {name=p2 lab=vss}
C {iopin.sym} 2640 -360 0 0 {name=p3 lab=ipa}
C {iopin.sym} 2640 -320 0 0 {name=p5 lab=ipb}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -600 0 0 {name=MSC w=32u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -600 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -300 0 0 {name=MSL w=0.5u l=160u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -720 -300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -680 -300 0 1 {name=l3 lab=vss}
C {lab_wire.sym} -680 -470 0 0 {name=l4 lab=sn}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -400 0 0 {name=MSU w=1u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -400 0 1 {name=l5 lab=vdd}
T {Start-up: MSC copies I into sn against MSL (0.5/160, about 1 uA),} -820 -200 0 0 0.2 0.2 {}
T {so sn stays low until I passes about 1 uA. Meanwhile MSU (1/10)} -820 -180 0 0 0.2 0.2 {}
T {pulls pc, and through RB pg, down. Running, sn is near vdd and} -820 -160 0 0 0.2 0.2 {}
T {MSU's VSG is below 0: it carries no current.} -820 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -600 0 0 {name=MP1 w=32u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -600 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -480 0 0 {name=MP1C w=32u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MN1 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 300 -380 0 0 {name=l9 lab=nx}
C {sg13g2_pr/npn13G2.sym} 100 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 300 -220 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 120 -150 0 1 {name=l11 lab=vss}
T {Q1: 1 unit} 160 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -600 0 0 {name=MP8 w=32u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -480 0 0 {name=MP8C w=32u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/rppd.sym} 580 -390 0 0 {name=RB w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -300 0 0 {name=MN2 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 740 -620 0 0 {name=l15 lab=pg}
C {lab_wire.sym} 760 -500 0 0 {name=l16 lab=pc}
C {sg13g2_pr/npn13G2.sym} 560 -150 0 0 {name=Q8[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 580 -150 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 580 -200 0 0 {name=l18 lab=c8}
C {lab_pin.sym} 580 0 0 1 {name=l19 lab=e8}
C {sg13g2_pr/rppd.sym} 580 90 0 0 {name=R1[7:0] w=4u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 60 0 0 {name=l20 lab=e8,r[6:0]}
C {lab_pin.sym} 580 120 0 0 {name=l21 lab=r[6:0],vss}
T {R1: 8 units of Rt's rppd 4/8 in series, 4.3 kohm.} 230 160 0 0 0.2 0.2 {}
T {I = VT ln 8 / R1 = 12.5 uA at 27 C, and I Rt / VT is} 230 180 0 0 0.2 0.2 {}
T {a ratio of resistors of one unit.} 230 200 0 0 0.2 0.2 {}
T {Q8: 8 units (Nx=1 each)} 620 -100 0 0 0.2 0.2 {}
T {MN1, MN2 8/2: both collectors sit at VBE} 160 -30 0 0 0.2 0.2 {}
T {(VCB = 0), so the Early effect cancels.} 160 -10 0 0 0.2 0.2 {}
T {RB 36 kohm: 0.46 V at 12.8 uA} 270 -470 0 0 0.2 0.2 {}
T {sets the mirror's VSD} 270 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -600 0 0 {name=MPN w=32u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -600 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -480 0 0 {name=MPNC w=32u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -480 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/rppd.sym} 1080 -340 0 0 {name=RN w=0.5u l=56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1080 -430 0 0 {name=l24 lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -190 0 0 {name=MNDC w=16u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -190 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -70 0 1 {name=MND w=24u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1080 -120 0 0 {name=l26 lab=dd}
C {lab_pin.sym} 1080 -70 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 1240 -200 0 0 {name=l28 lab=nd}
T {RN 29 kohm: 0.37 V,} 790 -330 0 0 0.2 0.2 {}
T {the NMOS mirror's VDS} 790 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -190 0 0 {name=MNAC w=16u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -70 0 0 {name=MNA w=24u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1540 -120 0 0 {name=l29 lab=da}
C {lab_pin.sym} 1540 -190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1540 -70 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -190 0 0 {name=MNBC w=16u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -70 0 0 {name=MNB w=24u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1820 -120 0 0 {name=l32 lab=db}
C {lab_pin.sym} 1820 -190 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l34 lab=vss}
T {NMOS mirror 24/6 (144 um2, for matching), cascodes 16/1} 1040 60 0 0 0.2 0.2 {}
T {PMOS mirror 32/4 (128 um2 a device, for matching), cascodes 32/1} 40 -800 0 0 0.2 0.2 {}
N -680 -630 -680 -700 {lab=vdd}
N -720 -600 -740 -600 {lab=pg}
N -740 -600 -740 -660 {lab=pg}
N -680 -270 -680 260 {lab=vss}
N -680 -400 -400 -400 {lab=sn}
N -360 -430 -360 -540 {lab=pc}
N -360 -370 -360 260 {lab=vss}
N 120 -630 120 -700 {lab=vdd}
N 80 -600 60 -600 {lab=pg}
N 60 -600 60 -660 {lab=pg}
N 120 -570 120 -510 {lab=m1}
N 80 -480 60 -480 {lab=pc}
N 60 -480 60 -540 {lab=pc}
N 80 -300 60 -300 {lab=nx}
N 60 -300 60 -380 {lab=nx}
N 60 -380 120 -380 {lab=nx}
N 120 -380 520 -380 {lab=nx}
N 520 -380 520 -300 {lab=nx}
N 520 -300 540 -300 {lab=nx}
N 80 -150 60 -150 {lab=c1}
N 60 -150 60 -220 {lab=c1}
N 60 -220 120 -220 {lab=c1}
N 120 -220 520 -220 {lab=c1}
N 520 -220 520 -150 {lab=c1}
N 520 -150 540 -150 {lab=c1}
N 120 -120 120 260 {lab=vss}
N 580 -630 580 -700 {lab=vdd}
N 540 -600 520 -600 {lab=pg}
N 520 -600 520 -660 {lab=pg}
N 580 -570 580 -510 {lab=m8}
N 540 -480 520 -480 {lab=pc}
N 520 -480 520 -540 {lab=pc}
N 580 -435 740 -435 {lab=pg}
N 740 -435 740 -660 {lab=pg}
N 580 -345 760 -345 {lab=pc}
N 760 -345 760 -540 {lab=pc}
N 580 -270 580 -180 {lab=c8}
N 580 -120 580 0 {lab=e8}
N 1080 -630 1080 -700 {lab=vdd}
N 1040 -600 1020 -600 {lab=pg}
N 1020 -600 1020 -660 {lab=pg}
N 1080 -570 1080 -510 {lab=mn}
N 1040 -480 1020 -480 {lab=pc}
N 1020 -480 1020 -540 {lab=pc}
N 1080 -410 1010 -410 {lab=nc}
N 1010 -410 1010 -190 {lab=nc}
N 1010 -190 1040 -190 {lab=nc}
N 1080 -160 1080 -100 {lab=dd}
N 1080 -40 1080 20 {lab=vss}
N 1080 -295 1240 -295 {lab=nd}
N 1240 -295 1240 -130 {lab=nd}
N 1240 -130 1240 -70 {lab=nd}
N 1240 -70 1120 -70 {lab=nd}
N 1080 -410 1260 -410 {lab=nc}
N 1260 -410 1260 -250 {lab=nc}
N 1500 -190 1480 -190 {lab=nc}
N 1480 -190 1480 -250 {lab=nc}
N 1500 -70 1480 -70 {lab=nd}
N 1480 -70 1480 -130 {lab=nd}
N 1540 -160 1540 -100 {lab=da}
N 1540 -40 1540 20 {lab=vss}
N 1540 -220 1540 -360 {lab=ipa}
N 1540 -360 2640 -360 {lab=ipa}
N 1780 -190 1760 -190 {lab=nc}
N 1760 -190 1760 -250 {lab=nc}
N 1780 -70 1760 -70 {lab=nd}
N 1760 -70 1760 -130 {lab=nd}
N 1820 -160 1820 -100 {lab=db}
N 1820 -40 1820 20 {lab=vss}
N 1820 -220 1820 -320 {lab=ipb}
N 1820 -320 2640 -320 {lab=ipb}
N 1960 20 1960 260 {lab=vss}
N -680 -570 -680 -400 {lab=sn}
N -680 -400 -680 -330 {lab=sn}
N 120 -450 120 -380 {lab=nx}
N 120 -380 120 -330 {lab=nx}
N 120 -270 120 -220 {lab=c1}
N 120 -220 120 -180 {lab=c1}
N 580 -450 580 -435 {lab=pg}
N 580 -435 580 -420 {lab=pg}
N 580 -360 580 -345 {lab=pc}
N 580 -345 580 -330 {lab=pc}
N 1080 -450 1080 -410 {lab=nc}
N 1080 -410 1080 -370 {lab=nc}
N 1080 -310 1080 -295 {lab=nd}
N 1080 -295 1080 -220 {lab=nd}
N 1260 -250 1480 -250 {lab=nc}
N 1480 -250 1760 -250 {lab=nc}
N 1240 -130 1480 -130 {lab=nd}
N 1480 -130 1760 -130 {lab=nd}
N 1080 20 1540 20 {lab=vss}
N -860 -700 -680 -700 {lab=vdd}
N -860 260 -680 260 {lab=vss}
N -740 -660 60 -660 {lab=pg}
N -360 -540 60 -540 {lab=pc}
N 1540 20 1820 20 {lab=vss}
N 1820 20 1960 20 {lab=vss}
N -680 -700 120 -700 {lab=vdd}
N -680 260 -360 260 {lab=vss}
N 60 -660 520 -660 {lab=pg}
N 60 -540 520 -540 {lab=pc}
N 120 -700 580 -700 {lab=vdd}
N -360 260 120 260 {lab=vss}
N 120 260 1960 260 {lab=vss}
N 520 -660 740 -660 {lab=pg}
N 520 -540 760 -540 {lab=pc}
N 580 -700 1080 -700 {lab=vdd}
N 740 -660 1020 -660 {lab=pg}
N 760 -540 1020 -540 {lab=pc}
T {Estimated wire loads (cparasitic)} -820 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -800 440 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -800 410 0 0 {name=l400 lab=pg}
C {lab_pin.sym} -800 470 0 0 {name=l401 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -680 440 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -680 410 0 0 {name=l402 lab=pc}
C {lab_pin.sym} -680 470 0 0 {name=l403 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -560 440 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -560 410 0 0 {name=l404 lab=nc}
C {lab_pin.sym} -560 470 0 0 {name=l405 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -440 440 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -440 410 0 0 {name=l406 lab=nd}
C {lab_pin.sym} -440 470 0 0 {name=l407 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -320 440 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -320 410 0 0 {name=l408 lab=ipa}
C {lab_pin.sym} -320 470 0 0 {name=l409 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 440 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -200 410 0 0 {name=l410 lab=ipb}
C {lab_pin.sym} -200 470 0 0 {name=l411 lab=vss}
