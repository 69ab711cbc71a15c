v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -900 -1120 0 0 0.2 0.2 {}
T {trimdac: sign-magnitude trim current into tp or tn, returned from dp or dn} -900 -1060 0 0 0.35 0.35 {}
T {I_t = (m5..m0) I/2; s high: into tp and back out of dp, s low: into tn and back out of dn} -900 -1010 0 0 0.25 0.25 {}
C {iopin.sym} -900 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 200 0 1 {name=p2 lab=vss}
C {iopin.sym} -900 -650 0 1 {name=p3 lab=ip}
C {ipin.sym} -840 370 0 0 {name=p5 lab=s}
C {ipin.sym} -840 560 0 0 {name=p6 lab=m5}
C {ipin.sym} -840 600 0 0 {name=p7 lab=m4}
C {ipin.sym} -840 640 0 0 {name=p8 lab=m3}
C {ipin.sym} -840 680 0 0 {name=p9 lab=m2}
C {ipin.sym} -840 720 0 0 {name=p10 lab=m1}
C {ipin.sym} -840 760 0 0 {name=p11 lab=m0}
C {iopin.sym} 2080 -440 0 0 {name=p12 lab=tp}
C {iopin.sym} 2080 -400 0 0 {name=p13 lab=tn}
C {iopin.sym} 2080 -320 0 0 {name=p14 lab=dp}
C {iopin.sym} 2080 -280 0 0 {name=p15 lab=dn}
C {sg13g2_pr/rppd.sym} -580 -840 0 0 {name=RPD w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -740 0 0 {name=MPD w=16u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} -580 -795 0 0 {name=l1 lab=rpd}
C {lab_pin.sym} -580 -740 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/rppd.sym} -480 -730 0 0 {name=RFP w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RFP 19.5 kohm into the pg line's 98 gates (63 array units, 32 return,} -900 -580 0 0 0.2 0.2 {}
T {one vcn feed, the diode's 2), half of RFN: the 32 return gates slowed it; trim_ref's settle_fast_us reads its settling} -900 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -580 120 0 0 {name=RND w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=32}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 20 0 0 {name=MND w=8u l=4u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} -580 65 0 0 {name=l3 lab=rnd}
C {lab_pin.sym} -580 20 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} -480 30 0 0 {name=RFN w=0.5u l=76u model=rppd body=vss spiceprefix=X b=0 m=1}
T {RFN 39 kohm into the array's own gates:} -900 -130 0 0 0.2 0.2 {}
T {1.3 MHz at full scale, 0.55 MHz (0.3 us) at small codes} -900 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -840 0 0 {name=RPU0 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -740 0 0 {name=MPU0 w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 20 -795 0 0 {name=l5 lab=rp0}
C {lab_pin.sym} 20 -740 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -520 0 0 {name=MPP0 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -520 0 0 {name=MPN0 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 70 -565 0 0 {name=l10 lab=ps0}
C {lab_pin.sym} -20 -520 0 0 {name=l11 lab=gtp[0]}
C {lab_pin.sym} 120 -520 0 0 {name=l12 lab=gtn[0]}
C {lab_pin.sym} 20 -520 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 160 -520 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MNP0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -200 0 0 {name=MNN0 w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=gdp[0]}
C {lab_pin.sym} 120 -200 0 0 {name=l16 lab=gdn[0]}
C {lab_pin.sym} 20 -200 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 160 -200 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 70 -155 0 0 {name=l19 lab=ns0}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MNU0 w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=RNU0 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 20 65 0 0 {name=l24 lab=rn0}
T {bit 0: 1 unit} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 -840 0 0 {name=RPU1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=2}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -740 0 0 {name=MPU1 w=16u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 360 -795 0 0 {name=l25 lab=rp1}
C {lab_pin.sym} 360 -740 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -520 0 0 {name=MPP1 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -520 0 0 {name=MPN1 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 410 -565 0 0 {name=l30 lab=ps1}
C {lab_pin.sym} 320 -520 0 0 {name=l31 lab=gtp[1]}
C {lab_pin.sym} 460 -520 0 0 {name=l32 lab=gtn[1]}
C {lab_pin.sym} 360 -520 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 500 -520 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -200 0 0 {name=MNP1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -200 0 0 {name=MNN1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -200 0 0 {name=l35 lab=gdp[1]}
C {lab_pin.sym} 460 -200 0 0 {name=l36 lab=gdn[1]}
C {lab_pin.sym} 360 -200 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 500 -200 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 410 -155 0 0 {name=l39 lab=ns1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 20 0 0 {name=MNU1 w=8u l=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 20 0 1 {name=l43 lab=vss}
C {sg13g2_pr/rppd.sym} 360 120 0 0 {name=RNU1 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_wire.sym} 360 65 0 0 {name=l44 lab=rn1}
T {bit 1: 2 units} 380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -840 0 0 {name=RPU2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -740 0 0 {name=MPU2 w=16u l=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 700 -795 0 0 {name=l45 lab=rp2}
C {lab_pin.sym} 700 -740 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -520 0 0 {name=MPP2 w=16u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -520 0 0 {name=MPN2 w=16u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 750 -565 0 0 {name=l50 lab=ps2}
C {lab_pin.sym} 660 -520 0 0 {name=l51 lab=gtp[2]}
C {lab_pin.sym} 800 -520 0 0 {name=l52 lab=gtn[2]}
C {lab_pin.sym} 700 -520 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 840 -520 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -200 0 0 {name=MNP2 w=8u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -200 0 0 {name=MNN2 w=8u l=0.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -200 0 0 {name=l55 lab=gdp[2]}
C {lab_pin.sym} 800 -200 0 0 {name=l56 lab=gdn[2]}
C {lab_pin.sym} 700 -200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 840 -200 0 1 {name=l58 lab=vss}
C {lab_wire.sym} 750 -155 0 0 {name=l59 lab=ns2}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 20 0 0 {name=MNU2 w=8u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 20 0 1 {name=l63 lab=vss}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=RNU2 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_wire.sym} 700 65 0 0 {name=l64 lab=rn2}
T {bit 2: 4 units} 720 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -840 0 0 {name=RPU3 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -740 0 0 {name=MPU3 w=16u l=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1040 -795 0 0 {name=l65 lab=rp3}
C {lab_pin.sym} 1040 -740 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -520 0 0 {name=MPP3 w=32u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -520 0 0 {name=MPN3 w=32u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1090 -565 0 0 {name=l70 lab=ps3}
C {lab_pin.sym} 1000 -520 0 0 {name=l71 lab=gtp[3]}
C {lab_pin.sym} 1140 -520 0 0 {name=l72 lab=gtn[3]}
C {lab_pin.sym} 1040 -520 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 -520 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -200 0 0 {name=MNP3 w=16u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -200 0 0 {name=MNN3 w=16u l=0.5u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -200 0 0 {name=l75 lab=gdp[3]}
C {lab_pin.sym} 1140 -200 0 0 {name=l76 lab=gdn[3]}
C {lab_pin.sym} 1040 -200 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1180 -200 0 1 {name=l78 lab=vss}
C {lab_wire.sym} 1090 -155 0 0 {name=l79 lab=ns3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 20 0 0 {name=MNU3 w=8u l=4u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 20 0 1 {name=l83 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 120 0 0 {name=RNU3 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_wire.sym} 1040 65 0 0 {name=l84 lab=rn3}
T {bit 3: 8 units} 1060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 -840 0 0 {name=RPU4 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=16}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -740 0 0 {name=MPU4 w=16u l=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1380 -795 0 0 {name=l85 lab=rp4}
C {lab_pin.sym} 1380 -740 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -520 0 0 {name=MPP4 w=64u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -520 0 0 {name=MPN4 w=64u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1430 -565 0 0 {name=l90 lab=ps4}
C {lab_pin.sym} 1340 -520 0 0 {name=l91 lab=gtp[4]}
C {lab_pin.sym} 1480 -520 0 0 {name=l92 lab=gtn[4]}
C {lab_pin.sym} 1380 -520 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 -520 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -200 0 0 {name=MNP4 w=32u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MNN4 w=32u l=0.5u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -200 0 0 {name=l95 lab=gdp[4]}
C {lab_pin.sym} 1480 -200 0 0 {name=l96 lab=gdn[4]}
C {lab_pin.sym} 1380 -200 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l98 lab=vss}
C {lab_wire.sym} 1430 -155 0 0 {name=l99 lab=ns4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 20 0 0 {name=MNU4 w=8u l=4u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 20 0 1 {name=l103 lab=vss}
C {sg13g2_pr/rppd.sym} 1380 120 0 0 {name=RNU4 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_wire.sym} 1380 65 0 0 {name=l104 lab=rn4}
T {bit 4: 16 units} 1400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 -840 0 0 {name=RPU5 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=32}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -740 0 0 {name=MPU5 w=16u l=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1720 -795 0 0 {name=l105 lab=rp5}
C {lab_pin.sym} 1720 -740 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -520 0 0 {name=MPP5 w=128u l=0.5u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -520 0 0 {name=MPN5 w=128u l=0.5u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_wire.sym} 1770 -565 0 0 {name=l110 lab=ps5}
C {lab_pin.sym} 1680 -520 0 0 {name=l111 lab=gtp[5]}
C {lab_pin.sym} 1820 -520 0 0 {name=l112 lab=gtn[5]}
C {lab_pin.sym} 1720 -520 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1860 -520 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -200 0 0 {name=MNP5 w=64u l=0.5u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -200 0 0 {name=MNN5 w=64u l=0.5u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l115 lab=gdp[5]}
C {lab_pin.sym} 1820 -200 0 0 {name=l116 lab=gdn[5]}
C {lab_pin.sym} 1720 -200 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1860 -200 0 1 {name=l118 lab=vss}
C {lab_wire.sym} 1770 -155 0 0 {name=l119 lab=ns5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 20 0 0 {name=MNU5 w=8u l=4u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 20 0 1 {name=l123 lab=vss}
C {sg13g2_pr/rppd.sym} 1720 120 0 0 {name=RNU5 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=32}
C {lab_wire.sym} 1720 65 0 0 {name=l124 lab=rn5}
T {bit 5: 32 units} 1740 -460 0 0 0.2 0.2 {}
C {lab_wire.sym} -430 -790 0 0 {name=l125 lab=pg}
C {lab_wire.sym} -430 70 0 0 {name=l126 lab=ng}
C {sg13g2_pr/sg13_hv_pmos.sym} -760 320 0 0 {name=MISP w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 420 0 0 {name=MISN w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -740 290 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} -740 450 0 1 {name=l129 lab=vss}
C {lab_pin.sym} -740 320 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} -740 420 0 1 {name=l131 lab=vss}
N -580 -870 -580 -900 {lab=vdd}
N -580 -810 -580 -770 {lab=rpd}
N -620 -740 -640 -740 {lab=ip}
N -640 -740 -640 -690 {lab=ip}
N -640 -690 -580 -690 {lab=ip}
N -580 -710 -580 -690 {lab=ip}
N -580 -690 -580 -650 {lab=ip}
N -900 -650 -580 -650 {lab=ip}
N -580 -650 -480 -650 {lab=ip}
N -480 -650 -480 -700 {lab=ip}
N -480 -760 -480 -790 {lab=pg}
N -580 150 -580 200 {lab=vss}
N -580 50 -580 90 {lab=rnd}
N -620 20 -640 20 {lab=in}
N -640 20 -640 -30 {lab=in}
N -640 -30 -580 -30 {lab=in}
N -580 -10 -580 -30 {lab=in}
N -580 -30 -580 -40 {lab=in}
N -580 -40 -480 -40 {lab=in}
N -480 -40 -480 0 {lab=in}
N -480 60 -480 70 {lab=ng}
N 20 -870 20 -900 {lab=vdd}
N 20 -810 20 -770 {lab=rp0}
N -20 -740 -40 -740 {lab=pg}
N -40 -740 -40 -790 {lab=pg}
N 20 -710 20 -610 {lab=ps0}
N 20 -610 20 -565 {lab=ps0}
N 20 -565 20 -550 {lab=ps0}
N 20 -565 160 -565 {lab=ps0}
N 160 -565 160 -550 {lab=ps0}
N 20 -490 20 -440 {lab=tp}
N 160 -490 160 -400 {lab=tn}
N 20 -230 20 -320 {lab=dp}
N 160 -230 160 -280 {lab=dn}
N 160 -170 160 -155 {lab=ns0}
N 160 -155 20 -155 {lab=ns0}
N 20 -170 20 -155 {lab=ns0}
N 20 -155 20 -10 {lab=ns0}
N -20 20 -40 20 {lab=ng}
N -40 20 -40 70 {lab=ng}
N 20 50 20 90 {lab=rn0}
N 20 150 20 200 {lab=vss}
N 360 -870 360 -900 {lab=vdd}
N 360 -810 360 -770 {lab=rp1}
N 320 -740 300 -740 {lab=pg}
N 300 -740 300 -790 {lab=pg}
N 360 -710 360 -610 {lab=ps1}
N 360 -610 360 -565 {lab=ps1}
N 360 -565 360 -550 {lab=ps1}
N 360 -565 500 -565 {lab=ps1}
N 500 -565 500 -550 {lab=ps1}
N 360 -490 360 -440 {lab=tp}
N 500 -490 500 -400 {lab=tn}
N 360 -230 360 -320 {lab=dp}
N 500 -230 500 -280 {lab=dn}
N 500 -170 500 -155 {lab=ns1}
N 500 -155 360 -155 {lab=ns1}
N 360 -170 360 -155 {lab=ns1}
N 360 -155 360 -10 {lab=ns1}
N 320 20 300 20 {lab=ng}
N 300 20 300 70 {lab=ng}
N 360 50 360 90 {lab=rn1}
N 360 150 360 200 {lab=vss}
N 700 -870 700 -900 {lab=vdd}
N 700 -810 700 -770 {lab=rp2}
N 660 -740 640 -740 {lab=pg}
N 640 -740 640 -790 {lab=pg}
N 700 -710 700 -610 {lab=ps2}
N 700 -610 700 -565 {lab=ps2}
N 700 -565 700 -550 {lab=ps2}
N 700 -565 840 -565 {lab=ps2}
N 840 -565 840 -550 {lab=ps2}
N 700 -490 700 -440 {lab=tp}
N 840 -490 840 -400 {lab=tn}
N 700 -230 700 -320 {lab=dp}
N 840 -230 840 -280 {lab=dn}
N 840 -170 840 -155 {lab=ns2}
N 840 -155 700 -155 {lab=ns2}
N 700 -170 700 -155 {lab=ns2}
N 700 -155 700 -10 {lab=ns2}
N 660 20 640 20 {lab=ng}
N 640 20 640 70 {lab=ng}
N 700 50 700 90 {lab=rn2}
N 700 150 700 200 {lab=vss}
N 1040 -870 1040 -900 {lab=vdd}
N 1040 -810 1040 -770 {lab=rp3}
N 1000 -740 980 -740 {lab=pg}
N 980 -740 980 -790 {lab=pg}
N 1040 -710 1040 -610 {lab=ps3}
N 1040 -610 1040 -565 {lab=ps3}
N 1040 -565 1040 -550 {lab=ps3}
N 1040 -565 1180 -565 {lab=ps3}
N 1180 -565 1180 -550 {lab=ps3}
N 1040 -490 1040 -440 {lab=tp}
N 1180 -490 1180 -400 {lab=tn}
N 1040 -230 1040 -320 {lab=dp}
N 1180 -230 1180 -280 {lab=dn}
N 1180 -170 1180 -155 {lab=ns3}
N 1180 -155 1040 -155 {lab=ns3}
N 1040 -170 1040 -155 {lab=ns3}
N 1040 -155 1040 -10 {lab=ns3}
N 1000 20 980 20 {lab=ng}
N 980 20 980 70 {lab=ng}
N 1040 50 1040 90 {lab=rn3}
N 1040 150 1040 200 {lab=vss}
N 1380 -870 1380 -900 {lab=vdd}
N 1380 -810 1380 -770 {lab=rp4}
N 1340 -740 1320 -740 {lab=pg}
N 1320 -740 1320 -790 {lab=pg}
N 1380 -710 1380 -610 {lab=ps4}
N 1380 -610 1380 -565 {lab=ps4}
N 1380 -565 1380 -550 {lab=ps4}
N 1380 -565 1520 -565 {lab=ps4}
N 1520 -565 1520 -550 {lab=ps4}
N 1380 -490 1380 -440 {lab=tp}
N 1520 -490 1520 -400 {lab=tn}
N 1380 -230 1380 -320 {lab=dp}
N 1520 -230 1520 -280 {lab=dn}
N 1520 -170 1520 -155 {lab=ns4}
N 1520 -155 1380 -155 {lab=ns4}
N 1380 -170 1380 -155 {lab=ns4}
N 1380 -155 1380 -10 {lab=ns4}
N 1340 20 1320 20 {lab=ng}
N 1320 20 1320 70 {lab=ng}
N 1380 50 1380 90 {lab=rn4}
N 1380 150 1380 200 {lab=vss}
N 1720 -870 1720 -900 {lab=vdd}
N 1720 -810 1720 -770 {lab=rp5}
N 1680 -740 1660 -740 {lab=pg}
N 1660 -740 1660 -790 {lab=pg}
N 1720 -710 1720 -610 {lab=ps5}
N 1720 -610 1720 -565 {lab=ps5}
N 1720 -565 1720 -550 {lab=ps5}
N 1720 -565 1860 -565 {lab=ps5}
N 1860 -565 1860 -550 {lab=ps5}
N 1720 -490 1720 -440 {lab=tp}
N 1860 -490 1860 -400 {lab=tn}
N 1720 -230 1720 -320 {lab=dp}
N 1860 -230 1860 -280 {lab=dn}
N 1860 -170 1860 -155 {lab=ns5}
N 1860 -155 1720 -155 {lab=ns5}
N 1720 -170 1720 -155 {lab=ns5}
N 1720 -155 1720 -10 {lab=ns5}
N 1680 20 1660 20 {lab=ng}
N 1660 20 1660 70 {lab=ng}
N 1720 50 1720 90 {lab=rn5}
N 1720 150 1720 200 {lab=vss}
N -840 370 -800 370 {lab=s}
N -780 320 -800 320 {lab=s}
N -800 320 -800 370 {lab=s}
N -800 370 -800 420 {lab=s}
N -800 420 -780 420 {lab=s}
N -740 350 -740 370 {lab=sb}
N -740 370 -740 390 {lab=sb}
N -740 370 -680 370 {lab=sb}
N -900 -900 -580 -900 {lab=vdd}
N -900 200 -580 200 {lab=vss}
N -480 -790 -340 -790 {lab=pg}
N -340 -790 -40 -790 {lab=pg}
N -480 70 -40 70 {lab=ng}
N 20 -440 360 -440 {lab=tp}
N 160 -400 500 -400 {lab=tn}
N 20 -320 360 -320 {lab=dp}
N 160 -280 500 -280 {lab=dn}
N -580 -900 -280 -900 {lab=vdd}
N -280 -900 -160 -900 {lab=vdd}
N -160 -900 20 -900 {lab=vdd}
N -580 200 -160 200 {lab=vss}
N -160 200 20 200 {lab=vss}
N -40 -790 300 -790 {lab=pg}
N -40 70 300 70 {lab=ng}
N 360 -440 700 -440 {lab=tp}
N 500 -400 840 -400 {lab=tn}
N 360 -320 700 -320 {lab=dp}
N 500 -280 840 -280 {lab=dn}
N 20 -900 360 -900 {lab=vdd}
N 20 200 360 200 {lab=vss}
N 300 -790 640 -790 {lab=pg}
N 300 70 640 70 {lab=ng}
N 700 -440 1040 -440 {lab=tp}
N 840 -400 1180 -400 {lab=tn}
N 700 -320 1040 -320 {lab=dp}
N 840 -280 1180 -280 {lab=dn}
N 360 -900 700 -900 {lab=vdd}
N 360 200 700 200 {lab=vss}
N 640 -790 980 -790 {lab=pg}
N 640 70 980 70 {lab=ng}
N 1040 -440 1380 -440 {lab=tp}
N 1180 -400 1520 -400 {lab=tn}
N 1040 -320 1380 -320 {lab=dp}
N 1180 -280 1520 -280 {lab=dn}
N 700 -900 1040 -900 {lab=vdd}
N 700 200 1040 200 {lab=vss}
N 980 -790 1320 -790 {lab=pg}
N 1320 -790 1660 -790 {lab=pg}
N 980 70 1320 70 {lab=ng}
N 1320 70 1660 70 {lab=ng}
N 1380 -440 1720 -440 {lab=tp}
N 1720 -440 2080 -440 {lab=tp}
N 1520 -400 1860 -400 {lab=tn}
N 1860 -400 2080 -400 {lab=tn}
N 1380 -320 1720 -320 {lab=dp}
N 1720 -320 2080 -320 {lab=dp}
N 1520 -280 1860 -280 {lab=dn}
N 1860 -280 2080 -280 {lab=dn}
N 1040 -900 1380 -900 {lab=vdd}
N 1380 -900 1720 -900 {lab=vdd}
N 1040 200 1380 200 {lab=vss}
N 1380 200 1720 200 {lab=vss}
C {lab_pin.sym} -680 370 0 1 {name=l127 lab=sb}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 380 0 0 {name=MDAP[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 380 0 1 {name=l201 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 380 0 0 {name=MDBP[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -260 380 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 480 0 0 {name=MDCP[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 480 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 570 0 0 {name=MDDP[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 400 0 0 {name=MDIP[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 400 0 1 {name=l205 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 500 0 0 {name=MDJP[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 500 0 1 {name=l206 lab=vss}
N -380 350 -380 330 {lab=vdd}
N -260 350 -260 330 {lab=vdd}
N -80 370 -80 340 {lab=vcn}
C {lab_pin.sym} -80 340 0 1 {name=l301 lab=vcn}
N -380 330 -260 330 {lab=vdd}
C {lab_pin.sym} -380 330 0 0 {name=l207 lab=vdd}
N -380 600 -380 630 {lab=vss}
N -80 530 -80 630 {lab=vss}
N -380 630 -80 630 {lab=vss}
C {lab_pin.sym} -380 630 0 0 {name=l208 lab=vss}
N -420 380 -440 380 {lab=s}
N -440 380 -440 430 {lab=s}
N -440 430 -440 480 {lab=s}
N -440 480 -420 480 {lab=s}
N -460 430 -440 430 {lab=s}
C {lab_pin.sym} -460 430 0 0 {name=l209 lab=s}
N -300 380 -320 380 {lab=m5,m4,m3,m2,m1,m0}
C {lab_pin.sym} -320 380 0 0 {name=l210 lab=m5,m4,m3,m2,m1,m0}
N -420 570 -440 570 {lab=m5,m4,m3,m2,m1,m0}
C {lab_pin.sym} -440 570 0 0 {name=l211 lab=m5,m4,m3,m2,m1,m0}
N -380 410 -380 440 {lab=gtp[5:0]}
N -260 410 -260 440 {lab=gtp[5:0]}
N -380 440 -260 440 {lab=gtp[5:0]}
N -380 440 -380 450 {lab=gtp[5:0]}
N -260 440 -140 440 {lab=gtp[5:0]}
C {lab_wire.sym} -200 440 0 0 {name=l212 lab=gtp[5:0]}
N -380 510 -380 540 {lab=xp[5:0]}
C {lab_wire.sym} -380 525 0 0 {name=l213 lab=xp[5:0]}
N -140 440 -140 400 {lab=gtp[5:0]}
N -140 400 -120 400 {lab=gtp[5:0]}
N -140 440 -140 500 {lab=gtp[5:0]}
N -140 500 -120 500 {lab=gtp[5:0]}
N -80 430 -80 450 {lab=gdp[5:0]}
N -80 450 -80 470 {lab=gdp[5:0]}
N -80 450 20 450 {lab=gdp[5:0]}
C {lab_pin.sym} 20 450 0 1 {name=l214 lab=gdp[5:0]}
T {NAND(s, m), then its inverse} -440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 380 0 0 {name=MDAN[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 380 0 0 {name=MDBN[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 380 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MDCN[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l217 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 570 0 0 {name=MDDN[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MDIN[5:0] w=2u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 400 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MDJN[5:0] w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l220 lab=vss}
N 320 350 320 330 {lab=vdd}
N 440 350 440 330 {lab=vdd}
N 620 370 620 340 {lab=vcn}
C {lab_pin.sym} 620 340 0 1 {name=l302 lab=vcn}
N 320 330 440 330 {lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l221 lab=vdd}
N 320 600 320 630 {lab=vss}
N 620 530 620 630 {lab=vss}
N 320 630 620 630 {lab=vss}
C {lab_pin.sym} 320 630 0 0 {name=l222 lab=vss}
N 280 380 260 380 {lab=sb}
N 260 380 260 430 {lab=sb}
N 260 430 260 480 {lab=sb}
N 260 480 280 480 {lab=sb}
N 240 430 260 430 {lab=sb}
C {lab_pin.sym} 240 430 0 0 {name=l223 lab=sb}
N 400 380 380 380 {lab=m5,m4,m3,m2,m1,m0}
C {lab_pin.sym} 380 380 0 0 {name=l224 lab=m5,m4,m3,m2,m1,m0}
N 280 570 260 570 {lab=m5,m4,m3,m2,m1,m0}
C {lab_pin.sym} 260 570 0 0 {name=l225 lab=m5,m4,m3,m2,m1,m0}
N 320 410 320 440 {lab=gtn[5:0]}
N 440 410 440 440 {lab=gtn[5:0]}
N 320 440 440 440 {lab=gtn[5:0]}
N 320 440 320 450 {lab=gtn[5:0]}
N 440 440 560 440 {lab=gtn[5:0]}
C {lab_wire.sym} 500 440 0 0 {name=l226 lab=gtn[5:0]}
N 320 510 320 540 {lab=xn[5:0]}
C {lab_wire.sym} 320 525 0 0 {name=l227 lab=xn[5:0]}
N 560 440 560 400 {lab=gtn[5:0]}
N 560 400 580 400 {lab=gtn[5:0]}
N 560 440 560 500 {lab=gtn[5:0]}
N 560 500 580 500 {lab=gtn[5:0]}
N 620 430 620 450 {lab=gdn[5:0]}
N 620 450 620 470 {lab=gdn[5:0]}
N 620 450 720 450 {lab=gdn[5:0]}
C {lab_pin.sym} 720 450 0 1 {name=l228 lab=gdn[5:0]}
T {NAND(sb, m), then its inverse} 260 660 0 0 0.2 0.2 {}
T {Decoder: hv devices of about 1 um, static levels; they only drive the steering gates (about 0.3 pF at bit 5).}
T {The NMOS side's last inverters (MDIP, MDIN) swing from vss to vcn, so an on NMOS steering device is a cascode} -460 770 0 0 0.2 0.2 {}
T {that holds its unit's drain at the NMOS diode's own drain voltage; an off one has its gate at vss.} -460 790 0 0 0.2 0.2 {} -460 730 0 0 0.2 0.2 {}
T {NAND NMOS 2 um, two in series; inverter PMOS 2 um for roughly equal edges.} -460 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -280 -840 0 0 {name=RPR w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=32}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -740 0 0 {name=MPR w=16u l=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -740 0 1 {name=l229 lab=vdd}
N -280 -870 -280 -900 {lab=vdd}
N -280 -810 -280 -770 {lab=rpr}
C {lab_wire.sym} -280 -795 0 0 {name=l230 lab=rpr}
N -320 -740 -340 -740 {lab=pg}
N -340 -740 -340 -790 {lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -620 0 0 {name=MPC w=64u l=1u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -620 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} -320 -620 0 0 {name=l232 lab=cb}
N -280 -710 -280 -650 {lab=pr}
C {lab_wire.sym} -280 -680 0 0 {name=l233 lab=pr}
N -280 -590 -280 -40 {lab=in}
N -480 -40 -280 -40 {lab=in}
T {MPR: 32 array units on pg, the NMOS diode current (32 against the 63-unit arrays,} -560 -975 0 0 0.2 0.2 {}
T {with MND's 32: 0.07 % sigma left in the diode node)} -560 -960 0 0 0.2 0.2 {}
T {MPC 64/1, at twice MCB's current density, holds pr} -620 -530 0 0 0.2 0.2 {}
T {0.02 to 0.2 V below the array drains (saturated at slow_hot)} -620 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -680 0 0 {name=MXB w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -680 0 1 {name=l235 lab=vdd}
N -160 -710 -160 -900 {lab=vdd}
N -160 -650 -160 -640 {lab=ce}
N -160 -640 -160 -590 {lab=ce}
N -200 -680 -220 -680 {lab=ce}
N -220 -680 -220 -640 {lab=ce}
N -220 -640 -160 -640 {lab=ce}
C {lab_wire.sym} -160 -620 0 0 {name=l236 lab=ce}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -560 0 0 {name=MCB w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -560 0 1 {name=l237 lab=vdd}
N -200 -560 -220 -560 {lab=cb}
N -220 -560 -220 -510 {lab=cb}
N -220 -510 -160 -510 {lab=cb}
N -160 -530 -160 -510 {lab=cb}
N -160 -510 -160 90 {lab=cb}
C {lab_wire.sym} -160 -300 0 0 {name=l238 lab=cb}
C {sg13g2_pr/rppd.sym} -160 120 0 0 {name=RCB w=0.5u l=480u model=rppd body=vss spiceprefix=X b=0 m=1}
N -160 150 -160 200 {lab=vss}
T {MXB, MCB 4/1 over RCB 250 kohm, about I/2:} -150 -385 0 0 0.2 0.2 {}
T {cb = vdd - 2 VSG, so pr sits near vdd - 0.65 V. A resistor, not an NMOS unit on ng,} -150 -365 0 0 0.2 0.2 {}
T {because an ng-fed sink and MPC would wait for each other at power-up} -150 -345 0 0 0.2 0.2 {}
T {Unit: PMOS 16/2 over 31 kohm (0.2 V), NMOS 8/4 over 62 kohm (0.4 V); a unit carries I/2 = 6.3 uA at 27 C.} -900 860 0 0 0.2 0.2 {}
T {Each unit array is one instance with m = its count of units, the unit and its own degeneration resistor in series, m in parallel.} -900 960 0 0 0.2 0.2 {}
T {The kit scales the MOS VT and mobility and the rppd mismatch by 1/sqrt(m), but not the MOS's W and L draws (3 nm), which an m instance takes whole: harder than m units;} -900 980 0 0 0.2 0.2 {}
T {as 146 instances in place of 500 a DAC, the benches of the whole multiplier run about twice as fast. A drawn DAC keeps its units one for one.} -900 1000 0 0 0.2 0.2 {}
T {The source side must fit in about 0.6 V (tp near vdd - 0.64 V at 85 C), so its degeneration is 0.2 V.} -900 880 0 0 0.2 0.2 {}
T {Steering: 4 um (PMOS) or 2 um (NMOS) of width a unit at L 0.5 um, about 25 mV at full scale and 85 C.} -900 900 0 0 0.2 0.2 {}
T {An off bit has both steering devices off, so its unit holds its own drain at the rail and adds no current.} -900 920 0 0 0.2 0.2 {}
T {Estimated wire loads (cparasitic)} 700 860 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 960 0 0 {name=CW0 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=l240 lab=pg}
C {lab_pin.sym} 700 990 0 0 {name=l241 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 960 0 0 {name=CW1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l242 lab=ng}
C {lab_pin.sym} 820 990 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 960 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 940 930 0 0 {name=l244 lab=in}
C {lab_pin.sym} 940 990 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 960 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l246 lab=tp}
C {lab_pin.sym} 1060 990 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 960 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1180 930 0 0 {name=l248 lab=tn}
C {lab_pin.sym} 1180 990 0 0 {name=l249 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 960 0 0 {name=CW5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 930 0 0 {name=l250 lab=dp}
C {lab_pin.sym} 1300 990 0 0 {name=l251 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 960 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 1420 990 0 0 {name=l253 lab=vss}
C {lab_wire.sym} -280 -300 0 0 {name=l300 lab=in}
C {lab_pin.sym} 1020 300 0 0 {name=l310 lab=vdd}
N 1020 300 1020 310 {lab=vdd}
C {sg13g2_pr/rppd.sym} 1020 340 0 0 {name=RPV w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1020 370 1020 400 {lab=rpv}
C {lab_wire.sym} 1020 385 0 0 {name=l317 lab=rpv}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 430 0 0 {name=MPV w=16u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l311 lab=vdd}
N 980 430 960 430 {lab=pg}
C {lab_pin.sym} 960 430 0 0 {name=l312 lab=pg}
N 1020 460 1020 500 {lab=vcn}
N 1020 480 1100 480 {lab=vcn}
C {lab_pin.sym} 1100 480 0 1 {name=l313 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 530 0 0 {name=MCN w=2u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l314 lab=vss}
N 980 530 960 530 {lab=vcn}
N 960 530 960 480 {lab=vcn}
N 960 480 1020 480 {lab=vcn}
N 1020 560 1020 600 {lab=nv}
C {lab_wire.sym} 1020 570 0 0 {name=l318 lab=nv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 630 0 0 {name=MNV w=8u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l315 lab=vss}
N 980 630 960 630 {lab=nv}
N 960 630 960 580 {lab=nv}
N 960 580 1020 580 {lab=nv}
N 1020 660 1020 690 {lab=rnv}
C {lab_wire.sym} 1020 675 0 0 {name=l319 lab=rnv}
C {sg13g2_pr/rppd.sym} 1020 720 0 0 {name=RNV w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1020 750 1020 770 {lab=vss}
C {lab_pin.sym} 1020 770 0 0 {name=l316 lab=vss}
T {vcn: the NMOS steering level} 900 250 0 0 0.25 0.25 {}
T {MPV: one array unit on pg} 1120 420 0 0 0.2 0.2 {}
T {MCN 2/0.5: a steering device's width for one unit,} 1120 520 0 0 0.2 0.2 {}
T {so vcn is one steering VGS above nv} 1120 540 0 0 0.2 0.2 {}
T {MNV, RNV: one NMOS unit, diode-connected,} 1120 620 0 0 0.2 0.2 {}
T {so nv sits at the drain voltage of MND} 1120 640 0 0 0.2 0.2 {}
T {A branch of its own rather than a diode stacked on MND: stacked, vcn reached 2.57 V at slow_hot} 900 800 0 0 0.2 0.2 {}
T {(3.0 V) and left MPR 0.18 V, in triode; this one costs one unit's current} 900 820 0 0 0.2 0.2 {}
