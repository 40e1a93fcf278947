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
T {INPUT STAGE} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mbias l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA diode} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mtail l=0.5u w=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {200 uA tail} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Min_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=mir}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Min_n l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=amp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mload_d l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=mir}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mload l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=amp}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
T {OUTPUT INVERTERS} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Minv1_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=amp}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=inv1}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Minv1_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=inv1}
C {lab_pin.sym} 180 160 0 0 {name=l30 lab=amp}
C {lab_pin.sym} 220 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=Minv2_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=inv1}
C {lab_pin.sym} 420 190 0 0 {name=l35 lab=out}
C {lab_pin.sym} 420 160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=Minv2_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=out}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=inv1}
C {lab_pin.sym} 620 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l40 lab=vss}
T {WIRE ESTIMATES} 0 260 0 0 0.3 0.3 {}
C {capa.sym} 0 320 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 290 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 0 350 0 0 {name=l42 lab=vss}
C {capa.sym} 200 320 0 0 {name=Cw_mir m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 290 0 0 {name=l43 lab=mir}
C {lab_pin.sym} 200 350 0 0 {name=l44 lab=vss}
C {capa.sym} 400 320 0 0 {name=Cw_amp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 290 0 0 {name=l45 lab=amp}
C {lab_pin.sym} 400 350 0 0 {name=l46 lab=vss}
C {capa.sym} 600 320 0 0 {name=Cw_inv1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 290 0 0 {name=l47 lab=inv1}
C {lab_pin.sym} 600 350 0 0 {name=l48 lab=vss}
C {capa.sym} 800 320 0 0 {name=Cw_ib m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 290 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 800 350 0 0 {name=l50 lab=vss}
