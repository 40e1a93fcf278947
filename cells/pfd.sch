v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=up}
C {opin.sym} -400 -300 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p8 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref_pull l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ref_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {level shifter} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mref_pass l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ref_h}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {off at 1.0 V input} 280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mref_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=ref_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ref_h}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {weak latch} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mref_hold2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=ref_h}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 0 0 0 {name=xref_clk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 0 0 0 {name=l17 lab=ref_n}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=ref_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mfb_pull l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=fb_n}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=fb}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {level shifter} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=Mfb_pass l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=fb_h}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=fb}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
T {off at 1.0 V input} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mfb_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=fb_n}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=fb_h}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {weak latch} 2080 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mfb_hold2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=fb_h}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=fb_n}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 200 0 0 {name=xfb_clk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 200 0 0 {name=l35 lab=fb_n}
C {lab_pin.sym} 340 200 0 0 {name=l36 lab=fb_ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mup_rst1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=up_rm}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=upb}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vdd}
T {Reset pulls qb up from the final outputs, sized to win over the set stack before x has fallen.} 580 245 0 0 0.2 0.2 {}
T {armed while clock low} 880 245 0 0 0.2 0.2 {}
T {x discharged once up and dn are both high} 1180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mup_arm l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=up_x}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=ref_ck}
C {lab_pin.sym} 920 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mup_disarm l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l45 lab=up_x}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1220 230 0 0 {name=l47 lab=up_r}
C {lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mup_pre l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l49 lab=up_qb}
C {lab_pin.sym} 1480 200 0 0 {name=l50 lab=ref_ck}
C {lab_pin.sym} 1520 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mup_set1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=up_qb}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=ref_ck}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=up_m}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
T {sets on rising clock} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=Mup_set2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l57 lab=up_m}
C {lab_pin.sym} 2080 200 0 0 {name=l58 lab=up_x}
C {lab_pin.sym} 2120 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mup_clear l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l61 lab=up_qb}
C {lab_pin.sym} -20 400 0 0 {name=l62 lab=up_x}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mup_keep1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l65 lab=up_x}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=ref_ck}
C {lab_pin.sym} 320 430 0 0 {name=l67 lab=up_k}
C {lab_pin.sym} 320 400 0 0 {name=l68 lab=vss}
T {Weak keeper holds x low after a reset while the clock is still high.} 280 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mup_keep2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l69 lab=up_k}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=up_qb}
C {lab_pin.sym} 620 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mdn_rst1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l73 lab=dn_rm}
C {lab_pin.sym} 880 400 0 0 {name=l74 lab=dnb}
C {lab_pin.sym} 920 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l76 lab=vdd}
T {Reset pulls qb up from the final outputs, sized to win over the set stack before x has fallen.} 880 445 0 0 0.2 0.2 {}
T {armed while clock low} 1180 445 0 0 0.2 0.2 {}
T {x discharged once up and dn are both high} 1480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mdn_arm l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l77 lab=dn_x}
C {lab_pin.sym} 1180 400 0 0 {name=l78 lab=fb_ck}
C {lab_pin.sym} 1220 370 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mdn_disarm l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l81 lab=dn_x}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=up}
C {lab_pin.sym} 1520 430 0 0 {name=l83 lab=dn_r}
C {lab_pin.sym} 1520 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mdn_pre l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l85 lab=dn_qb}
C {lab_pin.sym} 1780 400 0 0 {name=l86 lab=fb_ck}
C {lab_pin.sym} 1820 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Mdn_set1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l89 lab=dn_qb}
C {lab_pin.sym} 2080 400 0 0 {name=l90 lab=fb_ck}
C {lab_pin.sym} 2120 430 0 0 {name=l91 lab=dn_m}
C {lab_pin.sym} 2120 400 0 0 {name=l92 lab=vss}
T {sets on rising clock} 2080 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mdn_set2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l93 lab=dn_m}
C {lab_pin.sym} -20 600 0 0 {name=l94 lab=dn_x}
C {lab_pin.sym} 20 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mdn_clear l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l97 lab=dn_qb}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=dn_x}
C {lab_pin.sym} 320 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mdn_keep1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l101 lab=dn_x}
C {lab_pin.sym} 580 600 0 0 {name=l102 lab=fb_ck}
C {lab_pin.sym} 620 630 0 0 {name=l103 lab=dn_k}
C {lab_pin.sym} 620 600 0 0 {name=l104 lab=vss}
T {Weak keeper holds x low after a reset while the clock is still high.} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mdn_keep2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l105 lab=dn_k}
C {lab_pin.sym} 880 600 0 0 {name=l106 lab=dn_qb}
C {lab_pin.sym} 920 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mup_rst2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l109 lab=up_qb}
C {lab_pin.sym} 1180 600 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 1220 570 0 0 {name=l111 lab=up_rm}
C {lab_pin.sym} 1220 600 0 0 {name=l112 lab=vdd}
T {second device of each reset stack} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mdn_rst2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l113 lab=dn_qb}
C {lab_pin.sym} 1480 600 0 0 {name=l114 lab=upb}
C {lab_pin.sym} 1520 570 0 0 {name=l115 lab=dn_rm}
C {lab_pin.sym} 1520 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=Mup_disarm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l117 lab=up_r}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=up}
C {lab_pin.sym} 1820 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Mdn_disarm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l121 lab=dn_r}
C {lab_pin.sym} 2080 600 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 2120 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mup_a_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l125 lab=up_a}
C {lab_pin.sym} -20 800 0 0 {name=l126 lab=up_qb}
C {lab_pin.sym} 20 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Mup_a_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l129 lab=up_a}
C {lab_pin.sym} 280 800 0 0 {name=l130 lab=up_qb}
C {lab_pin.sym} 320 770 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=Mupb_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l133 lab=upb}
C {lab_pin.sym} 580 800 0 0 {name=l134 lab=up_a}
C {lab_pin.sym} 620 830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=vss}
T {drives pump switches} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mupb_p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l137 lab=upb}
C {lab_pin.sym} 880 800 0 0 {name=l138 lab=up_a}
C {lab_pin.sym} 920 770 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Mup_tg_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l141 lab=up_t}
C {lab_pin.sym} 1180 800 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l143 lab=up_qb}
C {lab_pin.sym} 1220 800 0 0 {name=l144 lab=vss}
T {Sized a little slower than the first inverter, so that upb falls before up rises and the source and sink always have a path.} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=Mup_tg_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l145 lab=up_t}
C {lab_pin.sym} 1480 800 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1520 770 0 0 {name=l147 lab=up_qb}
C {lab_pin.sym} 1520 800 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mup_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l149 lab=up}
C {lab_pin.sym} 1780 800 0 0 {name=l150 lab=up_t}
C {lab_pin.sym} 1820 830 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=Mup_p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l153 lab=up}
C {lab_pin.sym} 2080 800 0 0 {name=l154 lab=up_t}
C {lab_pin.sym} 2120 770 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Mdn_a_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 lab=dn_a}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=dn_qb}
C {lab_pin.sym} 20 1030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mdn_a_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l161 lab=dn_a}
C {lab_pin.sym} 280 1000 0 0 {name=l162 lab=dn_qb}
C {lab_pin.sym} 320 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mdnb_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l165 lab=dnb}
C {lab_pin.sym} 580 1000 0 0 {name=l166 lab=dn_a}
C {lab_pin.sym} 620 1030 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l168 lab=vss}
T {drives pump switches} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mdnb_p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l169 lab=dnb}
C {lab_pin.sym} 880 1000 0 0 {name=l170 lab=dn_a}
C {lab_pin.sym} 920 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mdn_tg_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l173 lab=dn_t}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l175 lab=dn_qb}
C {lab_pin.sym} 1220 1000 0 0 {name=l176 lab=vss}
T {Sized a little slower than the first inverter, so that upb falls before up rises and the source and sink always have a path.} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=Mdn_tg_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l177 lab=dn_t}
C {lab_pin.sym} 1480 1000 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1520 970 0 0 {name=l179 lab=dn_qb}
C {lab_pin.sym} 1520 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mdn_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l181 lab=dn}
C {lab_pin.sym} 1780 1000 0 0 {name=l182 lab=dn_t}
C {lab_pin.sym} 1820 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mdn_p l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l185 lab=dn}
C {lab_pin.sym} 2080 1000 0 0 {name=l186 lab=dn_t}
C {lab_pin.sym} 2120 970 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l188 lab=vdd}
