v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vreg}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=b3}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=tp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=tn}
T {BIAS AND ENABLE} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNd l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vss}
T {ib diode} -340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MNm l=4u w=24u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l5 lab=nm}
C {lab_pin.sym} -420 120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -380 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 120 0 0 {name=l8 lab=vss}
T {x5 to 100 uA} -340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 240 0 0 {name=MNe l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=pb}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=en}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=nm}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
T {enable} -340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 360 0 0 {name=MPd l=0.2u w=60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 0 {name=l13 lab=vreg}
C {lab_pin.sym} -420 360 0 0 {name=l14 lab=pb}
C {lab_pin.sym} -380 390 0 0 {name=l15 lab=pb}
C {lab_pin.sym} -380 360 0 0 {name=l16 lab=vreg}
T {tail reference} -340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 480 0 0 {name=MPoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l17 lab=vreg}
C {lab_pin.sym} -420 480 0 0 {name=l18 lab=en}
C {lab_pin.sym} -380 510 0 0 {name=l19 lab=pb}
C {lab_pin.sym} -380 480 0 0 {name=l20 lab=vreg}
T {tail off when en low} -340 470 0 0 0.2 0.2 {}
T {CORE} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPt l=0.2u w=60u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vtop}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vreg}
T {x20 tail, 2 mA} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Ct model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 0 150 0 0 {name=l26 lab=vss}
T {tail decoupling} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP1 l=0.13u w=280u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=vtop}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=tn}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 20 240 0 0 {name=l30 lab=vtop}
T {Core PMOS n-wells sit on vtop, so the well junctions do not tie the tank to vreg.} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP2 l=0.13u w=280u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vtop}
C {lab_pin.sym} -20 360 0 0 {name=l32 lab=tp}
C {lab_pin.sym} 20 390 0 0 {name=l33 lab=tn}
C {lab_pin.sym} 20 360 0 0 {name=l34 lab=vtop}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN1 l=0.13u w=140u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=tp}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=tn}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l38 lab=vss}
T {cross-coupled pair} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 l=0.13u w=140u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=tn}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=tp}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=vss}
T {VARACTOR} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Ccp model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l43 lab=tp}
C {lab_pin.sym} 400 30 0 0 {name=l44 lab=gp}
T {gate coupling} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 120 0 0 {name=Ccn model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l45 lab=tn}
C {lab_pin.sym} 400 150 0 0 {name=l46 lab=gn}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=Rgp w=0.5e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 210 0 0 {name=l47 lab=vtop}
C {lab_pin.sym} 400 270 0 0 {name=l48 lab=gp}
T {Varactor gates are biased from vtop, which is set by the core current and not by vreg.} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=Rgn w=0.5e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 330 0 0 {name=l49 lab=vtop}
C {lab_pin.sym} 400 390 0 0 {name=l50 lab=gn}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 480 0 0 {name=MVp l=0.3u w=50u ng=10 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 380 480 0 0 {name=l52 lab=gp}
C {lab_pin.sym} 420 510 0 0 {name=l53 lab=vctrl}
C {lab_pin.sym} 420 480 0 0 {name=l54 lab=vss}
T {inversion-mode varactor} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 600 0 0 {name=MVn l=0.3u w=50u ng=10 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 380 600 0 0 {name=l56 lab=gn}
C {lab_pin.sym} 420 630 0 0 {name=l57 lab=vctrl}
C {lab_pin.sym} 420 600 0 0 {name=l58 lab=vss}
T {CAPACITOR BANK} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cbp0 model=cap_cmim w=5.24u l=5.24u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l59 lab=tp}
C {lab_pin.sym} 800 30 0 0 {name=l60 lab=xp0}
T {Bit 0 is drawn 6 % larger to make up for its share of the switch parasitics.} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 120 0 0 {name=Cbn0 model=cap_cmim w=5.24u l=5.24u m=1 spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l61 lab=tn}
C {lab_pin.sym} 800 150 0 0 {name=l62 lab=xn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MS0 l=0.13u w=28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=l63 lab=xp0}
C {lab_pin.sym} 780 240 0 0 {name=l64 lab=s0}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=xn0}
C {lab_pin.sym} 820 240 0 0 {name=l66 lab=vss}
T {differential switch} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=MDp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l67 lab=xp0}
C {lab_pin.sym} 780 360 0 0 {name=l68 lab=s0}
C {lab_pin.sym} 820 390 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l70 lab=vss}
T {pull-down} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=MDn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l71 lab=xn0}
C {lab_pin.sym} 780 480 0 0 {name=l72 lab=s0}
C {lab_pin.sym} 820 510 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MIp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l75 lab=vreg}
C {lab_pin.sym} 780 600 0 0 {name=l76 lab=b0}
C {lab_pin.sym} 820 630 0 0 {name=l77 lab=s0}
C {lab_pin.sym} 820 600 0 0 {name=l78 lab=vreg}
T {A set bit opens its switch, so the frequency rises with the band code.} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=MIn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l79 lab=s0}
C {lab_pin.sym} 780 720 0 0 {name=l80 lab=b0}
C {lab_pin.sym} 820 750 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cbp1 model=cap_cmim w=5.09u l=5.09u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l83 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l84 lab=xp1}
T {bit 1, 2 units} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 120 0 0 {name=Cbn1 model=cap_cmim w=5.09u l=5.09u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l85 lab=tn}
C {lab_pin.sym} 1200 150 0 0 {name=l86 lab=xn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MS1 l=0.13u w=56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l87 lab=xp1}
C {lab_pin.sym} 1180 240 0 0 {name=l88 lab=s1}
C {lab_pin.sym} 1220 270 0 0 {name=l89 lab=xn1}
C {lab_pin.sym} 1220 240 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MDp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l91 lab=xp1}
C {lab_pin.sym} 1180 360 0 0 {name=l92 lab=s1}
C {lab_pin.sym} 1220 390 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1220 360 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MDn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l95 lab=xn1}
C {lab_pin.sym} 1180 480 0 0 {name=l96 lab=s1}
C {lab_pin.sym} 1220 510 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1220 480 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MIp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l99 lab=vreg}
C {lab_pin.sym} 1180 600 0 0 {name=l100 lab=b1}
C {lab_pin.sym} 1220 630 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 1220 600 0 0 {name=l102 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MIn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 1180 720 0 0 {name=l104 lab=b1}
C {lab_pin.sym} 1220 750 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cbp2 model=cap_cmim w=5.09u l=5.09u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l107 lab=tp}
C {lab_pin.sym} 1600 30 0 0 {name=l108 lab=xp2}
T {bit 2, 4 units} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 120 0 0 {name=Cbn2 model=cap_cmim w=5.09u l=5.09u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=l109 lab=tn}
C {lab_pin.sym} 1600 150 0 0 {name=l110 lab=xn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MS2 l=0.13u w=112u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 0 {name=l111 lab=xp2}
C {lab_pin.sym} 1580 240 0 0 {name=l112 lab=s2}
C {lab_pin.sym} 1620 270 0 0 {name=l113 lab=xn2}
C {lab_pin.sym} 1620 240 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 360 0 0 {name=MDp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l115 lab=xp2}
C {lab_pin.sym} 1580 360 0 0 {name=l116 lab=s2}
C {lab_pin.sym} 1620 390 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1620 360 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MDn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l119 lab=xn2}
C {lab_pin.sym} 1580 480 0 0 {name=l120 lab=s2}
C {lab_pin.sym} 1620 510 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1620 480 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MIp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l123 lab=vreg}
C {lab_pin.sym} 1580 600 0 0 {name=l124 lab=b2}
C {lab_pin.sym} 1620 630 0 0 {name=l125 lab=s2}
C {lab_pin.sym} 1620 600 0 0 {name=l126 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=MIn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l127 lab=s2}
C {lab_pin.sym} 1580 720 0 0 {name=l128 lab=b2}
C {lab_pin.sym} 1620 750 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1620 720 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=Cbp3 model=cap_cmim w=5.09u l=5.09u m=8 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l131 lab=tp}
C {lab_pin.sym} 2000 30 0 0 {name=l132 lab=xp3}
T {bit 3, 8 units} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 120 0 0 {name=Cbn3 model=cap_cmim w=5.09u l=5.09u m=8 spiceprefix=X}
C {lab_pin.sym} 2000 90 0 0 {name=l133 lab=tn}
C {lab_pin.sym} 2000 150 0 0 {name=l134 lab=xn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MS3 l=0.13u w=224u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 0 {name=l135 lab=xp3}
C {lab_pin.sym} 1980 240 0 0 {name=l136 lab=s3}
C {lab_pin.sym} 2020 270 0 0 {name=l137 lab=xn3}
C {lab_pin.sym} 2020 240 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=MDp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l139 lab=xp3}
C {lab_pin.sym} 1980 360 0 0 {name=l140 lab=s3}
C {lab_pin.sym} 2020 390 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2020 360 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=MDn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l143 lab=xn3}
C {lab_pin.sym} 1980 480 0 0 {name=l144 lab=s3}
C {lab_pin.sym} 2020 510 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2020 480 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MIp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l147 lab=vreg}
C {lab_pin.sym} 1980 600 0 0 {name=l148 lab=b3}
C {lab_pin.sym} 2020 630 0 0 {name=l149 lab=s3}
C {lab_pin.sym} 2020 600 0 0 {name=l150 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=MIn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l151 lab=s3}
C {lab_pin.sym} 1980 720 0 0 {name=l152 lab=b3}
C {lab_pin.sym} 2020 750 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2020 720 0 0 {name=l154 lab=vss}
T {WIRE ESTIMATES} 800 840 0 0 0.3 0.3 {}
C {capa.sym} 800 960 0 0 {name=Cw_tp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 930 0 0 {name=l155 lab=tp}
C {lab_pin.sym} 800 990 0 0 {name=l156 lab=vss}
C {capa.sym} 920 960 0 0 {name=Cw_tn m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 930 0 0 {name=l157 lab=tn}
C {lab_pin.sym} 920 990 0 0 {name=l158 lab=vss}
C {capa.sym} 1040 960 0 0 {name=Cw_vtop m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 930 0 0 {name=l159 lab=vtop}
C {lab_pin.sym} 1040 990 0 0 {name=l160 lab=vss}
C {capa.sym} 1160 960 0 0 {name=Cw_gp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 930 0 0 {name=l161 lab=gp}
C {lab_pin.sym} 1160 990 0 0 {name=l162 lab=vss}
C {capa.sym} 1280 960 0 0 {name=Cw_gn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 930 0 0 {name=l163 lab=gn}
C {lab_pin.sym} 1280 990 0 0 {name=l164 lab=vss}
C {capa.sym} 1400 960 0 0 {name=Cw_pb m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 930 0 0 {name=l165 lab=pb}
C {lab_pin.sym} 1400 990 0 0 {name=l166 lab=vss}
C {capa.sym} 1520 960 0 0 {name=Cw_nm m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1520 930 0 0 {name=l167 lab=nm}
C {lab_pin.sym} 1520 990 0 0 {name=l168 lab=vss}
C {capa.sym} 1640 960 0 0 {name=Cw_xp0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 930 0 0 {name=l169 lab=xp0}
C {lab_pin.sym} 1640 990 0 0 {name=l170 lab=vss}
C {capa.sym} 800 1080 0 0 {name=Cw_xn0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1050 0 0 {name=l171 lab=xn0}
C {lab_pin.sym} 800 1110 0 0 {name=l172 lab=vss}
C {capa.sym} 920 1080 0 0 {name=Cw_xp1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1050 0 0 {name=l173 lab=xp1}
C {lab_pin.sym} 920 1110 0 0 {name=l174 lab=vss}
C {capa.sym} 1040 1080 0 0 {name=Cw_xn1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1050 0 0 {name=l175 lab=xn1}
C {lab_pin.sym} 1040 1110 0 0 {name=l176 lab=vss}
C {capa.sym} 1160 1080 0 0 {name=Cw_xp2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1160 1050 0 0 {name=l177 lab=xp2}
C {lab_pin.sym} 1160 1110 0 0 {name=l178 lab=vss}
C {capa.sym} 1280 1080 0 0 {name=Cw_xn2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1280 1050 0 0 {name=l179 lab=xn2}
C {lab_pin.sym} 1280 1110 0 0 {name=l180 lab=vss}
C {capa.sym} 1400 1080 0 0 {name=Cw_xp3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 1050 0 0 {name=l181 lab=xp3}
C {lab_pin.sym} 1400 1110 0 0 {name=l182 lab=vss}
C {capa.sym} 1520 1080 0 0 {name=Cw_xn3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1520 1050 0 0 {name=l183 lab=xn3}
C {lab_pin.sym} 1520 1110 0 0 {name=l184 lab=vss}
C {capa.sym} 1640 1080 0 0 {name=Cw_s0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1640 1050 0 0 {name=l185 lab=s0}
C {lab_pin.sym} 1640 1110 0 0 {name=l186 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw_s1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 1170 0 0 {name=l187 lab=s1}
C {lab_pin.sym} 800 1230 0 0 {name=l188 lab=vss}
C {capa.sym} 920 1200 0 0 {name=Cw_s2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 920 1170 0 0 {name=l189 lab=s2}
C {lab_pin.sym} 920 1230 0 0 {name=l190 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw_s3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1170 0 0 {name=l191 lab=s3}
C {lab_pin.sym} 1040 1230 0 0 {name=l192 lab=vss}
