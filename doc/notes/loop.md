# Closing the loop

The loop was first closed with behavioural stand-ins for every block but the filter and the coil, and the blocks
were then swapped for their transistor cells. The stand-ins are in model/blocks.spice and have the ports of the
cells, and `benches/loop.py --behavioural NAMES --preset BAND VCTRL KVCO` swaps them in by name. All runs below
were made at the typical corner with the loop bench's deck (open-loop run to find the fb phase, then the closed
loop started with ref leading fb).

## Order of the swaps

| step | transistor blocks | result |
|---|---|---|
| 1 | lf, coil | locked; first error +100.7 ps, vctrl moved +50 mV in three cycles, 435 s of CPU |
| 2 | + bias | locked, same figures; 615 s of CPU |
| 3 | + cmldiv2, cml2cmos, tspc2, div4 (divchain, clk and fb4) | fb never toggled (see below). After the converter was mended the open-loop run found fb every 4 ns, but this step's closed-loop run was stopped before its end when the run length was cut, so it was not shown to lock on its own |
| 4 | + pfd, cp | vctrl fell at the start and the loop slewed through a 1.9 ns phase error before settling 187 ps off (see below) |
| 5 | every block, first sequence | not locked: the pump sank for about 100 ns after cp_en rose, then vctrl overshot into the varactor's flat region and slewed (see below) |
| 6 | every block, pump running from the start | see the README's results table |

## What broke

- Step 3. The first cml2cmos reached only 0.71 V on its 1.0 V supply at 2 GHz, so tspc2 never toggled and fb
  stayed low. The converter was rebuilt with a differential input pair, coupled self-biased inverters and a
  keeper, and the chain then divided by 32.
- Step 4. The bench held cp_en low during the open-loop run and let the detector run. With en low the pump's
  dump node vx is not driven, so it sits near ground. Every detector pulse then connected vx's 1 pF and the
  current devices' drains to out through the steering switches, and vctrl fell by about 80 mV a reference cycle
  before the pump was ever enabled. The loop started far from lock and in the wrong direction. In the IP's own
  sequence preset holds vctrl at vmid whenever cp_en is low, so the bench now does the same: preset is held until
  the pump is enabled, and both change on one edge. The disturbance itself stays open on the pending list
  (cp_disable), since an idle pump should leave out alone.
- Step 4 also showed that the first filter, sized for 400 MHz/V and a 0.15 pF allowance on vctrl, was wrong for
  the measured oscillator. The osc bench gave 290 to 490 MHz/V at the typical preset points, and an AC run of the
  loaded vctrl node gave 0.53 pF of varactor, comparator and pump load. The filter was resized to R 18.5 kΩ, C1
  5.5 pF and an own C2 of 0.07 pF, for 0.61 pF in all, which puts the crossover at 5 MHz with 51° of margin at
  290 MHz/V and 210 µA. The loop bench now fits R and C1 on the lf cell alone and takes C2 from the loaded node.

- Step 5. With every block on transistors and cp_en raised together with the release of preset, vctrl fell from
  0.42 to 0.12 V in the first 80 ns although fb lagged by 61 ps. The pump's replica loop and dump buffer start from
  nothing when en rises, and the sink runs before the source has its gate bias. The loop then slewed through a
  1.9 ns phase error, drove vctrl up past 0.8 V where the varactor no longer tunes (the oscillator sat at
  8.056 GHz), and had not settled after 90 cycles (`signoff sim signoff/jabfwd.toml loop --corner tt`, before the
  change). The bench now runs the pump from the start with preset holding vctrl, aligns ref on a held run and
  releases preset alone. The slow start of the pump stays open on the pending list (cp_start), with a rule for the
  logic to hold preset for 150 ns after it raises cp_en.
- At slow the second cmldiv2 first stopped on half current and then ran free at about 3.4 GHz. Both were mended in
  the divider (see the divider notes), and fb then came every 4.0 ns at all three corners.

The bench's deck function still takes the preset vctrl as an argument that it no longer uses, and its own ngspice
call repeats what jabfwd/bench.py now does for the other benches. Both were left as they are because every change
to the loop bench needs an hour-long run a corner to check.

## Run time

A whole transistor deck of about 590 devices costs about 17 ms of CPU a time step at 2.5 ps steps (50 a cycle
at 8 GHz), almost all of it in loading the PSP models. The closed-loop run of 376 ns therefore takes close to an
hour a corner on one core, over the 30 minutes at which the specification allows the split run. The split comes
with the behavioural model. Until then the whole deck runs at every corner in CI.
