* COIL PI MODEL
* Series R is fixed, so Q is 10 at 8 GHz only. L carries +30 ppm/C through temper.
.subckt coil tp tn vss
L1 tp mid {0.46n*(1+30e-6*(temper-27))}
R1 mid tn 2.31
Csub_tp tp vss 25f
Csub_tn tn vss 25f
.ends coil
