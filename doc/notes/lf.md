# Loop filter (lf)

The filter is a series rppd resistor R with C1 from vctrl to vss, and C2 from vctrl to vss. All three are kit
devices and carry their own process corners. The cell holds R 13.2 kOhm, C1 7.67 pF and an own C2 of 0.5 pF,
sized for the segmented varactor as set out below.

| device | value | size |
|---|---|---|
| R1 (rppd) | 13.2 kOhm | w = 1 um, l = 50.9 um |
| C1 (cap_cmim) | 7.67 pF | 4 x 35.7 um x 35.7 um |
| C2 (cap_cmim) | 0.5 pF | 18.2 um x 18.2 um |
| M1 (sg13_lv_nmos) | preset switch | w = 4 um, l = 0.3 um |

The loop bench fits R, C1 and the loaded node at each corner. In the full signoff run of f6f7ef6 they came to
13.02, 14.55 and 11.65 kOhm, 7.68, 8.45 and 6.91 pF, and 0.808, 0.853 and 0.756 pF of C2 in all at tt, slow and
fast, of which the cell's own C2 is 0.507, 0.557 and 0.457 pF. The first cell held R 18.5 kOhm, C1 5.5 pF and
0.07 pF of own C2 for the first oscillator.

## Design for the segmented varactor

Kvco varies along vctrl inside one band, so the filter is centred on the geometric mean of the Kvco range over
the tracking window, and Icp × R is held by the pump's reference (vref across an rppd like R). Only Kvco then moves
the loop. We design for 55° before the sampling delay (C1/C2 = 9.06) and a 5 MHz crossover at the centre, with
Icp = 200 uA. `loopfilter.centred()` does the sums.

| Kvco range (MHz/V) | centre (MHz/V) | R (kOhm) | C1 (pF) | C2 in all (pF) |
|---|---|---|---|---|
| 300 to 600 | 424 | 13.16 | 7.67 | 0.85 |

With the half-period delay at 240 MHz the margin is 51.1° at 300 MHz/V (fc 3.7 MHz) and 48.8° at 600 MHz/V
(fc 6.7 MHz). With R and both capacitors 10 % high, and Icp 10 % low as Icp × R holds, the margin at 600 MHz/V is
47.5°. fref/fc stays above 35.

C2 in all includes every load on vctrl: the varactor, the two comparator inputs, the pump's output and the wire.
The drawn C2 is what is left after the loads measured at the lock voltage. The loop bench measures them on the
loaded node at each corner (loop.filter_c2_pf, loop.vco_load_pf). With the first oscillator at tt they came to
0.60 pF at 0.44 V, of which the varactor took 0.37 pF, which would leave only 0.25 pF to draw. The drawn sizes
were set for about 0.35 pF of load at the lock voltages (the segmented varactor's 0.14 to 0.31 pF, the
comparators' 65 fF, the pump and the wire), which leaves 0.5 pF to draw. At about 258 Ohm a square for rppd at
w = 1 um and 1.5 fF/um² for cap_cmim, R is l = 50.9 um and C1 is 4 x 35.7 um x 35.7 um.

## Preset switch

The cell has no supply pin, so the switch is a single NMOS driven by preset. With the gate at vdd and the source
at vmid (about 0.52 V) it still sees 0.6 V from gate to source at the slow corner. The channel is kept at l = 0.3 um to
hold the off leakage down at 125 C, and small enough that its charge injection is below 1 mV.

## Results

The preset figures come from `python3 benches/wincmp.py CORNER`, which runs lf with vmid taken from the wincmp
ladder. Preset is driven by sg13g2_inv_2 from a PWL with 50 ps edges. vctrl and the C1 node start at 0.9 V or
0.2 V, and the worse start is given. The step is the change of vctrl between the end of preset and 1.4 us after
its release. These figures were taken with the first-cut sizes (14 kOhm, 7.2 pF, 0.65 pF).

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
