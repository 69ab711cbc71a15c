v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: Gilbert quad, RL loads from lt, lt source, CM sense} -400 -260 0 0 0.4 0.4 {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -400 -300 0 0 0.2 0.2 {}
T {Q1/Q4 take bp, Q2/Q3 bn; outp = Q1+Q3, outn = Q2+Q4: V(outp,outn) = 2 RL Iy x y.} -400 -220 0 0 0.25 0.25 {}
T {Output common mode held at vdd - 0.70 V by ocmfb through ltg.} -400 -202 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ltg}
C {ipin.sym} -400 120 0 0 {name=p4 lab=bp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=bn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ep}
C {iopin.sym} -400 240 0 0 {name=p7 lab=en}
C {iopin.sym} -400 280 0 0 {name=p8 lab=outp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=outn}
C {opin.sym} -400 360 0 0 {name=p10 lab=cm}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ep}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {8 units: 25 uA a unit idle (R1)} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=bn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ep}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {as Q1} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=en}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {as Q1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q4[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=en}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {as Q1} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RLP w=6u l=18.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=lt}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=outp}
T {RL 811 ohm, 6 um wide: K = 2RL/(Ix Rx Ry_eff), centred on the measured K = 1.000/V at tt (dc_grid)} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RLN w=6u l=18.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l19 lab=lt}
C {lab_pin.sym} 0 290 0 0 {name=l20 lab=outn}
T {as RLP} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MLT l=0.5u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l21 lab=lt}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=ltg}
C {lab_pin.sym} 380 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 260 0 1 {name=l24 lab=vdd}
T {32 x the ocmfb load diode (12/0.5): 2 Iy = 0.8 mA, VSD 0.40 V (tt), 0.43 V (slow_cold)} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=RCP w=0.5u l=97.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 230 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 720 290 0 0 {name=l26 lab=cm}
T {CM sense 50k: loads RL by 1%} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RCN w=0.5u l=97.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1080 290 0 0 {name=l28 lab=cm}
T {as RCP} 1120 300 0 0 0.2 0.2 {}
