v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predist: inverse-tanh predistortion diodes, each through its emitter resistor to bp or bn} -160 -300 0 0 0.4 0.4 {}
T {Diode-connected npn13G2 (base and collector at vdd); the X followers pull Ix(1+-x) from bp/bn.} -160 -260 0 0 0.25 0.25 {}
T {Each diode is repeated Nx=1 units (one mismatch draw each); each resistor is two rsil units, one at each end of the drawn emitter plate.} -160 -242 0 0 0.25 0.25 {}
T {Hand-written schematic (wires in signal flow); the earlier label-joined version was typed out from a device list by a scratch script.} -160 -224 0 0 0.2 0.2 {}
N -120 -140 400 -140 {lab=vdd}
N -20 0 -20 -140 {lab=vdd}
N 20 -30 20 -140 {lab=vdd}
N 340 0 340 -140 {lab=vdd}
N 380 -30 380 -140 {lab=vdd}
N 20 30 20 80 {lab=ebp}
N 380 30 380 80 {lab=ebn}
N 20 140 20 200 {lab=bp}
N 380 140 380 200 {lab=bn}
C {iopin.sym} -120 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 260 0 1 {name=p2 lab=vss}
C {iopin.sym} 20 200 1 0 {name=p3 lab=bp}
C {iopin.sym} 380 200 1 0 {name=p4 lab=bn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDP[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 units: diode area : quad device = Ix : Iy = 3 : 4 (R1), 50 uA a unit idle; count centred by runs/predist_sweep.md} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 20 110 0 0 {name=REP[1:0] w=7u l=0.5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {0.89 ohm (two 1.79 ohm units): cancels the quad's larger series drop, so x_thd's HD3 falls} 60 150 0 0 0.2 0.2 {}
T {(runs/predist_re.md); rsil's +0.31 %/K follows the hot corners' larger need} 60 166 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 50 0 0 {name=l9 lab=ebp}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QDN[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {6 units, as QDP} 400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 380 110 0 0 {name=REN[1:0] w=7u l=0.5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {as REP} 420 110 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 50 0 0 {name=l10 lab=ebn}
