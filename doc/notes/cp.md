# Charge pump (cp)

The pump is a current-steering pump with a replica bias loop, after the wide-range pump of the RF synthesizer
thesis (section 5.3, Chargepump). An NMOS sink and a PMOS source run all the time. Each is steered by a pair of
transmission gates either to out or to a dump node vx, which a unity-gain buffer holds at the voltage of out. The
drains of the source and sink therefore stay near out whether the pump is on or not, and no charge is shared when
a switch closes. Transmission gates are used because a single NMOS or PMOS switch loses its drive at one end of
the 0.2 to 0.9 V range.

A replica of the source, the sink and their switches, at half size and with its switches held on, has its
middle node rep. An amplifier compares rep with out and sets the gate of both PMOS sources (pb), so the replica's
up and down currents are equal at the present voltage of out. The main pump copies them. Matching then no longer
depends on output resistance, and both current devices may leave saturation near the ends of the range.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| en | in | 1 enables the pump, and 0 leaves out at high impedance |
| ib | in | 20 uA from the bias cell into the cell's own diode |
| up, upb | in | source current to out while up is high |
| dn, dnb | in | sink current from out while dn is high |
| out | out | pump output to the loop filter |

## Devices

| device | size | note |
|---|---|---|
| Mbias (diode) | 8 um / 2 um | takes the 20 uA of ib |
| Msink | 80 um / 2 um, 10 fingers | 200 uA |
| Msource | 80 um / 1 um, 10 fingers | 200 uA, gate pb from the replica loop |
| Mrep_n, Mrep_p | 40 um / 2 um, 40 um / 1 um | replica at half current |
| steering gates | NMOS 6 um, PMOS 16 um, l = 0.13 um | four gates |
| replica gates | NMOS 3 um, PMOS 8 um | held on |
| input pairs | NMOS 8 um / 1 um, PMOS 16 um / 1 um | both amplifiers |
| Ccomp | cap_cmim 36 um x 36 um | Miller capacitor from rep to pb |
| Cvx | cap_cmim 26 um x 26 um | holds vx between pulses |

The sink and its replica are drawn at l = 2 um because their mismatch sets most of the spread of the seeded runs.
The NMOS has 1.8 times the threshold mismatch of the PMOS in the kit.

## Amplifiers

Both amplifiers must work with inputs from 0.2 to 0.9 V on a 1.14 V supply, and the replica amplifier must drive
pb down to about 0.4 V. Each has an NMOS and a PMOS input pair with 10 uA tails. The drain currents of both pairs
are summed in two diode mirrors that feed one output branch, so the output range does not depend on the input
common mode. Near 0.9 V only the NMOS pair works, and its PMOS diode loads are made wide (16 um) to keep the pair
out of triode at the slow corner.

The replica loop is a two-stage amplifier in effect, with the replica PMOS as its second stage. It is compensated
by Ccomp between rep and pb. For a 20 mV step on out, in the pump bench deck with up held on, rep settles to 2 %
in 41 ns at tt, 34 ns at slow and 42 ns at fast, with an overshoot of 12 %, 1 % and 21 %.

## Enable

en low pulls ib to vss through an NMOS, which stops every NMOS current source, and pulls pb and the PMOS tail bias
to vdd. out is then left with the leakage of the off devices.

## Results

Pump bench, `signoff sim signoff/jabfwd.toml pump --corner tt,slow,fast` on the schematic netlists of bias and cp.
up or dn is held on through sg13g2_inv_2, en through sg13g2_inv_2, and out is forced from 0.2 to 0.9 V in 10 mV
steps. The mismatch is the worst of 100 x |Iup - Idn| / mean over that range. The seeded figures are the worst
of 30 mismatch samples.

| figure | tt | slow | fast |
|---|---|---|---|
| mismatch, no mismatch models (%) | 0.75 | 1.73 | 0.40 |
| mismatch, worst of 30 samples (%) | 2.72 | 4.15 | 2.47 |
| Iup at 0.55 V (uA) | 206.6 | 205.5 | 214.5 |
| Idn at 0.55 V (uA) | 207.1 | 206.2 | 214.6 |
| out leakage with en low, 0.2 to 0.9 V (nA) | 61 | 803 | 7 |

Detector and pump bench, `python3 benches/pfdcp.py CORNER` on the schematic netlists of bias, pfd and cp, with
out held by a source at 0.55 V (and at 0.2 and 0.9 V for the kick at the ends of the range). The net charge is the
mean over the last four of eight reference cycles. The gain ratio is the least of (Q(p) - Q(0)) / p for
p = +-2, +-5 and +-10 ps, over the mean slope between 50 and 100 ps on both sides. The lock gain is the slope from
-10 to +10 ps. `signoff sim signoff/jabfwd.toml pfdcp --corner CORNER` printed the same values at each corner.

| figure | tt | slow | fast |
|---|---|---|---|
| dz_gain_ratio | 1.142 | 1.102 | 1.180 |
| net charge at zero error, kick (fC) | -0.42 | -0.11 | -0.55 |
| kick with out at 0.2 V (fC) | 4.29 | 3.30 | 4.70 |
| kick with out at 0.9 V (fC) | -0.28 | 0.07 | -0.65 |
| gain from 50 to 100 ps (uA) | 183.9 | 186.0 | 193.1 |
| lock gain, -10 to +10 ps (uA) | 210.6 | 205.1 | 230.1 |
| pump supply power at zero error (uW) | 495 | 463 | 546 |

The gain falls by about 12 % between 50 and 100 ps. A long unbalanced pulse moves vx by up to 20 mV, and the drain
of the device that was dumping is pulled back to out when it is switched over. The kick grows to about 4 fC at
out = 0.2 V. The buffer holds vx 6.6 mV above out there (tt, both switches off, DC), which accounts for about
1 fC. The rest has not been traced. Only the NMOS halves of the steering gates conduct at that level, so their
channel charge is the first suspect. With the pfd, the pair takes 0.69 mW at tt, above the 0.5 mW that the plan allows for them.
Most of it is the 200 uA pump and its 100 uA replica.

## Design failures

- The replica amplifier was first a plain NMOS-input stage with a mirror load. At out = 0.9 V its input pair
  went into triode, rep fell 29 mV below out and the mismatch reached 3 % at tt. It was replaced by the
  rail-to-rail amplifier with summed mirrors.
- At the slow corner the mismatch then reached 2.6 % at 0.9 V, and 9.3 % when the PMOS source was doubled to gain
  headroom. Both came from the NMOS pair of the amplifier near triode under its PMOS diode loads. The loads were
  widened from 4 um to 16 um and the source kept at 80 um.
- With the sink at l = 1 um the worst seeded mismatch was 3.9 % (fast), a constant offset over the range from
  the sink and its replica. Both were made 2 um long.
- The replica loop oscillated at about 50 MHz at the fast corner. It showed up as a charge per cycle that
  drifted by 1.3 fC in the detector and pump bench. About 3 pF of PMOS gate and capacitor on pb put the second pole below the
  loop's unity gain. The PMOS sources went back to l = 1 um, the 0.6 pF capacitor on pb was removed, and Ccomp
  was raised from 0.3 pF to 2 pF.
