# Control logic (jabfwd_ctrl)

jabfwd_ctrl is one synthesisable SystemVerilog module in rtl/jabfwd_ctrl.sv, clocked by clk (ref/4, 60 to
62.5 MHz). It brings the loop up, picks the capacitor band, declares lock and follows drift. Everything runs in the
clk domain except two edge counters and a reference watchdog on fb4. rst_n resets every register asynchronously
and is released through a two-flop synchroniser in each of the two domains. The logic never gates the bias or
vregd, which are tied on in the analog top, so clk runs whatever the logic does.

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
| flag | out | cal_fail, drift flag, locking again after a loss, or reference lost |

Every output comes straight from a register, except band under override (a mux of two registers), cp_en and lock
(each a clk register gated by the fb4 register reference_lost) and flag (an OR of four). hi, lo, link_idle and
cfg_req each pass a two-flop synchroniser.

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
| check | as acquire | at once | at most 4 steps; a step beyond band 0 or 15, or hi or lo on the band tried after a reversal, ends in fail |
| compare | cp_en low, preset high | after at most two counts, to acquire on the band tried | drain over 16 clk or a count of 0 ends in fail |
| locking | win_sel = 0 | four good lock windows | 32 lock windows (about 20 us) end in fail, for the first lock after calibration only |
| track | lock | loss of lock, back to locking with flag high | none |
| fail | ldo_en, vco_en, preset, flag | enable cleared | none |

In fail, lock is low, flag is high and the pump is off with vctrl held at vmid. A count of 0 in a search window
ends the sequence in fail. On transistors a dead oscillator does not give a count of 0, because the CML dividers
run free without an input clock, so fb keeps toggling; where the sequence then ends has not been run on
transistors. An oscillator that stops inside a counting window leaves the returned window enable high, and the
drain time-out ends the sequence in fail, in every state that counts. A count of 0 in lock detection also ends in
fail. A target beyond the top or bottom band ends in the check.

The time-outs are therefore the count of 0, the drain of 16 clk, the four check steps (or a step beyond band 0 or
15), the 32 windows of the first lock, and the reference watchdog below.

The pump's first cut sank for about 100 ns after cp_en rose. We therefore raise cp_en with preset still high, and
release preset 10 clk (160 ns at 62.5 MHz, 167 ns at 60 MHz) later, every time cp_en rises: after the search, after a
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

The check never returns to a band it has just left. When a step is followed by the opposite answer (a reversal),
neither of the two bands holds vctrl inside the window. In a band table in order no other band can, but a table
out of order (two bands exchanged) can hide the right band one step further out. The two bands are therefore
compared by their counts at vmid, the band whose count lies nearer 2W is kept (the lower one on a tie), and its
neighbour on the far side from the other band is tried once. The search has usually counted both bands already
(the search band, and the rejected trial just above it), so those counts are reused. A band without a count is
counted with cp_en low and preset high, and the pump is then restarted under the preset rule above. The tried band
gets one more acquisition wait and check. With neither hi nor lo the sequencer goes to lock detection, and
otherwise, or when the far neighbour would lie beyond band 0 or 15, it ends in fail with flag high. So every lock
starts with vctrl inside the calibration window.

With the bands in order a reversal happens only when a band step is wider than the window, at a Kvco below the
plan's 300 MHz/V, and it ends in fail after about 17 us.

## Lock and loss of lock

Lock detection counts fb4 over lock windows (W = 32 by default) with win_sel = 0. Lock is declared after four
windows in a row whose count differs from 2W by at most 1 and in which neither hi nor lo of the tracking window
held throughout. Lock is lost after two windows in a row whose count differs from 2W by more than 2, or two windows
in a row with hi or lo held throughout. A loss sets the sticky loss bit, drops lock and returns to locking.

The limit of 32 windows applies to the first lock after calibration only. After a loss in track the pump stays on,
lock is low and flag is high until lock is declared again, with no limit, because the loop is still running and a
busy link may hold the tracker off for as long as the host needs. The host reads the loss in the status register.
The exception is an fb that stops (a drain time-out) or a count of 0, which ends in fail as above, with the
sticky loss bit set when it comes in track.

## Drift tracker

At the end of each lock window in locking or track, if hi or lo held throughout that window, the tracker steps B by
one towards the window centre (up for hi, down for lo). It does so only while the tracker is enabled, no override is
set, link_idle is high and B is not already at 0 or 15. Otherwise it raises the drift flag and waits, and the flag
clears once a step is taken or vctrl is back inside. After a step the next two windows are not judged by the
tracker or the loss rules, so the loop can settle.

With the link busy, drift past the tracking window therefore raises flag at once and drops lock two windows later.
The loop stays closed on the same band, and the first whole window with hi or lo after link_idle rises takes one
step, after which lock returns.

## Reference watchdog

Every time-out and lock rule runs on clk, which stops with the reference. The watchdog runs on fb4 instead. clk
toggles a heartbeat register, which crosses into the fb4 domain through two flops. When 16 fb4 cycles pass without
a change while vco_en (synchronised) is high, reference_lost is set. It gates cp_en and lock at the outputs and
raises flag, because no clk register can act while clk is stopped. It clears only after its copy in the clk domain
has come back through two fb4 flops and the heartbeat has changed within the last four fb4 cycles, so the clk
domain sees every outage, however short.

When clk returns, the clk domain sees reference_lost and aborts any counting window, whose count ran through the
outage. A search, acquisition, check or compare starts again from the search, 32 clk after preset has returned
vctrl to vmid. Lock detection and tracking go back to locking with the loss bit set (when the outage came in
track), and restart their windows once reference_lost has cleared. The tracker and the loss rules then ignore the
first two windows, so that hi or lo counts only when held through a whole window after the loop has re-acquired.

The pump's detector sees fb edges alone during the 16 cycles before the gate, so the pump sinks at full current and
vctrl reaches the floor in about 20 ns, and C1 follows through R. The gate then holds vctrl where it is. In the
logic bench's outage in track vctrl stood at 29 mV through the outage, the loop re-acquired within 0.5 us of the
reference's return and lock came back 2.7 us after it, on the same band.

fb4 runs only with the tank, and clk only with the reference. The logic leaves reset only on clk edges, so with no
reference at power-up every output keeps its reset value (flag and lock low) and the watchdog never starts. The host
must time out lock itself at start-up, after the 25 us of the lock time plus its own margin, and treat a missing
lock as a missing reference or a failed calibration.

## Registers

Requests use a toggle handshake. The host sets cfg_we, cfg_addr and cfg_wdata, then toggles cfg_req. While the
synchronised cfg_req differs from cfg_ack, the logic performs the write, loads cfg_rdata with the addressed register
one cycle later and then toggles cfg_ack. A write therefore reads back the new value. The bus must stay still from
the toggle of cfg_req to the toggle of cfg_ack.

The logic leaves reset on the second rising clk edge after rst_n rises. For the next three edges cfg_ack is loaded
from the synchronised request and nothing is served, so a request left high through reset, or toggled before the
third edge after rst_n rises, is acknowledged without an access. Accesses start on the fourth edge after the logic
leaves reset, and a request toggled after the third edge after rst_n rises is served.

| address | name | bits | access | reset |
|---|---|---|---|---|
| 0x0 | control | 0 enable, 1 band override, 2 tracker enable, 7:4 override band | read/write | 0x85 |
| 0x1 | band | 3:0 band B as driven | read | 0x08 |
| 0x2 | status | 0 lock, 1 sticky loss (write 1 to clear), 2 cal_fail, 3 drift flag, 4 hi, 5 lo, 6 reference lost | read | 0x00 |
| 0x3 | count low | 7:0 of the last count | read | 0x00 |
| 0x4 | count high | 2:0 of the last count, bits 10:8 | read | 0x00 |
| 0x5 | search window | W of the search in clk, at least 8 | read/write | 128 |
| 0x6 | lock window | W of lock detection in clk, at least 8 | read/write | 32 |
| 0x7 | state | 3:0 sequencer state (table above, off = 0 to fail = 9) | read | 0x00 |

A loss in the same cycle as a write that clears the sticky loss bit leaves it set. A write below 8 to a window
register is taken as 8. With override set, band[3:0] follows the override field at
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
rtl/tb/jabfwd_ctrl_reset_tb.sv with Icarus (iverilog -g2012) and runs the testbench eight times.

- driven: every input is known, clk and fb4 run during reset, and the testbench reads the status register at the
  end.
- x_inputs: every input but rst_n is X while reset is held, clk included. After release clk runs and cfg_req is
  known, because the handshake acts on its first change. fb4, hi, lo, link_idle and the rest of the bus stay X for
  100 clk, which is before the sequencer first reads them, and then become known.
- request_held and request_edge1 to request_edge4: cfg_req is high through reset with a write of 0x84 (enable 0)
  on the bus. It stays high, or falls 1 ns after the first, second, third or fourth clk edge after rst_n rises.
  The bench checks at the run checkpoint that cfg_ack equals cfg_req, and that the write was left out (held,
  edge1, edge2: cfg_rdata 0x00 and ldo_en high) or served once (edge3, edge4: cfg_rdata 0x84 and ldo_en low).
  Any other result fails the bench.
- sticky_clear: 20 clk after release a write clears the sticky loss bit, and a loss is forced in the cycle that
  serves it. The status read back by that write must show the bit set, or the bench fails.

rst_n starts unknown and falls at 1 ns, as at power-up, so the asynchronous reset sees an edge even with no clock.
Each run prints the 20 output bits in reset, shortly after release, after 1500 clk (by then locked) and after the
read. The bench counts X and Z bits over all of them and prints unknown_outputs. A compile failure, a missing or
extra checkpoint or any unparsed line fails the bench. It also runs `yosys -p "read_slang rtl/jabfwd_ctrl.sv;
synth -top jabfwd_ctrl"` and fails on an error or an inferred latch.

| run | result |
|---|---|
| reset bench, reset.unknown_outputs | 0 (all eight runs) |
| reset bench, handshake_failures | 0; the module before 7193057 served the request held through reset and cleared the bit in sticky_clear |
| Yosys synth, cells | 2153 (331 flip-flops), no latch (7193057) |
| Verilator --lint-only -Wall | no warning (7193057) |
| design check, failures of 273 cases | 0 (313f202) |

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
| reversal: 200 MHz/V, so a step is wider than the window, 29 | lock with vctrl inside the window when a band lies there, otherwise fail with flag and no lock; at most four band changes in the check | 3 reversals, 0 failures, latest lock at 1127 clk |
| narrow window: 20 mV wide, 21 | as above | 17 reversals, 0 failures, latest lock at 999 clk |
| bands 7 and 8 exchanged, target at band 7's frequency at vmid | lock on band 7 | 0 failures |
| dead oscillator (no fb edge, unlike the free-running transistor dividers), target above band 15 | cal_fail, flag high, no lock | 0 failures |
| tracker | steps up while link_idle is high; with it low, flag and loss of lock; steps again once idle | 0 failures |
| clk stopped for 1 us in track | lock low, flag high and cp_en low 500 ns into the stop; lock again on the same band with flag low and the sticky loss set 400 clk after | 0 failures |
| clk stopped for 1 us in the second search window | lock, search within one band of the nearest, flag low | 0 failures |
| link busy for 1875 clk (30 us) after vctrl has left the tracking window | no step, lock low, flag high, cp_en high, state locking, sticky loss set; one step and lock again 600 clk after idle | 0 failures |
| registers | window write and read-back, sticky loss and its clear, a loss forced in the cycle of a clear leaves the bit set, band read-back, enable cleared turns every enable off | 0 failures |

Two changes were seen to be caught at 43ff482: a preset hold of 9 clk (144 ns) failed 244 cases, and the reversal
keeping the band farther from vmid failed 4 of the narrow-window cases. Keeping a search bit only below 2W (instead
of at most 2W) left the search up to two bands low in 36 of the DR3 cases, which is why the rule is at most 2W.

The results are those of the run at 313f202. At 60 MHz the latest lock seen, 1259 clk at 43ff482, is 21.0 us from
reset release. Lock detection takes about 160 clk (four
windows of 32 with their settle and drain), against the 2.1 us of the plan's budget.

The flow is not built yet.

## Logic bench

The logic bench (`signoff sim signoff/jabfwd.toml logic --corner tt`) runs jabfwd_ctrl through d_cosim with
Verilator, built by vlnggen at the start of the run, in a loop of the model. Each case is one ngspice run from
reset release (200 ns) with a fixed start, so the bench has no seed. The loop is the model with stated values,
not one corner's fit, because the logic is judged once:

- the model's detector (pfdmodel), its pump (pumpmodel, 200 uA flat) and two div4model for clk and fb4
- the pump's start and kick as its bench's enable run measured them (cp notes): 0.008 fC onto vctrl at the edge of
  cp_en, through a capacitor from the enable, and the largest steady charge of any corner, -2.58 fC a cycle, as a
  current while cp_en is high
- fbosc with the tuning law (8e9 / f)^2 = a0 + a1 v + sum c_k b_k, set for band 8 at 7.840 GHz at vmid, a band
  step of 0.70 % and 300 MHz/V there, the least gain the oscillator may have
- fb gated by the enables: vreg follows ldo_en with 150 ns, and the tank's swing builds over 20 ns once vco_en
  is high with vreg above 0.9 V, so the logic's order of enables is part of every case
- the plan's filter as plain elements (14 kohm, 7.2 pF, 0.8 pF) with a behavioural preset switch of 2 mS
- the comparators as thresholds 10 mV inside each window (0.23 and 0.87 V tracking, 0.40 and 0.64 V calibration)
  with 10 mV of hysteresis

No kit device is in the loop. In a trial of the drift case, the lf cell in place of the plain filter doubled the
CPU time (73 s against 35 s for 25.5 us). The time step is bounded at 60 ps, at which the trapezoidal rule runs
fbosc 0.07 % slow, so the search's bound below has 0.1 % of slack, and the loop settles about 18 mV (27 mV at
200 MHz/V) above the law's lock voltage. The host reads the band, status and state registers (addresses 1, 2 and
7) through the toggle handshake at the end of every run, and some cases read more or write. cfg_addr is always
driven, and cfg_we and a bit of cfg_wdata are driven only in a case that sets them, otherwise they are tied low. Every case that locks must
have vctrl, averaged over the 100 ns before the first rise of lock, inside the calibration window (0.39 to
0.65 V).

| case | runs | what is checked |
|---|---|---|
| dr2 | 11: target from band 8 at vmid up to 50 MHz above it (one band step is 55.5 MHz) in 5 MHz steps | search ends on a band whose frequency at vmid lies from one count plus 0.1 % above the target down to a band step below it, lock within 25 us of release, final band within one of the band nearest vmid, no band change after lock, flag low, status clean, state track, band read-back |
| dr3 | 4: 0.1 % below and above the search boundaries at bands 6 and 10, the two sides at oscillator start phases half an fb period apart | as dr2 |
| cal_fail | 1: oscillator 8 % slow at 250 MHz, so no band reaches 8.0 GHz | no lock, flag high, pump off with preset high, status cal_fail, state fail |
| drift_idle | 1: after lock the oscillator falls 1.35 % over 3 us (vctrl from 0.55 to 0.90 V), link idle | search and lock as dr2, before the ramp, then exactly one band step up, lock and flag low at the end, no loss or failure in status |
| drift_busy | 1: as drift_idle, link busy from 1 us before the ramp | no band step, flag high and the drift bit set |
| loss | 1: after lock the oscillator falls 5 % in 10 ns, beyond the pump's reach, link idle | lock falls within six lock windows of the jump, sticky loss set |
| busy_30us | 1: as drift_idle, link busy from 16 to 46 us, around the ramp | no band change while busy; lock falls while busy and stays low with flag high and cp_en high until idle; state locking and status loss and drift (read at 43 us); exactly one step up, within four lock windows of idle; locked in track with flag low at the end |
| reference_track | 1: the reference stops for 1 us at 19 us, in track | lock low and flag high from 0.5 us after the stop to the return, cp_en low through that time, vctrl within 10 mV from 50 ns later to the return, lock again within 5 us of the return, no band change, status loss without cal_fail, state track |
| reference_search | 1: target 10 MHz above band 6 at vmid, the reference stops for 1 us at 5.5 us, in the second search window | flag high through the outage, band 8 again 0.9 us after the return, then as dr2 with the 25 us counted from the return |
| dead_oscillator | 1: the tank never starts and gives no fb edge, which the transistor dividers do not do (they run free) | as cal_fail, flag high by 5.5 us |
| stop_in_search | 1: the tank stops at 5.5 us, inside the second search window | as cal_fail, with the first window's count kept (the drain time-out, not a count of 0) |
| stop_in_track | 1: the tank stops at 19.3 us, in track | lock before the stop; at the end lock low, flag high, pump off, preset high, status loss and cal_fail, state fail, and a non-zero count kept (the drain time-out) |
| stop_in_compare | 1: 200 MHz/V, target 0.3 band step above band 8 at vmid, and the oscillator 0.56 % faster once cp_en rises, so the search ends on band 8, band 8 then holds vctrl below the calibration window and band 7 above it; the tank stops at 17.5 us, inside the compare's count of band 7, which the search never counted | as cal_fail, with the search's count kept; a check step before the pump falls for the compare, the pump low from then to the end, the stop 36 to 160 clk after that fall (inside the count's window) and flag raised 160 to 184 clk after it (the drain time-out) |
| loss_clear | 1: as loss, and a write of 0x02 to the status register whose request toggles 1.5 clk before the edge of the loss, then a second such write 1.8 us later | lock falls within six lock windows of the jump, the clear is acknowledged 2 clk (within half a clk) after lock falls, so it was served in the cycle of the loss event, and it reads back the loss bit set with lock low; a read after it still shows the loss; the later write reads back the bit clear, and so does the closing status read |
| check_steps | 1: the oscillator falls 4.5 % once cp_en rises, 6.4 band steps | as cal_fail, after exactly four steps up in the check |
| lock_limit | 1: the oscillator falls 1.35 % once win_sel falls, so hi holds through the first lock detection, link busy throughout | as cal_fail, after the 32 windows |
| reverse_no_band | 1: 200 MHz/V (a band step of 0.27 V), target putting band 8 as far above the window as band 9 lies below it | as cal_fail, after a reversal and a third band tried |
| bands_swapped | 1: bands 7 and 8 exchanged in the table, target at band 7's frequency at vmid | as dr2, ending on band 7 exactly |

While designing, `LOGIC_BENCH_CASES=stop_in_compare,loss_clear` runs only the named cases (a name that is no
case stops the bench). CI sets no such variable and runs every case.

In loss_clear the loss is declared at a fixed clk edge, because the cases run from a fixed start. A run of the
deck put lock's fall, which comes at the edge that raises the loss event, at 21.700 us, so the request toggles
at 21.675 us, half-way between the second and the first edge before it. The two-flop synchroniser then
presents the request in the cycle of the loss event, and the write lands on the edge that sets the bit. The
check confirms the alignment from the run itself, since cfg_ack toggles on the edge after the write. In copies
of the project, moving the request one clk later gave an acknowledge 2.76 clk after the fall and a read-back of
0x10 (the bit cleared), one clk earlier gave 0.92 clk and 0x10 (the bit not yet set), and with the register
block changed so that the clear won over the set, the case failed with a read-back of 0x10. In stop_in_compare,
a copy whose compare ignored the drain time-out stayed in compare to the end (state 6, status 0x00), because
fb4's synchronised window enable never falls once fb4 has stopped.

The search boundaries of DR3 are taken at two bands only, and the sweep of every boundary in 0.1 % steps at
two phases stays in the design check above, because each case here costs 35 to 50 s of CPU.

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
| de33169, watchdog, relock, far neighbour, 10 cases added | 0 | 29 | 1 | 21.30 us (18.32 us without an outage) | 1411 s |
| a5be58a, stop_in_compare and loss_clear added | 0 | 31 | 1 | 21.30 us (18.32 us without an outage) | 1412 s |

At 549ffdb the search ended a band high in dr2_10mhz and in the three drift and loss cases (see the failure
below), and there the extra check step put lock after the disturbance. The loss case also read the band register
while the tracker was still stepping. At 43ff482 only the loss case failed. Its lock fell 3.25 us after the jump,
five lock windows, as the rules allow, while the first bound was 3 us and the reads came before the loss. At
82e9438 every case passes. The bench takes about 11 minutes of CPU, over the 10 that were aimed at, because every
case runs the whole start from reset.

At de33169 every case passes. The latest lock is that of reference_search, 14.8 us after the reference returned
(it stopped at 5.5 us), and bands_swapped locks at 20.55 us after its reversal and the try of band 7. Some figures
of that run:

| case | figure |
|---|---|
| busy_30us | flag high at 21.68 us and lock low at 22.34 us, with cp_en high throughout, state locking and status 0x1a read at 43 us, one step to band 9 at 46.48 us (0.48 us after idle), lock again at 49.08 us |
| reference_track | lock low and flag high 0.30 us after the stop, vctrl held at 29 mV while the pump was off, lock again 2.72 us after the return, band 8 throughout, status 0x03 |
| reference_search | flag high 0.31 us after the stop, band 8 again 0.66 us after the return, lock on band 6 |
| dead_oscillator, stop_in_search | fail with flag at 4.56 us and 7.26 us, the second with the first window's count (259) kept |
| stop_in_track | fail with flag 0.64 us after the stop, status 0x06 (loss and cal_fail), count 64 kept |
| check_steps, lock_limit | fail after four steps (band 8 to 12) at 22.27 us, and after the 32 windows at 34.7 us |
| reverse_no_band | bands 8, 9 and 7, fail at 18.08 us |
| bands_swapped | bands 8, 9 and 7, lock on band 7 with vctrl 0.537 V |

At a5be58a (LOGIC_BENCH_JOBS=2, 698 s of wall time) every case passes again, with the figures above unchanged.
The two new cases gave:

| case | figure |
|---|---|
| stop_in_compare | search on band 8, vctrl 0.381 V on band 8 and 0.655 V on band 7, check step to band 7 at 13.86 us, pump off for the compare at 15.98 us, stop 93 clk later, fail with flag 179 clk after the pump fell, status 0x04, state fail, count 257 kept (band 9's count in the search) |
| loss_clear | lock fell at 21.705 us, 3.2 us after the jump, the clear acknowledged 1.84 clk later (on the 5 ns grid) and read back 0x12, status 0x12 after it, the later clear read back 0x10, closing status 0x10 and state locking while the tracker still stepped |

The planted slip tests/faults/tracker_ignores_link_idle.patch drops link_idle from the tracker's condition. Applied
to a copy of the project at 82e9438, the logic bench gave logic.failures = 2, both in drift_busy (a band step while
the link was busy, and no drift flag), and every other case passed. Applied to a copy at de33169 it gave
logic.failures = 12 in three cases: drift_busy (2, as before), busy_30us (5: the step came while the link was
busy, so lock was never lost and the status read while busy was track with lock) and lock_limit (5: the tracker
stepped to band 9 during the first lock detection, which then locked at 17.57 us instead of ending in fail).
Every other case passed.
Applied to a copy at a5be58a and run with only those three cases and the two new ones selected (not through
signoff's fault run of the whole bench), it gave the same 12 failures in the same three cases, and
stop_in_compare and loss_clear passed.

## Failure met: a count resolved only whole fb4 periods

The logic bench's first run found the search ending on a band 0.6 % above the target at vmid, where the plan
allows one count (0.39 %). Both fb4 counters took the window enable from one synchroniser clocked on the rising
edge, so the falling-edge counter counted exactly as many edges as the rising one, and the sum was always even.
A search window of 128 clk therefore resolved 1/128 and not 1/256, and a band up to 0.78 % fast could be kept.
The design check did not see it, since it only asks for a band within one of the nearest.

The falling-edge counter now takes the window through its own two-flop synchroniser on the falling edge, and the
clk side waits for both returned enables to fall before it reads the counters. In lock the count is still 2W.
The reset bench, the design check and Verilator's lint pass on the mended module (43ff482).

## Failure met: a busy link ended in fail

A loss of lock in track sent the sequencer back to locking, whose limit of 32 windows was meant for the first
lock. With vctrl past the tracking window and link_idle low, the tracker could not step, lock could not be
declared while hi held, and after 32 windows the sequencer entered fail with the pump off and preset high, where it
stayed after the link went idle. A testbench with vctrl held at 0.882 V reached fail about 21 us after the loss.
The limit now holds for the first lock after calibration only, and a loss leaves the pump on with lock low and
flag high until lock returns (busy_30us).

## Failure met: nothing timed out without a reference

Every time-out and lock rule ran on clk, which is ref/4. A reference that stopped in track left lock high and flag
low, and a 40 us stop inside the first search window saturated both counters and ended in fail one band off. A
stop in track also let the pump sink on fb edges alone, so lo held when the reference returned and the tracker
stepped a good band. The reference watchdog above mends both, with the tracker held off for two windows after
the return (reference_track, reference_search).

## Failure met: a request held through reset was served

cfg_ack reset to 0 while the request's synchroniser followed cfg_req, so a request left high through reset looked
pending two cycles after release and its write was applied (a write of enable 0 this way left the PLL off). With
cfg_ack and the synchroniser on one reset, loading cfg_ack from the synchronised request at release alone was too
early, because the synchroniser catches the request only on its second edge. cfg_ack now follows the synchronised
request for three cycles after release (request_held and request_edge1 to request_edge4 in the reset bench).

## Failure met: a loss lost in the cycle of a clear, and a dead oscillator in track

A write that cleared the sticky loss bit in the same cycle as a loss cleared it, because the write came last in
the register block. A drain time-out in track dropped lock and entered fail without a loss event, so the sticky
bit stayed clear, and a count of 0 in lock detection counted only as a bad window, so an fb with no edge there
would have looped through locking with the pump on. The set now comes after the write, and a drain time-out or a
count of 0 in locking or track ends in fail, with a loss event when it comes in track (sticky_clear in the reset
bench, stop_in_track in the logic bench).

## Failure met: a band table out of order locked outside the window

With bands 7 and 8 exchanged in the tuning law and a target at band 7's frequency at vmid, the search ended on
band 8 (vctrl 0.720 V, hi), the check stepped to 9 (0.354 V, lo), returned to 8 by the search counts and locked
there with flag low and vctrl outside the calibration window, without trying band 7. The logic bench passed it,
since it asked only for a final band within one of the nearest. The reversal now tries the kept band's far
neighbour once and ends in fail unless vctrl lies inside the window, and every case that locks checks vctrl at
lock (bands_swapped).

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

The 31 cases of a5be58a simulate 698.5 us. The 29 cases of de33169 simulate 653.5 us in all, against 486.5 us for the 19 cases before, because each
calibration case now ends 3 us after the latest lock seen (21.5 us) and every other case a few microseconds after
its last event. The bench starts the longest cases first. Run by hand with two cases side by side
(LOGIC_BENCH_JOBS=2, on a machine where other benches kept every core busy), it took 1411 s of CPU and 737 s of
wall time. With the three side by side of CI that is about 8 minutes of wall time on free cores. On the same busy
machine one calibration case of 21.5 us took 47.6 s of CPU with the deck before these cases and 52.6 s with the
enables, the pump's start and the band map, so the deck's additions cost about 10 %.

### Run length of the cases

The bench was checked for simulated time that no check reads, on its run at tt on b918912 (`signoff sim
signoff/jabfwd.toml logic`, 1304 s of CPU, 31 cases, no failure, cal_fail_caught 1, lock_us_max 21.295). Every case
ends 0.23 to 0.25 us after the cfg_ack toggle of its last closing read, whose data is sampled 20 ns after the
toggle. Each failing case reaches fail 0.24 to 1.46 us before its first closing read (lock_limit at 34.75 us,
check_steps at 22.29 us), and each calibration case holds lock for 2.1 to 4.4 us before its reads, which is the
span over which a band change after lock is caught (the end is set 3 us after the latest lock seen). No case therefore runs
past its last check, and the cases were left as they were. The largest share of the bench's CPU in CI is its
planted fault (tracker_ignores_link_idle), which reruns all 31 cases although the patched line can act only where
the link is busy (drift_busy, busy_30us and lock_limit).
