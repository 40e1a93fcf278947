# Divider chain (cmldiv2, cml2cmos, tspc2, div4, divchain)

The chain divides the vco by 32 and delivers fb to the pfd. Two CML dividers run from vdd and take the vco at 7.68
to 8.0 GHz, a converter turns the 2 GHz CML signal into a CMOS clock, and a TSPC divider and a static divider by 4
finish the count. A buffer of two kit inverters then drives fb to the pfd. The CMOS stages, whose delay moves
most with supply, run from vregd.

| stage | cell | supply | input | output |
|---|---|---|---|---|
| xdiv1 | cmldiv2 | vdd | ckp, ckn from the vco, 8 GHz | d1p, d1n |
| xdiv2 | cmldiv2 | vdd | d1p, d1n, 4 GHz | d2p, d2n |
| xc2c | cml2cmos | vregd | d2p, d2n, 2 GHz | c2c |
| xtspc | tspc2 | vregd | c2c, 2 GHz | t2 |
| xdiv4 | div4 | vregd | t2, 1 GHz | fbq, 250 MHz |
| xfbbuf1, xfbbuf2 | sg13g2_inv_2, two in series | vregd | fbq | fb, to the pfd and the fb4 divider |

spice/divchain.spice holds the chain with its ports `vdd vregd vss ib_div1 ib_div2 ib_c2c rst_n ckp ckn fb`.

## cmldiv2

The cell is a master-slave pair of CML latches with the slave outputs fed back inverted to the master. It has no
tail transistor. Three stacked devices do not fit in 1.14 V with a threshold near 0.5 V, so the clock pairs are the
current sources themselves. They are mirror outputs of the ib diode through 20 kOhm rppd resistors, and the clock
reaches their gates through cap_cmim coupling. The vco's 0.5 V common mode is therefore never seen by the latch, and
the same cell can take the first cell's outputs at about 0.85 V.

The data and hold pairs are 16 um wide. At about 40 uA/um their gm/Id is near 8, which gives each latch a loop gain
well above 1 with a 450 Ohm load. Narrower pairs at 75 to 100 uA/um did not regenerate (see below).

| device | size | role |
|---|---|---|
| Mbias | 0.62 um / 0.13 um | ib diode and mirror reference |
| Mck_m1, Mck_m2, Mck_s1, Mck_s2 | 16 um / 0.13 um, ng = 4 | clock pairs, 26 times the diode |
| Md_*, Mh_* | 16 um / 0.13 um, ng = 4 | data and hold pairs |
| Rl_* (rppd) | w = 1 um, l = 1.5 um | 450 Ohm loads |
| Ccp, Ccn (cap_cmim) | 7 um x 7 um | 75 fF clock coupling |
| Rcp, Rcn (rppd) | w = 0.5 um, l = 38 um | 20 kOhm bias feed from ib |

The wire estimate on qn is 5 fF against 3 fF on the other outputs, because qn crosses over to the master. The
imbalance also starts the divider in simulation. A perfectly symmetric latch pair has a balanced operating point
that a noiseless transient may keep for many cycles.

The second instance runs at 4 GHz and needs less current. divchain places a copy of the bias diode (XMsplit) on
ib_div2, so the second stage runs on half of it.

## cml2cmos

The converter starts with an NMOS pair on a 280 uA tail mirrored from ib, with 3 kOhm rppd loads. The tail keeps
ap + an constant, so each side is symmetric about its mean even though the CML outputs of xdiv2 are not. Each side
then has a slicer made of an NMOS and a PMOS whose gates are coupled and biased on their own. The NMOS gate (gp)
takes ap through 55 fF of cap_cmim and is held by 20 kOhm of rppd from the slicer's output, so it sits where the
NMOS sinks the PMOS's idle current. The PMOS gate (gpp) takes ap through a second 55 fF and is biased through
20 kOhm from pbias, a PMOS diode that carries 60 uA from ib. No stage therefore needs both devices on at one gate
voltage, and the slicer works where Vtn + |Vtp| exceeds vregd (ss and -40 C on 0.98 V). The slicer outputs swing
0.15 to 0.94 V there.

The first rail inverters (6 um PMOS, 1 um NMOS) have their trip point near the slicer's idle level, about 0.58 V at
that crossing, so that the slicer's duty reaches the rails unchanged. A second inverter on each side brings the
signals to zp and zn, and a weak cross-coupled pair there pulls the two sides' edges together. out is driven from
zn, and an equal inverter on zp balances the load.

| device | size |
|---|---|
| Mbias, Mtail | 4 um / 0.5 um, Mtail m = 14 |
| Min_p, Min_n | 4 um / 0.13 um, ng = 2 |
| Rload_p, Rload_n (rppd) | w = 0.5 um, l = 5.5 um (2.9 kOhm at tt) |
| Cin_p, Cin_n, Cinq_p, Cinq_n (cap_cmim) | 6 um x 6 um (55 fF) |
| Rfb_p, Rfb_n, Rpb_p, Rpb_n (rppd) | w = 0.5 um, l = 38 um (20 kOhm) |
| slicers (PMOS / NMOS, L = 0.13 um) | 6 um (ng = 2) / 3 um |
| Mpb_n, Mpb_p | 4 um / 0.5 um m = 3 (60 uA), 6 um / 0.13 um ng = 2 (the slicer PMOS's diode) |
| first rail inverters | 6 um (ng = 2) / 1 um |
| second rail inverters | 2 um / 1 um |
| keepers | 0.5 um / 0.3 um |
| output and balance inverters | 2 um / 1 um |

## tspc2 and div4

tspc2 is the nine-transistor TSPC flip-flop with its inverted output fed back as D, followed by an inverter that
gives q. div4 is a twisted ring of two sg13g2_dfrbp_1 flip-flops, so q has 50 % duty and comes from a single clocked
flip-flop. rst_n clears both flip-flops, and q is low during reset. The same cell serves for fb4 and clk.

## Feedback buffer

The pfd's inputs switch at their own threshold, so a difference between the edge rates of refi and fb shows as a
static phase offset in lock. refi comes from refbuf's two sg13g2_inv_2 on vregd and carries the clk divider, the
pfd's ref input and 8 fF of wire. The chain's fb now has the same driver and load:
- xfbbuf1 and xfbbuf2 are sg13g2_inv_2 on vregd, as in refbuf, so fb keeps the polarity of the div4's q.
- fb carries the fb4 divider beside the pfd's fb input and its 8 fF estimate, as refi carries the clk divider.
- fbq and fbb carry 3 fF wire estimates, and refbuf's middle net refb got the same 3 fF in the top.

Before the buffer, the div4's q (an inv_1-sized output stage inside sg13g2_dfrbp_1) drove the pfd, the fb4
divider and the wire directly, and fb's edge was about twice refi's. The buffer moves fb's mid-level crossing 67
to 91 ps later, which costs about 0.15 degrees of margin at the loop's crossover.

We also tried feeding the fb4 divider from fbq, before the buffer, so that the buffer drives the pfd alone. fb's
edge then came out about 20 % faster than refi's (ratio 0.79 to 0.80 in the design deck below), at the edge of
the 20 % allowed, because refi still carries its own divider. Both dividers therefore stay on the buffered nets.

## Results

We ran benches/divchain.sp through `python3 -m jabfwd.divider --corner CORNER --fin F` after `make netlist`. The
bench drives the chain from a 0.8 V peak differential sine around 0.5 V behind 100 Ohm a side, takes ib_div1,
ib_div2 and ib_c2c from the bias cell, sets vregd to twice vref from a source and loads fb with a copy of the pfd
input devices and a second div4. The ratio counts input cycles per fb cycle. Power includes each stage's 20 uA of
ib at vdd. Delay runs from the vco's clocking edge to the rising fb edge, summed over the stages.

| corner | input (GHz) | ratio | c2c duty (%) | delay (ps) | div1 (mW) | div2 (mW) | c2c (mW) | tspc2 (mW) | div4 (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.6 | 32 | 50.6 | 949 | 3.91 | 2.32 | 0.43 | 0.044 | 0.053 |
| tt | 8.0 | 32 | 50.8 | 947 | 3.88 | 2.27 | 0.44 | 0.046 | 0.056 |
| tt | 8.1 | 32 | 50.9 | 946 | 3.87 | 2.26 | 0.44 | 0.046 | 0.057 |
| slow | 7.6 | 32 | 51.3 | 1083 | 3.17 | 1.92 | 0.43 | 0.044 | 0.055 |
| slow | 8.1 | 32 | 51.8 | 1082 | 3.13 | 1.88 | 0.44 | 0.046 | 0.058 |
| slow | 9.0 | 32 | 54.2 | 1084 | 3.07 | 1.82 | 0.44 | 0.050 | 0.065 |
| fast | 7.6 | 32 | 50.4 | 808 | 4.48 | 2.57 | 0.45 | 0.044 | 0.052 |
| fast | 8.1 | 32 | 50.5 | 809 | 4.45 | 2.51 | 0.45 | 0.046 | 0.056 |

The stage delays at tt and 8 GHz are 38 ps (xdiv1), 43 ps (xdiv2), 322 ps (xc2c), 141 ps (xtspc) and 403 ps (xdiv4).

At the slow corner we raised the input until a stage stopped dividing:

| stage | works at | fails at |
|---|---|---|
| xdiv1 | 11.5 GHz | 12 GHz |
| xdiv2 | 5.25 GHz (chain at 10.5 GHz) | 5.5 GHz (chain at 11 GHz) |
| xc2c | 2.25 GHz (chain at 9 GHz) | 2.5 GHz (chain at 10 GHz), c2c stays above 0.56 V |

The chain therefore works to at least 9 GHz at slow, and the converter sets its limit. At tt and 8 GHz the first
stage draws 3.9 mW, above the 3.6 mW planned, and the second draws 2.3 mW against 1.8 mW, so the two cmldiv2 take
6.2 mW against the 5.4 mW budget. Most of the excess comes from the large vco drive, which lifts the clock pairs'
mean current well above their bias. Trimming the mirror by 6 % saved only 1.5 % and pushed the slow duty to 58 %
with the converter of that time, so we kept the full current.

### Feedback buffer

The buffer was sized in a design deck of the chain's last stage and refbuf at each corner (under build/, not
kept): a 1 GHz clock through an sg13g2_inv_1 into the schematic div4, the buffer, the schematic pfd, both
transistor dividers and the wire estimates of 6dade8d, with refi driven as the loop bench drives the top. Edges
are 20-80 % rise times on each node's own levels.

| corner | refi (ps) | fb, div4 output alone (ps) | ratio | fb, buffered (ps) | ratio | fb, fb4 before the buffer (ps) | ratio | added delay, buffered (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 78.3 | 164.9 | 2.105 | 79.7 | 1.018 | 62.0 | 0.791 | 78.6 |
| slow | 94.4 | 194.4 | 2.058 | 95.8 | 1.014 | 74.4 | 0.788 | 91.0 |
| fast | 62.1 | 132.8 | 2.140 | 63.6 | 1.025 | 49.8 | 0.802 | 66.7 |

The loop bench's step run, with every block on transistors and the extracted pfd and cp, gives fb_edge_ratio
1.018 at tt (87.2 ps against 85.7 ps) and 1.014 at slow (105.2 ps against 103.8 ps) on 6dade8d (loop notes).
Fast was run in the design deck only. Both edges are about 10 % slower in the loop than in the deck, whose pfd
is the schematic without its drawn wiring, and the ratio is the same.

### divchain bench after the converter fix

The table above predates the present cmldiv2 loads and converter. The figures below come from the divchain bench
of signoff/jabfwd.toml on the schematics, with the converter as changed in commit 95cdf8b. It runs the chain as
above at 8 and 9 GHz, with powers taken the same way.

| run | corner | input (GHz) | ratio | c2c duty (%) | delay (ps) | div1 (mW) | div2 (mW) | c2c (mW) | tspc2 (mW) | div4 (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| sscold | slow, -40 C, 1.14 V | 8 | 32 | 49.4 | 1173 | 2.69 | 2.67 | 0.423 | 0.045 | 0.057 |
| sscold | slow, -40 C, 1.14 V | 9 | 32 | 54.8 | 1192 | 2.60 | 2.60 | 0.417 | 0.049 | 0.065 |
| corners | tt | 8 | 32 | 49.7 | 909 | 3.56 | 3.40 | 0.529 | 0.046 | 0.056 |
| corners | tt | 9 | 32 | 49.9 | 905 | 3.46 | 3.32 | 0.552 | 0.051 | 0.063 |
| corners | slow | 8 | 32 | 49.9 | 1042 | 2.82 | 2.82 | 0.522 | 0.046 | 0.057 |
| corners | slow | 9 | 32 | 49.9 | 1044 | 2.74 | 2.78 | 0.542 | 0.050 | 0.065 |
| corners | fast | 8 | 32 | 49.6 | 778 | 4.20 | 3.91 | 0.539 | 0.046 | 0.055 |
| corners | fast | 9 | 32 | 49.8 | 777 | 4.11 | 3.80 | 0.564 | 0.051 | 0.062 |
| ffhot | fast, 125 C, 1.14 V | 8 | 32 | 49.5 | 710 | 3.55 | 3.38 | 0.614 | 0.047 | 0.056 |
| ffhot | fast, 125 C, 1.14 V | 9 | 32 | 49.6 | 708 | 3.48 | 3.35 | 0.643 | 0.052 | 0.063 |

The stage delays (ps), each from the input edge that clocks the stage, are:

| run | corner | input (GHz) | xdiv1 | xdiv2 | xc2c | xtspc | xdiv4 |
|---|---|---|---|---|---|---|---|
| sscold | slow, -40 C, 1.14 V | 8 | 45 | 48 | 409 | 163 | 509 |
| sscold | slow, -40 C, 1.14 V | 9 | 44 | 47 | 409 | 166 | 526 |
| corners | tt | 8 | 42 | 45 | 279 | 140 | 403 |
| corners | tt | 9 | 41 | 45 | 281 | 135 | 403 |
| corners | slow | 8 | 46 | 44 | 318 | 158 | 476 |
| corners | slow | 9 | 44 | 43 | 319 | 150 | 488 |
| corners | fast | 8 | 40 | 44 | 239 | 124 | 330 |
| corners | fast | 9 | 39 | 44 | 243 | 122 | 330 |
| ffhot | fast, 125 C, 1.14 V | 8 | 41 | 39 | 207 | 118 | 305 |
| ffhot | fast, 125 C, 1.14 V | 9 | 39 | 38 | 209 | 116 | 306 |

The runs are:

| run | command |
|---|---|
| sscold | `signoff sim signoff/jabfwd.toml divchain --corner slow --at temp=-40 --at vdd=1.14` |
| ffhot | `signoff sim signoff/jabfwd.toml divchain --corner fast --at temp=125 --at vdd=1.14` |
| corners | `signoff sim signoff/jabfwd.toml divchain --corner tt,slow,fast -j 2` |

Before the fix (commit 810eb9d) the sscold run stopped at 8 GHz with no fb edge. The same bench at tt gave ratio
32, a c2c duty of 49.5 % (8 GHz) and 49.9 % (9 GHz), 316 ps in xc2c and 0.438 mW (8 GHz) and 0.453 mW (9 GHz) for
the converter, so the fix costs 0.09 mW at tt. The c2c duty of 54.8 % at 9 GHz in the cold is the closest to the
45 to 55 % window. At 8 GHz, the top of the band, every run holds 49.4 to 49.9 %.

Not run yet: mismatch samples, supply ripple on vregd, the ldo in place of the vregd source and the real pfd as load.

## Failures met and fixed

- fb's slow edge gave the detector a static offset. The div4's q drove the pfd, the fb4 divider and 8 fF directly,
  with a 20-80 % edge of 201, 236 and 160 ps at tt, slow and fast against refi's 103, 123 and 81 ps (the design
  review after the detector and pump were drawn). The pfd's inputs switch at their own threshold, so the whole
  transistor deck locked at -28.9 ps at tt and -65.3 ps at slow, and the split run, whose stand-in had refi-like
  edges, did not show it. fb now goes through the two-inverter buffer above, and its edge is within 2.5 % of
  refi's at every corner.

The other figures in this list come from design decks of the same chain with 20 uA sources in place of the bias cell,
except the 9 GHz duty figures of the fifth item, which come from the bench.

- The first cmldiv2 had an NMOS tail mirror under the clock pairs. The tail node sat at 37 mV at tt, the tails were
  in triode and the cell drew a third of its planned current. The clock pairs now act as the current sources.
- The latches then did not regenerate, and the outputs moved by less than 1 mV. The data and hold pairs ran at 75 to
  100 uA/um with a gm/Id of 5 to 6, so the latch gain was about 1. Widening them to 16 um and raising the loads to
  450 Ohm fixed it.
- The first cml2cmos was a differential pair with a PMOS mirror load. Its duty fell to 43.6 % at tt once xdiv2 ran on
  half current, and doubling its tail broke it entirely (13 %). It was replaced by the self-biased slicers.
- The keepers first sat right after the slicers. At slow the slicer outputs swung only 0.3 to 0.8 V and the keepers
  held their state, so c2c stopped. We moved them one inverter later and widened the slicers, and the slow duty went
  from 55.8 % to 51.1 %.
- With the slicers on d2p and d2n directly, the slow duty at 9 GHz moved from 51.8 % to 58.3 % when the cmldiv2
  current was cut by 6 %. Each single-ended CML output was high for 56 % of the cycle, because the clock pairs that set the CML
  current also move the common mode. The input pair with a real tail restores the symmetry, and the slow duty at 8.1 GHz
  now moves by less than 1 % for a 12 % cut in the cmldiv2 current.
- The bench stopped with "timestep too small" at the last time point at 9 GHz, because the stop time was not on the
  step grid. The step is now rounded down to 1 fs and the stop time up to 1 ps.
- In the whole transistor loop at slow (`signoff sim signoff/jabfwd.toml loop --corner slow`), the second cmldiv2
  on half current stopped dividing a few cycles after start, and fb never toggled. The vco gives 0.55 V pk
  differential there, less than the bench's source, and the first stage's output swing of 0.35 V pk then left the
  second stage's clock pairs too little current. With the split diode taken out of divchain the second stage runs
  on the full 20 uA reference and divides with 0.23 V pk at its output (a 10 ns design deck of the same loop at
  slow). The two cmldiv2 now draw about 2 mW more than the figures above, which were taken at half current.
  On full current the second stage then ran free at about 3.4 GHz at slow instead of dividing its 4 GHz input,
  because the first stage's swing could not pull it in. The loads of both latches went from 450 to 590 Ohm (rppd
  l = 2.0 um). The first stage's swing rose to 0.38 V pk and the second stage divides with 0.58 V pk at its output
  at slow, and fb comes every 4.0 ns at tt, slow and fast (16 ns design decks of the whole loop's open-loop run).
- At the slow and cold crossing (ss, -40 C, vdd 1.14 V, vregd 1.02 V) c2c stayed at 1.02 V while both cmldiv2
  divided (d2p and d2n 0.44 to 1.095 V), so fb never toggled (divchain bench, run sscold of the results). We
  found the cause in 12 ns design decks at that crossing, with the bias cell, xdiv2 driven by a 4 GHz sine like its
  bench input d1 (0.53 to 1.02 V) behind 590 Ohm, the converter, and tspc2 as its load:
  - The slicers' trip point was 0.51 V against thresholds of 0.51 V (NMOS) and 0.52 V (PMOS). Each slicer ran on
    3 uA, and its gain at 2 GHz was about 1.2, with the rail inverters no better.
  - The tail mirror (1 um / 0.5 um at 0.2 V overdrive) was in triode at the input crossing, where the tail sat at
    0.11 V, and passed 118 uA of its 168 uA. ap and an swung 0.36 V pk-pk, gp and gn 0.29 V pk-pk.
  - The signal reached only 0.43 to 0.80 V at yp and yn, too little to overturn the zp, zn keepers, so they held.
  - Neither the 0.77 V input common mode from xdiv2 nor the keepers alone were the cause. With the keepers cut
    to 0.15 um, zn still swung only 0.47 to 0.90 V and c2c did not toggle.

  The mirror is now 4 um wide (about 0.1 V overdrive), the tail 280 uA (m = 14) and the loads 2.9 kOhm. In the
  deck gp then swings 0.44 V pk-pk, and c2c has 49.2 % duty at 8 GHz and 52.1 % at 9 GHz. The wider mirror alone
  left c2c stuck, and the larger tail and loads on the old mirror gave 65.5 % duty at 9 GHz. The tail costs about
  0.1 mW more at tt.

- Slow silicon never met the lowest vregd at the corners, since the slow corner carries vref 0.51 V. At ss,
  -40 C, vdd 1.14 V and vref 0.49 V (vregd 0.98 V) the chain counted 64 and 75 vco cycles an fb cycle at 8 GHz
  (`signoff sim signoff/jabfwd.toml divchain --corner slow --at temp=-40 --at vdd=1.14 --at vref=0.49`, on
  c8e97f5). There Vtn + |Vtp| exceeds vregd, and the self-biased slicers sat at a trip point where both devices
  were nearly off. We tried, in 8 to 16 ns design decks of the bench at that crossing:
  - An NMOS slicer on a 60 uA PMOS current load, held by its 20 kOhm feedback. xn swung only 0.30 to 0.73 V and
    the keepers held c2c at 0.
  - The PMOS gate coupled from ap through its own 55 fF and biased from a 60 uA diode. xn then swung 0.11 to
    0.96 V, but c2c had about 37 % duty and tspc2 did not divide.
  - The PMOS bias taken from a replica slicer NMOS whose gate sat at a self-biased copy of the rail inverter, so
    that the slicer idles at that inverter's trip point. At the crossing that point is near Vtn, the slicers idled
    on a few uA, and xn swung only 0.23 to 0.74 V.
  - A set-reset latch on zn and zp pulled down from yp and yn, so that only the slicers' falling edges count. Each
    rising edge then waited on the latch's PMOS against the pull-down, and zn was high for 29 % of the cycle.

  The converter now has the second version's slicers with the first rail inverters at 6 um / 1 um, whose trip
  point sits near the slicer's idle level, and c2c has 50.5 % duty. tspc2 then still divided wrongly (48 counts,
  t2 high 67 % of the time), since its 1 um devices were too slow at 0.98 V in the cold. Its devices and the
  converter's output inverter are now twice as wide, and the chain counts 32 at 8 GHz (c2c duty 50.3 %, 1207 ps
  in all, converter 0.535 mW; `--out build/div_sc4` on 8630046). At 9 GHz it still counts 64 there, so the chain
  keeps no toggle margin above the band at that crossing (pending).

## Running the bench now

The figures above that name a `python3 benches/...` or `python3 -m jabfwd.divider` command were made with the
project's own table of corners, which has since been removed so that signoff alone sets the corners and models.
The bench now runs only through signoff, as `signoff sim signoff/jabfwd.toml divchain --corner tt` (tt, slow or
fast, with `--at temp=-40 --at vdd=1.14` and the like for a crossing), and CI runs it at the three corners.
