# Logic through the OpenROAD flow (jabfwd_ctrl)

The control logic, rtl/jabfwd_ctrl.sv, is taken to a routed layout by the stock OpenROAD-flow-scripts (ORFS) on
ihp-sg13g2 with `flow/run.sh` (also `make flow`). The script runs ORFS's own Makefile with flow/config.mk, inside
build/flow, which is the flow's WORK_HOME, so nothing is written to $FLOW_HOME or the repository. Every run starts
from an empty build/flow. Synthesis reads the SystemVerilog with the platform's Yosys script through its slang
front end (SYNTH_HDL_FRONTEND = slang), so no netlist of our own is needed.

The flow bench (`flow` in signoff/jabfwd.toml, benches/flow.py) runs the script and reads the flow's final reports.
It has no corners of its own, because the flow times the slow and fast Liberty corners of the kit itself.

| figure | source |
|---|---|
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | reports/.../6_finish_corners.rpt, the least slack over the path groups of each section |
| drc_violations | the detailed router's last count in logs/.../5_2_route.log |
| antenna_violations | net plus pin violations of the last check_antennas in the same log |
| cpu_s | CPU of the bench and every process it waited for |

6_finish_corners.rpt is written at the end of the flow's final report step (POST_FINAL_REPORT_TCL, flow/corners.tcl)
on the extracted SPEF, one `report_checks -format slack_only` table for each corner and check, followed by the worst
path of each. The ORFS report of that step gives one worst slack over both corners, which is why the corners are
reported apart. A section that is missing, a table without a group or any line that does not parse fails the bench
and no figure is printed. A missing route log, a router that did not finish, or a log without both antenna counts
fails it too.

## Constraints

Both clocks are 16 ns (62.5 MHz, the top of the reference range) and are not related. The SDC is
flow/jabfwd_ctrl.sdc.

| item | constraint | reason |
|---|---|---|
| clk, fb4 | create_clock, 16 ns each | ref/4 and fb/4 at 250 MHz reference |
| derate | set_timing_derate -early 0.95, -late 1.05 | 5 % on cell and net delays |
| inputs | 3.2 ns max, 0 min, against clk, from sg13g2_buf_4 | 20 % of the period |
| outputs | 3.2 ns max, 0 min, against clk, 10 fF | 20 % of the period |
| rst_n, hi, lo, link_idle, cfg_req | set_false_path -hold | each reaches only a two-flop synchroniser (rst_n the two reset synchronisers) |
| clk to window_sync[0], window_sync_fall[0], beat_sync[0], vco_sync[0], seen_sync[0] | set_max_delay 16 -ignore_clock_latency, no hold | synchroniser first stages in the fb4 domain |
| count_clear to rise_count, fall_count (recovery) | set_max_delay 16 -ignore_clock_latency, no removal | the clear is raised and released only while the window is closed, so the counters hold zero at its release |
| fb4 to window_back[0], lost_sync[0] | set_max_delay 16 -ignore_clock_latency, no hold | synchroniser first stages in the clk domain |
| fb4 to rise_sample, fall_sample | set_max_delay 16 -ignore_clock_latency, no hold | the count is read only once the returned window enable is low and two samples agree, so one clk period bounds it |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival clk` from the sign-off's
sdc.tcl), which adds a -reference_pin once the tree exists. The SDC is therefore read again right after clock tree
synthesis. Every register pattern must match, or the SDC stops the run, so an exception can't vanish when a
register is renamed.

cfg_we, cfg_addr and cfg_wdata keep their port budget and hold check, although the handshake holds them for at
least two clk cycles before the synchronised request moves. reference_lost reaches cp_en, lock and flag through a
gate, and those port paths are timed from fb4 against the clk budget, which bounds them. A report of every path
between the two clocks on the routed layout at 40 % listed only the registers above, fb_reset_sync (recovery from rst_n)
and those three outputs, and check_setup was clean.

## Settings

The settings below come from the known traps of this flow on ihp-sg13g2.

| setting | value | reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the flow repairs both corners, not one |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin against the difference to a sign-off timer |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree's leaves, and the root needs a buffer distance |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the tree is marked built, the SDC read again (its path passed as JABFWD_SDC, since SDC_FILE is unset by then), then repair_timing_helper and detailed_placement |
| MAKE_TRACKS | flow/make_tracks.tcl: 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl: layer adjustment 0.3 on Metal2 to Metal5 | with these tracks, routing converges much sooner |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells in the fill |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.50 | fewer router iterations than at 40 % (below) |
| NUM_CORES | 2 | more threads mostly spin on a machine busy with the analog benches |

The flow's `make lvs` is not called, since it fails as installed.

## Results

Run: `signoff sim signoff/jabfwd.toml flow --out build/flow_sim` on 342f06a. signoff runs a bench with no_corners
once, at the rows' corner (tt), and judged all six rows met.

| figure | value | limit |
|---|---|---|
| setup_slack_slow_ns | 6.521 | ≥ 0 |
| hold_slack_slow_ns | 0.245 | ≥ 0 |
| setup_slack_fast_ns | 7.432 | ≥ 0 |
| hold_slack_fast_ns | 0.102 | ≥ 0 |
| drc_violations | 0 | 0 |
| antenna_violations | 0 | 0 |
| cpu_s | 823.5 | |

| layout | value |
|---|---|
| cells, fill excluded | 2,661 (331 flip-flops, 128 clock buffers and inverters, 231 timing repair buffers) |
| cell area | 41,711 um² (33 % of the core) |
| die | 393.8 × 393.8 um |
| wall time | 12.3 min, of which 7.0 min detailed routing and 0.8 min global routing |

The worst setup path at slow is the recovery of the negative-edge counters from fb_rst_n (half an fb4 period), and
the worst hold at fast is a synchroniser's second stage (idle_sync[1]). The router left 947 violations after its first
iteration, 2 after its fourth and none after its fifth.

## Runs compared

All runs below gave no DRC or antenna violation and the same kind of margins. The first three were made
with `flow/run.sh` while CI's benches kept this machine's 8 cores loaded (load 14 to 17), and the bench's run as
that load fell, so wall times vary widely.
The two runs of build/flow_a and build/flow_b set their variables on the command line, for example
`JABFWD_FLOW_DIR=build/flow_b flow/run.sh NUM_CORES=2 CORE_UTILIZATION=30 PLACE_DENSITY=0.5`.

| run | utilisation, density, threads | router iterations | wall | CPU |
|---|---|---|---|---|
| build/flow on e3dae8e | 40 %, 0.60, 8 | 7 (1044 violations after the first) | 12.1 min | 1,590 s |
| build/flow_a on e3dae8e | 40 %, 0.60, 2 | 7 | 37.4 min | 1,465 s |
| build/flow_b on e3dae8e | 30 %, 0.50, 2 | 5 (947 after the first) | 29.1 min | 1,018 s |
| build/flow on 342f06a (the bench) | 30 %, 0.50, 2 | 5 | 12.3 min | 824 s |

At 40 % the layout had identical slack with 2 and 8 threads (setup 6.512 and 7.424 ns, hold 0.236 and 0.091 ns
at slow and fast). With 8 threads the global placer took 49 s and 142 s of CPU per pass for 2,600 cells, against
3 s with 2, because its threads waited on a busy machine. The router takes about three quarters of the CPU in
every run, and pin access alone up to 80 s at each routing step.

## Failures met

- This OpenROAD's timer has no -corner option on report_worst_slack (its corners are scenes), so the first
  per-corner report stopped with STA-0562. The report now uses `report_checks -scenes CORNER -format slack_only`.
- With 8 threads on the loaded machine the placer's CPU grew about fifteen-fold without a shorter wall time, so the
  flow runs on 2 threads.
