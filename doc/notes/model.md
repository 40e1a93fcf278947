# Behavioural model

The model is the loop written as its equations, with every value fitted to the transistor blocks at the corner
being judged. One script, benches/model.py, is the command bench model: it measures the blocks through the
corner's header and netlist, fits them, computes the loop's crossover and margin, and then runs the model deck
for a phase step, the cold start with the logic and the temperature ramp. Last it measures the reference spur and the
deterministic and random jitter on the blocks and carries them through the fitted loop (notes "Spur,
deterministic and random jitter"). `make noise` runs the fit with those parts alone, and `make drift` the fit with
the temperature law and the ramp.

The loop bench fits the same model at its corner through the same function (fit in benches/model.py) and runs it
from the transistor step run's own start, so the model compared with the transistors is the one that makes the
model rows.

## Model

| block | model | file |
|---|---|---|
| vco and feedback divider | Verilog-A phase-domain oscillator at f / 32, compiled with OpenVAF | model/fbosc.va |
| pfd | two XSPICE d_dff cleared by a d_and, stated delays | model/jabfwd_model.spice |
| pfd and cp as one | netchargepump, the detector and pump's net charge per cycle against phase error from the pfdcp deck at the corner, scaled in vctrl by the pump's current table and gated by en | model/jabfwd_model.spice |
| lf | the lf cell itself (kit rppd, cap_cmim and its preset switch) and one more cap_cmim for the vctrl load | model/jabfwd_model.spice |
| div4 (clk and fb4) | two XSPICE d_dff with reset | model/jabfwd_model.spice |
| wincmp | two smooth B-source thresholds at the plan's 0.22/0.88 V and 0.39/0.65 V, scaled by 2 × vref | benches/model.py |
| jabfwd_ctrl | the RTL through d_cosim, built with vlnggen (Verilator) in the run folder | rtl/ |

### Oscillator

The tank obeys 1/f² ∝ L (C_fixed + C_var(vctrl) + C_bank(B)), so the fit is made in 1/f²:

(f_s / f)² = Σ_{j=0..5} a_j v^j + Σ_{k=0..3} c_k b_k + (B / 15)(d_1 v + d_2 v²), with v = (vctrl − 0.55) / 0.35 and f_s = 8 GHz.

Each capacitor bit b_k adds its own weight, because the bank is binary but its switches are not exactly so. The
cross terms let the varactor's share change with the band. Kvco then rises about as f³ across the bands, as the
plan expects. The law is fitted to the osc bench's sweep, whose two ramps still read a few MHz off a held
oscillator, so one more factor 1 + k0 + k1 (vctrl − vk) carries it onto the frequencies of the lock band held at six
levels about its lock voltage vk (settled_k0_pct, settled_k1_pct_v). Temperature enters as a factor 1 + tc1 (T − tref) + tc2 (T − tref)², where T is the voltage of
the node temp in °C, so a run can ramp it. vctrl is held to the fitted 0.18-0.92 V.

The oscillator integrates a quadrature pair at ω = 2π f / 32:

dx/dt = −ω y + ω (1 − x² − y²) x / 2, dy/dt = ω x + ω (1 − x² − y²) y / 2

with ddt only, and with its radius held at 1, so the state stays bounded (OpenVAF has no working
cross, timer or idtmod). fb is 0.6 (1 + tanh(20 x)) V and rises once a divided cycle. The time step therefore
follows the detector and the pump, about 200 steps a reference cycle, instead of the 8 GHz carrier.

### Detector, pump and filter

| element | delay |
|---|---|
| adc_bridge of ref and fb (0.6 V) | 1 ps |
| d_dff clock to up or dn | 30 ps, outputs 10 ps |
| d_and reset gate | 60 ps, reset to output 30 ps |
| dac_bridge of up and dn (0 to 1) | 20 ps edges |
| div4 flip-flops | 20 ps, outputs 10 ps |

The pump delivers the net charge that the transistor detector and pump give per cycle, Q(e), measured on the
pfdcp bench's deck at the corner at 13 errors from -100 to 100 ps with out held at 0.55 V. A node integrates up − dn
during each pair of pulses, so it holds the error reached so far, and the pump gives dQ/de there, which adds up to
Q(e) − Q(0) over the pulse. Q(0), the kick at zero error, is a steady current q0 · fref. Both are scaled by the
pump's mean current at vctrl over its current at 0.55 V, from the current table measured at seven levels (0.05 to
1.1 V), which falls to zero at 0 V and at vdd. The model's gain near lock is therefore the detector and pump's own
(gain_lock_ua), not the mean of the current table (icp_ua). The filter is the lf cell from the corner's netlist,
with a square cap_cmim added on vctrl for the vco, wincmp and cp load. Its side is set from the fitted C1's
density. vmid is a 100 Ω source: an ideal source stalls the time step when the NMOS preset switch closes.

An adc_bridge places an edge up to one time step late (up to 20 ps in the cold start), so the phase-step run
bounds the step to 1 ps.

## Fits and runs

| figure | run | what is fitted |
|---|---|---|
| kvco_min_mhz_v, kvco_max_mhz_v, tuning law | benches/osc.py's sweep of bands 0, 6, 7, 8, 9, 10 and 15 at the corner | slopes between grid points over 0.22-0.88 V; the tank law (these bands separate each bit weight) |
| tc1, tc2 | the same sweep of one band at the other two of -40, 27 and 125 °C | frequency ratio at the band's 27 °C lock voltage for 240 MHz |
| gain_lock_ua, gain_large_ua, kick_fc, the net charge table | the pfdcp deck at 13 phase errors, out held at 0.55 V | slope of Q(e) within ±10 ps and from 50 to 100 ps, Q(0) |
| icp_ua, pump shape | bias and cp, DC operating points with out held at seven levels, up on, then dn on | mean of up and down, over its value at 0.55 V |
| settled_k0_pct, settled_k1_pct_v, held_NNNmv_ghz | the osc bench's circuit on the lock band, vctrl held at six levels from 60 mV below to 40 mV above the fitted lock voltage | held over fitted frequency as a line in vctrl |
| chain_delay_ps | bias, both regulators, the oscillator on the lock band at its lock voltage and the transistor divider chain to fb | stage by stage, from the tank's edge to fb |
| r_kohm, c1_pf, c2_cell_pf | AC of the lf cell alone, 1 kHz to 1 GHz | jabfwd/filterfit.py |
| vctrl_load_min_ff, vctrl_load_max_ff | AC of vctrl with bias, ldo, vco (band 8) with its coil, wincmp and cp (enabled, switches off) at 0.22, 0.52 and 0.88 V | Im(Y)/ω at 1 MHz |

c2_pf is the cell's C2 plus the largest load. fc_mhz is the crossover with the near-lock gain (gain_lock_ua) at
the geometric mean of kvco_min and kvco_max. pm_low_kvco_deg and pm_high_kvco_deg are the margins at the two ends
of that range, with the half-period delay at 240 MHz and the divider chain's delay, and pm_deg is the lesser. The
random jitter's transfers take the near-lock gain as well.

The phase step starts the model at the lock voltage of the band nearest vmid for 250 MHz (8 GHz), runs 120
reference cycles, then advances ref by 50 ps and runs 150 more. The error of each cycle (fb minus ref) is written to
phase_step.txt in the run folder, for the comparison with the transistor loop. step_settle_ns is the time from the
step until the error stays within 1 ps of its final value. The 1 ps step leaves the same order of scatter
in the static offset (at tt 0.49 ps before the step and -0.47 ps after it). The bench fails if the model was not settled before
the step, if the step does not show as fb lagging, or if the error never settles.

The cold start runs from reset release at 200 ns to the lock flag at 240 MHz, band search included, with link_idle
high. The ramp run locks at 27 °C and, from 22 µs, ramps the temp node 27 → 125 °C in 5 µs, to -40 °C in 8 µs
and back to 27 °C in 4 µs. The loop's time constant is about 100 ns, so the ramp is slow for the loop, and the
logic's lock windows (about 0.6 µs) see each temperature for several windows. drift_vmin_v and drift_vmax_v are
read on vctrl at the run's own time points, because the pump's pulses carry vctrl a few mV beyond the C1 node (about
5 mV at fast in the 125 to -40 °C leg), and that is what the window comparators see. At the typical corner one run
gives both.

The reference spur is taken at the lock voltage of the drift band and at the tracking window's two ends (0.22 and
0.88 × 2 vref), where the pump's kick is largest, and spur_dbc is the largest of the three (spur_lock_dbc,
spur_low_dbc and spur_high_dbc beside it).

The fit's sweeps were tried from one shared tank start (band 0 at 0.18 V, kept 0.5 ns before the first hold,
each sweep switching to its first band there) and not kept. At tt a band read first after the switch read up to
3.4 MHz below its reading from a start of its own, at the bottom of its rising ramp (bands 8 and 9, a design run on
the cells of c9f1db1), and the fit moved little (fc 5.1023 to 5.1051 MHz, pm 47.21 to 47.20 deg). At slow in CI's
run AC (95382b6) the law missed its sweeps by 0.217 % where it had missed by 0.034 %, kvco_min fell from 257.6 to
208.7 MHz/V, the loop bench's fit chose band 4 in place of band 3, and the held curve's lock voltage (0.425 V) fell
below the held levels, which stopped the loop bench. Each sweep keeps its own start.

The ripple run through the oscillator and the kick run go on from one start of the
oscillator at the lock voltage, kept 3 ns before the ripple and the first kick, since the ripple run reads 17 tank
edges before it; each deck holds the other's source at rest. In CI's run AC, vreg rose from 0.9726 to 0.9847 V and the tank's swing fell from 1.667 to 1.516 V pk-pk over 77
to 100 ns at fast, which was taken for a start not yet settled. It was the snapshot: the runs went on from 77 ns,
and ngspice's snload runs the circuit at 27 C whatever its .temp (CI notes, Run AG). Away from 27 C the two runs
are now whole, each to its own end; the kick run had run to the ripple run's end, 4.6 ns on 120 ns, until b658f3b. The whole ripple run at fast with the start-up servo (`JABFWD_MODEL=noise signoff sim
signoff/jabfwd.toml model --corner fast` on b1de30c, build/vC_model) holds vreg at 0.9793 V and the swing at 1.522
to 1.524 V pk-pk in the 2 ns spans from 20, 40, 60, 70 and 77 ns, before the ripple. The shared start still runs 80 ns
(RIPPLE_START); the runs have not been made from 25 ns.
At tt with the servo (design run build/vS_model on the change, not kept) dj_ps read 0.3707 ps and
dj_all_ps 1.5935 ps against 0.3170 and 1.5303 in run AA, and rj_ps 0.5266 against 0.5198. The paths moved by
1 to 2 % (dj_supply_ps 0.2740 against 0.2695, dj_fb_ps 0.2757 against 0.2714, dj_vctrl_ps 1.2241 against
1.2135) and the driver's from 0.0354 to 0.0511 ps; dj_ps, which adds the paths with their phases, moved by 17 %.
At fast on b1de30c, with whole ripple and kick runs, dj_all_ps read 1.1026, dj_ps 0.4621 and rj_ps 0.4940 ps.

## Not modelled yet

- Noise and supply ripple inside the model deck itself. spur_dbc, dj_ps and rj_ps are measured on the blocks and
  carried through the loop's fitted transfers instead.
- The window comparators' measured thresholds and hysteresis; the plan's thresholds are used.
- The oscillator's dynamic gain (vctrl modulated from 1 to 25 MHz through the bias network); the fit is static.
- The divider chain's delay in the deck; it is counted in pm_deg only. The detector's own delays are inside the
  net charge table, while the model's flip-flops keep their stated delays.
- The pump's start after cp_en rises; the net charge table is taken in steady operation.
- The startup of the ldo and oscillator; vco_en and ldo_en are not used, and the oscillator runs from the start.
- Temperature in the filter's devices, which stay at the corner's temperature during the ramp.

## Results

### One model, at the near-lock gain

The model bench's fit and step parts at tt on commit 7f788e5 (`JABFWD_MODEL_JOBS=1 JABFWD_MODEL=step signoff sim
signoff/jabfwd.toml model --corner tt`) measured cells that still have the detector, pump and filter of CI's run
F. That run placed the settled correction about the corrected lock voltage rather than the one it was fitted
about (mended in 7b3cab2), which moves the model's frequency by 0.03 % and none of the figures below beyond their
last digit but the step's.

| figure | tt |
|---|---|
| gain_lock_ua, gain_large_ua, icp_ua | 615.9, 263.6, 206.7 |
| kick_fc | -0.74 |
| chain_delay_ps | 625.6 |
| kvco_min_mhz_v, kvco_max_mhz_v | 338.3, 580.8 |
| r_kohm, c1_pf, c2_pf | 13.02, 7.68, 0.958 |
| fc_mhz | 12.11 |
| pm_deg (pm_low_kvco_deg, pm_high_kvco_deg) | 24.2 (36.4, 24.2) |
| settled_band, settled_k0_pct, settled_k1_pct_v | 7, 0.212, 1.00 |
| step_vlock_v, step_offset_ps, step_settle_ns | 0.535, 1.44, 202.0 |
| lock_us, lock_band | 16.68, 0 |
| cpu_s | 1872 |

The model now has the loop's gain in lock, 616 uA where the current table gave 207 uA, so the crossover moves from
5.19 MHz (model bench alone at tt on 7f4bfb0) to 12.1 MHz and the margin falls from 47.0 to 24.2°, with the chain's 626 ps taking 2.7° of it at the high
end. This is the fault of design review M1 in loop_bandwidth and phase_margin (the filter was designed for the
current table), and these two rows fail until the detector and pump are linear through lock and the filter is
centred on the near-lock gain. The held frequencies of band 7 stand 17 MHz (0.21 %) above the tank law fitted to
the osc bench's two-way ramps, so the model's lock voltage moves from 0.565 to 0.535 V with the correction. The
cold start at 240 MHz searched bands 8, 4, 2, 1 and 0 and locked in band 0 at 0.475 V, which the fitted law
places at 7.68 GHz.

The drift and noise parts at tt on 32bb765 (`JABFWD_MODEL_JOBS=1 JABFWD_MODEL="drift noise" signoff sim
signoff/jabfwd.toml model --corner tt`) fitted tc1 -108.3 ppm/°C and tc2 -0.414 ppm/°C² on band 0 at 0.500 V (the band nearest vmid at 240 MHz), and
the ramp on the net-charge pump held vctrl within 0.399 to 0.700 V on its raw time points, with no band step and no
loss of lock. The same run's spur parts gave -60.9 dBc at the drift band's lock voltage (0.500 V), -63.8 dBc at
0.22 V and -58.9 dBc at 0.88 V, so spur_dbc is -58.9 dBc, taken at the window's top where the pump's kick is
largest. rj_ps is 0.23 ps. dj_ps is 3.38 ps (2.20 on 7f4bfb0 with the 207 uA current table), 3.04 ps of it from
the fb path: at the near-lock gain the loop's crossover stands at 12 MHz, so more of the CMOS dividers' 4.3 ps of
open-loop ripple at 25 MHz reaches the output.

### Before the corners

The runs below were made with `signoff sim signoff/jabfwd.toml model --corner C --out build/model/C` on the
schematic netlists of main at commit 3267498, so with the oscillator before its Kvco rework (R3), the pump
before its vref reference and the lf cell of the first loop. They are the model of those blocks, not of the
designs being reworked.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| fc_mhz | 2.13 | 2.24 | 2.14 | 4 to 6 at tt |
| pm_deg (lesser end) | 19.4 | 24.8 | 15.9 | ≥ 45 |
| pm_low_kvco_deg | 19.4 | 24.8 | 15.9 | |
| pm_high_kvco_deg | 38.4 | 38.0 | 38.8 | |
| kvco_min_mhz_v | 15.2 | 17.9 | 14.3 | |
| kvco_max_mhz_v | 704.8 | 618.4 | 762.2 | |
| icp_ua | 207.1 | 205.2 | 214.2 | |
| r_kohm | 18.32 | 20.51 | 16.35 | |
| c1_pf | 5.50 | 6.05 | 4.95 | |
| c2_pf (cell and largest load) | 0.706 | 0.704 | 0.716 | |
| vctrl load over 0.22-0.88 V (fF) | 370 to 622 | 394 to 613 | 380 to 640 | |
| tuning_fit_miss_pct | 0.084 | 0.065 | 0.211 | ≤ 0.3 (fit) |
| step_band, step_vlock_v | 10, 0.546 | 10, 0.570 | 11, 0.532 | |
| step_settle_ns (to 1 ps) | 250.0 | 326.0 | 202.0 | |
| lock_us at 240 MHz | 16.63 | 16.64 | 16.69 | ≤ 25 |
| lock_band | 5 | 5 | 5 | |
| temp_tc1_ppm_c, temp_tc2_ppm_c2 | -17.2, -0.171 | not run | 86.5, -0.834 | |
| drift_vmin_v | 0.507 | not run | 0.388 | ≥ 0.2 |
| drift_vmax_v | 0.570 | not run | 1.256 | ≤ 0.9 |
| drift_band_steps | 0 | not run | 1 | 0 |
| drift_lock_losses | 0 | not run | 0 | 0 |
| cpu_s | 926 | 592 | 1117 | |

The margin is lost at the low end of the gain range. The oscillator stops tuning above about 0.62 V (14 to
18 MHz/V there, design review R3), so the crossover at the geometric-mean gain is about 2.1 MHz and the margin at 15 MHz/V is under
20°. At the high end (705 to 762 MHz/V) the margin is 38 to 39°, below 45° as well, because the loaded C2
(0.71 pF, of which 0.37 to 0.64 pF is the vco, wincmp and cp load) is large against C1. Both ends need the
reworked oscillator (Kvco 300 to 600 MHz/V) and a filter set again from it.

At tt the phase step from the lock of band 10 at 0.546 V (486 MHz/V between 0.54 and 0.56 V in the sweep) overshoots to -13.0 ps,
about a quarter of the step, 64 ns after it, and settles to 1 ps in 250 ns (phase_step.txt of the run). The
cold start tried bands 8, 4, 6 and 5 in its search (band code changes at 0.21, 4.74, 7.11 and 9.48 µs of
drift.txt) and locked in band 5. During the ramp at tt vctrl stays within 0.51 to 0.57 V, because the band's drift at its lock voltage is
small at typical. The slow corner's ramp was not run: the oscillator does not start at ss and -40 °C (design review R4), so the
temperature law there could not be measured, and the four drift rows have no value at slow.

At slow and fast the step overshoots to -13.7 and -14.3 ps and settles in 326 and 202 ns. At fast the cold start
(at -40 °C) locks in band 5 at 16.69 µs. The ramp at fast, locked at 27 °C in band 5, drives the C1 node above
0.9 V from 26.8 to 27.6 µs of drift.txt (about 120 °C, through 125 °C and back to about 112 °C), up to 1.256 V.
The fitted law loses 0.8 % of frequency at 125 °C (tc2 is large), so the band can no longer reach the target, as
design review R8 found on the osc bench. The tracker steps to band 6 at 27.49 µs, the C1 node reaches its lowest,
0.388 V, near 13 °C on the way back, and the lock flag holds throughout. The temperature law is one
factor fitted on one band at one vctrl, so these drift figures are an estimate of the shape of the problem more
than of its size.

Each corner takes 10 to 19 minutes of CPU (cpu_s), of which the osc sweep of seven bands is under 5 minutes, the
phase step about 1.5 and the cold start and ramp the rest.

## Bench time in CI

In CI's run of 929fc76 the model bench at fast ran out of its 45-minute time-out during its ripple and noise
runs, because it was started late and shared the machine with every loop run. Its figures printed before then
(margin, lock time, drift) were not taken. The time-out is now 90 minutes, about twice the 42 minutes the slow
corner took in that run.

## Failure met: a cold start without lock stopped the bench

The cold start at fast in CI's run of efccaaf never locked (vco notes), and the bench stopped on the missing rise
of lock, which voided every model figure of that corner although the spur, jitter and margin runs had ended. The
cold start at the corner's temperature now returns no lock time in that case, and the bench prints
lock_found = 0 and leaves lock_us unmeasured, so lock_time fails alone. The ramp from 27 °C still needs a lock and
stops the bench without one.

## Spur and ripple runs cut to what they read

The spur's three levels, and the two ripple runs, simulated time that no figure read. Three changes remove it,
and each keeps its figure's definition:

- The lock offset at each level came from five phase runs (-5, 0, 5, 10 and 20 ps) and their piecewise-linear zero,
  which only the two neighbours that bracket the zero decide. The search now runs one pair of neighbours first
  (-5 and 0 ps at the lock level, where the pulse width is read at zero phase, 5 and 10 ps at the window's ends)
  and then one more point at a time until the charge changes sign (jabfwd/noise.py, bracketed_zero). The charge
  must still rise with phase over every point run, and a zero beyond the grid still stops the bench.
- The spur run took the pfdcp bench's 40 cycles, of which the DFT reads the last sixteen. It now runs 24, the
  eight that the filter needs from its initial condition and the two windows, and the read (spur_ripple) is the
  pfdcp bench's with the count of cycles as a parameter. Over the longer run vctrl drifts on, because the offset
  nulls the charge with out held rather than on the filter, and the component at fref grows with it, so the
  shorter run reads it nearer the level it is taken at.
- The ripple runs stopped 4 ns after the last edge they read, and now stop 1 ns after it.

The runs below are `JABFWD_MODEL=noise signoff sim signoff/jabfwd.toml model`, before on b918912 and after on
e49b2c1, whose lock level still started at 0 ps. The start at -5 ps (79cf31f) was run at tt from the after run's
cache, where it made no run and printed every figure equal, and at slow and fast its phase runs are among those
made there. At slow and fast the before and after runs went side by side on one run cache, so each phase run
counts once, in whichever made it. The phase runs below are those the search on 79cf31f needs.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| spur_lock_offset_ps | -0.630 | equal | -0.555 | equal | 1.282 | equal |
| spur_low_offset_ps | 6.782 | equal | 1.446 | equal | 9.389 | equal |
| spur_high_offset_ps | 11.268 | equal | 17.268 | equal | 5.081 | equal |
| spur_lock_dbc | -59.241 | -59.251 | -59.107 | -59.100 | -62.193 | -62.233 |
| spur_low_dbc | -63.564 | -63.572 | -61.642 | -61.669 | -66.152 | -66.186 |
| spur_high_dbc | -56.964 | -56.976 | -55.568 | -55.648 | -58.243 | -58.207 |
| spur_dbc | -56.964 | -56.976 | -55.568 | -55.648 | -58.243 | -58.207 |
| dj_ps | 0.8550 | equal | 0.7010 | equal | 0.9903 | equal |
| rj_ps | 0.5374 | equal | 0.5642 | equal | 0.5454 | equal |
| phase runs of the three levels | 15 | 7 | 15 | 8 | 15 | 7 |
| spur runs' time points (three levels) | 104,172 | 62,764 | 104,675 | 63,085 | 104,091 | 62,715 |
| ripple runs' time points (fb and osc) | 40,296 | 38,484 | 40,295 | 38,483 | 40,300 | 38,488 |

spur_dbc moves by -0.012, -0.080 and +0.037 dB at tt, slow and fast. It moves most at slow, where the top of the
window has the largest offset and the fastest drift. Beside the spur's own figures (the component at fref and the
peak-to-peak on vctrl), every figure of the noise part printed equal. The CPU of these runs is in the CI notes.

## Failure met: a lock offset below the phase grid

On the extracted pfd and cp the lock level's offset at slow moved from -0.56 ps to below the grid's lowest point:
the net charge was 0.30 fC at -5 ps and 1.14 fC at 0 ps, so the search found no zero and the bench stopped, which
voided the nine model rows at slow in CI's run Q (`bash .ci/run` of 6732b71). The grid now runs from -20 to 20 ps
(-20, -10, -5, 0, 5, 10 and 20 ps), with the same starting pairs, and the search runs a lower point only where the
charge is still above zero. `make model CORNER=slow` on 7666e98 found -6.82 ps and met every model row. With run Q's
9.76 and 10.05 ps at tt and fast, the lock level's offsets on the present cells are 9.8, -6.8 and 10.0 ps, and the
window's ends lie from 8.0 to 18.9 ps. CI's run R (83c6718, with a driver since withdrawn, whose tank load moved
the lock voltages) gave -0.11, -6.03 and 7.78 ps at the lock level.
