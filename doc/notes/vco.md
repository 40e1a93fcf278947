# Oscillator (vco) and coil

The oscillator is a complementary cross-coupled LC core on vreg. A PMOS tail (MPt) feeds the common source node
vtop of the PMOS pair, and the NMOS pair sits on vss. The tail copies the 20 uA on ib five times through an NMOS
mirror and then twenty times from the PMOS diode MPd, so the core runs on about 2 mA. The core PMOS devices have
their n-wells on vtop, so no junction of the tank is tied to vreg.

The varactor is an inversion-mode sg13_lv_nmos with rfmode=1 on each side. Its source and drain sit on vctrl, and
its gate is coupled to the tank through cap_cmim and biased from vtop through rppd. The capacitance falls as vctrl
rises, so the frequency rises with vctrl. The gate bias must be close to 1 V to centre the curve, and vtop is the
only node near that level that is set by the core current and not by vreg.

The bank has four binary bits. Each bit is a pair of cap_cmim from tp and tn to an NMOS switch across the pair, with
two small pull-downs that hold the switch nodes at vss while it conducts. The switch gate comes from an inverter on
vreg, so a set bit opens its switch and the frequency rises with the band code. When en is low, MPoff pulls the tail
gate to vreg and MNe opens the reference branch, so the core draws no current.

The coil (spice/coil.spice) is a pi model kept outside the drawn cell: 0.5 nH with +30 ppm/C through temper, 2.51
Ohm in series for Q = 10 at 8 GHz, and 25 fF to the substrate at each end. The series resistance is held constant,
so Q does not fall with temperature in this model.

| port | direction | function |
|---|---|---|
| vreg, vss | supply | 1.0 V from the ldo |
| en | in | 1 runs the core, 0 turns it off (1.2 V logic) |
| ib | in | 20 uA from the bias cell into MNd |
| vctrl | in | tuning voltage, 0.2 to 0.9 V |
| b0, b1, b2, b3 | in | band code B (1.2 V logic), frequency rises with B |
| tp, tn | inout | tank, to the coil, the first cmldiv2 and the drv |

| device | size | role |
|---|---|---|
| MNd, MNm (sg13_lv_nmos) | 24 um / 4 um, MNm m = 5 | ib diode and 100 uA reference |
| MNe (sg13_lv_nmos) | 20 um / 0.13 um | enable in the reference branch |
| MPd, MPt (sg13_lv_pmos) | 60 um / 0.2 um, MPt m = 20 | tail mirror, 2 mA |
| MPoff (sg13_lv_pmos) | 1 um / 0.13 um | tail off when en is low |
| Ct (cap_cmim) | 20 um x 20 um | vtop decoupling |
| MP1, MP2 (sg13_lv_pmos) | 280 um / 0.13 um, 140 fingers | PMOS pair |
| MN1, MN2 (sg13_lv_nmos) | 140 um / 0.13 um, 70 fingers | NMOS pair |
| Ccp, Ccn (cap_cmim) | 22 um x 22 um, about 0.73 pF | varactor gate coupling |
| Rgp, Rgn (rppd) | 0.5 um x 5.5 um, about 3 kOhm | varactor gate bias from vtop |
| MVp, MVn (sg13_lv_nmos, rfmode=1) | 50 um / 0.3 um, 10 fingers | varactor |
| Cbp0..3, Cbn0..3 (cap_cmim) | units of 5.09 um x 5.09 um, m = 1, 2, 4, 8 (bit 0 is 5.24 um) | bank |
| MS0..3 (sg13_lv_nmos) | 28 um / 0.13 um per unit | bank switches |
| MDp, MDn (sg13_lv_nmos) | 0.5 um / 0.13 um | switch node pull-downs |
| MIp, MIn | PMOS 1 um, NMOS 0.5 um, 0.13 um | switch drive inverters on vreg |

Wire estimates of 2 to 10 fF sit on tp, tn, vtop, the varactor gates, the bias nodes and the bank nodes.

## Results

The figures come from `signoff sim signoff/jabfwd.toml osc --corner tt,slow,fast -j 2 --out build/sim_vco` on the
schematic netlists of bias, ldo, vco, cmldiv2 and drv as they stood in build/netlist (the drv cell was still being
drawn). The bench runs the bias cell and the ldo from the corner's vref, and loads tp and tn with two cmldiv2 in
series and the drv with its 100 Ohm and 250 fF loads.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| f_min_ghz, band 0 over 0.2 to 0.9 V | 7.309 | 7.250 | 7.353 | at most 7.68 |
| f_max_ghz, band 15 over 0.2 to 0.9 V | 8.402 | 8.443 | 8.299 | at least 8.0 |
| overlap_min_pct | 165.7 | 123.2 | 215.9 | at least 20 |
| band_step_pct, largest | 0.94 | 1.08 | 0.81 | about 0.7 |
| kvco_min_mhz_v, 0.22 to 0.88 V | 14.7 | 18.6 | 16.0 | at least 300 |
| kvco_max_mhz_v, 0.22 to 0.88 V | 692 | 605 | 731 | at most 600 |
| drift_mv_c, band 8 at fixed frequency | 0.79 | 0.02 | 2.46 | at most 1.8 |
| power_mw, from vreg | 1.75 | 1.85 | 1.75 | at most 6 |
| swing_v, least differential pk-pk | 0.89 | 0.92 | 0.84 | |

The band step grows from 0.65 % at band 0 to 0.85 % at band 15 at tt, and the steps into bands 8 and 12 are the
largest. Each
band spans 170 to 215 MHz over 0.2 to 0.9 V at tt (doc/tuning_tt.png, drawn by doc/plots/tuning.py from the tt
run's tuning.csv).

Three further figures come from design decks in /tmp on the same netlists, with vreg from a voltage source and the
same loads:

- Pushing at tt, band 8, vctrl 0.52 V, vreg 0.98 and 1.02 V: -187 MHz/V.
- Start-up at tt and -40 C, band 0, vctrl 0.2 V, vreg 1.0 V: the oscillation grows to 0.66 V pk-pk within 12 ns.
- Start-up at ss and -40 C, vreg 1.02 V, bands 0 and 15: the core does not start.

## How the bench measures

All sixteen bands run in one transient with 2.5 ps steps. After 6 ns of start-up each band holds vctrl at 0.18 V
for 4 ns while its code is applied through sg13g2_buf_2, then vctrl ramps to 0.92 V in 10 ns. Every cycle between
rising zero crossings of tp - tn gives a frequency at the mid-cycle vctrl, and a straight-line fit over 20 mV gives
the curve on a 20 mV grid from 0.2 to 0.9 V. The overlap of two adjacent bands is the top of the lower band less the
bottom of the upper one, as a share of their step at 0.55 V. Drift is the change of vctrl that holds band 8 at the
frequency it reaches at 0.52 V and 27 C, between 27 C and the corner's temperature (both ends at tt), from two more
runs of that band. The tt corner took 9 minutes here, with a second corner running beside it.

The loop bench imports `tuning_table(header, netlist, folder)` from benches/osc.py. It takes the corner's header
and netlist files and a run folder, reads SIGNOFF_VDD and SIGNOFF_VREF, and returns a list of (band, vctrl,
frequency) with arrays in V and Hz.

## Not met

- Kvco is under 300 MHz/V below about 0.3 V and above about 0.6 V, and it is nearly zero at 0.88 V. The varactor
  inverts only while its gate is about 0.45 V above vctrl, and its gate cannot sit above vtop (0.8 V at tt) plus the
  tank swing. A flat Kvco up to 0.88 V needs a gate bias above vreg, or a tuning window lower than 0.22 to 0.88 V.
  Inside the calibration window (0.39 to 0.65 V) the Kvco of band 8 runs from 190 to 620 MHz/V at tt.
- The peak Kvco is 692 MHz/V at tt and 731 MHz/V at fast, above 600 MHz/V.
- Drift at fast is 2.46 mV/C between 27 and -40 C, above 1.8 mV/C (0.79 at tt, 0.02 at slow). In the cold the
  thresholds of the pairs rise, vtop follows them up, and the varactor bias moves the curve with it.
- Pushing is -187 MHz/V against 100 MHz/V. Almost all of it comes through the tail current, which follows vreg
  through the reference mirror, and the amplitude carries that into the frequency. With MPd, MPt and MPoff on a
  fixed supply the same deck gives -8 MHz/V. Lengthening MNd and MNm from 1 to 4 um took it from -224 MHz/V.
- At ss and -40 C the core does not start on vreg 1.02 V, because the NMOS and PMOS pairs need about 1.1 V
  between them at 0.5 mA each. The tt and fast corners at -40 C start.
- The largest band step is 1.08 % at slow, against about 0.7 %.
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
  shortened to 0.3 um to cut the loss. The ss case is still open, as above.
- The band steps alternated between 0.61 % and 1.0 %, since each bit carries fixed switch-node parasitics. Bit 0
  is now drawn 6 % larger than the unit.
- Moving the bank inverters from vreg to vtop cut pushing to -153 MHz/V but raised the drift at tt to 3.8 mV/C,
  because the switch resistance then follows vtop over temperature. They are back on vreg.
- The bench took 21 minutes a corner with one transient per band. All bands now run in one transient.
