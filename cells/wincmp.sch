v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -320 0 0 {name=p4 lab=ib}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=vreg}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=win_sel}
C {opin.sym} -600 -240 0 0 {name=p8 lab=hi}
C {opin.sym} -600 -220 0 0 {name=p9 lab=lo}
C {opin.sym} -600 -200 0 0 {name=p10 lab=vmid}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=16.615e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t22d}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {10 kOhm ladder on vreg, so vmid sees 2.5 kOhm and presets the filter in under 1 us} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=4e-6 l=0.661e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=t22u}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=t22d}
T {6 mV hysteresis pair} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=2e-6 l=12.490e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=t39d}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=t22u}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R4 w=4e-6 l=0.661e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=t39u}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=t39d}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R5 w=2e-6 l=9.611e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=vmid}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=t39u}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R6 w=2e-6 l=9.611e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=t65d}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vmid}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R7 w=4e-6 l=0.661e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=t65u}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=t65d}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R8 w=2e-6 l=17.160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 lab=t88d}
C {lab_pin.sym} 2100 30 0 0 {name=l16 lab=t65u}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R9 w=4e-6 l=0.661e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=t88u}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=t88d}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R10 w=2e-6 l=8.833e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=vreg}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=t88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MB1 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {5 uA a unit} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=en_n}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB3 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=ntail}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MB4 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MB5 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 1780 200 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1820 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 2080 200 0 0 {name=l42 lab=en}
C {lab_pin.sym} 2120 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2120 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB7 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=ptail}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l49 lab=sel_n}
C {lab_pin.sym} 280 400 0 0 {name=l50 lab=win_sel}
C {lab_pin.sym} 320 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l53 lab=sel_n}
C {lab_pin.sym} 580 400 0 0 {name=l54 lab=win_sel}
C {lab_pin.sym} 620 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l57 lab=en_n}
C {lab_pin.sym} 880 400 0 0 {name=l58 lab=en}
C {lab_pin.sym} 920 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=en_n}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=en}
C {lab_pin.sym} 1220 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=hi_up}
C {lab_pin.sym} 1480 400 0 0 {name=l66 lab=sel_n}
C {lab_pin.sym} 1520 430 0 0 {name=l67 lab=t88u}
C {lab_pin.sym} 1520 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MS1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l69 lab=hi_up}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=win_sel}
C {lab_pin.sym} 1820 370 0 0 {name=l71 lab=t88u}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l73 lab=hi_up}
C {lab_pin.sym} 2080 400 0 0 {name=l74 lab=win_sel}
C {lab_pin.sym} 2120 430 0 0 {name=l75 lab=t65u}
C {lab_pin.sym} 2120 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l77 lab=hi_up}
C {lab_pin.sym} -20 600 0 0 {name=l78 lab=sel_n}
C {lab_pin.sym} 20 570 0 0 {name=l79 lab=t65u}
C {lab_pin.sym} 20 600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l81 lab=hi_dn}
C {lab_pin.sym} 280 600 0 0 {name=l82 lab=sel_n}
C {lab_pin.sym} 320 630 0 0 {name=l83 lab=t88d}
C {lab_pin.sym} 320 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MS3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l85 lab=hi_dn}
C {lab_pin.sym} 580 600 0 0 {name=l86 lab=win_sel}
C {lab_pin.sym} 620 570 0 0 {name=l87 lab=t88d}
C {lab_pin.sym} 620 600 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MS4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l89 lab=hi_dn}
C {lab_pin.sym} 880 600 0 0 {name=l90 lab=win_sel}
C {lab_pin.sym} 920 630 0 0 {name=l91 lab=t65d}
C {lab_pin.sym} 920 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MS4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l93 lab=hi_dn}
C {lab_pin.sym} 1180 600 0 0 {name=l94 lab=sel_n}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=t65d}
C {lab_pin.sym} 1220 600 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MS5N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l97 lab=thr_hi}
C {lab_pin.sym} 1480 600 0 0 {name=l98 lab=hf}
C {lab_pin.sym} 1520 630 0 0 {name=l99 lab=hi_up}
C {lab_pin.sym} 1520 600 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MS5P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l101 lab=thr_hi}
C {lab_pin.sym} 1780 600 0 0 {name=l102 lab=he}
C {lab_pin.sym} 1820 570 0 0 {name=l103 lab=hi_up}
C {lab_pin.sym} 1820 600 0 0 {name=l104 lab=vdd}
T {Each comparator switches its own threshold to the far tap of its pair. The hysteresis is then set by the ladder and not by the devices.} 1840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l105 lab=thr_hi}
C {lab_pin.sym} 2080 600 0 0 {name=l106 lab=he}
C {lab_pin.sym} 2120 630 0 0 {name=l107 lab=hi_dn}
C {lab_pin.sym} 2120 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MS6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l109 lab=thr_hi}
C {lab_pin.sym} -20 800 0 0 {name=l110 lab=hf}
C {lab_pin.sym} 20 770 0 0 {name=l111 lab=hi_dn}
C {lab_pin.sym} 20 800 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MS7N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l113 lab=lo_up}
C {lab_pin.sym} 280 800 0 0 {name=l114 lab=sel_n}
C {lab_pin.sym} 320 830 0 0 {name=l115 lab=t22u}
C {lab_pin.sym} 320 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MS7P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l117 lab=lo_up}
C {lab_pin.sym} 580 800 0 0 {name=l118 lab=win_sel}
C {lab_pin.sym} 620 770 0 0 {name=l119 lab=t22u}
C {lab_pin.sym} 620 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MS8N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l121 lab=lo_up}
C {lab_pin.sym} 880 800 0 0 {name=l122 lab=win_sel}
C {lab_pin.sym} 920 830 0 0 {name=l123 lab=t39u}
C {lab_pin.sym} 920 800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MS8P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l125 lab=lo_up}
C {lab_pin.sym} 1180 800 0 0 {name=l126 lab=sel_n}
C {lab_pin.sym} 1220 770 0 0 {name=l127 lab=t39u}
C {lab_pin.sym} 1220 800 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MS9N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l129 lab=lo_dn}
C {lab_pin.sym} 1480 800 0 0 {name=l130 lab=sel_n}
C {lab_pin.sym} 1520 830 0 0 {name=l131 lab=t22d}
C {lab_pin.sym} 1520 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MS9P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 830 0 0 {name=l133 lab=lo_dn}
C {lab_pin.sym} 1780 800 0 0 {name=l134 lab=win_sel}
C {lab_pin.sym} 1820 770 0 0 {name=l135 lab=t22d}
C {lab_pin.sym} 1820 800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MS10N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l137 lab=lo_dn}
C {lab_pin.sym} 2080 800 0 0 {name=l138 lab=win_sel}
C {lab_pin.sym} 2120 830 0 0 {name=l139 lab=t39d}
C {lab_pin.sym} 2120 800 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MS10P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l141 lab=lo_dn}
C {lab_pin.sym} -20 1000 0 0 {name=l142 lab=sel_n}
C {lab_pin.sym} 20 970 0 0 {name=l143 lab=t39d}
C {lab_pin.sym} 20 1000 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MS11N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l145 lab=thr_lo}
C {lab_pin.sym} 280 1000 0 0 {name=l146 lab=le}
C {lab_pin.sym} 320 1030 0 0 {name=l147 lab=lo_dn}
C {lab_pin.sym} 320 1000 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MS11P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l149 lab=thr_lo}
C {lab_pin.sym} 580 1000 0 0 {name=l150 lab=lg}
C {lab_pin.sym} 620 970 0 0 {name=l151 lab=lo_dn}
C {lab_pin.sym} 620 1000 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MS12N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l153 lab=thr_lo}
C {lab_pin.sym} 880 1000 0 0 {name=l154 lab=lg}
C {lab_pin.sym} 920 1030 0 0 {name=l155 lab=lo_up}
C {lab_pin.sym} 920 1000 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MS12P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l157 lab=thr_lo}
C {lab_pin.sym} 1180 1000 0 0 {name=l158 lab=le}
C {lab_pin.sym} 1220 970 0 0 {name=l159 lab=lo_up}
C {lab_pin.sym} 1220 1000 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MH1 l=0.7u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l161 lab=ha}
C {lab_pin.sym} 1480 1000 0 0 {name=l162 lab=vctrl}
C {lab_pin.sym} 1520 1030 0 0 {name=l163 lab=ntail}
C {lab_pin.sym} 1520 1000 0 0 {name=l164 lab=vss}
T {NMOS pair for 0.65 and 0.88 V} 1540 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MH2 l=0.7u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l165 lab=hb}
C {lab_pin.sym} 1780 1000 0 0 {name=l166 lab=thr_hi}
C {lab_pin.sym} 1820 1030 0 0 {name=l167 lab=ntail}
C {lab_pin.sym} 1820 1000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MH3 l=1.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l169 lab=ha}
C {lab_pin.sym} 2080 1000 0 0 {name=l170 lab=ha}
C {lab_pin.sym} 2120 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MH4 l=1.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l173 lab=hb}
C {lab_pin.sym} -20 1200 0 0 {name=l174 lab=hb}
C {lab_pin.sym} 20 1170 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MH5 l=1.5u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l177 lab=ha}
C {lab_pin.sym} 280 1200 0 0 {name=l178 lab=hb}
C {lab_pin.sym} 320 1170 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l180 lab=vdd}
T {Cross pair at 0.75 of the diode load. It raises the gain but stays short of latching.} 340 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MH6 l=1.5u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l181 lab=hb}
C {lab_pin.sym} 580 1200 0 0 {name=l182 lab=ha}
C {lab_pin.sym} 620 1170 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MH7 l=1.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l185 lab=hc}
C {lab_pin.sym} 880 1200 0 0 {name=l186 lab=ha}
C {lab_pin.sym} 920 1170 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MH8 l=1.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l189 lab=hd}
C {lab_pin.sym} 1180 1200 0 0 {name=l190 lab=hb}
C {lab_pin.sym} 1220 1170 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MH9 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l193 lab=hc}
C {lab_pin.sym} 1480 1200 0 0 {name=l194 lab=hc}
C {lab_pin.sym} 1520 1230 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MH10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l197 lab=hd}
C {lab_pin.sym} 1780 1200 0 0 {name=l198 lab=hc}
C {lab_pin.sym} 1820 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MH11N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l201 lab=he}
C {lab_pin.sym} 2080 1200 0 0 {name=l202 lab=hd}
C {lab_pin.sym} 2120 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MH11P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l205 lab=he}
C {lab_pin.sym} -20 1400 0 0 {name=l206 lab=hd}
C {lab_pin.sym} 20 1370 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=MH12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l209 lab=hf}
C {lab_pin.sym} 280 1400 0 0 {name=l210 lab=he}
C {lab_pin.sym} 320 1430 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MH12P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l213 lab=hf}
C {lab_pin.sym} 580 1400 0 0 {name=l214 lab=he}
C {lab_pin.sym} 620 1370 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MH13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l217 lab=hi}
C {lab_pin.sym} 880 1400 0 0 {name=l218 lab=hf}
C {lab_pin.sym} 920 1370 0 0 {name=l219 lab=hg}
C {lab_pin.sym} 920 1400 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MH14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l221 lab=hg}
C {lab_pin.sym} 1180 1400 0 0 {name=l222 lab=en_n}
C {lab_pin.sym} 1220 1370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1220 1400 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MH15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l225 lab=hi}
C {lab_pin.sym} 1480 1400 0 0 {name=l226 lab=hf}
C {lab_pin.sym} 1520 1430 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1400 0 0 {name=MH16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l229 lab=hi}
C {lab_pin.sym} 1780 1400 0 0 {name=l230 lab=en_n}
C {lab_pin.sym} 1820 1430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1820 1400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=ML1 l=0.7u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1430 0 0 {name=l233 lab=la}
C {lab_pin.sym} 2080 1400 0 0 {name=l234 lab=vctrl}
C {lab_pin.sym} 2120 1370 0 0 {name=l235 lab=ptail}
C {lab_pin.sym} 2120 1400 0 0 {name=l236 lab=ptail}
T {PMOS pair for 0.22 and 0.39 V} 2140 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ML2 l=0.7u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l237 lab=lb}
C {lab_pin.sym} -20 1600 0 0 {name=l238 lab=thr_lo}
C {lab_pin.sym} 20 1570 0 0 {name=l239 lab=ptail}
C {lab_pin.sym} 20 1600 0 0 {name=l240 lab=ptail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=ML3 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l241 lab=la}
C {lab_pin.sym} 280 1600 0 0 {name=l242 lab=la}
C {lab_pin.sym} 320 1630 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=ML4 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l245 lab=lb}
C {lab_pin.sym} 580 1600 0 0 {name=l246 lab=lb}
C {lab_pin.sym} 620 1630 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=ML5 l=1.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l249 lab=la}
C {lab_pin.sym} 880 1600 0 0 {name=l250 lab=lb}
C {lab_pin.sym} 920 1630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=ML6 l=1.5u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l253 lab=lb}
C {lab_pin.sym} 1180 1600 0 0 {name=l254 lab=la}
C {lab_pin.sym} 1220 1630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=ML7 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l257 lab=lc}
C {lab_pin.sym} 1480 1600 0 0 {name=l258 lab=la}
C {lab_pin.sym} 1520 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=ML8 l=1.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l261 lab=ld}
C {lab_pin.sym} 1780 1600 0 0 {name=l262 lab=lb}
C {lab_pin.sym} 1820 1630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=ML9 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l265 lab=lc}
C {lab_pin.sym} 2080 1600 0 0 {name=l266 lab=lc}
C {lab_pin.sym} 2120 1570 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 2120 1600 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=ML10 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l269 lab=ld}
C {lab_pin.sym} -20 1800 0 0 {name=l270 lab=lc}
C {lab_pin.sym} 20 1770 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=ML11N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l273 lab=le}
C {lab_pin.sym} 280 1800 0 0 {name=l274 lab=ld}
C {lab_pin.sym} 320 1830 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=ML11P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l277 lab=le}
C {lab_pin.sym} 580 1800 0 0 {name=l278 lab=ld}
C {lab_pin.sym} 620 1770 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=ML12N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l281 lab=lg}
C {lab_pin.sym} 880 1800 0 0 {name=l282 lab=le}
C {lab_pin.sym} 920 1830 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=ML12P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l285 lab=lg}
C {lab_pin.sym} 1180 1800 0 0 {name=l286 lab=le}
C {lab_pin.sym} 1220 1770 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1220 1800 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=ML13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l289 lab=lo}
C {lab_pin.sym} 1480 1800 0 0 {name=l290 lab=le}
C {lab_pin.sym} 1520 1770 0 0 {name=l291 lab=lh}
C {lab_pin.sym} 1520 1800 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=ML14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l293 lab=lh}
C {lab_pin.sym} 1780 1800 0 0 {name=l294 lab=en_n}
C {lab_pin.sym} 1820 1770 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=ML15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l297 lab=lo}
C {lab_pin.sym} 2080 1800 0 0 {name=l298 lab=le}
C {lab_pin.sym} 2120 1830 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=ML16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l301 lab=lo}
C {lab_pin.sym} -20 2000 0 0 {name=l302 lab=en_n}
C {lab_pin.sym} 20 2030 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l304 lab=vss}
C {capa.sym} 300 2000 0 0 {name=Cw_t22d m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1970 0 0 {name=l305 lab=t22d}
C {lab_pin.sym} 300 2030 0 0 {name=l306 lab=vss}
C {capa.sym} 600 2000 0 0 {name=Cw_t22u m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1970 0 0 {name=l307 lab=t22u}
C {lab_pin.sym} 600 2030 0 0 {name=l308 lab=vss}
C {capa.sym} 900 2000 0 0 {name=Cw_t39d m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 1970 0 0 {name=l309 lab=t39d}
C {lab_pin.sym} 900 2030 0 0 {name=l310 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=Cw_t39u m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1970 0 0 {name=l311 lab=t39u}
C {lab_pin.sym} 1200 2030 0 0 {name=l312 lab=vss}
C {capa.sym} 1500 2000 0 0 {name=Cw_t65d m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 1970 0 0 {name=l313 lab=t65d}
C {lab_pin.sym} 1500 2030 0 0 {name=l314 lab=vss}
C {capa.sym} 1800 2000 0 0 {name=Cw_t65u m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1970 0 0 {name=l315 lab=t65u}
C {lab_pin.sym} 1800 2030 0 0 {name=l316 lab=vss}
C {capa.sym} 2100 2000 0 0 {name=Cw_t88d m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 1970 0 0 {name=l317 lab=t88d}
C {lab_pin.sym} 2100 2030 0 0 {name=l318 lab=vss}
C {capa.sym} 0 2200 0 0 {name=Cw_t88u m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2170 0 0 {name=l319 lab=t88u}
C {lab_pin.sym} 0 2230 0 0 {name=l320 lab=vss}
C {capa.sym} 300 2200 0 0 {name=Cw_hi_up m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2170 0 0 {name=l321 lab=hi_up}
C {lab_pin.sym} 300 2230 0 0 {name=l322 lab=vss}
C {capa.sym} 600 2200 0 0 {name=Cw_hi_dn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 2170 0 0 {name=l323 lab=hi_dn}
C {lab_pin.sym} 600 2230 0 0 {name=l324 lab=vss}
C {capa.sym} 900 2200 0 0 {name=Cw_lo_up m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 2170 0 0 {name=l325 lab=lo_up}
C {lab_pin.sym} 900 2230 0 0 {name=l326 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=Cw_lo_dn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2170 0 0 {name=l327 lab=lo_dn}
C {lab_pin.sym} 1200 2230 0 0 {name=l328 lab=vss}
C {capa.sym} 1500 2200 0 0 {name=Cw_thr_hi m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 2170 0 0 {name=l329 lab=thr_hi}
C {lab_pin.sym} 1500 2230 0 0 {name=l330 lab=vss}
C {capa.sym} 1800 2200 0 0 {name=Cw_thr_lo m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 2170 0 0 {name=l331 lab=thr_lo}
C {lab_pin.sym} 1800 2230 0 0 {name=l332 lab=vss}
C {capa.sym} 2100 2200 0 0 {name=Cw_ntail m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 2170 0 0 {name=l333 lab=ntail}
C {lab_pin.sym} 2100 2230 0 0 {name=l334 lab=vss}
C {capa.sym} 0 2400 0 0 {name=Cw_ptail m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2370 0 0 {name=l335 lab=ptail}
C {lab_pin.sym} 0 2430 0 0 {name=l336 lab=vss}
C {capa.sym} 300 2400 0 0 {name=Cw_pbias m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2370 0 0 {name=l337 lab=pbias}
C {lab_pin.sym} 300 2430 0 0 {name=l338 lab=vss}
C {capa.sym} 600 2400 0 0 {name=Cw_ha m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 2370 0 0 {name=l339 lab=ha}
C {lab_pin.sym} 600 2430 0 0 {name=l340 lab=vss}
C {capa.sym} 900 2400 0 0 {name=Cw_hb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 2370 0 0 {name=l341 lab=hb}
C {lab_pin.sym} 900 2430 0 0 {name=l342 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=Cw_hc m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2370 0 0 {name=l343 lab=hc}
C {lab_pin.sym} 1200 2430 0 0 {name=l344 lab=vss}
C {capa.sym} 1500 2400 0 0 {name=Cw_hd m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 2370 0 0 {name=l345 lab=hd}
C {lab_pin.sym} 1500 2430 0 0 {name=l346 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=Cw_he m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 2370 0 0 {name=l347 lab=he}
C {lab_pin.sym} 1800 2430 0 0 {name=l348 lab=vss}
C {capa.sym} 2100 2400 0 0 {name=Cw_hf m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 2370 0 0 {name=l349 lab=hf}
C {lab_pin.sym} 2100 2430 0 0 {name=l350 lab=vss}
C {capa.sym} 0 2600 0 0 {name=Cw_hg m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2570 0 0 {name=l351 lab=hg}
C {lab_pin.sym} 0 2630 0 0 {name=l352 lab=vss}
C {capa.sym} 300 2600 0 0 {name=Cw_la m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2570 0 0 {name=l353 lab=la}
C {lab_pin.sym} 300 2630 0 0 {name=l354 lab=vss}
C {capa.sym} 600 2600 0 0 {name=Cw_lb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 2570 0 0 {name=l355 lab=lb}
C {lab_pin.sym} 600 2630 0 0 {name=l356 lab=vss}
C {capa.sym} 900 2600 0 0 {name=Cw_lc m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 2570 0 0 {name=l357 lab=lc}
C {lab_pin.sym} 900 2630 0 0 {name=l358 lab=vss}
C {capa.sym} 1200 2600 0 0 {name=Cw_ld m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2570 0 0 {name=l359 lab=ld}
C {lab_pin.sym} 1200 2630 0 0 {name=l360 lab=vss}
C {capa.sym} 1500 2600 0 0 {name=Cw_le m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 2570 0 0 {name=l361 lab=le}
C {lab_pin.sym} 1500 2630 0 0 {name=l362 lab=vss}
C {capa.sym} 1800 2600 0 0 {name=Cw_lg m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 2570 0 0 {name=l363 lab=lg}
C {lab_pin.sym} 1800 2630 0 0 {name=l364 lab=vss}
C {capa.sym} 2100 2600 0 0 {name=Cw_lh m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 2570 0 0 {name=l365 lab=lh}
C {lab_pin.sym} 2100 2630 0 0 {name=l366 lab=vss}
C {capa.sym} 0 2800 0 0 {name=Cw_sel_n m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2770 0 0 {name=l367 lab=sel_n}
C {lab_pin.sym} 0 2830 0 0 {name=l368 lab=vss}
C {capa.sym} 300 2800 0 0 {name=Cw_en_n m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2770 0 0 {name=l369 lab=en_n}
C {lab_pin.sym} 300 2830 0 0 {name=l370 lab=vss}
