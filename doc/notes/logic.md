# Control logic (jabfwd_ctrl)

jabfwd_ctrl is one synthesisable SystemVerilog module in rtl/jabfwd_ctrl.sv, clocked by clk (ref/4, 60 to
62.5 MHz). It brings the loop up, picks the capacitor band, declares lock and follows drift. Everything runs in the
clk domain except two edge counters on fb4. rst_n resets every register asynchronously and is released through a
two-flop synchroniser in each of the two domains. The logic never gates the bias or vregd, which are tied on in the
analog top, so clk runs whatever the logic does.

| port | direction | function |
|---|---|---|
| clk | in | ref/4 |
| rst_n | in | asynchronous reset, active low |
| fb4 | in | fb/4, counted on both edges |
| link_idle | in | 1 when a band step may disturb the link |
| hi, lo | in | window comparator outputs |
| cfg_req, cfg_we, cfg_addr[3:0], cfg_wdata[7:0] | in | register request (toggle handshake) |
| cfg_ack, cfg_rdata[7:0] | out | acknowledge toggle and read data |
| ldo_en, vco_en, cp_en, preset | out | regulator, oscillator and pump enables, filter preset to vmid |
| win_sel | out | 1 calibration window, 0 tracking window |
| band[3:0] | out | capacitor band B |
| lock | out | lock |
| flag | out | cal_fail or drift flag |

Every output comes straight from a register, except band under override (a mux of two registers) and flag (an OR
of two). hi, lo, link_idle and cfg_req each pass a two-flop synchroniser.

## Sequencer

The sequencer leaves off as soon as the enable bit is set, and that bit resets to 1, so the PLL starts on reset
release without a register write. Clearing the enable bit returns it to off from any state. Times below are at
62.5 MHz.

| state | outputs | leaves when | time-out or bound |
|---|---|---|---|
| off | all enables low, preset high | enable set | none (waits for the register) |
| ldo | ldo_en | after 64 clk | fixed, 1.0 us |
| vco | ldo_en, vco_en, preset | after 64 clk | fixed, 1.0 us |
| search | as vco | after four counts | 4 × (8 + 128 + drain) clk, about 9.1 us; a drain over 16 clk or a count of 0 ends in fail |
| acquire | cp_en, preset for the first 10 clk, win_sel = 1 | after 10 + 128 clk (128 after a band step) | fixed, 2.2 us |
| check | as acquire | at once | at most 4 steps, and a step beyond band 0 or 15 ends in fail |
| compare | cp_en low, preset high | after at most two counts | drain over 16 clk ends in fail |
| locking | win_sel = 0 | four good lock windows | 32 lock windows (about 20 us) end in fail |
| track | lock | loss of lock, back to locking | none (locking bounds it) |
| fail | ldo_en, vco_en, preset, flag | enable cleared | none |

In fail, lock is low, flag is high and the pump is off with vctrl held at vmid. A dead oscillator gives a count of 0
in the first search window and ends there. A target beyond the top or bottom band ends in the check.

The pump sinks for about 100 ns after cp_en rises. We therefore raise cp_en with preset still high, and release
preset 10 clk (160 ns at 62.5 MHz, 167 ns at 60 MHz) later, every time cp_en rises: after the search, after a
compare, and after a band override. The pump's start never reaches vctrl.

## Counting

Two counters in the fb4 domain count rising and falling edges of fb4 while the window enable is high. The enable
is a clk register that crosses through two two-flop synchronisers, one on each edge of fb4, and each counter takes
its window from the synchroniser on its own edge. The two synchronised enables come back, ORed, through two clk
flops, and the clk side takes the counters as a bus only when that returned enable is low and two successive
samples agree. If fb4 stops inside a window, the returned enable never falls and the drain time-out ends the
sequence in fail. Before each window a clk register clears the counters asynchronously, which is safe because the
enable is low then.

Both ends of each counter's window are taken at an edge of its own kind, so when fb4 runs exactly at the clk rate
the count is 2W, with no phase dependence. Off that rate the two windows end on different edges, and the sum
resolves half a period of fb4 (1/2W). A count is 11 bits, and each counter saturates. A measurement is a settle (8 clk after a band
change, 32 clk for vctrl to return to vmid before a compare, 2 clk between lock windows), the window of W clk, and
a drain of about 5 clk.

## Band search

The search is successive approximation over B with the filter preset to vmid and the pump off. Each of the four
trials counts over the search window (W = 128 by default) after an 8-cycle settle. A trial bit is kept while the
count is at most 2W, and dropped when it exceeds 2W. A count can read one high or low (1/256, 0.39 %, about 0.56
band step), so the search ends on a band whose frequency at vmid lies between 0.56 step above the target and one
step below it. The four counts and their bands are kept for the check.

## Calibration-window check

After the search the pump takes over, and after the fixed acquisition wait the check reads hi and lo of the
calibration window, whether or not the loop has locked. With neither set, calibration is done. With hi set, B steps
up by one (vctrl is high, so the band is slow); with lo set, it steps down. Each step is followed by another
acquisition wait and check.

The check never returns to a band it has just left. When a step is followed by the opposite answer (a reversal), the
two bands are compared by their counts at vmid, and the band whose count lies nearer 2W is kept, the lower one on a
tie. The logic can't see vctrl itself, but with Kvco alike in neighbouring bands the lock voltage lies from vmid in
proportion to the band's frequency error at vmid, which the count measures. The search has usually counted both
bands already (the search band, and the rejected trial just above it), so those counts are reused. A band without a
count is counted with cp_en low and preset high, and the pump is then restarted under the preset rule above. After
a reversal there is no further check, and the sequencer goes to lock detection.

The choice is only as fine as one count. At the Kvco where reversals can happen at all (a band step wider than the
window), both bands lie within about 0.15 V of vmid, so a near tie costs little.

## Lock and loss of lock

Lock detection counts fb4 over lock windows (W = 32 by default) with win_sel = 0. Lock is declared after four
windows in a row whose count differs from 2W by at most 1 and in which neither hi nor lo of the tracking window
held throughout. Lock is lost after two windows in a row whose count differs from 2W by more than 2, or two windows
in a row with hi or lo held throughout. A loss sets the sticky loss bit, drops lock and returns to locking.

## Drift tracker

At the end of each lock window in locking or track, if hi or lo held throughout that window, the tracker steps B by
one towards the window centre (up for hi, down for lo). It does so only while the tracker is enabled, no override is
set, link_idle is high and B is not already at 0 or 15. Otherwise it raises the drift flag and waits, and the flag
clears once a step is taken or vctrl is back inside. After a step the next two windows are not judged by the
tracker or the loss rules, so the loop can settle.

## Registers

Requests use a toggle handshake. The host sets cfg_we, cfg_addr and cfg_wdata, then toggles cfg_req. While the
synchronised cfg_req differs from cfg_ack, the logic performs the write, loads cfg_rdata with the addressed register
one cycle later and then toggles cfg_ack. A write therefore reads back the new value. The bus must stay still from
the toggle of cfg_req to the toggle of cfg_ack.

| address | name | bits | access | reset |
|---|---|---|---|---|
| 0x0 | control | 0 enable, 1 band override, 2 tracker enable, 7:4 override band | read/write | 0x85 |
| 0x1 | band | 3:0 band B as driven | read | 0x08 |
| 0x2 | status | 0 lock, 1 sticky loss (write 1 to clear), 2 cal_fail, 3 drift flag, 4 hi, 5 lo | read | 0x00 |
| 0x3 | count low | 7:0 of the last count | read | 0x00 |
| 0x4 | count high | 2:0 of the last count, bits 10:8 | read | 0x00 |
| 0x5 | search window | W of the search in clk, at least 8 | read/write | 128 |
| 0x6 | lock window | W of lock detection in clk, at least 8 | read/write | 32 |
| 0x7 | state | 3:0 sequencer state (table above, off = 0 to fail = 9) | read | 0x00 |

A write below 8 to a window register is taken as 8. With override set, band[3:0] follows the override field at
once, the sequencer skips the search and the check on its next start, and the tracker does not step.

## Cosimulation top

rtl/jabfwd_ctrl_cosim.sv wraps the module with one input vector in[19:0] and one output vector out[19:0], because
vlnggen reorders ports. The bits are listed in the file. In a d_cosim instance the first node of each bracketed list
is the most significant bit, so the input list starts with cfg_wdata[7] and ends with clk. A list in the other
order gives a model whose outputs never move.

The library was built with Verilator 5.046 through ngspice's vlnggen. vlnggen takes the library's name from an
argument ending in .v, so the wrapper is passed through a link of that name:

```
mkdir -p build/cosim && cd build/cosim
ln -sf ../../rtl/jabfwd_ctrl_cosim.sv jabfwd_ctrl_cosim.v
ngspice vlnggen +systemverilogext+v jabfwd_ctrl_cosim.v ../../rtl/jabfwd_ctrl.sv
```

It writes jabfwd_ctrl_cosim.so without a warning. An option with a leading dash (such as -sv) is taken by ngspice
itself and the script then does nothing, hence the plus option. A short deck with ideal 62.5 MHz
clk and fb4 through adc_bridge loaded the library and ran 20 us: ldo_en rose 3 clk after reset release, cp_en at
11.28 us, preset fell 160 ns later and lock rose at 16.06 us.

## Verification

The reset bench (`signoff sim signoff/jabfwd.toml reset --out build/logic/reset`) compiles the module and
rtl/tb/jabfwd_ctrl_reset_tb.sv with Icarus (iverilog -g2012) and runs the testbench twice.

- driven: every input is known, clk and fb4 run during reset, and the testbench reads the status register at the
  end.
- x_inputs: every input but rst_n is X while reset is held, clk included. After release clk runs and cfg_req is
  known, because the handshake acts on its first change. fb4, hi, lo, link_idle and the rest of the bus stay X for
  100 clk, which is before the sequencer first reads them, and then become known.

rst_n starts unknown and falls at 1 ns, as at power-up, so the asynchronous reset sees an edge even with no clock.
Each run prints the 20 output bits in reset, shortly after release, after 1500 clk (by then locked) and after the
read. The bench counts X and Z bits over all of them and prints unknown_outputs. A compile failure, a missing or
extra checkpoint or any unparsed line fails the bench. It also runs `yosys -p "read_slang rtl/jabfwd_ctrl.sv;
synth -top jabfwd_ctrl"` and fails on an error or an inferred latch.

| run | result |
|---|---|
| reset bench, reset.unknown_outputs | 0 (both runs, 43ff482) |
| Yosys synth, cells | 1967 (310 flip-flops), no latch |
| Verilator --lint-only -Wall | no warning |
| design check, failures of 269 cases | 0 |

The design check, rtl/tb/jabfwd_ctrl_search_tb.sv, is a self-checking testbench with a counting stand-in of the
loop. The stand-in oscillator runs at (1 + 0.007 (B - 8)) (1 + krel (vctrl - vmid)) of the target, and with the
pump on vctrl settles to the band's lock voltage (limited to 0.2 to 0.9 V) with a 300 ns time constant. It is not
the model, and its results are a design check only. It is run by hand:

```
iverilog -g2012 -o build/check/search.vvp rtl/jabfwd_ctrl.sv rtl/tb/jabfwd_ctrl_search_tb.sv
vvp -n build/check/search.vvp
```

| cases | what is checked | result |
|---|---|---|
| DR3: target swept across every search boundary (bands 0.5 to 14.8) in 0.1 % steps at two fb4 phases, 202 | search band within one of the nearest band, lock within 1500 clk (25 us at 60 MHz), preset released at least 150 ns after cp_en | 0 failures, latest lock at 1129 clk |
| DR2: 300 MHz/V, thresholds 10 mV inward, target across one band step in 5 MHz steps, 13 | as above | 0 failures, latest lock at 999 clk |
| reversal: 200 MHz/V, so a step is wider than the window, 29 | as above, at most three band changes in the check, kept band nearest vmid to within one count | 3 reversals, 0 failures, latest lock at 1258 clk |
| reversal choice: window narrowed to 20 mV, 21 | kept band nearest vmid to within one count | 17 reversals, 0 failures, latest lock at 1259 clk |
| dead oscillator, target above band 15 | cal_fail, flag high, no lock | 0 failures |
| tracker | steps up while link_idle is high; with it low, flag and loss of lock; steps again once idle | 0 failures |
| registers | window write and read-back, sticky loss and its clear, band read-back, enable cleared turns every enable off | 0 failures |

Two changes were seen to be caught: a preset hold of 9 clk (144 ns) failed 244 cases, and the reversal keeping the
band farther from vmid failed 4 of the narrow-window cases. Keeping a search bit only below 2W (instead of at most
2W) left the search up to two bands low in 36 of the DR3 cases, which is why the rule is at most 2W.

The results are those of the run at 43ff482. At 60 MHz the latest lock seen, 1259 clk, is 21.0 us from reset
release. Lock detection takes about 160 clk (four
windows of 32 with their settle and drain), against the 2.1 us of the plan's budget.

The flow is not built yet.

## Logic bench

The logic bench (`signoff sim signoff/jabfwd.toml logic --corner tt`) runs jabfwd_ctrl through d_cosim with
Verilator, built by vlnggen at the start of the run, in a loop of the model. Each case is one ngspice run from
reset release (200 ns) with a fixed start, so the bench has no seed. The loop is the model with stated values,
not one corner's fit, because the logic is judged once:

- the model's detector (pfdmodel), its pump (pumpmodel, 200 uA flat) and two div4model for clk and fb4
- fbosc with the tuning law (8e9 / f)^2 = a0 + a1 v + sum c_k b_k, set for band 8 at 7.840 GHz at vmid, a band
  step of 0.70 % and 300 MHz/V there, the least gain the oscillator may have
- the plan's filter as plain elements (14 kohm, 7.2 pF, 0.8 pF) with a behavioural preset switch of 2 mS
- the comparators as thresholds 10 mV inside each window (0.23 and 0.87 V tracking, 0.40 and 0.64 V calibration)
  with 10 mV of hysteresis

No kit device is in the loop. In a trial of the drift case, the lf cell in place of the plain filter doubled the
CPU time (73 s against 35 s for 25.5 us). The time step is bounded at 60 ps, at which the trapezoidal rule runs
fbosc 0.07 % slow, so the search's bound below has 0.1 % of slack. The host reads the band, status and state
registers (addresses 1, 2 and 7) through the toggle handshake at the end of every run.

| case | runs | what is checked |
|---|---|---|
| dr2 | 11: target from band 8 at vmid up to 50 MHz above it (one band step is 55.5 MHz) in 5 MHz steps | search ends on a band whose frequency at vmid lies from one count plus 0.1 % above the target down to a band step below it, lock within 25 us of release, final band within one of the band nearest vmid, no band change after lock, flag low, status clean, state track, band read-back |
| dr3 | 4: 0.1 % below and above the search boundaries at bands 6 and 10, the two sides at oscillator start phases half an fb period apart | as dr2 |
| cal_fail | 1: oscillator 8 % slow at 250 MHz, so no band reaches 8.0 GHz | no lock, flag high, pump off with preset high, status cal_fail, state fail |
| drift_idle | 1: after lock the oscillator falls 1.35 % over 3 us (vctrl from 0.55 to 0.90 V), link idle | search and lock as dr2, before the ramp, then exactly one band step up, lock and flag low at the end, no loss or failure in status |
| drift_busy | 1: as drift_idle, link busy from 1 us before the ramp | no band step, flag high and the drift bit set |
| loss | 1: after lock the oscillator falls 5 % in 10 ns, beyond the pump's reach, link idle | lock falls within six lock windows of the jump, sticky loss set |

The search boundaries of DR3 are taken at two bands only, and the sweep of every boundary in 0.1 % steps at
two phases stays in the design check above, because each case here costs about 35 s of CPU.

The bench prints each case with its result and the figures below. A failed check adds one to logic.failures and
its case is printed with MISS and the reason. A run that ngspice ends with an error, or a table that can't be
read, stops the bench with a non-zero exit. The loss case's bound comes from the loss rules: the window of the
jump, two judged windows with a tracker step between them, two windows held off after that step, and one more
for the drain.

| run | failures | cases | cal_fail_caught | latest lock after release | CPU |
|---|---|---|---|---|---|
| 549ffdb, first RTL | 8 | 19 | 1 | 18.39 us | 749 s |
| 43ff482, counters mended | 2 | 19 | 1 | 18.39 us | 664 s |
| 82e9438, loss bound from the rules | 0 | 19 | 1 | 18.39 us | 666 s |

At 549ffdb the search ended a band high in dr2_10mhz and in the three drift and loss cases (see the failure
below), and there the extra check step put lock after the disturbance. The loss case also read the band register
while the tracker was still stepping. At 43ff482 only the loss case failed. Its lock fell 3.25 us after the jump,
five lock windows, as the rules allow, while the first bound was 3 us and the reads came before the loss. At
82e9438 every case passes. The bench takes about 11 minutes of CPU, over the 10 that were aimed at, because every
case runs the whole start from reset.

The planted slip tests/faults/tracker_ignores_link_idle.patch drops link_idle from the tracker's condition. Applied
to a copy of the project at 82e9438, the logic bench gave logic.failures = 2, both in drift_busy (a band step while
the link was busy, and no drift flag), and every other case passed.

## Failure met: a count resolved only whole fb4 periods

The logic bench's first run found the search ending on a band 0.6 % above the target at vmid, where the plan
allows one count (0.39 %). Both fb4 counters took the window enable from one synchroniser clocked on the rising
edge, so the falling-edge counter counted exactly as many edges as the rising one, and the sum was always even.
A search window of 128 clk therefore resolved 1/128 and not 1/256, and a band up to 0.78 % fast could be kept.
The design check did not see it, since it only asks for a band within one of the nearest.

The falling-edge counter now takes the window through its own two-flop synchroniser on the falling edge, and the
clk side waits for both returned enables to fall before it reads the counters. In lock the count is still 2W.
The reset bench, the design check and Verilator's lint pass on the mended module (43ff482).

## Level shifter

clk and fb4 leave their div4 on vregd with a 1.0 V swing. Each passes a lvlshift leaf (cells/lvlshift.sch) on its
way to the logic's ports in the analog top. The leaf has an inverter on vregd for the complement, a cross-coupled
PMOS pair on vdd with NMOS pulldowns nearly seven times as wide, so that a 0.98 V gate overcomes the PMOS at ss and
-40 C, and an output inverter on vdd. It draws only leakage when still.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V logic supply |
| vregd | supply | the divider's 1.0 V supply, for the input inverter |
| in | in | 1.0 V swing from div4 |
| out | out | 1.2 V swing to the logic |

The design bench (benches/lvlshift.py) drives the leaf from a kit inverter on vregd at 62.5 MHz with 50 ps edges
into it, loads it with 15 fF of wire and a kit buffer on vdd, and takes the delays at half of each supply, the
duty cycles, and the static current from both of the leaf's supplies with the input held low and high. It has
no row. The runs are of the schematic at 82e9438.

| run | rising delay (ps) | falling delay (ps) | duty in (%) | duty out (%) | static current (nA) |
|---|---|---|---|---|---|
| tt | 109.9 | 320.2 | 49.99 | 51.30 | 0.18 |
| slow | 141.8 | 434.5 | 49.99 | 51.82 | 1.06 |
| fast | 84.5 | 236.5 | 50.00 | 50.95 | 0.16 |
| ss, -40 C, 1.14 V | 139.5 | 434.4 | 49.99 | 51.83 | 0.008 |
| ff, 125 C, 1.14 V | 91.3 | 269.7 | 50.01 | 51.12 | 35.8 |

The falling output is the slower edge, because the node that drives the output inverter rises through the weak
PMOS. The duty cycle moves by at most 1.84 % (295 ps of a 16 ns period). Both edges of fb4 are counted, but a
count depends only on how many edges fall in the window, so the shift does not change it. The logic uses only
the rising edge of clk.

## Bench time in CI

In CI's run of 929fc76 the logic bench ran its cases one after another and ran out of its 20-minute time-out after
16 of 19 cases, with every core busy (each case took about 35 s of CPU and about a minute of wall time). The bench
now runs three cases side by side and reads them in order, and its time-out is 60 minutes. Its own run on the
change took 5.5 minutes with 0 failures in 19 cases.
