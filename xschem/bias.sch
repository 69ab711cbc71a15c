v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1000 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1200 -960 0 0 {name=p_vss lab=vss}
C {opin.sym} -1200 -880 0 0 {name=p_ibx lab=ibx}
C {opin.sym} -1200 -840 0 0 {name=p_iby lab=iby}
C {opin.sym} -1200 -800 0 0 {name=p_iota lab=iota}
C {opin.sym} -1200 -760 0 0 {name=p_ixcm lab=ixcm}
C {opin.sym} -1200 -720 0 0 {name=p_iocm lab=iocm}
C {opin.sym} -1200 -680 0 0 {name=p_vcmx lab=vcmx}
C {ipin.sym} -1200 -640 0 0 {name=p_pg lab=pg}
C {iopin.sym} -1200 -600 0 0 {name=p_fb lab=fb}
C {opin.sym} -1200 -560 0 0 {name=p_ibamp lab=ibamp}
T {Origin: this file's text was first typed out from a device list by a short scratch script (not kept); the .sch is the source and is edited directly.} -1200 -1220 0 0 0.2 0.2 {}
T {bias: Iref = vref/Rref = 1.2 V / 12 kohm = 100 uA (fb held at vref by biasamp through pg).} -1200 -1180 0 0 0.35 0.35 {}
T {PMOS cascode mirrors of 25 uA units: each unit = 2 RU rppd (6 kohm, 0.15 V) + 40/2 mirror + 20/1 cascode.} -1200 -1140 0 0 0.30 0.30 {}
T {Unit counts: master 4, ibx 4, iby 4, iota 2, ixcm 1, iocm 2, ibamp 1, vcmx 4, cascode-bias/start-up sense 1.} -1200 -1110 0 0 0.30 0.30 {}
C {sg13g2_pr/rppd.sym} -600 -700 0 0 {name=RAM[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -730 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -600 -670 0 0 {name=l2 lab=m_r[3:0]}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=RBM[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -630 0 0 {name=l3 lab=m_r[3:0]}
C {lab_pin.sym} -600 -570 0 0 {name=l4 lab=m_s[3:0]}
T {2 RU = 6 kohm: 0.15 V at 25 uA (mismatch degeneration)} -530 -620 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -500 0 0 {name=MMM[3:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -530 2 0 {name=l5 lab=m_s[3:0]}
C {lab_pin.sym} -640 -500 0 0 {name=l6 lab=vgm}
C {lab_pin.sym} -600 -470 2 0 {name=l7 lab=m_d[3:0]}
C {lab_pin.sym} -600 -500 2 0 {name=l8 lab=vdd}
T {40/2: 80 um2 a unit for matching; VSG 0.94 V tt, 1.03 V ss cold at 25 uA} -550 -520 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -400 0 0 {name=MCM[3:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -600 -430 2 0 {name=l9 lab=m_d[3:0]}
C {lab_pin.sym} -640 -400 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} -600 -370 2 0 {name=l11 lab=vgm}
C {lab_pin.sym} -600 -400 2 0 {name=l12 lab=vdd}
T {cascode 20/1, gate vcas: holds the mirror VSD at 0.37 V} -550 -420 0 0 0.20 0.20 {}
T {master: diode via its cascode; fed by the pass device, Iref 100 uA} -620 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -340 -700 0 0 {name=RAX[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 -730 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -340 -670 0 0 {name=l14 lab=x_r[3:0]}
C {sg13g2_pr/rppd.sym} -340 -600 0 0 {name=RBX[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -340 -630 0 0 {name=l15 lab=x_r[3:0]}
C {lab_pin.sym} -340 -570 0 0 {name=l16 lab=x_s[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -500 0 0 {name=MMX[3:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -530 2 0 {name=l17 lab=x_s[3:0]}
C {lab_pin.sym} -380 -500 0 0 {name=l18 lab=vgm}
C {lab_pin.sym} -340 -470 2 0 {name=l19 lab=x_d[3:0]}
C {lab_pin.sym} -340 -500 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -400 0 0 {name=MCX[3:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -340 -430 2 0 {name=l21 lab=x_d[3:0]}
C {lab_pin.sym} -380 -400 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} -340 -370 2 0 {name=l23 lab=ibx}
C {lab_pin.sym} -340 -400 2 0 {name=l24 lab=vdd}
T {ibx 100 uA = 4 units (K rests on this ratio)} -360 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -80 -700 0 0 {name=RAY[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -730 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -80 -670 0 0 {name=l26 lab=y_r[3:0]}
C {sg13g2_pr/rppd.sym} -80 -600 0 0 {name=RBY[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -630 0 0 {name=l27 lab=y_r[3:0]}
C {lab_pin.sym} -80 -570 0 0 {name=l28 lab=y_s[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -500 0 0 {name=MMY[3:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 2 0 {name=l29 lab=y_s[3:0]}
C {lab_pin.sym} -120 -500 0 0 {name=l30 lab=vgm}
C {lab_pin.sym} -80 -470 2 0 {name=l31 lab=y_d[3:0]}
C {lab_pin.sym} -80 -500 2 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=MCY[3:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 2 0 {name=l33 lab=y_d[3:0]}
C {lab_pin.sym} -120 -400 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} -80 -370 2 0 {name=l35 lab=iby}
C {lab_pin.sym} -80 -400 2 0 {name=l36 lab=vdd}
T {iby 100 uA = 4 units (K rests on this ratio)} -100 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 180 -700 0 0 {name=RAO[1:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -730 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 -670 0 0 {name=l38 lab=o_r[1:0]}
C {sg13g2_pr/rppd.sym} 180 -600 0 0 {name=RBO[1:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -630 0 0 {name=l39 lab=o_r[1:0]}
C {lab_pin.sym} 180 -570 0 0 {name=l40 lab=o_s[1:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -500 0 0 {name=MMO[1:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -530 2 0 {name=l41 lab=o_s[1:0]}
C {lab_pin.sym} 140 -500 0 0 {name=l42 lab=vgm}
C {lab_pin.sym} 180 -470 2 0 {name=l43 lab=o_d[1:0]}
C {lab_pin.sym} 180 -500 2 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=MCO[1:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -430 2 0 {name=l45 lab=o_d[1:0]}
C {lab_pin.sym} 140 -400 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 180 -370 2 0 {name=l47 lab=iota}
C {lab_pin.sym} 180 -400 2 0 {name=l48 lab=vdd}
T {iota 50 uA} 160 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 440 -700 0 0 {name=RAXC w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -730 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 440 -670 0 0 {name=l50 lab=xc_r}
C {sg13g2_pr/rppd.sym} 440 -600 0 0 {name=RBXC w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -630 0 0 {name=l51 lab=xc_r}
C {lab_pin.sym} 440 -570 0 0 {name=l52 lab=xc_s}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -500 0 0 {name=MMXC w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -530 2 0 {name=l53 lab=xc_s}
C {lab_pin.sym} 400 -500 0 0 {name=l54 lab=vgm}
C {lab_pin.sym} 440 -470 2 0 {name=l55 lab=xc_d}
C {lab_pin.sym} 440 -500 2 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MCXC w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -430 2 0 {name=l57 lab=xc_d}
C {lab_pin.sym} 400 -400 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 440 -370 2 0 {name=l59 lab=ixcm}
C {lab_pin.sym} 440 -400 2 0 {name=l60 lab=vdd}
T {ixcm 25 uA} 420 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=RAOC[1:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -730 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 700 -670 0 0 {name=l62 lab=oc_r[1:0]}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=RBOC[1:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -630 0 0 {name=l63 lab=oc_r[1:0]}
C {lab_pin.sym} 700 -570 0 0 {name=l64 lab=oc_s[1:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -500 0 0 {name=MMOC[1:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -530 2 0 {name=l65 lab=oc_s[1:0]}
C {lab_pin.sym} 660 -500 0 0 {name=l66 lab=vgm}
C {lab_pin.sym} 700 -470 2 0 {name=l67 lab=oc_d[1:0]}
C {lab_pin.sym} 700 -500 2 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -400 0 0 {name=MCOC[1:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -430 2 0 {name=l69 lab=oc_d[1:0]}
C {lab_pin.sym} 660 -400 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 700 -370 2 0 {name=l71 lab=iocm}
C {lab_pin.sym} 700 -400 2 0 {name=l72 lab=vdd}
T {iocm 50 uA} 680 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 960 -700 0 0 {name=RAA w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -730 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 960 -670 0 0 {name=l74 lab=a_r}
C {sg13g2_pr/rppd.sym} 960 -600 0 0 {name=RBA w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -630 0 0 {name=l75 lab=a_r}
C {lab_pin.sym} 960 -570 0 0 {name=l76 lab=a_s}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -500 0 0 {name=MMA w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -530 2 0 {name=l77 lab=a_s}
C {lab_pin.sym} 920 -500 0 0 {name=l78 lab=vgm}
C {lab_pin.sym} 960 -470 2 0 {name=l79 lab=a_d}
C {lab_pin.sym} 960 -500 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -400 0 0 {name=MCA w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -430 2 0 {name=l81 lab=a_d}
C {lab_pin.sym} 920 -400 0 0 {name=l82 lab=vcas}
C {lab_pin.sym} 960 -370 2 0 {name=l83 lab=ibamp}
C {lab_pin.sym} 960 -400 2 0 {name=l84 lab=vdd}
T {ibamp 25 uA, the op amp bias} 940 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1220 -700 0 0 {name=RAV[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -730 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 -670 0 0 {name=l86 lab=v_r[3:0]}
C {sg13g2_pr/rppd.sym} 1220 -600 0 0 {name=RBV[3:0] w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 -630 0 0 {name=l87 lab=v_r[3:0]}
C {lab_pin.sym} 1220 -570 0 0 {name=l88 lab=v_s[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MMV[3:0] w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 2 0 {name=l89 lab=v_s[3:0]}
C {lab_pin.sym} 1180 -500 0 0 {name=l90 lab=vgm}
C {lab_pin.sym} 1220 -470 2 0 {name=l91 lab=v_d[3:0]}
C {lab_pin.sym} 1220 -500 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MCV[3:0] w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 2 0 {name=l93 lab=v_d[3:0]}
C {lab_pin.sym} 1180 -400 0 0 {name=l94 lab=vcas}
C {lab_pin.sym} 1220 -370 2 0 {name=l95 lab=vcmx}
C {lab_pin.sym} 1220 -400 2 0 {name=l96 lab=vdd}
T {vcmx copy of Iref, 100 uA} 1200 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1480 -700 0 0 {name=RAB w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -730 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1480 -670 0 0 {name=l98 lab=b_r}
C {sg13g2_pr/rppd.sym} 1480 -600 0 0 {name=RBB w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -630 0 0 {name=l99 lab=b_r}
C {lab_pin.sym} 1480 -570 0 0 {name=l100 lab=b_s}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -500 0 0 {name=MMB w=40u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -530 2 0 {name=l101 lab=b_s}
C {lab_pin.sym} 1440 -500 0 0 {name=l102 lab=vgm}
C {lab_pin.sym} 1480 -470 2 0 {name=l103 lab=b_d}
C {lab_pin.sym} 1480 -500 2 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -400 0 0 {name=MCB w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -430 2 0 {name=l105 lab=b_d}
C {lab_pin.sym} 1440 -400 0 0 {name=l106 lab=vcas}
C {lab_pin.sym} 1480 -370 2 0 {name=l107 lab=nb}
C {lab_pin.sym} 1480 -400 2 0 {name=l108 lab=vdd}
T {cascode bias and start-up sense, 25 uA} 1460 -340 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1220 -250 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l109 lab=vcmx}
C {lab_pin.sym} 1220 -220 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 -250 0 0 {name=RVC0 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -280 0 0 {name=l111 lab=vcmx}
C {lab_pin.sym} 1320 -220 0 0 {name=l112 lab=vc1}
T {0.75 Rref = 3 RU: vcmx = 0.75 vref = 0.9 V} 1390 -270 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1320 -150 0 0 {name=RVC1 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -180 0 0 {name=l113 lab=vc1}
C {lab_pin.sym} 1320 -120 0 0 {name=l114 lab=vc2}
C {sg13g2_pr/rppd.sym} 1320 -50 0 0 {name=RVC2 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -80 0 0 {name=l115 lab=vc2}
C {lab_pin.sym} 1320 -20 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 0 0 0 {name=MPASS w=40u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -30 2 0 {name=l117 lab=vgm}
C {lab_pin.sym} -620 0 0 0 {name=l118 lab=pg}
C {lab_pin.sym} -580 30 2 0 {name=l119 lab=fb}
C {lab_pin.sym} -580 0 2 0 {name=l120 lab=vss}
T {pass 40/1 (4 fingers): VGS 1.2 V at 100 uA with body effect, pg 2.41 V ss cold} -530 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -600 100 0 0 {name=RREF0 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 70 0 0 {name=l121 lab=fb}
C {lab_pin.sym} -600 130 0 0 {name=l122 lab=rr1}
T {Rref = 4 RU in series = 11.96 kohm} -530 80 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=RREF1 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 170 0 0 {name=l123 lab=rr1}
C {lab_pin.sym} -600 230 0 0 {name=l124 lab=rr2}
C {sg13g2_pr/rppd.sym} -600 300 0 0 {name=RREF2 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 270 0 0 {name=l125 lab=rr2}
C {lab_pin.sym} -600 330 0 0 {name=l126 lab=rr3}
C {sg13g2_pr/rppd.sym} -600 400 0 0 {name=RREF3 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 370 0 0 {name=l127 lab=rr3}
C {lab_pin.sym} -600 430 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RCB0 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l130 lab=cb1}
T {7 RU = 20.9 kohm: 0.52 V at 25 uA = 0.15 V (Rs) + 0.37 V (mirror VSD); I*R is a ratio, so it holds at every corner} 70 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RCB1 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l131 lab=cb1}
C {lab_pin.sym} 0 130 0 0 {name=l132 lab=cb2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RCB2 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l133 lab=cb2}
C {lab_pin.sym} 0 230 0 0 {name=l134 lab=cb3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RCB3 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l135 lab=cb3}
C {lab_pin.sym} 0 330 0 0 {name=l136 lab=cb4}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RCB4 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l137 lab=cb4}
C {lab_pin.sym} 0 430 0 0 {name=l138 lab=cb5}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RCB5 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l139 lab=cb5}
C {lab_pin.sym} 0 530 0 0 {name=l140 lab=cb6}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RCB6 w=2u l=22.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l141 lab=cb6}
C {lab_pin.sym} 0 630 0 0 {name=l142 lab=cb_s}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 800 0 0 {name=MBD w=20u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 770 2 0 {name=l143 lab=cb_s}
C {lab_pin.sym} -40 800 0 0 {name=l144 lab=vcas}
C {lab_pin.sym} 0 830 2 0 {name=l145 lab=vcas}
C {lab_pin.sym} 0 800 2 0 {name=l146 lab=vdd}
T {diode copy of a cascode unit at 25 uA: vcas = vdd - 0.52 V - VSG} 50 780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MNB1 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 2 0 {name=l147 lab=vcas}
C {lab_pin.sym} 280 800 0 0 {name=l148 lab=nb}
C {lab_pin.sym} 320 830 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 320 800 2 0 {name=l150 lab=vss}
T {sinks the nb copy (25 uA) from the vcas branch} 370 780 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MNB0 w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 2 0 {name=l151 lab=nb}
C {lab_pin.sym} 280 600 0 0 {name=l152 lab=nb}
C {lab_pin.sym} 320 630 2 0 {name=l153 lab=vss}
C {lab_pin.sym} 320 600 2 0 {name=l154 lab=vss}
T {NMOS diode of the 25 uA sense unit} 370 580 0 0 0.20 0.20 {}
T {Start-up (R5): with Iref = 0, nb = 0 and su is pulled to vdd by MSP; MSU0/MSU1 pull vgm and vcas down} 700 0 0 0 0.25 0.25 {}
T {and the mirrors (and ibamp) conduct; once the mirrored Iref in MSD passes ~5% of its final value su drops to} 700 30 0 0 0.25 0.25 {}
T {about 0 V and both injectors are off (VGS = 0). Only MSP (about 1 uA, vdd to vss) stands; it never enters a mirror.} 700 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MSP w=0.5u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 720 230 2 0 {name=l157 lab=su}
C {lab_pin.sym} 720 200 2 0 {name=l158 lab=vdd}
T {weak pull-up 0.5/40: about 1 uA} 770 180 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MSD w=10u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 2 0 {name=l159 lab=su}
C {lab_pin.sym} 680 400 0 0 {name=l160 lab=nb}
C {lab_pin.sym} 720 430 2 0 {name=l161 lab=vss}
C {lab_pin.sym} 720 400 2 0 {name=l162 lab=vss}
T {copy of MNB0: 25 uA when alive, holds su near 0 V} 770 380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MSU0 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 2 0 {name=l163 lab=vgm}
C {lab_pin.sym} 1080 400 0 0 {name=l164 lab=su}
C {lab_pin.sym} 1120 430 2 0 {name=l165 lab=vss}
C {lab_pin.sym} 1120 400 2 0 {name=l166 lab=vss}
T {injector into the mirror master, about 40 uA at su = vdd} 1170 380 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MSU1 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 2 0 {name=l167 lab=vcas}
C {lab_pin.sym} 1080 600 0 0 {name=l168 lab=su}
C {lab_pin.sym} 1120 630 2 0 {name=l169 lab=vss}
C {lab_pin.sym} 1120 600 2 0 {name=l170 lab=vss}
T {pulls the cascode gates down so the cascodes conduct} 1170 580 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CW0 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l171 lab=vgm}
C {lab_pin.sym} 700 930 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 850 870 0 0 {name=l173 lab=vcas}
C {lab_pin.sym} 850 930 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l175 lab=nb}
C {lab_pin.sym} 1000 930 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l177 lab=su}
C {lab_pin.sym} 1150 930 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 900 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1450 870 0 0 {name=l181 lab=fb}
C {lab_pin.sym} 1450 930 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l183 lab=pg}
C {lab_pin.sym} 1600 930 0 0 {name=l184 lab=vss}
T {Estimated wire loads (cparasitic)} 700 850 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l185 lab=ibx}
C {lab_pin.sym} 700 1230 0 0 {name=l186 lab=vss}
T {routes to the blocks} 680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 1200 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 850 1170 0 0 {name=l187 lab=iby}
C {lab_pin.sym} 850 1230 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l189 lab=iota}
C {lab_pin.sym} 1000 1230 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 1200 0 0 {name=CW11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1150 1170 0 0 {name=l191 lab=ixcm}
C {lab_pin.sym} 1150 1230 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=CW12 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l193 lab=iocm}
C {lab_pin.sym} 1300 1230 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 1200 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 1170 0 0 {name=l195 lab=ibamp}
C {lab_pin.sym} 1450 1230 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l197 lab=cb_s}
C {lab_pin.sym} 1600 1230 0 0 {name=l198 lab=vss}
