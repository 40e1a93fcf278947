.subckt lf vctrl vss vmid preset
XR1 vctrl vc1 vss rppd w=1e-6 l=71.3e-6 m=1 b=0
XC1 vc1 vss cap_cmim w=30.2e-6 l=30.2e-6 m=4
XM1 vctrl preset vmid vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
.ends
