.subckt lf vctrl vss vmid preset
XR1 vctrl vc1 vss rppd w=1e-6 l=71.3e-6 m=1 b=0
XR2 vc1 vc2 vss rppd w=1u l=20u m=1 b=0
XC1 vc2 vss cap_cmim w=30.2e-6 l=30.2e-6 m=4
.ends
