# Output driver (drv)

The driver is two resistor-loaded CML stages from vdd. The vco outputs (near vreg/2) are coupled through
cap_cmim onto the first stage's own gate bias, which is 0.85 of vdd through 20 kOhm rppd. All tail currents are
mirrored from the 20 uA on ib. When en is low the mirror gate is pulled to vss and every tail is off.

| device | size | purpose |
|---|---|---|
| CC1, CC2 (cap_cmim) | 16 um x 16 um, about 390 fF | input coupling |
| RB1, RB2 (rppd) | 3 kOhm and 17 kOhm | gate bias divider |
| RB3, RB4 (rppd) | 20 kOhm | gate bias feed |
| M1P, M1N | 32 um / 0.13 um, 4 fingers | first stage pair |
| R1P, R1N (rppd) | 90 Ohm | first stage load |
| MT1 | 250 x 4 um / 0.5 um | first stage tail, 5 mA |
| M2P, M2N | 64 um / 0.13 um, 8 fingers | output pair |
| R2P, R2N (rppd) | 100 Ohm | output load |
| MT2 | 340 x 4 um / 0.5 um | output tail, 6.8 mA |
| MB1 | 4 um / 0.5 um | ib diode |

The output stage sees its own 100 Ohm loads in parallel with the far-end 100 Ohm, so a side swings by about
33 Ohm times the tail current. Its common mode sits at about vdd less 0.34 V.

## Results

The figures come from `python3 benches/drv.py CORNER` on the schematic netlist (after `make netlist`). Each run
instantiates the driver with its own bias cell, source and load. Each input side is a 0.5 V common-mode sine
behind 100 Ohm, and the load is 100 Ohm across the outputs with 250 fF from each output to vss. The main run
drives 0.3 V a side (0.6 V pk differential, the smallest oscillator swing) at 8 GHz into two copies of the
driver. One copy has 20 mV pk-pk of 25 MHz on its vdd, and the added jitter is the peak-to-peak difference of its
differential zero crossings from the clean copy over one ripple period, with the mean delay removed. Three shorter
runs repeat swing and edges at 7.68 GHz and with 1.0 V pk differential. Edges are 20-80 % of each single-ended
output and of the differential output. Power is the clean copy's vdd current times vdd, with ib excluded.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| swing a side, smallest of the four inputs (mV pk-pk) | 231 | 206 | 247 | >= 200 |
| worst single-ended 20-80 % edge (ps) | 26.47 | 26.99 | 25.49 | <= 25 |
| worst differential 20-80 % edge (ps) | 23.92 | 24.72 | 23.42 | |
| power (mW) | 14.10 | 12.76 | 15.94 | <= 15 at tt |
| added jitter for 20 mV ripple (ps pk-pk) | 0.031 | 0.021 | 0.037 | <= 0.3 |
| output common mode (V) | 0.86 | 0.78 | 0.93 | |
| input capacitance a side at 8 GHz (fF) | 58 | 56 | 60 | |

The single-ended edge by input, in ps:

| input | tt | slow | fast |
|---|---|---|---|
| 8.0 GHz, 0.6 V pk differential | 24.73 | 25.36 | 24.14 |
| 7.68 GHz, 0.6 V pk differential | 25.11 | 26.07 | 24.32 |
| 7.68 GHz, 1.0 V pk differential | 26.47 | 26.99 | 25.49 |
| 8.0 GHz, 1.0 V pk differential | 25.83 | 26.26 | 24.93 |

The single-ended edge is not met. It exceeds 25 ps by up to 2 ps, worst at slow with the largest input at
7.68 GHz. The output is close to a sine at these frequencies (a sine has 20-80 % edges of 25.6 ps at 8 GHz), and
both stages have poles of 10 to 15 ps. The falling edge of each output is the slower one, because it follows the
first stage's rising edge, which is charged through R1 into the gate of the 64 um output device. A larger input
makes the single-ended edge worse but the differential edge better, since the common mode of the output moves at
twice the clock as the output pair switches. The differential edge stays below 25 ps everywhere. Power is above
15 mW at the fast corner, where both vdd and the mirrored currents are higher. The input capacitance loads the
oscillator tank and reaches the osc bench through this cell.

## Design failures

- The first cut (8 um first stage at 2 mA, 24 um output pair at 7 mA, gate bias at 0.7 of vdd) gave 126 mV a side
  and a 28 ps fall at tt. The first stage's tail sat at 0.11 V because its pair needed 0.73 V of gate-source voltage
  at 100 uA/um, and the output pair was not fully switched. The fix raised the gate bias to 0.85 of vdd, widened
  both pairs, and doubled the mirror unit width to lower its saturation voltage.
- At slow the output tail then sat at 0.12 V and the fall was 26 ps. The output pair was widened to 64 um, which
  raised its tail to 0.16 V at slow, and the first stage was given 5 mA into 90 Ohm to charge that gate faster.
  A cross-coupled pair on the first stage load, a larger output current, lower output loads (50 and 60 Ohm), more
  first stage current and smaller tail mirrors were also tried, and none moved the edge by more than 1 ps.
- A second design (short-channel tails at l = 0.13 um, 150 Ohm output loads, 100 Ohm first-stage loads and a 48 um
  first pair, commit da672eb) met the edge, swing, power and ripple jitter at tt, slow, fast and both crossings in
  the drv bench (22.6, 24.0 and 22.3 ps, at most 14.6 mW), but its input capacitance rose from about 58 to 76 fF a
  side. That load on the tank lowered the start bench's band-0 swing at ss and -40 C from 0.122 to 0.097 V with the
  previous regulator (CI's run Q of 6732b71, and `signoff sim signoff/jabfwd.toml start --corner slow --at
  temp=-40` on da672eb), and from 0.117 to 0.082 V with the present one (the same command on 83c6718 with the
  previous driver, and CI's run R, `bash .ci/run` of 83c6718, where cold_start failed). The second design was
  withdrawn. A design that keeps the first pair's input at about 58 fF
  and takes the edge from the output stage is still to be found.

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml drv --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing). No row names it, so CI does not run it.
