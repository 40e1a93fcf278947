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
T {BIAS AND ENABLE} -400 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNd l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -380 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l4 lab=vss}
T {ib diode, 4 um long for matching} -340 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MNm l=4u w=24u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l5 lab=pb}
C {lab_pin.sym} -420 120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} -380 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 120 0 0 {name=l8 lab=vss}
T {x20, 400 uA, so pb holds to vreg at the ripple frequency} -340 110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 240 0 0 {name=MNdump l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 210 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} -420 240 0 0 {name=l10 lab=enb}
C {lab_pin.sym} -380 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 240 0 0 {name=l12 lab=vss}
T {While en is low the tail runs into vss through this 40 um switch (vtop about 30 mV) instead of the core. The regulator then already carries the core's current, so vreg does not droop at enable.} -340 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 360 0 0 {name=MPd l=0.3u w=120u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 0 {name=l13 lab=vreg}
C {lab_pin.sym} -420 360 0 0 {name=l14 lab=pb}
C {lab_pin.sym} -380 390 0 0 {name=l15 lab=pb}
C {lab_pin.sym} -380 360 0 0 {name=l16 lab=vreg}
T {tail reference diode, 2/25 of the tail} -340 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 480 0 0 {name=MIep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l17 lab=vreg}
C {lab_pin.sym} -420 480 0 0 {name=l18 lab=en}
C {lab_pin.sym} -380 510 0 0 {name=l19 lab=enb}
C {lab_pin.sym} -380 480 0 0 {name=l20 lab=vreg}
T {enable inverter on vreg} -340 470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MIen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l447 lab=enb}
C {lab_pin.sym} -420 600 0 0 {name=l448 lab=en}
C {lab_pin.sym} -380 630 0 0 {name=l449 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l450 lab=vss}
T {CORE} 0 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPt l=0.3u w=120u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=vreg}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=vtop}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vreg}
T {12.5 times the reference, 4.3 mA at tt and 3.2 to 5.7 mA over the corners, for the start-up gain at ss and 125 C. vtop sits near 0.82 vreg, so the tail keeps 0.17 to 0.19 V, 12 to 80 mV above its saturation voltage.} 60 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 120 0 0 {name=Ct model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 0 150 0 0 {name=l26 lab=vss}
T {tail decoupling} 60 110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP1 l=0.13u w=200u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l27 lab=vtop}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=gxp1}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=tp}
C {lab_pin.sym} 20 240 0 0 {name=l30 lab=nw}
T {Gates through Cxp1 and Cxp2, biased from vbp, so vreg no longer has to hold Vtn + |Vtp| plus the tail. DC-coupled, this pair left a loop gain of 0.78 at ss, -40 C on 0.98 V, and the core did not start there. The n-well is on vreg with no forward bias. The pair sits in its own guard ring.} 60 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP2 l=0.13u w=200u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=vtop}
C {lab_pin.sym} -20 360 0 0 {name=l32 lab=gxp2}
C {lab_pin.sym} 20 390 0 0 {name=l33 lab=tn}
C {lab_pin.sym} 20 360 0 0 {name=l34 lab=nw}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN1 l=0.2u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=tp}
C {lab_pin.sym} -20 480 0 0 {name=l36 lab=tn}
C {lab_pin.sym} 20 510 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l38 lab=vss}
T {DC cross-coupled, so its Vgs sets the tank's common mode (0.44 to 0.57 V). 150 um / 0.2 um gives 15 % more loop gain than 100 um / 0.3 um at 1.1 % lower frequency. At 0.13 um the common mode rose to 0.64 V and left the PMOS pair too little Vsd.} 60 470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 l=0.2u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l39 lab=tn}
C {lab_pin.sym} -20 600 0 0 {name=l40 lab=tp}
C {lab_pin.sym} 20 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=Cxp1 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l601 lab=tn}
C {lab_pin.sym} 0 750 0 0 {name=l602 lab=gxp1}
T {4.5 pF, about 13 times the PMOS gate, so the gate sees 0.93 of the swing. At 40 um the loop gain fell by 3 %.} 60 710 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 840 0 0 {name=Cxp2 model=cap_cmim w=55u l=55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l603 lab=tp}
C {lab_pin.sym} 0 870 0 0 {name=l604 lab=gxp2}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=Rxp1 w=1e-6 l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 0 {name=l605 lab=vbp}
C {lab_pin.sym} 0 990 0 0 {name=l606 lab=gxp1}
T {2 kOhm, so the gates settle in about 20 ns with vbp. The swing shifts each gate's mean by about 60 mV as the tank grows, and at 30 kOhm the frequency then crept 20 MHz over 0.4 us.} 60 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1080 0 0 {name=Rxp2 w=1e-6 l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1050 0 0 {name=l607 lab=vbp}
C {lab_pin.sym} 0 1110 0 0 {name=l608 lab=gxp2}
T {VARACTOR BIAS} 400 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rs0 w=0.5e-6 l=33.35u model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 400 -30 0 0 {name=l49 lab=tap0}
C {lab_pin.sym} 400 30 0 0 {name=l50 lab=vss}
T {tap string, 5 kOhm from vreg at 200 uA. Segments 0 and 2 share tap0. The shares put every gate bias within 4 mV of the follower-copy network it replaced, at tt and 27 C, with the five replica currents returned into the string.} 460 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=Rs1 w=0.5e-6 l=13.28u model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 400 90 0 0 {name=l51 lab=tap1}
C {lab_pin.sym} 400 150 0 0 {name=l52 lab=tap0}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=Rs2 w=0.5e-6 l=5.35u model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 400 210 0 0 {name=l53 lab=tap2}
C {lab_pin.sym} 400 270 0 0 {name=l54 lab=tap1}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=Rs3 w=0.5e-6 l=14.77u model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 400 330 0 0 {name=l55 lab=tap3}
C {lab_pin.sym} 400 390 0 0 {name=l56 lab=tap2}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=Rs4 w=0.5e-6 l=27.0u model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 400 450 0 0 {name=l57 lab=vreg}
C {lab_pin.sym} 400 510 0 0 {name=l58 lab=tap3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNf l=4u w=24u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 0 {name=l61 lab=vf}
C {lab_pin.sym} 380 720 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 420 750 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l64 lab=vss}
T {100 uA, follower pole above 100 MHz} 460 710 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 0 0 {name=MF l=0.5u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l65 lab=vreg}
C {lab_pin.sym} 380 840 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 420 870 0 0 {name=l67 lab=vf}
C {lab_pin.sym} 420 840 0 0 {name=l68 lab=vss}
T {vctrl less one Vgs for the upper segments. No copy of it sits in their bias, so the fall of its Vgs with temperature (0.27 mV/C at tt) moves their turns down as well, and its process spread moves them by about 35 mV at slow and fast.} 460 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MNp l=4u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=pr}
C {lab_pin.sym} 380 960 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 420 990 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l72 lab=vss}
T {20 uA replica reference} 460 950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1080 0 0 {name=MPr l=2u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l73 lab=vreg}
C {lab_pin.sym} 380 1080 0 0 {name=l74 lab=pr}
C {lab_pin.sym} 420 1110 0 0 {name=l75 lab=pr}
C {lab_pin.sym} 420 1080 0 0 {name=l76 lab=vreg}
T {2 um long PMOS mirror} 460 1070 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPr0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l77 lab=vreg}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=pr}
C {lab_pin.sym} 420 1230 0 0 {name=l79 lab=rg0}
C {lab_pin.sym} 420 1200 0 0 {name=l80 lab=vreg}
T {2 uA into each replica} 460 1190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1320 0 0 {name=Rb0 w=0.5e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1290 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 400 1350 0 0 {name=l82 lab=rg0}
T {400 kOhm beside the mirror, so the replica node is never left floating at the operating point} 460 1310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 1440 0 0 {name=MR0 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l83 lab=rg0}
C {lab_pin.sym} 380 1440 0 0 {name=l84 lab=rg0}
C {lab_pin.sym} 420 1470 0 0 {name=l85 lab=tap0}
C {lab_pin.sym} 420 1440 0 0 {name=l86 lab=vss}
T {varactor replica diode, 240 um at 2 uA, deep in weak inversion. Its Vgs falls about 1 mV/C, 0.4 mV/C more than at 2 um, so every turn moves down as the core warms and the tank slows.} 460 1430 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1560 0 0 {name=Rf0 w=0.5e-6 l=66.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1530 0 0 {name=l87 lab=rg0}
C {lab_pin.sym} 400 1590 0 0 {name=l88 lab=vg0}
T {about 34 kOhm and 8 pF: the corner of 160 kOhm and 1 pF with the gates' estimated 0.9 pF on vg, so vreg ripple stays off the gates, while the charge the gates bring at the tank's start or with a step of vctrl moves vg a fifth as far} 460 1550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1680 0 0 {name=Cf0 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1650 0 0 {name=l89 lab=vg0}
C {lab_pin.sym} 400 1710 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPr1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l91 lab=vreg}
C {lab_pin.sym} 380 1800 0 0 {name=l92 lab=pr}
C {lab_pin.sym} 420 1830 0 0 {name=l93 lab=rg1}
C {lab_pin.sym} 420 1800 0 0 {name=l94 lab=vreg}
C {sg13g2_pr/rppd.sym} 400 1920 0 0 {name=Rb1 w=0.5e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1890 0 0 {name=l95 lab=vreg}
C {lab_pin.sym} 400 1950 0 0 {name=l96 lab=rg1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 2040 0 0 {name=MR1 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 2010 0 0 {name=l97 lab=rg1}
C {lab_pin.sym} 380 2040 0 0 {name=l98 lab=rg1}
C {lab_pin.sym} 420 2070 0 0 {name=l99 lab=tap2}
C {lab_pin.sym} 420 2040 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 400 2160 0 0 {name=Rf1 w=0.5e-6 l=66.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2130 0 0 {name=l101 lab=rg1}
C {lab_pin.sym} 400 2190 0 0 {name=l102 lab=vg1}
C {sg13g2_pr/cap_cmim.sym} 400 2280 0 0 {name=Cf1 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2250 0 0 {name=l103 lab=vg1}
C {lab_pin.sym} 400 2310 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2640 0 0 {name=MPr2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2610 0 0 {name=l113 lab=vreg}
C {lab_pin.sym} 380 2640 0 0 {name=l114 lab=pr}
C {lab_pin.sym} 420 2670 0 0 {name=l115 lab=rg2}
C {lab_pin.sym} 420 2640 0 0 {name=l116 lab=vreg}
C {sg13g2_pr/rppd.sym} 400 2760 0 0 {name=Rb2 w=0.5e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2730 0 0 {name=l117 lab=vreg}
C {lab_pin.sym} 400 2790 0 0 {name=l118 lab=rg2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 2880 0 0 {name=MR2 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 2850 0 0 {name=l119 lab=rg2}
C {lab_pin.sym} 380 2880 0 0 {name=l120 lab=rg2}
C {lab_pin.sym} 420 2910 0 0 {name=l121 lab=tap0}
C {lab_pin.sym} 420 2880 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 400 3000 0 0 {name=Rf2 w=0.5e-6 l=66.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2970 0 0 {name=l123 lab=rg2}
C {lab_pin.sym} 400 3030 0 0 {name=l124 lab=vg2}
C {sg13g2_pr/cap_cmim.sym} 400 3120 0 0 {name=Cf2 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3090 0 0 {name=l125 lab=vg2}
C {lab_pin.sym} 400 3150 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3480 0 0 {name=MPr3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3450 0 0 {name=l135 lab=vreg}
C {lab_pin.sym} 380 3480 0 0 {name=l136 lab=pr}
C {lab_pin.sym} 420 3510 0 0 {name=l137 lab=rg3}
C {lab_pin.sym} 420 3480 0 0 {name=l138 lab=vreg}
C {sg13g2_pr/rppd.sym} 400 3600 0 0 {name=Rb3 w=0.5e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3570 0 0 {name=l139 lab=vreg}
C {lab_pin.sym} 400 3630 0 0 {name=l140 lab=rg3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 3720 0 0 {name=MR3 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 3690 0 0 {name=l141 lab=rg3}
C {lab_pin.sym} 380 3720 0 0 {name=l142 lab=rg3}
C {lab_pin.sym} 420 3750 0 0 {name=l143 lab=tap1}
C {lab_pin.sym} 420 3720 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 400 3840 0 0 {name=Rf3 w=0.5e-6 l=66.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3810 0 0 {name=l145 lab=rg3}
C {lab_pin.sym} 400 3870 0 0 {name=l146 lab=vg3}
C {sg13g2_pr/cap_cmim.sym} 400 3960 0 0 {name=Cf3 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3930 0 0 {name=l147 lab=vg3}
C {lab_pin.sym} 400 3990 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4320 0 0 {name=MPr4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4290 0 0 {name=l157 lab=vreg}
C {lab_pin.sym} 380 4320 0 0 {name=l158 lab=pr}
C {lab_pin.sym} 420 4350 0 0 {name=l159 lab=rg4}
C {lab_pin.sym} 420 4320 0 0 {name=l160 lab=vreg}
C {sg13g2_pr/rppd.sym} 400 4440 0 0 {name=Rb4 w=0.5e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4410 0 0 {name=l161 lab=vreg}
C {lab_pin.sym} 400 4470 0 0 {name=l162 lab=rg4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 4560 0 0 {name=MR4 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 4530 0 0 {name=l163 lab=rg4}
C {lab_pin.sym} 380 4560 0 0 {name=l164 lab=rg4}
C {lab_pin.sym} 420 4590 0 0 {name=l165 lab=tap3}
C {lab_pin.sym} 420 4560 0 0 {name=l166 lab=vss}
C {sg13g2_pr/rppd.sym} 400 4680 0 0 {name=Rf4 w=0.5e-6 l=66.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 4650 0 0 {name=l167 lab=rg4}
C {lab_pin.sym} 400 4710 0 0 {name=l168 lab=vg4}
C {sg13g2_pr/cap_cmim.sym} 400 4800 0 0 {name=Cf4 model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 400 4770 0 0 {name=l169 lab=vg4}
C {lab_pin.sym} 400 4830 0 0 {name=l170 lab=vss}
T {VARACTOR} 1000 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=Ccp0 model=cap_cmim w=18.66u l=18.66u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l171 lab=tp}
C {lab_pin.sym} 1000 30 0 0 {name=l172 lab=gp0}
T {gate coupling, about 5 times the segment} 1060 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=Rgp0 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 0 {name=l173 lab=vg0}
C {lab_pin.sym} 1000 150 0 0 {name=l174 lab=gp0}
T {about 6 kOhm: a step of vctrl makes 95 % of its frequency move in 4 ns (20 kOhm: 90 %, the rest over 40 ns), for 4.5 % less swing at tt} 1060 110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 240 0 0 {name=MVp0 l=0.3u w=36u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=l175 lab=vctrl}
C {lab_pin.sym} 980 240 0 0 {name=l176 lab=gp0}
C {lab_pin.sym} 1020 270 0 0 {name=l177 lab=vctrl}
C {lab_pin.sym} 1020 240 0 0 {name=l178 lab=vss}
T {inversion-mode segment, 0.3 um for Q, turns where vctrl or vf meets its tap} 1060 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 360 0 0 {name=Ccn0 model=cap_cmim w=18.66u l=18.66u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 0 {name=l179 lab=tn}
C {lab_pin.sym} 1000 390 0 0 {name=l180 lab=gn0}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=Rgn0 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 450 0 0 {name=l181 lab=vg0}
C {lab_pin.sym} 1000 510 0 0 {name=l182 lab=gn0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 600 0 0 {name=MVn0 l=0.3u w=36u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l183 lab=vctrl}
C {lab_pin.sym} 980 600 0 0 {name=l184 lab=gn0}
C {lab_pin.sym} 1020 630 0 0 {name=l185 lab=vctrl}
C {lab_pin.sym} 1020 600 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 720 0 0 {name=Ccp1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 690 0 0 {name=l187 lab=tp}
C {lab_pin.sym} 1000 750 0 0 {name=l188 lab=gp1}
C {sg13g2_pr/rppd.sym} 1000 840 0 0 {name=Rgp1 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 810 0 0 {name=l189 lab=vg1}
C {lab_pin.sym} 1000 870 0 0 {name=l190 lab=gp1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 960 0 0 {name=MVp1 l=0.3u w=20.5u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
T {segments 1 and 2 at 20.5 and 21 um: with the n-well at 0.8 vreg band 15 reached 617 MHz/V at 0.36 V and 606 at 0.56 V at tt at 22 um, and 601 at 0.36 V with segment 1 at 21 um} 1060 950 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 930 0 0 {name=l191 lab=vctrl}
C {lab_pin.sym} 980 960 0 0 {name=l192 lab=gp1}
C {lab_pin.sym} 1020 990 0 0 {name=l193 lab=vctrl}
C {lab_pin.sym} 1020 960 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1080 0 0 {name=Ccn1 model=cap_cmim w=14.09u l=14.09u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1050 0 0 {name=l195 lab=tn}
C {lab_pin.sym} 1000 1110 0 0 {name=l196 lab=gn1}
C {sg13g2_pr/rppd.sym} 1000 1200 0 0 {name=Rgn1 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l197 lab=vg1}
C {lab_pin.sym} 1000 1230 0 0 {name=l198 lab=gn1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1320 0 0 {name=MVn1 l=0.3u w=20.5u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 0 {name=l199 lab=vctrl}
C {lab_pin.sym} 980 1320 0 0 {name=l200 lab=gn1}
C {lab_pin.sym} 1020 1350 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 1020 1320 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1440 0 0 {name=Ccp2 model=cap_cmim w=14.26u l=14.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1410 0 0 {name=l203 lab=tp}
C {lab_pin.sym} 1000 1470 0 0 {name=l204 lab=gp2}
C {sg13g2_pr/rppd.sym} 1000 1560 0 0 {name=Rgp2 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1530 0 0 {name=l205 lab=vg2}
C {lab_pin.sym} 1000 1590 0 0 {name=l206 lab=gp2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1680 0 0 {name=MVp2 l=0.3u w=21u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 0 {name=l207 lab=vf}
C {lab_pin.sym} 980 1680 0 0 {name=l208 lab=gp2}
C {lab_pin.sym} 1020 1710 0 0 {name=l209 lab=vf}
C {lab_pin.sym} 1020 1680 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=Ccn2 model=cap_cmim w=14.26u l=14.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l211 lab=tn}
C {lab_pin.sym} 1000 1830 0 0 {name=l212 lab=gn2}
C {sg13g2_pr/rppd.sym} 1000 1920 0 0 {name=Rgn2 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1890 0 0 {name=l213 lab=vg2}
C {lab_pin.sym} 1000 1950 0 0 {name=l214 lab=gn2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2040 0 0 {name=MVn2 l=0.3u w=21u ng=4 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 2010 0 0 {name=l215 lab=vf}
C {lab_pin.sym} 980 2040 0 0 {name=l216 lab=gn2}
C {lab_pin.sym} 1020 2070 0 0 {name=l217 lab=vf}
C {lab_pin.sym} 1020 2040 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2160 0 0 {name=Ccp3 model=cap_cmim w=14.26u l=14.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2130 0 0 {name=l219 lab=tp}
C {lab_pin.sym} 1000 2190 0 0 {name=l220 lab=gp3}
C {sg13g2_pr/rppd.sym} 1000 2280 0 0 {name=Rgp3 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2250 0 0 {name=l221 lab=vg3}
C {lab_pin.sym} 1000 2310 0 0 {name=l222 lab=gp3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2400 0 0 {name=MVp3 l=0.3u w=21u ng=5 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
T {segments 3 and 4 at 21 and 40 um, segment 0 at 36 um: the coupled-gate core swings about 1.6 V, which flattens each segment's turn, so Kvco fell to 245 to 257 MHz/V at the window's ends. A wider segment 4 with its tap 40 mV higher lifts the top end, which also falls at 125 C as the turns move down. At exactly 30 um the bands deck at fast stopped on its first time step at vf.} 1060 2390 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l223 lab=vf}
C {lab_pin.sym} 980 2400 0 0 {name=l224 lab=gp3}
C {lab_pin.sym} 1020 2430 0 0 {name=l225 lab=vf}
C {lab_pin.sym} 1020 2400 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2520 0 0 {name=Ccn3 model=cap_cmim w=14.26u l=14.26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2490 0 0 {name=l227 lab=tn}
C {lab_pin.sym} 1000 2550 0 0 {name=l228 lab=gn3}
C {sg13g2_pr/rppd.sym} 1000 2640 0 0 {name=Rgn3 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2610 0 0 {name=l229 lab=vg3}
C {lab_pin.sym} 1000 2670 0 0 {name=l230 lab=gn3}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 2760 0 0 {name=MVn3 l=0.3u w=21u ng=5 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 2730 0 0 {name=l231 lab=vf}
C {lab_pin.sym} 980 2760 0 0 {name=l232 lab=gn3}
C {lab_pin.sym} 1020 2790 0 0 {name=l233 lab=vf}
C {lab_pin.sym} 1020 2760 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2880 0 0 {name=Ccp4 model=cap_cmim w=19.67u l=19.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2850 0 0 {name=l235 lab=tp}
C {lab_pin.sym} 1000 2910 0 0 {name=l236 lab=gp4}
C {sg13g2_pr/rppd.sym} 1000 3000 0 0 {name=Rgp4 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2970 0 0 {name=l237 lab=vg4}
C {lab_pin.sym} 1000 3030 0 0 {name=l238 lab=gp4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 3120 0 0 {name=MVp4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 3090 0 0 {name=l239 lab=vf}
C {lab_pin.sym} 980 3120 0 0 {name=l240 lab=gp4}
C {lab_pin.sym} 1020 3150 0 0 {name=l241 lab=vf}
C {lab_pin.sym} 1020 3120 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 3240 0 0 {name=Ccn4 model=cap_cmim w=19.67u l=19.67u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 3210 0 0 {name=l243 lab=tn}
C {lab_pin.sym} 1000 3270 0 0 {name=l244 lab=gn4}
C {sg13g2_pr/rppd.sym} 1000 3360 0 0 {name=Rgn4 w=0.5e-6 l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3330 0 0 {name=l245 lab=vg4}
C {lab_pin.sym} 1000 3390 0 0 {name=l246 lab=gn4}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 3480 0 0 {name=MVn4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 1020 3450 0 0 {name=l247 lab=vf}
C {lab_pin.sym} 980 3480 0 0 {name=l248 lab=gn4}
C {lab_pin.sym} 1020 3510 0 0 {name=l249 lab=vf}
C {lab_pin.sym} 1020 3480 0 0 {name=l250 lab=vss}
T {BIT 0} 1800 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Cbp0 model=cap_cmim w=4.43u l=4.43u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l251 lab=tp}
C {lab_pin.sym} 1800 30 0 0 {name=l252 lab=xp0}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=Cbn0 model=cap_cmim w=4.43u l=4.43u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 90 0 0 {name=l253 lab=tn}
C {lab_pin.sym} 1800 150 0 0 {name=l254 lab=xn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MS0 l=0.13u w=28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l255 lab=xp0}
C {lab_pin.sym} 1780 240 0 0 {name=l256 lab=s0}
C {lab_pin.sym} 1820 270 0 0 {name=l257 lab=xn0}
C {lab_pin.sym} 1820 240 0 0 {name=l258 lab=vss}
T {differential switch, 28 um a unit, 1 units} 1860 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MDp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l259 lab=xp0}
C {lab_pin.sym} 1780 360 0 0 {name=l260 lab=s0}
C {lab_pin.sym} 1820 390 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 1820 360 0 0 {name=l262 lab=vss}
T {holds the switch nodes at vss while on} 1860 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MDn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l263 lab=xn0}
C {lab_pin.sym} 1780 480 0 0 {name=l264 lab=s0}
C {lab_pin.sym} 1820 510 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MUp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l267 lab=vreg}
C {lab_pin.sym} 1780 600 0 0 {name=l268 lab=s0}
C {lab_pin.sym} 1820 630 0 0 {name=l269 lab=xp0}
C {lab_pin.sym} 1820 600 0 0 {name=l270 lab=vreg}
T {weak pull-up to vreg while open, so the swing cannot turn the switch on. A wider one loads the tank} 1860 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MUn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l271 lab=vreg}
C {lab_pin.sym} 1780 720 0 0 {name=l272 lab=s0}
C {lab_pin.sym} 1820 750 0 0 {name=l273 lab=xn0}
C {lab_pin.sym} 1820 720 0 0 {name=l274 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=MIp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l275 lab=vreg}
C {lab_pin.sym} 1780 840 0 0 {name=l276 lab=b0}
C {lab_pin.sym} 1820 870 0 0 {name=l277 lab=s0}
C {lab_pin.sym} 1820 840 0 0 {name=l278 lab=vreg}
T {switch drive sized with its bit, so a band change settles in about 4 ns} 1860 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=MIn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l279 lab=s0}
C {lab_pin.sym} 1780 960 0 0 {name=l280 lab=b0}
C {lab_pin.sym} 1820 990 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1820 960 0 0 {name=l282 lab=vss}
T {BIT 1} 2200 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cbp1 model=cap_cmim w=4.3u l=4.3u m=2 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l283 lab=tp}
C {lab_pin.sym} 2200 30 0 0 {name=l284 lab=xp1}
C {sg13g2_pr/cap_cmim.sym} 2200 120 0 0 {name=Cbn1 model=cap_cmim w=4.3u l=4.3u m=2 spiceprefix=X}
C {lab_pin.sym} 2200 90 0 0 {name=l285 lab=tn}
C {lab_pin.sym} 2200 150 0 0 {name=l286 lab=xn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=MS1 l=0.13u w=56u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 210 0 0 {name=l287 lab=xp1}
C {lab_pin.sym} 2180 240 0 0 {name=l288 lab=s1}
C {lab_pin.sym} 2220 270 0 0 {name=l289 lab=xn1}
C {lab_pin.sym} 2220 240 0 0 {name=l290 lab=vss}
T {differential switch, 28 um a unit, 2 units} 2260 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 360 0 0 {name=MDp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l291 lab=xp1}
C {lab_pin.sym} 2180 360 0 0 {name=l292 lab=s1}
C {lab_pin.sym} 2220 390 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 2220 360 0 0 {name=l294 lab=vss}
T {holds the switch nodes at vss while on} 2260 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=MDn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 450 0 0 {name=l295 lab=xn1}
C {lab_pin.sym} 2180 480 0 0 {name=l296 lab=s1}
C {lab_pin.sym} 2220 510 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 2220 480 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MUp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l299 lab=vreg}
C {lab_pin.sym} 2180 600 0 0 {name=l300 lab=s1}
C {lab_pin.sym} 2220 630 0 0 {name=l301 lab=xp1}
C {lab_pin.sym} 2220 600 0 0 {name=l302 lab=vreg}
T {weak pull-up to vreg while open, so the swing cannot turn the switch on. A wider one loads the tank} 2260 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 720 0 0 {name=MUn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 690 0 0 {name=l303 lab=vreg}
C {lab_pin.sym} 2180 720 0 0 {name=l304 lab=s1}
C {lab_pin.sym} 2220 750 0 0 {name=l305 lab=xn1}
C {lab_pin.sym} 2220 720 0 0 {name=l306 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 840 0 0 {name=MIp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 810 0 0 {name=l307 lab=vreg}
C {lab_pin.sym} 2180 840 0 0 {name=l308 lab=b1}
C {lab_pin.sym} 2220 870 0 0 {name=l309 lab=s1}
C {lab_pin.sym} 2220 840 0 0 {name=l310 lab=vreg}
T {switch drive sized with its bit, so a band change settles in about 4 ns} 2260 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 960 0 0 {name=MIn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 0 {name=l311 lab=s1}
C {lab_pin.sym} 2180 960 0 0 {name=l312 lab=b1}
C {lab_pin.sym} 2220 990 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l314 lab=vss}
T {BIT 2} 2600 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cbp2 model=cap_cmim w=4.3u l=4.3u m=4 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l315 lab=tp}
C {lab_pin.sym} 2600 30 0 0 {name=l316 lab=xp2}
C {sg13g2_pr/cap_cmim.sym} 2600 120 0 0 {name=Cbn2 model=cap_cmim w=4.3u l=4.3u m=4 spiceprefix=X}
C {lab_pin.sym} 2600 90 0 0 {name=l317 lab=tn}
C {lab_pin.sym} 2600 150 0 0 {name=l318 lab=xn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=MS2 l=0.13u w=112u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 210 0 0 {name=l319 lab=xp2}
C {lab_pin.sym} 2580 240 0 0 {name=l320 lab=s2}
C {lab_pin.sym} 2620 270 0 0 {name=l321 lab=xn2}
C {lab_pin.sym} 2620 240 0 0 {name=l322 lab=vss}
T {differential switch, 28 um a unit, 4 units} 2660 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 360 0 0 {name=MDp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 0 {name=l323 lab=xp2}
C {lab_pin.sym} 2580 360 0 0 {name=l324 lab=s2}
C {lab_pin.sym} 2620 390 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 2620 360 0 0 {name=l326 lab=vss}
T {holds the switch nodes at vss while on} 2660 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 480 0 0 {name=MDn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 0 {name=l327 lab=xn2}
C {lab_pin.sym} 2580 480 0 0 {name=l328 lab=s2}
C {lab_pin.sym} 2620 510 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 2620 480 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MUp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l331 lab=vreg}
C {lab_pin.sym} 2580 600 0 0 {name=l332 lab=s2}
C {lab_pin.sym} 2620 630 0 0 {name=l333 lab=xp2}
C {lab_pin.sym} 2620 600 0 0 {name=l334 lab=vreg}
T {weak pull-up to vreg while open, so the swing cannot turn the switch on. A wider one loads the tank} 2660 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=MUn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 0 {name=l335 lab=vreg}
C {lab_pin.sym} 2580 720 0 0 {name=l336 lab=s2}
C {lab_pin.sym} 2620 750 0 0 {name=l337 lab=xn2}
C {lab_pin.sym} 2620 720 0 0 {name=l338 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 840 0 0 {name=MIp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 810 0 0 {name=l339 lab=vreg}
C {lab_pin.sym} 2580 840 0 0 {name=l340 lab=b2}
C {lab_pin.sym} 2620 870 0 0 {name=l341 lab=s2}
C {lab_pin.sym} 2620 840 0 0 {name=l342 lab=vreg}
T {switch drive sized with its bit, so a band change settles in about 4 ns} 2660 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 960 0 0 {name=MIn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 0 {name=l343 lab=s2}
C {lab_pin.sym} 2580 960 0 0 {name=l344 lab=b2}
C {lab_pin.sym} 2620 990 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 2620 960 0 0 {name=l346 lab=vss}
T {BIT 3} 3000 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=Cbp3 model=cap_cmim w=4.3u l=4.3u m=8 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l347 lab=tp}
C {lab_pin.sym} 3000 30 0 0 {name=l348 lab=xp3}
C {sg13g2_pr/cap_cmim.sym} 3000 120 0 0 {name=Cbn3 model=cap_cmim w=4.3u l=4.3u m=8 spiceprefix=X}
C {lab_pin.sym} 3000 90 0 0 {name=l349 lab=tn}
C {lab_pin.sym} 3000 150 0 0 {name=l350 lab=xn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=MS3 l=0.13u w=224u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 210 0 0 {name=l351 lab=xp3}
C {lab_pin.sym} 2980 240 0 0 {name=l352 lab=s3}
C {lab_pin.sym} 3020 270 0 0 {name=l353 lab=xn3}
C {lab_pin.sym} 3020 240 0 0 {name=l354 lab=vss}
T {differential switch, 28 um a unit, 8 units} 3060 230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 360 0 0 {name=MDp3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l355 lab=xp3}
C {lab_pin.sym} 2980 360 0 0 {name=l356 lab=s3}
C {lab_pin.sym} 3020 390 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 3020 360 0 0 {name=l358 lab=vss}
T {holds the switch nodes at vss while on} 3060 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=MDn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l359 lab=xn3}
C {lab_pin.sym} 2980 480 0 0 {name=l360 lab=s3}
C {lab_pin.sym} 3020 510 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MUp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l363 lab=vreg}
C {lab_pin.sym} 2980 600 0 0 {name=l364 lab=s3}
C {lab_pin.sym} 3020 630 0 0 {name=l365 lab=xp3}
C {lab_pin.sym} 3020 600 0 0 {name=l366 lab=vreg}
T {weak pull-up to vreg while open, so the swing cannot turn the switch on. A wider one loads the tank} 3060 590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 720 0 0 {name=MUn3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l367 lab=vreg}
C {lab_pin.sym} 2980 720 0 0 {name=l368 lab=s3}
C {lab_pin.sym} 3020 750 0 0 {name=l369 lab=xn3}
C {lab_pin.sym} 3020 720 0 0 {name=l370 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 840 0 0 {name=MIp3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 810 0 0 {name=l371 lab=vreg}
C {lab_pin.sym} 2980 840 0 0 {name=l372 lab=b3}
C {lab_pin.sym} 3020 870 0 0 {name=l373 lab=s3}
C {lab_pin.sym} 3020 840 0 0 {name=l374 lab=vreg}
T {switch drive sized with its bit, so a band change settles in about 4 ns} 3060 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 960 0 0 {name=MIn3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l375 lab=s3}
C {lab_pin.sym} 2980 960 0 0 {name=l376 lab=b3}
C {lab_pin.sym} 3020 990 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 3020 960 0 0 {name=l378 lab=vss}
T {WIRE ESTIMATES} 3600 -120 0 0 0 0.3 0.3 {}
C {capa.sym} 3600 0 0 0 {name=Cw_tp m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 -30 0 0 {name=l379 lab=tp}
C {lab_pin.sym} 3600 30 0 0 {name=l380 lab=vss}
C {capa.sym} 3600 120 0 0 {name=Cw_tn m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 90 0 0 {name=l381 lab=tn}
C {lab_pin.sym} 3600 150 0 0 {name=l382 lab=vss}
C {capa.sym} 3600 240 0 0 {name=Cw_vtop m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 210 0 0 {name=l383 lab=vtop}
C {lab_pin.sym} 3600 270 0 0 {name=l384 lab=vss}
C {capa.sym} 3600 360 0 0 {name=Cw_pb m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 330 0 0 {name=l385 lab=pb}
C {lab_pin.sym} 3600 390 0 0 {name=l386 lab=vss}
C {capa.sym} 3600 480 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 450 0 0 {name=l387 lab=enb}
C {lab_pin.sym} 3600 510 0 0 {name=l388 lab=vss}
C {capa.sym} 3600 600 0 0 {name=Cw_vf m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 570 0 0 {name=l389 lab=vf}
C {lab_pin.sym} 3600 630 0 0 {name=l390 lab=vss}
C {capa.sym} 3600 720 0 0 {name=Cw_pr m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 690 0 0 {name=l391 lab=pr}
C {lab_pin.sym} 3600 750 0 0 {name=l392 lab=vss}
C {capa.sym} 3600 840 0 0 {name=Cw_gp0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 810 0 0 {name=l393 lab=gp0}
C {lab_pin.sym} 3600 870 0 0 {name=l394 lab=vss}
C {capa.sym} 3600 960 0 0 {name=Cw_gn0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 930 0 0 {name=l395 lab=gn0}
C {lab_pin.sym} 3600 990 0 0 {name=l396 lab=vss}
C {capa.sym} 3600 1080 0 0 {name=Cw_gp1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1050 0 0 {name=l397 lab=gp1}
C {lab_pin.sym} 3600 1110 0 0 {name=l398 lab=vss}
C {capa.sym} 3600 1200 0 0 {name=Cw_gn1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1170 0 0 {name=l399 lab=gn1}
C {lab_pin.sym} 3600 1230 0 0 {name=l400 lab=vss}
C {capa.sym} 3600 1320 0 0 {name=Cw_gp2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1290 0 0 {name=l401 lab=gp2}
C {lab_pin.sym} 3600 1350 0 0 {name=l402 lab=vss}
C {capa.sym} 3600 1440 0 0 {name=Cw_gn2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1410 0 0 {name=l403 lab=gn2}
C {lab_pin.sym} 3600 1470 0 0 {name=l404 lab=vss}
C {capa.sym} 3600 1560 0 0 {name=Cw_gp3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1530 0 0 {name=l405 lab=gp3}
C {lab_pin.sym} 3600 1590 0 0 {name=l406 lab=vss}
C {capa.sym} 3600 1680 0 0 {name=Cw_gn3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1650 0 0 {name=l407 lab=gn3}
C {lab_pin.sym} 3600 1710 0 0 {name=l408 lab=vss}
C {capa.sym} 3600 1800 0 0 {name=Cw_gp4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1770 0 0 {name=l409 lab=gp4}
C {lab_pin.sym} 3600 1830 0 0 {name=l410 lab=vss}
C {capa.sym} 3600 1920 0 0 {name=Cw_gn4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 1890 0 0 {name=l411 lab=gn4}
C {lab_pin.sym} 3600 1950 0 0 {name=l412 lab=vss}
C {capa.sym} 3600 2040 0 0 {name=Cw_vg0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2010 0 0 {name=l413 lab=vg0}
C {lab_pin.sym} 3600 2070 0 0 {name=l414 lab=vss}
C {capa.sym} 3600 2160 0 0 {name=Cw_vg1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2130 0 0 {name=l415 lab=vg1}
C {lab_pin.sym} 3600 2190 0 0 {name=l416 lab=vss}
C {capa.sym} 3600 2280 0 0 {name=Cw_vg2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2250 0 0 {name=l417 lab=vg2}
C {lab_pin.sym} 3600 2310 0 0 {name=l418 lab=vss}
C {capa.sym} 3600 2400 0 0 {name=Cw_vg3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2370 0 0 {name=l419 lab=vg3}
C {lab_pin.sym} 3600 2430 0 0 {name=l420 lab=vss}
C {capa.sym} 3600 2520 0 0 {name=Cw_vg4 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2490 0 0 {name=l421 lab=vg4}
C {lab_pin.sym} 3600 2550 0 0 {name=l422 lab=vss}
C {capa.sym} 3600 2640 0 0 {name=Cw_xp0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2610 0 0 {name=l423 lab=xp0}
C {lab_pin.sym} 3600 2670 0 0 {name=l424 lab=vss}
C {capa.sym} 3600 2760 0 0 {name=Cw_xn0 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2730 0 0 {name=l425 lab=xn0}
C {lab_pin.sym} 3600 2790 0 0 {name=l426 lab=vss}
C {capa.sym} 3600 2880 0 0 {name=Cw_xp1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2850 0 0 {name=l427 lab=xp1}
C {lab_pin.sym} 3600 2910 0 0 {name=l428 lab=vss}
C {capa.sym} 3600 3000 0 0 {name=Cw_xn1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 2970 0 0 {name=l429 lab=xn1}
C {lab_pin.sym} 3600 3030 0 0 {name=l430 lab=vss}
C {capa.sym} 3600 3120 0 0 {name=Cw_xp2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3090 0 0 {name=l431 lab=xp2}
C {lab_pin.sym} 3600 3150 0 0 {name=l432 lab=vss}
C {capa.sym} 3600 3240 0 0 {name=Cw_xn2 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3210 0 0 {name=l433 lab=xn2}
C {lab_pin.sym} 3600 3270 0 0 {name=l434 lab=vss}
C {capa.sym} 3600 3360 0 0 {name=Cw_xp3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3330 0 0 {name=l435 lab=xp3}
C {lab_pin.sym} 3600 3390 0 0 {name=l436 lab=vss}
C {capa.sym} 3600 3480 0 0 {name=Cw_xn3 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3450 0 0 {name=l437 lab=xn3}
C {lab_pin.sym} 3600 3510 0 0 {name=l438 lab=vss}
C {capa.sym} 3600 3600 0 0 {name=Cw_s0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3570 0 0 {name=l439 lab=s0}
C {lab_pin.sym} 3600 3630 0 0 {name=l440 lab=vss}
C {capa.sym} 3600 3720 0 0 {name=Cw_s1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3690 0 0 {name=l441 lab=s1}
C {lab_pin.sym} 3600 3750 0 0 {name=l442 lab=vss}
C {capa.sym} 3600 3840 0 0 {name=Cw_s2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3810 0 0 {name=l443 lab=s2}
C {lab_pin.sym} 3600 3870 0 0 {name=l444 lab=vss}
C {capa.sym} 3600 3960 0 0 {name=Cw_s3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 3930 0 0 {name=l445 lab=s3}
C {lab_pin.sym} 3600 3990 0 0 {name=l446 lab=vss}
C {capa.sym} 3600 4080 0 0 {name=Cw_vbp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 4050 0 0 {name=l630 lab=vbp}
C {lab_pin.sym} 3600 4110 0 0 {name=l631 lab=vss}
C {capa.sym} 3600 4200 0 0 {name=Cw_vs m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 4170 0 0 {name=l632 lab=vs}
C {lab_pin.sym} 3600 4230 0 0 {name=l633 lab=vss}
C {capa.sym} 3600 4320 0 0 {name=Cw_gxp1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 4290 0 0 {name=l634 lab=gxp1}
C {lab_pin.sym} 3600 4350 0 0 {name=l635 lab=vss}
C {capa.sym} 3600 4440 0 0 {name=Cw_gxp2 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 3600 4410 0 0 {name=l636 lab=gxp2}
C {lab_pin.sym} 3600 4470 0 0 {name=l637 lab=vss}
T {PMOS BIAS AND N-WELL} 0 1260 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=Rw1 w=2e-6 l=4.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l43 lab=vreg}
C {lab_pin.sym} 0 1350 0 0 {name=l44 lab=vs}
T {650 Ohm over 8 kOhm: vs at 0.92 vreg less the replica's 200 uA, about 0.80 vreg in all at tt. The replica's current follows ib, so about 0.12 V of the drop moves with ib over process rather than with vreg.} 60 1310 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=Rw2 w=1e-6 l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l45 lab=vs}
C {lab_pin.sym} 0 1470 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=Cnw model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l47 lab=nw}
C {lab_pin.sym} 0 1590 0 0 {name=l48 lab=vss}
T {n-well decoupling} 60 1550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 1680 0 0 {name=Qwell model=pnpMPA spiceprefix=X w=400u l=0.3u m=1}
C {lab_pin.sym} 20 1710 0 0 {name=l491 lab=vss}
C {lab_pin.sym} -20 1680 0 0 {name=l492 lab=nw}
C {lab_pin.sym} 20 1650 0 0 {name=l493 lab=vtop}
T {the pair's p+ sources, n-well and substrate as the vertical PNP, with its emitter junction as the well's diode (reverse-biased now)} 60 1670 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rnw w=1e-6 l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l609 lab=vreg}
C {lab_pin.sym} 0 1830 0 0 {name=l610 lab=nw}
T {n-well on vreg, so no p+ diffusion of the pair is forward-biased} 60 1790 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=Cvs model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l611 lab=vs}
C {lab_pin.sym} 0 1950 0 0 {name=l612 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MPb l=0.13u w=1.6u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l613 lab=vs}
C {lab_pin.sym} -20 2040 0 0 {name=l614 lab=vbp}
C {lab_pin.sym} 20 2070 0 0 {name=l615 lab=vbp}
C {lab_pin.sym} 20 2040 0 0 {name=l616 lab=nw}
T {Replica of the pair at its current density (16 um at 200 uA against 200 um at 2.5 mA) with its source on vs. vbp then puts vtop within about 20 mV of vs at every corner, so the tail stays saturated whatever |Vtp| is.} 60 2030 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNb l=4u w=24u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l617 lab=vbp}
C {lab_pin.sym} -20 2160 0 0 {name=l618 lab=ib}
C {lab_pin.sym} 20 2190 0 0 {name=l619 lab=vss}
C {lab_pin.sym} 20 2160 0 0 {name=l620 lab=vss}
T {200 uA replica sink, ten times the first one, so that MPb's lower 1/gm and Rxp settle the gates on Cxp in about 20 ns against 190 ns} 60 2150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=Cbp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l621 lab=vbp}
C {lab_pin.sym} 0 2310 0 0 {name=l622 lab=vss}
T {vbp decoupling} 60 2270 0 0 0 0.2 0.2 {}
