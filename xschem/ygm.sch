v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ygm: Y transconductor, collectors held by common-gate PMOS, degenerated NMOS fold mirrors} -400 -260 0 0 0.4 0.4 {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -400 -300 0 0 0.2 0.2 {}
T {yp side: collector cp, fed Ib = 2 Iy by its source, held at vcg + VSG by MCGP, which passes Ib - Ic = Iy - iy to the fold diode fp; MN2P sinks that from en.} -400 -220 0 0 0.25 0.25 {}
T {yn side likewise: Iy + iy from ep, so K keeps its sign.} -400 -202 0 0 0.25 0.25 {}
T {vcg = vdd - Ir Rr - VSG of the replica, so the collectors sit near vdd - 1.04 V and track the Y common mode (vdd - 1.2 V).} -400 -184 0 0 0.25 0.25 {}
T {Cell current 2 Ib + 3 iby = 1.9 mA; the quad's 2 Iy passes through the fold mirrors.} -400 -166 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=yp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=yn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ep}
C {iopin.sym} -400 200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 240 0 0 {name=p7 lab=iby}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QYP[24:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=yp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ye_p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {25 units a side, 16 uA a unit idle: sigma dVBE 1.0 mV} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QYN[24:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=yn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ye_n}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {as QYP} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RY w=2u l=18.02u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=ye_p}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=ye_n}
T {Ry 2370: Ry + 2re = 2.5k, Iy Ry_eff = 1.0 V: m = 0.4 at Vy 0.4 V} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MB0 l=1.4u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l11 lab=iby}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=iby}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=sb0}
C {lab_pin.sym} 1100 0 0 1 {name=l14 lab=vss}
T {NMOS diode at iby = 100 uA, unit of the tails} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RB0 w=3u l=34.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 lab=sb0}
C {lab_pin.sym} 1440 30 0 0 {name=l16 lab=vss}
T {3000 ohm, 3 um wide: 0.3 V degeneration at 100 uA} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MTP[3:0] l=1.4u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=ye_p}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=iby}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=stp}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {tail Iy = 4 x iby = 400 uA; 56/1.4: 4 x 78 um2 a side} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 260 0 0 {name=RTP[3:0] w=3u l=34.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 230 0 0 {name=l21 lab=stp}
C {lab_pin.sym} 360 290 0 0 {name=l22 lab=vss}
T {4 units of RB0: 0.3 V at Iy, 4 x 103 um2 a side (tail mismatch 0.15%)} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 260 0 0 {name=MTN[3:0] l=1.4u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=ye_n}
C {lab_pin.sym} 700 260 0 0 {name=l24 lab=iby}
C {lab_pin.sym} 740 290 0 1 {name=l25 lab=stn}
C {lab_pin.sym} 740 260 0 1 {name=l26 lab=vss}
T {as MTP} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RTN[3:0] w=3u l=34.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 230 0 0 {name=l27 lab=stn}
C {lab_pin.sym} 1080 290 0 0 {name=l28 lab=vss}
T {as RTP} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RSP0 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 0 550 0 0 {name=l102 lab=ssp}
T {4 kohm, 0.4 V at 100 uA; 8 x 61 um2 a side: the source mismatch counts whole in ep - en} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 520 0 0 {name=MSP0 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l103 lab=ssp}
C {lab_pin.sym} 340 520 0 0 {name=l104 lab=vpb}
C {lab_pin.sym} 380 550 0 1 {name=l105 lab=cp}
C {lab_pin.sym} 380 520 0 1 {name=l106 lab=vdd}
T {source unit 80/2, 100 uA: 8 a side give Ib = 2 Iy; long L, no cascode: the collector is a low impedance} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RSP1 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 490 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 720 550 0 0 {name=l108 lab=ssp}
T {as RSP0} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 520 0 0 {name=MSP1 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 1 {name=l109 lab=ssp}
C {lab_pin.sym} 1060 520 0 0 {name=l110 lab=vpb}
C {lab_pin.sym} 1100 550 0 1 {name=l111 lab=cp}
C {lab_pin.sym} 1100 520 0 1 {name=l112 lab=vdd}
T {as MSP0} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 520 0 0 {name=RSP2 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 490 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1440 550 0 0 {name=l114 lab=ssp}
T {as RSP0} 1480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MSP2 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l115 lab=ssp}
C {lab_pin.sym} -20 780 0 0 {name=l116 lab=vpb}
C {lab_pin.sym} 20 810 0 1 {name=l117 lab=cp}
C {lab_pin.sym} 20 780 0 1 {name=l118 lab=vdd}
T {as MSP0} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 780 0 0 {name=RSP3 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 750 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 360 810 0 0 {name=l120 lab=ssp}
T {as RSP0} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 780 0 0 {name=MSP3 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l121 lab=ssp}
C {lab_pin.sym} 700 780 0 0 {name=l122 lab=vpb}
C {lab_pin.sym} 740 810 0 1 {name=l123 lab=cp}
C {lab_pin.sym} 740 780 0 1 {name=l124 lab=vdd}
T {as MSP0} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 780 0 0 {name=RSP4 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 750 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1080 810 0 0 {name=l126 lab=ssp}
T {as RSP0} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 780 0 0 {name=MSP4 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l127 lab=ssp}
C {lab_pin.sym} 1420 780 0 0 {name=l128 lab=vpb}
C {lab_pin.sym} 1460 810 0 1 {name=l129 lab=cp}
C {lab_pin.sym} 1460 780 0 1 {name=l130 lab=vdd}
T {as MSP0} 1480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RSP5 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l132 lab=ssp}
T {as RSP0} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1040 0 0 {name=MSP5 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 1 {name=l133 lab=ssp}
C {lab_pin.sym} 340 1040 0 0 {name=l134 lab=vpb}
C {lab_pin.sym} 380 1070 0 1 {name=l135 lab=cp}
C {lab_pin.sym} 380 1040 0 1 {name=l136 lab=vdd}
T {as MSP0} 400 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1040 0 0 {name=RSP6 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1010 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 720 1070 0 0 {name=l138 lab=ssp}
T {as RSP0} 760 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1040 0 0 {name=MSP6 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l139 lab=ssp}
C {lab_pin.sym} 1060 1040 0 0 {name=l140 lab=vpb}
C {lab_pin.sym} 1100 1070 0 1 {name=l141 lab=cp}
C {lab_pin.sym} 1100 1040 0 1 {name=l142 lab=vdd}
T {as MSP0} 1120 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1040 0 0 {name=RSP7 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1010 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1440 1070 0 0 {name=l144 lab=ssp}
T {as RSP0} 1480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MSP7 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l145 lab=ssp}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=vpb}
C {lab_pin.sym} 20 1330 0 1 {name=l147 lab=cp}
C {lab_pin.sym} 20 1300 0 1 {name=l148 lab=vdd}
T {as MSP0} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1300 0 0 {name=RSN0 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1270 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 360 1330 0 0 {name=l150 lab=ssn}
T {as RSP0} 400 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1300 0 0 {name=MSN0 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l151 lab=ssn}
C {lab_pin.sym} 700 1300 0 0 {name=l152 lab=vpb}
C {lab_pin.sym} 740 1330 0 1 {name=l153 lab=cn}
C {lab_pin.sym} 740 1300 0 1 {name=l154 lab=vdd}
T {as MSP0} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1300 0 0 {name=RSN1 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1270 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1080 1330 0 0 {name=l156 lab=ssn}
T {as RSP0} 1120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1300 0 0 {name=MSN1 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l157 lab=ssn}
C {lab_pin.sym} 1420 1300 0 0 {name=l158 lab=vpb}
C {lab_pin.sym} 1460 1330 0 1 {name=l159 lab=cn}
C {lab_pin.sym} 1460 1300 0 1 {name=l160 lab=vdd}
T {as MSP0} 1480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RSN2 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 0 1590 0 0 {name=l162 lab=ssn}
T {as RSP0} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1560 0 0 {name=MSN2 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1530 0 1 {name=l163 lab=ssn}
C {lab_pin.sym} 340 1560 0 0 {name=l164 lab=vpb}
C {lab_pin.sym} 380 1590 0 1 {name=l165 lab=cn}
C {lab_pin.sym} 380 1560 0 1 {name=l166 lab=vdd}
T {as MSP0} 400 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1560 0 0 {name=RSN3 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 720 1590 0 0 {name=l168 lab=ssn}
T {as RSP0} 760 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1560 0 0 {name=MSN3 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 1 {name=l169 lab=ssn}
C {lab_pin.sym} 1060 1560 0 0 {name=l170 lab=vpb}
C {lab_pin.sym} 1100 1590 0 1 {name=l171 lab=cn}
C {lab_pin.sym} 1100 1560 0 1 {name=l172 lab=vdd}
T {as MSP0} 1120 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1560 0 0 {name=RSN4 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1530 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1440 1590 0 0 {name=l174 lab=ssn}
T {as RSP0} 1480 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MSN4 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l175 lab=ssn}
C {lab_pin.sym} -20 1820 0 0 {name=l176 lab=vpb}
C {lab_pin.sym} 20 1850 0 1 {name=l177 lab=cn}
C {lab_pin.sym} 20 1820 0 1 {name=l178 lab=vdd}
T {as MSP0} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1820 0 0 {name=RSN5 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1790 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 360 1850 0 0 {name=l180 lab=ssn}
T {as RSP0} 400 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1820 0 0 {name=MSN5 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l181 lab=ssn}
C {lab_pin.sym} 700 1820 0 0 {name=l182 lab=vpb}
C {lab_pin.sym} 740 1850 0 1 {name=l183 lab=cn}
C {lab_pin.sym} 740 1820 0 1 {name=l184 lab=vdd}
T {as MSP0} 760 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1820 0 0 {name=RSN6 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1790 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1080 1850 0 0 {name=l186 lab=ssn}
T {as RSP0} 1120 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1820 0 0 {name=MSN6 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l187 lab=ssn}
C {lab_pin.sym} 1420 1820 0 0 {name=l188 lab=vpb}
C {lab_pin.sym} 1460 1850 0 1 {name=l189 lab=cn}
C {lab_pin.sym} 1460 1820 0 1 {name=l190 lab=vdd}
T {as MSP0} 1480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RSN7 w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 0 2110 0 0 {name=l192 lab=ssn}
T {as RSP0} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2080 0 0 {name=MSN7 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 1 {name=l193 lab=ssn}
C {lab_pin.sym} 340 2080 0 0 {name=l194 lab=vpb}
C {lab_pin.sym} 380 2110 0 1 {name=l195 lab=cn}
C {lab_pin.sym} 380 2080 0 1 {name=l196 lab=vdd}
T {as MSP0} 400 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2080 0 0 {name=RSR w=2u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2050 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 720 2110 0 0 {name=l198 lab=ssr}
T {as RSP0} 760 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2080 0 0 {name=MSR l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l199 lab=ssr}
C {lab_pin.sym} 1060 2080 0 0 {name=l200 lab=vpb}
C {lab_pin.sym} 1100 2110 0 1 {name=l201 lab=vpb}
C {lab_pin.sym} 1100 2080 0 1 {name=l202 lab=vdd}
T {reference unit, diode at iby} 1120 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2080 0 0 {name=MNR l=1.4u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 1 {name=l203 lab=vpb}
C {lab_pin.sym} 1420 2080 0 0 {name=l204 lab=iby}
C {lab_pin.sym} 1460 2110 0 1 {name=l205 lab=snr}
C {lab_pin.sym} 1460 2080 0 1 {name=l206 lab=vss}
T {tail unit: iby into MSR} 1480 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RNR w=3u l=34.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l207 lab=snr}
C {lab_pin.sym} 0 2370 0 0 {name=l208 lab=vss}
T {as RB0} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2340 0 0 {name=MCGP l=0.5u w=368u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2310 0 1 {name=l209 lab=cp}
C {lab_pin.sym} 340 2340 0 0 {name=l210 lab=vcg}
C {lab_pin.sym} 380 2370 0 1 {name=l211 lab=fp}
C {lab_pin.sym} 380 2340 0 1 {name=l212 lab=cp}
T {common gate, 4 x the replica: Vov about 0.15 V at Iy keeps the collector shift small; bulk at its source (own well)} 400 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2340 0 0 {name=MCGN l=0.5u w=368u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l213 lab=cn}
C {lab_pin.sym} 700 2340 0 0 {name=l214 lab=vcg}
C {lab_pin.sym} 740 2370 0 1 {name=l215 lab=fn}
C {lab_pin.sym} 740 2340 0 1 {name=l216 lab=cn}
T {as MCGP} 760 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2340 0 0 {name=RRR w=2u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2310 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1080 2370 0 0 {name=l218 lab=sr}
T {Rr 10.4 kohm = 0.875 Rref: Ir Rr = 1.04 V} 1120 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2340 0 0 {name=MCR l=0.5u w=92u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2310 0 1 {name=l219 lab=sr}
C {lab_pin.sym} 1420 2340 0 0 {name=l220 lab=vcg}
C {lab_pin.sym} 1460 2370 0 1 {name=l221 lab=vcg}
C {lab_pin.sym} 1460 2340 0 1 {name=l222 lab=sr}
T {replica at Ir = iby, MCGP density; own well at its source, else its VSG rises 0.4 V} 1480 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MNG l=1.4u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l223 lab=vcg}
C {lab_pin.sym} -20 2600 0 0 {name=l224 lab=iby}
C {lab_pin.sym} 20 2630 0 1 {name=l225 lab=sng}
C {lab_pin.sym} 20 2600 0 1 {name=l226 lab=vss}
T {tail unit: Ir = iby} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2600 0 0 {name=RNG w=3u l=34.41u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2570 0 0 {name=l227 lab=sng}
C {lab_pin.sym} 360 2630 0 0 {name=l228 lab=vss}
T {as RB0} 400 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2600 0 0 {name=MN1P[1:0] l=1u w=72u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 1 {name=l229 lab=fp}
C {lab_pin.sym} 700 2600 0 0 {name=l230 lab=fp}
C {lab_pin.sym} 740 2630 0 1 {name=l231 lab=gp0}
C {lab_pin.sym} 740 2600 0 1 {name=l232 lab=vss}
T {fold diode, two 72/1 halves (144 um2, interleaved in the layout): Vov 0.25 V at Iy, area for the offset} 760 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 2600 0 0 {name=RGP1[1:0] w=5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 2570 0 0 {name=l233 lab=gp0}
C {lab_pin.sym} 1080 2630 0 0 {name=l234 lab=vss}
T {750 ohm as two 1.5k halves in parallel (286 um2): 0.3 V at Iy, what fits under the collector at 3.0 V cold} 1120 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2600 0 0 {name=MN2P[1:0] l=1u w=72u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 1 {name=l235 lab=en}
C {lab_pin.sym} 1420 2600 0 0 {name=l236 lab=fp}
C {lab_pin.sym} 1460 2630 0 1 {name=l237 lab=hp0}
C {lab_pin.sym} 1460 2600 0 1 {name=l238 lab=vss}
T {as MN1P; sinks Iy - iy from en} 1480 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=RHP1[1:0] w=5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l239 lab=hp0}
C {lab_pin.sym} 0 2890 0 0 {name=l240 lab=vss}
T {as RGP1} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2860 0 0 {name=MN1N[1:0] l=1u w=72u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 1 {name=l241 lab=fn}
C {lab_pin.sym} 340 2860 0 0 {name=l242 lab=fn}
C {lab_pin.sym} 380 2890 0 1 {name=l243 lab=gn0}
C {lab_pin.sym} 380 2860 0 1 {name=l244 lab=vss}
T {as MN1P} 400 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2860 0 0 {name=RGN1[1:0] w=5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2830 0 0 {name=l245 lab=gn0}
C {lab_pin.sym} 720 2890 0 0 {name=l246 lab=vss}
T {as RGP1} 760 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2860 0 0 {name=MN2N[1:0] l=1u w=72u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2830 0 1 {name=l247 lab=ep}
C {lab_pin.sym} 1060 2860 0 0 {name=l248 lab=fn}
C {lab_pin.sym} 1100 2890 0 1 {name=l249 lab=hn0}
C {lab_pin.sym} 1100 2860 0 1 {name=l250 lab=vss}
T {as MN1P; sinks Iy + iy from ep} 1120 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2860 0 0 {name=RHN1[1:0] w=5u l=28.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 2830 0 0 {name=l251 lab=hn0}
C {lab_pin.sym} 1440 2890 0 0 {name=l252 lab=vss}
T {as RGP1} 1480 2900 0 0 0.2 0.2 {}
