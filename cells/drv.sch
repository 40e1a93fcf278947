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
C {ipin.sym} -600 -300 0 0 {name=p5 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=inn}
C {opin.sym} -600 -260 0 0 {name=p7 lab=outp}
C {opin.sym} -600 -240 0 0 {name=p8 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA unit} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=en_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT1 l=0.5u w=4u ng=1 m=250 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {5 mA} 1240 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MT2 l=0.5u w=4u ng=1 m=340 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tail2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {6.8 mA} 1540 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RB1 w=1e-6 l=11.401e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=vbias}
T {vbias at 0.85 of vdd} 1840 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RB2 w=1e-6 l=65.875e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l27 lab=vbias}
C {lab_pin.sym} 2100 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB3 w=1e-6 l=77.549e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l29 lab=vbias}
C {lab_pin.sym} 0 230 0 0 {name=l30 lab=gp}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RB4 w=1e-6 l=77.549e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l31 lab=vbias}
C {lab_pin.sym} 300 230 0 0 {name=l32 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CC1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 600 230 0 0 {name=l34 lab=gp}
T {390 fF, high-pass near 20 MHz} 640 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CC2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 900 230 0 0 {name=l36 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M1P l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=mn}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=tail1}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M1N l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l41 lab=mp}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=gn}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=tail1}
C {lab_pin.sym} 1520 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R1P w=4e-6 l=1.128e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1800 230 0 0 {name=l46 lab=mp}
T {0.45 V swing for the output pair} 1840 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R1N w=4e-6 l=1.128e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2100 230 0 0 {name=l48 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2P l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=tail2}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {wide for tail headroom at slow} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M2N l=0.13u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=mn}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=tail2}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R2P w=8e-6 l=2.840e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l58 lab=outp}
T {100 Ohm, 33 Ohm a side with the far-end 100 Ohm} 640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R2N w=8e-6 l=2.840e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l60 lab=outn}
C {capa.sym} 1200 400 0 0 {name=Cw_gp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 370 0 0 {name=l61 lab=gp}
C {lab_pin.sym} 1200 430 0 0 {name=l62 lab=vss}
C {capa.sym} 1500 400 0 0 {name=Cw_gn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=vss}
C {capa.sym} 1800 400 0 0 {name=Cw_mp m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 370 0 0 {name=l65 lab=mp}
C {lab_pin.sym} 1800 430 0 0 {name=l66 lab=vss}
C {capa.sym} 2100 400 0 0 {name=Cw_mn m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2100 370 0 0 {name=l67 lab=mn}
C {lab_pin.sym} 2100 430 0 0 {name=l68 lab=vss}
C {capa.sym} 0 600 0 0 {name=Cw_tail1 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=tail1}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=vss}
C {capa.sym} 300 600 0 0 {name=Cw_tail2 m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 570 0 0 {name=l71 lab=tail2}
C {lab_pin.sym} 300 630 0 0 {name=l72 lab=vss}
C {capa.sym} 600 600 0 0 {name=Cw_vbias m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 570 0 0 {name=l73 lab=vbias}
C {lab_pin.sym} 600 630 0 0 {name=l74 lab=vss}
C {capa.sym} 900 600 0 0 {name=Cw_en_n m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 570 0 0 {name=l75 lab=en_n}
C {lab_pin.sym} 900 630 0 0 {name=l76 lab=vss}
