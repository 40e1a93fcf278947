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

## Results

Each figure names its run. Figures marked schematic come from transistor-level xschem cells with junction areas
and estimated wire loads (no block is drawn yet), and figures marked model from the behavioural model fitted to
those cells at the same corner. They come from the full `signoff run signoff/jabfwd.toml` of commit f6f7ef6 in the working tree (run A), and the
model bench's figures at tt and fast from `signoff sim signoff/jabfwd.toml model --corner tt,fast` of commit
95f3b35 (run B), whose model bench had failed in run A on a warning that the benches now pass over. Run A
predates the repair of the CML-to-CMOS converter for the slow and cold crossing, which run B's cells include.
The CI run of 95f3b35 on a clean clone (3697 s) gave the same model figures and locked the loop at every corner
(static error 7.7 and -3.0 ps at tt and slow, power 26.2 mW at tt), but it ended SIGNOFF FAIL: the division count
read 32.100 at tt and slow, where one of the ten fb cycles counted 33 oscillator edges because fb fell within a
few ps of an oscillator edge while the divider's delay drifted. The count was mended in b2264ff and gives 32 in
every cycle on that run's own waveforms (loop notes). The step run alone on b2264ff gives 32.000 at every corner,
but the whole CI has not been run on it yet.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, band 0 over 0.2 to 0.9 V (GHz) | ≤ 7.68 | 7.548 | 7.474 | 7.568 | osc, schematic, A |
| highest frequency, band 15 over 0.2 to 0.9 V (GHz) | ≥ 8.0 | 8.559 | 8.562 | 8.473 | osc, schematic, A |
| least band overlap (% of a step) | ≥ 20 | 401 | 369 | 469 | osc, schematic, A |
| least Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≥ 300 | 333.8 | 304.4 | 303.7 | osc, schematic, A |
| largest Kvco over 0.22 to 0.88 V (MHz/V, project row) | ≤ 600 | 582.6 | 575.3 | 609.3 (pending) | osc, schematic, A |
| least band step (%, project row) | ≥ 0.1 | 0.49 | 0.54 | 0.44 | osc, schematic, A |
| start, least swing 40 ns after enable at -40 / 125 °C (V, project row) | ≥ 0.1 | 0.273 / 0.301 | 0.001 / 0.070 (pending) | 0.459 / 0.388 | start, schematic, A |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | 2.74 | 3.98 | 2.81 | pump, schematic, A |
| dead-zone gain ratio | ≥ 0.8 | 2.29 | 2.08 | 2.38 | pfdcp, schematic, A |
| net charge kick a cycle, worst of 0.2, 0.55 and 0.9 V (fC) | ≤ 10 (plan) | 1.64 | -1.44 | 6.45 | pfdcp, schematic, A |
| crossover at the centre Kvco (MHz) | 4 to 6 at tt | 5.15 | 4.86 | 5.22 | model, A (slow), B |
| phase margin, lesser end of the Kvco range (deg) | ≥ 45 | 47.6 | 47.0 | 47.0 | model, A (slow), B |
| lock time at 240 MHz, band search included (µs) | ≤ 25 | 16.6 | 16.6 | 18.7 | model, A (slow), B |
| lowest / highest vctrl over 27 → 125 → -40 → 27 °C (V) | ≥ 0.2 / ≤ 0.9 | 0.454 / 0.816 | 0.498 / 0.639 | 0.331 / 0.809 | model, A (slow), B |
| band steps / lock losses during that ramp | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | model, A (slow), B |
| loop locked (1 = yes) | 1 | 1 | 1 | 1 | loop settling run, schematic, A |
| static phase error in lock, fb after ref (ps) | | 7.6 | -3.0 | 8.9 | loop settling run, schematic, A |
| first correction against the phase error (1 = yes) | 1 | 1 | 1 | 1 | loop step run, schematic, A |
| oscillator cycles per divided cycle | 32 | 32.000 | 32.000 | 32.000 | loop step run, schematic, A |
| power of the loop, driver and its load included (mW) | ≤ 48 at tt | 26.1 | 23.3 | 29.5 | loop step run, schematic, A |
| unknown logic outputs after reset | 0 | 0 | | | reset, Icarus, A |
| reference spur, random and deterministic jitter, model against transistors, logic bench, flow | | pending | | | not built |

The loop bench fits the filter at each corner and gives, with Icp at 200 µA and the half-period sampling delay,
52.2 and 51.3° at the two ends of the chosen band's Kvco at tt (53.1 and 50.3° at slow, 49.9 and 50.9° at fast),
with the crossover at 5.0, 5.2 and 4.8 MHz. Each loop run took 3036, 2932 and 3030 s of CPU at tt, slow and fast
in run A, with every core of the machine busy: the settling run 1627, 1646 and 1581 s and the step run 1152, 1052
and 1216 s, each under 30 minutes.

The loop bench runs the split that the specification allows, because the whole transistor deck takes about an
hour of CPU a corner. Its settling run has the oscillator and the divider chain behavioural, fitted at the corner
(the chosen band's tuning curve and load on vctrl from the osc bench's deck, and the chain's delay from the step
run), and every other block on transistors. It starts at the band's lock voltage with ref leading fb by 60 ps and
runs 48 reference cycles, and gives loop.locked and the static phase error. The step run has every block on
transistors for 14 reference cycles from the same start. Its first ten cycles give the count and the sign of the
correction, and it gives the power. `make loop` runs the whole transistor deck with fb leading instead.

Rows not met yet, and the parts of the specification not built yet, are listed with their figures and reasons in
signoff/pending, which CI prints. The crossing runs of each block (slow silicon in the cold, fast silicon hot at
the low supply) are in doc/crossings.md, and the design review with the test behind each finding in
doc/design_review.rst.

## Set-up and use

On a fresh machine of this kind (ngspice, xschem, Icarus Verilog, Yosys, Verilator, OpenVAF, the `signoff`
command and the IHP SG13G2 PDK under `$PDK_ROOT` installed), two commands do all the set-up and run:

| command | what it does |
|---|---|
| `make loop CORNER=tt` | netlists the schematics and runs the whole transistor loop at one corner (tt, slow or fast; ss and ff also name the slow and fast corners), started at the lock voltage with fb leading by 60 ps, and prints lock, the static phase error, the sign of the first correction, the division count and power |
| `bash .ci/run` | installs the Python packages and any missing Debian packages, then runs `make test`: pytest, then `signoff run` on signoff/jabfwd.toml, then prints signoff/pending and the run time |

Other targets: `make netlist`, `make corners` (the whole loop at the three corners), `make model CORNER=tt`
(the model bench alone).

## Planted faults

`signoff run` applies each patch in tests/faults/ to a copy of the project, rebuilds the netlists and reruns the
row named, which must then fail. Each patch begins by saying it is a deliberate test bug.

| patch | slip | row that catches it | figure with the slip |
|---|---|---|---|
| cp_replica_finger | the pump's replica sink drawn with six fingers where it needs five | pump_mismatch | 16.6 to 22.3 % over the 90 samples, slow worst |
| lf_half_resistor | the filter's R drawn at half its length | loop_bandwidth | R 6.58 kΩ, crossover 3.51 MHz at tt (margin 35.0°) |
| tracker_ignores_link_idle | the drift tracker steps the band without looking at link_idle | logic_bench | 2 failures, both in the busy-link drift case |

The first two figures come from signoff's faults check run alone on commit bde9798, the third from the logic
bench run through `signoff sim` on a patched copy of 82e9438.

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
