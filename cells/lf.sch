v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vmid}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=preset}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=60.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vc1}
T {R 15.41 kOhm, with Icp from vref across the same rppd} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=35.73e-6 l=35.73e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l3 lab=vc1}
C {lab_pin.sym} 0 180 0 0 {name=l4 lab=vss}
T {C1 7.71 pF, for 60 deg before delays at the centre of near-lock gain x Kvco, the cold crossing included} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2 model=cap_cmim w=14.01e-6 l=14.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 150 30 0 0 {name=l6 lab=vss}
T {C2 0.30 pF. The varactor, comparator and pump loads on vctrl add about 0.3 pF at the lock voltages, for 0.60 pF in all.} 170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=preset}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=vmid}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
T {NMOS alone because the cell has no supply. 6 um, sized for an earlier C1 of 11.35 pF (scaled from the 4 um that settled 7.67 pF in about 1 us at slow) and kept for 7.71 pF; settling and off leakage at 6 um not simulated yet.} 340 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw_vc1 m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=vc1}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=vss}
