v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ckp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ckn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=qp}
C {opin.sym} -400 -280 0 0 {name=p7 lab=qn}
T {BIAS AND CLOCK COUPLING} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {mirror for the clock pairs} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Ccp model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ckp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=ckp_g}
T {75 fF coupling} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Ccn model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=ckn}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=ckn_g}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rcp w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=ckp_g}
T {20 kOhm bias feed} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rcn w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=ckn_g}
T {MASTER LATCH} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mck_m1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=sense_m}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ckp_g}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vss}
T {No tail device. The clock pairs mirror ib themselves, because three stacked levels do not fit in 1.14 V.} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mck_m2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l17 lab=hold_m}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=ckn_g}
C {lab_pin.sym} 220 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=Md_m1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l21 lab=mn}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 420 190 0 0 {name=l23 lab=sense_m}
C {lab_pin.sym} 420 160 0 0 {name=l24 lab=vss}
T {wide for gm/Id, inverting feedback} 430 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=Md_m2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l25 lab=mp}
C {lab_pin.sym} 580 160 0 0 {name=l26 lab=qp}
C {lab_pin.sym} 620 190 0 0 {name=l27 lab=sense_m}
C {lab_pin.sym} 620 160 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=Mh_m1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l29 lab=mn}
C {lab_pin.sym} 780 160 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 820 190 0 0 {name=l31 lab=hold_m}
C {lab_pin.sym} 820 160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=Mh_m2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l33 lab=mp}
C {lab_pin.sym} 980 160 0 0 {name=l34 lab=mn}
C {lab_pin.sym} 1020 190 0 0 {name=l35 lab=hold_m}
C {lab_pin.sym} 1020 160 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=Rl_mp w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1200 190 0 0 {name=l38 lab=mp}
T {590 Ohm loads, for swing into the second stage at slow} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=Rl_mn w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1400 190 0 0 {name=l40 lab=mn}
T {SLAVE LATCH} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mck_s1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l41 lab=sense_s}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=ckn_g}
C {lab_pin.sym} 20 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mck_s2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l45 lab=hold_s}
C {lab_pin.sym} 180 320 0 0 {name=l46 lab=ckp_g}
C {lab_pin.sym} 220 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=Md_s1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l49 lab=qn}
C {lab_pin.sym} 380 320 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 420 350 0 0 {name=l51 lab=sense_s}
C {lab_pin.sym} 420 320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 320 0 0 {name=Md_s2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l53 lab=qp}
C {lab_pin.sym} 580 320 0 0 {name=l54 lab=mn}
C {lab_pin.sym} 620 350 0 0 {name=l55 lab=sense_s}
C {lab_pin.sym} 620 320 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=Mh_s1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l57 lab=qn}
C {lab_pin.sym} 780 320 0 0 {name=l58 lab=qp}
C {lab_pin.sym} 820 350 0 0 {name=l59 lab=hold_s}
C {lab_pin.sym} 820 320 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=Mh_s2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l61 lab=qp}
C {lab_pin.sym} 980 320 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 1020 350 0 0 {name=l63 lab=hold_s}
C {lab_pin.sym} 1020 320 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 320 0 0 {name=Rl_qp w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 290 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1200 350 0 0 {name=l66 lab=qp}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=Rl_qn w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1400 350 0 0 {name=l68 lab=qn}
T {WIRE ESTIMATES} 0 420 0 0 0.3 0.3 {}
C {capa.sym} 0 480 0 0 {name=Cw_ckp_g m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 450 0 0 {name=l69 lab=ckp_g}
C {lab_pin.sym} 0 510 0 0 {name=l70 lab=vss}
C {capa.sym} 200 480 0 0 {name=Cw_ckn_g m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 450 0 0 {name=l71 lab=ckn_g}
C {lab_pin.sym} 200 510 0 0 {name=l72 lab=vss}
C {capa.sym} 400 480 0 0 {name=Cw_mp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 450 0 0 {name=l73 lab=mp}
C {lab_pin.sym} 400 510 0 0 {name=l74 lab=vss}
C {capa.sym} 600 480 0 0 {name=Cw_mn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 450 0 0 {name=l75 lab=mn}
C {lab_pin.sym} 600 510 0 0 {name=l76 lab=vss}
C {capa.sym} 800 480 0 0 {name=Cw_qp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 450 0 0 {name=l77 lab=qp}
C {lab_pin.sym} 800 510 0 0 {name=l78 lab=vss}
C {capa.sym} 1000 480 0 0 {name=Cw_sense_m m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 450 0 0 {name=l79 lab=sense_m}
C {lab_pin.sym} 1000 510 0 0 {name=l80 lab=vss}
C {capa.sym} 1200 480 0 0 {name=Cw_hold_m m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 450 0 0 {name=l81 lab=hold_m}
C {lab_pin.sym} 1200 510 0 0 {name=l82 lab=vss}
C {capa.sym} 1400 480 0 0 {name=Cw_sense_s m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1400 450 0 0 {name=l83 lab=sense_s}
C {lab_pin.sym} 1400 510 0 0 {name=l84 lab=vss}
C {capa.sym} 0 640 0 0 {name=Cw_hold_s m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 610 0 0 {name=l85 lab=hold_s}
C {lab_pin.sym} 0 670 0 0 {name=l86 lab=vss}
T {qn crosses over to the master, so its wire is longer. The imbalance also starts the divider in simulation.} 230 680 0 0 0.2 0.2 {}
C {capa.sym} 200 640 0 0 {name=Cw_qn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 610 0 0 {name=l87 lab=qn}
C {lab_pin.sym} 200 670 0 0 {name=l88 lab=vss}
C {capa.sym} 400 640 0 0 {name=Cw_ib m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 610 0 0 {name=l89 lab=ib}
C {lab_pin.sym} 400 670 0 0 {name=l90 lab=vss}
