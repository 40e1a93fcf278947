* jabfwd behavioural blocks, with the ports of the transistor cells
* They closed the first loop before the cells were in, and each can again stand in for its cell
* while that cell is being changed. The loop bench swaps them in by name (benches/loop.py --behavioural).

* COMPILED MODELS
.control
pre_osdi fbphase.osdi
.endc

* DIGITAL BRIDGES
* Every delay is stated, because XSPICE defaults to 1 ns.
.model jb_adc adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)
.model jb_dac10 dac_bridge(out_low=0 out_high=1.0 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model jb_dac12 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model jb_dff d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
.model jb_and d_and(rise_delay=100e-12 fall_delay=20e-12 input_load=1e-15)
.model jb_one d_pullup(load=1e-15)

* BIAS
.subckt bias vdd vss en vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv
Ireg vdd ib_reg 20u
Iregd vdd ib_regd 20u
Ivco vdd ib_vco 20u
Idiv1 vdd ib_div1 20u
Idiv2 vdd ib_div2 20u
Ic2c vdd ib_c2c 20u
Icp vdd ib_cp 20u
Iwin vdd ib_win 20u
Idrv vdd ib_drv 20u
.ends bias

* REGULATOR
.subckt ldo vdd vss en ib vref vreg
Rib ib vss 25k
Ereg vreg_i vss vol = 'v(vref) * 2 * (v(en) > 0.6)'
Rout vreg_i vreg 0.5
Cdec vreg vss 20p
.ends ldo

* OSCILLATOR AND DIVIDER CHAIN
* The two stand-ins work as a pair. The oscillator puts its frequency on tp and tn alike, 0.1 V a GHz, so the
* coil and the driver see no swing, and the chain integrates the divided phase from it (model/fbphase.va) and
* drives fb through kit inverters from a steep cosine of that phase. No node runs at the tank's frequency, so the
* time step follows the detector and the pump. The loop bench replaces the line of Bf with the measured curve of
* one band (in GHz), sets cload to the cell's load on vctrl, and sets the chain's delay and phase origin.
.subckt vco vreg vss en ib vctrl b0 b1 b2 b3 tp tn params: f0=7.63e9 fstep=0.0072 kvco=400e6 v0=0.52 cload=1f
Rib ib vss 25k
Cload vctrl vss {cload}
Bband band vss V = (v(b0) > 0.6) + 2 * (v(b1) > 0.6) + 4 * (v(b2) > 0.6) + 8 * (v(b3) > 0.6)
Bf f vss V = 1e-9 * (f0 * (1 + fstep * v(band)) + kvco * (v(vctrl) - v0))
Btp tp vss V = 0.1 * v(f) * (v(en) > 0.6)
Btn tn vss V = 0.1 * v(f) * (v(en) > 0.6)
.ends vco

.subckt divchain vdd vregd vss ib_div1 ib_div2 ib_c2c rst_n ckp ckn fb
Rib1 ib_div1 vss 25k
Rib2 ib_div2 vss 25k
Rib3 ib_c2c vss 25k
.model jb_phase fbphase(n=32 scale=0.1 fcentre=8e9 delay=0 sharpness=40 arming=1e-10)
Nphase ckp ckn rst_n vregd vss fbi x y armed jb_phase
.ic v(x)=1 v(y)=0 v(armed)=0
* fb leaves through the transistor chain's own buffer, two kit inverters on vregd with its wire estimate,
* so it has the chain's edge at the corner. The detector's input threshold turns an edge-rate difference
* between ref and fb into a static phase offset.
xout1 fbb fbi vregd vss sg13g2_inv_2
xout2 fb fbb vregd vss sg13g2_inv_2
Cw_fbb fbb vss 3f
.ends divchain

.subckt div4 vdd vss rst_n ck q
Ars [rst_n] [rstd] jb_adc
Ainv rstd rst jb_inv4
Ack [ck] [ckd] jb_adc
A1 q1b ckd null rst q1 q1b jb_dff
A2 q2b q1b null rst q2 q2b jb_dff
Aout [q2] [q] jb_dac10
.model jb_inv4 d_inverter(rise_delay=5e-12 fall_delay=5e-12 input_load=1e-15)
.ends div4

* DETECTOR
.subckt pfd vdd vss ref fb up upb dn dnb
Aref [ref] [refd] jb_adc
Afb [fb] [fbd] jb_adc
Aone one jb_one
Aup one refd null rst upd upbd jb_dff
Adn one fbd null rst dnd dnbd jb_dff
Arst [upd dnd] rst jb_and
Aup_o [upd] [up] jb_dac12
Aupb_o [upbd] [upb] jb_dac12
Adn_o [dnd] [dn] jb_dac12
Adnb_o [dnbd] [dnb] jb_dac12
.ends pfd

* PUMP
.subckt cp vdd vss en ib up upb dn dnb out params: icp=200u
Rib ib vss 25k
Bcp vss out I = icp * (v(en) > 0.6) * (0.5 * (1 + tanh(30 * (v(up) - 0.6))) - 0.5 * (1 + tanh(30 * (v(dn) - 0.6))))
.ends cp

* WINDOW COMPARATORS
.subckt wincmp vdd vss en ib vreg vctrl win_sel hi lo vmid
Rib ib vss 25k
Emid vmid vss vol = '0.52 * v(vreg)'
Bhi hi vss V = 1.2 * (v(vctrl) > v(vreg) * (v(win_sel) > 0.6 ? 0.65 : 0.88))
Blo lo vss V = 1.2 * (v(vctrl) < v(vreg) * (v(win_sel) > 0.6 ? 0.39 : 0.22))
.ends wincmp

* OUTPUT DRIVER
.subckt drv vdd vss en ib inp inn outp outn
Rib ib vss 25k
Bp outp vss V = 1.0 + 0.1 * tanh(10 * (v(inp) - v(inn)))
Bn outn vss V = 1.0 - 0.1 * tanh(10 * (v(inp) - v(inn)))
.ends drv
