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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vref}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, same density as Mt} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=Men1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ibg}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {bias gate switch} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=Men2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ibg}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=Mi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {enable inverter} 820 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=Mi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mtail l=0.5u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ibg}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {40 uA tail} 1340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=dac}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=fb}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {NMOS pair for 0.5 V input} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=M2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=dbc}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=da}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=dac}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M3c l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=dac}
C {lab_pin.sym} 240 200 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 280 170 0 0 {name=l39 lab=da}
C {lab_pin.sym} 280 200 0 0 {name=l40 lab=vdd}
T {cascodes for DC gain} 300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=db}
C {lab_pin.sym} 500 200 0 0 {name=l42 lab=dbc}
C {lab_pin.sym} 540 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M4c l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=dbc}
C {lab_pin.sym} 760 200 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 800 170 0 0 {name=l47 lab=db}
C {lab_pin.sym} 800 200 0 0 {name=l48 lab=vdd}
T {M5, M6 and M7, M8 twice M3, M4: output current 2 x gm1} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M5 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l49 lab=x5}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=dac}
C {lab_pin.sym} 1060 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M5c l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l53 lab=dm}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1320 170 0 0 {name=l55 lab=x5}
C {lab_pin.sym} 1320 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=M6 l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l57 lab=x6}
C {lab_pin.sym} 1540 200 0 0 {name=l58 lab=dbc}
C {lab_pin.sym} 1580 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=M6c l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 230 0 0 {name=l61 lab=ea}
C {lab_pin.sym} 1800 200 0 0 {name=l62 lab=vcp}
C {lab_pin.sym} 1840 170 0 0 {name=l63 lab=x6}
C {lab_pin.sym} 1840 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M7c l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=dm}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=x7}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M7 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l69 lab=x7}
C {lab_pin.sym} 240 400 0 0 {name=l70 lab=dm}
C {lab_pin.sym} 280 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M8c l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l73 lab=ea}
C {lab_pin.sym} 500 400 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 540 430 0 0 {name=l75 lab=x8}
C {lab_pin.sym} 540 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l77 lab=x8}
C {lab_pin.sym} 760 400 0 0 {name=l78 lab=dm}
C {lab_pin.sym} 800 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=Mcp1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 1020 400 0 0 {name=l82 lab=ibg}
C {lab_pin.sym} 1060 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=Mcp2 l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 430 0 0 {name=l85 lab=vcp}
C {lab_pin.sym} 1280 400 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1320 370 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1320 400 0 0 {name=l88 lab=vdd}
T {vcp about 0.15 V below M4} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=Mcn1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l89 lab=pb}
C {lab_pin.sym} 1540 400 0 0 {name=l90 lab=ibg}
C {lab_pin.sym} 1580 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=Mcn2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 430 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 1800 400 0 0 {name=l94 lab=pb}
C {lab_pin.sym} 1840 370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1840 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mcn3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 20 570 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=Mcn4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 240 600 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 280 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l104 lab=vss}
T {vcn about 0.45 V} 300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=Rz w=1e-6 l=45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 0 {name=l105 lab=ez}
C {lab_pin.sym} 520 630 0 0 {name=l106 lab=vss}
T {11.7 kOhm, zero at 340 kHz} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=Cc model=cap_cmim w=30e-6 l=30e-6 m=30 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l107 lab=ea}
C {lab_pin.sym} 780 630 0 0 {name=l108 lab=ez}
T {40 pF, bottom plate on ez} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=Mt l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1020 600 0 0 {name=l110 lab=ea}
C {lab_pin.sym} 1060 630 0 0 {name=l111 lab=ts}
C {lab_pin.sym} 1060 600 0 0 {name=l112 lab=vss}
T {pass current / 20} 1080 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=Msw l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l113 lab=ts}
C {lab_pin.sym} 1280 600 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1320 630 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l116 lab=vss}
T {opens Mt when off} 1340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=Md l=0.13u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 1540 600 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 1580 570 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l120 lab=vdd}
T {1:20 mirror to the pass device} 1600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 600 0 0 {name=Mp l=0.13u w=16000u ng=800 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l121 lab=vreg}
C {lab_pin.sym} 1800 600 0 0 {name=l122 lab=pg}
C {lab_pin.sym} 1840 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l124 lab=vdd}
T {10 mA at 100 mV headroom, gds low beside 1.3 nF} 1860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Moff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l125 lab=pg}
C {lab_pin.sym} -20 800 0 0 {name=l126 lab=en}
C {lab_pin.sym} 20 770 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l128 lab=vdd}
T {pass off when disabled} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=Mpre l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l129 lab=ea}
C {lab_pin.sym} 240 800 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 280 830 0 0 {name=l131 lab=ib}
C {lab_pin.sym} 280 800 0 0 {name=l132 lab=vss}
T {Holds ea at the ib diode voltage while disabled, so the pass device starts near 400 uA instead of waiting for the amplifier to slew.} 300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 800 0 0 {name=Rt w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 770 0 0 {name=l133 lab=vreg}
C {lab_pin.sym} 520 830 0 0 {name=l134 lab=fb}
T {160 uA divider, least load} 560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=Rb w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 0 {name=l135 lab=fb}
C {lab_pin.sym} 780 830 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=Cf model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1040 830 0 0 {name=l138 lab=fb}
T {0.3 pF. Feeds supply ripple into fb so the amplifier cancels the ripple current of the pass device near 25 MHz. It scales inversely with Rz, so retune it with any change of Rz or the mirror ratio.} 1080 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 800 0 0 {name=Co model=cap_cmim w=30e-6 l=30e-6 m=220 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 0 {name=l139 lab=vreg}
C {lab_pin.sym} 1300 830 0 0 {name=l140 lab=vss}
T {300 pF decap, over Mdec} 1340 840 0 0 0.2 0.2 {}
C {capa.sym} 1560 800 0 0 {name=Cw_fb m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 770 0 0 {name=l141 lab=fb}
C {lab_pin.sym} 1560 830 0 0 {name=l142 lab=vss}
C {capa.sym} 1820 800 0 0 {name=Cw_ea m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1820 770 0 0 {name=l143 lab=ea}
C {lab_pin.sym} 1820 830 0 0 {name=l144 lab=vss}
C {capa.sym} 0 1000 0 0 {name=Cw_ez m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 970 0 0 {name=l145 lab=ez}
C {lab_pin.sym} 0 1030 0 0 {name=l146 lab=vss}
C {capa.sym} 260 1000 0 0 {name=Cw_pg m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 970 0 0 {name=l147 lab=pg}
C {lab_pin.sym} 260 1030 0 0 {name=l148 lab=vss}
C {capa.sym} 520 1000 0 0 {name=Cw_ts m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 970 0 0 {name=l149 lab=ts}
C {lab_pin.sym} 520 1030 0 0 {name=l150 lab=vss}
C {capa.sym} 780 1000 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 970 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 780 1030 0 0 {name=l152 lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cw_dac m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 970 0 0 {name=l153 lab=dac}
C {lab_pin.sym} 1040 1030 0 0 {name=l154 lab=vss}
C {capa.sym} 1300 1000 0 0 {name=Cw_dbc m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 970 0 0 {name=l155 lab=dbc}
C {lab_pin.sym} 1300 1030 0 0 {name=l156 lab=vss}
C {capa.sym} 1560 1000 0 0 {name=Cw_da m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 970 0 0 {name=l157 lab=da}
C {lab_pin.sym} 1560 1030 0 0 {name=l158 lab=vss}
C {capa.sym} 1820 1000 0 0 {name=Cw_db m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1820 970 0 0 {name=l159 lab=db}
C {lab_pin.sym} 1820 1030 0 0 {name=l160 lab=vss}
C {capa.sym} 0 1200 0 0 {name=Cw_dm m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1170 0 0 {name=l161 lab=dm}
C {lab_pin.sym} 0 1230 0 0 {name=l162 lab=vss}
C {capa.sym} 260 1200 0 0 {name=Cw_x5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1170 0 0 {name=l163 lab=x5}
C {lab_pin.sym} 260 1230 0 0 {name=l164 lab=vss}
C {capa.sym} 520 1200 0 0 {name=Cw_x6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 520 1170 0 0 {name=l165 lab=x6}
C {lab_pin.sym} 520 1230 0 0 {name=l166 lab=vss}
C {capa.sym} 780 1200 0 0 {name=Cw_x7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 780 1170 0 0 {name=l167 lab=x7}
C {lab_pin.sym} 780 1230 0 0 {name=l168 lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cw_x8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1040 1170 0 0 {name=l169 lab=x8}
C {lab_pin.sym} 1040 1230 0 0 {name=l170 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cw_vcp m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 1170 0 0 {name=l171 lab=vcp}
C {lab_pin.sym} 1300 1230 0 0 {name=l172 lab=vss}
C {capa.sym} 1560 1200 0 0 {name=Cw_vcn m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1560 1170 0 0 {name=l173 lab=vcn}
C {lab_pin.sym} 1560 1230 0 0 {name=l174 lab=vss}
C {capa.sym} 1820 1200 0 0 {name=Cw_pb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1820 1170 0 0 {name=l175 lab=pb}
C {lab_pin.sym} 1820 1230 0 0 {name=l176 lab=vss}
C {capa.sym} 0 1400 0 0 {name=Cw_ibg m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1370 0 0 {name=l177 lab=ibg}
C {lab_pin.sym} 0 1430 0 0 {name=l178 lab=vss}
C {capa.sym} 260 1400 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 260 1370 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 260 1430 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=Mdec l=4u w=10u ng=1 m=2000 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l182 lab=vreg}
C {lab_pin.sym} 540 1430 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 540 1400 0 0 {name=l184 lab=vss}
T {1 nF MOS decap, sets the 25 MHz rejection and the step dip} 560 1440 0 0 0.2 0.2 {}
