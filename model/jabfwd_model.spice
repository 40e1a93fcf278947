* jabfwd behavioural model: detector, pump, filter and dividers

* DIGITAL MODELS
* Every XSPICE delay is stated, because the defaults are 1 ns.
.model fromanalog adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model toanalog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)
.model detectorff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0
+ rise_delay=10e-12 fall_delay=10e-12)
* The reset path sets the minimum up and down pulse: and gate plus reset and output delays
.model resetgate d_and(rise_delay=60e-12 fall_delay=60e-12 input_load=1e-15)
.model tiehigh d_pullup(load=1e-15)
.model divff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 ic=0
+ rise_delay=10e-12 fall_delay=10e-12)
.model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12 input_load=1e-15)

* DETECTOR
* up rises on ref, dn on fb, and both clear once both are high.
.subckt pfdmodel ref fb up dn
aref [ref] [refd] fromanalog
afb [fb] [fbd] fromanalog
aone one tiehigh
aup one refd null clear upd upn detectorff
adn one fbd null clear dnd dnn detectorff
aclear [upd dnd] clear resetgate
aout [upd dnd] [up dn] toanalog
.ends pfdmodel

* PUMP
* The detector and pump's net charge per cycle Q(e) against phase error e, measured on the pfdcp bench's
* deck at the corner with out at the bench's level, and scaled in vctrl by the pump's current table. The node
* s integrates up - dn (0 to 1) in ns, so during a net pulse it is the error reached so far, and the pump
* gives dQ/de at s, which adds up to Q(e) - Q(0) over the pulse. s returns to zero once both pulses have
* ended. Q(0), the kick at zero error, is given as its mean current q0 * fref. The slopes g1 to g12 hold
* between the errors e1 to e13 (ns), and the end slopes carry on beyond them. h1 to h7 are the pump's
* current at the levels l1 to l7 over its current at the bench's level, falling to nothing at ground and at
* vtop. up, dn and en are 0 to 1.
* pwl leads its expression, because ngspice refuses brace values in a pwl that follows an operator.
.subckt netchargepump up dn out en params: fref=250e6 q0=0 d=5e-5 vtop=1.2
+ e1=-0.1 e2=-0.05 e3=-0.02 e4=-0.01 e5=-0.005 e6=-0.002 e7=0 e8=0.002 e9=0.005 e10=0.01 e11=0.02 e12=0.05 e13=0.1
+ g1=200u g2=200u g3=200u g4=200u g5=200u g6=200u g7=200u g8=200u g9=200u g10=200u g11=200u g12=200u
+ l1=0.05 l2=0.22 l3=0.385 l4=0.55 l5=0.715 l6=0.88 l7=1.1 h1=1 h2=1 h3=1 h4=1 h5=1 h6=1 h7=1
Bs 0 s I = 1e-3 * (v(up) - v(dn)) - 0.1 * v(s) * (1 - v(up)) * (1 - v(dn))
Cs s 0 1p
Bshape shape 0 V = pwl(v(out), 0, 0, {l1}, {h1}, {l2}, {h2}, {l3}, {h3}, {l4}, {h4}, {l5}, {h5}, {l6}, {h6},
+ {l7}, {h7}, {vtop}, 0)
Bpump 0 out I = pwl(v(s), {e1 - 1}, {g1}, {e2 - d}, {g1}, {e2 + d}, {g2}, {e3 - d}, {g2},
+ {e3 + d}, {g3}, {e4 - d}, {g3}, {e4 + d}, {g4}, {e5 - d}, {g4}, {e5 + d}, {g5}, {e6 - d}, {g5}, {e6 + d},
+ {g6}, {e7 - d}, {g6}, {e7 + d}, {g7}, {e8 - d}, {g7}, {e8 + d}, {g8}, {e9 - d}, {g8}, {e9 + d}, {g9},
+ {e10 - d}, {g9}, {e10 + d}, {g10}, {e11 - d}, {g10}, {e11 + d}, {g11}, {e12 - d}, {g11}, {e12 + d}, {g12},
+ {e13 + 1}, {g12}) * (v(up) - v(dn)) * v(en) * v(shape)
Bkick 0 out I = {q0 * fref} * v(en) * v(shape)
.ends netchargepump

* PUMP AS A CURRENT TABLE
* The logic bench's pump, with stated currents.
* Up and down currents measured at vctrl levels l1 to l7, falling to nothing at ground and at vtop; up and dn
* are 0 to 1.
.subckt pumpmodel up dn out en vtop=1.2
+ l1=0.05 l2=0.22 l3=0.385 l4=0.55 l5=0.715 l6=0.88 l7=1.1
+ u1=200u u2=200u u3=200u u4=200u u5=200u u6=200u u7=200u
+ d1=200u d2=200u d3=200u d4=200u d5=200u d6=200u d7=200u
Bpump 0 out I = v(en) * (v(up) * pwl(v(out), 0, 0, l1, u1, l2, u2, l3, u3, l4, u4, l5, u5, l6, u6, l7, u7, vtop, 0)
+ - v(dn) * pwl(v(out), 0, 0, l1, d1, l2, d2, l3, d3, l4, d4, l5, d5, l6, d6, l7, d7, vtop, 0))
.ends pumpmodel

* FILTER
* The lf cell itself (kit rppd, cap_cmim and its preset switch), and the oscillator and comparator load on
* vctrl as one more cap_cmim.
.subckt filtermodel vctrl vss vmid preset loadside=5u
xlf vctrl vss vmid preset lf
Xload vctrl vss cap_cmim w={loadside} l={loadside} m=1
.ends filtermodel

* DIVIDE BY FOUR
* clk from ref and fb4 from fb, as the two div4 of the top
.subckt div4model in out rst_n
ain [in] [ind] fromanalog
arst [rst_n] [rstd] fromanalog
aninv rstd rst inverter
a1 q1n ind null rst q1 q1n divff
a2 q2n q1n null rst q2 q2n divff
aout [q2] [out] toanalog
.ends div4model
