# Phase-frequency detector (pfd)

The pfd is a tri-state detector built from transistors on the 1.2 V supply. Each input has its own level
shifter, set-reset stage and output pair, and the up and dn halves are drawn alike so that their delays match.
The reset is taken from the final outputs and acts straight on the set-reset stages, with no reset gate between.
Every delay between a set-reset stage and its outputs is therefore inside the reset loop, and both outputs must
have swung before either one is cleared. This places the pulse-forming delay in the forward path, as in the RF
synthesizer thesis (section 5.2.3, Phase frequency detectors). A slower gate or a heavier load makes the minimum
pulse longer, but it cannot open a dead zone.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply |
| ref | in | reference, 1.0 V CMOS from the vregd domain, rising edge active |
| fb | in | divided feedback, 1.0 V CMOS from the vregd domain, rising edge active |
| up, upb | out | pump up control and its complement |
| dn, dnb | out | pump down control and its complement |

## Level shifters

A 1.0 V input would leave a 1.2 V PMOS partly on, so no PMOS gate sees ref or fb. The input drives an NMOS
pull-down on one side of a weak cross-coupled PMOS latch, and an NMOS pass device with its gate at vdd pulls the
other side down when the input is low. At 1.0 V the pass device has 0.2 V of gate drive and is off. The latch
output goes through one inverter to the clock of the set-reset stage.

## Set-reset stage and reset

Each half is a dynamic set stage with a static output node qb:
- While the clock is low, node x is charged through one PMOS and qb is held high.
- A rising clock discharges qb through the NMOS stack (clock and x), which sets the half.
- Once upb and dnb are both low, a PMOS stack gated by them pulls qb high. It is sized to win over the set stack
  before x has fallen, so the end of the pulse is one stage after the later of upb and dnb.
- Once up and dn are both high, an NMOS stack gated by them discharges x. x low releases the set stack and turns
  on a PMOS that holds qb high after the reset stacks let go.
- x stays low until the clock falls, so a clock that is still high after the reset cannot set the half again.

A half that is set is also cleared when its own clock falls, because qb is held high while the clock is low.
Pulses are far shorter than the 2 ns high phase, so this only limits the output for phase errors near half a
period.

After a reset, x would float low for the rest of the clock high phase, and leakage at 125 C could raise it
far enough to set the half again. A weak keeper (two 0.3 um / 1 um NMOS in series, gated by the clock and qb)
holds x low while the clock is high and the half is clear. It is too weak to pull x down in the time qb takes to
fall when the half is set. In a design deck at the slow corner with ref and fb at 10 MHz (50 ns high phases) and
fb 2 ns late, each output gave one pulse a cycle and x stayed below 1 mV for the rest of the high phase.

## Outputs

upb is qb through two inverters, and up is qb through a transmission gate held on and one inverter. The gate is
made a little slower than the first inverter, so that upb falls about 12 ps before up rises and rises about 9 ps
before up falls (tt). The pump steers each current with two transmission gates, to out (NMOS gate up, PMOS gate
upb) and to its dump node (NMOS gate upb, PMOS gate up). With upb first, the PMOS path to out opens before the
PMOS path to the dump node closes, so the source and sink always have a path, including near out = 0.9 V where
the NMOS halves barely conduct. The output inverters (6 um / 12 um) drive the pump's switch gates, about 45 fF
each, and the two reset stacks.

## Devices

Sizes are for one half. The other half is the same.

| device | type | w / l (um) | note |
|---|---|---|---|
| Mref_pull, Mref_pass | NMOS | 2 / 0.13 | level shifter |
| Mref_hold, Mref_hold2 | PMOS | 0.5 / 0.13 | weak latch |
| xref_clk | sg13g2_inv_1 | | clock of the set stage |
| Mup_arm | PMOS | 1 / 0.13 | charges x while the clock is low |
| Mup_pre | PMOS | 1 / 0.13 | holds qb high while the clock is low |
| Mup_set1, Mup_set2 | NMOS | 4 / 0.13 | set stack (clock, x) |
| Mup_clear | PMOS | 8 / 0.13 | holds qb high while x is low |
| Mup_rst1, Mup_rst2 | PMOS | 6 / 0.13 | reset stack on qb (upb, dnb) |
| Mup_disarm, Mup_disarm2 | NMOS | 4 / 0.13 | reset stack on x (dn, up) |
| Mup_keep1, Mup_keep2 | NMOS | 0.3 / 1 | keeper of x |
| Mup_a_n, Mup_a_p | NMOS, PMOS | 3, 6 / 0.13 | first inverter of upb |
| Mupb_n, Mupb_p | NMOS, PMOS | 6, 12 / 0.13 | upb driver |
| Mup_tg_n, Mup_tg_p | NMOS, PMOS | 1.5, 3 / 0.13 | transmission gate, held on |
| Mup_n, Mup_p | NMOS, PMOS | 6, 12 / 0.13 | up driver |

The drawn layout (see Layout) replaces the wire estimates that the schematic used to carry, 3 fF on each of the 22
internal nets and 8 fF on each output, so LVS now compares the bare devices.

## Testbench

`benches/pfdcp.py` runs the bias and lf schematics with the extracted pfd and cp. ref and fb reach the pfd with the loop's own edges.
Each input comes from a PWL with 50 ps edges through two sg13g2_inv_2 on a 2 x vref supply, as refbuf and the
chain's fb buffer deliver them in the top. Each carries one sg13g2_inv_2 for the clock inverters of its div4 (clk
on ref, fb4 on fb), 3 fF on the middle net and 8 fF on the pfd's input. The two paths are equal, so fb reaches the
pfd exactly the phase after ref, and the bench checks that to 0.5 ps every cycle. ref_edge_ps and fb_edge_ps are
the inputs' 20-80 % rising edges at zero error.

- Charge against phase error: at 250 MHz, with out held by a source at 0.55 V, for phase errors from -100 to
  +100 ps, and at zero error with out at 0.2 and 0.9 V. The net charge is the mean over the last four of eight
  reference cycles. The pulse widths are taken at vdd/2 on a settled cycle at zero error, and the pfd power over
  four cycles there.
- The offset where the charge curve crosses zero is printed as lock_offset_ps.
- The bench no longer runs its own ripple run (40 cycles at 240 MHz with the pump on the lf cell at the zero
  offset, for vctrl_fref_mv and a provisional spur_dbc_600 at 600 MHz/V). No row read those figures, and the
  model bench's spur part takes the reference spur at three vctrl levels with the corner's own Kvco and load
  (model notes). It cost about 290 s of CPU a corner (CI notes).

## Results

### With the loop's own input edges

The pfdcp bench now drives the detector through refbuf's inverters and the fb buffer (Testbench above). The runs
are `signoff sim signoff/jabfwd.toml pfdcp --corner C` on 2740daf, each with an empty run cache of its own. The
figures before the change come from the pfdcp bench of 6dade8d at tt and from the same 13 phase decks in the loop
bench's model fit at slow (loop notes), both with one ideal-edged inverter on each input.

| figure | tt before | tt | slow before | slow | fast |
|---|---|---|---|---|---|
| ref and fb input edge, 20-80 % (ps) | | 94.3, 94.3 | | 112.4, 112.4 | 75.3, 75.3 |
| net-charge table's zero (lock_offset_ps) | 0.21 | 0.21 | | -6.47 | 5.55 |
| gain near lock, -10 to +10 ps (gain_lock_ua) | 199.50 | 198.85 | 166.11 | 165.88 | 236.07 |
| gain from 50 to 100 ps (gain_ua) | 176.89 | 176.87 | 157.27 | 157.18 | 200.87 |
| dead_zone (dz_gain_ratio, at least 0.8) | 1.1247 | 1.1212 | | 1.0537 | 1.1675 |
| lock_gain_ratio (at most 1.25) | 1.1309 | 1.1275 | | 1.0570 | 1.1820 |
| kick at 0.55 V (fC) | -0.041 | -0.041 | 1.072 | 1.071 | -1.315 |
| worst kick of 0.2, 0.55 and 0.9 V (fC) | -3.042 | -3.041 | | -3.786 | -2.704 |
| minimum up pulse (ps) | 155.0 | 154.9 | | 218.1 | 110.0 |
| spur at 600 MHz/V, provisional (dBc) | -64.59 | -64.59 | | -62.55 | -66.68 |
| cpu_s | 474.0 | 472.9 | | 556.7 | 540.6 |

- The table moved by at most 0.7 uA of gain near lock and 0.003 of either ratio. The detector is insensitive to
  the edge rate itself as long as both inputs have the same one, which is what the buffer gives the top.
- The inputs' edges in the bench are 7 to 10 % slower than the loop's own at the detector (87.2 and 105.2 ps for
  fb at tt and slow). Both of the bench's paths start from a 1.0 V PWL and load each input with one kit inverter
  for its divider, while in the loop ref arrives at 1.2 V, fb comes from the div4 and the real dividers load
  them. Which of these makes the difference was not looked into.
- The bench's CPU did not grow measurably (472.9 s against 474.0 s at tt, run one after the other). Each input
  path gained two kit inverters on a deck of about 170 devices.


The pump's enable gates were made five times wider so that the steering gates are fully on within the shortest
pulse (cp notes). The table gives the pfdcp bench before (c8e97f5 at tt, and at slow and fast a design deck that
runs the bench's phase runs on the same cells) and after (`signoff sim signoff/jabfwd.toml pfdcp --corner C` on
2be3669 at tt and slow, and on 52422b1 at fast). lock_gain_ratio is the largest gain within 10 ps, taken from the
charge at zero, over the gain from 50 to 100 ps, and dz_gain_ratio the least.

| figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| gain from 50 to 100 ps (uA) | 263.6 | 215.6 | 250.0 | 192.1 | 282.6 | 241.4 |
| gain near lock, -10 to +10 ps (uA) | 615.9 | 240.7 | 529.3 | 209.8 | 698.1 | 276.3 |
| lock_gain_ratio (project row, at most 1.25) | 2.47 | 1.139 | | 1.103 | | 1.181 |
| dz_gain_ratio (at least 0.8) | 2.29 | 1.116 | | 1.092 | | 1.138 |
| kick at 0.55 V (fC) | -0.74 | 0.21 | -0.56 | -0.26 | -5.97 | 0.18 |
| kick at 0.2 V (fC) | -1.39 | -1.11 | | -0.52 | | -1.28 |
| kick at 0.9 V (fC) | 1.64 | -1.89 | | -2.73 | | -1.03 |
| minimum up pulse (ps) | 137.8 | 157.0 | | 218.6 | | 112.4 |
| pfd supply power at zero error (uW) | 220.8 | 275.3 | | 242.9 | | 313.9 |
| pump supply power at zero error (uW) | 533.2 | 575.6 | | 488.4 | | 681.6 |
| spur at 600 MHz/V, provisional (dBc) | -63.18 | -61.63 | | -60.66 | | -63.12 |

The gain near lock is now 1.10 to 1.18 times the gain from 50 to 100 ps, against 2.1 to 2.5 before, and the gain
near lock is 241, 210 and 276 uA at tt, slow and fast. The loop and the model take pfdcp.gain_lock_ua as the pump's
gain. The wider enable gates load the pfd's outputs, which lengthens the minimum pulse by about 20 ps and adds
about 50 uW to the pfd. The runs at tt and slow were made again on 7b1d078 with the present filter, and gave the same
charges and the spur given here (-61.08 and -60.11 dBc with the previous filter).

### Earlier runs

`signoff sim signoff/jabfwd.toml pfdcp --corner tt,slow,fast -j 2 --out build/pfd/pfdcp` on the schematic
netlists of bias, pfd, cp and lf, and the same bench at two crossings, ss at -40 C and ff at 125 C, both at
vdd 1.14 V (`--corner slow --at temp=-40 --at vdd=1.14` and `--corner fast --at temp=125 --at vdd=1.14`, out
build/pfd/pfdcp_sscold and build/pfd/pfdcp_ffhot). The runs used the
bias, cp and lf schematics of commit 900390d.

| figure | tt | slow | fast | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V |
|---|---|---|---|---|---|
| minimum up pulse (ps) | 151.5 | 211.7 | 108.0 | 208.2 | 134.6 |
| minimum dn pulse (ps) | 149.4 | 208.3 | 106.8 | 205.7 | 132.3 |
| dz_gain_ratio | 1.457 | 1.337 | 1.648 | 1.527 | 1.343 |
| kick with out at 0.2 V (fC) | 1.75 | 2.16 | 1.06 | 2.76 | 1.38 |
| kick with out at 0.55 V (fC) | -0.71 | 1.19 | -2.32 | 1.95 | -0.18 |
| kick with out at 0.9 V (fC) | -1.65 | -1.57 | -2.52 | -0.78 | -1.55 |
| gain from 50 to 100 ps (uA) | 223.7 | 215.8 | 237.3 | 211.3 | 253.6 |
| lock gain, -10 to +10 ps (uA) | 328.1 | 288.5 | 400.6 | 324.1 | 342.0 |
| lock offset (ps) | 2.08 | -4.06 | 5.52 | -5.76 | 0.51 |
| vctrl at fref, 240 MHz (mV) | 0.893 | 1.007 | 0.900 | 0.903 | 0.959 |
| vctrl peak-to-peak, last cycle (mV) | 14.5 | 12.4 | 16.0 | 14.8 | 13.6 |
| vctrl drift a cycle (mV) | 0.240 | 0.147 | 0.351 | 0.054 | 0.298 |
| spur at 600 MHz/V, provisional (dBc) | -59.1 | -58.0 | -59.0 | -59.0 | -58.4 |
| pfd supply power at zero error (uW) | 249 | 221 | 283 | 220 | 240 |
| pump supply power at zero error (uW) | 495 | 463 | 546 | 368 | 577 |

The minimum pulse fell from 245, 341 and 172 ps to 151, 212 and 108 ps. It is still above the 100 ps aimed at
except at fast, and it scales with the gate delay, so a pulse of 100 ps at slow would leave about 50 ps at fast.
The kick stays within 2.8 fC at every corner, crossing and level, against 10 fC.

The gain near zero error is now 1.34 to 1.65 times the gain from 50 to 100 ps, against 1.10 to 1.18 before.
The output drivers at their old size (4 um / 8 um) gave the same lock gain at fast in a design deck, so the edge
rate is not the cause. The
row only bounds it from below, but the loop sees the lock gain, which is up to 1.65 times the gain that the
filter was sized for. The current into out during a pulse is not a clean 200 uA. At tt it swings between about
-270 and +200 uA within the 150 ps, as the switches move the charge of the source and sink drains and of the dump
node, and the net charge is a small difference of these transients. Their balance shifts with the skew between
the up and dn pulses, and it shifts the more, the shorter the pulse. The pulse width and the pump's switching
must therefore be set together.

In the ripple run vctrl still drifts up by 0.05 to 0.35 mV a cycle at the offset taken from the held-out curve.
With about 6.1 pF on the node that is 0.3 to 2.1 fC a cycle, or 1 to 5 ps at the lock gain. The pump therefore
gives a different net charge on the filter than into a source, where the 15 mV steps of vctrl during each pulse
reach the dump buffer and the replica loop. The true lock offset lies those few ps further out. The ripple at
fref grows by about 4 % every eight cycles as vctrl rises, which is why the two DFT windows may differ by 5 %.

The pfd takes 220 to 283 uW, up from 172 to 222 uW, because of the wider stages and the short overlap of the reset
stack with the set stack. With the pump the pair takes 0.74 mW at tt, above the 0.5 mW of the plan. The pump's
200 uA and its 100 uA replica take two thirds of it.

## Layout

The layout is drawn by a Magic script, `layout/pfd.tcl`, and `make layout` writes build/layout/pfd.gds. It places
the kit's MOS generator cells and two sg13g2_inv_1 from the kit's GDS, and draws every wire itself.

### Floorplan

- The up half lies above a shared vss rail and the dn half is its mirror below, drawn by the same lines of the
  script, so both halves see the same wires and loads.
- Each half is one line of devices along x, NMOS next to the vss rail and PMOS under the vdd rail in one n-well
  with an n-tap strip below the rail. A channel of eight metal2 tracks lies between them.
- NMOS and PMOS never share an x range. Every gate therefore drops straight to its track on metal1 and every source
  and drain on metal3, and no drop crosses another. The track of each net is fixed by hand in the script, which
  stops if two nets on one track overlap.
- Source and drain stripes on a supply go to the rail on metal1. Devices of 4 um and more are drawn as two or four
  fingers (8 um as 4 x 2 um, 12 um as 4 x 3 um).
- The two vdd rails (1 um of metal1 each, as is the vss rail) are joined by 1 um metal3 straps at both ends, and a
  p-tap strip runs under the vss rail except where the inverters bring their own.
- up, upb, dn and dnb leave on four metal3 columns at the right edge, where the pump's switches are meant to sit,
  in the order up, upb, dnb, dn. In each half the other half's outputs run on the two tracks at the PMOS side of the
  channel, with the tied gate of a transmission gate on the track between them and the half's own upb, so no
  output of one half runs next to an output of the other. The tied gates of the transmission gates reach the right-hand vdd and vss straps on their own tracks, and those
  of the level shifters' pass devices the left-hand vdd strap.

The cell is 58.8 um x 29.8 um, 1754 um2 (pfd.area_um2). The picture doc/pfd_layout.png is generated from the GDS
by `doc/plots/layout.py pfd` (KLayout through $PYTHON_EXE).

### Wiring capacitance

From the extraction that signoff makes (`signoff extract signoff/pfd.toml pfd`, capacitance only), the wiring adds
209 fF in all, summed over the extraction's capacitors with coupling between nets included (a0688cc). Per net,
with coupling counted on both nets:

| net | extracted (fF) | former estimate (fF) |
|---|---|---|
| up, dn | 23.0, 24.6 | 8 |
| upb, dnb | 24.9, 25.5 | 8 |
| up_qb, dn_qb | 23.6 | 3 |
| up_x, dn_x | 9.9 | 3 |
| rm, a, t, m (each half) | 6.5 to 8.0 | 3 |
| ref_ck, fb_ck | 5.9 | 3 |
| ref_n, ref_h, r, k (each half) | 1.4 to 5.3 | 3 |

The outputs and qb carry three to eight times their estimates, because their tracks run most of the cell's length.
up couples 0.46 fF to dn, and each output about 3 to 5.5 fF to its own complement.

### The first drawing in the loop

The first drawing (b918912) ran the other half's output on the track next to the half's own and put the up and dn
columns side by side, so 10.2 fF coupled up to dn. On it, the pfdcp bench (extracted pfd, schematic pump) gave a
gain near lock a fifth below the large-signal gain:

| pfdcp figure | tt | slow | fast |
|---|---|---|---|
| gain near lock, schematic pfd (uA, CI's run P) | 240.7 | 209.9 | 276.3 |
| gain near lock, first drawing (uA) | 185.2 | 158.3 | 221.2 |
| gain near lock over the large-signal gain, first drawing | 0.911 | 0.882 | 0.977 |
| gain near lock, present drawing (uA) | 196.8 | 168.2 | 233.1 |
| gain near lock over the large-signal gain, present drawing | 1.016 | 0.968 | 1.066 |
| large-signal gain, present drawing (uA) | 194.5 | 174.3 | 219.9 |
| dead_zone (dz_gain_ratio), present drawing | 1.005 | 0.962 | 1.054 |

Near lock both outputs rise within a few ps of each other, and the first edge pulled the other output up through
the coupling, so the difference of the two widths grew more slowly than the skew. The present drawing
(a0688cc) places the tracks and columns as above, and the gain near lock is now within 7 % of the large-signal gain
at every corner. The runs are `signoff sim signoff/jabfwd.toml pfdcp --corner C` on b918912 and a0688cc. The
large-signal gain is 7 to 10 % below the schematic's, because the outputs carry three times their estimated load;
the filter is centred again on the gain near lock (lf notes).

### Checks and results

`signoff run signoff/pfd.toml` runs the configuration of kind analog that includes the locked dead-zone row, and
`make lvs` runs its match alone (`signoff extract signoff/pfd.toml pfd`).

| check | result |
|---|---|
| drc | zero errors in the kit's KLayout deck (antenna and density rules not run) |
| lvs | match |
| planted fault (upb and dnb columns on one strip) | caught by LVS |

The bench pfd_alone runs eleven copies of the extracted pfd in one deck, at phase errors of 0, +-2, +-5, +-10,
+-50 and +-100 ps. Each copy has its own sg13g2_inv_2 drivers on 2 x vref from PWLs with 50 ps edges, and its
outputs drive the first devices of the pump's enable gates at their schematic sizes (10 um on up and dn, 20 um PMOS
and 5 um NMOS on upb and dnb). Each output also carries its wiring as a capacitor to vss, the pump's own input net
in its extraction (`signoff extract signoff/cp.toml cp` on 6dade8d: 4.67 fF on up and dn, 4.45 fF on upb, 4.35 fF
on dnb, coupling counted as to ground) plus the
top's 4 fF estimate. The up-minus-dn width is taken at vdd/2, averaged over the last two of four 250 MHz
cycles, and dz_gain_ratio is its least gain within +-10 ps, taken from zero, over its gain from 50 to 100 ps.

On the first drawing, `signoff run signoff/pfd.toml -j 1` on 351ca49 (SIGNOFF PASS, and again on 0c46227 with the same runs) gave, on the
extracted netlist:

| figure | tt | slow | fast |
|---|---|---|---|
| dz_gain_ratio (at least 0.8) | 0.930 | 0.920 | 0.990 |
| largest gain within +-10 ps over the gain from 50 to 100 ps | 0.939 | 0.926 | 1.005 |
| gain of the width difference from 50 to 100 ps (ps/ps) | 1.090 | 1.062 | 1.097 |
| up minus dn width at zero error (ps) | 0.45 | 0.55 | 0.40 |
| minimum up pulse (ps) | 158.5 | 222.2 | 113.1 |
| minimum dn pulse (ps) | 158.1 | 221.6 | 112.7 |

The gain near lock stays within 8 % of the large-signal gain at every corner, so the extracted detector shows no
dead zone. The width difference gains 6 to 10 % more than one ps per ps of input skew, and the cause was not
looked into. Up is 0.4 to 0.55 ps wider than dn at zero error, which the loop takes up as a fixed offset. The
minimum pulse is within 4 ps of the pfdcp bench's on the schematic with wire estimates (157.0, 218.6 and
112.4 ps), though that bench loads the outputs with the whole pump.

The two crossings at 1.14 V were run on the same netlist with `signoff sim signoff/pfd.toml pfd_alone --corner slow
--at temp=-40 --at vdd=1.14` (and fast at 125 C) on 20a263e:

| figure | ss, -40 C, 1.14 V | ff, 125 C, 1.14 V |
|---|---|---|
| dz_gain_ratio | 0.865 | 0.988 |
| largest gain within +-10 ps over the gain from 50 to 100 ps | 0.878 | 0.997 |
| gain of the width difference from 50 to 100 ps (ps/ps) | 1.040 | 1.098 |
| up minus dn width at zero error (ps) | 0.39 | 0.54 |
| minimum up pulse (ps) | 221.7 | 140.0 |

The cold crossing holds the row with the least margin. There the width difference grows by 0.90 ps for each ps
of skew within 10 ps of lock and by 1.04 ps from 50 to 100 ps, so the gain near lock is 13 % low but still has no
step at zero.

With the pump's input wiring and the top's estimates on each output, `signoff sim signoff/pfd.toml pfd_alone
--corner C` on 2740daf gave the figures below. The tt column before them is the same bench on 6dade8d, with the
enable gates alone as the load.

| figure | tt before | tt | slow | fast |
|---|---|---|---|---|
| dz_gain_ratio (at least 0.8) | 1.0155 | 1.0285 | 0.9808 | 1.0974 |
| largest gain within +-10 ps over the gain from 50 to 100 ps | 1.0295 | 1.0409 | 0.9875 | 1.1121 |
| gain of the width difference from 50 to 100 ps (ps/ps) | 1.0571 | 1.0563 | 1.0759 | 1.0496 |
| up minus dn width at zero error (ps) | 0.32 | 0.35 | 0.42 | 0.28 |
| minimum up pulse (ps) | 161.7 | 165.9 | 232.9 | 118.3 |
| cpu_s | 164.4 | 188.7 | 164.3 | 142.8 |

The added 8.4 to 8.7 fF an output lengthen the minimum pulse by about 4 ps at tt and leave the dead-zone row with
the same margin. The capacitors add no devices. The two tt runs were made one after the other beside other work,
and on this machine such a pair differs by up to about 15 % in CPU with equal decks (loop notes).

The bench took 274 to 330 s of CPU a corner on the first drawing, with a time step of at most 2 ps. The tt deck run by hand with at
most 1 ps gave 0.9299 against 0.9302, so the coarser step is enough.

### Problems met while drawing

- A port label placed past the end of its metal2 track took the metal3 vdd strap below it, and LVS reported ref
  and fb shorted to vdd. The labels now sit on the tracks.
- The wide vss rail came within 0.11 um of the inverters' output metal (M1.b). The rail now stops short of the
  inverters, whose own rail carries vss across.
- The generator's metal2 on single gate contacts and on the stripes of the 0.3 um and 0.5 um devices is below the
  minimum area (M2.d). The gates are now contacted on metal1 only, and the narrow stripes get more metal2 on the
  side away from the gate.
- A single sg13g2_inv_2 driving the ref inputs of all eleven copies in the bench sat at 0.58 V when low, because
  every level shifter's pass device loads it. Each copy now has its own drivers.

### Not run

The pfd's layout key is not yet in signoff/jabfwd.toml, so the loop and block benches there still simulate the
schematic, which on this branch has lost its wire estimates. Mismatch samples were not run on the extracted pfd,
and the cp is not drawn yet.

## Design failures

- The first version used two sg13g2_dfrbp_1 flip-flops with a NAND of up and dn on RESET_B. Its minimum pulse was
  551 ps (tt), because the kit cell takes 230 ps from clock to Q and 300 ps from reset to Q. The flip-flops were
  replaced by the set-reset stage above.
- The first transistor version had an inverter after qb and two stages after that, which gave 351 ps. The
  outputs are now taken from qb through two stages, and the output stages were widened, which gave 237 ps.
- The reset was then a NOR of upb and dnb that discharged x, and x low turned on the PMOS that clears qb. The loop
  held five stages (two output stages, the NOR, the discharge of x and the rise of qb), and the minimum pulse was
  245 ps at tt, 341 ps at slow and 172 ps at fast. The first loop on transistors rang at slow and tt, in the order
  of these pulses. The NOR was removed and the reset stacks now act on qb and x straight from the outputs, with
  the set, clear and output devices widened. That gave 145 ps at tt in a design deck.
- In that version the transmission gate (3 um / 6 um) was faster than the first inverter, and up rose 16 ps
  before upb fell. At out = 0.9 V the pump's dump path closed before its PMOS path to out opened, and the kick
  at slow grew from 0.07 fC to -7.8 fC (-4.3 fC at 0.2 V). The gate was made 1.5 um / 3 um, so upb now leads,
  which gave -1.6 fC and 2.2 fC there in the same deck and lengthened the pulse by about 8 ps.
- Near lock the net charge moved 2.3 times the pump current for each ps of skew (pfdcp.gain_lock_ua 616 against
  gain_ua 264 at tt on c8e97f5), because the pump's switches were never fully on within the minimum pulse. The
  cause and the fix are in the cp notes. As a second step, two inverters (l = 0.3 um) were put before each reset
  gate to lengthen the pulse. In a design deck at fast with enable gates three times wider, this lowered
  lock_gain_ratio from 1.24 to 1.20, but it made the pulse longer at every corner. Five times wider gates alone
  gave 1.18, so the reset was left as it was.

