# jabfwd

jabfwd is an 8 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 (sg13_lv devices, 1.2 V ±5 %,
-40 to 125 °C). It makes the forwarded clock of a die-to-die link from a 240 to 250 MHz reference, dividing by 32,
with a 5 MHz loop. Its detector has no dead zone and its pump keeps up and down currents matched from 0.2 to
0.9 V, so one capacitor band holds lock across the temperature range. It carries its own regulators, one for the
oscillator and one for the reference and feedback paths.

```
 ref ──► refbuf ─┬─► pfd ──up,dn──► cp ──► lf ──── vctrl ────┬──► vco ◄──► coil
 240-250 MHz     │    ▲                                      │     │  7.68-8.0 GHz
                 │    │ fb                          wincmp ◄─┘     ├──► drv ──► outp, outn
                 │    │                             hi, lo         │          100 Ω diff, 250 fF a side
                 │  div4 ◄ tspc2 ◄ cml2cmos ◄ cmldiv2 ◄ cmldiv2 ◄──┘
                 │    └──► div4 ──► fb4 ──────────────┐
                 └──────► div4 ──► clk (ref/4) ──► logic ──► band[3:0], enables, lock, flag
 vref 0.5 V ──► ldo ──► vreg 1.0 V (vco, comparator ladder)
            └─► ldo ──► vregd 1.0 V (refbuf, cml2cmos, tspc2, div4)   bias ──► every analog block
```

## Getting started

On a fresh machine with the tools listed under Tools, two commands do all the set-up and the main job:

```
bash .ci/run           # installs what is missing, builds the netlists, runs make test (pytest, then signoff run)
make loop CORNER=tt    # the whole transistor loop at typical, started near lock with a phase error
```

`make test` is the test command that CI calls. The verdict is the last line that `signoff run` prints, and only
SIGNOFF PASS is signed off.

Other targets: `make corners` (the whole transistor loop at tt, slow and fast), `make model CORNER=ss`, `make noise`,
`make drift`, `make layout`, `make lvs`, `make flow` (the logic placed and routed), `make sweeps` (the longer runs
outside CI, recorded in doc/sweeps.md) and `make datasheet` (doc/datasheet.md from the last `make test`).

## Results

Each figure names its run. Figures marked schematic come from transistor-level xschem cells with junction areas
and estimated wire loads, with the detector and the pump as their Magic layouts extracted (capacitance only), and
figures marked model from the behavioural model fitted to those cells at the same corner. Run R is `bash .ci/run`
of commit 83c6718 on a clean clone with an empty HOME, which ended SIGNOFF FAIL in 4835 s on one row, cold_start
at slow and -40 °C (0.0817 V against 0.1). That run carried a driver redesign whose input loaded the tank with
about 18 fF more a side; it lowered every band by about 35 MHz and the cold start's band-0 swing. The driver was
withdrawn after the run (drv notes), and with the previous driver the start bench gives 0.1171 V there
(`signoff sim signoff/jabfwd.toml start --corner slow --at temp=-40` on 83c6718 with cells/drv.sch of 6732b71).
The present commit has not been through a whole CI run; the start, model, loop and operating benches were run on
it (ad1750f) and met every row that run R met, cold_start included (CI notes, After run R). Run Q, the same of 6732b71 (the previous driver and
regulator, the model bench's lock-offset search not yet extended), printed the oscillator rows below as runs N to
P did (7.560, 7.487 and 7.580 GHz for band 0, Kvco 339.8 to 588.6 MHz/V) and failed at slow in the model bench.
Every figure below is run R's unless marked.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 over 0.2 to 0.9 V (GHz) | ≤ 7.68 | 7.525 | 7.451 | 7.549 | osc, schematic, R |
| highest frequency, band 15 over 0.2 to 0.9 V (GHz) | ≥ 8.0 | 8.560 | 8.557 | 8.481 | osc, schematic, R |
| least band overlap (% of a step) | ≥ 20 | 386 | 323 | 464 | osc, schematic, R |
| least Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≥ 300 | 337.4 | 326.0 | 346.0 | osc, schematic, R |
| largest Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≤ 600 | 592.4 | 580.0 | 579.5 | osc, schematic, R |
| least band step (%, project row) | ≥ 0.1 | 0.49 | 0.54 | 0.43 | osc, schematic, R |
| start, least swing 40 ns after the tank start at -40 / 125 °C (V, project row) | ≥ 0.1 | 0.369 / 0.455 | 0.082 (failed; 0.117 with the present driver) / 0.374 | 0.449 / 0.496 | start, schematic, R |
| start at ss, -40 °C, vdd 1.14 V, vref 0.49 V (V, project row) | ≥ 0.1 | | 0.0009 (pending) | | start, schematic, R |
| divide count at ss, -40 °C, vdd 1.14 V, vref 0.49 V (project row) | 32 | | 32 | | divchain, schematic, R |
| largest Kvco at ss, 27 °C, vdd 1.26 V (MHz/V, project row) | ≤ 600 | | 704.8 (pending) | | osc_ends, schematic, R |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | 2.86 | 3.81 | 2.60 | pump, extracted cp, R |
| pump mismatch, mean ± 3 sigma at 0.2 / 0.55 / 0.9 V at tt (%, project rows) | within ±3.75 | -3.79 (pending) / -2.62 / 3.18 | | | pump, extracted cp, R |
| pump alone, worst of 30 seeded samples (%) | ≤ 5 | | 5.21 (pending) | | cp_alone, extracted, R |
| detector alone, dead-zone gain ratio | ≥ 0.8 | 1.016 | 0.967 | 1.084 | pfd_alone, extracted, Q |
| dead-zone gain ratio | ≥ 0.8 | 1.125 | 1.054 | 1.172 | pfdcp, extracted pfd and cp, R |
| net-charge gain within ±10 ps over its gain from 50 to 100 ps (project row) | ≤ 1.25 | 1.131 | 1.058 | 1.185 | pfdcp, extracted pfd and cp, R |
| net charge kick a cycle, worst of 0.2, 0.55 and 0.9 V (fC) | ≤ 10 (plan) | -3.04 | -3.79 | -2.72 | pfdcp, extracted pfd and cp, R |
| near-lock gain (µA) | | 199.5 | 166.1 | 236.6 | pfdcp, extracted pfd and cp, R |
| crossover at the centre Kvco and the near-lock gain (MHz) | 4 to 6 at tt | 4.96 | 4.48 | 5.33 | model, R |
| phase margin, lesser end of the Kvco range, chain delay counted (deg) | ≥ 45 | 50.1 | 50.4 | 49.7 | model, R |
| reference spur, worst of lock and the window's ends (dBc) | ≤ -42 | -60.1 | -59.8 | -60.8 | model, R |
| random jitter, 100 kHz to 100 MHz, an estimate (ps rms) | ≤ 1.5 | 0.48 | 0.52 | 0.47 | model, R |
| deterministic jitter, 20 mV at 25 MHz on vdd (ps pk-pk) | ≤ 1.5 | 0.63 | 0.62 | 0.68 | model, R |
| lock time at 240 MHz, band search included (µs) | ≤ 25 | 16.63 | 16.64 | 16.68 | model, R |
| lowest / highest vctrl over 27 → 125 → -40 → 27 °C (V) | ≥ 0.2 / ≤ 0.9 | 0.454 / 0.739 | 0.580 / 0.731 | 0.392 / 0.730 | model, R |
| band steps / lock losses during that ramp | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, R |
| loop locked (1 = yes) | 1 | 1 | 1 (240 MHz) | 1 | loop settling run, schematic, R |
| static phase error in lock, fb after ref (ps) | | -3.97 | -18.27 | -6.15 | loop settling run, schematic, R |
| first correction against the phase error (1 = yes) | 1 | 1 | 1 | 1 | loop step run, schematic, R |
| oscillator cycles in the fb cycle farthest from 32 | 32 | 32 | 32 | 32 | loop step run, schematic, R |
| power of the loop, driver and its load included (mW) | ≤ 48 at tt | 26.5 | 23.4 | 29.1 | loop step run, schematic, R |
| step run's oscillator offset from the held curve, largest (MHz, project row) | ≤ 1 | 2.38 (pending) | 1.69 (pending) | 0.97 | loop step run, schematic, R |
| largest gap of the model's step response from the transistors' (% of the step) | ≤ 20 | 39.2 (pending) | 48.7 (pending) | 43.5 (pending) | loop step run and model, R |
| the same model against the settling run's first 30 cycles (%) | | 15.1 | 6.0 | 15.3 | loop settling run and model, R |
| bands whose whole-top operating point converges (project row) | 16 | 16 | 16 | 16 | operating, schematic, R |
| regulator: rejection of vdd at 25 MHz with 10 mA (dB, project rows) | ≥ 20 at tt, ≥ 10 at slow on 1.13 V | 31.3 | 19.2 on 1.13 V | | ldo, schematic, R |
| regulator: vdss of the pass device at 100 mV of headroom, 10 mA (mV, project row) | ≤ 100 | 133.6 (pending) | 160.4 (pending) | 116.2 (pending) | ldo, schematic, R |
| regulator: quiescent power / dip for a 3 to 6 mA step / least phase margin (mW / mV / deg, project rows) | ≤ 0.6 / ≤ 40 / ≥ 45 | 0.455 / 24.0 / 54.5 | 0.417 / 31.6 / 68.6 | 0.522 / 19.8 / 48.6 | ldo, schematic, R |
| logic bench failures / cases / calibration failure caught | 0 / ≥ 6 / 1 | 0 / 31 / 1 | | | logic, model with stated values, R |
| unknown logic outputs after reset | 0 | 0 | | | reset, Icarus, R |
| the logic placed and routed: setup / hold slack at slow and fast, 5 % derate (ns) | ≥ 0 | 6.52 / 0.24 at slow, 7.43 / 0.10 at fast | | | flow, ORFS on ihp-sg13g2, R |
| the logic placed and routed: DRC / antenna violations | 0 / 0 | 0 / 0 | | | flow, R |

The oscillator's PMOS pair takes its gates from the opposite drains through 4.5 pF of cap_cmim, biased from a
PMOS replica whose source sits at 0.82 vreg, so vtop is held there and the 5 mA tail stays saturated on each
corner's lowest vreg. The NMOS pair stays DC cross-coupled and sets the tank's common mode. The DC cross-coupled
core it replaced needed Vtn + |Vtp| and the tail inside 0.98 V, and did not start at ss, -40 °C and vdd 1.14 V
(start-up loop gain 0.77, vco notes). The coil is 0.46 nH at Q = 10. fb reaches the detector through two
sg13g2_inv_2 on vregd, as refi does, so both inputs see equal edges (divider notes).

Run R took 4835 s on 8 cores (spec check 4705 s, faults 94 s), with 32,326 s of CPU in its table. One
whole-deck loop run of `make sweeps` used one core beside it for most of that time. Runs N, O and P took 3364 to 3595 s with 25,700 to
27,700 s of CPU, before the extracted pfd and cp (whose model bench takes about 3,500 to 4,100 s a corner against
2,800 to 3,200 s), the flow (1,141 s) and the regulator's and driver's rows. CI stays inside its 120 minutes but far
from the 30 aimed at (pending, loop_run_time). The benches share one run cache in build/runcache, so a deck that two
benches run (the model's fit in the loop bench, the pfdcp bench's phase runs in the model's net charge table) is run
once. `make test` starts every bench at once, and every ngspice run waits for one of nproc slots, the loop's and the
osc bench's chains first, then the model's, with 300 s of waiting worth one class (CI notes). `make test` prints a
CPU table after `signoff run`, with the reused runs of each bench.

Run R's CPU table, as `python3 -m jabfwd.cputable build/signoff/jabfwd` printed it at the end of `make test`
(runs counts the bench's commands at that corner, 30 seeded samples or the crossings added up; critical path is
the CPU of the longest chain of ngspice runs; longest wall is the longest command's start to end, its waits for run
slots included). The pfd and cp configurations took 939 and 222 s more.

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | reused runs | parts (CPU s) |
|---|---|---|---|---|---|---|---|---|
| spec | divchain | slow | 1 | 462 | 462 | 1853 | 0 |  |
| spec | drv | fast | 1 | 298 | 298 | 455 | 0 |  |
| spec | drv | slow | 1 | 295 | 295 | 449 | 0 |  |
| spec | drv | tt | 1 | 303 | 303 | 460 | 0 |  |
| spec | flow | tt | 1 | 1141 | 1141 | 1027 | 0 |  |
| spec | ldo | fast | 1 | 22 | 22 | 428 | 0 |  |
| spec | ldo | slow | 2 | 46 | 23 | 580 | 0 |  |
| spec | ldo | tt | 1 | 24 | 24 | 876 | 0 |  |
| spec | logic | tt | 1 | 1391 | 1391 | 3086 | 0 |  |
| spec | logic_busy | tt | 1 | 20 | 20 | 28 | 3 |  |
| spec | loop | fast | 1 | 2072 | 1488 | 3514 | 19 | tuning 330, step 1292, model 2, settle 431 |
| spec | loop | slow | 1 | 2358 | 1569 | 3002 | 17 | tuning 494, step 1341, model 4, settle 498 |
| spec | loop | tt | 1 | 2334 | 1593 | 3728 | 12 | tuning 439, step 1381, model 3, settle 491 |
| spec | model | fast | 1 | 3712 | 874 | 3960 | 3 |  |
| spec | model | slow | 1 | 4084 | 1044 | 3840 | 3 |  |
| spec | model | tt | 1 | 3527 | 1020 | 3839 | 10 |  |
| spec | operating | fast | 1 | 130 | 130 | 1530 | 0 |  |
| spec | operating | slow | 1 | 160 | 160 | 1838 | 0 |  |
| spec | operating | tt | 1 | 176 | 176 | 1956 | 0 |  |
| spec | osc | fast | 1 | 1667 | 1397 | 1673 | 0 |  |
| spec | osc | slow | 1 | 1588 | 1350 | 1736 | 0 |  |
| spec | osc | tt | 1 | 1705 | 1357 | 1615 | 0 |  |
| spec | osc_ends | slow | 2 | 396 | 208 | 620 | 0 |  |
| spec | pfdcp | fast | 1 | 419 | 419 | 3872 | 12 |  |
| spec | pfdcp | slow | 1 | 451 | 451 | 3727 | 12 |  |
| spec | pfdcp | tt | 1 | 431 | 431 | 3662 | 12 |  |
| spec | pump | fast | 30 | 196 | 9 | 764 | 0 |  |
| spec | pump | slow | 30 | 158 | 7 | 79 | 0 |  |
| spec | pump | tt | 30 | 190 | 8 | 165 | 0 |  |
| spec | reset | tt | 1 | 4 | 4 | 6 | 0 |  |
| spec | start | fast | 2 | 604 | 304 | 1144 | 0 |  |
| spec | start | slow | 3 | 844 | 294 | 1327 | 0 |  |
| spec | start | tt | 2 | 579 | 297 | 1012 | 0 |  |
| fault cp_replica_finger | pump | fast | 30 | 124 | 6 | 6 | 0 |  |
| fault cp_replica_finger | pump | slow | 30 | 120 | 5 | 6 | 0 |  |
| fault cp_replica_finger | pump | tt | 30 | 121 | 6 | 6 | 0 |  |
| fault tracker_ignores_link_idle | logic_busy | tt | 1 | 174 | 174 | 88 | 0 |  |

total CPU: 32326 s
critical path: 1767 s of CPU (loop at tt, then fault tracker_ignores_link_idle (logic_busy at tt))
check walls: lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 4705 s, rebuilt 0 s, goals 0 s, faults 94 s

The filter (R 12.7 kΩ, C1 9.33 pF and 0.42 pF of its own C2 at tt) is centred on the extracted detector and pump's
net-charge gain near lock times Kvco over the three corners, for about 60° before delays. The model bench measures
that gain at each corner and takes the crossover and margin there, with the half-period sampling delay and the
divider chain's measured delay counted (lf and model notes).

The loop bench runs the split that the specification allows, because the whole transistor deck takes about an
hour of CPU a corner. It fits the same model as the model bench at the corner, whose oscillator is the tank law
corrected to frequencies held about lock once the slow nodes have settled. Its settling run has the oscillator
and divider chain as one phase model in Verilog-A that drives fb through kit inverters, fitted at the corner,
and every other block on transistors. It starts at the band's lock voltage with ref leading fb by 60 ps and runs
48 reference cycles. The step run has every block on transistors for ten reference cycles from the settled state
at the same start, and gives the count, the sign of the correction, the power and the oscillator's offset from
the held curve. The model runs the same step and is compared with the step run and with the first 30 cycles of
the settling run. The loop runs at 240 MHz at slow and 250 MHz at tt and fast. Every oscillator deck starts its
tank with tp and tn 10 mV apart about the core's balance point.

`make loop` runs the whole transistor deck with fb leading instead. On commit 83c6718 at tt (`make sweeps
SWEEPS=loop_whole_tt`, doc/sweeps.md), with the driver since withdrawn, it locked with -28.9 ps of static error,
sign 1, 32 cycles in every fb cycle and 26.66 mW, in 4,624 s of CPU; its model missed the step by 69.7 % and its
oscillator ran 2.11 MHz off the held curve. It has not been run at slow and fast on the present cells.

Rows not met yet, and the parts of the specification not built yet, are listed with their figures and reasons in
signoff/pending, which CI prints. The crossing runs of each block (slow silicon in the cold, fast silicon hot at
the low supply, and passives at the opposite side of the transistors) are in doc/crossings.md, and the design
review with the test behind each finding in doc/design_review.rst.

## Planted faults

`signoff run` applies each patch in tests/faults/ to a copy of the project, rebuilds the netlists and reruns the
row named, which must then fail. Each patch begins by saying it is a deliberate test bug.

| patch | slip | row that catches it | figure with the slip |
|---|---|---|---|
| cp_replica_finger | the pump's replica sink drawn with six fingers where it needs five | pump_mismatch | 19.0 and 22.3 % in two samples at slow (pump bench on a patched copy of 7b1d078) |
| lf_half_resistor | the filter's R drawn at half its length | loop_bandwidth | R1 24.88 µm long in place of 49.76 µm, crossover 3.35 MHz at tt by the loop's equations at the near-lock gain (not run on the model bench) |
| tracker_ignores_link_idle | the drift tracker steps the band without looking at link_idle | logic_bench | 12 failures, in drift_busy, busy_30us and lock_limit (logic bench on a patched copy of de33169) |

lf_half_resistor is planted at release runs only (`release = true`), because its row reruns the model bench,
about 1900 to 2800 s of CPU a corner, which CI's time can't hold after the corners.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| vref | in | 0.5 V reference from the die's bandgap; vreg and vregd are 2 × vref |
| ref | in | 240 to 250 MHz reference, 1.2 V CMOS |
| rst_n | in | active-low reset of the dividers |
| ldo_en, vco_en, cp_en | in | enables of the vreg regulator, the oscillator and the pump (from the logic) |
| preset | in | ties vctrl to vmid (0.52 V) while high |
| win_sel | in | 1 selects the calibration window (0.39 to 0.65 V), 0 the tracking window (0.22 to 0.88 V) |
| b0 to b3 | in | capacitor band B, 0 to 15 |
| clk, fb4 | out | ref/4 and fb/4 for the logic, level shifted from vregd to 1.2 V |
| hi, lo | out | vctrl above or below the selected window |
| vctrl | out | control voltage, for test |
| outp, outn | out | forwarded clock, CML into 100 Ω differential |

The logic, jabfwd_ctrl in rtl/, has the ports of the plan's Logic section, listed with its register map in
doc/notes/logic.md. It is not yet placed above the analog top in one netlist. Its bench (benches/logic.py)
closes its loops around the model through d_cosim.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the PDK's OSDI models | every bench |
| xschem | netlists the leaf schematics in cells/ |
| Python 3.11 with numpy, scipy, pytest and matplotlib | bench scripts, measurements and fits (the jabfwd package), tests and plots |
| Icarus Verilog, Yosys (read_slang) and Verilator | the logic's reset test, its synthesis check and its cosimulation build |
| OpenVAF | compiles the model's Verilog-A oscillator |
| Magic and netgen | draw the detector and the pump from their scripts in layout/ (`make layout`); signoff extracts and matches them |
| OpenROAD-flow-scripts ($FLOW_HOME) with OpenROAD | place and route the logic on ihp-sg13g2 (`make flow`, the flow bench) |
| KLayout's Python module ($PYTHON_EXE) | the layout pictures in doc/ |
| `signoff` | the project's sign-off command. It runs the benches at the corners and judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf xschem schematics |
| layout/ | Magic scripts of the drawn blocks (pfd, cp) |
| spice/ | divchain, the coil model and the jabfwd top |
| rtl/ | the logic, jabfwd_ctrl, with its cosimulation wrapper and testbenches |
| flow/ | the logic's OpenROAD flow: script, configuration and constraints |
| model/ | the behavioural model (Verilog-A oscillator and deck) and the stand-ins of the loop's settling run |
| benches/ | bench scripts and design decks |
| jabfwd/ | Python package of measurements and the loop-filter calculation |
| tests/ | pytest, with cases/ and the planted faults in faults/ |
| signoff/ | configuration, the copy of the locked limits, and pending |
| doc/ | datasheet (generated), design review table, crossing runs, recorded sweeps, design notes and plots |
