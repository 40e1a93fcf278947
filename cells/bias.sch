v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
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
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=nsrc}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=vss}
T {sets 20 uA} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M3 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vdd}
T {low Vdsat for 0.9 V loads} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M4 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l18 lab=vdd}
T {pbias diode} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M10 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=ib_reg}
C {lab_pin.sym} 1280 0 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M11 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=ib_regd}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M12 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=ib_vco}
C {lab_pin.sym} 240 200 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 280 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M13 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=ib_div1}
C {lab_pin.sym} 500 200 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 540 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M14 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l35 lab=ib_div2}
C {lab_pin.sym} 760 200 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 800 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M15 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l39 lab=ib_c2c}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 1060 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M16 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=ib_cp}
C {lab_pin.sym} 1280 200 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 1320 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1320 200 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M17 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=ib_win}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M18 w=12u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 430 0 0 {name=l51 lab=ib_drv}
C {lab_pin.sym} 240 400 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 280 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 500 400 0 0 {name=l56 lab=en}
C {lab_pin.sym} 540 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 540 400 0 0 {name=l58 lab=vdd}
T {enable inverter} 560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 760 400 0 0 {name=l60 lab=en}
C {lab_pin.sym} 800 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 1020 400 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1060 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=vdd}
T {disable pulls pbias high} 1080 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 1280 400 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 1320 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l70 lab=vss}
T {disable grounds nbias} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=kick}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l74 lab=vdd}
T {weak pull-up, below 1 uA} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M25 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l75 lab=kick}
C {lab_pin.sym} 240 600 0 0 {name=l76 lab=nbias}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=vss}
T {releases kick when running} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l79 lab=kick}
C {lab_pin.sym} 500 600 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 760 600 0 0 {name=l84 lab=kick}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l86 lab=vss}
T {start-up pull-down} 820 640 0 0 0.2 0.2 {}
C {capa.sym} 1040 600 0 0 {name=Cw_pbias m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 570 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 1040 630 0 0 {name=l88 lab=vss}
C {capa.sym} 1300 600 0 0 {name=Cw_nbias m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 570 0 0 {name=l89 lab=nbias}
C {lab_pin.sym} 1300 630 0 0 {name=l90 lab=vss}
C {capa.sym} 0 800 0 0 {name=Cw_nsrc m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 770 0 0 {name=l91 lab=nsrc}
C {lab_pin.sym} 0 830 0 0 {name=l92 lab=vss}
C {capa.sym} 260 800 0 0 {name=Cw_kick m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 770 0 0 {name=l93 lab=kick}
C {lab_pin.sym} 260 830 0 0 {name=l94 lab=vss}
C {capa.sym} 520 800 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 770 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 520 830 0 0 {name=l96 lab=vss}
