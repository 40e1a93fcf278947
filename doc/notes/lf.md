# Loop filter (lf)

The filter is a series rppd resistor R with C1 from vctrl to vss, and C2 from vctrl to vss. All three are kit
devices and carry their own process corners. The cell holds R 15.41 kOhm, C1 7.71 pF and an own C2 of
0.296 pF, centred on the gain that the extracted detector and pump show near lock and on the Kvco of the
varactor retuned for the coupled-gate core.

| device | value at tt | size |
|---|---|---|
| R1 (rppd) | 15.41 kOhm | w = 1 um, l = 60.24 um |
| C1 (cap_cmim) | 7.71 pF | 4 x 35.73 um x 35.73 um |
| C2 (cap_cmim) | 0.296 pF | 14.01 um x 14.01 um |
| M1 (sg13_lv_nmos) | preset switch | w = 6 um, l = 0.3 um |

The values at tt are the design values, drawn at 255.8 Ohm a um for rppd at w = 1 um and 1.51 fF/um² for
cap_cmim. An AC design deck on an earlier cell gave about 12 % more R and 10 % more C at slow and 11 % less R and
10 % less C at fast, and the margins below take R 12.2 % and both capacitors 10 % either way. The loop and model
benches fit the filter with its loads at each corner.

## Design

The loop's gain is the detector and pump's net-charge gain near lock (pfdcp.gain_lock_ua) times Kvco, and both
move with the corner. `loopfilter.centred_on_products()` puts a 5 MHz crossover with 60° before delays at the
geometric mean of that product over every corner, the cold crossing included, and `loopfilter.worst_margin()` takes
the margin at both ends of each spread with R and C at their corners, the half-period sampling delay at 240 MHz and
the divider chain's 0.7 ns counted.

| corner | gain near lock (uA) | Kvco, 0.22 to 0.88 V (MHz/V) | gain x Kvco (A Hz/V) | least margin, nominal R and C, before delays (°) | least margin, R and C at corners, delays counted (°) | crossover at the corners (MHz) | fref/fc |
|---|---|---|---|---|---|---|---|
| tt | 199.5 | 295.1 to 497.4 | 5.887e+04 to 9.923e+04 | 58.9 | 48.7 | 3.84 to 7.46 | 32.2 |
| slow | 166.1 | 257.1 to 484.5 | 4.270e+04 to 8.048e+04 | 57.7 | 50.4 | 2.92 to 6.22 | 38.6 |
| fast | 236.6 | 291.6 to 488.9 | 6.899e+04 to 1.157e+05 | 57.7 | 45.8 | 4.40 to 8.49 | 28.3 |
| ss, -40 C, 1.14 V | 166.1 | 316.5 to 506.3 | 5.257e+04 to 8.410e+04 | 59.2 | 51.3 | 3.48 to 6.47 | 37.1 |

The gains are the pfdcp bench's on the extracted pfd and cp (pfdcp.gain_lock_ua in CI's run Q, `bash .ci/run` of
6732b71). The detector's input edges are being changed, which may move them by a few per cent. Kvco at tt is the
osc bench's (sixteen bands, `signoff sim signoff/jabfwd.toml osc --corner tt --out build/osc_tt_g`
on d55d712, with the vco of d9c67a4), and at slow, fast and the cold crossing it is osc_ends' on the schematic of d9c67a4
(`signoff sim signoff/jabfwd.toml osc_ends --corner slow --at temp=125 --at vdd=1.14 --at vref=0.51 --out
build/ends_slow_r1`, `--corner fast --at temp=-40 --at vdd=1.26 --at vref=0.49 --out build/ends_fast_r1` and
`--corner slow --at temp=-40 --at vdd=1.14 --at vref=0.51 --out build/ends_cold_r1`), which sees bands 0 and 15
only. The cold crossing takes the slow corner's gain.

The product spans 4.270e+04 to 1.157e+05 (2.71 times), with its centre at 7.028e+04. For that centre the sums give
R 15.41 kOhm, C1 7.71 pF and 0.596 pF of C2 in all, of which about 0.3 pF is the load on vctrl (the
varactor, the comparator inputs, the pump's output and the wire), which leaves 0.296 pF to draw. That load was
not measured again on the retuned varactor, whose segment 0 on vctrl is now 36 um instead of 24 um.

Over the whole spread the least margin is 45.8° (46.0° at 250 MHz), at the fast end with R
and C at their corners, and the crossover runs from 2.92 to 8.49 MHz, so fref/fc is
28.3 or more. With nominal R and C the least margin is 57.7° before the delays. The filter
fault (R drawn at half length) puts the crossover at 3.43 MHz at tt by these equations, at the centre of
tt's Kvco, below the 4 MHz of the bandwidth row. C2 in all is 0.60 pF, against 0.72 pF in the previous cell, so
the ripple on vctrl at fref rises by about 21 % for the same kick. The spur, the model bench and
the loop bench were not run on this cell.

## Preset switch

The cell has no supply pin, so the switch is a single NMOS driven by preset. With the gate at vdd and the source
at vmid (about 0.52 V) it still sees 0.6 V from gate to source at the slow corner. The channel is kept at l = 0.3 um to
hold the off leakage down at 125 C, and small enough that its charge injection is below 1 mV. It was widened from
4 um to 6 um for an earlier C1 of 11.35 pF and kept at 6 um for 9.33 pF, so preset settles C1 sooner than it did
with 7.67 pF on 4 um. Its charge lands on C1 and C2 together, so
the step on vctrl stays about the same.

## Results

The preset figures come from `python3 benches/wincmp.py CORNER`, which runs lf with vmid taken from the wincmp
ladder. Preset is driven by sg13g2_inv_2 from a PWL with 50 ps edges. vctrl and the C1 node start at 0.9 V or
0.2 V, and the worse start is given. The step is the change of vctrl between the end of preset and 1.4 us after
its release. These figures were taken with the first-cut sizes (14 kOhm, 7.2 pF, 0.65 pF) and have not been taken again on the present cell.

| figure | tt | slow | fast |
|---|---|---|---|
| preset, C1 node within 1 mV of vmid (us) | 0.75 | 0.96 | 0.60 |
| step on vctrl when preset falls (mV) | -0.56 | -0.43 | -0.78 |

The capacitance and leakage come from a design deck on the lf netlist alone, which is not kept in the project. It
drives vctrl with a 1 A AC current with preset low, and holds vctrl at 0.2 V and 0.9 V against vmid at 0.53 V for
the leakage.

| figure | tt | slow | fast |
|---|---|---|---|
| total capacitance at 100 kHz (pF) | 7.86 | 8.63 | 7.08 |
| off leakage of the preset switch (pA) | | 26 | |

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml wincmp --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing), and CI runs it at the three corners.

## Design failures

- The previous cell (13.2 kOhm, 7.67 pF, 0.5 pF of own C2) was designed for 55° at 200 uA with Kvco from 300 to
  600 MHz/V. The detector and pump then gave 616 uA near lock at tt (pfdcp on c8e97f5), and by the loop equations
  that left 30 to 42° at 10.4 to 15.6 MHz. The pump's switching was mended first (cp notes), and the filter is now
  designed on the measured gain near lock at every corner with the chain's delay counted.
- The previous cell (10.5 kOhm, 11.35 pF, 0.58 pF of own C2) was centred on the schematic detector and pump. On
  the extracted pfd and cp the gain near lock fell by about 17 % (240.7 to 199.5 uA at tt, 209.8 to 166.1 uA at
  slow), which by the loop equations would have put the crossover at slow at 3.6 MHz (4.4 MHz at tt), below the bandwidth row's 4 MHz. The filter was
  centred again on the extracted gains, with the same sums.
- The previous cell (12.73 kOhm, 9.33 pF, 0.42 pF of own C2) was centred on the 2 mA core's Kvco at the three
  corners (319.9 to 588.6 MHz/V). That core's cold crossing reached 1037 MHz/V, which by the loop's equations
  left 41.4° with R and C at their corners. With the coupled-gate core and the retuned varactor the cold crossing
  lies inside the corners' spread, and the filter is centred on all four.
