# Oscillator (vco) and coil

The oscillator is a complementary cross-coupled LC core on vreg. A PMOS tail (MPt) feeds the common source node
vtop of the PMOS pair, and the NMOS pair sits on vss. The tail copies 400 uA from the reference diode MPd 12.5
times, so the core runs on 5 mA by its ratio (4.3 mA at tt, 3.2 to 5.7 mA over the corners, see Not met). The
reference is 20 times the 20 uA on ib, through the NMOS mirror MNm, so that pb holds to vreg up to the ripple
frequency.

The NMOS pair (MN1, MN2) is DC cross-coupled, so its Vgs at half the tail current sets the tank's common mode (0.44 to 0.57 V
over the corners). The PMOS pair (MP1, MP2) takes its gates from the opposite drains through Cxp1 and Cxp2 (4.5 pF
of cap_cmim each) and is biased from vbp through Rxp1 and Rxp2 (2 kOhm of rppd). vbp comes from MPb, a
diode-connected copy of the PMOS pair at its current density (16 um at 200 uA), whose source sits on vs. Rw1 and
Rw2 (650 Ohm and 8 kOhm) hold vs at about 0.80 vreg, so vtop settles within about 20 mV of vs whatever |Vtp| is, and
the tail keeps 0.17 to 0.19 V across it on every corner's lowest vreg (figures of the 20 uA replica; the tail's
headroom over the corners was not measured again on the 200 uA one). The replica's current follows ib, so about
0.12 V of the drop in Rw1 moves with ib over process rather than with vreg. The swing moves the mean of each PMOS gate by
about 60 mV as the tank grows, and the gates and vbp recover through Rxp and MPb with about 20 ns on Cxp. With 30
kOhm and a 20 uA replica that took 190 ns, and the frequency crept up 20 MHz over the first 0.4 us of every run
(see Design failures). In the DC-coupled core vreg had to carry
Vtn + |Vtp| and the tail, which it could not do at ss and -40 C on 0.98 V (see Design failures).

The PMOS pair shares one n-well in its own guard ring. The well is on vreg through Rnw with 0.6 pF of cap_cmim, so
neither the sources at vtop nor the drains on the tank are ever forward-biased (nwell_forward_v is -0.14 to -0.17 V
in the runs below). The kit's vertical PNP (pnpMPA, emitter at vtop, base on the well, collector on vss) stays in
the cell as the well's diode and parasitic transistor, so every bench carries it.

The varactor is split into five segments of sg13_lv_nmos with rfmode=1 on each side. Each segment's gate is
coupled to the tank through cap_cmim and biased through 20 kOhm of rppd from its own bias node vg0 to vg4. The
source and drain of segments 0 and 1 sit on vctrl. Segments 2 to 4 see vf, which is vctrl less one Vgs of the NMOS
follower MF (100 uA), so no gate has to sit above vreg. The capacitance of a segment falls where the voltage on
its source and drain rises through its bias less one threshold, and the five turns are spread over the tracking
window.

Each bias node is a tap of a 5 kOhm rppd string on vreg (200 uA), plus the Vgs of a diode-connected varactor
replica (MR0 to MR4, 2 uA each). Segments 0 and 2 share tap0, so the string has four taps, and every replica
returns its current into its tap. A segment's turn sits at its tap's share of vreg and moves with the varactor's
own threshold, not with vtop or the core. The replicas are 240 um wide, so at 2 uA they run deep in weak
inversion, where Vgs falls about 1 mV/C (0.6 mV/C at the earlier 2 um). The gates then fall faster with
temperature than the segments' own thresholds, and every turn moves down as the core warms and the tank slows.
The follower segments' replicas sit on plain taps as well, without a copy of the follower, so the fall of MF's
Vgs with temperature (0.27 mV/C at tt) moves their turns down too. The price is that their turns follow MF's
process spread, about 35 mV up at slow and down at fast. Every bias node is filtered to 1 MHz by 160 kOhm of rppd
and 1 pF of cap_cmim before the gates. The replica nodes also have 400 kOhm to vreg beside their PMOS current
source, so that no node of the network is left without a DC path when the operating point is solved at -40 C.

| segment | width (um) | on | replica on | tap's share of vreg |
|---|---|---|---|---|
| 0 | 36 | vctrl | tap0 | 0.356 |
| 1 | 20.5 | vctrl | tap2 | 0.555 |
| 2 | 21 | vf | tap0 | 0.356 |
| 3 | 21 | vf | tap1 | 0.497 |
| 4 | 40 | vf | tap3 | 0.712 |

The shares of taps 0 to 2 put every gate bias at tt and 27 C within 4 mV of the network it replaced (taps and
follower copies, op runs of the osc deck on be0de71), so the tuning curves at tt stayed where they were fitted.
Tap 3 sits 70 mV higher than that, and segments 0 and 4 were widened from 24 and 26 um, once the coupled-gate core
had flattened the turns (see Design failures).

The bank has four binary bits. Each bit is a pair of cap_cmim from tp and tn to an NMOS switch across the pair.
The switch gate comes from an inverter on vreg, so a set bit opens its switch and the frequency rises with the band
code. The inverters are sized with their bit (1 um PMOS and 0.5 um NMOS for bit 0, eight times that for bit 3), so
every switch turns off within about 0.5 ns. While the switch conducts, two small NMOS pull-downs hold its nodes at
vss. While it is open, two PMOS pull-ups hold them at vreg, so that the tank's swing can neither turn the switch on
nor forward-bias its junctions. The pull-ups stay at 1 um for every bit. Wider ones settle sooner but load the
tank (see Design failures).

The fixed tank trim (Cfp and Cfn) was removed with the new core, since the core lowers every band by more than
the trim did and band 15 needs the margin.

The tail and its reference run whenever vreg is up. While en is low, MNdump holds vtop near vss, so the tail's
current flows to vss and the pairs are off. When en rises, MNdump opens and the current moves into the core, so the
regulator's load hardly changes at enable. This is needed because the regulator takes some 300 ns to carry a 2 mA
step (see Design failures). The vco therefore draws its tail current from the time vreg is enabled, and the
start-up sequence holds it there for about 1 us before vco_en rises.

The coil (spice/coil.spice) is a pi model kept outside the drawn cell: 0.46 nH with +30 ppm/C through temper, 2.31
Ohm in series for Q = 10 at 8 GHz, and 25 fF to the substrate at each end. It was 0.5 nH until the 5 mA core's
swing and capacitance lowered band 15 below 8.0 GHz at 0.64 V (see Design failures). The series resistance is held constant,
so Q does not fall with temperature in this model.

| port | direction | function |
|---|---|---|
| vreg, vss | supply | 1.0 V from the ldo |
| en | in | 1 runs the core, 0 sends the tail current to vss and stops the core (1.2 V logic) |
| ib | in | 20 uA from the bias cell into MNd |
| vctrl | in | tuning voltage, 0.2 to 0.9 V |
| b0, b1, b2, b3 | in | band code B (1.2 V logic), frequency rises with B |
| tp, tn | inout | tank, to the coil, the first cmldiv2 and the drv |

| device | size | role |
|---|---|---|
| MNd (sg13_lv_nmos) | 24 um / 4 um | ib diode, unit of every NMOS mirror |
| MNm | 24 um / 4 um, m = 20 | 400 uA tail reference |
| MPd, MPt (sg13_lv_pmos) | 120 um / 0.3 um, m = 4 and 50 | tail mirror, 5 mA |
| MNdump | 40 um / 0.13 um, 4 fingers | tail into vss while en is low |
| MIep, MIen | PMOS 1 um, NMOS 0.5 um, 0.13 um | enable inverter on vreg |
| Ct (cap_cmim) | 20 um x 20 um | vtop decoupling |
| MP1, MP2 (sg13_lv_pmos) | 200 um / 0.13 um, 100 fingers | PMOS pair, gates through Cxp1 and Cxp2, n-well on nw |
| MN1, MN2 (sg13_lv_nmos) | 150 um / 0.2 um, 75 fingers | NMOS pair, DC cross-coupled |
| Cxp1, Cxp2 (cap_cmim) | 55 um x 55 um (4.5 pF) | PMOS gate coupling, about 13 times the gate |
| Rxp1, Rxp2 (rppd) | 1 um x 7.4 um (2 kOhm) | PMOS gate bias from vbp |
| Rw1, Rw2 (rppd), Cvs | 2 um x 4.76 um and 1 um x 30.5 um (650 Ohm and 8 kOhm), 20 um x 20 um | vs at about 0.80 vreg |
| MPb (sg13_lv_pmos), MNb, Cbp | 1.6 um / 0.13 um m = 10, 24 um / 4 um m = 10, 20 um x 20 um | PMOS replica on vs, its 200 uA sink, vbp decoupling |
| Rnw (rppd), Cnw | 1 um x 2 um, 20 um x 20 um | n-well on vreg |
| Qwell (pnpMPA) | 400 um x 0.3 um emitter | the pair's p+ sources, well and substrate |
| Rs0 to Rs4 (rppd) | w = 0.5 um, m = 10, l = 33.35, 13.28, 5.35, 14.77 and 27.0 um (5 kOhm in all) | tap string |
| MNf, MF | 24 um / 4 um m = 5, 20 um / 0.5 um | 100 uA follower for segments 2 to 4 |
| MNp, MPr, MPr0 to MPr4 | 24 um / 4 um, 2 um / 2 um (m = 10 and 1) | 2 uA into each replica |
| Rb0 to Rb4 (rppd) | 0.5 um x 769 um, 400 kOhm | DC path of the replica nodes |
| MR0 to MR4 (sg13_lv_nmos, rfmode=1) | 240 um / 0.3 um, 48 fingers | diode-connected varactor replicas in weak inversion |
| Rf0 to Rf4, Cf0 to Cf4 | about 34 kOhm (0.5 um x 66.2 um, scaled from 308 um for 160 kOhm), 73 um x 73 um (8 pF; 26,600 um2 for the five) | filters of the bias nodes, corner estimated at 0.5 MHz with the gates on the node |
| MVp0 to MVn4 (sg13_lv_nmos, rfmode=1) | as in the segment table, 0.3 um, about 5 um a finger | varactor segments |
| Ccp0 to Ccn4 (cap_cmim) | 14.1 to 19.7 um square, about 5 times the segment | gate coupling |
| Rgp0 to Rgn4 (rppd) | about 6 kOhm (0.5 um x 11.5 um, scaled from 38.3 um for 20 kOhm) | gate bias |
| Cbp0..3, Cbn0..3 (cap_cmim) | units of 4.3 um x 4.3 um, m = 1, 2, 4, 8 (bit 0 is 4.43 um) | bank |
| MS0..3 | 28 um / 0.13 um per unit | bank switches |
| MDp, MDn | 0.5 um / 0.13 um | switch node pull-downs |
| MUp, MUn (sg13_lv_pmos) | 1 um / 0.13 um | switch node pull-ups while open |
| MIp0..3, MIn0..3 | PMOS 1 to 8 um, NMOS 0.5 to 4 um, 0.13 um | switch drive inverters on vreg, sized with the bit |

Wire estimates of 2 to 10 fF sit on tp, tn, vtop, vbp, vs, the PMOS gates, vf, the varactor gates, the bias nodes
and the bank nodes.

## Results

### Start-up loop gain

The loop gain is the differential loop transmission of the whole core, with the coupling capacitors and bias
resistors in. A design deck (build/design/lg.py, not committed) composes bias, ldo, vco, coil, both cmldiv2 and
drv as the start bench does, at band 0 or 15 and vctrl 0.2 V, with the corner's models. In a copy of the vco the
sensing pins are renamed from tp and tn to cut nets cutp and cutn:

| instance | node of its netlist line | tank net |
|---|---|---|
| XMN1 (`XMN1 tp tn vss vss sg13_lv_nmos ...`) | 2, the gate | tn |
| XMN2 | 2, the gate | tp |
| XCxp1 (`XCxp1 tn gxp1 cap_cmim ...`) | 1, the tank plate | tn |
| XCxp2 | 1, the tank plate | tp |

A 0 V source joins each cut net to its tank net, so the operating point is the closed core's. Two copies of the
deck run side by side. One drives the two series sources antisymmetrically with AC 1 (voltage injection, which
gives Lv, the tank's differential voltage over the cut's). The other injects AC 1 into cutp and cutn in
antiphase (current injection, which gives Li, the current the tank side returns over the current into the
gates). The loop gain is (1 - Lv Li) / (2 - Lv - Li), Middlebrook's double-injection result written for positive
feedback, read where its phase crosses zero near the oscillation frequency. On the DC-coupled core the deck gives
1.484 at tt and 0.780 at ss, -40 C and vref 0.49 V in band 0, the figures of (gmn + gmp)/2 over the tank's loss
that had been taken on that schematic.

| corner | band 0 before | band 15 before | band 0 after | band 15 after |
|---|---|---|---|---|
| tt, 27 C | 1.484 | 1.565 | 2.527 | 2.639 |
| tt, -40 C | 1.438 | 1.508 | 2.582 | 2.685 |
| tt, 125 C | 1.460 | 1.552 | 2.372 | 2.493 |
| slow (ss, 125 C, 1.14 V, vref 0.51 V) | 1.256 | 1.364 | 2.211 | 2.366 |
| ss, -40 C, 1.14 V, vref 0.51 V | 0.991 | 1.061 | 2.399 | 2.537 |
| ss, -40 C, 1.14 V, vref 0.49 V | 0.780 | 0.843 | 2.325 | 2.470 |
| fast (ff, -40 C, 1.26 V, vref 0.49 V) | 1.728 | 1.775 | 2.785 | 2.849 |
| ff, 125 C, 1.26 V, vref 0.49 V | 1.624 | 1.689 | 2.559 | 2.642 |

"Before" is the schematic of 3d64afe with the 0.5 nH coil, and "after" the schematic of bdd055e with the 0.46 nH
coil (`python3 build/design/lg.py VCO XMN1:2,XMN2:2,XCxp1:1,XCxp2:1 CORNERS` on the netlist that `make netlist`
writes, with XMP1:2,XMP2:2 in place of the capacitors before). The zero-phase frequency is 7.53 to 7.66 GHz in band
0 and 8.11 to 8.29 GHz in band 15 after. At tt and -40 C the two bands ran in separate decks, since the operating
point of the deck with four copies did not converge there. The least gain, 2.211 at slow in band 0, misses the 2.3
that was aimed for (see Not met).

The tank's differential loss at 7.46 GHz in band 0 at tt was taken from a second deck on 3d64afe, with the pairs'
gates held at their operating point and parts removed in turn. Of 6.75 mS, the coil takes 4.52 mS, the pairs'
drains 0.54 mS, the varactor gate resistors 0.29 mS, the driver 0.16 mS and the first divider 0.04 mS. The
remaining 1.2 mS is the varactor channels, the bank and the rest of the cell. Only the current and the pairs were
open to this change, so the gain came from 2.5 times the current and a wider, shorter NMOS pair.

### Start and range on the new core

| run | start_amp_min_v (V) | nwell_forward_v (V) |
|---|---|---|
| ss, -40 C, vdd 1.14 V, vref 0.49 V | 0.6846 | -0.162 |
| slow at -40 C (vref 0.51 V) | 0.7079 | -0.177 |

These are `signoff sim signoff/jabfwd.toml start --corner slow --at temp=-40 --at vdd=1.14 --at vref=0.49 --out
build/start_sc49_c46` and `signoff sim signoff/jabfwd.toml start --corner slow --at temp=-40 --out
build/start_slow_cold_c46` on bdd055e. Before the change the first gave 0.0009 V (build/start_sc_base on 3d64afe).

Bands 0 and 15 alone on bdd055e (`signoff sim signoff/jabfwd.toml osc_ends --corner tt --at temp=27 --at vdd=1.2
--at vref=0.5 --out build/ends_tt_c46`, and the same for slow at 125 C, 1.14 V and vref 0.51 V, for fast at -40 C,
1.26 V and vref 0.49 V, and for slow at the low-supply crossing, into build/ends_slow_c46, build/ends_fast_c46 and
build/ends_sc49_c46) gave the figures below. The calibration-window columns are read from each run's ends.txt
with the osc bench's own curve fit (mean of the rising and falling ramps).

| figure | tt | slow | fast | ss, -40 C, 0.98 V | target |
|---|---|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.494 / 8.344 | 7.493 / 8.424 | 7.457 / 8.219 | 7.568 / 8.546 | at most 7.68 / at least 8.0 |
| band 0 at 0.40 V (GHz) | 7.554 | 7.552 | 7.517 | 7.631 | at most 7.68 |
| band 15 at 0.64 V (GHz) | 8.243 | 8.321 | 8.118 | 8.435 | at least 8.0 |
| kvco_min_mhz_v / kvco_max_mhz_v | 251.2 / 497.7 | 237.0 / 499.4 | 254.7 / 480.2 | 274.8 / 558.9 | 300 to 600 |
| swing_v | 1.643 | 1.643 | 1.621 | 1.521 | |
| nwell_forward_v | -0.156 | -0.137 | -0.168 | -0.162 | at most 0.2 |

The swing is about 1.5 times what the 2 mA core gave (1.09 V at tt), and the larger swing averages the varactor's
C-V curve more, so Kvco fell below 300 MHz/V in both bands. The varactor, its taps and the bank were left as they
were.

The whole osc bench at tt on c3f8195, whose cells are those of bdd055e (`JABFWD_OSC_JOBS=2 signoff sim
signoff/jabfwd.toml osc --corner tt --out build/osc_tt_new`, 949 s of CPU), gave the figures below against the
same bench on 9408c36. The slow and fast corners of the whole bench were not run on the new core.

| figure | tt, new core | tt, 9408c36 | target |
|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.494 / 8.384 | 7.560 / 8.598 | at most 7.68 / at least 8.0 |
| overlap_min_pct | 357.6 | 385 | at least 20 |
| kvco_min_mhz_v / kvco_max_mhz_v | 251.2 / 512.3 | 339.8 / 588.6 | 300 to 600 |
| band_step_min_pct / band_step_pct | 0.47 / 0.75 | 0.50 / 0.89 | above 0.1 / about 0.7 |
| pushing_mhz_v | -486.1 | -255 | about 100 |
| drift_mv_c | 1.65 | 3.17 | 1.8 |
| swing_v, power_mw | 1.637, 5.46 | 1.093, 2.71 | power at most 6 |
| nwell_forward_v | -0.153 | 0.030 | at most 0.2 |

### Gate bias that settles

With the PMOS gates on a 200 uA replica through 2 kOhm (Design failures) the osc bench on 8217af0 (`signoff sim
signoff/jabfwd.toml osc --corner C --out build/osc_C_rxp`, with JABFWD_OSC_JOBS at 2 or 3) gave the figures below.
Every curve is now read on a settled core, so they moved against the tables further down.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.435 / 8.321 | 7.434 / 8.385 | 7.408 / 8.218 | at most 7.68 / at least 8.0 |
| range_bottom_in_window_ghz / range_top_in_window_ghz | 7.505 / 8.207 | 7.504 / 8.276 | 7.477 / 8.102 | at most 7.68 / at least 8.0 |
| kvco_min_mhz_v / kvco_max_mhz_v | 291.2 / 512.3 | 257.6 / 500.1 | 301.8 / 526.5 | 300 to 600 |
| band_step_pct | 0.73 | 0.84 | 0.61 | about 0.7 |
| vco_drift_mv_c (band 15 at 0.39 V, -40 C) | 1.111 | 1.162 | 0.991 | at most 1.8 |
| pushing_mhz_v | -518.2 | -413.5 | -632.6 | about 100 |
| ramp_lag_mhz, swing_v | 10.0, 1.601 | 14.5, 1.601 | 13.2, 1.580 | |
| power_mw | 5.51 | 5.72 | 5.47 | at most 6 |

The drift doubled against the unsettled readings (0.55, 0.79 and 0.51 mV/C in CI's run S), because the 27 C run
and the -40 C run had each been read some 20 MHz low, by different amounts. The least Kvco moved up at fast and
stays under 300 MHz/V at tt and slow, at the top of band 0.

The loop bench's step run (`JABFWD_MODEL_JOBS=1 JABFWD_LOOP="--runs step" signoff sim signoff/jabfwd.toml loop
--corner C`) now finds the oscillator 0.68 and 0.95 MHz off its held curve at tt and slow, where run S found 4.25
and 2.43 MHz, and the model follows it within 18.5 and 6.6 %. The step run's CPU rose from 613 to 1669 s at tt,
since each of its three decks spends 80 ns on the tank's start.

### Start-up servo

Every bench that reads the oscillator gave the core 80 ns from the tank's start (Design failures, Rxp), and
by the decks' lengths those starts took about a third of CI's CPU (an estimate from run AA's runs, not a count). The cause of the wait: as the swing grows in the first 5 ns it pulls
the mean of each PMOS gate about 50 mV below vbp (gxp1 0.1335 V and gxp2 0.1280 V over 4 to 5 ns against vbp's
0.1873 V at the operating point, tt, band 12, 0.52 V), and the gates then return through Rxp on Cxp with vbp, vtop
and vs behind them. At 80 ns the gates still stood 1.0 to 1.3 mV below their final level and the frequency 0.4
to 0.6 MHz below the value it reaches once they are there.

The benches now start the tank with osc.settled_start: the tank start as before and, for the first 12 ns only, a
servo of bench elements on each gate. An ideal copy of vbp less the gate feeds an RC of 0.5 ns (500 Ohm, 1 pF),
and a current of 5 mA/V times that filtered difference flows into the gate, with the gain ramped to zero from
10 to 12 ns. The copy loads no node and the filter passes the 8 GHz swing at 1/25, so the servo sets only the
gates' mean; from 12 ns on its current is zero and the core runs as drawn. osc.T_SETTLE, the time from which the
benches read, fell from 80 to 25 ns. The start bench, which judges the start itself, keeps the plain tank start,
and so does the model's divider chain deck, which reads edge delays at 12 ns. The loop bench's whole deck and the
model's shared ripple and kick start (model notes) keep 80 ns with the servo; whether the whole deck is settled at
25 ns has not been run (loop notes).

Design runs of the osc bench's held deck with vctrl at 0.52 V (made from run AA's deck, not kept) gave:

| corner, band | no servo, 80 ns | servo, 20 ns | servo, 25 ns | servo, 30 ns | servo, 40 ns | no servo, 155 ns |
|---|---|---|---|---|---|---|
| tt, band 12 (GHz) | 8.03152 | 8.03229 | 8.03217 | 8.03213 | 8.03213 | 8.03179 |
| slow, band 0 | 7.55832 | 7.55912 | 7.55894 | 7.55886 | | |
| fast, band 15 | 8.04618 | 8.04660 | 8.04656 | 8.04658 | | |

With the servo the gates stand within 0.1 mV of vbp from 15 ns, and from 25 ns the frequency moves by under 0.1
MHz. A fixed charge put on the gates at 5 ns in place of the servo was tried too (3, 4.8 and 6.5 pF times the
gap): 4.8 pF matched, but 3 and 6.5 pF left 2 MHz at 30 ns either way, and the gates' charge differs with the
corner's capacitors, so the servo, which needs no such figure, was kept. The readings now sit 0.4 to 0.65 MHz
above the 80 ns ones, where the gates have settled. The varactors' gate bias filters (34 kOhm and 8 pF, about 270
ns) are not helped: vg0 stands 1.0 mV lower at 25 ns than at 80 ns (worth about 0.1 MHz), and from there it keeps
creeping as before, by about 0.2 MHz over the next 100 ns at tt.

### Varactor on the new core

The varactor was retuned on the coupled-gate core: segment 0 at 36 um, segment 4 at 40 um with tap 3 at 0.712 of
vreg, and the bias network of the section above. osc_ends on the schematic of d9c67a4 (`signoff sim
signoff/jabfwd.toml osc_ends --corner tt --at temp=27 --at vdd=1.2 --at vref=0.5 --out build/ends_tt_r1`, and the
same for slow at 125 C, 1.14 V and vref 0.51 V into build/ends_slow_r1, for fast at -40 C, 1.26 V and vref 0.49 V
into build/ends_fast_r1, for slow at -40 C and 1.14 V into build/ends_cold_r1 and for slow at 27 C and 1.26 V into
build/ends_hs_r1) gave:

| figure, bands 0 and 15 | tt | slow | fast | ss, -40 C, 1.14 V | ss, 27 C, 1.26 V | target |
|---|---|---|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.399 / 8.252 | 7.410 / 8.338 | 7.357 / 8.129 | 7.434 / 8.399 | 7.414 / 8.351 | at most 7.68 / at least 8.0 |
| range_bottom_in_window_ghz | 7.468 | 7.478 | 7.426 | 7.504 | 7.481 | at most 7.68 |
| range_top_in_window_ghz | 8.142 | 8.231 | 8.017 | 8.275 | 8.237 | at least 8.0 |
| kvco_min_mhz_v / kvco_max_mhz_v | 295.1 / 481.8 | 257.1 / 484.5 | 291.6 / 488.9 | 316.5 / 506.3 | 307.8 / 473.3 | 300 to 600 |
| swing_v | 1.604 | 1.603 | 1.584 | 1.506 | 1.596 | |
| ramp_lag_mhz | 9.6 | 13.2 | 8.8 | 11.6 | 10.6 | |

The cold crossing and the top of the supply are inside 300 to 600 MHz/V now, as the coupled-gate core's swing no
longer collapses at ss and -40 C (1.51 V against 1.60 V at tt). kvco_min is missed at the top of band 0 at tt,
slow and fast. Within one band Kvco spans 1.29 to 1.36 times at tt and 1.47 to 1.51 times at slow, where the least slope sits at
0.86 to 0.88 V.

The sixteen-band osc bench at tt with the 20 ns and 16 ns holds (`signoff sim signoff/jabfwd.toml osc --corner tt
--out build/osc_tt_g` on d55d712, the same vco as d9c67a4) gave the figures below. Its bands and pushing runs were
copied from the run cache (reused_runs = 2), from the identical decks of build/osc_tt_f on 9caa94a, and its held runs
were run anew (held_cpu_s 483.5). The earlier run had stopped in its held check, because band 15 at -40 C kept only
one level settled to 1 MHz within 11 ns.

| figure | tt | target |
|---|---|---|
| f_min_ghz / f_max_ghz | 7.399 / 8.295 | at most 7.68 / at least 8.0 |
| range_bottom_in_window_ghz / range_top_in_window_ghz | 7.468 / 8.184 | at most 7.68 / at least 8.0 |
| overlap_min_pct | 398 | at least 20 |
| kvco_min_mhz_v / kvco_max_mhz_v | 295.1 / 497.4 | 300 to 600 |
| band_step_min_pct / band_step_pct | 0.47 / 0.74 | above 0.1 / about 0.7 |
| pushing_mhz_v | -457.7 | about 100 |
| ramp_lag_mhz, swing_v | 9.1, 1.592 | |
| vco_drift_mv_c | 0.550 (band 15 at 0.39 V, -40 C, no level rejected) | at most 1.8 |
| power_mw | 5.45 | at most 6 |

The least slope of every band sits at 0.86 to 0.88 V (295 MHz/V in band 0, 346 in band 15), and the largest near
0.5 V (380 in band 0, 497 in band 15). On the coupled-gate core the frequency at a held vctrl
hardly moves with temperature, so the drift is met by a wide margin. The slow and fast corners' osc benches were
not run on this vco.

### Earlier results

With the tank trim (Cfp and Cfn), the osc bench on commit 9408c36 (`signoff sim signoff/jabfwd.toml osc --corner
fast --out build/osc_fast`, and the same at tt and slow into build/osc_tt and build/osc_slow) gave the figures
below. Every row of the osc bench is met at the three corners. The start bench on the same commit (`signoff sim
signoff/jabfwd.toml start --corner slow --at temp=-40 --out build/start_slow_cold`, and the same at each corner
and temperature into build/start_CORNER_cold and build/start_CORNER_hot) gave:

| start_amp_min_v (V), nwell_forward_v (V) | tt | slow | fast |
|---|---|---|---|
| -40 C | 0.373, 0.143 | 0.122, 0.179 | 0.453, 0.107 |
| 125 C | 0.460, 0.080 | 0.380, 0.122 | 0.501, 0.040 |

At slow and -40 C the margin stays thin (0.128 V before the trim). The crossings other than the low-supply start
and osc_ends were not rerun on this commit.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.560 / 8.598 | 7.487 / 8.599 | 7.580 / 8.516 | at most 7.68 / at least 8.0 |
| overlap_min_pct | 385 | 322 | 463 | at least 20 |
| kvco_min_mhz_v / kvco_max_mhz_v | 339.8 / 588.6 | 319.9 / 573.4 | 343.0 / 575.8 | 300 to 600 |
| band_step_min_pct / band_step_pct | 0.50 / 0.89 | 0.55 / 1.02 | 0.44 / 0.75 | above 0.1 / about 0.7 |
| pushing_mhz_v | -255 | -193 | -366 | about 100 |
| drift_mv_c | 3.17 | 1.49 | 2.64 | 1.8 |
| ramp_lag_mhz | 20.8 | 22.6 | 18.5 | |
| swing_v, power_mw | 1.093, 2.71 | 1.037, 2.77 | 1.110, 2.76 | |
| nwell_forward_v | 0.030 | 0.070 | -0.021 | at most 0.2 |

Against CI's run of efccaaf the trim lowered f_min by 33, 36 and 30 MHz and f_max by 46, 51 and 40 MHz at tt,
slow and fast. The tuning curves in each run folder (tuning.csv) place 7.68 and 8.0 GHz at these control voltages,
so both frequencies lie inside the calibration window, with the comparators' error, at every corner:

| corner | 7.68 GHz, band at vctrl (V) | 8.0 GHz, band at vctrl (V) |
|---|---|---|
| tt | 0 at 0.481, 1 at 0.394 | 6 at 0.606, 7 at 0.529, 8 at 0.387 |
| slow | 1 at 0.561, 2 at 0.453 | 7 at 0.624, 8 at 0.458 |
| fast | 0 at 0.442, 1 at 0.362 | 7 at 0.566, 8 at 0.444 |

The results below are from the schematics before the trim.

With the n-well at 0.8 vreg, the 5 kOhm tap string and segments 1 and 2 at 21 um, the osc bench on commit
6f75e6a (`signoff sim signoff/jabfwd.toml osc --corner tt --out build/osc_tt2`, and the same at slow into
build/osc_slow2) gave the figures below. The fast corner's full bench was not run on this schematic.

| figure | tt | slow | target |
|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.590 / 8.643 | 7.520 / 8.649 | at most 7.68 / at least 8.0 |
| overlap_min_pct | 386 | 323 | at least 20 |
| kvco_min_mhz_v / kvco_max_mhz_v | 342.8 / 601.0 | 329.4 / 584.8 | 300 to 600 |
| band_step_min_pct / band_step_pct | 0.50 / 0.90 | 0.55 / 1.02 | above 0.1 / about 0.7 |
| pushing_mhz_v | -262 | -202 | about 100 |
| drift_mv_c | 3.18 | 1.50 | 1.8 |
| ramp_lag_mhz | 20.9 | 22.8 | |
| swing_v, power_mw | 1.099, 2.71 | 1.043, 2.77 | |
| nwell_forward_v | 0.030 | 0.069 | at most 0.2 |

The largest slope at tt sat at 0.36 V in band 15 (601 MHz/V), at the turn of segment 1, so segment 1 went on to
20.5 um (the schematic of the next commit). Bands 0 and 15 alone on that schematic (osc_ends) are in the crossing
table and below.

| band | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|
| vctrl for 8.0 GHz at tt (V) | 0.821 | 0.703 | 0.621 | 0.535 | 0.457 | 0.320 | 0.240 |
| vctrl for 8.0 GHz at slow (V) | | 0.836 | 0.734 | 0.633 | 0.542 | 0.380 | 0.289 |

Bands 0 and 15 alone on the schematic with segment 1 at 20.5 um (`signoff sim signoff/jabfwd.toml osc_ends
--corner tt --at temp=27 --at vdd=1.2 --at vref=0.5 --out build/ends_tt4`, and the same at the fast corner into
build/ends_fast4) gave:

| figure, bands 0 and 15 | tt | fast | target |
|---|---|---|---|
| f_min_ghz / f_max_ghz | 7.593 / 8.624 | 7.610 / 8.534 | at most 7.68 / at least 8.0 |
| kvco_min_mhz_v / kvco_max_mhz_v | 341.0 / 586.7 | 346.8 / 555.4 | 300 to 600 |
| nwell_forward_v | 0.025 | -0.023 | at most 0.2 |

The start bench on the same schematic at -40 C (`signoff sim signoff/jabfwd.toml start --corner tt --at
temp=-40 --out build/start_tt5`, and at slow and fast into build/start_slow5 and build/start_fast5) gave
start_amp_min_v 0.375, 0.128 and 0.455 V at tt, slow and fast, with nwell_forward_v 0.143, 0.179 and 0.107 V. The
starts at 125 C were not run on it. At slow the margin is thin (band 0), since the well now gives less than half
of its old forward bias.

The results below are from the schematics before these changes.

After the varactor gates were made fast (gate bias 6 kOhm, bias filters 34 kOhm and 8 pF, segments 3 and 4 at 21
and 26 um; see Design failures), with the osc bench taking the mean of a rising and a falling ramp and carrying
the top level's wire estimates on the tank, CI's run of commit 5e5a4bf (`bash .ci/run` on a clean clone, run F in
the README) gave:

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| f_min_ghz | 7.550 | 7.480 | 7.566 | at most 7.68 |
| f_max_ghz | 8.581 | 8.583 | 8.497 | at least 8.0 |
| overlap_min_pct | 393 | 327 | 474 | at least 20 |
| kvco_min_mhz_v | 338.6 | 320.9 | 342.9 | at least 300 |
| kvco_max_mhz_v | 587.8 | 573.2 | 575.7 | at most 600 |
| band_step_min_pct / band_step_pct | 0.50 / 0.88 | 0.55 / 0.99 | 0.44 / 0.73 | above 0.1 / about 0.7 |
| pushing_mhz_v | -328 | -248 | -436 | about 100 |
| drift_mv_c | 3.45 | 1.85 | 2.91 | 1.8 |
| ramp_lag_mhz | 18.4 | 20.5 | 16.3 | |
| swing_v, power_mw | 1.095, 2.53 | 1.055, 2.63 | 1.102, 2.53 | |
| start_amp_min_v at -40 / 125 C | 0.399 / 0.458 | 0.306 / 0.405 | 0.460 / 0.481 | at least 0.1 |

The same change without the tank's wire estimates in the osc deck (`signoff sim signoff/jabfwd.toml osc --corner
tt,slow,fast -j 3` on 396ca82) gave kvco 339.1 to 593.1, 325.0 to 576.6 and 344.0 to 579.7 MHz/V and f_min 7.576,
7.506 and 7.592 GHz.

The crossings below were not run again on this change. The rest of this section is from the schematic before it.

The corner figures come from `signoff sim signoff/jabfwd.toml osc --corner tt --out build/osc_c2t`, and the same
with `--corner slow --out build/osc_c2s` and `--corner fast --out build/osc_c2f`, on the schematic netlists of bias,
ldo, vco, cmldiv2 and drv in build/netlist (vco of commit c1f735e). The start figures come from `signoff sim signoff/jabfwd.toml start
--corner slow,tt,fast -j 1 --out build/start_c1`, on the schematic of commit 630a83e, which differs only in
segment 1 (20 um). The crossing columns are from build/osc_c2_sc and build/osc_c2_fh on this schematic (see below).

| figure | tt | slow | fast | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V | target |
|---|---|---|---|---|---|---|
| f_min_ghz, band 0 over 0.2 to 0.9 V | 7.536 | 7.463 | 7.557 | 7.491 | 7.395 | at most 7.68 |
| f_max_ghz, band 15 over 0.2 to 0.9 V | 8.551 | 8.553 | 8.464 | 8.789 | 8.217 | at least 8.0 |
| overlap_min_pct | 387 | 331 | 457 | 444 | 441 | at least 20 |
| kvco_min_mhz_v, 0.22 to 0.88 V | 341.4 | 309.9 | 317.4 | 226.9 | 288.1 | at least 300 |
| kvco_max_mhz_v, 0.22 to 0.88 V | 582.5 | 577.7 | 578.9 | 1160 | 486.1 | at most 600 |
| band_step_min_pct | 0.49 | 0.54 | 0.44 | 0.48 | 0.41 | at least 0.1 |
| band_step_pct, largest | 0.89 | 1.00 | 0.75 | 1.12 | 0.70 | about 0.7 |
| pushing_mhz_v, 25 MHz on vreg | -405 | -323 | -504 | +301 | -330 | within 100 |
| drift_mv_c, band 8 at fixed frequency | 3.43 | 1.79 | 3.13 | 0.18 | 2.92 | at most 1.8 |
| power_mw, from vreg | 2.53 | 2.62 | 2.53 | 1.93 | 3.18 | at most 6 |
| swing_v, least differential pk-pk | 1.12 | 1.08 | 1.13 | 0.93 | 1.11 | |

The start bench runs at -40 and 125 C at each corner. start_amp_min_v, 40 ns after en, must be at least 0.1 V.

| start_amp_min_v (V) | tt | slow | fast | ss, 1.14 V | ff, 1.14 V |
|---|---|---|---|---|---|
| -40 C | 0.398 | 0.305 | 0.461 | 0.301 | |
| 125 C | 0.459 | 0.405 | 0.483 | | 0.470 |

The start figure at ss, -40 C and 1.14 V is from `signoff sim signoff/jabfwd.toml start --corner slow --at temp=-40
--at vdd=1.14 --out build/start_c2_sc`, and the one at ff, 125 C and 1.14 V from the same with `--corner fast --at
temp=125 --at vdd=1.14 --out build/start_c2_fh`, both on this schematic. The first was 0.0013 V before the tail was
steered.

The ss and -40 C crossing was run again on this schematic (`signoff sim signoff/jabfwd.toml osc --corner slow --at
temp=-40 --at vdd=1.14 --out build/osc_c2_sc`). Every band lies above the one under it (band_step_min_pct 0.48),
the range is 7.491 to 8.789 GHz and the overlap 444 %. Band 8 is still settling during its ramp (227 to
1160 MHz/V), since the 1 um pull-ups are weakest there, so the Kvco and drift figures are not a clean measurement.
The settled bands run from 351 to 1001 MHz/V, with the largest slope near 0.62 V, so the varactor's turns crowd in
the cold. Pushing there is +301 MHz/V. At the ff, 125 C crossing (`--corner fast --at temp=125 --at vdd=1.14 --out
build/osc_c2_fh`) the bands are in order and Kvco falls to 288 MHz/V at the bottom of band 0.

The least Kvco sits at the bottom of band 0 or 1, or at fast near 0.44 V in band 0, where the turns of segments 1
and 2 overlap least. The largest sits near 0.76 V in band 15, since Kvco rises about as f cubed across the bands.
Inside one band it spans 1.27 to 1.39 times over 0.22 to 0.88 V at tt. The step into band 8, where three bits open
and one closes, is the largest at tt and slow. doc/tuning_tt.png is drawn by doc/plots/tuning.py from the tt
run's tuning.csv (build/osc_c2t/spec/osc/tt/tuning.csv).

At tt the bands that reach 8.0 GHz inside 0.2 to 0.9 V lock there at these control voltages:

| band | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|
| vctrl for 8.0 GHz (V) | 0.884 | 0.797 | 0.710 | 0.627 | 0.475 | 0.386 | 0.297 |

The capacitance that the cell puts on vctrl was taken by an AC analysis of the cell at its operating point (bias
cell, vco and coil at tt, vreg 1.0 V, band 8, with segment 1 still 20 um wide), with the core held at its balance point, so the varactor sees no
swing. It is 311 fF at 0.22 V, 147 fF at 0.52 V and 136 fF at 0.88 V, at 25 MHz. The follower passes vctrl to vf
with a gain of 0.85 and its pole sits at 316 MHz at 0.52 V and 631 MHz at 0.88 V. Below about 0.35 V the follower
is cut off, while the segments on vf are fully inverted and do not tune.

## Varactor over temperature and supply

The figures in this section come from design decks of the osc bench's own decks (bias, ldo, vco, coil and the
bench's loads), run outside signoff on the schematic of 3d64afe (which d27e137 left unchanged) unless a run is named. Devices were warmed on
their own with the kit's trise instance parameter, the rest of the deck staying at the deck's temperature.

### Kvco in the cold

At ss, -40 C and 1.14 V osc_ends on 3d64afe (`signoff sim signoff/jabfwd.toml osc_ends --corner slow --at
temp=-40 --at vdd=1.14 --out build/ends_cold`) gives 439 to 1037 MHz/V. Band 15 ramped alone, without the change
from band 0 just before it, gives 697 to 925 MHz/V, so about 110 MHz/V of the peak is the bank still settling
when osc_ends starts band 15's ramp 4 ns after the change. Warming one group of devices by 67 C in that deck
shows where the rest comes from:

| warmed by 67 C | band 15, Kvco over 0.22 to 0.88 V (MHz/V) | half swing with vctrl at 0.18 V (V) |
|---|---|---|
| nothing | 697 to 925 | 0.28 |
| varactor segments | 577 to 894 | 0.28 |
| replicas, follower and their mirrors | 751 to 876 | 0.29 |
| core (pairs, tail and its mirror) | 595 to 784 | 0.34 |

The core is the main cause. At ss and -40 C its gain is low, so the tank's half swing is only 0.28 V near
vctrl 0.2 V (where the inverted segments load the tank most) and grows to 0.53 V at 0.9 V. The varactor's C-V is
then averaged over a smaller swing, and the growth of the swing with vctrl adds its own slope. The segments' own
sharper turn in the cold moves the peak by 31 MHz/V, and the replica referencing by 49 MHz/V. No resizing of the
varactor alone closes it. A smaller varactor share that brought 925 down to 600 MHz/V would take kvco_min at tt
from 337 to about 220 MHz/V. The varactor needs from the core a swing at ss and -40 C that stays near its tt value
and varies little with vctrl. The coupled-gate core gives that (1.51 V at ss, -40 C and 1.14 V), and the same
crossing then reads 316.5 to 506.3 MHz/V (Varactor on the new core).

### Kvco at ss, 27 C and 1.26 V

osc_ends' band 15 reads 687 MHz/V at 0.32 V there in a design deck, as in CI. Band 15 ramped alone reads 655
MHz/V, and 657 MHz/V with a start 10 ns longer, while held, settled levels of band 15 give chords of 589, 668, 658
and 604 MHz/V over 0.22 to 0.46 V in steps of 0.06 V. The peak is therefore the varactor's own, at the turn of
segment 1 in the fastest band, and osc_ends adds about 30 MHz/V through the bank's settling after the change from
band 0. The ramp's lag is not part of it. On the coupled-gate core, whose larger swing flattens that turn, osc_ends reads
307.8 to 473.3 MHz/V there.

### Drift at a held frequency

Band 15 held at 0.65 V at tt falls from 8.4876 to 8.3401 GHz between 27 and 125 C. Warming one group at a time by
98 C at 27 C gives:

| warmed by 98 C | change at 0.65 V (MHz) |
|---|---|
| everything (the deck at 125 C) | -147.4 |
| core (pairs, tail and its mirror) | -100.3 |
| varactor segments | -26.3 |
| replicas, follower and their mirrors | +33.9 |
| bank switches, pull-ups and inverters | -1.9 |
| the rest by difference (coil, rppd and cap_cmim, bias, ldo, divider and driver inputs) | -53 |

The coil's +30 ppm/C alone accounts for about -12 MHz of the rest. The open bank switches' junctions hardly move
the frequency, and the replicas more than cancel the segments' own threshold shift. The core's capacitances and
swing give two thirds of the drift. From the varactor side the turns can be made to fall with temperature, so that
the varactor gives back capacitance as the core adds it. Lower replica current alone (0.5 uA instead of 2 uA) gave
back only 2.7 MHz at 125 C. The replicas at 240 um move the gate biases 98 mV down from 27 to 125 C instead of 59
mV, and with the follower copies removed the upper turns also follow MF's Vgs (27 mV). In held design decks at tt
(bench held runs, bands 0 and 15) the worst drift went from 2.67 mV/C (osc bench on d27e137) to 2.13 mV/C with the
new bias network and segment 4 at 26 um, 2.21 mV/C with segment 4's tap 30 mV higher, and 1.97 mV/C with segment 4
at 30 um. The osc bench on 3539740 (segment 4 at 29 um, still the 2 mA core) gave 2.01 mV/C at tt and 2.60 mV/C
at fast (`signoff sim signoff/jabfwd.toml osc --corner tt --out build/osc_tt_c`, and the same at fast into
build/osc_fast_c). The worst level stays band 15 at 0.65 V, whose 27 C frequency is reached
near 0.84 V at 125 C, where the tuning curve already flattens.

## How the bench measures

Every oscillator deck starts the tank the same way, with the .ic line that `tank_start(vref, prefix)` in
jabfwd/osc.py writes: tp and tn 10 mV apart about 1.01 vref. The operating points of the loop-gain decks below put
the enabled core's balanced point at 0.510, 0.526 and 0.486 V at tt, slow and fast (1.02, 1.03 and 0.99 vref) and
0.443 to 0.572 V at the temperature and supply crossings (0.90 to 1.16 vref), so the slow nodes start near where
the running core holds them. The coil shorts tp and tn at DC, so the split drives about 4 mA through its 2.31 Ohm,
a few fJ against the energy of the running tank.

All sixteen bands run in one transient with 2.5 ps steps. After 25 ns of start-up with the start-up servo (Start-up servo), each band holds vctrl at 0.18 V
for 4 ns while its code is applied through sg13g2_buf_2, then vctrl ramps to 0.92 V in 10 ns. Every cycle between
rising zero crossings of tp - tn gives a frequency at the mid-cycle vctrl, and a straight-line fit over 20 mV gives
the curve on a 20 mV grid from 0.2 to 0.9 V. Kvco is the slope between grid points from 0.22 to 0.88 V over every
band. The band steps are taken at 0.55 V, and band_step_min_pct is negative when a band lies below the one under
it. The overlap of two adjacent bands is the top of the lower band less the bottom of the upper one, as a share of
their step at 0.55 V. range_top_in_window_ghz is band 15's frequency at 0.64 V and range_bottom_in_window_ghz
band 0's highest frequency from 0.2 up to 0.40 V, both from the same curves, so they show whether the range ends
can be reached with vctrl inside the calibration window (at least 8.0 and at most 7.68 GHz). osc_ends prints them
too.

vco_drift_mv_c is the drift at a held frequency, from held levels rather than ramps. Three more runs, one at each
of -40, 27 and 125 C with its own .temp after the header, hold band 0 and then band 15 at three levels each. At
27 C the levels are 0.39, 0.52 and 0.65 V. At -40 and 125 C they are moved by -0.04 and +0.10 V, so that most
27 C frequencies fall between held points, and past the end points the end chord is followed for up to 0.15 V.
The first level is held 25 ns from the tank start, with the start-up servo (Start-up servo), the first level of band
15 20 ns from the band change, and the others 16 ns. Each level's frequency is the mean over its last 2 ns, and a level whose straight-line fit over those
2 ns moves by more than 1 MHz is rejected (vco_drift_rejected counts them). For every 27 C level the frequency is
found again at the other temperatures by straight lines through that band's held points, and the figure is the
worst |v(T) - v(27)| / |T - 27|. vco_drift_band, vco_drift_vctrl_v and vco_drift_temp_c say where it lies.

The held runs cost 247 s of CPU at tt with the 12 ns and 7 ns holds (held_cpu_s of build/osc_tt_c), against about 90 s for the two band 8 ramps they replace,
because a level takes 7 to 16 ns to settle to 1 MHz. After a step of 0.13 V the varactor's gate bias filters leave
a tail of 2 to 6 MHz that decays over some 10 ns, and on the coupled-gate core the PMOS gates' bias adds a slower
one. With 12 ns and 7 ns holds that core left levels still moving by up to 5.5 MHz at -40 C (build/osc_tt_d), and
with the levels moved by +0.18 V at 125 C band 0's 27 C frequency lay more than 0.1 V below them, so that run
stopped. With 16 ns and 11 ns holds band 15 at -40 C still moved by 1.10 and 2.12 MHz at 0.48 and 0.35 V
(build/osc_tt_f). The holds of 20 ns and 16 ns raise the held runs' CPU about twice over the 247 s above.

Pushing is taken at the ripple frequency of the deterministic jitter budget. In one more run of band 8 at 0.52 V,
vreg comes from a source at 2 x vref with 10 mV of 25 MHz on it, starting at T_SETTLE, 25 ns after the tank's kick with the start-up servo (80 ns before it). The
frequency of each cycle over the next 40 ns is fitted with an offset, a straight-line drift and the sine and
cosine at 25 MHz, and pushing_mhz_v is their amplitude per volt, with the sign of the part in phase with vreg. It
is the oscillator's own figure and leaves out the regulator's rejection. The tt corner took about 24 minutes
here, with two other corners and other work on the machine (load average 9 to 13 on 8 cores). No row reads
pushing, so the run has its own bench, osc_pushing (`signoff sim signoff/jabfwd.toml osc_pushing --corner C`),
which CI does not run; before, it cost about 400 s of CPU a corner inside the osc bench (CI notes).

benches/start.py runs two complete copies of bias, ldo, vco with its coil and the osc bench's loads, in band 0 and
band 15 at vctrl 0.2 V. The core is enabled from the operating point and the tank takes the same start as the osc
deck, so the run no longer rests on the solver's rounding to leave the balanced point. start_amp_min_v is the
lesser of the two bands' half peak-to-peak differential swing over the 1 ns that ends 40 ns after the start. The
least bound is 0.1 V; the start itself rings at up to 0.1 V and a core that does not grow falls to about 1 mV
within 10 ns (ss, -40 C, 0.98 V).

### Start-up loop gain

The start bench also measures the core's small-signal loop gain at its balanced operating point, in bands 0 and
15 at vctrl 0.2 V, with the same bias, ldo, coil and loads as its transient. The pins that sense the tank are moved
onto cut nets in a copy of the vco (today the gates of MP1, MP2, MN1 and MN2, listed in the bench's CUT table), so
every coupling capacitor and bias resistor of the core stays in the loop. Each cut gets a 0 V source in series
from the cut net to the tank net and a current source into the cut net, driven in antiphase on the two sides, so
that only the differential mode is excited. Two copies of each band run in one operating point and AC analysis (4
to 14 GHz, 1001 points), one with 1 V of voltage injection and one with 1 A of current injection. With V1 and I1
the cut net's voltage and the series source's current in the voltage run, and V2 and I2 the same in the current
run (each half the difference of the two sides), Tian's double injection gives

T = 1 / (1 - 1 / (2 (I1 V2 - V1 I2) + V1 + I2))

which is 1 at the oscillator's balance and equals -(Y12 + Y21) / (Y11 + Y22) of the half circuit, with port 1
on the tank and port 2 on the cut net (M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
Devices Magazine, 2001). The bench prints |T| where its phase falls through 0 (start_loop_gain_b0 and _b15, the
lesser as start_loop_gain_min) and that frequency (start_loop_gain_hz_b0 and _b15). The run fails when the phase
crosses 0 other than exactly once, falling, between 4 and 14 GHz. The AC deck alone took 5.6 s of CPU at tt and -40
C (4.8 s of it the operating point), and the whole bench printed cpu_s = 115.3 there.

These runs on 1e0887a gave the figures below (`signoff sim signoff/jabfwd.toml start --corner tt --at temp=27 -j 1
--out build/gain_tt27`, `signoff sim signoff/jabfwd.toml start --corner tt --out build/gain_tt` for -40 and
125 C, and `signoff sim signoff/jabfwd.toml start --corner slow --at temp=-40 --at vdd=1.14 --at vref=0.49 -j 1
--out build/gain_slow`).

| setting | band 0 | band 15 |
|---|---|---|
| tt, 27 C | 1.516 at 7.631 GHz | 1.601 at 8.336 GHz |
| tt, -40 C | 1.467 at 7.595 GHz | 1.540 at 8.286 GHz |
| tt, 125 C | 1.490 at 7.631 GHz | 1.586 at 8.341 GHz |
| tt, 27 C, vdd 1.14 V, vref 0.49 V | 1.457 at 7.626 GHz | 1.544 at 8.331 GHz |
| ss, -40 C, vdd 1.14 V, vref 0.49 V | 0.766 at 7.315 GHz | 0.832 at 8.064 GHz |

The figures lie about 2 % from the estimate of (gmn + gmp)/2 over the tank's loss (1.48 at tt and 0.78 at the slow
low-supply crossing) because the probes read the half circuit's loss, gates and loads included, at the frequency
where the loop's phase is 0, and that loss moves with frequency (13.29 mS a side there against 12.66 mS at the
tank's own resonance, band 0 at tt). The transconductance agrees, at 20.14 mS a side from the probes against 20.17
mS at the operating point, band 0 at tt. The pairs' gate-drain capacitance and the delay of their transconductance
put the zero-phase point about 6 % below the tank's resonance at tt (7.63 against 8.12 GHz) and 10 % below it at the
slow crossing (7.31 against 8.15 GHz), where the probes give 10.19 mS a side. Note that |T| peaks at about 2.0 near
8.1 GHz at tt, so a reading at the peak would overstate the margin by a third. The transient's own frequency at tt
and -40 C (7.566 GHz in band 0) lies 0.4 % below the zero-phase point.

Both benches print nwell_forward_v, the largest voltage of any of the pair's p+ diffusions (the sources at vtop,
the drains at tp and tn) above the n-well over the run. `python3 benches/osc.py --ends` (bench osc_ends) runs bands
0 and 15 alone and prints the range, their Kvco and the well's bias; the crossing rows use it.

The loop bench imports `tuning_table(header, netlist, folder)` from benches/osc.py. It takes the corner's header
and netlist files and a run folder, reads SIGNOFF_VDD and SIGNOFF_VREF, and returns a list of (band, vctrl,
frequency) with arrays in V and Hz.

## Not met

- The least start-up loop gain is 2.076 (slow, 125 C, start bench on 8217af0), against the 2.3 that would give the
  row some margin. The 2 kOhm gate bias took 2.3 % of it (2.125 before). More gain would come from more current, and the 5 mA core already
  swings 1.6 V and lowers the bands (see Design failures), or from less tank loss, most of which is the coil's.
- Kvco falls below 300 MHz/V at the window's ends on the coupled-gate core. After the retune osc_ends on d9c67a4
  gives 295.1 MHz/V at tt, 257.1 at slow and 291.6 at fast, at 0.86 to 0.88 V in band 0 (see Varactor on the new
  core), and the osc bench on the settled gate bias 291.2, 257.6 and 301.8 (see Gate bias that settles). The top end falls at slow (125 C) because the turns move down with temperature, which is what holds the
  drift. More varactor at the top lowers band 15 at 0.64 V below 8.0 GHz at fast. Three attempts were made on
  the coupled-gate core. The varactor as it stood gave 237 to 275 MHz/V (osc_ends on bdd055e). Segment 0 at 36 um
  and segment 4 at 40 um with tap 3 raised gave 257 to 295 MHz/V (d9c67a4, the present cell). Segment 3 at 24 um
  with segment 4 at 52 um gave 316 MHz/V at tt and 290 at slow, but took band 15 at 0.64 V down to 8.080 GHz at
  tt, which leaves fast below 8.0 GHz, so it was taken back. The row needs about 1 % more frequency at fast
  before the top segment can grow.
- Pushing at 25 MHz is -486 MHz/V at tt in a design deck of the osc bench's own pushing run (band 8 at 0.52 V,
  build/design/push.py on the netlists of bdd055e), against -255 MHz/V on 9408c36 and 100 MHz/V in the plan.
  Variants of the same deck narrow the cause down. An ideal 400 uA reference in place of MNm gives -398 MHz/V, so
  the reference's mirror carries about a fifth of it, now that the tail is 12.5 times the reference. A tail and
  reference diode at 0.6 um gives -445 MHz/V, and both together -420 MHz/V. vs from an ideal 0.82 V source and
  Ct returned to vreg instead of vss change nothing (-488 and -490 MHz/V). At 25 MHz the PMOS gates sit behind
  Rxp and Cxp (a corner near 1 MHz), so vtop holds still and the tail takes the ripple across its 0.18 V. With
  the tail and its diode on a clean 1.0 V supply the same deck gives +108 MHz/V, so the tail's output conductance
  (3 mS, see the next item) is the cause. A tail twice as wide gave -581 MHz/V, 10 pF from pb to vreg -442 MHz/V,
  and the well filtered from vreg through 100 kOhm -558 MHz/V. Rw1 at 8.5 um (vtop 0.795 V at slow, 37 mV more
  across the tail) gave -452 MHz/V for a loop gain of 2.137 at slow, so it was not kept. The fix needs more headroom for the tail than
  0.82 vreg leaves, at some cost in start-up gain (vtop at 0.75 vreg cost 6 %), or a vtop that follows vreg at the
  ripple frequency.
- The largest band step is 0.89 % at tt and 1.02 % at slow on 9408c36 (the step into band 8), against about
  0.7 %. It grew at slow once band 8 was measured settled.
- The tail is saturated, but only just. In the loop-gain decks' operating points (band 0, vctrl 0.2 V) it has
  0.170 to 0.192 V across it against a saturation voltage (PSP's vdss) of 0.105 to 0.177 V, the least margin
  being 16 mV at slow and 15 mV at ff and 125 C. Its output conductance there is 2.4 to 3.9 mS, which is where the
  pushing comes from (below). The tail also carries 4.29 mA at tt and 3.18 to 5.75 mA over the corners, not the
  5 mA of its ratio, since the 400 uA reference follows ib and MNm's headroom.
- Phase noise, mismatch and the extracted layout were not simulated.

## Design failures

- The varactor gate on the tank tuned only below 0.3 V. The tank sits near 0.45 V, so the channel formed only for
  vctrl near 0.1 V. The gates are now coupled through cap_cmim and biased from vtop.
- The frequency fell as the band code rose, because a set bit closed its switch and added capacitance. Each switch
  is now driven through an inverter.
- Pushing was -650 MHz/V with a 3 mA tail, which had only 0.12 V across it and left saturation. The tail now
  carries 2 mA.
- The core did not start at tt and -40 C. With 100/200 um pairs vtop rose to 0.98 V at 0.5 mA and the gain fell
  short of the tank loss. The pairs were widened to 140/280 um, and the bank switches were widened and the varactor
  shortened to 0.3 um to cut the loss. The ss case is taken up below.
- The band steps alternated between 0.61 % and 1.0 %, since each bit carries fixed switch-node parasitics. Bit 0
  is now drawn 6 % larger than the unit.
- Moving the bank inverters from vreg to vtop cut pushing to -153 MHz/V but raised the drift at tt to 3.8 mV/C,
  because the switch resistance then follows vtop over temperature. They are back on vreg.
- The bench took 21 minutes a corner with one transient per band. All bands now run in one transient.
- Kvco ran from 14 to 692 MHz/V with one varactor biased from vtop, which turned over in about 0.3 V near 0.38 V.
  The varactor is now five segments whose turns are spread from 0.17 to 0.93 V, as above.
- With the pairs lengthened to 0.2 um for the cold start and the varactor doubled, band 8 fell from about 7.9 to
  7.0 GHz. The PMOS pair went back to 0.13 um, both pairs were narrowed to 100 and 200 um, and the bank unit went
  from 5.09 to 4.3 um.
- At ss and -40 C the pairs drew 0.1 mA at vtop 0.96 V and the core did not sustain a kick. The NMOS pair was
  lengthened to 0.3 um, where its threshold is lower, and the PMOS n-well was moved from vtop to half of vtop.
  The kicked core then held 0.3 V pk-pk on 0.98 V in a design deck at slow and -40 C, but that deck's supply
  was not the low-supply crossing, where the core still did not start (see the last entries).
- Pushing at 25 MHz was -590 MHz/V. With the tail on a clean supply it fell to about -110 MHz/V, so most of it came
  through the tail. Four times the reference current (pb follows vreg more closely) cut the quadrature part, a
  0.5 um tail and twice the vtop decoupling changed nothing, and the figure is still about -400 MHz/V (see Not
  met).
- With the open-switch pull-ups on vtop (0.5 um / 0.5 um), the nodes of three bits took far longer than the 4 ns
  hold to charge after the change from band 7 to band 8, and band 8 showed 675 to 705 MHz/V at slow and fast. The
  pull-ups are now 1 um / 0.13 um on vreg.
- The operating point at -40 C stopped on "singular matrix" at a varactor bias node in the osc and start benches,
  before gmin stepping found it. The replica nodes had only MOS paths to the supplies. Each now has 400 kOhm of
  rppd to vreg beside its current source.
- The start bench first measured 30 ns after en and saw a few mV at tt, because the 2 mA tail took about 20 ns to
  turn on through the 100 uA reference. With the 400 uA reference the core is running 10 ns after en.
- Kvco read 609 MHz/V at fast (574 at tt) at the bottom of band 8, above the f cubed trend of the other bands. All
  four switch inverters were 1 um / 0.5 um, so bit 3's gate took about 3 ns to fall and its nodes reached vreg about
  6 ns after the code changed, while the bench's band 8 ramp had begun. A design deck at fast (bands 7, 8 and 8
  again, vctrl ramped as in the osc bench) gave 601 MHz/V on band 8 just after the change and 518 MHz/V on the
  settled band 8. With the inverters sized with their bit the first band 8 peaks at 527 MHz/V. Pull-ups eight times
  wider as well settled completely, but cut the swing by 7 % and raised the settled Kvco at the top of the window by
  9 % (567 MHz/V), since the smaller swing averages the varactor's C-V curve less. They stay at 1 um.
- The core did not start within 40 ns of en at ss and -40 C (1.3 mV), and at slow and 125 C band 0 grew to 0.49 V
  and fell back to 0.07 V. The tail switched 2 mA on at enable, and vreg fell from 1.021 V to 0.929 V over the next
  60 ns (start deck at ss and -40 C with vreg, vtop and pb saved). The tail is in triode there (vtop about 20 mV
  below vreg), and the core stops once vreg falls below about 0.95 V. A regulator deck at ss and -40 C with a 2 mA
  step on a 0.46 mA load dipped 136 mV at 60 ns and took about 300 ns to recover, because the amplifier slews ea
  through Cc with about 20 uA. The n-well at a third of vtop instead of half, and twice the decap on vreg, only
  slowed the decay (0.22 V and falling at 40 ns). The tail is now steered into vss while en is low, so the
  regulator already carries the current when the core starts. In the same deck the core then holds 0.31 V (band 0)
  and 0.34 V (band 15) from 16 ns after en, and vreg rises by 20 mV instead of falling.
- With the steered tail kvco_min fell from 303.7 to 300.0 MHz/V at fast, at 0.44 V in band 0, between the turns of
  segments 1 and 2. Segment 1 was widened from 20 to 22 um, with its coupling capacitors from 13.9 to 14.6 um
  square. In a design deck of band 0 at fast the least Kvco rose to 317 MHz/V and the largest stayed at 476 MHz/V.
- The varactor gates followed vctrl, and the tank's start, late, and every tuning figure and the loop's comparison
  with its model carried it. Each gate sat behind 20 kOhm with about 0.5 pF, and the gate bias nodes (vg) behind
  160 kOhm and 1 pF, which the gates' own charge could move. In the loop bench's dynamic run (a design mode,
  `JABFWD_LOOP="--runs dynamic --preset 8 0.4435 352" signoff sim signoff/jabfwd.toml loop --corner tt`: band 8
  held at 0.4335 V, then stepped up and down by 20 mV) vg0 fell from 571 to 543 mV in the 20 ns after the tank
  started and came back over some 300 ns, so the free-running frequency fell 13 MHz in 150 ns; after a step of
  vctrl the frequency made 90 % of its move in 4 ns and the rest over some 40 ns. The loop bench's held points,
  taken 5 to 27 ns after the start, read 10 to 17 MHz high with a slope near 240 MHz/V where the settled slope is
  about 500, and the osc bench's 74 mV/ns ramp read every curve low by 16 to 21 MHz. The bias filters are now 34
  kOhm and 8 pF, the same corner, and the start moves vg by 6 mV; the gates have 6 kOhm, so the start settles in
  about 12 ns and a step of vctrl makes 95 % of its move in 4 ns (the same dynamic run on each change), at the
  cost of 4.5 % of the swing at that point (0.471 against 0.493 V). With the gates fast the ramp showed Kvco up to
  664 MHz/V at 0.78 V in band 15 at tt, so segments 3 and 4 went from 24 and 30 um to 21 and 26 um. The osc bench
  now ramps vctrl up and back down and takes the mean of the two curves, which cancels the lag to first order, and
  prints half their largest difference as ramp_lag_mhz (18.5, 20.6 and 16.3 MHz at tt, slow and fast); the loop
  bench releases the dividers 12 ns after the start and holds each level 4 ns.
- The osc and held decks forced tp and tn 0.3 V apart (about 120 mA through the coil's 2.51 Ohm, 3.6 pJ into a
  tank that holds 0.12 pJ), and the slow nodes then carried that start for some 0.3 us. Every deck now takes the
  tank start described under How the bench measures.
- The PMOS pair's n-well sat at half of vtop through 2 x 100 kOhm, so each p+ source was forward-biased by 0.37 to
  0.5 V, near the vertical PNP's turn-on at 125 C, with neither the well's diode nor the PNP in the netlist. With
  the well tied to vtop, vtop rose to 0.968 V on 0.98 V at ss and -40 C (the tail then has 12 mV across it), the
  pairs' gm at the balance point fell to 3.95 and 4.44 mS, and the start bench at ss, -40 C, vdd 1.14 V and vref
  0.49 V gave 0.0009 V (build/start_sc1). With the well at 0.8 vreg from 1.6 kOhm (0.184 V of forward bias there,
  -5 mV at ff and 125 C) the gm rose to 4.8 and 5.4 mS, and the same run still gave 0.0009 V (build/start_sc2),
  while slow at -40 C on 1.02 V gives 0.119 V. The well stayed at 0.8 vreg with the PNP in the cell until the
  core was redrawn (see the last entries).
- The replicas of segments 0 and 1 returned about 3 uA each into taps 0 and 1 of the 50 kOhm string, which then
  stood 5 to 41 mV above their shares (op runs at tt). The string is now 5 kOhm, with its shares set to the taps
  that the old string gave at tt, so the varactor's turns stay where the tuning was fitted and no longer follow
  ib and rppd.
- With the well at 0.8 vreg, band 15 reached 617 MHz/V at 0.36 V and 606 MHz/V at 0.56 V at tt (osc bench, the
  bands run of build/osc_tt1), since the drains' junctions to the well now carry more reverse bias and the tank
  less fixed capacitance (the range rose by about 40 MHz). Segments 1 and 2 went from 22 to 21 um with their
  coupling capacitors from 14.59 to 14.26 um square.
- The osc bench loaded the tank with the first divider and the driver but not with the top level's wire estimates
  on tp and tn (12 fF each, spice/jabfwd.spice), while the oscillator in the loop ran 16 to 18 MHz below the curve
  that the loop bench's held run gave at the same vctrl (loop notes). The osc deck now reads those two estimates
  from the top level and carries them, which moved the held curve down by about 28 MHz; in CI's run F the
  oscillator in the step run then ran 10 to 14 MHz above the held curve at tt and 14 to 23 MHz above at slow. The
  wires are part of the IP and stay, but the rest of the offset comes from some other difference between the osc
  deck and the loop's (the divider chain's own loads and wires are the next to check), not yet found.

- The DC-coupled core did not start at ss, -40 C, vdd 1.14 V and vref 0.49 V (start_amp_min_v 0.0009 V on
  3d64afe). There vreg is 0.98 V and Vtn + |Vtp| is 0.909 V, so the tail had 17 mV across it, each pair carried
  0.22 mA of the 2 mA and the loop gain was 0.78. Pairs 1.6 times wider still failed (0.086 V) and cost 3.5 % of
  frequency for every 0.2 of width, and forward body bias could not give the missing 165 mV of |Vtp| below the
  well junction's turn-on. The PMOS gates are now coupled through Cxp1 and Cxp2 and biased from a replica on
  0.82 vreg, so the tail keeps its headroom, and the tail went to 5 mA with the NMOS pair at 150 um / 0.2 um for
  the gain at slow and 125 C. The same start run now gives 0.685 V.
- With the coupled gates at 2 mA the gain was only 1.44 at tt and 1.35 at the low-supply crossing in the
  loop-gain deck, so current was added. 3 and 4 mA gave 1.64 and 1.84 at that crossing with the pairs unchanged,
  and wider pairs (267 and 133 um) added 2 to 3 % at 6.4 % lower frequency. The NMOS pair at 0.13 um raised
  the tank's common mode to 0.64 V at ss and -40 C and left the PMOS pair too little Vsd (1.72 against 1.84).
  vtop at 0.75 vreg instead of 0.82 lowered the gain by 6 % and band 15 by a further 0.3 % at fast.
- With the 5 mA core the swing rose from about 1.1 to 1.6 V and band 15 reached only 7.769 GHz at 0.64 V at fast
  on the 0.5 nH coil (osc_ends, build/ends_fast_new), 7.988 GHz at 0.9 V at tt (build/ends_tt_new). The same core at 3.5 mA gave
  8.043 GHz at 0.9 V at fast but a gain of 1.94 at slow. The coil went to 0.46 nH with its resistor scaled for
  Q = 10 at 8 GHz, which raised f_max by 4.5 % at tt and fast and costs 1.4 % of loop gain, and the fixed trim went. Band
  0 at 0.40 V then stays at or below 7.631 GHz and band 15 at 0.64 V reaches 8.118 GHz or more (Results).
- With the replicas on plain taps the follower segments' turns follow MF's Vgs over process, about 34 mV down
  at ff. Band 0 in a design deck at ff and 27 C then fell to 296 MHz/V at 0.87 V with segment 4 at 26 um, and
  raising its tap by 30 mV did not help (299 MHz/V). Segment 4 went to 29 um. At 30 um the osc bench's bands deck at
  fast (ff, -40 C) stopped on its first time step with "timestep too small" at vf, while 28, 29 and 26 um, and 30
  um with the replicas at 2 um, all ran, so 30 um was dropped as a numerical fault of that one deck.

- On the coupled-gate core, with segment 0 at 24 um and segment 4 at 29 um, osc_ends gave 256.6 to 480.7 MHz/V at
  tt, 27 C and 1.26 V (build/ends_tt_m) and 245.4 to 481.6 MHz/V with the fast models there (build/ends_fast_m), with the least slopes at both ends of the window, since
  the 1.6 V swing spreads every turn. Segment 0 at 36 um and segment 4 at 40 um with tap 3 40 mV higher gave the
  figures of Varactor on the new core. Segment 3 at 24 um and segment 4 at 52 um with tap 3 30 mV higher still
  gave 316.5 MHz/V at tt and 289.9 at slow (build/ends_tt_r2, build/ends_slow_r2), but band 15 at 0.64 V fell to
  8.080 GHz at tt, which would leave fast below 8.0 GHz, so that step was taken back.

- In CI's run S (0d1a24d) the loop's step run found the oscillator 4.25, 2.43 and 6.60 MHz off its held curve
  at tt, slow and fast, against 1.5 to 1.6 MHz on the 2 mA core, with the offset ramping by about 0.4 MHz a cycle
  through the ten cycles, and the whole deck drifted 16.6 MHz off it at tt (sweeps record). The PMOS gate bias
  (Rxp with Cxp, 135 ns) was the first suspect. Rxp at 6 kOhm (27 ns) cost 0.6 % of start-up gain at slow (2.113
  against 2.125, start bench) but raised the offset to 6.82 and 10.78 MHz at tt and fast (`JABFWD_LOOP="--runs
  step" signoff sim signoff/jabfwd.toml loop` on 8b47463 with the change), so it was not kept and the cause is
  still open.
- The cause was found with a design run of the oscillator alone, its osc bench deck held at band 8 and 0.52 V for
  0.4 us at tt, with the bias nodes saved (a design bench under build/, not kept, on 899b180). The frequency rose
  from 7.8317 GHz at 20 ns to 7.8515 GHz at 0.4 us and was still rising. As the tank grows, the swing on each PMOS
  gate shifts the gate's mean by about 60 mV (its charge against voltage is far from linear over 1.6 V), and the
  gate then returns to vbp through Rxp on Cxp. The mean of gxp1 stood 44 mV below vbp at 20 ns and 6 mV below it at
  0.4 us, vbp itself rose 17 mV, pulled down by the same current through Rxp, and vtop rose 23 mV with them. The
  recovery runs on both Cxp (about 9.6 pF with the gates) through Rxp / 2 and vbp's own impedance, 1/gm of the 20 uA
  replica, about 5 kOhm, so about 190 ns. Rxp at 6 kOhm made the recovery only a little faster and moved more of
  it into the ten cycles that the step run reads, which is why the offset grew.
- Rxp at 1.5 and 3 kOhm with the 20 uA replica still crept 18 and 17 MHz over 150 ns, with vbp moving 43 mV. With
  the replica at 200 uA (m = 10 for MPb and MNb) and Rxp at 1 or 2 kOhm the frequency settled within 0.2 MHz by 50
  ns, but vs fell to about 0.56 V, since Rw1 carried the larger current, and MNb went into triode. Rw1 at 650 Ohm
  restores vs. With Rxp at 2 kOhm the same held run rose from 7.8609 GHz at 20 ns to 7.8722 GHz at 100 ns and was
  within 0.34 MHz of that by 80 ns (design run on the change). The start-up gain at slow fell from 2.125 to 2.076
  at 125 C and from 2.201 to 2.164 at the low-supply crossing (start bench, `signoff sim signoff/jabfwd.toml start
  --corner slow`). Rxp at 1 kOhm would cost about twice that. The replica adds 180 uA on vreg. The benches now give
  the core 80 ns before the dividers are released or the first held level is read, where they gave 12 to 20 ns.
- On the new bias the model bench's load deck (the vctrl admittance, an operating point and AC run with the pump,
  vco and window comparator) found no operating point at fast (ff, -40 C) at vctrl 0.22 V: gmin and source
  stepping failed (`JABFWD_LOOP="--runs step" signoff sim signoff/jabfwd.toml loop --corner fast` on 8217af0). A
  .nodeset of tp and tn at the tank's balanced common mode (osc.tank_nodeset) lets it converge, and the start
  bench's loop-gain decks, whose op had failed at tt, -40 C, 1.14 V and vref 0.49 V, got the same. The coil
  shorts tp to tn at DC, so the balanced point is the only one, and the nodeset moves no figure (2.164 at the
  low-supply crossing with and without it). The top's held deck of the operating bench converges in all 16 bands
  at every corner without one, so it has none.

## Failure met: 7.68 GHz below the calibration window at fast

In CI's run of efccaaf the model's cold start at 240 MHz at fast (ff, -40 °C) ended in cal_fail. The osc bench
there puts 7.68 GHz in band 0 at vctrl 0.371 V (7.6885 GHz at 0.39 V), below the calibration window of 0.39 to
0.65 V, so the check steps past band 0 and fails, as the logic now requires vctrl inside that window at lock. The
range row still passes, because it is taken over 0.2 to 0.9 V (7.610 GHz). The n-well and segment changes raised
band 0 at fast by about 45 MHz (7.566 GHz in run F).

The window's edges must hold with the comparators' error (about 10 mV) and hysteresis (10 mV) as well, so 7.68 GHz
must fall between about 0.42 and 0.62 V in some band at every corner. At fast only band 0 can hold it there, and band 0
rises only about 440 MHz/V near 0.4 V, so 7.68 GHz had to fall some 30 MHz lower on the curve. The fix is a fixed
trim on the tank (Cfp and Cfn, 3 um x 3 um of cap_cmim from tp and tn to vss, with 1 fF of strap estimate each),
which adds 7.5 fF across the tank's 0.86 pF and lowers band 0 by about 0.4 %. With the band step near 0.75 % and
several hundred percent of overlap, the top of the range loses nothing that range_high needs.

On commit 9408c36 the osc bench at fast (`signoff sim signoff/jabfwd.toml osc --corner fast --out
build/osc_fast`) puts 7.68 GHz in band 0 at 0.442 V (7.580 GHz at 0.2 V). The model bench's step part at fast
(`JABFWD_MODEL=step signoff sim signoff/jabfwd.toml model --corner fast --out build/model_fast`) then locks the
cold start at 240 MHz in band 0 with lock_found = 1 and lock_us = 16.63, so lock_time is met at fast. The same
part at tt and slow (build/model_tt and build/model_slow) locks in band 0 in 16.63 us and in band 1 in 16.69 us.
At slow band 0 now reaches 7.68 GHz only at 0.657 V, above the window, and the lock falls in band 1 (0.561 V)
with no more time than at tt. The vctrl of 7.68 and 8.0 GHz at each corner is in the Results.
