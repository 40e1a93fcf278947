* Divider chain bench, vco-like drive into divchain with the bias cell
* benches/divchain.py writes both includes into the run folder.
.include header.spice
.include cells.spice

* SUPPLY METERS
.subckt cmldiv2 vdd vss ib ckp ckn qp qn
vsupply vdd supply 0
vbias ib bias 0
xcore supply vss bias ckp ckn qp qn cmldiv2_core
.ends cmldiv2

.subckt cml2cmos vdd vss ib inp inn out
vsupply vdd supply 0
vbias ib bias 0
xcore supply vss bias inp inn out cml2cmos_core
.ends cml2cmos

.subckt tspc2 vdd vss ck q
vsupply vdd supply 0
xcore supply vss ck q tspc2_core
.ends tspc2

.subckt div4 vdd vss rst_n ck q
vsupply vdd supply 0
xcore supply vss rst_n ck q div4_core
.ends div4

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvregd vregd 0 {vregd}
vvss vss 0 0
vvref vref 0 {vref}
xbias vdd vss vdd vref vss vss vss ib_div1 ib_div2 ib_c2c vss vss vss bias

* OSCILLATOR-LIKE SOURCE
* 0.8 V peak differential around 0.5 V, behind 100 Ohm a side as the tank would be
vsrcp srcp 0 sin(0.5 0.4 {fin})
vsrcn srcn 0 sin(0.5 -0.4 {fin})
rsrcp srcp ckp 100
rsrcn srcn ckn 100

* RESET
vrst rst_in 0 pwl(0 0 2n 0 2.05n {vdd})
xrst rst_n rst_in vdd vss sg13g2_buf_2

* CHAIN
xchain vdd vregd vss ib_div1 ib_div2 ib_c2c rst_n ckp ckn fb divchain

* FB LOADS
* The pfd input stage, copied as a stand-in, and the fb4 divider
XMfb_pull fb_n fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMfb_pass fb_h vdd fb vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Cw_fb_n fb_n vss 3f
Cw_fb_h fb_h vss 3f
xfb4 vregd vss rst_n fb fb4 div4
Cw_fb fb vss 10f

* RUN
* Five fb cycles are averaged after the 10 ns settling time.
.param tstep={floor(1e15/(50*fin))*1f} tstop={10n+ceil(160e12/fin)*1p}
.options method=trap
.tran {tstep} {tstop} 0 {tstep}

.meas tran i_div1 avg i(v.xchain.xdiv1.vsupply) from=10n to={tstop}
.meas tran ib_div1 avg i(v.xchain.xdiv1.vbias) from=10n to={tstop}
.meas tran i_div2 avg i(v.xchain.xdiv2.vsupply) from=10n to={tstop}
.meas tran ib_div2 avg i(v.xchain.xdiv2.vbias) from=10n to={tstop}
.meas tran i_c2c avg i(v.xchain.xc2c.vsupply) from=10n to={tstop}
.meas tran ib_c2c avg i(v.xchain.xc2c.vbias) from=10n to={tstop}
.meas tran i_tspc2 avg i(v.xchain.xtspc.vsupply) from=10n to={tstop}
.meas tran i_div4 avg i(v.xchain.xdiv4.vsupply) from=10n to={tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata divchain.dat v(ckp) v(ckn) v(xchain.d1p) v(xchain.d1n) v(xchain.d2p) v(xchain.d2n) v(xchain.c2c) v(xchain.t2) v(fb)
.endc
.end
