# Output driver (drv)

The driver is two resistor-loaded CML stages from vdd. The vco outputs (near vreg/2) are coupled through
cap_cmim onto the first stage's own gate bias, which is 0.85 of vdd through 20 kOhm rppd. All tail currents are
mirrored from the 20 uA on ib. When en is low the mirror gate is pulled to vss and every tail is off.

Both tails are short-channel devices (l = 0.13 um) run at about 50 uA/um, and the ib diode is drawn at the same
length and density. A CML pair that switches hard moves its tail node at twice the clock, because the tail
follows the higher gate at the peaks and sits one half-current gate-source voltage below the crossing level in
between. Whatever capacitance hangs on the tail then takes or returns current at twice the clock, which moves
the output common mode and slows one single-ended edge. Long-channel tails of 1,000 and 1,360 um made that the largest term
in the edge, and the short tails carry far less capacitance for the same current.

The output loads are 150 Ohm, so each side sees 37.5 Ohm with the far-end 100 Ohm, and a side swings by about
37.5 Ohm times the output tail current. The first stage swings about 0.34 V into 100 Ohm loads. A larger first
stage swing lowers the output tail at the crossing, where its short-channel tail device then leaves saturation
at ss and -40 C.

| device | size | reason |
|---|---|---|
| CC1, CC2 (cap_cmim) | 16 um x 16 um, about 390 fF | input coupling, high-pass near 20 MHz with RB3 and RB4 |
| RB1, RB2 (rppd) | 3 kOhm and 17 kOhm | first stage gate bias at 0.85 of vdd |
| RB3, RB4 (rppd) | 20 kOhm | gate bias feed |
| M1P, M1N | 48 um / 0.13 um, 6 fingers | switch fully on 0.3 V a side at ff and 125 C, where 32 um left the first stage short of its full swing |
| R1P, R1N (rppd) | 100 Ohm | 0.34 V first stage swing, which keeps the output tail in saturation at the crossing |
| MT1 | 17 x 4 um / 0.13 um | first stage tail, 3.4 mA from 20 uA, short channel for a small tail capacitance |
| M2P, M2N | 64 um / 0.13 um, 8 fingers | output pair, switched fully by 0.34 V |
| R2P, R2N (rppd) | 150 Ohm | 37.5 Ohm a side, so 6.4 mA gives the swing with margin at the lowest ib |
| MT2 | 32 x 4 um / 0.13 um | output tail, 6.4 mA from 20 uA, short channel for a small tail capacitance |
| MB1 | 0.4 um / 0.13 um | ib diode at the tails' length and current density |
| MB2, MI1N, MI1P | minimum | enable: inverter and the mirror gate pull-down |

The currents above are the mirror ratios. The measured supply current is higher (11.3 mA at tt), since the
narrow diode has a higher threshold than the 4 um tail fingers. The tails follow ib, which is lowest in the cold with wcs
passives and highest in the heat with bcs passives. Among the three corners and the two supply crossings the swing is
nevertheless least at ff and 125 C, where the output pair is least completely switched, and power is highest at the fast corner,
where vdd is 1.26 V.

## Results

Every figure below comes from `signoff sim signoff/jabfwd.toml drv` on the schematic netlist of commit da672eb
(after `make netlist layout`), with the corner and crossing named in the table. The passive crossings set
JABFWD_PASSIVES (bcs or wcs) so that the resistors and capacitors sit opposite the transistors.

Each run instantiates the driver with its own bias cell, source and load. Each input side is a 0.5 V common-mode
sine behind 100 Ohm, and the load is 100 Ohm across the outputs with 250 fF from each output to vss. The main run
drives 0.3 V a side (0.6 V pk differential, the smallest oscillator swing) at 8 GHz into two copies of the driver.
One copy has 20 mV pk-pk of 25 MHz on its vdd, and the added jitter is the peak-to-peak difference of its
differential zero crossings from the clean copy over one ripple period, with the mean delay removed. Three shorter
runs repeat swing and edges at 7.68 GHz with 0.3 V a side and at both frequencies with 0.5 V a side. Edges are
20-80 % of each single-ended output, worst of rise and fall and of both sides, and of the differential output.
Power is the clean copy's vdd current times vdd, with ib excluded.

| figure | tt | slow | fast | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V | slow, bcs passives | fast, wcs passives | limit |
|---|---|---|---|---|---|---|---|---|
| swing a side, least of the four inputs (mV pk-pk), swing_mv | 235.3 | 210.5 | 237.3 | 224.3 | 205.0 | 226.0 | 203.7 | >= 200 |
| worst single-ended 20-80 % edge (ps), edge_ps | 22.62 | 24.04 | 22.30 | 23.99 | 23.67 | 24.22 | 22.79 | <= 25 |
| worst differential 20-80 % edge (ps), edge_diff_ps | 22.78 | 23.83 | 22.48 | 23.04 | 23.38 | 23.97 | 22.83 | |
| power (mW), power_mw | 13.61 | 12.20 | 14.57 | 11.01 | 14.23 | 14.32 | 11.71 | <= 15 |
| added jitter for 20 mV ripple (ps pk-pk), ripple_dj_ps | 0.026 | 0.029 | 0.026 | 0.028 | 0.040 | 0.024 | 0.036 | <= 0.3 |
| output common mode (V) | 0.655 | 0.581 | 0.755 | 0.637 | 0.596 | 0.603 | 0.769 | |
| input capacitance a side at 8 GHz (fF) | 75.8 | 73.3 | 77.0 | 76.6 | 73.8 | 71.5 | 78.5 | |
| CPU of the bench (s), cpu_s | 266 | 258 | 246 | 251 | 301 | 355 | 310 | |

The run folders were build/drv_tt, drv_slow, drv_fast, drv_sscold, drv_ffhot, drv_slow_bcs and drv_fast_wcs,
with two runs at a time beside CI on eight cores. The bench takes about 250 to 360 s of CPU a corner, most of it
in the 46 ns ripple run with its two copies, so each of the four rows costs about 800 s of CI's CPU over the
three corners, counted once since the rows share the bench.

The single-ended edge is slowest for the 7.68 GHz inputs, since the output is still close to a sine (a sine has
20-80 % edges of 25.6 ps at 8 GHz and 26.7 ps at 7.68 GHz). Its margin is smallest at the slow corner with bcs
passives (24.22 ps). The swing's margin is smallest at the fast corner with wcs passives (203.7 mV), where ib
is lowest, and at ff and 125 C (205.0 mV), where the output pair is least completely switched at 0.3 V a side. The single-ended and differential edges now lie within 2 ps of each
other, so the common mode stays nearly still. The input capacitance rose from about 58 fF to 76 fF at tt with the
wider first pair, and it loads the oscillator tank through the osc bench.

## Design failures

- The first cut (8 um first stage at 2 mA, 24 um output pair at 7 mA, gate bias at 0.7 of vdd) gave 126 mV a side
  and a 28 ps fall at tt. The first stage's tail sat at 0.11 V because its pair needed 0.73 V of gate-source voltage
  at 100 uA/um, and the output pair was not fully switched. The fix raised the gate bias to 0.85 of vdd, widened
  both pairs, and doubled the mirror unit width to lower its saturation voltage.
- At slow the output tail then sat at 0.12 V and the fall was 26 ps. The output pair was widened to 64 um, which
  raised its tail to 0.16 V at slow, and the first stage was given 5 mA into 90 Ohm to charge that gate faster.
  A cross-coupled pair on the first stage load, a larger output current, lower output loads (50 and 60 Ohm), more
  first stage current and smaller tail mirrors were also tried, and none moved the edge by more than 1 ps.
- The single-ended edge reached 26.5 ps at tt and 30.5 ps at ss and -40 C, against 25 ps, with the falling edge
  6 to 10 ps slower than the rising one. The cause was the 1,360 um and 1,000 um long-channel tails, whose
  capacitance took and returned current at twice the clock as the tail nodes followed the crossings, so the
  output common mode moved. In a design deck with ideal tail sources the worst edge fell to 22.3 ps at tt and 21.6 ps at ss and -40 C. The fix ran
  both tails and the ib diode at l = 0.13 um and about 50 uA/um.
- Power reached 16.3 mW at ff, 125 C and vdd 1.14 V against 15 mW, and the swing fell to 191 mV at ss and -40 C.
  The cause was the tails' share of ib, which varies over the corners, on 33 Ohm a side and a 5 mA first stage,
  so no single current met both limits. The fix raised the output loads to 150 Ohm (37.5 Ohm a side), cut the
  output tail to 6.4 mA and the first stage to 3.4 mA into 100 Ohm, and widened the first pair to 48 um so that it
  still switches fully on 0.3 V a side at ff and 125 C.
- Moving the first stage loads down by 90 Ohm of common resistance, to keep the output pair out of triode, left the
  output tail with no headroom at vdd 1.14 V and halved the swing at ss and -40 C, so the loads stay on vdd.

## Running the bench

The bench runs only through signoff, as `signoff sim signoff/jabfwd.toml drv --corner tt` (tt, slow or fast,
with `--at temp=-40 --at vdd=1.14` and the like for a crossing). The rows drv_edge, drv_swing, drv_power and
drv_ripple_jitter in signoff/jabfwd.toml judge it at the three corners in CI.
