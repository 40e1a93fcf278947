* jabfwd top: the analog core with its coil, reference buffer and supplies
* The logic's outputs (ldo_en, vco_en, cp_en, preset, win_sel, b0-b3) and inputs (clk, fb4, hi, lo) are
* ports here, so a bench holds them with kit tie cells or buffers until the logic is placed above.

.subckt jabfwd vdd vss vref ref rst_n ldo_en vco_en cp_en preset win_sel b0 b1 b2 b3
+ clk fb4 hi lo outp outn vctrl

* ALWAYS-ON SUPPLIES
* Bias and the vregd regulator are tied on, not enabled by the logic, because the logic's clock
* comes from refbuf and the clk divider on vregd. An enable from the logic would deadlock start-up.
xtiehi on vdd vss sg13g2_tiehi
xbias vdd vss on vref ib_reg ib_regd ib_vco ib_div1 ib_div2 ib_c2c ib_cp ib_win ib_drv bias
xregd vdd vss on ib_regd vref vregd ldo

* OSCILLATOR SUPPLY
xreg vdd vss ldo_en ib_reg vref vreg ldo

* OSCILLATOR AND COIL
xvco vreg vss vco_en ib_vco vctrl b0 b1 b2 b3 tp tn vco
xcoil tp tn vss coil

* REFERENCE BUFFER
* Two kit inverters on vregd square the incoming 1.2 V reference for the pfd and the clk divider.
xref1 refb ref vregd vss sg13g2_inv_2
xref2 refi refb vregd vss sg13g2_inv_2

* FEEDBACK PATH
xchain vdd vregd vss ib_div1 ib_div2 ib_c2c rst_n tp tn fb divchain

* DETECTOR, PUMP AND FILTER
xpfd vdd vss refi fb up upb dn dnb pfd
xcp vdd vss cp_en ib_cp up upb dn dnb vctrl cp
xlf vctrl vss vmid preset lf

* WINDOW COMPARATORS
xwin vdd vss on ib_win vreg vctrl win_sel hi lo vmid wincmp

* LOGIC CLOCKS
* Both dividers run on vregd, and their 1.0 V outputs are shifted to vdd for the logic.
xclk vregd vss rst_n refi clk_low div4
xfb4 vregd vss rst_n fb fb4_low div4
xclk_shift vdd vregd vss clk_low clk lvlshift
xfb4_shift vdd vregd vss fb4_low fb4 lvlshift

* OUTPUT DRIVER
xdrv vdd vss on ib_drv tp tn outp outn drv

* WIRE ESTIMATES
Cw_refb refb vss 3f
Cw_refi refi vss 8f
Cw_fb fb vss 8f
Cw_up up vss 4f
Cw_upb upb vss 4f
Cw_dn dn vss 4f
Cw_dnb dnb vss 4f
Cw_vctrl vctrl vss 10f
Cw_tp tp vss 12f
Cw_tn tn vss 12f
Cw_clk_low clk_low vss 3f
Cw_fb4_low fb4_low vss 3f
Cw_clk clk vss 15f
Cw_fb4 fb4 vss 15f
.ends jabfwd
