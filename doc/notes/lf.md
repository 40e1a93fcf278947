# Loop filter (lf)

The filter is a series rppd resistor R with C1 from vctrl to vss, and C2 from vctrl to vss. All three are kit
devices and carry their own process corners. The values follow the first-cut loop at Icp = 200 uA and
Kvco = 400 MHz/V, and they will be set again from the measured oscillator gain.

| device | value | size |
|---|---|---|
| R1 (rppd) | 14 kOhm | w = 1 um, l = 54.2 um |
| C1 (cap_cmim) | 7.2 pF | 4 x 34.6 um x 34.6 um |
| C2 (cap_cmim) | 0.65 pF | 20.8 um x 20.8 um |
| M1 (sg13_lv_nmos) | preset switch | w = 4 um, l = 0.3 um |

C2 is drawn 0.15 pF below the loop value of 0.8 pF because the vco varactor and the wincmp inputs add to it.
That allowance is an estimate and must be replaced by the measured input loads. The wincmp bench measures 64 to
67 fF for the two comparator inputs.

## Preset switch

The cell has no supply pin, so the switch is a single NMOS driven by preset. With the gate at vdd and the source
at vmid (about 0.52 V) it still sees 0.6 V from gate to source at the slow corner. The channel is kept at l = 0.3 um to
hold the off leakage down at 125 C, and small enough that its charge injection is below 1 mV.

## Results

The preset figures come from `python3 benches/wincmp.py CORNER`, which runs lf with vmid taken from the wincmp
ladder. Preset is driven by sg13g2_inv_2 from a PWL with 50 ps edges. vctrl and the C1 node start at 0.9 V or
0.2 V, and the worse start is given. The step is the change of vctrl between the end of preset and 1.4 us after
its release.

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
