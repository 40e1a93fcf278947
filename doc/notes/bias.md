# Bias (bias)

The bias cell holds two self-biased current loops and sums one copy of each in every output. The first loop is a
beta multiplier: a unit NMOS diode (M1) against four parallel copies (M2) with an rppd resistor R1 in their
source, closed by a PMOS mirror on pbias. Its current rises with temperature. The second loop forces the gate-source
voltage of Ma across the rppd resistor R2, closed by a PMOS mirror on pc. Its current falls with temperature, and
it is higher in the slow process, where the beta multiplier is low. Each of the nine outputs is a pair of PMOS
devices, one on pbias (about 9 uA) and one on pc (about 11 uA), so the sum stays close to 20 uA over process and
temperature.

The pump's output, ib_cp, is made apart from the two loops. An amplifier forces vref across Rcp, an rppd resistor
1 um wide like the filter's R, and a PMOS copy of the current through Rcp goes out as ib_cp (vref / 25 kOhm, about
20 uA). The pump scales it by ten, so Icp x R depends on vref and the ratio of the two resistors only, and the sheet
resistance and its temperature coefficient drop out of the loop gain. The amplifier is a PMOS pair with a 9 uA tail
from pbias and an NMOS mirror load. Its output pcp drives the gates of Mr and Mo, and Ccp from pcp to vdd sets the
dominant pole. The mirror is 1 um / 8 um, so its diode sits near pcp and the systematic offset stays under 0.7 %
of vref at the three corners. The loop starts by itself once pbias runs, since vr at 0 V turns the pair fully to
the diode side and pulls pcp down.

Every user takes its ib into its own diode-connected NMOS, which sits between 0.3 and 0.9 V. The output devices are
12 um wide and 2 um long, so they keep their current with 0.24 V across them at the slow corner's 1.14 V supply.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| en | in | 1 runs both loops, 0 turns them off (tied high in the top) |
| vref | in | 0.5 V reference, +-2 % |
| ib_reg, ib_regd, ib_vco, ib_div1, ib_div2, ib_c2c, ib_win, ib_drv | out | 20 uA sourced from vdd into the user's diode |
| ib_cp | out | vref / Rcp (20 uA at tt) sourced from vdd into the pump's diode |

| device | size | role |
|---|---|---|
| M1, M2 (sg13_lv_nmos) | 2 um / 1 um, M2 m = 4 | beta multiplier pair |
| R1 (rppd) | w = 1 um, l = 42 um | sets the PTAT share |
| Ma, Mb (sg13_lv_nmos) | 2 um / 1 um | Vgs loop |
| R2 (rppd) | w = 0.5 um, l = 73 um | sets the CTAT share |
| M3, M4, Mc1, Mc2, outputs (sg13_lv_pmos) | 12 um / 2 um | mirrors and the 16 output devices |
| Mv_a, Mv_b (sg13_lv_pmos) | 4 um / 2 um | pump reference amplifier pair |
| Mv_tail (sg13_lv_pmos) | 12 um / 2 um | its tail, on pbias |
| Mv_nd, Mv_no (sg13_lv_nmos) | 1 um / 8 um | its mirror load |
| Mr, Mo (sg13_lv_pmos) | 12 um / 2 um | current through Rcp, and its copy ib_cp |
| Rcp (rppd) | w = 1 um, l = 96.5 um | 25 kOhm, the filter's R (w = 1 um, l = 71.3 um) scaled by length |
| Ccp (cap_cmim) | 18 um x 18 um | 0.5 pF from pcp to vdd |

## Start-up and enable

Each loop has its own kick node. A long PMOS (0.3 um / 10 um) pulls the kick node up with well under 1 uA, and
the kick node turns on an NMOS that pulls the loop's PMOS gate down. Once the loop runs, an NMOS on nbias (or on va
in the second loop) pulls its kick node back to ground, so the start-up devices carry no current in operation.
Start-up needs no logic and no clock.

When en is low, pbias, pc and pcp are pulled to vdd, nbias and va are grounded, and both kick pull-ups are off. Every
output then carries leakage only.

## Results

The figures come from `python3 benches/startup.py CORNER` on the schematic netlists (after `make netlist`), run
again with the pump reference in place. The
outputs are loaded by NMOS diodes of 2 um / 1 um. The start time is taken after a 10 ns supply step with en tied
high through sg13g2_tiehi, to 90 % of each output's final current, worst output. The compliance rows sweep ib_drv
into a voltage source. The slow_cold (ss, 1.14 V, -40 C) and fast_hot (ff, 1.14 V, 125 C) columns are the
crossings of the process and temperature corners, with resistors at the process's own side.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| output into a diode, all nine (uA) | 20.07 to 20.23 | 18.15 to 20.62 | 20.35 to 22.21 | 16.85 to 18.76 | 22.16 to 24.45 |
| ib_drv at 0.3 V (uA) | 20.23 | 20.60 | 20.46 | 17.01 | 24.39 |
| ib_drv at 0.6 V (uA) | 20.02 | 20.40 | 20.23 | 16.79 | 24.15 |
| ib_drv at 0.9 V (uA) | 19.59 | 19.67 | 19.83 | 16.28 | 23.16 |
| start after a 10 ns supply step (ns) | 70 | 219 | 45 | 72 | 207 |
| supply current, outputs included (uA) | 251 | 247 | 259 | 209 | 298 |

At the three sign-off corners every output but ib_cp stays within -2.1 % and +3.1 % of 20 uA between 0.3 and
0.9 V. At the crossings the spread is -19 % (slow_cold at 0.9 V) and +22 % (fast_hot at 0.3 V), inside the +-30 %
budget. ib_cp follows vref / Rcp instead, from 18.2 uA (slow) to 22.2 uA (fast), and it is the outer value of the
range at slow, fast, slow_cold and fast_hot. The reference loop adds about 29 uA of supply, and the start
at tt went from 25 to 70 ns, inside the 0.5 us budget.
Output mismatch was not simulated.

The pump reference is measured in the pump bench with the cp, from the runs named in the cp notes
(`signoff sim signoff/jabfwd.toml pump --corner tt,slow,fast -j 2 --samples 0 --out build/cp/pump_nominal` and the
two crossings). An rppd resistor of the filter's w and l gives R at each corner.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| vref (V) | 0.50 | 0.51 | 0.49 | 0.51 | 0.49 |
| Icp at 0.55 V, 10 x ib_cp (uA) | 206.5 | 184.1 | 232.8 | 184.5 | 222.1 |
| filter R (kOhm) | 18.39 | 20.63 | 16.40 | 20.03 | 16.89 |
| Icp x R over tt | 1 | 1.000 | 1.006 | 0.973 | 0.988 |

The sheet resistance moves R by -10.8 % and +12.2 %, and Icp x R stays within 0.6 % over the three sign-off
corners. At slow_cold it is 2.7 % low, outside vref's +-2 %. The bias side holds there (vr 0.2 % below vref,
and the pump's diode takes vr / Rcp within 0.3 %), and the loss is in the pump, at the drop of its steering gate (see the cp notes).

## Design failures

The figures in this section come from design decks on earlier versions of the schematic, except the 2.07 us,
which `python3 benches/startup.py slow_cold` gave on the beta multiplier alone.

- The first outputs were 4 um / 2 um. At the slow corner with a 0.9 V load they dropped to 14.7 uA, because
  0.24 V was left across them. They are now 12 um wide.
- The beta multiplier alone gave 19.2 uA at tt but 12.2 uA at slow_cold and 31.8 uA at fast_hot (-39 % and
  +59 %), because its current rises as the mobility falls with temperature. At slow_cold the low bias also made
  vregd miss its 2 us start-up (2.07 us). The Vgs loop was added, and R1 and R2 were set for a 9 uA and 11 uA
  split.
- A first Vgs loop with Ma at 1 um / 2 um ran near its zero-temperature-coefficient point and gave no correction.
  At 20 um / 1 um it sat in weak inversion at 0.18 V and collapsed at 125 C. Ma is now 2 um / 1 um, at about
  0.41 V.
- The pump reference amplifier had first a 2 um / 1 um mirror and a pair 1 um long. vr stood 11 mV (2.3 %) above
  vref at tt, a systematic offset from the 0.1 to 0.2 V between its diode and pcp. The mirror went to 1 um / 8 um
  and the pair to 2 um, and the offset fell to -0.2 % (tt), -0.65 % (slow) and +0.4 % (fast) in a design deck on the operating point
  (not kept).

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml startup --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing), and CI runs it at the three corners.
