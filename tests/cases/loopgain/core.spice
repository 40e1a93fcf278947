.subckt core vreg vss en ib tp tn
XMPt vtop pb vreg vreg sg13_lv_pmos w=120u l=0.3u ng=1 m=20
XMP1 tp tn vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1
XMP2 tn tp vtop nw sg13_lv_pmos w=200u l=0.13u ng=100 m=1
XMN1 tp tn vss vss sg13_lv_nmos w=100u l=0.3u ng=50 m=1
XMN2 tn tp vss vss
+ sg13_lv_nmos w=100u l=0.3u ng=50 m=1
XCcp0 tp gp0 cap_cmim w=15.24u l=15.24u m=1
XMVp0 vctrl gp0 vctrl vss sg13_lv_nmos w=24u l=0.3u ng=5 m=1 rfmode=1
.ends core
