v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The .sch is the source and is edited directly.} -900 -880 0 0 0.2 0.2 {}
T {xcmfb: (a+b)/2 against vcmx; more current into the cmc diode when the CM is high} -900 -840 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 -40 0 1 {name=p2 lab=vss}
C {ipin.sym} 820 -440 0 0 {name=p3 lab=a}
C {ipin.sym} 1980 -440 0 1 {name=p4 lab=b}
C {ipin.sym} 1400 -500 0 0 {name=p5 lab=vcmx}
C {opin.sym} 2100 -300 0 0 {name=p6 lab=cmc}
C {ipin.sym} -840 -480 0 0 {name=p7 lab=ixcm}
C {sg13g2_pr/rppd.sym} 0 -410 0 1 {name=RK w=0.5u l=23.08u model=rppd body=vss spiceprefix=X b=0 m=1}
T {12 kohm: ixcm*RK = 0.3 V, the same
self-biased cascode as xota's bias stack} -150 -466 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -300 0 0 {name=MX0C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input cascode} -100 -337 0 1 0.2 0.2 {}
C {lab_pin.sym} 0 -300 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -140 0 1 {name=MX0 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input unit, ixcm = 25 uA} -100 -152 0 1 0.2 0.2 {}
C {lab_pin.sym} 0 -140 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 1 {name=MPD l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS diode, 25 uA} 300 -612 0 1 0.2 0.2 {}
C {lab_pin.sym} 400 -600 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=MX1C l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode} 500 -312 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -140 0 0 {name=MX1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {25 uA into the PMOS diode} 500 -152 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -140 0 1 {name=l5 lab=vss}
C {lab_wire.sym} 140 -250 0 0 {name=l6 lab=kd}
C {lab_wire.sym} 0 -220 0 0 {name=l7 lab=kn0}
C {lab_wire.sym} 400 -420 0 0 {name=l8 lab=pd}
C {lab_wire.sym} 400 -220 0 0 {name=l9 lab=kn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -600 0 0 {name=MPTA l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail of pair a, 25 uA} 1140 -612 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -600 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -600 0 1 {name=MPTB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail of pair b, 25 uA: two pairs with their own
tails sum two odd functions, so no CM shift with
a - b} 1660 -618 0 1 0.2 0.2 {}
C {lab_pin.sym} 1760 -600 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1800 -600 0 1 {name=l12 lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -440 0 0 {name=MSA l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {senses a; bulk at the tail} 912 -395 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -440 0 1 {name=l13 lab=cta}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 1 {name=MRA l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair a, reference side} 1380 -572 0 1 0.2 0.2 {}
C {lab_pin.sym} 1180 -440 0 0 {name=l14 lab=cta}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -440 0 0 {name=MRB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair b, reference side: the cmc diode
gets 25 uA when (a+b)/2 = vcmx} 1420 -572 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -440 0 1 {name=l15 lab=ctb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -440 0 1 {name=MSB l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {senses b} 1870 -395 0 1 0.2 0.2 {}
C {lab_pin.sym} 1900 -440 0 0 {name=l16 lab=ctb}
C {lab_wire.sym} 1040 -535 0 0 {name=l17 lab=cta}
C {lab_wire.sym} 1760 -535 0 0 {name=l18 lab=ctb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -240 0 1 {name=MCDC l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode as xota's fold cascode:
MCD's VDS = the fold nodes'} 1510 -262 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -240 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1440 -240 0 1 {name=l20 lab=ixcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -120 0 0 {name=MCD l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cmc diode, 25 uA: xota's CM sinks
are 1 unit of it a side; 10/2 for
their match} 1500 -138 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -120 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 1400 -180 0 0 {name=l22 lab=ncd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -200 0 0 {name=MDD l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {dummy diode: sense side VSD =
reference side VSD} 1000 -212 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -200 0 1 {name=l23 lab=vss}
C {lab_wire.sym} 1100 -330 0 0 {name=l24 lab=nd}
N -840 -480 -780 -480 {lab=ixcm}
N -780 -480 0 -480 {lab=ixcm}
N 0 -480 220 -480 {lab=ixcm}
N 0 -480 0 -440 {lab=ixcm}
N -780 -480 -780 -300 {lab=ixcm}
N -780 -300 -40 -300 {lab=ixcm}
N 220 -480 220 -300 {lab=ixcm}
N 220 -300 360 -300 {lab=ixcm}
N 0 -380 0 -355 {lab=kd}
N 0 -355 0 -330 {lab=kd}
N 0 -355 140 -355 {lab=kd}
N 140 -355 140 -140 {lab=kd}
N 40 -140 140 -140 {lab=kd}
N 140 -140 360 -140 {lab=kd}
N 0 -270 0 -170 {lab=kn0}
N 0 -110 0 -40 {lab=vss}
N 400 -700 400 -630 {lab=vdd}
N 400 -570 400 -520 {lab=pd}
N 400 -520 400 -330 {lab=pd}
N 400 -520 460 -520 {lab=pd}
N 460 -600 460 -520 {lab=pd}
N 440 -600 460 -600 {lab=pd}
N 460 -600 1000 -600 {lab=pd}
N 400 -270 400 -170 {lab=kn1}
N 400 -110 400 -40 {lab=vss}
N 1040 -700 1040 -630 {lab=vdd}
N 1040 -570 1040 -500 {lab=cta}
N 900 -500 900 -470 {lab=cta}
N 900 -500 1040 -500 {lab=cta}
N 1040 -500 1180 -500 {lab=cta}
N 1180 -500 1180 -470 {lab=cta}
N 1760 -700 1760 -630 {lab=vdd}
N 1760 -570 1760 -500 {lab=ctb}
N 1900 -500 1900 -470 {lab=ctb}
N 1760 -500 1900 -500 {lab=ctb}
N 1620 -500 1760 -500 {lab=ctb}
N 1620 -500 1620 -470 {lab=ctb}
N 820 -440 860 -440 {lab=a}
N 1940 -440 1980 -440 {lab=b}
N 1220 -440 1400 -440 {lab=vcmx}
N 1400 -440 1580 -440 {lab=vcmx}
N 1400 -500 1400 -440 {lab=vcmx}
N 1180 -410 1180 -370 {lab=cmc}
N 1180 -370 1400 -370 {lab=cmc}
N 1400 -370 1620 -370 {lab=cmc}
N 1620 -410 1620 -370 {lab=cmc}
N 1400 -370 1400 -300 {lab=cmc}
N 1400 -300 1400 -270 {lab=cmc}
N 1280 -300 1400 -300 {lab=cmc}
N 1280 -300 1280 -120 {lab=cmc}
N 1280 -120 1360 -120 {lab=cmc}
N 1400 -300 2100 -300 {lab=cmc}
N 1400 -210 1400 -150 {lab=ncd}
N 1400 -90 1400 -40 {lab=vss}
N 900 -410 900 -330 {lab=nd}
N 900 -330 900 -290 {lab=nd}
N 900 -290 900 -230 {lab=nd}
N 900 -330 1900 -330 {lab=nd}
N 1900 -410 1900 -330 {lab=nd}
N 840 -290 900 -290 {lab=nd}
N 840 -290 840 -200 {lab=nd}
N 840 -200 860 -200 {lab=nd}
N 900 -170 900 -40 {lab=vss}
N -900 -700 400 -700 {lab=vdd}
N 400 -700 1040 -700 {lab=vdd}
N 1040 -700 1760 -700 {lab=vdd}
N -900 -40 0 -40 {lab=vss}
N 0 -40 400 -40 {lab=vss}
N 400 -40 900 -40 {lab=vss}
N 900 -40 1400 -40 {lab=vss}
T {Estimated wire loads (cparasitic)} -900 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -860 160 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
T {estimated wire load of cmc} -880 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -860 130 0 0 {name=l25 lab=cmc}
C {lab_pin.sym} -860 190 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 160 0 0 {name=CWK model=cparasitic C=10f spiceprefix=X}
T {NMOS bias line} -640 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 130 0 0 {name=l27 lab=kd}
C {lab_pin.sym} -620 190 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -380 160 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
T {PMOS tail gates} -400 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 130 0 0 {name=l29 lab=pd}
C {lab_pin.sym} -380 190 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -140 160 0 0 {name=CWD model=cparasitic C=10f spiceprefix=X}
T {sense drains} -160 210 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 130 0 0 {name=l31 lab=nd}
C {lab_pin.sym} -140 190 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 160 0 0 {name=CWTA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 130 0 0 {name=l33 lab=cta}
C {lab_pin.sym} 100 190 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 160 0 0 {name=CWTB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l35 lab=ctb}
C {lab_pin.sym} 220 190 0 0 {name=l36 lab=vss}
