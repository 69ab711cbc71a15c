v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: Gilbert quad with split bases for the per-pair trim} 120 -480 0 0 0.4 0.4 {}
T {pair A (Q1, Q2) on ep, pair B (Q4, Q3) on en; outp = Q1 + Q3, outn = Q2 + Q4} 120 -440 0 0 0.25 0.25 {}
T {each base net reaches its diode node through Rt; trimdac pushes its current into one base net and takes it back at the diode node} 120 -420 0 0 0.25 0.25 {}
C {iopin.sym} 570 -380 3 0 {name=p1 lab=vdd}
C {iopin.sym} 200 -20 0 1 {name=p2 lab=vss}
C {ipin.sym} 480 -320 0 0 {name=p3 lab=ltg}
C {ipin.sym} 200 160 0 0 {name=p4 lab=bp}
C {ipin.sym} 200 200 0 0 {name=p5 lab=bn}
C {iopin.sym} 240 0 0 1 {name=p6 lab=bpa}
C {iopin.sym} 600 0 0 0 {name=p7 lab=bna}
C {iopin.sym} 720 0 0 1 {name=p8 lab=bpb}
C {iopin.sym} 1080 0 0 0 {name=p9 lab=bnb}
C {iopin.sym} 420 80 1 0 {name=p10 lab=ep}
C {iopin.sym} 900 80 1 0 {name=p11 lab=en}
C {iopin.sym} 1000 -140 3 0 {name=p12 lab=outp}
C {iopin.sym} 800 -100 3 0 {name=p13 lab=outn}
C {opin.sym} 1340 -20 0 0 {name=p14 lab=cm}
N 280 0 280 80 {lab=bpa}
N 240 0 280 0 {lab=bpa}
N 280 140 280 160 {lab=bp}
N 200 160 280 160 {lab=bp}
N 280 160 760 160 {lab=bp}
N 760 140 760 160 {lab=bp}
N 760 0 760 80 {lab=bpb}
N 720 0 760 0 {lab=bpb}
N 560 0 560 80 {lab=bna}
N 560 0 600 0 {lab=bna}
N 560 140 560 200 {lab=bn}
N 200 200 560 200 {lab=bn}
N 560 200 1040 200 {lab=bn}
N 1040 140 1040 200 {lab=bn}
N 1040 0 1040 80 {lab=bnb}
N 1040 0 1080 0 {lab=bnb}
N 320 30 320 80 {lab=ep}
N 520 30 520 80 {lab=ep}
N 320 80 420 80 {lab=ep}
N 420 80 520 80 {lab=ep}
N 800 30 800 80 {lab=en}
N 1000 30 1000 80 {lab=en}
N 800 80 900 80 {lab=en}
N 900 80 1000 80 {lab=en}
N 520 -100 520 -30 {lab=outn}
N 800 -100 800 -30 {lab=outn}
N 520 -100 660 -100 {lab=outn}
N 660 -100 800 -100 {lab=outn}
N 800 -100 1280 -100 {lab=outn}
N 660 -170 660 -100 {lab=outn}
N 320 -140 320 -30 {lab=outp}
N 1000 -140 1000 -30 {lab=outp}
N 320 -140 480 -140 {lab=outp}
N 480 -140 1000 -140 {lab=outp}
N 1000 -140 1200 -140 {lab=outp}
N 480 -170 480 -140 {lab=outp}
N 480 -260 480 -230 {lab=lt}
N 660 -260 660 -230 {lab=lt}
N 480 -260 570 -260 {lab=lt}
N 570 -260 660 -260 {lab=lt}
N 570 -290 570 -260 {lab=lt}
N 480 -320 530 -320 {lab=ltg}
N 570 -380 570 -350 {lab=vdd}
N 570 -320 610 -320 {lab=vdd}
N 1200 -80 1200 -20 {lab=cm}
N 1280 -40 1280 -20 {lab=cm}
N 1200 -20 1280 -20 {lab=cm}
N 1280 -20 1340 -20 {lab=cm}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 540 0 0 1 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 1 {name=Q3[7:0] model=npn13G2 spiceprefix=X Nx=1}
T {8 units a device: 25 uA a unit idle, at the diodes' density} 300 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 0 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 280 110 0 0 {name=RTPA[23:0] w=4u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 110 0 0 {name=RTNA[23:0] w=4u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 110 0 0 {name=RTPB[23:0] w=4u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1040 110 0 0 {name=RTNB[23:0] w=4u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rt = 24 units of 537 ohm in parallel, 22.4 ohm: 13 units (41 ohm) cost 0.75 dB of dynamic range, 20 units 0.5 dB} 200 240 0 0 0.2 0.2 {}
T {the same 4/8 um unit as trimref's R1 (8 in series), so the trim voltage tracks VT} 200 280 0 0 0.2 0.2 {}
T {all four equal: the base current's 40 uV drop is common} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RLP w=6u l=18.47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 660 -200 0 0 {name=RLN w=6u l=18.47u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RL 811 ohm: K = 2 RL / (Ix Rx Ry_eff) = 1/V at tt} 380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -320 0 0 {name=MLT l=0.5u w=384u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {32 x ocmfb's 12/0.5 diode: 2 Iy = 0.8 mA at VSD 0.40 V} 620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -110 0 0 {name=RCP w=0.5u l=97.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 -70 0 0 {name=RCN w=0.5u l=97.04u model=rppd body=vss spiceprefix=X b=0 m=1}
T {CM sense 50k: loads RL by 1 %} 1220 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 610 -320 0 1 {name=l5 lab=vdd}
C {lab_wire.sym} 570 -260 0 0 {name=l6 lab=lt}
