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
figures marked model from the behavioural model fitted to those cells at the same corner. Run U is `bash .ci/run`
of commit 799518d on a clean clone with an empty HOME, which ended SIGNOFF OPEN in 2901 s on 8 cores: every row
that failed is on the pending list (kvco_min at tt and slow, held_offset at fast, ldo_saturation and the pump's
spread and the extracted pump's own mismatch at slow). Run V, of 510a7c2, where the benches no longer share a run
cache, printed the same figure for every row and ended SIGNOFF OPEN in 3644 s. Every figure below is run U's except
the first deterministic jitter row's, which is run AI's: `bash .ci/run` of b829529 on a clean clone with an empty
HOME, which ended SIGNOFF OPEN in 4432 s on 8 cores with every failure on the pending list (CI notes). The
datasheet lists every row with its figure at each corner, from run AI.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 over 0.2 to 0.9 V (GHz) | ≤ 7.68 | 7.435 | 7.434 | 7.408 | osc, schematic, U |
| highest frequency, band 15 over 0.2 to 0.9 V (GHz) | ≥ 8.0 | 8.321 | 8.385 | 8.218 | osc, schematic, U |
| band 0 up to 0.40 V / band 15 at 0.64 V (GHz, project rows) | ≤ 7.68 / ≥ 8.0 | 7.505 / 8.207 | 7.504 / 8.276 | 7.477 / 8.102 | osc, schematic, U |
| least band overlap (% of a step) | ≥ 20 | 413 | 325 | 521 | osc, schematic, U |
| least / largest Kvco over 0.22 to 0.88 V (MHz/V, project rows) | ≥ 300 / ≤ 600 | 291.2 (pending) / 512.3 | 257.6 (pending) / 500.1 | 301.8 / 526.5 | osc, schematic, U |
| drift of vctrl at a held frequency (mV/°C, project row) | ≤ 1.8 | 1.11 | 1.16 | 0.99 | osc, schematic, U |
| start-up loop gain, least of bands 0 and 15 at -40 / 125 °C (project row) | ≥ 2 | 2.396 / 2.225 | 2.226 / 2.076 | 2.585 / 2.398 | start, schematic, U |
| start-up loop gain at ss, -40 °C, vdd 1.14 V, vref 0.49 / 0.51 V (project row) | ≥ 2 | | 2.164 / 2.226 | | start, schematic, U |
| start, least swing 40 ns after the tank start at -40 / 125 °C (V, project row) | ≥ 0.1 | 0.715 / 0.751 | 0.671 / 0.735 | 0.736 / 0.760 | start, schematic, U |
| start at ss, -40 °C, vdd 1.14 V, vref 0.49 V (V, project row) | ≥ 0.1 | | 0.643 | | start, schematic, U |
| range at ss, -40 °C, vdd 1.14 V, vref 0.49 V (GHz, project rows) | ≤ 7.68 / ≥ 8.0 | | 7.483 / 8.471 | | osc_ends, schematic, U |
| largest Kvco at ss, -40 °C, 1.14 V / at ss, 27 °C, 1.26 V (MHz/V, project rows) | ≤ 600 | | 518.8 / 489.3 | | osc_ends, schematic, U |
| fb's edge at the detector over refi's (project row) | 0.8 to 1.2 | 1.017 | 1.013 | 1.023 | loop step run, schematic, U |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | | 3.81 | | pump, extracted cp, U |
| dead-zone gain ratio | ≥ 0.8 | 1.121 | 1.054 | 1.168 | pfdcp, extracted pfd and cp, U |
| crossover at the centre Kvco and the near-lock gain (MHz) | 4 to 6 at tt | 5.10 | | | model, U |
| phase margin, lesser end of the Kvco range, chain delay counted (deg) | ≥ 45 | 47.2 | 47.8 | 45.9 | model, U |
| reference spur, worst of lock and the window's ends (dBc) | ≤ -42 | -59.6 | -59.1 | -60.0 | model, U |
| random jitter, 100 kHz to 100 MHz, an estimate (ps rms) | ≤ 1.5 | 0.52 | 0.59 | 0.48 | model, U |
| deterministic jitter, 20 mV at 25 MHz on vdd, every path (ps pk-pk) | ≤ 1.5 | 1.5935 (pending) | 1.5787 (pending) | 1.1026 | model, AI |
| the same without the ripple that the pump puts on vctrl (ps pk-pk) | | 0.32 | 0.49 | 0.42 | model, U |
| lock time at 240 MHz, band search included (µs) | ≤ 25 | 16.63 | 16.63 | 16.63 | model, U |
| lowest / highest vctrl over 27 → 125 → -40 → 27 °C (V) | ≥ 0.2 / ≤ 0.9 | 0.478 / 0.602 | 0.399 / 0.561 | 0.468 / 0.563 | model, U |
| band steps / lock losses during that ramp | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, U |
| loop locked / first correction against the error / cycles a fb cycle | 1 / 1 / 32 | 1 / 1 / 32 | 1 / 1 / 32 | 1 / 1 / 32 | loop split, schematic, U |
| power of the loop, driver and its load included (mW) | ≤ 48 at tt | 31.04 | | | loop step run, schematic, U |
| step run's oscillator offset from the held curve (MHz, project row) | ≤ 1 | 0.68 | 0.95 | 1.31 (pending) | loop step run, schematic, U |
| largest gap of the model's step response from the transistors' (% of the step) | ≤ 20 | 18.5 | 6.6 | 14.2 | loop step run and model, U |
| regulator rejection of vdd at 25 MHz with 10 mA (dB, project rows) | ≥ 20 at tt, ≥ 10 at slow on 1.13 V | 31.3 | 19.2 on 1.13 V | | ldo, schematic, U |
| logic bench failures / cases / calibration failure caught | 0 / ≥ 6 / 1 | 0 / 31 / 1 | | | logic, model with stated values, U |
| unknown logic outputs after reset | 0 | 0 | | | reset, Icarus, U |
| the logic placed and routed: setup / hold slack at slow and fast, 5 % derate (ns) | ≥ 0 | 6.52 / 0.24 at slow, 7.43 / 0.10 at fast | | | flow, ORFS on ihp-sg13g2, U |

The oscillator's PMOS pair takes its gates from the opposite drains through 4.5 pF of cap_cmim, biased through 2
kOhm from a 200 uA PMOS replica whose source sits at 0.80 vreg, so vtop is held there and the 5 mA tail stays
saturated on each corner's lowest vreg. The gates settle in about 20 ns after the tank grows, where a 30 kOhm bias
on a 20 uA replica took 190 ns and the frequency crept 20 MHz over the first 0.4 us. The NMOS pair stays DC cross-coupled and sets the tank's common mode. The DC cross-coupled
core it replaced needed Vtn + |Vtp| and the tail inside 0.98 V, and did not start at ss, -40 °C and vdd 1.14 V
(start-up loop gain 0.77, vco notes). The coil is 0.46 nH at Q = 10. fb reaches the detector through two
sg13g2_inv_2 on vregd, as refi does, so both inputs see equal edges (divider notes).

Run V's CPU table, as `python3 -m jabfwd.cputable build/signoff/jabfwd` printed it at the end of `make test`
(runs counts the bench's commands at that corner; critical path is the CPU of the longest chain of ngspice runs;
longest wall is the longest command's start to end). Every bench makes its own runs.

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | parts (CPU s) |
|---|---|---|---|---|---|---|---|
| spec | divchain | slow | 1 | 169 | 169 | 1332 |  |
| spec | flow | tt | 1 | 465 | 465 | 388 |  |
| spec | ldo | fast | 1 | 12 | 12 | 77 |  |
| spec | ldo | slow | 2 | 23 | 12 | 125 |  |
| spec | ldo | tt | 1 | 13 | 13 | 126 |  |
| spec | logic | tt | 1 | 628 | 628 | 2326 |  |
| spec | logic_busy | tt | 1 | 110 | 110 | 149 |  |
| spec | loop | fast | 1 | 3176 | 2175 | 2747 | tuning 1135, step 1783, model 2, settle 248 |
| spec | loop | slow | 1 | 3234 | 2072 | 2606 | tuning 1279, step 1688, model 2, settle 258 |
| spec | loop | tt | 1 | 3380 | 2189 | 2691 | tuning 1340, step 1777, model 2, settle 252 |
| spec | model | fast | 1 | 2476 | 812 | 2417 |  |
| spec | model | slow | 1 | 2586 | 802 | 2333 |  |
| spec | model | tt | 1 | 2571 | 812 | 2334 |  |
| spec | operating | fast | 1 | 77 | 77 | 352 |  |
| spec | operating | slow | 1 | 68 | 68 | 348 |  |
| spec | operating | tt | 1 | 88 | 88 | 357 |  |
| spec | osc | fast | 1 | 1576 | 686 | 699 | held 710 |
| spec | osc | slow | 1 | 1492 | 656 | 666 | held 689 |
| spec | osc | tt | 1 | 1546 | 676 | 689 | held 700 |
| spec | osc_ends | slow | 3 | 526 | 177 | 180 |  |
| spec | pfdcp | fast | 1 | 405 | 405 | 2865 |  |
| spec | pfdcp | slow | 1 | 427 | 427 | 2892 |  |
| spec | pfdcp | tt | 1 | 417 | 417 | 2870 |  |
| spec | pump | fast | 30 | 91 | 3 | 666 |  |
| spec | pump | slow | 30 | 75 | 4 | 43 |  |
| spec | pump | tt | 30 | 101 | 5 | 485 |  |
| spec | reset | tt | 1 | 2 | 2 | 4 |  |
| spec | start | fast | 2 | 241 | 129 | 1673 |  |
| spec | start | slow | 4 | 503 | 130 | 1675 |  |
| spec | start | tt | 2 | 240 | 124 | 2269 |  |
| fault cp_replica_finger | pump | fast | 30 | 73 | 3 | 3 |  |
| fault cp_replica_finger | pump | slow | 30 | 61 | 2 | 3 |  |
| fault cp_replica_finger | pump | tt | 30 | 73 | 3 | 3 |  |
| fault tracker_ignores_link_idle | logic_busy | tt | 1 | 104 | 104 | 52 |  |

total CPU: 27026 s
critical path: 2294 s of CPU (loop at tt, then fault tracker_ignores_link_idle (logic_busy at tt))
check walls: lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 3568 s, rebuilt 0 s, goals 0 s, faults 53 s

The filter (R 15.4 kΩ, C1 7.69 pF and 0.31 pF of its own C2 at tt) is centred on the extracted detector and pump's
net-charge gain near lock times Kvco over the three corners and the cold crossing, for about 60° before delays
(lf notes). The model bench measures that gain at each corner and takes the crossover and margin there, with the
half-period sampling delay and the divider chain's measured delay counted.

The loop bench runs the split that the specification allows, because the whole transistor deck takes about half an
hour of CPU a corner. Its settling run has the oscillator and divider chain as one phase model in Verilog-A that
drives fb through the chain's own output inverters, fitted at the corner, and every other block on transistors. The
step run has every block on transistors for ten reference cycles from the settled state and gives the count, the
sign of the correction, the power, fb's edge and the oscillator's offset from the held curve. The loop runs at
240 MHz at slow and 250 MHz at tt and fast.

`make loop` runs the whole transistor deck with fb leading instead. On commit 8217af0 (`make sweeps
SWEEPS='loop_whole_tt loop_whole_slow'`, the sweeps record) it locked at tt with 17.29 ps of static error and at
slow with -7.41 ps, sign 1 and 32 cycles in every fb cycle. It had not locked before the PMOS gate bias was made to
settle, because the oscillator crept 16.6 MHz off its held curve through the run (vco notes). Fast has not been run
on the whole deck (pending, whole_deck_corners).

Ripple on vdd also reaches vctrl through the pump, whose source follows vdd at 25 MHz only through its replica loop. The dj row counts it, and misses at tt and slow (pending, cp notes).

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
