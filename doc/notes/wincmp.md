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
two inverters follow, and a NOR with en_n drives the output. There is no clock, so the only charge put on vctrl
is the gate-drain swing of one input device when the comparator changes state.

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
| upper threshold, tracking (V) | 0.8787 | 0.8965 | 0.8610 |
| lower threshold, tracking (V) | 0.2202 | 0.2242 | 0.2159 |
| upper threshold, calibration (V) | 0.6487 | 0.6619 | 0.6357 |
| lower threshold, calibration (V) | 0.3900 | 0.3975 | 0.3825 |
| worst threshold error (mV) | -1.31 | -1.13 | -1.44 |
| worst trip point error, either edge (mV) | 4.48 | 4.26 | 4.80 |
| hysteresis (mV) | 6.04 to 6.47 | 5.81 to 6.26 | 6.20 to 6.72 |
| input capacitance on vctrl, 10 MHz (fF) | 29.3 | 29.7 | 29.8 |
| vmid error (mV) | 0.00 | 0.11 | -0.11 |
| preset of lf to 1 mV (us) | 0.75 | 0.96 | 0.59 |
| current from vdd, ib excluded (uA) | 32.5 | 36.6 | 32.5 |
| current from vreg (uA) | 99.5 | 90.9 | 108.8 |

The upper comparator keeps a systematic offset of about -1.3 mV from its second stage. The thresholds above are
nominal. Random mismatch of the input pairs and ladder was not simulated.

## Design failures

- The first comparators took their hysteresis from the cross-coupled loads alone (0.6/0.5 and 1.2/1 of the diode
  size). The upper comparator showed 0.1 mV at 0.88 V and 6 mV at 0.65 V, and at twice the diode size it showed
  16 and 29 mV. The input pair runs close to triode at 0.88 V, so the loop gain of the cross pair depends on the
  common mode. The fix is the tap pair in the ladder, with the cross pair kept below the latching ratio.
- The upper output first came out inverted because of one inverter too many after the second stage. The bench
  caught it, since hi switched while the ramp was below the threshold.
