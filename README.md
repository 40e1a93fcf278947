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
those cells at the same corner. Run I is `bash .ci/run` of commit efccaaf on a clean clone with an empty HOME,
which ended SIGNOFF FAIL. Its model bench stopped at fast when the cold start at 240 MHz ended in cal_fail (band 0
reaches 7.68 GHz only below the calibration window there), which voided that corner's model figures. The bench now
prints lock_found = 0 in that case and keeps the corner's other figures, and lock_time stands in signoff/pending.
Run I also printed dj within its limit at every corner, and pump_spread_low within its own at tt, while both were
still on the pending list, so both rows are removed. No whole run was made after these changes. Run J is the model bench alone at fast on f8168c3 (`signoff sim`), where
every model row is met but lock_time, which the cold start's cal_fail leaves unmeasured. Its fast figures equal
those that run I printed before its bench stopped.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 over 0.2 to 0.9 V (GHz) | ≤ 7.68 | 7.593 | 7.523 | 7.610 | osc, schematic, I |
| highest frequency, band 15 over 0.2 to 0.9 V (GHz) | ≥ 8.0 | 8.644 | 8.650 | 8.556 | osc, schematic, I |
| least band overlap (% of a step) | ≥ 20 | 384 | 321 | 463 | osc, schematic, I |
| least Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≥ 300 | 341.0 | 331.4 | 346.8 | osc, schematic, I |
| largest Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≤ 600 | 594.9 | 580.1 | 581.4 | osc, schematic, I |
| least band step (%, project row) | ≥ 0.1 | 0.50 | 0.55 | 0.44 | osc, schematic, I |
| start, least swing 40 ns after the tank start at -40 / 125 °C (V, project row) | ≥ 0.1 | 0.375 / 0.463 | 0.128 / 0.383 | 0.455 / 0.502 | start, schematic, I |
| start at ss, -40 °C, vdd 1.14 V, vref 0.49 V (V, project row) | ≥ 0.1 | | 0.0009 (pending) | | start, schematic, I |
| divide count at ss, -40 °C, vdd 1.14 V, vref 0.49 V (project row) | 32 | | 32 | | divchain, schematic, I |
| largest Kvco at ss, 27 °C, vdd 1.26 V (MHz/V, project row) | ≤ 600 | | 719 (pending) | | osc_ends, schematic, I |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | 2.74 | 3.98 | 2.81 | pump, schematic, I |
| dead-zone gain ratio | ≥ 0.8 | 1.116 | 1.092 | 1.138 | pfdcp, schematic, I |
| net-charge gain within ±10 ps over its gain from 50 to 100 ps (project row) | ≤ 1.25 | 1.139 | 1.103 | 1.181 | pfdcp, schematic, I |
| net charge kick a cycle, worst of 0.2, 0.55 and 0.9 V (fC) | ≤ 10 (plan) | -1.89 | -2.73 | -1.28 | pfdcp, schematic, I |
| near-lock gain (µA) | | 240.7 | 209.8 | 276.3 | pfdcp, schematic, I |
| crossover at the centre Kvco and the near-lock gain (MHz) | 4 to 6 at tt | 5.00 | 4.70 | 5.21 | model, I |
| phase margin, lesser end of the Kvco range, chain delay counted (deg) | ≥ 45 | 50.9 | 50.5 | 51.0 | model, I (fast: J) |
| reference spur, worst of lock and the window's ends (dBc) | ≤ -42 | -56.4 | -54.8 | -57.9 | model, I (fast: J) |
| random jitter, 100 kHz to 100 MHz, an estimate (ps rms) | ≤ 1.5 | 0.45 | 0.46 | 0.45 | model, I (fast: J) |
| deterministic jitter, 20 mV at 25 MHz on vdd (ps pk-pk) | ≤ 1.5 | 1.00 | 0.82 | 1.17 | model, I (fast: J) |
| lock time at 240 MHz, band search included (µs) | ≤ 25 | 16.63 | 16.63 | no lock (pending) | model, I (fast: J) |
| lowest / highest vctrl over 27 → 125 → -40 → 27 °C (V) | ≥ 0.2 / ≤ 0.9 | 0.348 / 0.578 | 0.440 / 0.558 | 0.366 / 0.702 | model, I (fast: J) |
| band steps / lock losses during that ramp | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, I (fast: J) |
| loop locked (1 = yes) | 1 | 1 | 1 (240 MHz) | 1 | loop settling run, schematic, I |
| static phase error in lock, fb after ref (ps) | | -13.19 | -10.19 | -12.94 | loop settling run, schematic, I |
| first correction against the phase error (1 = yes) | 1 | 1 | 1 | 1 | loop step run, schematic, I |
| oscillator cycles in the fb cycle farthest from 32 | 32 | 32 | 32 | 32 | loop step run, schematic, I |
| power of the loop, driver and its load included (mW) | ≤ 48 at tt | 26.9 | 23.9 | 30.3 | loop step run, schematic, I |
| step run's oscillator offset from the held curve, largest (MHz, project row) | ≤ 1 | 1.25 (pending) | 1.58 (pending) | 1.16 (pending) | loop step run, schematic, I |
| largest gap of the model's step response from the transistors' (% of the step) | ≤ 20 | 27.2 (pending) | 13.8 | 32.7 (pending) | loop step run and model, I |
| the same model against the settling run's first 30 cycles (%) | | 11.9 | 7.6 | 12.7 | loop settling run and model, I |
| bands whose whole-top operating point converges (project row) | 16 | 16 | 16 | 16 | operating, schematic, I |
| logic bench failures / cases / calibration failure caught | 0 / ≥ 6 / 1 | 0 / 29 / 1 | | | logic, model with stated values, I |
| unknown logic outputs after reset | 0 | 0 | | | reset, Icarus, I |
| flow rows (the logic placed and routed) | | pending | | | not built |

Run I took 5260 s on 8 cores (spec check 4815 s, faults 433 s) with a load of 20 to 30, against the 60 minutes that
CI must hold. Its benches printed about 32,000 s of CPU, not counting the model bench at fast and two crossing runs
that printed no CPU figure. The benches now share one run cache in build/runcache, so a deck that two benches run
(the model's fit in the loop bench, the pfdcp bench's phase runs in the model's net charge table) is run once, and
a bench's runs beyond its first wait for one of nproc / 2 shared slots, so `make test` starts one bench a core and
the load stays near the core count. At tt on 83593e6 the model and loop benches started together took 2805 and 3040
s of CPU (4347 and 3405 s on run I) with 19 and 2 reused runs, and 1814 and 2387 s of wall, and 3720 and 1944 s at
slow on 421ce86 (4518 and 3242 s), with every figure as on run I. The osc bench keeps its sixteen bands in one run,
since a split moves their readings, and runs its drift and pushing runs beside it (1939 s of CPU, 1541 s in the
band run, 1898 s of wall at tt on 130c73f). CI is estimated at about 30,200 s of CPU and 70 minutes on 8 cores (CI
notes). `make test` prints a CPU table after `signoff run`, with the reused runs of each bench.

The filter (R 10.5 kΩ, C1 11.35 pF and 0.58 pF of its own C2 at tt) is centred on the detector and pump's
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
| lf_half_resistor | the filter's R drawn at half its length | loop_bandwidth | R1 20.45 µm long in place of 40.9 µm, crossover 3.33 MHz at tt by the loop's equations at the near-lock gain (not run on the model bench) |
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
| `signoff` | the project's sign-off command. It runs the benches at the corners and judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf xschem schematics |
| spice/ | divchain, the coil model and the jabfwd top |
| rtl/ | the logic, jabfwd_ctrl, with its cosimulation wrapper and testbenches |
| model/ | the behavioural model (Verilog-A oscillator and deck) and the stand-ins of the loop's settling run |
| benches/ | bench scripts and design decks |
| jabfwd/ | Python package of measurements and the loop-filter calculation |
| tests/ | pytest, with cases/ and the planted faults in faults/ |
| signoff/ | configuration, the copy of the locked limits, and pending |
| doc/ | design review table, crossing runs, design notes and plots |
