v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocmfb: output common-mode amplifier, drives the lt source gate} -400 -260 0 0 0.4 0.4 {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -400 -300 0 0 0.2 0.2 {}
T {cm high -> M1 takes more of the tail, MD2 less -> MLT sources less -> lt and the outputs fall.} -400 -220 0 0 0.25 0.25 {}
T {ltg is a diode node (low impedance); the dominant pole is at lt with the outputs 1 pF loads.} -400 -202 0 0 0.25 0.25 {}
T {Current 150 uA: reference, tail, and the iocm diode.} -400 -184 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cm}
C {opin.sym} -400 120 0 0 {name=p4 lab=ltg}
C {ipin.sym} -400 160 0 0 {name=p5 lab=iocm}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iocm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iocm}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=sb0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode at iocm = 50 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RB0 w=1u l=7.468u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=sb0}
C {lab_pin.sym} 360 30 0 0 {name=l6 lab=vss}
T {0.1 V degeneration} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l7 lab=vr}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=iocm}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=sb1}
C {lab_pin.sym} 740 0 0 1 {name=l10 lab=vss}
T {50 uA through RREF} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RB1 w=1u l=7.468u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 lab=sb1}
C {lab_pin.sym} 1080 30 0 0 {name=l12 lab=vss}
T {as RB0} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RREF w=1u l=48.87u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1440 30 0 0 {name=l14 lab=vr}
T {12.7k: vr = vdd - 0.66 V; with the loop offset the output CM sits at vdd - 0.70 V (tt)} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=tl}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=iocm}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=sb2}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vss}
T {pair tail 50 uA = 2 x 800 uA / 32} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=RB2 w=1u l=7.468u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 230 0 0 {name=l19 lab=sb2}
C {lab_pin.sym} 360 290 0 0 {name=l20 lab=vss}
T {as RB0} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l21 lab=d1}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=cm}
C {lab_pin.sym} 740 290 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 740 260 0 1 {name=l24 lab=vss}
T {sense input} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RS1 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 1080 290 0 0 {name=l26 lab=tl}
T {degeneration sets the loop gain-bandwidth} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 260 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 1 {name=l27 lab=ltg}
C {lab_pin.sym} 1420 260 0 0 {name=l28 lab=vr}
C {lab_pin.sym} 1460 290 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 1460 260 0 1 {name=l30 lab=vss}
T {reference input} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RS2 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l31 lab=s2}
C {lab_pin.sym} 0 550 0 0 {name=l32 lab=tl}
T {as RS1} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=MD1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 380 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=vdd}
T {dummy load, keeps the pair symmetric} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 520 0 0 {name=MD2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 1 {name=l37 lab=ltg}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=ltg}
C {lab_pin.sym} 740 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=vdd}
T {diode: quad MLT mirrors it 32 : 1} 760 560 0 0 0.2 0.2 {}
T {Estimated wire loads (cparasitic)} 180 800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l41 lab=iocm}
C {lab_pin.sym} 200 930 0 0 {name=l42 lab=vss}
T {iocm gate line, three devices} 180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l43 lab=vr}
C {lab_pin.sym} 400 930 0 0 {name=l44 lab=vss}
T {RREF to M2} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l45 lab=tl}
C {lab_pin.sym} 600 930 0 0 {name=l46 lab=vss}
T {tail: MB2, RS1, RS2} 580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l47 lab=s1}
C {lab_pin.sym} 800 930 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 1000 930 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 1200 930 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l53 lab=ltg}
C {lab_pin.sym} 1400 930 0 0 {name=l54 lab=vss}
T {route to the quad's MLT gate} 1380 950 0 0 0.2 0.2 {}
