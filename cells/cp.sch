v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=upb}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=dnb}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Men_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {en inverter, static} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Men_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=en_n}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mup_na1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=upbi}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {upbi = nand(up, en), one gate from up; 10 um so the steering gates are fully on within the shortest pulse} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mup_na2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=upbi}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mup_na3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=upbi}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=up}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=up_na}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mup_na4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=up_na}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mup_no1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=en_n}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=up_no}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {upi = nor(upb, en_n), one gate from upb; series PMOS 20 um to match the nand} 1780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mup_no2 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=up_no}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=upb}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=upi}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mup_no3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=upi}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=upb}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mup_no4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l37 lab=upi}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 320 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mdn_na1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=dn}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=dnbi}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vdd}
T {dnbi = nand(dn, en), one gate from dn; 10 um so the steering gates are fully on within the shortest pulse} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mdn_na2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=en}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=dnbi}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mdn_na3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l49 lab=dnbi}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 1220 230 0 0 {name=l51 lab=dn_na}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mdn_na4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l53 lab=dn_na}
C {lab_pin.sym} 1480 200 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=Mdn_no1 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l58 lab=en_n}
C {lab_pin.sym} 1820 230 0 0 {name=l59 lab=dn_no}
C {lab_pin.sym} 1820 200 0 0 {name=l60 lab=vdd}
T {dni = nor(dnb, en_n), one gate from dnb; series PMOS 20 um to match the nand} 1780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Mdn_no2 l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l61 lab=dn_no}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=dnb}
C {lab_pin.sym} 2120 230 0 0 {name=l63 lab=dni}
C {lab_pin.sym} 2120 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mdn_no3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=dni}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=dnb}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mdn_no4 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l69 lab=dni}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=en_n}
C {lab_pin.sym} 320 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mbias l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l73 lab=ib}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l76 lab=vss}
T {20 uA in, l = 2 um as the sink} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Mpt_n l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l77 lab=pt}
C {lab_pin.sym} 880 400 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 920 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l80 lab=vss}
T {20 uA for the PMOS tails} 880 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mpt_p l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=pt}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=pt}
C {lab_pin.sym} 1220 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Msink l=2u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l85 lab=ns}
C {lab_pin.sym} 1480 400 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1520 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l88 lab=vss}
T {200 uA, 10 x Mbias, l = 2 um for matching} 1480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Msource l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l90 lab=pb}
C {lab_pin.sym} 1820 430 0 0 {name=l91 lab=ps}
C {lab_pin.sym} 1820 400 0 0 {name=l92 lab=vdd}
T {200 uA, l = 0.5 um keeps pb light for a fast replica loop} 1780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=Mrep_n l=2u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l93 lab=rn}
C {lab_pin.sym} 2080 400 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 2120 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l96 lab=vss}
T {replica at half size} 2080 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mrep_p l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=rp}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=Mrep_sn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l101 lab=rep}
C {lab_pin.sym} 280 600 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l103 lab=rn}
C {lab_pin.sym} 320 600 0 0 {name=l104 lab=vss}
T {held on, half the steering gates} 280 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mrep_sp1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l105 lab=rep}
C {lab_pin.sym} 580 600 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 630 0 0 {name=l107 lab=rn}
C {lab_pin.sym} 620 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mrep_sn2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l109 lab=rep}
C {lab_pin.sym} 880 600 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 920 630 0 0 {name=l111 lab=rp}
C {lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=Mrep_sp2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l113 lab=rep}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=l115 lab=rp}
C {lab_pin.sym} 1220 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mup_out_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l117 lab=out}
C {lab_pin.sym} 1480 600 0 0 {name=l118 lab=upi}
C {lab_pin.sym} 1520 630 0 0 {name=l119 lab=ps}
C {lab_pin.sym} 1520 600 0 0 {name=l120 lab=vss}
T {steered, never off; NMOS and PMOS so both conduct from 0.2 to 0.9 V} 1480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=Mup_out_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l121 lab=ps}
C {lab_pin.sym} 1780 600 0 0 {name=l122 lab=upbi}
C {lab_pin.sym} 1820 630 0 0 {name=l123 lab=out}
C {lab_pin.sym} 1820 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=Mup_dump_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l125 lab=vx}
C {lab_pin.sym} 2080 600 0 0 {name=l126 lab=upbi}
C {lab_pin.sym} 2120 630 0 0 {name=l127 lab=ps}
C {lab_pin.sym} 2120 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mup_dump_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=ps}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=upi}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=vx}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=Mdn_out_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l133 lab=out}
C {lab_pin.sym} 280 800 0 0 {name=l134 lab=dni}
C {lab_pin.sym} 320 830 0 0 {name=l135 lab=ns}
C {lab_pin.sym} 320 800 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mdn_out_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l137 lab=ns}
C {lab_pin.sym} 580 800 0 0 {name=l138 lab=dnbi}
C {lab_pin.sym} 620 830 0 0 {name=l139 lab=out}
C {lab_pin.sym} 620 800 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mdn_dump_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l141 lab=vx}
C {lab_pin.sym} 880 800 0 0 {name=l142 lab=dnbi}
C {lab_pin.sym} 920 830 0 0 {name=l143 lab=ns}
C {lab_pin.sym} 920 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=Mdn_dump_p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=ns}
C {lab_pin.sym} 1180 800 0 0 {name=l146 lab=dni}
C {lab_pin.sym} 1220 830 0 0 {name=l147 lab=vx}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=Mrep_in1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l149 lab=rep_ps}
C {lab_pin.sym} 1480 800 0 0 {name=l150 lab=rep}
C {lab_pin.sym} 1520 830 0 0 {name=l151 lab=rep_tn}
C {lab_pin.sym} 1520 800 0 0 {name=l152 lab=vss}
T {replica amplifier, mirrors l = 0.6 um between speed and offset} 1480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mrep_in2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l153 lab=rep_pb}
C {lab_pin.sym} 1780 800 0 0 {name=l154 lab=out}
C {lab_pin.sym} 1820 830 0 0 {name=l155 lab=rep_tn}
C {lab_pin.sym} 1820 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=Mrep_tail_n l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l157 lab=rep_tn}
C {lab_pin.sym} 2080 800 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 2120 830 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mrep_ip1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=rep_tp}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=rep}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=rep_ns}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Mrep_ip2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l165 lab=rep_tp}
C {lab_pin.sym} 280 1000 0 0 {name=l166 lab=out}
C {lab_pin.sym} 320 1030 0 0 {name=l167 lab=rep_nb}
C {lab_pin.sym} 320 1000 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=Mrep_tail_p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l170 lab=pt}
C {lab_pin.sym} 620 1030 0 0 {name=l171 lab=rep_tp}
C {lab_pin.sym} 620 1000 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mrep_psd l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l174 lab=rep_ps}
C {lab_pin.sym} 920 1030 0 0 {name=l175 lab=rep_ps}
C {lab_pin.sym} 920 1000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mrep_pso l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l178 lab=rep_ps}
C {lab_pin.sym} 1220 1030 0 0 {name=l179 lab=pb}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=Mrep_nsd l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l181 lab=rep_ns}
C {lab_pin.sym} 1480 1000 0 0 {name=l182 lab=rep_ns}
C {lab_pin.sym} 1520 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mrep_nso l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l185 lab=pb}
C {lab_pin.sym} 1780 1000 0 0 {name=l186 lab=rep_ns}
C {lab_pin.sym} 1820 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mrep_pbd l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2080 1000 0 0 {name=l190 lab=rep_pb}
C {lab_pin.sym} 2120 1030 0 0 {name=l191 lab=rep_pb}
C {lab_pin.sym} 2120 1000 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mrep_pbo l=0.6u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=rep_pb}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=rep_ns}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=Mrep_nbd l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l197 lab=rep_nb}
C {lab_pin.sym} 280 1200 0 0 {name=l198 lab=rep_nb}
C {lab_pin.sym} 320 1230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mrep_nbo l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l201 lab=rep_ps}
C {lab_pin.sym} 580 1200 0 0 {name=l202 lab=rep_nb}
C {lab_pin.sym} 620 1230 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mbuf_in1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l205 lab=buf_ps}
C {lab_pin.sym} 880 1200 0 0 {name=l206 lab=out}
C {lab_pin.sym} 920 1230 0 0 {name=l207 lab=buf_tn}
C {lab_pin.sym} 920 1200 0 0 {name=l208 lab=vss}
T {dump buffer, mirrors l = 1 um for gain} 880 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mbuf_in2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=buf_pb}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=vx}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=buf_tn}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mbuf_tail_n l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l213 lab=buf_tn}
C {lab_pin.sym} 1480 1200 0 0 {name=l214 lab=ib}
C {lab_pin.sym} 1520 1230 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=Mbuf_ip1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l217 lab=buf_tp}
C {lab_pin.sym} 1780 1200 0 0 {name=l218 lab=out}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=buf_ns}
C {lab_pin.sym} 1820 1200 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=Mbuf_ip2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l221 lab=buf_tp}
C {lab_pin.sym} 2080 1200 0 0 {name=l222 lab=vx}
C {lab_pin.sym} 2120 1230 0 0 {name=l223 lab=buf_nb}
C {lab_pin.sym} 2120 1200 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mbuf_tail_p l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=pt}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=buf_tp}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=Mbuf_psd l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l230 lab=buf_ps}
C {lab_pin.sym} 320 1430 0 0 {name=l231 lab=buf_ps}
C {lab_pin.sym} 320 1400 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=Mbuf_pso l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l234 lab=buf_ps}
C {lab_pin.sym} 620 1430 0 0 {name=l235 lab=vx}
C {lab_pin.sym} 620 1400 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=Mbuf_nsd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l237 lab=buf_ns}
C {lab_pin.sym} 880 1400 0 0 {name=l238 lab=buf_ns}
C {lab_pin.sym} 920 1430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=Mbuf_nso l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=vx}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=buf_ns}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=Mbuf_pbd l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l246 lab=buf_pb}
C {lab_pin.sym} 1520 1430 0 0 {name=l247 lab=buf_pb}
C {lab_pin.sym} 1520 1400 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=Mbuf_pbo l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1780 1400 0 0 {name=l250 lab=buf_pb}
C {lab_pin.sym} 1820 1430 0 0 {name=l251 lab=buf_ns}
C {lab_pin.sym} 1820 1400 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=Mbuf_nbd l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l253 lab=buf_nb}
C {lab_pin.sym} 2080 1400 0 0 {name=l254 lab=buf_nb}
C {lab_pin.sym} 2120 1430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mbuf_nbo l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=buf_ps}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=buf_nb}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=Ccomp model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l261 lab=rz}
C {lab_pin.sym} 300 1630 0 0 {name=l262 lab=pb}
T {0.25 pF Miller; with Rz, rep settles in 4 to 8 ns} 280 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=Rz w=2e-6 l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l263 lab=rep}
C {lab_pin.sym} 600 1630 0 0 {name=l264 lab=rz}
T {about 4 kOhm, puts the zero near the second pole} 580 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=Cvx model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l265 lab=vx}
C {lab_pin.sym} 900 1630 0 0 {name=l266 lab=vss}
T {1 pF holds vx through unbalanced pulses} 880 1645 0 0 0.2 0.2 {}
