v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
T {INPUT STAGE} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {qb fed back as D} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {PRECHARGE STAGE} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 180 160 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 220 190 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 220 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=Mn3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 420 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 160 0 0 {name=l24 lab=vss}
T {OUTPUT LATCH} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mn4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 180 320 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 220 350 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 220 320 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=Mn5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 380 320 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 420 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 320 0 0 {name=l36 lab=vss}
T {BUFFER} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mbuf_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=q}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=Mbuf_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l41 lab=q}
C {lab_pin.sym} 180 480 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 220 510 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l44 lab=vss}
T {WIRE ESTIMATES} 0 580 0 0 0.3 0.3 {}
C {capa.sym} 0 640 0 0 {name=Cw_s1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 610 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 0 670 0 0 {name=l46 lab=vss}
C {capa.sym} 200 640 0 0 {name=Cw_n1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 610 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 200 670 0 0 {name=l48 lab=vss}
C {capa.sym} 400 640 0 0 {name=Cw_n2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 610 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 400 670 0 0 {name=l50 lab=vss}
C {capa.sym} 600 640 0 0 {name=Cw_s2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 610 0 0 {name=l51 lab=s2}
C {lab_pin.sym} 600 670 0 0 {name=l52 lab=vss}
C {capa.sym} 800 640 0 0 {name=Cw_s3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 800 610 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 800 670 0 0 {name=l54 lab=vss}
C {capa.sym} 1000 640 0 0 {name=Cw_qb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 610 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1000 670 0 0 {name=l56 lab=vss}
