v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -600 -740 0 0 0.2 0.2 {}
T {xcmfb: (a+b)/2 against vcmx; more current into the cmc diode when the CM is high} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=a}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=b}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=vcmx}
C {opin.sym} -500 -400 0 0 {name=p6 lab=cmc}
C {ipin.sym} -500 -360 0 0 {name=p7 lab=ixcm}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RK w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -530 0 0 {name=l1 lab=ixcm}
C {lab_pin.sym} 200 -470 0 0 {name=l2 lab=kd}
T {12 kohm: ixcm*RK = 0.3 V, the same self-biased
cascode as xota's bias stack} 180 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -500 0 0 {name=MX0C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l3 lab=kd}
C {lab_pin.sym} 740 -500 0 0 {name=l4 lab=ixcm}
C {lab_pin.sym} 780 -470 0 1 {name=l5 lab=kn0}
C {lab_pin.sym} 780 -500 0 1 {name=l6 lab=vss}
T {input cascode} 740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -500 0 0 {name=MX0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l7 lab=kn0}
C {lab_pin.sym} 1300 -500 0 0 {name=l8 lab=kd}
C {lab_pin.sym} 1340 -470 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1340 -500 0 1 {name=l10 lab=vss}
T {input unit, ixcm = 25 uA} 1300 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -500 0 0 {name=MX1C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 1 {name=l11 lab=pd}
C {lab_pin.sym} 1860 -500 0 0 {name=l12 lab=ixcm}
C {lab_pin.sym} 1900 -470 0 1 {name=l13 lab=kn1}
C {lab_pin.sym} 1900 -500 0 1 {name=l14 lab=vss}
T {cascode} 1860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -500 0 0 {name=MX1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -530 0 1 {name=l15 lab=kn1}
C {lab_pin.sym} 2420 -500 0 0 {name=l16 lab=kd}
C {lab_pin.sym} 2460 -470 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2460 -500 0 1 {name=l18 lab=vss}
T {25 uA into the PMOS diode} 2420 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MPD l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 180 -180 0 0 {name=l20 lab=pd}
C {lab_pin.sym} 220 -150 0 1 {name=l21 lab=pd}
C {lab_pin.sym} 220 -180 0 1 {name=l22 lab=vdd}
T {PMOS diode, 25 uA} 180 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -180 0 0 {name=MPTA l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -210 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 740 -180 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 780 -150 0 1 {name=l25 lab=cta}
C {lab_pin.sym} 780 -180 0 1 {name=l26 lab=vdd}
T {tail of pair a, 25 uA} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -180 0 0 {name=MPTB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1300 -180 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1340 -150 0 1 {name=l29 lab=ctb}
C {lab_pin.sym} 1340 -180 0 1 {name=l30 lab=vdd}
T {tail of pair b, 25 uA: two pairs with their own
tails sum two odd functions, so no CM shift with
a - b} 1300 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -180 0 0 {name=MSA l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 1 {name=l31 lab=cta}
C {lab_pin.sym} 1860 -180 0 0 {name=l32 lab=a}
C {lab_pin.sym} 1900 -150 0 1 {name=l33 lab=nd}
C {lab_pin.sym} 1900 -180 0 1 {name=l34 lab=cta}
T {senses a; bulk at the tail} 1860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -180 0 0 {name=MRA l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -210 0 1 {name=l35 lab=cta}
C {lab_pin.sym} 2420 -180 0 0 {name=l36 lab=vcmx}
C {lab_pin.sym} 2460 -150 0 1 {name=l37 lab=cmc}
C {lab_pin.sym} 2460 -180 0 1 {name=l38 lab=cta}
T {pair a, reference side} 2420 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 140 0 0 {name=MSB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l39 lab=ctb}
C {lab_pin.sym} 180 140 0 0 {name=l40 lab=b}
C {lab_pin.sym} 220 170 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 220 140 0 1 {name=l42 lab=ctb}
T {senses b} 180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 140 0 0 {name=MRB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 110 0 1 {name=l43 lab=ctb}
C {lab_pin.sym} 740 140 0 0 {name=l44 lab=vcmx}
C {lab_pin.sym} 780 170 0 1 {name=l45 lab=cmc}
C {lab_pin.sym} 780 140 0 1 {name=l46 lab=ctb}
T {pair b, reference side: the cmc diode gets 25 uA
when (a+b)/2 = vcmx} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 140 0 0 {name=MCD l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l47 lab=ncd}
C {lab_pin.sym} 1300 140 0 0 {name=l48 lab=cmc}
C {lab_pin.sym} 1340 170 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l50 lab=vss}
T {cmc diode, 25 uA: xota's CM sinks are 2 units of
it a side} 1300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 140 0 0 {name=MCDC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 110 0 1 {name=l51 lab=cmc}
C {lab_pin.sym} 1860 140 0 0 {name=l52 lab=ixcm}
C {lab_pin.sym} 1900 170 0 1 {name=l53 lab=ncd}
C {lab_pin.sym} 1900 140 0 1 {name=l54 lab=vss}
T {cascode as xota's fold cascode: MCD's VDS = the
fold nodes'} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 140 0 0 {name=MDD l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 110 0 1 {name=l55 lab=nd}
C {lab_pin.sym} 2420 140 0 0 {name=l56 lab=nd}
C {lab_pin.sym} 2460 170 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2460 140 0 1 {name=l58 lab=vss}
T {dummy diode: sense side VSD = reference side VSD} 2420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 460 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l59 lab=cmc}
C {lab_pin.sym} 200 490 0 0 {name=l60 lab=vss}
T {estimated wire load of cmc} 180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 460 0 0 {name=CWK model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 760 430 0 0 {name=l61 lab=kd}
C {lab_pin.sym} 760 490 0 0 {name=l62 lab=vss}
T {NMOS bias line} 740 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 460 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l63 lab=pd}
C {lab_pin.sym} 1040 490 0 0 {name=l64 lab=vss}
T {PMOS tail gates} 1020 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 460 0 0 {name=CWD model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 1320 490 0 0 {name=l66 lab=vss}
T {sense drains} 1300 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 460 0 0 {name=CWTA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 430 0 0 {name=l67 lab=cta}
C {lab_pin.sym} 1600 490 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1880 460 0 0 {name=CWTB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l69 lab=ctb}
C {lab_pin.sym} 1880 490 0 0 {name=l70 lab=vss}
