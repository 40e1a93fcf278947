.subckt core vreg vss en ib tp tn
XMP1 tp gp1 vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1
XMP2 tn gp2 vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1
XCXP1 tn gp1 cap_cmim w=20u l=20u m=1
XCXP2 tp gp2 cap_cmim w=20u l=20u m=1
XRgp1 vbp gp1 vss rppd w=0.5e-6 l=40u m=1 b=0
XRgp2 vbp gp2 vss rppd w=0.5e-6 l=40u m=1 b=0
XMN1 tp tn vss vss sg13_lv_nmos w=100u l=0.3u ng=50 m=1
XMN2 tn tp vss vss sg13_lv_nmos w=100u l=0.3u ng=50 m=1
.ends core
