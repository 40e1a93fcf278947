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

## Results

Each figure names its run. Figures marked schematic come from transistor-level xschem cells with junction areas
and estimated wire loads (no block is drawn yet), and figures marked model from the behavioural model fitted to
those cells at the same corner. Run N is `bash .ci/run` of commit 83ac414 on a clean clone with an empty HOME, which ended SIGNOFF OPEN (every
failure on the pending list) in 3364 s. Every figure below is as run N printed it. Run O, the same of 438e2fc
(run N's commit with this document's figures, the pfdcp and logic time-outs and a test), printed every figure alike
in 3495 s, and run P, the same of 74b2ac1 (the run slots' queue file removed under its lock), in 3595 s. Runs K (8a8c0a6) and L (f31fa48)
printed the same figures, except the operating points at slow, where run K's SPARSE solve lost band 4 and the
operating bench now takes KLU first.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 over 0.2 to 0.9 V (GHz) | ≤ 7.68 | 7.560 | 7.487 | 7.580 | osc, schematic, N |
| highest frequency, band 15 over 0.2 to 0.9 V (GHz) | ≥ 8.0 | 8.598 | 8.599 | 8.516 | osc, schematic, N |
| least band overlap (% of a step) | ≥ 20 | 385 | 322 | 463 | osc, schematic, N |
| least Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≥ 300 | 339.8 | 319.9 | 343.0 | osc, schematic, N |
| largest Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≤ 600 | 588.6 | 573.4 | 575.8 | osc, schematic, N |
| least band step (%, project row) | ≥ 0.1 | 0.50 | 0.55 | 0.44 | osc, schematic, N |
| start, least swing 40 ns after the tank start at -40 / 125 °C (V, project row) | ≥ 0.1 | 0.373 / 0.460 | 0.122 / 0.380 | 0.453 / 0.501 | start, schematic, N |
| start at ss, -40 °C, vdd 1.14 V, vref 0.49 V (V, project row) | ≥ 0.1 | | 0.0009 (pending) | | start, schematic, N |
| divide count at ss, -40 °C, vdd 1.14 V, vref 0.49 V (project row) | 32 | | 32 | | divchain, schematic, N |
| largest Kvco at ss, 27 °C, vdd 1.26 V (MHz/V, project row) | ≤ 600 | | 708.8 (pending) | | osc_ends, schematic, N |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | 2.74 | 3.98 | 2.81 | pump, schematic, N |
| dead-zone gain ratio | ≥ 0.8 | 1.116 | 1.092 | 1.138 | pfdcp, schematic, N |
| net-charge gain within ±10 ps over its gain from 50 to 100 ps (project row) | ≤ 1.25 | 1.139 | 1.103 | 1.181 | pfdcp, schematic, N |
| net charge kick a cycle, worst of 0.2, 0.55 and 0.9 V (fC) | ≤ 10 (plan) | -1.89 | -2.73 | -1.28 | pfdcp, schematic, N |
| near-lock gain (µA) | | 240.7 | 209.8 | 276.3 | pfdcp, schematic, N |
| crossover at the centre Kvco and the near-lock gain (MHz) | 4 to 6 at tt | 4.98 | 4.61 | 5.17 | model, N |
| phase margin, lesser end of the Kvco range, chain delay counted (deg) | ≥ 45 | 51.0 | 50.6 | 51.1 | model, N |
| reference spur, worst of lock and the window's ends (dBc) | ≤ -42 | -56.5 | -54.9 | -58.0 | model, N |
| random jitter, 100 kHz to 100 MHz, an estimate (ps rms) | ≤ 1.5 | 0.44 | 0.46 | 0.46 | model, N |
| deterministic jitter, 20 mV at 25 MHz on vdd (ps pk-pk) | ≤ 1.5 | 1.04 | 0.80 | 1.16 | model, N |
| lock time at 240 MHz, band search included (µs) | ≤ 25 | 16.63 | 16.69 | 16.63 | model, N |
| lowest / highest vctrl over 27 → 125 → -40 → 27 °C (V) | ≥ 0.2 / ≤ 0.9 | 0.414 / 0.659 | 0.518 / 0.658 | 0.398 / 0.757 | model, N |
| band steps / lock losses during that ramp | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, N |
| loop locked (1 = yes) | 1 | 1 | 1 (240 MHz) | 1 | loop settling run, schematic, N |
| static phase error in lock, fb after ref (ps) | | -13.14 | -10.32 | -13.81 | loop settling run, schematic, N |
| first correction against the phase error (1 = yes) | 1 | 1 | 1 | 1 | loop step run, schematic, N |
| oscillator cycles in the fb cycle farthest from 32 | 32 | 32 | 32 | 32 | loop step run, schematic, N |
| power of the loop, driver and its load included (mW) | ≤ 48 at tt | 26.8 | 23.9 | 30.3 | loop step run, schematic, N |
| step run's oscillator offset from the held curve, largest (MHz, project row) | ≤ 1 | 1.66 (pending) | 1.80 (pending) | 1.04 (pending) | loop step run, schematic, N |
| largest gap of the model's step response from the transistors' (% of the step) | ≤ 20 | 29.3 (pending) | 15.1 | 23.5 (pending) | loop step run and model, N |
| the same model against the settling run's first 30 cycles (%) | | 11.8 | 7.5 | 13.4 | loop settling run and model, N |
| bands whose whole-top operating point converges (project row) | 16 | 16 | 16 | 16 | operating, schematic, N |
| logic bench failures / cases / calibration failure caught | 0 / ≥ 6 / 1 | 0 / 31 / 1 | | | logic, model with stated values, N |
| unknown logic outputs after reset | 0 | 0 | | | reset, Icarus, N |
| flow rows (the logic placed and routed) | | pending | | | not built |

The tank carries a small fixed capacitance (a 3 µm cap_cmim from tp and from tn to vss), which lowered every band
by 30 to 50 MHz so that 7.68 GHz lies inside the calibration window at every corner: in band 0 at 0.481 V at tt
and at 0.442 V at fast, and in band 1 at 0.561 V or band 2 at 0.453 V at slow (osc bench on 9408c36, vco notes). Before it, the cold
start at 240 MHz ended in cal_fail at fast.

Run N took 3364 s on 8 cores (spec check 3086 s, faults 247 s), inside the 60 minutes that CI must hold, against
4291 s for run L and 5260 s for run I; its CPU table sums 25,721 s with the faults. Run O took 3495 s (spec check
3236 s, 26,666 s of CPU) and run P 3595 s (spec check 3369 s, 27,686 s of CPU), so the same commands vary by about
8 % in CPU from run to run and CI holds the hour on this machine with no margin to speak of. The benches share one run cache
in build/runcache, so a deck that two benches run (the model's fit in the loop bench, the pfdcp bench's phase runs
in the model's net charge table) is run once. `make test` starts every bench at once, and every ngspice run waits
for one of nproc slots, the loop's and the osc bench's chains first, then the model's, with 300 s of waiting worth
one class, so the load stays at 8 on 8 cores and the spec check ended within about 3 % of its CPU over 8. At 1.5
runs a core (run M, 3733 s) the runs took about 5 % more CPU in all. The model bench (about 2,900 s of CPU a corner)
and the osc bench's sixteen-band run (about 1,200 s a corner in one chain) hold most of what is left (CI notes).
`make test` prints a CPU table after `signoff run`, with the reused runs of each bench.

Run N's CPU table, as `python3 -m jabfwd.cputable build/signoff/jabfwd` printed it at the end of `make test`
(runs counts the bench's commands at that corner, 30 seeded samples or the crossings added up; critical path is
the CPU of the longest chain of ngspice runs; longest wall is the longest command's start to end, its waits for run
slots included):

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | reused runs | parts (CPU s) |
|---|---|---|---|---|---|---|---|---|
| spec | divchain | slow | 1 | 388 | 388 | 1214 | 0 |  |
| spec | logic | tt | 1 | 1218 | 1218 | 2223 | 0 |  |
| spec | loop | fast | 1 | 2004 | 1327 | 2273 | 8 | tuning 548, step 1112, model 5, settle 323 |
| spec | loop | slow | 1 | 1996 | 1172 | 2261 | 9 | tuning 607, step 959, model 4, settle 411 |
| spec | loop | tt | 1 | 1618 | 1118 | 2516 | 12 | tuning 224, step 1057, model 3, settle 318 |
| spec | model | fast | 1 | 2770 | 785 | 2702 | 14 |  |
| spec | model | slow | 1 | 3164 | 999 | 2704 | 11 |  |
| spec | model | tt | 1 | 2884 | 911 | 2754 | 10 |  |
| spec | operating | fast | 1 | 155 | 155 | 902 | 0 |  |
| spec | operating | slow | 1 | 99 | 99 | 942 | 0 |  |
| spec | operating | tt | 1 | 149 | 149 | 1116 | 0 |  |
| spec | osc | fast | 1 | 1566 | 1270 | 1302 | 0 |  |
| spec | osc | slow | 1 | 1415 | 1181 | 1338 | 0 |  |
| spec | osc | tt | 1 | 1608 | 1193 | 1220 | 0 |  |
| spec | osc_ends | slow | 2 | 289 | 146 | 278 | 0 |  |
| spec | pfdcp | fast | 1 | 210 | 210 | 2789 | 12 |  |
| spec | pfdcp | slow | 1 | 230 | 230 | 2784 | 12 |  |
| spec | pfdcp | tt | 1 | 219 | 219 | 2801 | 12 |  |
| spec | pump | fast | 30 | 77 | 5 | 555 | 0 |  |
| spec | pump | slow | 30 | 70 | 3 | 17 | 0 |  |
| spec | pump | tt | 30 | 97 | 4 | 149 | 0 |  |
| spec | reset | tt | 1 | 4 | 4 | 6 | 0 |  |
| spec | start | fast | 2 | 495 | 260 | 906 | 0 |  |
| spec | start | slow | 3 | 720 | 249 | 897 | 0 |  |
| spec | start | tt | 2 | 503 | 261 | 572 | 0 |  |
| fault cp_replica_finger | pump | fast | 30 | 111 | 4 | 8 | 0 |  |
| fault cp_replica_finger | pump | slow | 30 | 113 | 4 | 8 | 0 |  |
| fault cp_replica_finger | pump | tt | 30 | 118 | 4 | 7 | 0 |  |
| fault tracker_ignores_link_idle | logic | tt | 1 | 1431 | 1431 | 240 | 0 |  |

total CPU: 25721 s
critical path: 2758 s of CPU (loop at fast, then fault tracker_ignores_link_idle (logic at tt))
check walls: lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 3086 s, rebuilt 0 s, goals 0 s, faults 247 s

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

`make loop` runs the whole transistor deck with fb leading instead. On commit 929fc76 at tt (`make corners`,
build/corners) it locked with -9.1 ps of static error, sign 1, 32.000 cycles a divided cycle and 26.3 mW, in
3036 s of CPU for the 48 cycles. It has not been run on the present detector, pump, filter and oscillator.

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
| KLayout's Python module ($PYTHON_EXE) | the layout pictures in doc/ |
| `signoff` | the project's sign-off command. It runs the benches at the corners and judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf xschem schematics |
| layout/ | Magic scripts of the drawn blocks (pfd, cp) |
| spice/ | divchain, the coil model and the jabfwd top |
| rtl/ | the logic, jabfwd_ctrl, with its cosimulation wrapper and testbenches |
| model/ | the behavioural model (Verilog-A oscillator and deck) and the stand-ins of the loop's settling run |
| benches/ | bench scripts and design decks |
| jabfwd/ | Python package of measurements and the loop-filter calculation |
| tests/ | pytest, with cases/ and the planted faults in faults/ |
| signoff/ | configuration, the copy of the locked limits, and pending |
| doc/ | design review table, crossing runs, design notes and plots |
