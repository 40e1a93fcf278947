v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=out}
T {INPUT PAIR} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA diode} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mtail l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {280 uA tail. Wide for a low overdrive, because the tail sits near 0.1 V at the input crossing at ss and -40 C.} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=an}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {The tail holds ap + an constant, so each side keeps 50 % duty about its mean.} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Min_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ap}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rload_p w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=ap}
T {3 kOhm loads, about 0.45 V pk-pk at ap and an at ss and -40 C} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rload_n w=0.5u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=an}
T {SLICERS, EACH GATE COUPLED AND BIASED ON ITS OWN} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=Cin_p model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l21 lab=ap}
C {lab_pin.sym} 0 190 0 0 {name=l22 lab=gp}
T {55 fF coupling} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=Cin_n model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l23 lab=an}
C {lab_pin.sym} 200 190 0 0 {name=l24 lab=gn}
C {sg13g2_pr/rppd.sym} 400 160 0 0 {name=Rfb_p w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 130 0 0 {name=l25 lab=xn}
C {lab_pin.sym} 400 190 0 0 {name=l26 lab=gp}
T {20 kOhm holds gp where the NMOS sinks the PMOS bias current. An inverter slicer with one gate needed Vtn + |Vtp| below vregd, which ss at -40 C and 0.98 V does not give.} 430 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=Rfb_n w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 130 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 600 190 0 0 {name=l28 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=Mslice_p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l30 lab=gpp}
C {lab_pin.sym} 820 190 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 820 160 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=Mslice_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l33 lab=xn}
C {lab_pin.sym} 980 160 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 1020 190 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=Mslice_p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 160 0 0 {name=l38 lab=gpn}
C {lab_pin.sym} 1220 190 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 1220 160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 160 0 0 {name=Mslice_n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 1380 160 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 1420 190 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mrail_p1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 20 350 0 0 {name=l47 lab=yp}
C {lab_pin.sym} 20 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mrail_n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l49 lab=yp}
C {lab_pin.sym} 180 320 0 0 {name=l50 lab=xn}
C {lab_pin.sym} 220 350 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=Mrail_p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 320 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 420 350 0 0 {name=l55 lab=yn}
C {lab_pin.sym} 420 320 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=Mrail_n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l57 lab=yn}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 620 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=Mrail_p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l62 lab=yp}
C {lab_pin.sym} 820 350 0 0 {name=l63 lab=zn}
C {lab_pin.sym} 820 320 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=Mrail_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l65 lab=zn}
C {lab_pin.sym} 980 320 0 0 {name=l66 lab=yp}
C {lab_pin.sym} 1020 350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=Mrail_p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 320 0 0 {name=l70 lab=yn}
C {lab_pin.sym} 1220 350 0 0 {name=l71 lab=zp}
C {lab_pin.sym} 1220 320 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=Mrail_n4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l73 lab=zp}
C {lab_pin.sym} 1380 320 0 0 {name=l74 lab=yn}
C {lab_pin.sym} 1420 350 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l76 lab=vss}
T {CROSS-COUPLED KEEPERS} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mkeep_p1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l78 lab=zp}
C {lab_pin.sym} 20 510 0 0 {name=l79 lab=zn}
C {lab_pin.sym} 20 480 0 0 {name=l80 lab=vdd}
T {pull the zp and zn edges together} 30 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=Mkeep_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l81 lab=zn}
C {lab_pin.sym} 180 480 0 0 {name=l82 lab=zp}
C {lab_pin.sym} 220 510 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=Mkeep_p2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 380 480 0 0 {name=l86 lab=zn}
C {lab_pin.sym} 420 510 0 0 {name=l87 lab=zp}
C {lab_pin.sym} 420 480 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=Mkeep_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l89 lab=zp}
C {lab_pin.sym} 580 480 0 0 {name=l90 lab=zn}
C {lab_pin.sym} 620 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l92 lab=vss}
T {OUTPUT DRIVER} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mout_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l94 lab=zn}
C {lab_pin.sym} 20 670 0 0 {name=l95 lab=out}
C {lab_pin.sym} 20 640 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=Mout_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l97 lab=out}
C {lab_pin.sym} 180 640 0 0 {name=l98 lab=zn}
C {lab_pin.sym} 220 670 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 640 0 0 {name=Mbal_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 640 0 0 {name=l102 lab=zp}
C {lab_pin.sym} 420 670 0 0 {name=l103 lab=bal}
C {lab_pin.sym} 420 640 0 0 {name=l104 lab=vdd}
T {balances the load on zp} 430 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=Mbal_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l105 lab=bal}
C {lab_pin.sym} 580 640 0 0 {name=l106 lab=zp}
C {lab_pin.sym} 620 670 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 620 640 0 0 {name=l108 lab=vss}
T {WIRE ESTIMATES} 0 740 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 770 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 0 830 0 0 {name=l110 lab=vss}
C {capa.sym} 200 800 0 0 {name=Cw_ap m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 770 0 0 {name=l111 lab=ap}
C {lab_pin.sym} 200 830 0 0 {name=l112 lab=vss}
C {capa.sym} 400 800 0 0 {name=Cw_an m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 770 0 0 {name=l113 lab=an}
C {lab_pin.sym} 400 830 0 0 {name=l114 lab=vss}
C {capa.sym} 600 800 0 0 {name=Cw_gp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 770 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 600 830 0 0 {name=l116 lab=vss}
C {capa.sym} 800 800 0 0 {name=Cw_gn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 770 0 0 {name=l117 lab=gn}
C {lab_pin.sym} 800 830 0 0 {name=l118 lab=vss}
C {capa.sym} 1000 800 0 0 {name=Cw_xp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 770 0 0 {name=l119 lab=xp}
C {lab_pin.sym} 1000 830 0 0 {name=l120 lab=vss}
C {capa.sym} 1200 800 0 0 {name=Cw_xn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 770 0 0 {name=l121 lab=xn}
C {lab_pin.sym} 1200 830 0 0 {name=l122 lab=vss}
C {capa.sym} 1400 800 0 0 {name=Cw_yp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 770 0 0 {name=l123 lab=yp}
C {lab_pin.sym} 1400 830 0 0 {name=l124 lab=vss}
C {capa.sym} 0 960 0 0 {name=Cw_yn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 930 0 0 {name=l125 lab=yn}
C {lab_pin.sym} 0 990 0 0 {name=l126 lab=vss}
C {capa.sym} 200 960 0 0 {name=Cw_zp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 930 0 0 {name=l127 lab=zp}
C {lab_pin.sym} 200 990 0 0 {name=l128 lab=vss}
C {capa.sym} 400 960 0 0 {name=Cw_zn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 930 0 0 {name=l129 lab=zn}
C {lab_pin.sym} 400 990 0 0 {name=l130 lab=vss}
C {capa.sym} 600 960 0 0 {name=Cw_bal m=1 value=1f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 930 0 0 {name=l131 lab=bal}
C {lab_pin.sym} 600 990 0 0 {name=l132 lab=vss}
C {capa.sym} 800 960 0 0 {name=Cw_ib m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 930 0 0 {name=l133 lab=ib}
C {lab_pin.sym} 800 990 0 0 {name=l134 lab=vss}
T {SLICER LOAD BIAS} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=Mpb_n l=0.5u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} -20 1120 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 20 1150 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l138 lab=vss}
T {60 uA from ib} 30 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=Mpb_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 180 1120 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 220 1150 0 0 {name=l141 lab=pbias}
C {lab_pin.sym} 220 1120 0 0 {name=l142 lab=vdd}
T {The PMOS slicer gates are biased from this diode, so each slicer idles at 60 uA.} 230 1160 0 0 0.2 0.2 {}
C {capa.sym} 400 1120 0 0 {name=Cw_pbias m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 1090 0 0 {name=l143 lab=pbias}
C {lab_pin.sym} 400 1150 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1120 0 0 {name=Cinq_p model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1090 0 0 {name=l145 lab=ap}
C {lab_pin.sym} 600 1150 0 0 {name=l146 lab=gpp}
T {PMOS gate coupling, as Cin} 630 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1120 0 0 {name=Cinq_n model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1090 0 0 {name=l147 lab=an}
C {lab_pin.sym} 800 1150 0 0 {name=l148 lab=gpn}
C {sg13g2_pr/rppd.sym} 1000 1120 0 0 {name=Rpb_p w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1090 0 0 {name=l149 lab=pbias}
C {lab_pin.sym} 1000 1150 0 0 {name=l150 lab=gpp}
T {20 kOhm bias feed} 1030 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1120 0 0 {name=Rpb_n w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1090 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 1200 1150 0 0 {name=l152 lab=gpn}
C {capa.sym} 1400 1120 0 0 {name=Cw_gpp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 1090 0 0 {name=l153 lab=gpp}
C {lab_pin.sym} 1400 1150 0 0 {name=l154 lab=vss}
C {capa.sym} 1600 1120 0 0 {name=Cw_gpn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1600 1090 0 0 {name=l155 lab=gpn}
C {lab_pin.sym} 1600 1150 0 0 {name=l156 lab=vss}
