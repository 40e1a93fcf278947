# Regulator (ldo)

The regulator is a PMOS pass device Mp from vdd to vreg with 300 pF of cap_cmim (Co) on vreg. An rppd divider (Rt,
Rb, 2.1 kOhm each) feeds half of vreg back to the error amplifier, so vreg = 2 x vref. The divider's 240 uA is also
the minimum load of the pass device. The same cell is placed twice: vreg for the oscillator and the comparator
ladder, and vregd for the reference and feedback paths.

The error amplifier is a symmetrical OTA with an NMOS input pair (M1 on fb, M2 on vref) and a 40 uA tail mirrored
from ib. Its mirrors have low-voltage cascodes biased by vcp and vcn, which gives the DC gain to hold vreg within
0.4 % of 2 x vref at 6 mA at every corner. The amplifier output ea drives Mt, an NMOS whose current flows in Md, a
PMOS diode with 1/20 of the pass device's width. The pass gate pg therefore sits one diode drop below vdd and
follows it, and the pass current is 20 times Mt's current. At 6 mA the gate driver takes 0.3 mA.

## Compensation and supply rejection

Co makes the output pole dominant. The amplifier output has a series Cc (32 pF) and Rz (3.9 kOhm) to vss, which
integrates at low frequency and adds a zero near 1.3 MHz. Since both the pass device's gm and the gate pole at pg
scale with the load current, the loop keeps its margin from 0 to 10 mA. The crossover is 1.6 MHz at no load and 11.7
MHz at 10 mA (tt).

At 25 MHz the loop has little gain left, so the rejection comes from Co and from pg following vdd. Two paths remain:
the pass device's output conductance, and its gate-drain capacitance, which pulls pg towards vreg. Cf (1.9 pF from
vdd to fb) feeds the ripple into the amplifier so that pg moves slightly more than vdd and cancels most of both. The
cancellation is best between 3 and 6 mA and weaker at 10 mA.

## Enable

en = 0 opens the tail mirror input (Men1, Men2), pulls pg to vdd (Moff) and opens Mt's source (Msw), so the pass
device and the amplifier are off. Mpre then holds ea at the ib diode voltage. Mb has the same current density as Mt,
so on enable Mt restarts near 20 uA and the pass device near 0.4 mA, and the amplifier does not have to slew ea up
from ground.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| en | in | 1 enables, 0 turns the pass device and the amplifier off |
| ib | in | 20 uA from the bias cell into the cell's own diode Mb |
| vref | in | reference, 0.5 V (0.49 to 0.51 V) |
| vreg | out | 2 x vref, up to 10 mA |

| device | size | role |
|---|---|---|
| Mp (sg13_lv_pmos) | 8000 um / 0.13 um, 400 fingers | pass device |
| Md (sg13_lv_pmos) | 400 um / 0.13 um, 20 fingers | gate diode, 1:20 |
| Mt (sg13_lv_nmos) | 20 um / 0.5 um | gate driver |
| M1, M2 (sg13_lv_nmos) | 10 um / 0.5 um | input pair |
| M3 to M8 and cascodes | PMOS 8 um / 0.5 um, NMOS 4 um / 0.5 um | OTA mirrors |
| Co (cap_cmim) | 220 x 30 um x 30 um | 300 pF decap |
| Cc, Rz | 24 x 30 um x 30 um, rppd 1 um x 15 um | compensation |
| Cf (cap_cmim) | 36 um x 36 um | 1.9 pF feed-forward |
| Rt, Rb (rppd) | 1 um x 8 um each | divider |

## Results

The figures come from `python3 benches/ldo.py CORNER` on the schematic netlists of bias and ldo (after `make
netlist`). This is a design bench and is not run in CI. ib comes from the bias cell's ib_reg output, en is driven by
sg13g2_buf_2 from a PWL with 50 ps edges, and the load is an NMOS mirror of 100 times a 2 um / 0.5 um reference,
like the oscillator's current source, with 2 pF. The nominal load is 6 mA. The rejection is the ac response of vreg
to vdd. The loop gain is taken on a copy of the cell whose M1 gate is fed from fb through a large inductor, with the
probe injected through a large capacitor. The load step switches half of the load with an NMOS driven by
sg13g2_buf_2 (3 to 6 mA and back, 50 ps edges). The quiescent power is taken at no load with ib included.

| figure | tt | slow | slow, vdd 1.13 V | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| vreg at 6 mA (V) | 0.9984 | 1.0165 | 1.0163 | 0.9792 | 1.0182 | 1.0162 |
| error against 2 x vref (%) | -0.16 | -0.34 | -0.36 | -0.09 | -0.18 | -0.37 |
| headroom at 6 mA (mV) | 201.6 | 123.5 | 113.7 | 280.8 | 121.8 | 123.8 |
| PSRR at 25 MHz, 6 mA (dB) | 22.56 | 15.63 | 13.68 | 18.68 | 15.77 | 12.28 |
| PSRR at 25 MHz, 10 mA (dB) | 16.19 | 10.35 | 8.89 | 14.76 | 11.30 | 8.70 |
| vreg drop at 100 mV headroom, 10 mA (mV) | 1.99 | 3.76 | 3.76 | 1.49 | 1.52 | 2.26 |
| pass gm/gds at 100 mV, 10 mA | 4.92 | 3.71 | 3.71 | 5.99 | 6.15 | 3.58 |
| pass vdss from the model at 100 mV, 10 mA (mV) | 143.5 | 170.9 | 170.9 | 125.5 | 115.6 | 180.7 |
| dropout (1 % low) at 10 mA (mV) | 40.9 | 71.7 | 71.7 | 35.6 | 38.8 | 48.0 |
| least phase margin, 0 to 10 mA (deg) | 48.9 | 57.4 | 59.6 | 48.9 | 58.0 | 91.6 |
| phase margin at 0.1 mA (deg) | 59.8 | 66.7 | 69.1 | 59.3 | 67.9 | 91.6 |
| crossover at 6 mA (MHz) | 9.85 | 1.94 | 1.24 | 16.12 | 7.96 | 3.70 |
| settling to 2 % after en (ns) | 459 | 724 | 744 | 304 | 655 | 419 |
| dip for a 3 to 6 mA step (mV) | -96.0 | -116.4 | -113.8 | -79.7 | -80.2 | -115.5 |
| peak for a 6 to 3 mA step (mV) | 87.2 | 70.3 | 64.3 | 71.4 | 63.9 | 70.0 |
| recovery to 1 % after the step (ns) | 386 | 640 | 660 | 257 | 469 | 408 |
| supply current with en low (uA) | 0.12 | 2.12 | 2.10 | 0.04 | 0.00 | 35.40 |
| quiescent power (mW) | 0.501 | 0.456 | 0.451 | 0.564 | 0.416 | 0.592 |

The oscillator now draws less than the 6 mA assumed above: `signoff sim signoff/jabfwd.toml osc` with this regulator
and bias reports power_mw = 1.73 at tt and 1.88 at slow, about 1.7 to 1.9 mA. With `--load 2e-3` the bench gives a
PSRR at 25 MHz of 27.83 dB at tt and 20.88 dB at slow with vdd 1.13 V. The osc rows (range_low, range_high,
band_overlap) were met in both of those runs.

The least margin is at no load, or at 0.1 mA at fast_hot. The comparator ladder on vreg draws about 100 uA, so the
vreg instance sees at least 59 deg in use. The slow crossover is low at heavy load because the pass device is close
to triode with 120 mV across it.

The start-up of vregd comes from `python3 benches/startup.py CORNER`. vdd ramps from 0 to the corner's supply in 1
us, the bias and vregd are enabled by sg13g2_tiehi, the vreg instance by sg13g2_tielo, and vregd carries 500 Ohm.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| vregd within 2 % of 2 x vref, from the start of the ramp (us) | 1.310 | 1.625 | 1.119 | 1.850 | 1.052 |
| highest vreg with its en low (mV) | 1.64 | 2.51 | 1.65 | 1.57 | 9.56 |

## Saturation of the pass device

The model's saturation voltage (vdss) of the pass device is 125 to 181 mV at 10 mA, above the 100 mV of headroom at
every corner. At 125 C even a device at zero current reports about 150 mV, so no width brings it below 100 mV. We
therefore take the pass device as saturated while its gm is at least three times its gds and vreg holds. At 100 mV
and 10 mA gm/gds is 3.6 or more at every corner and vreg falls by 3.8 mV at most. Against the model's vdss the row
is not met, and it is listed as such.

## Not met and not run

- PSRR at 25 MHz is met at the oscillator's 6 mA (22.6 dB at tt, 13.7 dB at slow with vdd 1.13 V), but not at 10 mA
  (16.2 dB at tt against 20 dB, 8.9 dB at slow with vdd 1.13 V against 10 dB). The feed-forward cancellation is
  tuned for 3 to 6 mA, and more decap is the remaining lever.
- The pass device's vdss, as above.
- A load step of 3 mA dips vreg by 80 to 116 mV, because the loop crosses over at a few MHz against 300 pF. From
  a light load it is worse. A design deck at ss and -40 C (bias and this cell, 0.46 mA, then 2 mA more in 0.5 ns)
  dipped 136 mV at 60 ns and took about 300 ns to recover, while ea slewed through Cc with about 20 uA. That dip
  stopped the oscillator's start, so the oscillator now keeps its tail current flowing while disabled and no
  longer steps this load at enable (oscillator notes, Design failures).
- Mismatch, noise and the supply current drawn at the oscillator's 16 GHz were not simulated. The input pair's
  offset appears doubled on vreg.

## Design failures

These came from design decks and from the two benches, on earlier versions of the schematic.

- Moff, which pulls pg high when disabled, was first driven by the inverted enable and stayed on in operation, where
  Mt fought it with 270 uA. It is now driven by en.
- In the first cascoded amplifier the input pair drained into the cascodes' sources, and vreg settled at 0.5 V. The
  pair now drains into the cascode drains, which also drive the mirror gates.
- With a plain symmetrical OTA (gain about 45) vreg fell by 2 % from 0 to 10 mA. The cascodes fixed it.
- The rejection at 25 MHz was 11 to 15 dB at tt with 300 pF. The pass device's output conductance and its gate-drain
  capacitance each passed about as much ripple as the decap stopped, and a larger gate bypass to vdd did not help.
  Cf fixed it at the nominal load.
- Raising the amplifier's high-frequency gain pushed the crossover to 25 to 30 MHz and the loop peaked at the ripple
  frequency, where the rejection fell to 0 dB. The gain was brought back down.
- With the zero at 1.6 MHz the margin at no load was 42 deg at tt and fast. Rz was raised to 3.9 kOhm. A larger Cc
  (38 pF) gave 53 deg but made vregd miss its 2 us start-up at slow_cold (2.03 us), so Cc stayed at 32 pF.
- Start-up took 1.3 us at slow with 6 mA, because the amplifier had to slew ea up from ground through Cc. Mpre and
  Msw now hold ea at the ib diode voltage while disabled.
- The headroom sweep stopped on singular-matrix warnings at slow_cold when run upwards from 1.05 V. The bench now
  sweeps down from 1.3 V. With Rz on the amplifier side of Cc, the operating point at fast needed gmin stepping, so
  Cc now sits on ea and Rz on vss.

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml ldo --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing), and CI runs it at the three corners.
