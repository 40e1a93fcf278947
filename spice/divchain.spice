.subckt divchain vdd vregd vss ib_div1 ib_div2 ib_c2c rst_n ckp ckn fb

* CML STAGES ON VDD
xdiv1 vdd vss ib_div1 ckp ckn d1p d1n cmldiv2
xdiv2 vdd vss ib_div2 d1p d1n d2p d2n cmldiv2
* The second stage keeps the full current. At half current it stopped dividing at the
* slow corner on the oscillator's own 0.55 V swing, since its clock pairs' current follows the
* first stage's output swing.

* CMOS STAGES ON VREGD
xc2c vregd vss ib_c2c d2p d2n c2c cml2cmos
xtspc vregd vss c2c t2 tspc2
xdiv4 vregd vss rst_n t2 fbq div4

* FEEDBACK BUFFER
* The same two inverters as refbuf, and fb carries the fb4 divider as refi carries the clk divider, so
* the pfd's two inputs see one driver and one load. The div4's own output gave fb about twice refi's
* edge, which the detector's input threshold turns into a static phase offset.
xfbbuf1 fbb fbq vregd vss sg13g2_inv_2
xfbbuf2 fb fbb vregd vss sg13g2_inv_2

* WIRE ESTIMATES
Cw_d1p d1p vss 6f
Cw_d1n d1n vss 6f
Cw_d2p d2p vss 8f
Cw_d2n d2n vss 8f
Cw_c2c c2c vss 4f
Cw_t2 t2 vss 4f
Cw_fbq fbq vss 3f
Cw_fbb fbb vss 3f

.ends divchain
