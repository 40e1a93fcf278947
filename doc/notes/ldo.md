# Regulator (ldo)

The regulator is a PMOS pass device Mp from vdd to vreg. The output carries about 1.3 nF: 1 nF of thin-oxide NMOS
decap (Mdec, gate on vreg) with 300 pF of cap_cmim (Co) drawn over it. An rppd divider (Rt, Rb, 3.1 kOhm each) feeds
half of vreg back to the error amplifier, so vreg = 2 x vref. The divider's 160 uA is also the least load of the
pass device. The same cell is placed twice: vreg for the oscillator and the comparator ladder, and vregd for the
reference and feedback paths.

The error amplifier is a symmetrical OTA with an NMOS input pair (M1 on fb, M2 on vref) and a 40 uA tail mirrored
from ib. Its output mirrors (M5, M6 and M7, M8) are twice the width of the input side, so the output current is
twice the pair's. Low-voltage cascodes biased by vcp and vcn give the DC gain that holds vreg within 0.4 % of 2 x
vref at every corner. The amplifier output ea drives Mt, an NMOS whose current flows in Md, a PMOS diode with 1/20 of
the pass device's width. The pass gate pg therefore sits one diode drop below vdd and follows it, and the pass
current is 20 times Mt's current.

## Compensation and supply rejection

The output pole is dominant. The amplifier output has a series Cc (40 pF) and Rz (11.7 kOhm) to vss, which
integrates at low frequency and adds a zero near 340 kHz. Above the zero the loop is an integrator on the output
capacitance, and its crossover is set by the loop transconductance G (vreg to pass current, about 0.5 x 2 gm1 x Rz
x gm(Mt) x 20). Both G and the pole at pg scale with the load current, so the margin holds from 0 to 10 mA. The
crossover is 1.3 MHz at no load and 19 MHz at 10 mA at tt.

At 25 MHz the loop has little gain left, so the rejection comes from the output capacitance and from pg following
vdd. Two paths remain: the pass device's output conductance, and its gate-drain capacitance, which pulls pg towards
vreg and acts 20 times over through the mirror. The 1.3 nF on vreg gives 0.2 S at 25 MHz against about 13 mS of gds at
tt and 27 mS at ss, 125 C and 110 mV of headroom. Cf (0.3 pF from vdd to fb) feeds the ripple into the amplifier so
that pg moves slightly more than vdd and cancels part of both paths. Cf acts through gm1 x Rz, so it must be retuned
with any change of Rz or of the output mirror.

For 20 mV pk-pk of 25 MHz ripple on vdd and 10 mA of load, vreg carries 0.54 mV pk-pk at tt and 2.2 mV pk-pk at
slow with vdd 1.13 V. The oscillator's jitter share assumes 10 dB there, or 6.3 mV pk-pk.

## Load steps

A load step is first carried by the output capacitance and then by the loop, so the dip is about the step over G.
G is about six times that of the previous design (Rz three times and the output mirror twice, with Cf retuned),
and the output capacitance about four times, which keeps the crossover below 30 MHz. At 6 mA G is about 0.12 S
(crossover 15.2 MHz on 1.3 nF at tt) against 19 mS before. A 3 to 6 mA step in 50 ps,
the oscillator's enable step, dips vreg by 20 to 32 mV. The oscillator's core stops once vreg falls below about
0.95 V.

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

| device | size | reason |
|---|---|---|
| Mp (sg13_lv_pmos) | 16000 um / 0.13 um, 800 fingers | 10 mA in weak to moderate inversion at 100 mV, gate capacitance 3.8 pF there, which keeps the pg pole above the crossover |
| Md (sg13_lv_pmos) | 800 um / 0.13 um, 40 fingers | gate diode, 1:20, so the driver takes 0.5 mA at 10 mA |
| Mt (sg13_lv_nmos) | 20 um / 0.5 um | gate driver, same density as Mb |
| M1, M2 (sg13_lv_nmos) | 10 um / 0.5 um | input pair for a 0.5 V input |
| M3, M4 and cascodes | PMOS 8 um / 0.5 um | input-side mirrors |
| M5, M6 and cascodes | PMOS 16 um / 0.5 um | output mirrors at twice the input side, for loop transconductance |
| M7, M8 and cascodes | NMOS 8 um / 0.5 um | output mirror, carries the doubled current |
| Mdec (sg13_lv_nmos) | 2000 x 10 um / 4 um | 1 nF decap (12.5 fF/um2 at 1 V, eight times the density of cap_cmim), for the 25 MHz rejection and the step dip; 12 uA of gate leakage at tt |
| Co (cap_cmim) | 220 x 30 um x 30 um | 300 pF, drawn over Mdec |
| Cc (cap_cmim) | 30 x 30 um x 30 um | 40 pF, zero with Rz, sized between margin at no load and start-up at slow |
| Rz (rppd) | 1 um x 45 um | 11.7 kOhm, sets G |
| Cf (cap_cmim) | 14 um x 14 um | 0.3 pF feed-forward, tuned for 10 mA |
| Rt, Rb (rppd) | 1 um x 12 um each | 160 uA divider, the least load |

## Results

The figures come from `signoff sim signoff/jabfwd.toml ldo --corner CORNER` on commit fa74b02 (schematic netlists of
bias and ldo, after `make netlist`), with `--at vdd=1.13 --at vref=0.51` for the low-supply crossing. ib comes from
the bias cell's ib_reg output, en is driven by sg13g2_buf_2 from a PWL with 50 ps edges, and the load is an NMOS
mirror of 100 times a 2 um / 0.5 um reference, like the oscillator's current source, with 2 pF. The rejection is the
ac response of vreg to vdd. The loop gain is taken on a copy of the cell whose M1 gate is fed from fb through a
large inductor, with the probe injected through a large capacitor. The load step switches half of a 6 mA load with
an NMOS driven by sg13g2_buf_2 (6 to 3 mA and back, 50 ps edges), and the dip is taken on the return to 6 mA. The
quiescent power is taken at no load with ib included. The bench takes 23 to 27 s of CPU a corner.

| figure | tt | slow | slow, vdd 1.13 V | fast | row |
|---|---|---|---|---|---|
| vreg at 6 mA (V) | 0.9986 | 1.0168 | 1.0167 | 0.9793 | |
| error against 2 x vref (%) | -0.14 | -0.31 | -0.32 | -0.07 | |
| headroom at 6 mA (mV) | 201.4 | 123.2 | 113.3 | 280.7 | |
| PSRR at 25 MHz, 10 mA (dB) | 31.33 | 20.99 | 19.16 | 30.21 | at least 20 at tt, 10 at slow with 1.13 V |
| PSRR at 25 MHz, 6 mA (dB) | 43.28 | 25.61 | 23.89 | 45.75 | |
| pass vdss from the model at 100 mV, 10 mA (mV) | 133.6 | 160.4 | 160.4 | 116.2 | at most 100 |
| pass gm/gds at 100 mV, 10 mA | 6.89 | 5.11 | 5.11 | 8.35 | |
| vreg drop at 100 mV headroom, 10 mA (mV) | 1.51 | 2.77 | 2.77 | 1.09 | |
| dropout (1 % low) at 10 mA (mV) | 37.5 | 61.4 | 61.4 | 34.0 | |
| phase margin at 0 mA (deg) | 54.5 | 68.6 | 69.6 | 48.6 | |
| phase margin at 0.1 mA (deg) | 61.7 | 72.2 | 73.1 | 55.5 | |
| phase margin at 10 mA (deg) | 65.9 | 82.6 | 85.9 | 57.1 | |
| least phase margin, 0 to 10 mA (deg) | 54.5 | 68.6 | 69.6 | 48.6 | at least 45 |
| crossover at 0 and 10 mA (MHz) | 1.26, 19.1 | 0.53, 11.4 | 0.53, 11.0 | 2.04, 27.3 | |
| settling to 2 % after en (ns) | 546 | 896 | 907 | 304 | |
| dip for a 3 to 6 mA step (mV) | 24.0 | 31.6 | 31.5 | 19.8 | at most 40 |
| peak for a 6 to 3 mA step (mV) | 22.3 | 30.2 | 29.8 | 17.1 | |
| recovery to 1 % after the step (ns) | 365 | 603 | 602 | 186 | |
| supply current with en low (uA) | 0.20 | 3.76 | 3.73 | 0.08 | |
| quiescent power (mW) | 0.455 | 0.417 | 0.412 | 0.522 | at most 0.6 |

The least margin is at no load. The comparator ladder on vreg draws about 100 uA, so the vreg instance sees at
least 55 deg in use. The step dip was 80 to 116 mV with the previous design (300 pF, crossover 10 MHz at 6 mA).

The start-up of vregd comes from `signoff sim signoff/jabfwd.toml startup --corner CORNER` on commit fa74b02. vdd
ramps from 0 to the corner's supply in 1 us, the bias and vregd are enabled by sg13g2_tiehi, the vreg instance by
sg13g2_tielo, and vregd carries 500 Ohm. The bench takes 13 to 20 s of CPU a corner.

| figure | tt | slow | slow, vdd 1.13 V | fast |
|---|---|---|---|---|
| vregd within 2 % of 2 x vref, from the start of the ramp (us) | 1.385 | 1.816 | 1.835 | 1.105 |
| highest vreg with its en low (mV) | 2.86 | 5.24 | 5.21 | 2.70 |

The oscillator bench, `signoff sim signoff/jabfwd.toml osc --corner tt`, was run with this regulator (commit
6374231) and with the previous one (commit 6732b71):

| figure at tt | previous regulator | this regulator |
|---|---|---|
| f_min_ghz | 7.5596 | 7.5589 |
| f_max_ghz | 8.5975 | 8.596 |
| pushing_mhz_v | -254.51 | -254.51 |
| power_mw | 2.713 | 2.7832 |

The range moved by 0.7 MHz at the bottom and 1.5 MHz at the top, both down, and range_low, range_high and
band_overlap hold. Pushing did not move, because the osc bench's pushing run drives vreg from a source rather than
through the regulator. The oscillator's power rose by 2.6 % with its swing (1.093 to 1.103 V), probably from the
stiffer vreg at the oscillator's frequency, which was not isolated. The two runs took 1491 and 1593 s of CPU.

`signoff sim signoff/jabfwd.toml start --corner tt` with this regulator (commit fa74b02) gave start_amp_min_v
of 0.378 V at -40 C and 0.463 V at 125 C (cold_start), and 0.358 V at -40 C, vdd 1.14 V and vref 0.49 V, in 631 s
of CPU. The start bench was not run at slow or fast, nor the model, loop and operating benches, which also carry
this cell.

## Saturation of the pass device

The model's saturation voltage (vdss) of the pass device is 116 to 160 mV at 10 mA, above the 100 mV of headroom at
every corner. In weak inversion PSP's vdss does not fall below a few thermal voltages, so no size brings it below
100 mV at 27 C or above. Design decks of the device alone (a dc sweep of the gate at 100 to 260 mV across it) gave
these floors:

| device | tt, 27 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| 8000 um / 0.13 um at 1 uA (mV) | 122 | 149 | 105 |
| 32000 um / 0.5 um at 1 uA (mV) | 105 | | |
| 40000 um / 0.5 um at 10 mA (mV) | 120 | 153 | 97 |

Only at fast could a 0.5 um device of 40000 um meet the row, and its 95 pF of gate capacitance would bring the pg
pole below the crossover. The pass device was doubled in width (vdss at tt from 143.5 to 133.6 mV), and it keeps its
gain where 100 mV is left: gm/gds is 5.1 or more at every corner and vreg falls by 2.8 mV at most. Against the
model's vdss the row is not met, and it is listed as such.

## Not met and not run

- The pass device's vdss, as above.
- Mismatch, noise and the supply current drawn at the oscillator's 16 GHz were not simulated. The input pair's
  offset appears doubled on vreg.
- The decap's channel resistance is not modelled (the kit's MOS models are quasi-static). Its fingers are 4 um long
  to keep that resistance well below the 6 Ohm of 1 nF at 25 MHz, and the extraction must confirm it.
- The 0.3 pF Cf cancels the pass device's ripple current through gm1 x Rz, so the rejection at 10 mA depends on
  their product. Its spread over mismatch and the passives' corners other than the three was not simulated.

## Design failures

These came from design decks and from the two benches, on earlier versions of the schematic.

- The rejection at 25 MHz with 10 mA was 16.2 dB at tt and the step dip 80 to 116 mV, and the pass device's vdss
  was 144 mV at tt. The 8000 um pass device's gds (13 mS at tt, 30 mS at ss, 125 C and 110 mV) and its gate-drain
  path passed about as much ripple as 300 pF stopped (47 mS at 25 MHz), and Cf was tuned for 3 to 6 mA. The loop
  transconductance behind the dip was about 19 mS. The 1 nF decap, a pass device twice as wide, three times Rz, a
  doubled output mirror and a smaller Cf fixed the rejection and the dip. vdss has a floor in the model (Saturation
  of the pass device).
- Rz doubled without a change of Cf dropped the rejection at 10 mA from 30.3 to 15.1 dB at tt, because Cf then
  cancelled twice the ripple current. Cf went from 1.9 pF to 0.3 pF as Rz and the output mirror rose.
- A pass device of 16000 um / 0.26 um halved gds at tt (6.1 against 13 mS) but not at ss, 125 C and 110 mV (24
  against 27 mS), and its gate capacitance (18 pF against 3.8 pF) brought the pg pole near the crossover: 46.6 deg
  at 10 mA with the doubled output mirror. The pass device is back at 0.13 um.
- Cc at 64 pF gave 49.5 deg at no load at fast, but vregd then took 2.57 us at slow to come within 2 %, because the
  zero's doublet (Rz x Cc, 750 ns) settles slowly. Cc is 40 pF.
- Moff, which pulls pg high when disabled, was first driven by the inverted enable and stayed on in operation, where
  Mt fought it with 270 uA. It is now driven by en.
- In the first cascoded amplifier the input pair drained into the cascodes' sources, and vreg settled at 0.5 V. The
  pair now drains into the cascode drains, which also drive the mirror gates.
- With a plain symmetrical OTA (gain about 45) vreg fell by 2 % from 0 to 10 mA. The cascodes fixed it.
- Raising the amplifier's high-frequency gain on 300 pF pushed the crossover to 25 to 30 MHz and the loop peaked at
  the ripple frequency, where the rejection fell to 0 dB. The decap now carries the higher gain.
- Start-up took 1.3 us at slow with 6 mA, because the amplifier had to slew ea up from ground through Cc. Mpre and
  Msw now hold ea at the ib diode voltage while disabled.
- The headroom sweep stopped on singular-matrix warnings at ss and -40 C when run upwards from 1.05 V. The bench now
  sweeps down from 1.3 V. With Rz on the amplifier side of Cc, the operating point at fast needed gmin stepping, so
  Cc now sits on ea and Rz on vss.

## Running the bench

`signoff sim signoff/jabfwd.toml ldo --corner tt` (tt, slow or fast, with `--at vdd=1.13 --at vref=0.51` for the
low-supply crossing) prints every figure above. The rows ldo_psrr, ldo_psrr_low_supply, ldo_saturation,
ldo_quiescent, ldo_step_dip and ldo_margin judge it in CI.
