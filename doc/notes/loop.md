# Closing the loop

The loop bench (benches/loop.py) measures the oscillator around the target, fits the filter at the corner and
then runs the closed loop from lock with a phase step. The whole transistor deck costs about an hour of CPU a
corner for a settling run, so CI uses the split run that the specification allows, and `make loop` keeps the
whole deck.

## Runs and figures

| run | blocks | length | figures |
|---|---|---|---|
| model fit | the model bench's fit at the corner (model notes): the osc bench's sweep of seven bands, the pfdcp deck at 13 errors, the pump's current table, the lf cell and the vctrl load, the lock band held at six levels about its lock voltage, and the divider chain | | the model bench's fit figures, preset_band, shape_swept, shape_lock_vctrl_v, held_shift_mhz, model_vlock_v, tuning_cpu_s |
| filter | AC runs of the lf cell alone and of the loaded vctrl node, at the lock voltage | | filter_r_kohm, filter_c1_pf, filter_c2_pf, gain_lock_ua, fc_mhz, pm_low_deg, pm_high_deg, vco_load_pf |
| step | every block on transistors | 10 reference cycles | sign_ok, vco_cycles_per_ref (the count farthest from 32), power_mw, chain_delay_ps, held_offset_mhz, fb_edge_ratio, fb_edge_ps, refi_edge_ps, step_cpu_s |
| model | the model bench's own deck at the corner, from the step run's vctrl, C1 node and first error | 10 reference cycles, and 30 against the settling or whole run | step_error_pct, model_start_vctrl_v, model_start_vc1_v, model_cpu_s |
| settle | vco and divchain stand-ins fitted at the corner (CI notes), every other block on transistors | 48 reference cycles | locked, static_error_ps, linear_gap_pct, fitted_delay_ns, standin_fb_edge_ps, settle_cpu_s |
| dynamic (design runs, `--runs dynamic`) | the osc bench's circuit on the preset band, vctrl stepped 20 mV up and back down about the lock voltage | 12 ns, then 60 ns a level | dynamic_up_NNns and dynamic_down_NNns (the share of the settled step reached in each 2 ns span), dynamic_*_step_mhz, dynamic_*_ivctrl_ua, dynamic_*_vgK_mv |
| whole (`make loop`, `make corners`) | every block on transistors | 48 reference cycles | every loop figure from the one run, the model compared with its first 30 cycles |

- The margins are those of the linear loop with R and C fitted at the corner, the detector and pump's net-charge
  gain within ±10 ps of lock (gain_lock_ua, from the model's fit), the half-period sampling delay and the divider
  chain's delay. fc_mhz is taken at the geometric mean of the band's Kvco over the tracking window, pm_low_deg and
  pm_high_deg at its two ends, and fc_lock_mhz and pm_lock_deg at the lock voltage.
- The slow corner runs at 240 MHz, the low end of the reference range, and tt and fast at 250 MHz (fref_mhz);
  `--fref` sets another.
- held_offset_mhz is the largest offset, over the step run's reference cycles, of the transistor oscillator's
  frequency from the held curve at the cycle's mean vctrl (held_offset.txt of the run, held_offset_N_mhz for the
  first ten cycles). The project's row bounds it at 1 MHz.
- linear_gap_pct is the largest gap between the settling run's phase error and the linear loop's response in
  reference cycles to the same first error, taken about the run's static error, as a share of the step.
  fitted_delay_ns is the extra pump delay that brings the linear loop nearest the run.
- fb_edge_ratio is fb's 20-80 % rising edge at the pfd over refi's, each the median over the step run's cycles
  on the levels that the node holds (fb_edge_ps, refi_edge_ps). The bench fails when either node has no whole
  rising edge or swings less than vref. standin_fb_edge_ps is fb's edge in the settling run, taken the same way.
  The whole deck prints the three edge figures from its one run.
- locked needs the last 20 cycles within 5 ps of their mean, that mean within 50 ps, and vctrl within 0.2 to
  0.9 V. In the whole deck it also needs 32 oscillator cycles in each of those cycles.
- step_error_pct is the largest gap, cycle by cycle, between the step run's phase error and the model's, as a
  share of the first error. Both start from that error, so no static error is taken off either. In a full run
  settle_model_error_pct gives the same model against the first 30 cycles of the settling run.
- The step and settling runs go side by side as two ngspice processes once the step run's probes have given the
  chain's delay. step_cpu_s and settle_cpu_s are the CPU seconds of each run's own processes, probes included,
  and run_cpu_FOLDER_DECK_s those of each run of the model's fit and comparison. The fit's runs go side by side
  as well, and critical_cpu_s is the CPU of the bench's longest chain of runs (CI notes).

The whole top's operating point is found with the dividers held in reset and the CML latches set by nodesets, in
the loaded vctrl node's AC run and in the operating bench (benches/operating.py), which runs it in each of the 16
bands (op_bands). The loaded-node AC run of the loop bench at slow and 240 MHz had stopped on an operating point
that did not converge, with the dividers out of reset and the latches free.

## Start point

Every run starts from its operating point with vctrl and the lf cell's C1 node (xtop.xlf.vc1) set by .ic to the
lock voltage of the chosen band, preset low and cp_en high. The tank starts as every oscillator deck starts it
(osc.settled_start: tp and tn 10 mV apart about their unforced operating point, with the start-up servo on the
PMOS gates for the first 12 ns), where the loop deck used to force tp alone 0.1 V above it. The dividers are held
in reset for the first 80 ns (T_RESET) while the tank grows and the deck settles. The oscillator's own decks read
from 25 ns (osc.T_SETTLE, vco notes, Start-up servo). In CI's run AF the dividers were released at 25 ns too, and
at fast the step run read 54.69 MHz off the held curve in its first cycle and step_error_pct 68.7; run AG, with
80 ns, read 54.72 MHz and 68.8 at fast and 52.49 MHz and 62.5 at slow. The cause was not the start's length but
the snapshot: ngspice's snload brings the circuit back at 27 C whatever its .temp (CI notes, Snapshots run at 27
C), so at slow and fast the probe and step runs ran at 27 C from the snapshot on, where the supply current jumped
from 27 to 42 mA and the tank ran 100 MHz low before settling. Away from 27 C each of the step's runs is now a whole
run (bench.continuable). CI's run AI of b829529 (CI notes) read held_offset_mhz 0.64, 0.93 and 0.77 and
step_error_pct 14.6, 6.6 and 7.1 at tt (from the snapshot), slow and fast (whole runs), with vctrl put back within
0.11 mV. Whether the whole deck is settled at 25 ns with the servo has not been run; the loop's decks keep their
80 ns. The only disturbance is then the phase of the first ref edge
against the first fb edge.

- The lock voltage comes from held frequencies. The model's fit holds vctrl at six levels from 60 mV below to 40 mV
  above the fitted lock voltage, starting at osc.T_SETTLE, and takes the frequency over the last 1.5 ns of
  each 4 ns hold; a step of vctrl makes 95 % of its move in 4 ns (vco notes). The curve used from then on has the
  held frequencies at those levels and the band's shape beyond them, and the model's oscillator is corrected onto
  the same held frequencies. The shape is the fit's sweep of the band where the fit swept it, otherwise the fitted
  tuning law on a 5 mV grid (shape_swept says which). The bench swept the lock band on its own before; between
  the held levels only the held frequencies count, so the shape reaches only kvco_low and kvco_high, and the
  separate sweep (about 380 s of CPU a corner in run AA) was dropped.
- The held curve is not yet the loop's own. Without the top level's wire estimates on tp and tn (12 fF each) in
  the osc deck, the transistor oscillator in the step run ran 16 to 18 MHz below the held curve at the same
  vctrl over all 30 cycles (step run at tt on 396ca82, frequency over each reference cycle against the held curve
  at the cycle's mean vctrl). With them, in CI's run F (5e5a4bf), it ran 10 to 14 MHz above at tt and 14 to 23
  MHz above at slow. Two dynamic runs of the oscillator (the bench's design mode, `--runs dynamic`) at 0.4824 V,
  one with vctrl on its source and one with a change to the deck, not kept, that fed vctrl through 1 kOhm onto
  0.5 pF as the filter's C2 holds it, agreed within 0.1 MHz, so the impedance of vctrl at twice the oscillator
  frequency is not the cause. The rest of the difference between the osc deck and the loop's is not found; the
  mend that needs no search is to take the held frequencies in the loop's own deck, with the pump disabled and
  vctrl forced, which is not built.
- A probe run of the same deck holds ref low until 6 ns after the reset. Up to the first fb edge it is the loop
  run itself, so it gives that edge's time, and its two late ref edges give the delay of the reference buffer.
  The loop run then places the first ref edge ahead of the first fb edge by `--lead` (60 ps in CI, so fb lags).
  `make loop LEAD=-60` starts with fb leading instead.
- The varactor's charge changes as the tank's swing grows, and at tt it took 36 fC from the filter in the first
  6 ns, which left vctrl 37 mV low. With osc.tank_start the start now gives charge to the filter instead: before
  the first fb edge vctrl and the C1 node stood 1.1 mV above the lock voltage at tt (step_lift_mv -14.47, -5.92
  and -25.31 at tt, slow and fast in run AA, that charge over C2 alone).
- The tank's start runs once on the whole deck and is kept 0.5 ns before the dividers are released (ngspice's
  snsave, CI notes). The probe goes on from there (snload) with ref held low. A second probe goes on from the same
  state with the charge put back: two current pulses of 0.2 ns, starting 50 ps after the snapshot, put
  -C1 times the C1 node's offset on the C1 node and -C2 times vctrl's on vctrl, each offset the mean over the 0.5
  ns before the probe's first fb edge (vctrl carries about 13 mV pk-pk at twice the oscillator frequency). The
  step run then goes on from the same state with the same pulses and its own ref edges.
- The small-signal C2 (0.67 pF at tt, 0.31 pF of it the lf cell's own) overstates what vctrl holds against a
  charge put on it with the tank running: with -C2 times its offset vctrl went 1.26 mV below the lock voltage at
  tt, where the C1 node landed within 0.01 mV (design run build/vA, not kept). A node still off by more than 0.2
  mV therefore gets a third probe, its charge corrected along the line through its offset with no charge and
  with the first (put_back_secant); step_put_back_vctrl_mv and step_put_back_c1_mv give what is left. Lifting
  vctrl's start by the charge over C2, as before, needed a second whole start of 80 ns, since the lift went in at
  t = 0; after 80 ns both nodes stood within 0.13 mV of the lock voltage.
- With the first put-back alone (vctrl 1.26 mV low, design run build/vA of the change with the 80 ns start) the
  step run gave step_error_pct 14.4, held_offset_mhz 0.61, power 31.029 mW and fb_edge_ratio 1.017 at tt (18.5,
  0.68, 31.041 and 1.0169 in run AA), and the bench took 4,797 s of CPU with a critical path of 2,559 s (5,944
  and 4,041 in CI's run AC). step_error_pct follows the start: the model starts from the run's vctrl and C1 node
  at the first ref edge, but a difference between the two flows through R in both, and the two loops treat it
  differently.
- The stand-in oscillator of the settling run takes no start-up charge and its deck, with the stand-ins'
  Verilog-A and bridges, can't be kept, so that run starts vctrl lifted by the charge over C2, as before, but with
  the offsets now taken as means over the 0.5 ns before the first fb edge rather than at one point.
- Holding vctrl at the lock voltage from the bench through the tank's start, in place of the first probe and the
  lift, was tried at tt and not kept. Released 1 ns before the dividers, vctrl's mean fell 4.3 mV at once, since
  its ripple on the varactors' curved charge no longer came from the holding source, and it was still 3.9 mV low
  2 ns later, where the lifted start stands within 0.1 mV.
- The first fb edge after the reset comes about 12 ps early, so the count starts at the second one.
- The sign is taken over the first cycle. The 60 ps step leaves only 2 mV on vctrl once C2 has shared its charge
  with C1, and the residue of the start drifts by a few mV a cycle.

## Behavioural stand-ins

The stand-ins in model/blocks.spice have the ports of the cells. `--behavioural NAMES` swaps more of them into the
settling run, which is how the damping below was traced.

- vco: a quadrature pair of integrators at a 32nd of the frequency, whose cosine is doubled five times for the
  tank. At the full frequency the trapezoidal rule ran the pair 0.13 % slow at 2.5 ps steps (10 MHz at 8 GHz),
  which started every settling run off frequency. The settling run takes the chosen band's held curve as a
  table, and adds the cell's load on vctrl (the loaded node with the transistor vco less the node with the
  stand-in) as a capacitor.
- divchain: the divided phase integrated in Verilog-A (model/fbphase.va), whose steep cosine drives fb through
  two sg13g2_inv_2 on vregd with 3 fF between them. Those are the transistor chain's own buffer cells, and fb
  carries the same pfd input, fb4 divider and wire estimate in both runs, so the stand-in's fb has the chain's
  edge at the corner. Its delay setting makes up the transistor chain's delay, measured stage by stage in the step
  run's first probe, less 70 ps for its own inverters. The detector's inputs switch at their own threshold, so a
  difference in edge rate between ref and fb shows as a static offset, and the stand-in's offset means the same
  as the deck's only while its fb has the chain's edge.

## Damping

The first transistor loop rang at about 12 MHz where its linear equations settle. We traced it with settling runs
at tt from 0.440 V in band 10, with a straight tuning line of 490.7 MHz/V through 8 GHz there, R 18.3 kOhm,
C1 5.5 pF and C2 0.686 pF fitted at the corner, and a 60 ps step
(`JABFWD_LOOP="--runs settle --preset 10 0.4401 490.7 --behavioural NAMES" signoff sim signoff/jabfwd.toml loop
--corner tt`). The linear loop has 45.5° at 7.25 MHz with the sampling delay, and its step response does not
ring. These three runs used the first vco stand-in, which ran 10 MHz slow, so each starts with fb drifting about
5 ps a cycle. The fit adds that drift and a static error to the linear response.

| run | blocks on transistors (besides lf, bias, ldo, wincmp, drv and the CMOS dividers) | static error (ps) | after 48 cycles | linear loop with the fitted values, rms gap (ps) |
|---|---|---|---|---|
| A | pfd, cp | +39.9 | rings at about 84 ns (11.9 MHz), ±10 ps | 6.7 |
| B | cp | -4.3 | rings at about 84 ns, ±12 ps | 7.8 |
| C | none | +6.0, locked with 2.3 ps of spread | settled | 0.9 (the edges carry 2.5 ps steps) |
| E | new pfd, new cp (from main), exact vco stand-in | +56.2 | settled within 1.6 ps, not locked (offset over 50 ps) | |

The pump is the block that adds the lag. With the pump behavioural the loop follows its linear equations to
within the step quantisation. With the transistor pump it rings, whichever detector drives it. The charge that
reaches vctrl in each cycle shows why. Regressed on the phase errors of that cycle and the two before it (C2
times the jump of vctrl across the pulse), it gives:

| run | present error | previous error | error before that | fixed part |
|---|---|---|---|---|
| A | -20 uA | 193 uA | 58 uA | -9.2 fC |
| B | -42 uA | 264 uA | -57 uA | +0.2 fC |
| C | 243 uA | -20 uA | -53 uA | -0.7 fC |

The behavioural pump puts its charge on vctrl in the cycle of the error. The transistor pump puts it there one
reference cycle (4 ns) later and about 1.3 times as large. The best linear fit to run B is a pump 1.55 times
as strong with 3.4 ns of delay, which brings the rms gap from 7.8 to 4.6 ps. At 12 MHz a 4 ns delay costs 17°, and the larger gain moves the crossover up to
where the filter's lead is falling, which leaves the loop ringing. The pump's own memory is the likely carrier:
its replica loop and its dump buffer both settle in tens of ns and both act on the next pulse. In run B, for a
60 ps error, vctrl rises 7 mV during the pulse, falls back to 3 mV, and then jumps to 14 mV about 0.3 ns after
ref, where the behavioural pump gives one step of 17 mV.

The fixed part of run A (-9.2 fC a cycle) is the static error: the transistor detector's 245 ps of overlap on
the transistor pump sinks more than it sources, and the loop settles with fb 40 ps late to make it up. On the
pfdcp bench, where a source holds out, the same pair gives -0.42 fC at zero error, so the difference comes from
out moving during the overlap.

## Model of the step

The deck compared with the step run is the model bench's own deck (step_deck in benches/model.py), fitted at the
corner by the same function that makes the model rows: the Verilog-A oscillator on the fitted tank law corrected to
the held frequencies, the detector and pump's net charge from the pfdcp deck at the corner, the lf cell with a
cap_cmim for the vctrl load, and the XSPICE detector (model notes). It starts from the step run's vctrl and C1 node
at the first ref edge. A probe of the model with ref held low gives its first fb edge, and ref is placed from it
for the step run's first error, so both start within the model's 1 ps step. The model runs at 1 ps steps and costs
seconds.

### Budget of the agreement

model_agreement allows 20 % of the step between model and transistors over 30 cycles. The linear loop with the tt
values (616 uA, 372 MHz/V, 13.0 kOhm, 7.68 pF, 0.84 pF, a 60 ps step) gives the share that each known difference
takes:

| difference | size | share of the step |
|---|---|---|
| oscillator's offset from the held curve | 1 MHz (the held_offset row) | 2.9 % (3.8 % at 400 uA) |
| pump's net charge against the transistors' in the loop | 10 % of its gain | 6.2 % |
| divider chain's delay, not in the model deck | 0.7 ns | 2.7 % |
| oscillator's gain between the held levels | 5 % | 3.2 % |
| the model's 1 ps time step at the first edge | 1 ps | 1.7 % |
| sum | | 16.7 % |

The differences add at worst, so the sum leaves about 3 % for what the model leaves out (the oscillator's dynamic
gain, the pump's own memory of the last pulse).

### Attempt 4: the rows' model from a gentle start

The loop bench at tt with the step run alone (`JABFWD_MODEL_JOBS=1 JABFWD_LOOP="--runs step" signoff sim
signoff/jabfwd.toml loop --corner tt`, working tree of 32bb765, 4013 s of CPU: 1655 for the model's fit, 2345 for
the 30-cycle step run with its probes, 11.5 for the model) compared the step run with the rows' own model for the
first time. The tank started with osc.tank_start in every deck, so the start's charge no longer lifted vctrl
(step_lift_mv 0.00, 58 mV before).

| cycle | 0 | 1 | 2 | 3 | 5 | 7 | 9 | 11 | 13 | 17 | 21 | 25 | 29 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor step run (ps) | 60.9 | 60.8 | 53.8 | 41.0 | 5.5 | -32.7 | -60.1 | -67.3 | -59.1 | -31.0 | -27.6 | -40.0 | -38.4 |
| the rows' model (ps) | 60.9 | 54.8 | 44.8 | 32.7 | 7.5 | -10.9 | -16.8 | -13.1 | -5.8 | 2.6 | -0.2 | -1.9 | -0.4 |
| oscillator less the held curve (MHz) | -0.57 | -0.72 | -0.33 | 0.62 | 1.57 | 1.78 | 2.09 | 1.17 | 0.07 | -0.62 | -0.19 | 0.14 | -0.37 |

- step_error_pct is 90.3 % against 20, and held_offset_mhz 2.18 against 1 (mean 0.30 MHz over the 30 cycles). The
  gentle start took the oscillator's offset from the held curve from 10 to 23 MHz (run F) to within 2.2 MHz.
- What is left of the offset follows vctrl's past: the oscillator runs up to 2.2 MHz fast while vctrl falls from
  0.615 V and up to 0.6 MHz slow while it rises from 0.509 V. That is the lag of the oscillator's slow part behind
  vctrl, which the static fit does not hold (the dynamic fit of model_parts).
- The transistor loop answers the first pulse a cycle late (60.8 ps at cycle 1 where the model has 54.8), then
  rings to -67 ps where the model turns at -17 ps, and is still 38 ps from its start's level after 30 cycles. At
  the near-lock gain the loop has 27.7° at lock (pm_lock_deg), so any extra lag shows as ringing. The linear loop
  with the same values misses the transistor run by 101 % with no delay and by 111 % with 4 ns, so neither a
  plain delay of the pump nor a larger gain explains it; the pump's memory of its last pulse (the damping study
  above) and the oscillator's lag are the candidates, and neither is in the model.
- The model differs from the linear loop at 616 uA by 32 %, as its net charge's gain falls to 264 uA beyond
  50 ps of error.

This is the fourth recorded attempt, so model_agreement stays pending with its figure.

### Attempt 5: the detector and pump linear through lock

CI's run of efccaaf (`bash .ci/run` on a clean clone) ran the loop bench at the three corners on the pump with
wider enable gates (net-charge gain ratio 1.14, 1.10 and 1.18) and the filter centred on the near-lock gain. The
step run is now ten cycles, and the model is compared with it and with 30 cycles of the settling run.

| figure | tt | slow (240 MHz) | fast |
|---|---|---|---|
| near-lock gain (µA) | 240.7 | 209.8 | 276.3 |
| model against the step run (%) | 27.2 | 13.8 | 32.7 |
| model against the settling run (%) | 11.9 | 7.6 | 12.7 |
| held offset, largest (MHz) | 1.25 | 1.58 | 1.16 |
| locked, static error (ps) | 1, -13.19 | 1, -10.19 | 1, -12.94 |
| crossover and margin at lock (MHz, deg) | 5.11, 53.7 | 4.35, 54.5 | 5.36, 53.8 |

The gap fell from 90.3 % to 13.8 to 32.7 % once the loop's gain near lock was the one the model and the filter
assume, so most of the earlier gap was the detector and pump. What is left is of the size of the held offset's
term in the budget above. The oscillator's slow part lags vctrl, so it runs above the held curve while vctrl falls
and below it while vctrl rises, and the static model has no lag. The dynamic fit of the oscillator is the next
step. The static error in lock (-10 to -13 ps) is larger than run F's 0.93 ps at tt and is not explained yet.

After the tank's trim capacitors (vco notes), CI's run of 8a8c0a6 gave the same picture on a band lower by 30 to
50 MHz.

| figure | tt | slow (240 MHz) | fast |
|---|---|---|---|
| model against the step run (%) | 29.3 | 15.1 | 23.5 |
| model against the settling run (%) | 11.8 | 7.5 | 13.4 |
| held offset, largest (MHz) | 1.66 | 1.80 | 1.04 |
| locked, static error (ps) | 1, -13.14 | 1, -10.32 | 1, -13.81 |
| crossover and margin at lock (MHz, deg) | 5.11, 53.6 | 4.34, 54.4 | 5.28, 53.9 |

The gap moved by up to 9 points with the band, so it is of the size of the held offset's term, as before. No
attempt was made on it in that run.

### Earlier attempts

The attempts below compared the step run with a second model (model/step_model.spice, a quadrature pair on the
held curve with the net-charge pump or the current table), not with the model that makes the rows. That model is
gone.

The tt run of 0e9d307 with the sparse solver (`JABFWD_LOOP="--solver sparse" signoff sim signoff/jabfwd.toml loop
--corner tt`, step_model.txt of the run) gives, in ps:

| cycle | 0 | 1 | 3 | 5 | 7 | 9 | 11 | 13 | 17 | 21 | 25 | 29 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| transistor step run | 61.0 | 64.1 | 48.8 | 24.3 | -2.2 | -25.3 | -39.6 | -43.7 | -33.3 | -20.3 | -14.9 | -14.7 |
| model, net charge | 61.1 | 56.4 | 39.0 | 18.2 | 0.7 | -9.6 | -12.3 | -10.5 | -3.7 | -0.5 | -0.8 | -1.0 |
| model, current table | 61.1 | 58.4 | 48.9 | 37.2 | 25.7 | 15.5 | 7.1 | 0.4 | -8.5 | -12.8 | -14.0 | -13.5 |
| settling run (its own start, 60.2 ps) | 60.2 | 56.8 | 49.4 | 37.1 | 22.2 | 12.4 | 5.1 | 2.7 | 6.4 | 12.7 | 14.8 | 15.1 |

step_error_pct is 55.2 with the net charge and 76.5 with the current table. The net-charge model follows the
transistor run to within 10 ps for the first eight cycles, where the current table is 28 ps behind at the eighth.
After that the transistor run keeps falling to -43.7 ps while the model turns at -12.3 ps, and it ends 14 ps below
the model. The settling run, with the same transistor detector and pump but the behavioural oscillator and
dividers, settles without that undershoot. The difference therefore lies most likely in the transistor oscillator
or divider chain rather than in the pump.

Against the held curve at the same mean vctrl, the transistor oscillator in the step run runs -4, +8, +7, +3, -1,
-3, -4 and -5 MHz off in successive 16 ns spans (128 oscillator cycles each), high after vctrl has been high and
low after it has been low. The oscillator follows vctrl late, which adds phase lag at the loop's crossover that
the static curve does not have. The varactor gates sit behind about 20 kOhm (Rgp, Rgn) and their bias behind 160
kOhm and 1 pF (Rf, Cf), which fits the time scale, but the path has not been measured on its own. The oscillator's
dynamic fit (its gain for vctrl modulated through the bias network) is what the model lacks, and it is not built.

### After the varactor gates were made fast

The loop bench at tt on 396ca82 (`signoff sim signoff/jabfwd.toml loop --corner tt`, before the osc deck carried
the tank's wire estimates) chose band 7 with the held lock voltage at 0.4924 V and Kvco 537 MHz/V there (383 to
592 over the window), fc_lock 6.1 MHz and 50.9° at lock. The settling run locked with 7.6 ps of static error
(14.3 before) and 2.3 ps of spread, and the model of the step against the settling run's first 30 cycles missed
by 19.8 % (settle_model_error_pct), so the model follows a loop whose oscillator is the fitted stand-in. Against
the step run it missed by 75.0 %: the transistor oscillator ran 17 MHz below its held curve from the first cycle,
so the step run's error first grew to 72.8 ps and swung to -46.7 ps, where the model turns at -13.7 ps. The
tank's wire estimates were then put in the osc deck (start point above).

In CI's run F (5e5a4bf) the settling runs locked at tt and slow with 0.9 and 4.8 ps of static error and the model
followed their first 30 cycles within 12.8 and 17.7 %, while against the step runs it missed by 112.9 and 103.6 %:
the step runs' oscillator now ran 10 to 23 MHz above the held curve, so their error swung to -75 ps at slow. At
fast the comparison stopped the bench: the model's first error was 0.65 ps off the run's, over the 1 % of the
step that the comparison allowed, though the model places its first edge only to its 1 ps time step. The
comparison now allows the larger of the two. The loop bench alone at fast on 7f4bfb0 (`signoff sim signoff/jabfwd.toml
loop --corner fast`) then gave: locked, 9.68 ps of static error, the model within 16.9 % of the settling run and
101.1 % of the step run, 29.5 mW, and 1948 and 1823 s of CPU for the step and settling runs.

## What broke

- The first converter (cml2cmos) reached only 0.71 V on its 1.0 V supply at 2 GHz, so tspc2 never toggled. It was
  rebuilt with a differential pair, coupled self-biased inverters and a keeper (see the divider notes).
- With cp_en low the pump still steers its dump node onto out at every detector pulse, and vctrl fell by about
  80 mV a cycle. After cp_en rises the pump sinks for about 100 ns while its replica loop settles. The first bench
  worked round both with preset held until the release. Both are pump defects (cp_disable, cp_start), and the
  bench now runs the pump from the operating point, which the real sequence does not.
- The first filter was sized for 400 MHz/V and a 0.15 pF allowance on vctrl. The oscillator gave 290 to 490 MHz/V
  at the preset points and 0.53 pF of load, and the filter was resized to 18.5 kOhm, 5.5 pF and 0.07 pF of own C2.
- The first bench started at vmid (0.52 V), while band 10 locks at 0.44 V at tt, so the release was a frequency
  step of about 40 MHz with the phase error, and 90 cycles were too few to judge. The runs now start at the lock
  voltage.
- In the loop the transistor oscillator runs about 40 MHz below the osc bench's curve at the same vctrl (4.018 ns
  between the first fb edges at about 0.45 V at tt). vctrl carries 22 mV pk-pk at 16 GHz from the varactors,
  whose sources and drains sit on it behind only C2, while the osc bench drives vctrl from an ideal source. The
  step run therefore starts off frequency although the settling run, built on the osc bench's curve, does not.

- The step run started 40 MHz off frequency. The lock voltage came from the osc bench's swept curve, which at
  74 mV/ns lags the held oscillator, so at tt the transistor loop started at 0.487 V where it runs at 8.04 GHz,
  and the phase error swung from +61 ps to -92 ps within ten cycles (the CI run of 95f3b35). The bench now takes
  the lock voltage from held frequencies (0.440 V at tt).

- The CI run of 95f3b35 on a clean clone gave vco_cycles_per_ref = 32.100 at tt and slow, and failed the row
  divide_count. Each fb period there was 32 oscillator periods within a few ps, but the fb edges fell within
  about 4 ps of an oscillator edge while the chain's delay drifted by about 4 ps a cycle after the start, so one
  interval counted 33 edges. The count now moves every fb edge back by one time that puts the first one midway
  between two oscillator edges. On that run's own step waveforms it gives 32 in each of the ten cycles at tt,
  slow and fast, where the old count gave one 33 at each corner. The step run alone on b2264ff
  (`JABFWD_LOOP="--runs step" signoff sim signoff/jabfwd.toml loop --corner tt,slow,fast`) gives 32.000 and
  sign_ok 1 at every corner. The whole CI has not been run again since.

- At slow and 240 MHz (band 2) the loaded vctrl node's AC run stopped on the whole top's operating point, which
  did not converge under source stepping. The run held rst_n high, so the div4 flip-flops and the free CML latches
  had no single state. The AC run and the operating bench now hold the dividers in reset and set the CML latches
  by nodesets; the operating bench found the operating point in all 16 bands at slow on 9e5167f and at tt and
  fast on the working tree of 32bb765 (174, 275 and 352 s of CPU).

## Results

### Equal edges at the detector

fb now leaves the chain through two sg13g2_inv_2 on vregd, the cells and load of refbuf (divider notes). The step
runs were made with `JABFWD_MODEL_JOBS=1 JABFWD_LOOP="--runs step" signoff sim signoff/jabfwd.toml loop --corner C`
on 6dade8d, whose model fit still drove the pfdcp decks from one ideal-edged inverter each. The settling run at tt
was made on 2740daf, where the fit's pfdcp decks have the loop's own edges, with `JABFWD_MODEL_JOBS=1
JABFWD_LOOP="--runs settle --chain-delay 700.4" signoff sim signoff/jabfwd.toml loop --corner tt`. Each ran with an
empty run cache of its own.

| figure | run | tt | slow (240 MHz) |
|---|---|---|---|
| fb_edge_ps | step | 87.2 | 105.2 |
| refi_edge_ps | step | 85.7 | 103.8 |
| fb_edge_ratio | step | 1.018 | 1.014 |
| standin_fb_edge_ps | settle | 86.1 | not run |
| chain delay, probe and step run (ps) | step | 700.4, 707.2 | 826.4, 835.0 |
| step_error_pct | step, model | 4.2 | 4.9 |
| held_offset_mhz | step | 1.51 | 1.63 |
| sign_ok, vco_cycles_per_ref | step | 1, 32 | 1, 32 |
| power_mw | step | 26.79 | 23.84 |
| locked, static_error_ps, final_spread_ps | settle | 1, -8.28, 3.53 | not run |
| linear_gap_pct | settle | 9.5 | not run |
| step_cpu_s, settle_cpu_s | both | 612.7, 236.3 | 507.4, not run |
| the bench's cpu_s | both | 1324.6 (step), 973.0 (settle) | 1271.5 (step) |

- fb's edge is within 2 % of refi's at both corners, where the chain's bare div4 output gave about twice refi's
  edge (201 and 236 ps against 103 and 123 ps in the design review after the detector and pump were drawn).
- The stand-in's fb edge is within 1.3 % of the transistor chain's at tt, because both now leave through the same
  two inverters into the same load.
- The model now follows the step run within 4.2 and 4.9 %, against 56.9 and 51.0 % at tt and slow on ad1750f.
  The step run of ad1750f carried the static offset of fb's slow edge, which neither the model nor the stand-in
  had, and that is the likely cause of most of the gap, though no run isolated it. The whole deck and fast were
  not run, so the row stays pending until CI gives all three corners.
- The settling run's static error at tt (-8.3 ps) is unchanged from CI's run Q (-8.4 ps), as expected, since
  its stand-in already had refi-like edges. The detector and pump's own zero lies at +0.2 ps (pfd notes), so
  about 8 ps of static error is still not explained.
- The buffer adds two kit inverters to a step deck of about 610 devices, and the step deck keeps its time points
  (22,782 in both). The tt step deck of 6dade8d and a copy with the bare div4 output, run side by side by hand
  with ngspice, took 377.6 and 373.9 s of CPU (+1.0 %). The same two decks run one after the other took 419.3 and
  364.3 s, so a single pair of runs on this shared machine only resolves about 15 %. The settling deck gained one
  capacitor.

The runs below start at the held lock voltage. The tt row is the full bench of 0e9d307 with the sparse solver,
both runs side by side (`JABFWD_LOOP="--solver sparse" signoff sim signoff/jabfwd.toml loop --corner tt`). At
slow and fast only the settling run was made, on 9d7605a with the sparse solver and the chain delay of the CI run
of 95f3b35 (`JABFWD_LOOP="--runs settle --chain-delay 826"` and `560`), so the step run, its count and sign and the
model comparison have not been run at slow and fast from the held start.

| figure | run | tt | slow | fast |
|---|---|---|---|---|
| swept and held lock voltage of the preset band (V) | tuning, held | 0.487, 0.440 (band 8) | 0.571, 0.482 (band 8) | 0.474, 0.434 (band 9) |
| Kvco at lock (MHz/V) | held | 372 | 310 | 372 |
| R, C1, C2 in all (kOhm, pF, pF) | filter | 13.02, 7.68, 0.840 | 14.55, 8.45, 0.877 | 11.65, 6.91, 0.786 |
| margin at the ends of the Kvco range (deg) | filter | 51.1, 50.7 | 53.0, 49.2 | 47.4, 50.4 |
| first error (ps) | step | 61.0 | not run | not run |
| sign_ok | step | 1 | not run | not run |
| vco_cycles_per_ref | step | 32.000 | not run | not run |
| power_mw | step | 26.3 | not run | not run |
| chain delay, whole run and probe (ps) | step | 709, 669 | not run | not run |
| step_error_pct, with the current table | model | 55.2, 76.5 | not run | not run |
| locked | settle | 1 | 1 | 1 |
| static_error_ps | settle | 14.8 | 6.6 | 6.6 |
| linear_gap_pct | settle | 39.2 | 46.8 | 31.6 |
| step_cpu_s, settle_cpu_s | both | 1605, 1587 | not run, 1396 | not run, 1368 |

The figures below come from the full `signoff run signoff/jabfwd.toml` of commit f6f7ef6, before the held start
(segmented varactor, new pfd and cp, the filter resized for the new oscillator, the fb stand-in's kit-inverter
output), with the split run and ref leading by 60 ps. That run predates the repair of cml2cmos for the slow and
cold crossing.

| figure | run | tt | slow | fast |
|---|---|---|---|---|
| preset band, lock voltage (V) | tuning | 8, 0.487 | 8, 0.571 | 9, 0.474 |
| Kvco at lock, over the window (MHz/V) | tuning | 370, 352 to 507 | 404, 334 to 493 | 372, 369 to 522 |
| R, C1, C2 in all (kOhm, pF, pF) | filter | 13.02, 7.68, 0.808 | 14.55, 8.45, 0.853 | 11.65, 6.91, 0.756 |
| fc at the mean Kvco (MHz) | filter | 4.98 | 5.16 | 4.82 |
| margin at the ends of the Kvco range (deg) | filter | 52.2, 51.3 | 53.1, 50.3 | 49.9, 50.9 |
| first error (ps) | step | 61.0 | 60.9 | 60.8 |
| sign_ok | step | 1 | 1 | 1 |
| vco_cycles_per_ref | step | 32.000 | 32.000 | 32.000 |
| power_mw | step | 26.1 | 23.3 | 29.5 |
| chain delay (ps) | step | 737 | 856 | 593 |
| locked | settle | 1 | 1 | 1 |
| static_error_ps | settle | 7.6 | -3.0 | 8.9 |
| linear_gap_pct | settle | 47.1 | 47.0 | 35.0 |
| step_cpu_s, settle_cpu_s | both | 1152, 1627 | 1052, 1646 | 1216, 1581 |

doc/lock_tt.png shows the tt settling run beside the linear loop with the same fitted values
(`python3 doc/plots/lock.py build/signoff/jabfwd/spec/loop/tt`). The loop settles in about 100 ns, faster than
the linear loop, and holds about 8 ps from there. The gap to the linear response (47 % of the step at tt) comes
from the detector and pump's gain near lock, which the pfdcp bench puts at about twice its large-signal gain
(616 against 264 uA at tt). The linear equations use the large-signal Icp, so they understate the loop's gain in
lock. From the held start the gap is 39.2, 46.8 and 31.6 % at tt, slow and fast.

Before these changes, on the first pfd and cp and the first oscillator (`signoff sim signoff/jabfwd.toml loop
--corner tt` and slow on the loop branch), the settling run rang and gave locked = 0 with 31.6 and 33.6 ps of
static error at tt and slow. On the new pfd and cp with the bridge's 20 ps edge on fb (run E) it held within
1.6 ps but 56 ps late, which the stand-in's kit-inverter output took away.

## Run time

The whole transistor deck of about 610 devices takes 2.5 ps steps (50 a cycle at 8 GHz), almost all of the time
in the PSP models. The cap is binding: in the tt run of 0e9d307, 98.7 % of the step run's time points and 98.1 %
of the settling run's sit at it. We kept it, because the trapezoidal rule's frequency error on the tank grows with
the square of the step (0.13 % at 50 steps a cycle), and no run with a longer step was made.

The step and settling runs go side by side as two ngspice processes, each on one thread. In the tt run of 0e9d307
with the sparse solver, the bench took 38 minutes and 3858 s of CPU: 290 s for the tuning and held runs, 1605 s
for the 30-cycle step run with its probes, 1587 s for the settling run, and 363 s for the pfdcp decks and the
model, which follow the step run in its thread. Each run stays under the 30 minutes a corner at which the
specification allows the split on this machine with two runs at a time. With every core busy, as in CI, the
14-cycle step run took up to 1216 s in the run of f6f7ef6, so the 30-cycle run may come near 1800 s there.

- KLU: this ngspice is built with KLU (`.options klu`). On the step run's first probe deck of the CI run of
  95f3b35 at tt, cut to 3 ns, KLU took 46.9 s of CPU against 56.6 s with the sparse solver, and every saved node
  agreed within 4 nV. The 30-cycle step run at tt on 0e9d307 with KLU (`JABFWD_LOOP="--runs step"`) gave every
  phase error within 0.001 ps of the sparse run, the same count, sign and power (26.282 mW), and took 1462 s of
  CPU for the step against 1605 s. The settling run at slow with KLU, from the held start, stopped at 118.9 ns
  with "timestep too small" after singular-matrix warnings during the transient, where the same deck with the
  sparse solver locked. The sparse solver therefore
  stays the default, and `--solver klu` is kept for design runs.
- The settling run's stand-in oscillator already runs its pair at f / 32 and only doubles the cosine up to 8 GHz
  for the divchain stand-in and the driver. Handing the pair to the divchain stand-in directly would remove the
  8 GHz waveform, but the time points would still be set by the 2.5 ps cap, and the adc bridges place each fb
  edge on a time point, so a longer cap in that run also coarsens fb (2.5 ps now). This was not built or run.
