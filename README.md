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

Each figure names its run: the bench, the corner and the netlist (schematic: transistor-level xschem cells with
junction areas and estimated wire loads). They come from `signoff sim signoff/jabfwd.toml BENCH --corner C`.

| row of the specification | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, lowest band (GHz) | ≤ 7.68 | 7.309 | 7.250 | 7.353 | osc, schematic |
| highest frequency, highest band (GHz) | ≥ 8.0 | 8.402 | 8.443 | 8.299 | osc, schematic |
| least band overlap (% of a step) | ≥ 20 | 165.7 | 123.2 | 215.9 | osc, schematic |
| pump mismatch, worst of 30 seeded samples (%) | ≤ 5 | 2.72 | 4.15 | 2.47 | pump, schematic |
| dead-zone gain ratio | ≥ 0.8 | 1.142 | 1.102 | 1.180 | pfdcp, schematic |
| net charge kick a cycle at zero error (fC) | ≤ 10 (plan) | -0.42 | -0.11 | -0.55 | pfdcp, schematic |
| transistor loop locked (1 = yes) | 1 | 0 | 0 | 1 | loop, schematic |
| first correction against the phase error (1 = yes) | 1 | 1 | 1 | 1 | loop, schematic |
| oscillator cycles per divided cycle | 32 | 32.000 | 32.000 | 32.000 | loop, schematic |
| power of the locked loop, driver included (mW) | ≤ 48 at tt | 25.36 | | | loop, schematic |
| starting phase error, fb after ref (ps) | | 52.7 | 56 | 55.1 | loop, schematic |
| phase error over the last 20 cycles (ps) | | -35.7 ± 18.3 | ringing ±90 | -21.8 ± 1.5 | loop, schematic |
| designed crossover at the preset point (MHz) | 4 to 6 (model row) | 7.43 | 7.49 | 4.88 | loop, schematic |
| designed margin with the sampling delay (deg) | ≥ 45 (model row) | 47.3 | 45.8 | 49.6 | loop, schematic |

The loop figures come from the CI run of the loop bench on commit ac55303. At slow that run stopped in the bench's
own count window after the closed-loop run (since mended), and the slow figures were taken from its saved run with
the mended measurement. The loop holds the division and corrects in the right sense at every corner. It locks at
fast, where the preset point's gain is 323 MHz/V and the designed margin 49.6°, but it has not settled within the
90 cycles at tt and rings at slow, where the gain is 460 to 490 MHz/V. lock_tt and lock stand on the pending list
until the filter is redone for the highest gain of the preset points.

The model rows (bandwidth, margin, spur, jitter, lock time, drift and the model's agreement with the transistors)
and the logic's rows come with the behavioural model and the logic, and stand in signoff/pending until then.

Figures marked schematic come from transistor-level schematics with junction areas and estimated wire loads. No
block is drawn yet. The rows of the specification that are not met or not built yet are listed, with their
figures and reasons, in signoff/pending, which CI prints.

## Set-up and use

On a fresh machine of this kind (ngspice, xschem, the `signoff` command and the IHP SG13G2 PDK under `$PDK_ROOT`
installed), two commands do all the set-up and run:

| command | what it does |
|---|---|
| `make loop CORNER=tt` | netlists the schematics and runs the whole transistor loop at one corner (tt, slow or fast), printing lock, the sign of the first correction, the division count and power |
| `bash .ci/run` | installs the Python packages and any missing Debian packages, then runs `make test`: pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending |

The loop bench measures the oscillator around the target to choose the preset band, fits the loop filter on the
loaded vctrl node, runs the deck twice with preset holding vctrl to find where the fb edges fall, and then runs the
closed loop for 90 reference cycles from the release of preset, with ref leading fb by 60 ps. The whole transistor
loop takes 74 minutes of CPU a corner on one core (loop.cpu_s). That is over the 30 minutes a corner at
which the specification allows the loop to be split into a behavioural settling run and ten transistor cycles. The
split comes with the behavioural model, and until then the whole deck runs at every corner, so CI takes about
80 minutes on 8 cores.

Other targets: `make netlist`, `make corners` (the loop at all three corners).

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
| clk, fb4 | out | ref/4 and fb/4 for the logic, 1.0 V swing from vregd |
| hi, lo | out | vctrl above or below the selected window |
| vctrl | out | control voltage, for test |
| outp, outn | out | forwarded clock, CML into 100 Ω differential |

The logic's own ports come with the logic.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the PDK's OSDI models | every bench |
| xschem | netlists the leaf schematics in cells/ |
| Python 3.11 with numpy, scipy, pytest and matplotlib | bench scripts, measurements (the jabfwd package), tests and plots |
| `signoff` | the project's sign-off command. It runs the benches at the corners and judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list |

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf xschem schematics |
| spice/ | divchain, the coil model and the jabfwd top |
| model/ | behavioural stand-ins for the blocks |
| benches/ | bench scripts and design decks |
| jabfwd/ | Python package of measurements and the loop-filter calculation |
| tests/ | pytest, with cases/ |
| signoff/ | configuration, the copy of the locked limits, and pending |
| doc/ | design review table, design notes and plots |
