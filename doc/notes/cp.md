# Charge pump (cp)

The pump is a current-steering pump with a replica bias loop, after the wide-range pump of the RF synthesizer
thesis (section 5.3, Chargepump). An NMOS sink and a PMOS source run all the time. Each is steered by a pair of
transmission gates either to out or to a dump node vx, which a unity-gain buffer holds at the voltage of out. The
drains of the source and sink therefore stay near out whether the pump is on or not, and no charge is shared when
a switch closes. Transmission gates are used because a single NMOS or PMOS switch loses its drive at one end of
the 0.2 to 0.9 V range.

A replica of the source, the sink and their switches, at half size and with its switches held on, has its
middle node rep. An amplifier compares rep with out and sets the gate of both PMOS sources (pb), so the replica's
up and down currents are equal at the present voltage of out. The main pump copies them. Matching then no longer
depends on output resistance, and both current devices may leave saturation near the ends of the range.

The sink copies ib ten times. The bias cell makes ib_cp from vref across an rppd resistor 1 um wide, the kind and
width of the filter's R, so Icp x R follows vref and not the sheet resistance or the temperature (see the bias
notes). Icp is 206 uA at tt.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| en | in | 1 steers the currents by up and dn, 0 dumps both and leaves out alone |
| ib | in | ib_cp of the bias cell (vref / 25 kOhm, about 20 uA) into the cell's own diode |
| up, upb | in | source current to out while up is high |
| dn, dnb | in | sink current from out while dn is high |
| out | out | pump output to the loop filter |

## Devices

| device | size | note |
|---|---|---|
| Mbias (diode) | 8 um / 2 um | takes ib |
| Msink | 80 um / 2 um, 10 fingers | 10 x ib |
| Msource | 40 um / 0.5 um, 8 fingers | gate pb from the replica loop |
| Mrep_n, Mrep_p | 40 um / 2 um, 20 um / 0.5 um | replica at half current |
| steering gates | NMOS 6 um, PMOS 16 um, l = 0.13 um | four gates |
| replica gates | NMOS 3 um, PMOS 8 um | held on |
| enable gates | nand 10 um, nor 20 um PMOS and 5 um NMOS | one for each switch drive |
| replica amplifier | pairs NMOS 4 um / 0.5 um, PMOS 8 um / 0.5 um; mirrors 2 and 4 um / 0.6 um | 10 uA tails |
| dump buffer | pairs as above; mirrors 2 and 4 um / 1 um | 10 uA tails |
| Ccomp, Rz | cap_cmim 13 um x 13 um (0.25 pF), rppd 2 um x 30 um (about 4 kOhm) | Miller capacitor with its zero, from rep to pb |
| Cvx | cap_cmim 26 um x 26 um (1 pF) | holds vx through unbalanced pulses |

The sink and its replica are drawn at l = 2 um because their mismatch sets most of the spread of the seeded runs.
The NMOS has 1.8 times the threshold mismatch of the PMOS in the kit. The source is drawn at l = 0.5 um with half
the width of the first design, which cuts the gate load on pb by four and lets the replica loop run fast.

## Amplifiers

Both amplifiers must work with inputs from 0.2 to 0.9 V on a 1.14 V supply, and the replica amplifier must drive
pb down to about 0.4 V. Each has an NMOS and a PMOS input pair with 10 uA tails. The drain currents of both pairs
are summed in two diode mirrors that feed one output branch, so the output range does not depend on the input
common mode.

The replica loop is a two-stage amplifier in effect, with the replica PMOS as its second stage. It is compensated
by Ccomp in series with Rz between rep and pb. Its mirrors are 0.6 um long, so their poles lie well above the loop's
crossover while their offset still keeps the seeded mismatch under 4 %. The dump buffer is a single stage whose
dominant pole is Cvx. Its mirrors are 1 um long for gain, since any error of vx is charge shared at each switch-over.

## Enable

en gates the switch drives inside the cell. Each drive is one gate from the pfd's signals: upbi = nand(up, en) and
upi = nor(upb, en_n), and the same for dn. With en low both currents are dumped into vx, the out switches stay
open whatever up and dn do, and the bias, replica loop and buffer keep running. When en rises the pump is already
settled, so its first pulse is like any other. en_n drives only the static inputs of the gates.

## Switch drive and the gain near lock

In lock both pulses last only the detector's minimum pulse (about 100 ps at fast), and the enable gates are the
last stage before the four steering gates (about 45 fF each side). With the first gates (nand 2 um, nor 4 um and
1 um) the drives upi and upbi were triangles that peaked near the end of the pulse, and the switches were never
fully on. The source then charged its own drain ps from 0.68 V to about 1.0 V during the pulse and gave that charge
to out after it, and the sink did the same at ns. The charge that reached out grew faster than the pulse width, so
near lock each extra picosecond of skew moved 2.3 times the pump current (616 uA against 264 uA from 50 to
100 ps, pfdcp at tt on c8e97f5).

The gates are now five times wider (nand 10 um, nor 20 um PMOS and 5 um NMOS). The drives reach the rails within
about 50 ps and hold a flat top for most of the pulse, so ps and ns stay within about 0.15 V of their idle levels
and the charge moves with the skew at close to the pump current. The pfd's output drivers carry the added load with
a few ps more of pulse.

We measured the net charge against skew with design decks that run the pfdcp bench's phase runs on the cells
alone, at -100 to +100 ps. The ratio is the largest gain within 10 ps, taken from the charge at zero, over the gain
from 50 to 100 ps.

| enable gates | tt | slow | fast |
|---|---|---|---|
| first size: gain near lock, -10 to +10 ps (uA) | 616 | 529 | 698 |
| first size: gain from 50 to 100 ps (uA) | 264 | 250 | 283 |
| three times wider: gain near lock (uA) | 251 | 217 | 289 |
| three times wider: gain from 50 to 100 ps (uA) | 219 | 195 | 244 |
| three times wider: largest gain within 10 ps over that gain | | | 1.24 |
| five times wider: largest gain within 10 ps over that gain | | | 1.18 |

## Supply ripple

In lock both halves conduct for the detector's minimum pulse in every cycle, and ripple on vdd changes the net
charge that they leave on out. That current reaches vctrl through the filter's impedance, about 9 kOhm at 25 MHz.
The model bench measures its effect on vctrl with the lf cell free, and the specification's dj row misses
(1.530, 1.543 and 1.065 ps at tt, slow and fast on c84b1f2, pending).

Nearly all of it comes through the source. Its gate pb belongs to the replica loop, which must move pb with vdd
through Ccomp, and at 25 MHz the loop does that only with an error: rep moves by about a third of the ripple
while out stays put. The source and the sink then differ by that error, and between pulses the difference flows
into the dump node. vx leaves out by a few millivolts, and at each switch-over the drains' capacitance carries
that difference into out. The extraction makes it about twice the schematic's, because the drawn drains carry
more capacitance.

We measured the current with design decks that run the pfdcp bench's phase run at zero error, 250 MHz, out held
at 0.465 V and 10 mV peak of 25 MHz on the supply of the bias cell, pfd and cp (the ref and fb buffers on a clean
supply), and took the 25 MHz component of the charge per cycle. The decks are not part of the project.

| 25 MHz current into out (uA peak) | tt | slow | fast |
|---|---|---|---|
| extracted cp | 0.177 | 0.272 | 0.095 |
| schematic cp | 0.093 | | |
| extracted cp, the source's and its replica's supply terminals on a clean supply, pfd on a clean supply | 0.018 | | |
| extracted cp, pfd on a clean supply | 0.193 | | |

The model bench's run starts the 25 MHz ripple eight reference cycles after the filter's initial condition, as the
spur run does, but the filter is still settling then, and the fit takes that out as a quadratic trend. In CI's run
Y's waveform at tt, read once a reference cycle three quarters of a period after ref rises (a one-off script, not
the bench's reading, which gives 1.27 mV), vctrl rises 6.8 mV from the first cycle to the end and 3.3 mV of it
inside the fit's two ripple periods; fitting those readings again with a linear or a cubic trend instead moves the
25 MHz amplitude by under 3 % (1.17 to 1.25 mV at read points from 0.6 to 0.9 of the period), so the settling does
not carry the figure. The run repeats the spur run's first eight cycles.

A fix must make the source follow vdd at 25 MHz without asking the replica loop for it, and keep the loop's
speed and the matching at the ends of the range. The attempts so far are listed under the design failures.

## Results

All figures come from the pump bench, `signoff sim signoff/jabfwd.toml pump --corner tt,slow,fast -j 2 --samples 0
--out build/cp/pump_nominal` on the schematic netlists of bias, cp and lf. The crossings are
`signoff sim signoff/jabfwd.toml pump --corner slow --at temp=-40 --at vdd=1.14 --samples 0` (slow_cold) and
`--corner fast --at temp=125 --at vdd=1.14` (fast_hot). The seeded figures come from
`signoff sim signoff/jabfwd.toml pump --corner tt,slow,fast -j 2 --out build/cp/pump`, 30 samples a corner,
which run the static part of the bench alone.

The static part holds up or dn on through sg13g2_inv_2 and forces out from 0.2 to 0.9 V in 10 mV steps. The
mismatch is the worst of 100 x |Iup - Idn| / mean over that range, and Icp is the mean of both at 0.55 V. An rppd
resistor with the filter's w and l, read from the lf netlist, gives R at the corner. With en low the bench reads
the leakage into out and the largest |vx - out|.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| mismatch, no mismatch models (%) | 0.51 | 0.80 | 0.35 | 1.33 | 1.59 |
| mismatch, worst of 30 samples (%) | 2.74 | 3.98 | 2.81 | not run | not run |
| Icp at 0.55 V (uA) | 206.5 | 184.1 | 232.8 | 184.5 | 222.1 |
| filter R (kOhm) | 18.39 | 20.63 | 16.40 | 20.03 | 16.89 |
| Icp x R (V) | 3.797 | 3.796 | 3.818 | 3.695 | 3.751 |
| Icp x R over tt | 1 | 1.000 | 1.006 | 0.973 | 0.988 |
| out leakage with en low, 0.2 to 0.9 V (nA) | 0.03 | 2.9 | 0.07 | 0.006 | 3.5 |
| vx - out with en low, worst over 0.2 to 0.9 V (mV) | 4.1 | 6.5 | 6.3 | 11.5 | 3.8 |

R spreads from -10.8 % (fast) to +12.2 % (slow), the kit's +-10 % of sheet resistance and its temperature
coefficient, while Icp x R stays within -2.7 % and +0.6 % of tt. Over the three sign-off corners it stays within
0.6 %. The -2.7 % at slow_cold is outside vref's +-2 %, see the design failures. The crossings keep their
corner's vref (0.51 V at slow_cold, 0.49 V at fast_hot). In the seeded runs |vx - out| reaches 32 mV (tt), 28 mV
(slow) and 35 mV (fast), also among the design failures.

The step part forces out through 20 mV steps, up and back, at 0.2, 0.55 and 0.88 V with en low, and times rep
and vx to 2 % of their own step. The enable part drives up and dn through kit inverters with one overlapping
250 ps pulse on both every 4 ns, as in lock. out carries 0.6 pF to ground and the filter's rppd R in series with
6 pF. en is low for 20 ns and then for 20 cycles, and high for the following 200 ns. out is read between pulses,
because each pulse rings it by 10 to 20 mV on C2 alone. The charge into out is integrated each cycle.

| figure | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|
| rep settling, steps at 0.55 V (ns) | 4.2 | 8.0 | 3.9 | 6.4 | 8.1 |
| rep overshoot, steps at 0.55 V (%) | 0.6 | 1.1 | 5.1 | 0.2 | 5.2 |
| rep settling, worst of the three levels (ns) | 11.8 | 29.3 | 7.3 | 15.0 | 21.4 |
| vx settling, steps at 0.55 V (ns) | 6.6 | 14.9 | 3.4 | 9.0 | 5.2 |
| vx settling, worst of the three levels (ns) | 10.9 | 28.9 | 10.7 | 15.3 | 21.0 |
| move of out over 20 cycles, en low (mV) | -0.001 | 0.026 | 0.000 | -0.001 | 0.029 |
| charge into out a cycle, largest with en low (fC) | -0.004 | 0.007 | 0.001 | -0.001 | 0.008 |
| move of out at the en edge (mV) | -0.001 | -0.001 | -0.001 | -0.001 | 0.000 |
| charge into out at the en edge, before the first pulse (fC) | 0.008 | 0.002 | 0.007 | 0.006 | 0.000 |
| charge of the first and second pulse after en (fC) | -0.93, -0.90 | 0.78, 0.80 | -2.03, -2.06 | 1.16, 1.25 | -1.78, -1.82 |
| charge a cycle, mean of the last 25 (fC) | -1.20 | 1.06 | -2.58 | 1.39 | -2.17 |
| move of out in the 200 ns after en rises (mV) | -11.7 | 12.3 | -25.2 | 16.0 | -21.5 |
| pump supply power, en high, pulsing (uW) | 539 | 454 | 640 | 444 | 551 |

With en low out moves by tens of microvolts at most and takes under 0.01 fC a cycle, so no charge reaches it from
vx or the switches. The edge of en moves out by about 1 uV, and the first pulse after it carries the same charge
as the second. The move after en rises is the pump's own charge at zero phase error, which grows slowly as out
drifts, and the loop takes it up as a static phase offset of 6 to 11 ps. It comes from the pump alone here, with
ideal drive, and the detector and pump bench measures it with the pfd.

At 0.55 V the replica loop settles in 4 to 8 ns with at most 5.2 % overshoot, against 34 to 42 ns and up to 21 %
before. At the ends of the range only one input pair works, and the slow corner takes up to 29 ns at 0.88 V,
overdamped. The dump buffer follows out to 2 % in 3.4 to 15 ns at 0.55 V.

The detector and pump bench was run once at tt on this cell, `python3 benches/pfdcp.py tt` through the table of corners since removed (the bench now runs as `signoff sim signoff/jabfwd.toml pfdcp --corner tt`), with the pfd of
this branch and out held at 0.55 V (0.2 and 0.9 V for the kicks at the ends).

| figure | tt |
|---|---|
| dz_gain_ratio | 1.235 |
| net charge at zero error, kick (fC) | -1.31 |
| kick with out at 0.2 V (fC) | -1.66 |
| kick with out at 0.9 V (fC) | -4.22 |
| gain from 50 to 100 ps (uA) | 191.2 |
| lock gain, -10 to +10 ps (uA) | 236.4 |
| pfd supply power (uW) | 170 |
| pump supply power at zero error (uW) | 539 |

The pfd and pump take 0.71 mW at tt, against 0.5 mW planned and 0.69 mW before. The pump runs 200 uA, the
replica 100 uA and the two amplifiers with their tail bias about 120 uA, and the enable gates add about 30 uW of
switching. A replica at quarter size would save about 60 uW, at the cost of matching and of the replica loop's
second pole. It was not tried.

### With the wider enable gates and the present filter

`signoff sim signoff/jabfwd.toml pump --corner C --samples 0` on 18d309b (tt, slow, fast), and the seeded runs with
`--samples 30` (CI's draw) on 52422b1 at slow, acdbf57 at tt and 18d309b at fast, all with the same cell. The enable run now drives up and dn through
sg13g2_inv_8, about the pfd's own output drivers, because inv_2 could not drive the wider enable gates and left
the pulses' edges slow and skewed. The step run uses gear (see the bench). Icp x R is lower than above because R is
the filter's 10.5 kOhm of that time.

| figure | tt | slow | fast |
|---|---|---|---|
| mismatch, no mismatch models (%) | 0.51 | 0.80 | 0.35 |
| mismatch, worst of 30 samples (%) | 2.74 | 3.98 | 2.81 |
| sigma at 0.2, 0.55 and 0.9 V over 30 samples (%) | 1.13, 0.92, 0.99 | 1.34, 0.81, 1.55 | 1.16, 1.03, 1.01 |
| Icp at 0.55 V (uA) | 206.5 | 184.1 | 232.8 |
| filter R (kOhm) | 10.58 | 11.86 | 9.44 |
| Icp x R (V) | 2.184 | 2.183 | 2.198 |
| rep settling, steps at 0.55 V, and worst of the three levels (ns) | 4.16, 11.8 | 8.02, 29.3 | 3.94, 7.28 |
| vx settling, steps at 0.55 V, and worst of the three levels (ns) | 6.64, 10.9 | 14.9, 28.9 | 3.40, 10.7 |
| move of out over 20 cycles, en low (mV) | -0.001 | 0.022 | 0.000 |
| charge into out a cycle, largest with en low (fC) | -0.008 | 0.007 | 0.006 |
| charge into out at the en edge, before the first pulse (fC) | 0.021 | 0.006 | -0.003 |
| charge of the first and second pulse after en (fC) | -0.42, -0.41 | 0.76, 0.82 | -2.10, -2.13 |
| charge a cycle, mean of the last 25 (fC) | -0.40 | 0.88 | -2.34 |
| pump supply power, en high, pulsing (uW) | 577 | 490 | 681 |

With en low out still moves by microvolts and takes under 0.01 fC a cycle, so the enable keeps the output alone.
On a second draw at slow (`--samples 60 --seed 7`) the worst mismatch is 4.66 %. The planted fault (the replica
sink drawn with six fingers) still applies to the cell, and on a patched copy at slow two samples give 19.0 and
22.3 %, so pump_mismatch catches it.

## Layout

The layout is drawn by a Magic script, `layout/cp.tcl`, and `make layout` writes build/layout/cp.gds. It places
the kit's MOS, cap_cmim and rppd generator cells and draws every wire itself, on tracks fixed in the script.

### Floorplan

Four strips are stacked. Each strip is a row of NMOS on a vss rail, a channel of horizontal metal2 tracks and a
row of PMOS under a vdd rail, and neighbouring strips are mirrored so that they share a rail and an n-well.

| strip (from the bottom) | devices |
|---|---|
| logic | the en inverter, then the up and dn enable gates |
| switches | the up and dn steering gates, then the replica's gates |
| current | the sink, its replica, Mbias and Mpt_n in one NMOS row, the source and its replica in one PMOS row |
| amplifier | the dump buffer, then the replica amplifier, then Mpt_p |

- Gates drop to their track on metal1 and sources and drains on metal3, so a drop may cross any other track. In
  the logic, switch and amplifier strips NMOS and PMOS never share an x range. In the current strip they do, and
  the NMOS nets keep the lower tracks. The script stops if two drops or tracks of different nets come closer
  than 0.21 um, or if two nets on one track overlap.
- The up and dn halves of the logic and switch strips are drawn by the same lines at two x offsets, and each
  half of the switch strip starts at the x of its enable gates.
- The current rows are interdigitated in units of one finger, all in the same orientation. The NMOS row is
  D S R S S R S S R B P S S R S S R S D (S sink, R replica, B Mbias, P Mpt_n, D dummy), 8 um / 2 um each, and
  the PMOS row is D S R S S R S S R S S R S D, 5 um / 0.5 um each. The centroids of sink and replica fall on the
  middle of each row, and Mbias lies at the middle of the NMOS row.
- Each current row sits in a ring of taps closed by its own rail: p-taps round the NMOS row and n-taps round the
  PMOS row. The ring's channel side has contacts only between the gates, on islands of metal1, so the gate
  drops cross it. The dummies' gates are tied to the ring's contacted sides.
- The switch drives (upi, upbi, dni, dnbi) climb from the logic strip's tracks to the switch strip's tracks on
  four metal3 jumpers, in a 1.6 um zone kept free at the start of each half.
- The other nets that two strips share leave on ten metal3 columns at the right edge (out 1 um wide, the others
  0.4 um). The rails are 1.6 um of metal1 with a tap strip under each, and 1 um metal3 straps join the rails at
  both ends.
- Cvx and Ccomp lie on metal5 and TopMetal1 over the current and amplifier strips, which use metal3 at most. Cvx's
  bottom plate is vss and covers the left part of the current rows. Its top plate reaches the vx column on
  TopMetal1. Ccomp lies over the columns with its bottom plate (pb) stacked straight down to the pb column.
- Rz stands upright right of the straps. Its lower end goes to the rep column on metal2, its upper end up to
  TopMetal1 and across to Ccomp's top plate, and its guard ring to the right vss strap.

The cell is 105.3 um x 79.1 um, 8335 um2 (cp.area_um2). The picture doc/cp_layout.png is generated from the GDS
by `doc/plots/layout.py cp` (KLayout through $PYTHON_EXE).

Some device changes come with the layout, with W and L kept. Every multi-finger current device is split into
single-finger units, so the extracted netlist holds ten sinks of 8 um, five replica sinks of 8 um, eight sources
of 5 um and four replica sources of 5 um, which LVS merges. Mpt_p is drawn as two fingers of 4 um.

### Wiring capacitance

The estimated wire loads have left the schematic so that LVS compares the bare devices. They were 3 fF on en_n,
pt, upi, upbi, dni and dnbi, 5 fF on rep and 10 fF on pb and vx. From the extraction that signoff makes
(`signoff extract signoff/cp.toml cp`, capacitance only), the wiring adds 739 fF in all (cp.wiring_fF), coupling
between nets included. Per net, with coupling counted on both nets:

| net | extracted (fF) | former estimate (fF) |
|---|---|---|
| ib | 102.2 | none |
| vx | 101.7 | 10 |
| ns, ps | 98.2, 83.2 | none |
| out | 87.7 | none |
| rn, rp | 62.8, 55.1 | none |
| pt | 54.0 | 3 |
| pb | 52.2 | 10 |
| rep | 50.1 | 5 |
| upi, dni | 27.5, 28.0 | 3 |
| upbi, dnbi | 23.7, 24.0 | 3 |
| en_n, en | 19.0, 14.8 | 3, none |
| up_no, dn_no | 16.6, 16.6 | none |
| up, upb, dn, dnb | 4.4 to 4.7 | none |

Most of it is coupling between neighbouring tracks and columns. The largest pairs are out to vx (32.1 fF), ib to
ns (19.5 fF) and ns to rn (16.0 fF), and ib has 52.3 fF to vss, mostly the 19 gate drops and the long track of
the current row under Cvx's bottom plate. The two halves match within 0.5 fF on every drive net. ps and ns run
from the current rows to the right-hand columns and back to the switches, about 150 um each, which is most of
their load. The extraction also holds a floating net of 10.1 fF (net_102_08_41_31), the body of Rz, which Magic
extracts apart from the resistor's two ends.

### Checks and results

`signoff run signoff/cp.toml -j 2` runs the configuration of kind analog that includes the locked row
pump_mismatch_cp, and `make lvs` runs its match alone (`signoff extract signoff/cp.toml cp`).

| check | result |
|---|---|
| drc | zero errors in the kit's KLayout deck (antenna and density rules not run) |
| lvs | 68 devices and 9 ports match |
| pump_mismatch_cp | missed at slow, see below |

The bench cp_alone drives the extracted cp alone. ib is an ideal current of vref / Rcp at the corner, read from
an rppd of Rcp's size (1 um x 96.5 um) with vref across it, which gives 20.11 uA at tt (the bias cell's ib_cp is
vref / Rcp within 0.3 %). en is high, up and dn are held by ideal levels, and out is swept from 0.19 to 0.91 V in
10 mV steps with up and then dn on. The figure is the worst of 100 x |Iup - Idn| / mean from 0.2 to 0.9 V. A run
takes 2 to 4 s of CPU, so the row's 90 runs take about 4 minutes.

| figure | tt | slow | fast |
|---|---|---|---|
| mismatch, no mismatch models, extracted (%) | 0.61 | | |
| mismatch, no mismatch models, schematic (%) | 0.52 | | |
| worst of 30 samples, extracted, 8244808 (%) | 3.00 | 5.21 | 2.69 |
| worst of 30 samples, extracted, 33269bd (%) | 2.41 | 3.88 | 2.07 |

Both extractions hold the same devices in another order, because the jumpers of 8244808 removed capacitors from
the netlist, and the mismatch sampler draws for each device in netlist order. The change of 3.88 to 5.21 % at
slow is therefore a second draw of the same spread. The worst sample of 8244808 (slow sample 28) is +5.21 % at
0.9 V, where the source is the stronger side, as in the earlier draws on the schematic (see the design failures).
The row stays pending.

### Effect on the IP's benches

signoff/jabfwd.toml names build/layout/cp.gds as the cp's layout, so every bench simulates the extraction. The
pump and pfdcp benches were run at tt with the cp key removed (schematic cp without its wire estimates, extracted
pfd) and with it, on the first layout (33269bd) and on the layout with the drive jumpers (8244808):
`signoff sim signoff/jabfwd.toml pump --corner tt --samples 30` and `... pfdcp --corner tt`.

| figure | schematic cp | extracted, 33269bd | extracted, 8244808 |
|---|---|---|---|
| pump: mismatch, worst of 30 samples (%) | 2.74 | 2.34 | 2.86 |
| pump: mean +- 3 sigma at 0.2, 0.55, 0.9 V (%) | 3.51, 2.95, 3.87 | -3.56, 3.09, 3.81 | -3.79, -2.62, 3.18 |
| pump: Icp up and dn at 0.55 V, range over the samples (uA) | 200.8 to 211.7 | 197.4 to 211.4 | 201.1 to 212.2 |
| pump: vx - out with en low, largest (mV) | 32.1 | 23.6 | 19.7 |
| pfdcp: dz_gain_ratio | 0.894 | 1.873 | 1.040 |
| pfdcp: lock_gain_ratio | 0.902 | 1.918 | 1.045 |
| pfdcp: net charge at zero error, kick (fC) | 0.44 | -5.66 | 0.01 |
| pfdcp: kick with out at 0.2 V and 0.9 V (fC) | -1.12, -2.77 | -11.55, -12.26 | -2.03, -3.06 |
| pfdcp: gain from 50 to 100 ps (uA) | 203.6 | 169.2 | 184.6 |
| pfdcp: gain near lock, -10 to +10 ps (uA) | 183.0 | 320.0 | 192.3 |
| pfdcp: minimum up pulse (ps) | 155.5 | 147.5 | 151.4 |
| pfdcp: lock offset (ps) | -2.42 | 18.47 | -0.06 |
| pfdcp: reference spur at 240 MHz with a Kvco of 600 MHz/V (dBc) | -61.3 | -64.1 | -65.9 |
| pfdcp: pfd and cp supply (uW) | 278, 571 | 261, 694 | 267, 594 |
| pfdcp: CPU of the bench (s) | 647 | 1006 | 821 |

The first layout ran the switch drives through the right-hand columns, about 150 um of track each, and their 60
to 77 fF slowed the steering gates so much that the gain near lock rose to 1.92 times the large-signal gain
(pfd_lock_gain, at most 1.25, failed). In design decks of the bench's phase runs with the extracted cp, taking
the drive nets' wiring out gave a ratio of 0.94, and taking out that of ps and ns gave 1.67. The drives now
climb on jumpers, and the ratio is 1.05 at tt.

The large-signal gain stays 9 % below the schematic's. With the drive wiring as first drawn, taking out the
wiring of ps and ns raised it from 169 to 199 uA, so most of the loss is the charge that the switches share with
those nodes.

The mismatch of the pump bench moves by the draw, as in cp_alone. On CI's draw its spread at 0.2 V now misses
3.75 % at tt (-3.79 %), while its spread at 0.9 V, pending on the schematic, is met there. On a second draw
(`--samples 30 --seed 7`) the schematic gives -3.48, -2.56 and 2.81 % at 0.2, 0.55 and 0.9 V and the extraction
-3.56, -2.76 and 2.94 %, all met, with a worst mismatch of 2.60 and 2.56 %.

At fast on 8244808 (`signoff sim signoff/jabfwd.toml pfdcp --corner fast`) dz_gain_ratio is 1.095 and
lock_gain_ratio 1.107 (at most 1.25), with a kick of -1.19 fC at 0.55 V (-2.19 and -2.64 fC at 0.2 and 0.9 V),
a gain of 208.6 uA from 50 to 100 ps and 229.4 uA near lock, a minimum pulse of 107.4 ps and 701 uW in the pump.

### Problems met while drawing

- The tap bars on the channel side of the current rows lay 0.72 um from the diffusion, and the gate poly came
  within 0.05 um of them (Gat.d, Cnt.e). The bars moved to 1.0 um.
- The dummies' gate ties, as wide as a gate drop, came 0.14 um from their outer stripes (M1.b). They are
  0.16 um of metal1 on the gate contact's own line now.
- A tap bar with no contacts over the whole row broke the latch-up rules (LU.d, LU.d1: at most 6 um of tap
  beyond a contact). Contacts sit between the gates on islands of metal1.
- TopVia1 boxes of 0.42 um made no cut, because Magic's cut rule keeps 0.1 um of border, and Cvx's and Rz's
  top connections were open. They are 1 um boxes.
- Rz's generator cell is placed by its fixed box, 0.46 um inside its drawn box, so the first wires missed its
  ends. The script takes the ends from the fixed box.
- The TopMetal1 route from Rz's upper end to Ccomp crossed the vx strap of Cvx, and LVS reported vx and rz
  shorted. Rz's upper end is rz now, and its lower end rep.
- Magic writes the rppd without EXTBlock (111/0), so LVS found no resistor. The script adds EXTBlock over every
  PolyRes shape of the GDS through KLayout after Magic writes it.
- The planted replica-finger fault patched only the schematic, and with the extracted cp in the benches it left
  pump_mismatch at 1.4 %. The patch now also turns the matched row's left dummy into a sixth replica unit, and on
  a patched copy LVS matches and two samples at tt give 18.0 and 19.3 %.

### Not run

The pump bench on the extraction was run at tt only, the pfdcp bench at tt and fast, and the loop's benches
not at all. The pump bench's nominal run (--samples 0) stops in its step deck at 160 ns, where out starts its
1 ns ramp from 0.2 to 0.55 V (timestep too small at vout's branch). It stops so on the schematic without wire
estimates as on the extraction, and the same deck with the nine former estimates put back into the schematic
runs through, so the replica and dump settling and the enable figures were not read on the cell as it is now. No row reads them, since the seeded runs skip the transients. Antenna and density rules
were not run, and no resistance was extracted.

## Design failures

- The replica amplifier was first a plain NMOS-input stage with a mirror load. At out = 0.9 V its input pair
  went into triode, rep fell 29 mV below out and the mismatch reached 3 % at tt. It was replaced by the
  rail-to-rail amplifier with summed mirrors.
- At the slow corner the mismatch then reached 2.6 % at 0.9 V, and 9.3 % when the PMOS source was doubled to gain
  headroom. Both came from the NMOS pair of the amplifier near triode under its PMOS diode loads. The loads were
  widened from 4 um to 16 um and the source kept at 80 um.
- With the sink at l = 1 um the worst seeded mismatch was 3.9 % (fast), a constant offset over the range from
  the sink and its replica. Both were made 2 um long.
- The replica loop oscillated at about 50 MHz at the fast corner. It showed up as a charge per cycle that
  drifted by 1.3 fC in the detector and pump bench. About 3 pF of PMOS gate and capacitor on pb put the second pole below the
  loop's unity gain. The PMOS sources went back to l = 1 um, the 0.6 pF capacitor on pb was removed, and Ccomp
  was raised from 0.3 pF to 2 pF.
- That loop then settled in 34 to 42 ns with up to 21 % overshoot, inside the 5 MHz loop's band. Its mirrors
  (16 um / 1 um at 10 uA) had poles near 80 MHz, and the 2 pF Ccomp with about 1 pF of gate on pb kept the
  crossover near 10 MHz. The source went to 40 um / 0.5 um, the mirrors to 0.6 um, and Ccomp to 0.25 pF with
  Rz for a zero near the second pole.
- With the amplifier mirrors at 0.3 um the loop settled in 4.7 ns, but the worst seeded mismatch at slow rose to
  6.2 % (0.9 V), from the amplifier's offset while the source works in triode. At 0.6 um it is 3.98 %.
- A MOS transmission gate as Rz moved too much over the corners (fast 10 % overshoot, slow 20 ns). It is rppd.
- With the rppd Rz ngspice reported a singular matrix at node rz (between Ccomp and Rz) at the first point of a
  sweep in 1 to 2 of 90 seeded runs, then converged by gmin stepping. The bench decks now carry 10 TOhm from each
  node to ground (rshunt), which adds under 0.1 pA.
- With en low the first cell pulled ib to vss and pb to vdd, so the pump sank for about 100 ns after en rose,
  and its steering switches still followed up and dn, so each pulse shared the dump node's charge with out (about
  80 mV on vctrl at tt). en now gates the switch drives and the pump keeps running.
- The dump buffer with 0.5 um mirrors had a gain of 0.96, which left vx up to about 14 mV from out at the ends
  of the range, and with its output at twice the mirror current it rang by 35 to 58 %. It has 1 um mirrors and a
  single output now.
- Icp x R falls 2.7 % at slow_cold. The bias side holds there: vr is 0.2 % below vref, and Mbias takes vr / Rcp
  within 0.3 % (operating point of the bench's static deck). The sink's copy of ib at 0.55 V is 10.26 at tt but
  9.82 at slow_cold. The steering gate drops 97 mV at tt and 176 mV at slow_cold, where both of its devices are
  weak at mid-rail, so the sink's drain sits at 0.45 V against its diode's 0.37 V at tt, and at 0.37 V against
  0.42 V at slow_cold. Steering and replica gates twice as wide would halve the drop, but in a design deck the
  replica loop's overshoot at fast rose from 4.9 % to 8.5 % with them, so Ccomp and Rz must be set again. It is
  not mended.
- The dump buffer's closed-loop output resistance is about 1 / gm of its pairs (5 kOhm). With en low, or
  between pulses, it absorbs the difference of the main source and sink, so in seeded runs vx stands up to
  32 mV from out (tt). Each switch-over then shares about 2 fC. It has not been mended.
- The enable gates at their first size (nand 2 um, nor 4 um and 1 um) left the steering gates half on during the
  minimum pulse, and the gain near lock was 2.1 to 2.5 times the gain from 50 to 100 ps (see Switch drive). Three
  times wider gates gave 1.15 at tt and 1.24 at fast, too close to the 1.25 of the project row. They are now five
  times wider (1.14, 1.10 and 1.18 at tt, slow and fast).
- With the three-times gates, Cvx was raised from 1 pF to 2 pF in a design deck at fast, to hold vx through the
  one-sided part of a long pulse. lock_gain_ratio went from 1.24 to 1.22 only, so Cvx was kept at 1 pF.
- The seeded mismatch at slow holds the 5 % limit with little margin (worst 3.98 % of CI's 30 samples, 5.28 % on a
  third draw of 60). The pump bench prints the signed mismatch at 0.2, 0.55 and 0.9 V, and on CI's draw at slow
  (signoff sim with --samples 30) its sigma is 1.34, 0.81 and 1.55 % with a mean of +1.1 % at 0.9 V, so the limit
  lies about three sigma out at the ends of the range, where the amplifier's offset meets the source in triode.
  On a second draw (--samples 60 --seed 7) at slow the worst is 4.66 % and the sigma 1.39, 0.88 and 1.51 %.
  Five sizings were tried on the same draw at slow, each as a netlist of its own:
  - Sink, replica sink, Mbias, source and replica source at twice the area (w and l by 1.41), both amplifiers'
    pairs 16 um / 1 um and 32 um / 1 um and the replica amplifier's mirrors at 1.2 um: sigma 0.67, 0.52 and
    1.14 %, but the mean at 0.9 V rose to +2.8 % and the worst to 5.01 %. The wider pairs sit at a lower
    gate-source voltage, which leaves the NMOS pair less drain headroom at 0.9 V on 1.14 V.
  - The current devices at twice the area and the replica amplifier's pairs at 8 um / 1 um and 16 um / 1 um
    (same w/l as drawn): worst 4.79 %, sigma at 0.9 V 1.45 % with a mean of +1.7 %.
  - The same with the PMOS source and its replica as drawn: worst 5.11 %.
  - The replica amplifier's pairs alone at 8 um / 1 um and 16 um / 1 um: worst 5.10 %, sigma at 0.9 V 1.65 %.
  In every case the longer devices moved Icp at slow from 184 to 170 uA or moved the mean at 0.9 V up, and
  none brought the ends' spread down without a larger offset. The cell keeps its sizes, and the spread rows stay
  pending.
  - A fifth try widened the four steering gates and the replica's gates twice (NMOS 12 um and 6 um, PMOS 32 um and
    16 um): worst 4.78 %, sigma at 0.9 V 1.19 %, but the mean there went to -2.5 %. The drop across the gates
    sets the source's drain voltage in triode, so their sizes move the mean at 0.9 V by several percent.
  Area is not the limit at the ends. The headroom of the source and the amplifier's NMOS pair at 0.9 V
  on 1.14 V is, and a fix needs an amplifier whose input pair keeps its drain headroom there.
- The first layout ran the switch drives from the enable gates through the right-hand columns, and their 60 to 77 fF
  of wiring, against 3 fF estimated, left the steering gates half on through the minimum pulse again. At tt the
  gain near lock was 1.92 times the large-signal gain and the kick -5.7 fC (pfdcp on 33269bd). The drives now
  climb straight from the enable gates to the switches on metal3 jumpers, with 24 to 28 fF, which gave 1.05 and
  0.01 fC (pfdcp on 8244808). See Layout.
- The ripple that the pump puts on vctrl takes dj to 1.53 ps at tt and 1.54 ps at slow once the model counts it
  (model.dj_all_ps, model bench on c84b1f2). With the design decks of Supply ripple at tt, these did not help: 2 pF
  from pb to vdd (0.096 against 0.093 uA on the schematic), 5 pF from ib to vss (0.092 uA), and a capacitor from
  vdd into either NMOS diode of the replica amplifier to feed Ccomp's current forward (0.21 to 0.27 against
  0.177 uA on the extraction). A smaller Ccomp helped (0.119 uA at 0.15 pF, 0.086 uA at 0.1 pF with Rz at
  8 kOhm and Cvx at 3 pF), but at 0.15 pF and 6 kOhm rep overshot its step by 20 % at tt, and the other sizes
  stopped the pump bench's step deck (timestep too small), as the drawn cell also does at tt (see Not run).
  The replica loop was also turned round to set the sinks' gate, with the source on a PMOS mirror held to vdd by
  2 pF. On the extraction edited to that circuit the current was 0.107 uA, but the nominal mismatch rose to
  1.9 % at 0.2 V, where the sink works in triode, and the step run at slow did not settle within 80 ns. Four
  times the dump buffer's current gave 0.104 uA at tt and 0.204 uA at slow on the 1 pF Cvx.
- Cvx was raised from 1 to 4.7 pF (three more cap_cmim of 28 um x 30 um over the logic and switch strips, 5f9d7c0).
  The current fell to 0.119, 0.185 and 0.074 uA, and the model bench gave model.dj_all_ps of 1.083, 1.138 and 0.902 ps
  with DRC, LVS, dead_zone, pfd_lock_gain and pump_mismatch met. In CI's run W the split loop then did not lock at
  fast (locked 0, static error -6.02 ps) and model_agreement rose to 31.9 % at tt and 24.5 % at fast, because the
  dump buffer's time constant on 4.7 pF, near 50 ns, puts a slow tail into the pump's charge inside the loop's band.
  Cvx went back to 1 pF. A faster buffer with the larger Cvx, or the four-times buffer alone, was not run in the
  loop.
