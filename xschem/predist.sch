v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predist: inverse-tanh predistortion diodes} -160 -330 0 0 0.4 0.4 {}
T {Diode-connected npn13G2 (collector at vdd, base at vdd through RDP or RDN); the X followers pull Ix(1+-x) from bp/bn.} -160 -290 0 0 0.25 0.25 {}
T {Each diode is repeated Nx=1 units (one mismatch draw each); each base resistor is two rppd units, one at each end of the drawn diode row.} -160 -272 0 0 0.25 0.25 {}
N -120 -200 400 -200 {lab=vdd}
N -80 -200 -80 -150 {lab=vdd}
N -80 -90 -80 0 {lab=dbp}
N -80 0 -20 0 {lab=dbp}
N 20 -30 20 -200 {lab=vdd}
N 280 -200 280 -150 {lab=vdd}
N 280 -90 280 0 {lab=dbn}
N 280 0 340 0 {lab=dbn}
N 380 -30 380 -200 {lab=vdd}
N 20 30 20 200 {lab=bp}
N 380 30 380 200 {lab=bn}
C {iopin.sym} -120 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 260 0 1 {name=p2 lab=vss}
C {iopin.sym} 20 200 1 0 {name=p3 lab=bp}
C {iopin.sym} 380 200 1 0 {name=p4 lab=bn}
C {sg13g2_pr/rppd.sym} -80 -120 0 0 {name=RDP[1:0] w=2u l=6.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {418 ohm (two 836 ohm units): the diodes' base current through it,} -300 -60 0 0 0.2 0.2 {}
T {Rd/beta, balances the quad's larger ohmic drop, so x_thd's HD3 falls} -300 -44 0 0 0.2 0.2 {}
T {(runs/predist_rd.md); in the base, no wire resistance competes with it} -300 -28 0 0 0.2 0.2 {}
C {lab_wire.sym} -80 -40 0 0 {name=l9 lab=dbp}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDP[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 units: diode area : quad device = Ix : Iy = 3 : 4 (R1), 50 uA a unit idle; count centred by runs/predist_sweep.md} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -120 0 0 {name=RDN[1:0] w=2u l=6.2u model=rppd body=vss spiceprefix=X b=0 m=1}
T {as RDP} 300 -130 0 0 0.2 0.2 {}
C {lab_wire.sym} 280 -40 0 0 {name=l10 lab=dbn}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QDN[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {6 units, as QDP} 400 60 0 0 0.2 0.2 {}
