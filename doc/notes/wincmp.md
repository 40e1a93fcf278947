# Window comparators (wincmp)

The cell holds one rppd ladder on vreg and two continuous comparators on vctrl. The ladder is 10 kOhm in total
and carries about 100 uA from vreg. Its taps give the tracking window (0.22 and 0.88 of vreg), the calibration
window (0.39 and 0.65 of vreg) and vmid (0.52 of vreg). Because every level is a ratio of rppd segments, the
thresholds follow vref through vreg and do not move with vdd. vmid is taken straight from the ladder, whose
source resistance at that tap is 2.5 kOhm, so no buffer offset is added to it.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply of the comparators and logic |
| en | in | 1 enables the bias, and 0 holds hi and lo low |
| ib | in | 20 uA from the bias cell into the cell's own diode |
| vreg | in | ladder supply, 1.0 V |
| vctrl | in | control voltage, only the two input gates are connected |
| win_sel | in | 0 selects the tracking window, 1 the calibration window |
| hi | out | 1 when vctrl is above the upper threshold |
| lo | out | 1 when vctrl is below the lower threshold |
| vmid | out | preset level for the loop filter |

## Comparators

The upper comparator has an NMOS input pair, because its thresholds sit at 0.65 and 0.88 V. The lower one has a
PMOS pair with its well tied to the tail, for 0.22 and 0.39 V. Each first stage has diode loads with a
cross-coupled pair at 0.75 of their size, which raises the gain without latching. A self-biased second stage and
two inverters follow, and a NOR with en_n drives the output. Each tail carries 10 uA. There is no clock, so the
only charge put on vctrl is the gate-drain swing of one input device when the comparator changes state.

| device | upper comparator | lower comparator |
|---|---|---|
| input pair | NMOS 12 um / 0.7 um | PMOS 12 um / 0.7 um |
| diode loads | PMOS 12 um / 1.5 um | NMOS 6 um / 1.5 um |
| cross-coupled loads | PMOS 9 um / 1.5 um | NMOS 4.5 um / 1.5 um |
| second stage mirror | NMOS 4 um / 2 um | PMOS 8 um / 2 um |

Each threshold is a pair of ladder taps 6 mV apart (at vreg = 1.0 V). The comparator switches its own reference
input to the far tap of the pair when it changes state. The hysteresis is therefore a resistor ratio and tracks
vreg at every corner.

## Results

The figures below come from `python3 benches/wincmp.py CORNER` on the schematic netlist (after `make netlist`).
The bench takes ib from the bias cell, drives en and win_sel through sg13g2_buf_2, and loads hi and lo with
sg13g2_inv_2. vctrl is ramped at 2 mV/us through +-40 mV around each threshold. A threshold is the mean of the
rising and falling trip points, and its error is taken against the fraction of the corner's vreg (2 x vref).
The preset time is measured on the C1 node of lf from 0.9 V and 0.2 V, to within 1 mV of vmid.

| figure | tt | slow | fast |
|---|---|---|---|
| upper threshold, tracking (V) | 0.8786 | 0.8953 | 0.8610 |
| lower threshold, tracking (V) | 0.2206 | 0.2252 | 0.2161 |
| upper threshold, calibration (V) | 0.6486 | 0.6614 | 0.6357 |
| lower threshold, calibration (V) | 0.3904 | 0.3984 | 0.3827 |
| worst threshold error (mV) | -1.45 | -2.31 | -1.41 |
| worst trip point error, either edge (mV) | 4.68 | 5.31 | 4.82 |
| hysteresis (mV) | 6.18 to 6.60 | 5.99 to 6.44 | 6.28 to 6.81 |
| input capacitance on vctrl, 10 MHz (fF) | 65.3 | 63.8 | 67.4 |
| vmid error (mV) | 0.00 | 0.11 | -0.11 |
| preset of lf to 1 mV (us) | 0.75 | 0.96 | 0.60 |
| current from vdd, ib excluded (uA) | 34.1 | 33.5 | 36.2 |
| current from vreg (uA) | 99.5 | 90.9 | 108.8 |

The upper comparator keeps a systematic offset of about -1.4 mV (-2.3 mV at slow) from its second stage.

## Mismatch

`python3 benches/wincmp.py tt --seed N` runs the same bench on the kit's mismatch models (mos_tt_mismatch and
res_typ_mismatch) with the seed set in the run folder's .spiceinit. Eight seeds (1 to 8) gave a standard deviation
of the threshold error of 2.6 mV for both comparators, with the worst trip point 8.4 mV from its target. The ladder
adds under 0.7 mV, because both thresholds of one comparator move together from sample to sample. At three
standard deviations the trip points can therefore reach about 11 mV, which is beyond the +-10 mV budget. The input
pairs are the largest part (1.9 mV for the upper pair from the kit's threshold mismatch figure), so halving the
offset needs about four times their area and would add well over 100 fF to vctrl. That trade is left open.

## Design failures

- The first comparators took their hysteresis from the cross-coupled loads alone (0.6/0.5 and 1.2/1 of the diode
  size). The upper comparator showed 0.1 mV at 0.88 V and 6 mV at 0.65 V, and at twice the diode size it showed
  16 and 29 mV. The input pair runs close to triode at 0.88 V, so the loop gain of the cross pair depends on the
  common mode. The fix is the tap pair in the ladder, with the cross pair kept below the latching ratio.
- The upper output first came out inverted because of one inverter too many after the second stage. The bench
  caught it, since hi switched while the ramp was below the threshold.
- With input pairs of 4 um / 0.5 um (NMOS) and 8 um / 0.5 um (PMOS) the mismatch runs gave a standard deviation of
  3.7 mV on the upper threshold and 2.9 mV on the lower, and one sample in eight put a trip point 10.4 mV off. The
  pairs and loads were enlarged to the sizes above, which raised the input capacitance from 29 fF to 65 fF.

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml wincmp --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing), and CI runs it at the three corners.
