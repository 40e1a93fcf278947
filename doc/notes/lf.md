# Loop filter (lf)

The filter is a series rppd resistor R with C1 from vctrl to vss, and C2 from vctrl to vss. All three are kit
devices and carry their own process corners. The cell holds R 10.5 kOhm, C1 11.35 pF and an own C2 of 0.58 pF,
sized for the gain that the detector and pump show near lock.

| device | value at tt | size |
|---|---|---|
| R1 (rppd) | 10.50 kOhm | w = 1 um, l = 40.9 um |
| C1 (cap_cmim) | 11.34 pF | 4 x 43.4 um x 43.4 um |
| C2 (cap_cmim) | 0.576 pF | 19.4 um x 19.4 um |
| M1 (sg13_lv_nmos) | preset switch | w = 6 um, l = 0.3 um |

The values come from an AC design deck on the lf netlist alone (admittance at vctrl from 10 kHz to 1 GHz, fitted
by `filterfit.fit_filter`). At slow they are 11.74 kOhm, 12.47 pF and 0.633 pF, and at fast 9.39 kOhm, 10.20 pF and
0.519 pF. The loop bench fits the filter with its loads at each corner.

## Design

The loop's gain is the detector and pump's net-charge gain near lock (pfdcp.gain_lock_ua) times Kvco, and both
move with the corner. The filter is centred on the geometric mean of that product over every corner and over the
tracking window's Kvco, for a 5 MHz crossover and 60° before delays (C1/C2 = 12.9). `loopfilter.centred_on_products()`
does the sums, and `loopfilter.worst_margin()` takes the margin at both ends of the spread with the half-period
sampling delay and the divider chain's 0.7 ns counted.

| corner | gain near lock (uA) | Kvco over the tracking window (MHz/V) | gain x Kvco (A Hz/V) |
|---|---|---|---|
| tt | 240.7 | 338.6 to 587.8 | 8.15e4 to 1.415e5 |
| slow | 209.8 | 320.9 to 573.2 | 6.73e4 to 1.203e5 |
| fast | 276.3 | 342.9 to 575.7 | 9.47e4 to 1.591e5 |

The gains are those of the pfdcp bench on 2be3669 at tt and slow and on 52422b1 at fast, and Kvco is the osc
bench's in CI's run F. The product spans 6.73e4 to 1.591e5 (2.36 times), with its centre at 1.035e5. For that centre the sums give R 10.47 kOhm, C1 11.35 pF and 0.878 pF of
C2 in all, of which about 0.3 pF is the load on vctrl (the varactor, the comparator inputs, the pump's output and
the wire), which leaves 0.58 pF to draw. At 255.8 Ohm a um for rppd at w = 1 um and 1.51 fF/um² for cap_cmim, R
is l = 40.9 um and C1 is 4 x 43.4 um x 43.4 um.

Margins with these values, the sampling delay at 240 MHz and 0.7 ns of chain delay:
- At the two ends of the product's spread, with R 12.2 % and both capacitors 10 % either way in every combination,
  the margin is at least 47.1° and the crossover runs from 3.09 to 8.02 MHz, so fref/fc is 29.9 or more. At
  250 MHz the least margin is 47.4°.
- With nominal R and C the least margin at the ends of the spread is 58.3° before the delays.
- With each corner's own gain, R and C, the margin runs from 52.3° to 56.6° over the Kvco window, and the crossover
  at the centre Kvco is 5.18, 4.79 and 5.40 MHz at tt, slow and fast.

The loop and the model must take pfdcp.gain_lock_ua at the corner as the pump's gain, with this cell's R, C1 and C2.
With 200 uA the crossover at tt would be 4.40 MHz. The filter fault (R drawn at half length) puts the crossover at
3.33 MHz with the gain near lock at tt, below the 4 MHz of the bandwidth row.

C2 in all is 0.88 pF, about the 0.85 pF of the previous cell, so the ripple on vctrl hardly moves. The pfdcp
bench's ripple run gives a spur of -61.63, -60.66 and -63.12 dBc at 600 MHz/V at tt, slow and fast (7b1d078 at
tt and slow, 52422b1 at fast), against -61.08 and -60.11 dBc with the previous filter.

## Preset switch

The cell has no supply pin, so the switch is a single NMOS driven by preset. With the gate at vdd and the source
at vmid (about 0.52 V) it still sees 0.6 V from gate to source at the slow corner. The channel is kept at l = 0.3 um to
hold the off leakage down at 125 C, and small enough that its charge injection is below 1 mV. It was widened from
4 um to 6 um with C1, so that preset settles C1 in about the same time. Its charge lands on C1 and C2 together, so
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

