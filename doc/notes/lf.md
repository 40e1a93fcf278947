# Loop filter (lf)

The filter is a series rppd resistor R with C1 from vctrl to vss, and C2 from vctrl to vss. All three are kit
devices and carry their own process corners. The cell holds R 12.7 kOhm, C1 9.33 pF and an own C2 of 0.42 pF,
sized for the gain that the extracted detector and pump show near lock.

| device | value at tt | size |
|---|---|---|
| R1 (rppd) | 12.73 kOhm | w = 1 um, l = 49.76 um |
| C1 (cap_cmim) | 9.33 pF | 4 x 39.31 um x 39.31 um |
| C2 (cap_cmim) | 0.422 pF | 16.71 um x 16.71 um |
| M1 (sg13_lv_nmos) | preset switch | w = 6 um, l = 0.3 um |

The values at tt are the design values, drawn at 255.8 Ohm a um for rppd at w = 1 um and 1.51 fF/um² for
cap_cmim. The previous cell's values were taken from an AC design deck on the lf netlist alone (admittance at
vctrl from 10 kHz to 1 GHz, fitted by `filterfit.fit_filter`), which gave about 12 % more R and 10 % more C at
slow and 11 % less R and 10 % less C at fast. That deck was not rerun on the present cell. The loop and model
benches fit the filter with its loads at each corner.

## Design

The loop's gain is the detector and pump's net-charge gain near lock (pfdcp.gain_lock_ua) times Kvco, and both
move with the corner. The filter is centred on the geometric mean of that product over every corner and over the
tracking window's Kvco, for a 5 MHz crossover and 60° before delays (C1/C2 = 12.9). `loopfilter.centred_on_products()`
does the sums, and `loopfilter.worst_margin()` takes the margin at both ends of the spread with the half-period
sampling delay and the divider chain's 0.7 ns counted.

| corner | gain near lock (uA) | Kvco over the tracking window (MHz/V) | gain x Kvco (A Hz/V) |
|---|---|---|---|
| tt | 199.5 | 339.8 to 588.6 | 6.78e4 to 1.174e5 |
| slow | 166.1 | 319.9 to 573.4 | 5.31e4 to 9.52e4 |
| fast | 236.6 | 343.0 to 575.8 | 8.12e4 to 1.362e5 |

The gains are the pfdcp bench's on the extracted pfd and cp (pfdcp.gain_lock_ua in CI's run Q, `bash .ci/run` of 6732b71, the
same gains as the filter was designed on), and Kvco is the osc bench's (osc.kvco_min_mhz_v and kvco_max_mhz_v in
run Q, as in run N). The product spans 5.31e4 to 1.362e5 (2.56 times), with its centre at 8.51e4. For that centre the sums
give R 12.73 kOhm, C1 9.33 pF and 0.722 pF of C2 in all, of which about 0.3 pF is the load on vctrl (the varactor,
the comparator inputs, the pump's output and the wire), which leaves 0.42 pF to draw.

Margins with these values, the sampling delay at 240 MHz and 0.7 ns of chain delay:
- At the two ends of the product's spread, with R 12.2 % and both capacitors 10 % either way in every combination,
  the margin is at least 46.3° and the crossover runs from 2.99 to 8.30 MHz, so fref/fc is 28.9 or more. At
  250 MHz the least margin is 46.6°.
- With nominal R and C the least margin at the ends of the spread is 57.9° before the delays, with the crossover
  from 3.32 to 7.54 MHz.
- With each corner's gain and the centre of its Kvco window, at the tt values of R and C, the crossover is 5.21,
  4.27 and 6.02 MHz at tt, slow and fast. The model bench, with each corner's own R, C, loads and Kvco at the lock
  voltage, gives 4.98, 4.43 and 5.30 MHz and a margin of 50.0, 50.4 and 49.7° with the delays (model.fc_mhz and
  pm_deg in run Q at tt and fast and `make model CORNER=slow` on 7666e98).

The loop and the model take pfdcp.gain_lock_ua at the corner as the pump's gain, with this cell's R, C1 and C2.
The filter fault (R drawn at half length) puts the crossover at 3.35 MHz at tt by these equations, below the
4 MHz of the bandwidth row.

C2 in all is 0.72 pF, against 0.88 pF in the previous cell, so the ripple on vctrl at fref rises by about a fifth
for the same kick. The pfdcp bench's ripple run on this cell gives a
spur of -64.59, -62.55 and -66.65 dBc at 600 MHz/V at tt, slow and fast (run Q), and the model bench's spur row
-60.15, -59.79 and -60.79 dBc (run Q at tt and fast, and `make model CORNER=slow` on 7666e98 with the lock
offset's search extended below -5 ps).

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
