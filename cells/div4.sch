v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -320 0 0 {name=p5 lab=q}
T {JOHNSON COUNTER} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=q_n}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_n}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=half}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=half_n}
T {twisted ring of two} 30 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 110 -20 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 110 0 0 0 {name=l7 lab=half}
C {lab_pin.sym} 110 20 0 0 {name=l8 lab=rst_n}
C {lab_pin.sym} 290 -20 0 0 {name=l9 lab=q}
C {lab_pin.sym} 290 0 0 0 {name=l10 lab=q_n}
T {WIRE ESTIMATES} 0 100 0 0 0.3 0.3 {}
C {capa.sym} 0 160 0 0 {name=Cw_half m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 130 0 0 {name=l11 lab=half}
C {lab_pin.sym} 0 190 0 0 {name=l12 lab=vss}
C {capa.sym} 200 160 0 0 {name=Cw_q_n m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 200 130 0 0 {name=l13 lab=q_n}
C {lab_pin.sym} 200 190 0 0 {name=l14 lab=vss}
C {capa.sym} 400 160 0 0 {name=Cw_half_n m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 130 0 0 {name=l15 lab=half_n}
C {lab_pin.sym} 400 190 0 0 {name=l16 lab=vss}
