v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vregd}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
T {INPUT INVERTER ON VREGD} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vregd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vregd}
T {twice the NMOS for equal edges} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mni l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {CROSS-COUPLED STAGE ON VDD} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l9 lab=xb}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=vss}
T {pulldowns 2 um against 0.3 um of PMOS, so that a 0.98 V gate wins at ss and -40 C} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l13 lab=x}
C {lab_pin.sym} 180 160 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 220 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=Mp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l18 lab=x}
C {lab_pin.sym} 420 190 0 0 {name=l19 lab=xb}
C {lab_pin.sym} 420 160 0 0 {name=l20 lab=vdd}
T {weak, only holds the level} 430 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 160 0 0 {name=Mp2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 580 160 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 620 190 0 0 {name=l23 lab=x}
C {lab_pin.sym} 620 160 0 0 {name=l24 lab=vdd}
T {OUTPUT INVERTER ON VDD} 0 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mpo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=out}
C {lab_pin.sym} 20 320 0 0 {name=l28 lab=vdd}
T {drives the logic's clock pin and its wire} 30 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mno l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l29 lab=out}
C {lab_pin.sym} 180 320 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 220 350 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l32 lab=vss}
T {WIRE ESTIMATES} 0 420 0 0 0.3 0.3 {}
C {capa.sym} 0 480 0 0 {name=Cw_inb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 450 0 0 {name=l33 lab=inb}
C {lab_pin.sym} 0 510 0 0 {name=l34 lab=vss}
C {capa.sym} 200 480 0 0 {name=Cw_x m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 450 0 0 {name=l35 lab=x}
C {lab_pin.sym} 200 510 0 0 {name=l36 lab=vss}
C {capa.sym} 400 480 0 0 {name=Cw_xb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 450 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 400 510 0 0 {name=l38 lab=vss}
