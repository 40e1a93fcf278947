v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=vref}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ib_reg}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ib_regd}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ib_vco}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ib_div1}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ib_div2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ib_c2c}
C {opin.sym} -400 -220 0 0 {name=p10 lab=ib_cp}
C {opin.sym} -400 -200 0 0 {name=p11 lab=ib_win}
C {opin.sym} -400 -180 0 0 {name=p12 lab=ib_drv}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=nsrc}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {K = 4} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=nsrc}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
T {PTAT share, 9 uA} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M3 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M4 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
T {pbias diode} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Ma l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 lab=va}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=vb}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vss}
T {Vgs across R2} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=Mb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l23 lab=pc}
C {lab_pin.sym} 1540 0 0 0 {name=l24 lab=va}
C {lab_pin.sym} 1580 30 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R2 w=0.5e-6 l=73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
T {CTAT share, 11 uA} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mc1 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 lab=pc}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=vdd}
T {pc diode} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=Mc2 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=va}
C {lab_pin.sym} 240 200 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 280 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=Mp0 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l37 lab=ib_reg}
C {lab_pin.sym} 500 200 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l40 lab=vdd}
T {low Vdsat for 0.9 V loads} 560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=Mc3 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=ib_reg}
C {lab_pin.sym} 760 200 0 0 {name=l42 lab=pc}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l44 lab=vdd}
T {Each output adds a PTAT and a CTAT copy, so their drifts over process and temperature largely cancel.} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=Mp1 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l45 lab=ib_regd}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1060 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=Mc4 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l49 lab=ib_regd}
C {lab_pin.sym} 1280 200 0 0 {name=l50 lab=pc}
C {lab_pin.sym} 1320 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=Mp2 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l53 lab=ib_vco}
C {lab_pin.sym} 1540 200 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 1580 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=Mc5 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l57 lab=ib_vco}
C {lab_pin.sym} 1800 200 0 0 {name=l58 lab=pc}
C {lab_pin.sym} 1840 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1840 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mp3 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l61 lab=ib_div1}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=Mc6 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l65 lab=ib_div1}
C {lab_pin.sym} 240 400 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 280 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=Mp4 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l69 lab=ib_div2}
C {lab_pin.sym} 500 400 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 540 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=Mc7 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 430 0 0 {name=l73 lab=ib_div2}
C {lab_pin.sym} 760 400 0 0 {name=l74 lab=pc}
C {lab_pin.sym} 800 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=Mp5 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l77 lab=ib_c2c}
C {lab_pin.sym} 1020 400 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 1060 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=Mc8 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l81 lab=ib_c2c}
C {lab_pin.sym} 1280 400 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 1320 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mp7 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=ib_win}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 20 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=Mc10 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l97 lab=ib_win}
C {lab_pin.sym} 240 600 0 0 {name=l98 lab=pc}
C {lab_pin.sym} 280 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=Mp8 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l101 lab=ib_drv}
C {lab_pin.sym} 500 600 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 540 570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=Mc11 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l105 lab=ib_drv}
C {lab_pin.sym} 760 600 0 0 {name=l106 lab=pc}
C {lab_pin.sym} 800 570 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 1020 600 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1060 570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l112 lab=vdd}
T {enable inverter} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Mi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 1280 600 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1320 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=Moff1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l117 lab=pbias}
C {lab_pin.sym} 1540 600 0 0 {name=l118 lab=en}
C {lab_pin.sym} 1580 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l120 lab=vdd}
T {disable pulls both gates high} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=Moff2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l121 lab=pc}
C {lab_pin.sym} 1800 600 0 0 {name=l122 lab=en}
C {lab_pin.sym} 1840 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Moff3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} -20 800 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 20 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=Moff4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l129 lab=va}
C {lab_pin.sym} 240 800 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 280 830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=Mk1 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l133 lab=kick}
C {lab_pin.sym} 500 800 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 540 770 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l136 lab=vdd}
T {weak pull-up, below 1 uA} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=Mk2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l137 lab=kick}
C {lab_pin.sym} 760 800 0 0 {name=l138 lab=nbias}
C {lab_pin.sym} 800 830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l140 lab=vss}
T {releases kick when running} 820 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=Mk3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l141 lab=kick}
C {lab_pin.sym} 1020 800 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 1060 830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=Mk4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l145 lab=pbias}
C {lab_pin.sym} 1280 800 0 0 {name=l146 lab=kick}
C {lab_pin.sym} 1320 830 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l148 lab=vss}
T {start-up pull-down} 1340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=Mk5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 0 {name=l149 lab=kickc}
C {lab_pin.sym} 1540 800 0 0 {name=l150 lab=enb}
C {lab_pin.sym} 1580 770 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 800 0 0 {name=Mk6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 0 {name=l153 lab=kickc}
C {lab_pin.sym} 1800 800 0 0 {name=l154 lab=va}
C {lab_pin.sym} 1840 830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1840 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mk7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=kickc}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=enb}
C {lab_pin.sym} 20 1030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=Mk8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l161 lab=pc}
C {lab_pin.sym} 240 1000 0 0 {name=l162 lab=kickc}
C {lab_pin.sym} 280 1030 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l164 lab=vss}
T {start-up of the CTAT loop} 300 1040 0 0 0.2 0.2 {}
C {capa.sym} 520 1000 0 0 {name=Cw_pbias m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 970 0 0 {name=l165 lab=pbias}
C {lab_pin.sym} 520 1030 0 0 {name=l166 lab=vss}
C {capa.sym} 780 1000 0 0 {name=Cw_pc m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 970 0 0 {name=l167 lab=pc}
C {lab_pin.sym} 780 1030 0 0 {name=l168 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cw_nbias m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 970 0 0 {name=l169 lab=nbias}
C {lab_pin.sym} 1040 1030 0 0 {name=l170 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=Cw_nsrc m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 970 0 0 {name=l171 lab=nsrc}
C {lab_pin.sym} 1300 1030 0 0 {name=l172 lab=vss}
C {capa.sym} 1560 1000 0 0 {name=Cw_va m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 970 0 0 {name=l173 lab=va}
C {lab_pin.sym} 1560 1030 0 0 {name=l174 lab=vss}
C {capa.sym} 1820 1000 0 0 {name=Cw_vb m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1820 970 0 0 {name=l175 lab=vb}
C {lab_pin.sym} 1820 1030 0 0 {name=l176 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw_kick m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l177 lab=kick}
C {lab_pin.sym} 0 1230 0 0 {name=l178 lab=vss}
C {capa.sym} 260 1200 0 0 {name=Cw_kickc m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1170 0 0 {name=l179 lab=kickc}
C {lab_pin.sym} 260 1230 0 0 {name=l180 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1170 0 0 {name=l181 lab=enb}
C {lab_pin.sym} 520 1230 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mv_tail l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l184 lab=pbias}
C {lab_pin.sym} 20 1430 0 0 {name=l185 lab=vt}
C {lab_pin.sym} 20 1400 0 0 {name=l186 lab=vdd}
T {9 uA tail from pbias} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=Mv_a l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l187 lab=vt}
C {lab_pin.sym} 280 1400 0 0 {name=l188 lab=vr}
C {lab_pin.sym} 320 1430 0 0 {name=l189 lab=vn}
C {lab_pin.sym} 320 1400 0 0 {name=l190 lab=vdd}
T {PMOS pair for vref at 0.5 V; vr on the diode side} 280 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Mv_b l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l191 lab=vt}
C {lab_pin.sym} 580 1400 0 0 {name=l192 lab=vref}
C {lab_pin.sym} 620 1430 0 0 {name=l193 lab=pcp}
C {lab_pin.sym} 620 1400 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=Mv_nd l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l195 lab=vn}
C {lab_pin.sym} 880 1400 0 0 {name=l196 lab=vn}
C {lab_pin.sym} 920 1430 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l198 lab=vss}
T {l = 8 um sets vn near pcp against systematic offset} 880 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=Mv_no l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l199 lab=pcp}
C {lab_pin.sym} 1180 1400 0 0 {name=l200 lab=vn}
C {lab_pin.sym} 1220 1430 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=Mr l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l204 lab=pcp}
C {lab_pin.sym} 1520 1430 0 0 {name=l205 lab=vr}
C {lab_pin.sym} 1520 1400 0 0 {name=l206 lab=vdd}
T {carries vref / Rcp} 1480 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=Rcp w=1e-6 l=96.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l207 lab=vr}
C {lab_pin.sym} 1800 1430 0 0 {name=l208 lab=vss}
T {25 kOhm, rppd 1 um wide as the filter R, so Icp x R follows vref alone} 1780 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=Mo l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2080 1400 0 0 {name=l210 lab=pcp}
C {lab_pin.sym} 2120 1430 0 0 {name=l211 lab=ib_cp}
C {lab_pin.sym} 2120 1400 0 0 {name=l212 lab=vdd}
T {ib_cp, a copy of Mr} 2080 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Ccp model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 0 1630 0 0 {name=l214 lab=pcp}
T {0.5 pF, dominant pole of the vref loop} -20 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=Moff5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 280 1600 0 0 {name=l216 lab=en}
C {lab_pin.sym} 320 1630 0 0 {name=l217 lab=pcp}
C {lab_pin.sym} 320 1600 0 0 {name=l218 lab=vdd}
T {pcp to vdd while en is low} 280 1645 0 0 0.2 0.2 {}
C {capa.sym} 600 1600 0 0 {name=Cw_pcp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1570 0 0 {name=l219 lab=pcp}
C {lab_pin.sym} 600 1630 0 0 {name=l220 lab=vss}
C {capa.sym} 900 1600 0 0 {name=Cw_vr m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1570 0 0 {name=l221 lab=vr}
C {lab_pin.sym} 900 1630 0 0 {name=l222 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=Cw_vt m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1570 0 0 {name=l223 lab=vt}
C {lab_pin.sym} 1200 1630 0 0 {name=l224 lab=vss}
C {capa.sym} 1500 1600 0 0 {name=Cw_vn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 1570 0 0 {name=l225 lab=vn}
C {lab_pin.sym} 1500 1630 0 0 {name=l226 lab=vss}
