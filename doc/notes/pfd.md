# Phase-frequency detector (pfd)

The pfd is a tri-state detector built from transistors on the 1.2 V supply. Each input has its own level
shifter, set-reset stage and output pair, and the up and dn halves are drawn alike so that their delays match.
The reset is taken from the final outputs, not from the set-reset stages. Every delay between a set-reset stage and
its output is therefore inside the reset loop, and both outputs must have swung fully before either one is
cleared. This places the pulse-forming delay in the forward path, as in the RF synthesizer thesis (section 5.2.3,
Phase frequency detectors). A slower gate or a heavier load makes the minimum pulse longer and adds reference
feedthrough, but it cannot open a dead zone.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| ref | in | reference, 1.0 V CMOS from the vregd domain, rising edge active |
| fb | in | divided feedback, 1.0 V CMOS from the vregd domain, rising edge active |
| up, upb | out | pump up control and its complement |
| dn, dnb | out | pump down control and its complement |

## Level shifters

A 1.0 V input would leave a 1.2 V PMOS partly on, so no PMOS gate sees ref or fb. The input drives an NMOS
pull-down on one side of a weak cross-coupled PMOS latch, and an NMOS pass device with its gate at vdd pulls the
other side down when the input is low. At 1.0 V the pass device has 0.2 V of gate drive and is off. The latch
output goes through one inverter to the clock of the set-reset stage.

## Set-reset stage

Each half is a dynamic set stage with a static output node qb:
- While the clock is low and rst is low, node x is charged through two series PMOS devices.
- A rising clock discharges qb through the NMOS stack (clock and x), which sets the half.
- rst discharges x, and x low turns on a PMOS that pulls qb high, which clears the half.
- x stays low until the clock falls, so a clock that is still high after the reset cannot set the half again.

After a reset, x would float low for the rest of the clock high phase, and leakage at 125 C could raise it
far enough to set the half again. A weak keeper (two 0.3 um / 1 um NMOS in series, gated by the clock and qb)
holds x low while the clock is high and the half is clear. It is off while x is charged, and too weak to pull x
down in the 50 ps that qb takes to fall when the half is set. In a design deck at the slow corner with ref and fb
at 10 MHz (50 ns high phases), x stayed below 1 mV and no extra pulse came out.

## Outputs and reset

upb is qb through two inverters, and up is qb through a transmission gate held on and one inverter. The gate is
sized to match the first inverter, so up rises within about 10 ps of upb falling (tt). The output inverters
(4 um / 8 um) drive the pump's steering switches. rst is NOR(upb, dnb), which is high only when both up and dn are
high.

## Results

The figures come from `python3 benches/pfdcp.py CORNER` on the schematic netlists of bias, pfd and cp (after
`make netlist`). ref and fb are driven by sg13g2_inv_2 on a 2 x vref supply from PWLs at 250 MHz with 50 ps
edges. The pulse width is taken at vdd/2 on a settled cycle at zero phase error. Pump figures of the same runs are
in cp.md.

| figure | tt | slow | fast |
|---|---|---|---|
| minimum up pulse (ps) | 244.9 | 341.0 | 172.1 |
| minimum dn pulse (ps) | 240.6 | 333.6 | 169.7 |
| supply power at zero error (uW) | 195 | 172 | 222 |

The minimum pulse is more than the 100 ps aimed at. It is the sum of the reset NOR, the discharge of x, the rise
of qb and the two output stages, of which the last drives about 45 fF of switch gates. A wider pulse keeps both
pump currents on longer, which raises the pump noise in lock, while it leaves the dead zone closed.

## Design failures

- The first version used two sg13g2_dfrbp_1 flip-flops with a NAND of up and dn on RESET_B. Its minimum pulse was
  551 ps (tt), because the kit cell takes 230 ps from clock to Q and 300 ps from reset to Q. The flip-flops were
  replaced by the set-reset stage above.
- The first transistor version had an inverter after qb and two stages after that, which gave 351 ps. The
  outputs are now taken from qb through two stages, and the output stages were widened, which gave 237 ps.
