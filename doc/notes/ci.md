# CI run time

CI runs `make test`: the pytest tests, then `signoff run signoff/jabfwd.toml -j $(nproc)`, then the CPU table of
that run. signoff takes one core of its pool for each command bench and sets OMP_NUM_THREADS=1, and the bench sees
the machine's whole affinity mask and nothing of -j. The model, loop and osc benches run several decks at once, so
on run I (-j 12) the load stood at 20 to 30 on 8 cores. CI's length is set by the total CPU against the machine's
cores and by the longest chain of runs, and a machine with 2 cores holds about 14,000 s of CPU in CI's 120 minutes.

## No run cache

Benches share no results. Each ngspice run is made by `jabfwd.bench.run` in the bench's own folder, with the run
and log checks kept, and nothing is stored for another bench. An earlier scheme kept a run cache in build/runcache,
keyed by the deck as ngspice reads it, from which the loop bench took the model bench's fit and the model bench the
pfdcp bench's phase runs. It was removed because a bench's figures and CPU then depended on which bench ran a deck
first, and the tool notes forbid it. The CPU tables of runs S and U below still count that sharing in their reused
runs column, which the table no longer has.

## Run slots

signoff counts a bench as one job whatever it starts, and the loop, model, osc and logic benches keep several decks
going. Every ngspice run that goes through `jabfwd.bench.run` therefore waits in `jabfwd.bench.slot` until fewer
than slots() runs go in the build tree (JABFWD_SLOTS, or the machine's cores), and `make test` starts every bench at
once (-j 2 nproc), so that the runs, not signoff's queue, decide what goes.

- Each waiting run holds an fcntl lock on a file in build/slots that gives its class and the time it began
  to wait, and each going run holds a lock on a file of its own. The files are counted, made and (the waiting ones) removed under one gate lock,
  and a file left unlocked by a killed process is removed and never counted.
- The waiting runs go in order of class, with 300 s of waiting worth one class, then of the longer wait. Class 3
  is the loop bench (its fit, probes and step run are one chain of about 1,500 s of CPU a corner) and the osc bench
  (its sixteen-band run, about 1,250 s); class 2 the model bench, whose parts go side by side; class 1 the benches
  of one run at a time. In run N no run waited more than 869 s (from its deck's writing to its log's birth, the
  pfdcp bench's phase run at 0.2 V at tt), so those benches have 60-minute time-outs, and the pfdcp and logic
  benches, which make several such runs one after another, 90.
- The model bench and the loop bench's fit ask for eight runs at once, the logic bench for eight cases, the osc
  bench for four runs.

Two earlier schemes were measured in CI.

Run L (f31fa48): a bench's first run went at once and its further runs waited for one of nproc / 2 shared slots.
The start and end times of its runs (the birth and change times of their logs) show about 2,600 core-seconds idle
from 300 to 1,200 s, when 4 to 6.5 runs went: the osc bench's drift runs had reached the free run first, so its
sixteen-band runs at slow and fast held shared slots for 1,200 s each, and the model benches' runs, and the pfdcp
benches that waited on their charge runs, queued behind them; the band run at tt itself waited 457 s. From 3,300 s
to the end of the spec check (3,793 s) one to three runs went, about 3,100 core-seconds idle, while the operating
bench at slow failed band 4 in SPARSE and solved it again (514 s), before that bench took KLU first.

Run M (42a7ffd): every run counted, own runs included, up to 1.5 nproc; a bench's first run went at once and,
when it ended, its next waiting run took its place; the osc bench's band run took the first place. The spec check
took 3,462 s and CI 3,733 s, with the load at 12 on 8 cores for most of the run. Two things held it over the hour:

- signoff kept its eight jobs busy with the osc benches (1,862 to 2,037 s, against 1,208 to 1,741 s in run L) and
  the model and loop benches, so the loop bench at fast started only at 1,838 s, and its chain of runs, slowed by the
  load, ended the spec check;
- at 1.5 runs a core the runs took more CPU, about 5 % in all against run N: the osc bench 1,464 to 1,608 s against 1,371 to 1,523 s in run L, the
  start runs 295 to 304 s against 238 to 287 s, the divider chain 427 s against 376 s; the CPU table summed 27,039 s
  against 26,104 s.

Run N (83ac414, the scheme above) took 3364 s: spec check 3086 s, faults 247 s. Its CPU table sums 25,721 s, of
which 23,948 s in the spec check, so the spec check ended within about 3 % of its CPU over 8 cores. The load average read 8.1 to 8.9 at five
checks from 4 to 45 minutes into the spec check, and 5.0 at 51 minutes, near its end. Every figure came out as in runs K and L, CPU aside. Per bench (s of CPU, tt / slow / fast):

| bench | run L (1.25 runs a core on average) | run M (1.5) | run N (1) |
|---|---|---|---|
| osc | 1523 / 1371 / 1412 | 1608 / 1464 / 1548 | 1608 / 1415 / 1566 |
| model | 2820 / 3244 / 3054 | 3332 / 3542 / 3263 | 2884 / 3164 / 2770 |
| loop | 1808 / 1658 / 1529 | 1574 / 1737 / 1655 | 1618 / 1996 / 2004 |
| start (-40 and 125 C) | 509 / 494 / 536 | 581 / 557 / 578 | 503 / 490 / 495 |
| divider chain at the lowest supply | 376 | 427 | 388 |
| total, with the faults | 26,104 | 27,039 | 25,721 |

The model and loop benches split the shared fit differently from run to run (which made each run is the one that
counts it), so their sum is the one to compare: 14,112, 15,103 and 14,436 s.

In run N the benches of one run at a time waited longest: the pfdcp bench's wall was 2,784 to 2,801 s for about
220 s of CPU, since each of its own runs waited anew behind the longer chains (its phase run at 0.2 V at tt
waited 869 s), and the logic bench's 2,223 s for 1,218 s.
Their time-outs were raised from 60 to 90 minutes after run N, with nothing else changed, so that a slower machine
keeps a margin; no other bench came within half its time-out.

Run O (438e2fc: run N's commit with the documents of run N, the pfdcp and logic time-outs at 90 minutes and the
slot tests made one parametrised case) took 3495 s: spec check 3236 s, faults 232 s, 26,666 s of CPU. It printed
every figure of run N. Its commands took from 6 % less to 25 % more CPU than in run N, 3.7 % more in all (the osc
bench at fast 1,480 s against 1,566 s, the start runs at slow 897 s against 720 s, the loop bench at tt 1,868 s
against 1,618 s as the model and loop benches split the shared fit otherwise), and the spec check again ended within about 4 % of its CPU over 8 cores. So CI holds the hour by two to
four minutes on this machine; more margin needs less CPU, not a better order. The largest parts left are the model
bench's spur runs (three levels of five phase runs and a 40-cycle run, about 800 s a corner), its drift chain (about
575 s), the osc bench's sixteen-band run (about 1,200 s) and the loop bench's two probes before the step run (about
500 s).

Run P (74b2ac1: a waiting run's queue file now removed under the gate lock, so that a run reading the queue
can't find it gone between the lock test and the read) took 3595 s: spec check 3369 s, faults 196 s, 27,686 s of
CPU, with every figure of run N. Over runs N, O and P the same commands took 25,721 to 27,686 s of CPU, and CI 3364
to 3595 s, so it holds the hour by 5 s to 4 minutes: the margin needs a cut in CPU.

signoff starts the benches in the order of the configuration's rows, the locked rows first. Of the benches that
only the project's rows call, the divider chain at the lowest supply (about 400 s) comes first and the
oscillator's ends (about 180 s) last.

## Osc bench

The osc bench keeps its sixteen bands in one run, and its drift and pushing runs go beside it. A split into groups
of bands moves the figures, because the n-well of the core's PMOS pair settles over the whole run (0.779 V at band
1 and 0.795 V at band 15 before each ramp, run I's osc/tt) and a band's reading depends on its place in the run. On
run I the model bench's sweeps, which run bands 0, 6, 7 / 8, 9 / 10, 15 as groups, read band 0 within 0.001 MHz of
the osc bench's serial run, but bands 6 to 15 lower by 5 to 25 MHz (band 8 by 22 to 23 MHz over most of its range,
band 9 by 5 to 16 MHz). So a split gives other curves, not the same ones faster.

At tt on 130c73f the bench's figures and tuning.csv came out equal to run I's osc/tt. It took 1939 s of CPU and
1898 s of wall, with its longest chain, the sixteen-band run, at 1541 s (critical_cpu_s). At slow and fast the
drift needs one run at 27 C, which goes beside the band run with the pushing run.

## CPU outside the listed runs

On run I, about 1,090 s of the model bench's CPU at tt (4347 s, against 3258 s in its run_cpu lines) and about
800 s of the loop bench's tuning_cpu_s (1613 s, against about 810 s of listed fit runs) were not in any run_cpu
line. Both are runs that went through `jabfwd.bench.run` and so never reached the model bench's own count:

- the fit's three oscillator sweeps, 707 s at tt here (bands0 297, bands1 209, bands2 202 s), which both benches
  ran, and which the run cache now makes once;
- in the model bench, the temperature law's two sweeps of the drift band (253 s at tt here), made by it alone;
- in the loop bench, its own filter runs (filter, loaded and loaded_bare, 22 s).

The rest is Python and the OpenVAF and vlnggen builds, 40 s in the model bench and 7 s in the loop bench at tt. Every
run is now recorded by `jabfwd.bench.run` itself, so the run_cpu lines add up to the bench's CPU.

## CPU table

After `signoff run`, whatever its verdict, `python3 -m jabfwd.cputable build/signoff/jabfwd` prints one row for
each stage (the spec check, then each planted fault), bench and corner, with mismatch samples and crossings of one
corner added up. It reads the cpu_s, critical_cpu_s and *_cpu_s lines that each bench prints in its command.log,
the wall of each run from the times of command.log.cmd (written as the command starts) and command.log, and the
walls of the checks from report.json. A missing or unreadable report, a bench run that printed no cpu_s and a
figure that is not a number fail the table, and `make test` with it.

The table also adds up the reused_runs that the benches print, so a bench whose CPU fell because another made its
runs shows it. The critical path of a run is the CPU of its longest chain of ngspice runs (critical_cpu_s, printed
by the loop, model and osc benches, which run parts side by side), and its whole CPU for every other bench. The
table's critical path is the longest run of the spec check followed by the longest run of the faults, which start
once the spec check has ended. A run taken from the cache counts nothing in the chain of the bench that took it,
so with two benches sharing a fit, the fit's chain stands in whichever made the runs.

## Runs measured at tt

The model and loop benches were started together through `signoff sim` at tt on 83593e6, each with its own --out
in one worktree, so that they shared build/runcache, with the osc bench's band run beside them. On 83593e6 every
run took a slot, and JABFWD_SLOTS=4 held the two benches to four runs at once. The machine was shared with another
worktree's benches (load 6 to 8 on 8 cores). Run I's figures are from CI's run of efccaaf with -j 12 and a load of
20 to 30.

| bench at tt | CPU, run I (s) | CPU, here (s) | critical path, run I (s) | here (s) | wall, run I (s) | here (s) | reused runs |
|---|---|---|---|---|---|---|---|
| loop | 3405 | 3040 | 2012 | 1861 | 4714 | 2387 | 2 |
| model | 4347 | 2805 | 1371 | 911 | 4084 | 1814 | 19 |
| loop and model | 7752 | 5845 | | | | | 21 |
| osc (130c73f) | 2090 | 1939 | 2090 | 1541 | 4778 | 1898 | 0 |
| loop at slow (421ce86) | 3242 | 1944 | 1834 | 1375 | 4533 | 1845 | 11 |
| model at slow (421ce86) | 4518 | 3720 | 1368 | 1101 | 4108 | 1416 | 8 |
| loop and model at slow | 7760 | 5664 | | | | | 19 |

The loop bench reached the fit's runs first and made all but two of them (tuning_cpu_s 1270), and the model bench
took 19 of its 21 fit runs from the cache. The fit's runs that one bench no longer makes add up to about 1,440 s
at tt (the three sweeps 707 s, the net charge table 420 s, the held run 140 s, the divider chain 161 s, pump,
filter and load 14 s). The rest of the 1,907 s between the two rows is the lighter load, under which the same runs
took 4 to 10 % less CPU (the step run's three runs 1299 s against 1349 s, the osc bench 1939 s against 2090 s).

At slow the two benches were started together on 421ce86 in the same way, where the model's net charge table runs
the pfdcp bench's phase decks. The model bench reached the fit first this time, and the loop's 240 MHz target holds
band 0, so the held run and the divider chain are the loop's own and 19 of its 21 fit runs were shared.

Every figure came out as before, at slow as at tt.

The model bench alone at fast on faa5969, with its first run free, three shared slots (JABFWD_SLOTS=3) and the
net charge table's points on the pool, took 3830 s of CPU (3781 s in its listed runs), 1038 s of critical path and
1167 s of wall. It printed lock_found 0, as the lock_time row of the pending list says, and every figure that run I's
model bench at fast printed before it stopped (fc 5.2131 MHz, gain_lock_ua 276.28, band 7, spur -57.88 dBc, dj
1.17 ps, rj 0.453 ps). The loop bench printed band 6, model_vlock_v 0.5206 V and model_gain_lock_ua
240.72, equal to the model bench's settled_band, the step band's vlock and gain_lock_ua, and the loop's figures
(static error -13.19 ps, step_error_pct 27.2, settle_model_error_pct 11.9, power 26.856 mW) and the model's (fc
5.0031 MHz, margin 50.89 deg, lock 16.63 us, spur -56.40 dBc, dj 1.00 ps, rj 0.448 ps) equal run I's at tt.

## Loop bench

The settling run's oscillator and divider chain are now one phase model. The oscillator stand-in puts its fitted
frequency on tp and tn (0.1 V a GHz), and the chain integrates the divided phase from it in Verilog-A
(model/fbphase.va, a pair that turns at the offset from the centre frequency, so it stays bounded and slow), and
drives fb through two kit inverters from a steep cosine of that phase less the chain's measured delay. No node runs
at 8 GHz, so the time step is bound at 10 ps instead of 2.5 ps and follows the detector and pump. Alone, the pair
gives fb periods within 0.2 ps of 32 / f and its inverters add 70 ps at tt. A first form that integrated the
phase itself had no bounded operating point, so the loaded vctrl node's AC run with the stand-ins failed in source
stepping at tt; the pair's operating point is x = y = 0.

The step run takes the specification's ten reference cycles, which give the sign, the count and the power, and
the model is also compared with the first 30 cycles of the settling run. On 6050b43 the tuning swept its bands one way
(rising only), and the held run gave the lock voltage. The loop bench now takes the model's fit, whose sweeps
keep both ramps (model bench below).

| figure, tt | before (CI run F, 5e5a4bf, every core busy) | after (6050b43, alone) |
|---|---|---|
| tuning, held run and filter (s of CPU) | about 650 | 543 |
| step run with its probes (s of CPU) | 2364 (30 cycles) | 1180 (10 cycles) |
| settling run with its probes (s of CPU) | 2190 | 479 |
| whole bench (s of CPU) | 5464 to 5898 a corner | 2742 |
| locked, static error (ps) | 1, 0.93 | 1, 15.48 |
| model against the settling run's first 30 cycles (%) | 12.8 | 40.3 |
| model against the step run (%) | 112.9 (30 cycles) | 67.9 (10 cycles) |
| sign, count, power (mW) | 1, 32.000, 26.3 | 1, 32, 26.09 |

The settling run still locks, but its static error (15.5 ps) is far from run F's 0.93 ps, and it is what takes
the model's gap against the settling run from 12.8 to 40.3 %: the error falls to 3.6 ps at the twelfth cycle and
creeps back to 15 to 16 ps over the next ten, as a steady current of about 2 uA on vctrl would make (15 ps at the
pump's 616 uA near lock). The stand-ins add no DC path to vctrl. The old stand-in gave 14.8 ps at tt from the held
start on 9d7605a, so the offset may belong to the detector and pump at this lock voltage (0.431 V) rather than to
the stand-in, but no run of the old stand-in on this commit was made to tell (a try with `--preset` stopped with
"timestep too small" in its probe). The step bound is not the cause. Two settling runs on 613e582 with the same
straight tuning line (`--runs settle --preset 8 0.4308 466.1 --chain-delay 698`), one at 5 ps and one at 10 ps,
agree within 0.17 ps on every one of the 49 cycles, with 15.52 and 15.45 ps of static error, and took 884 and
477 s of CPU.

## Model bench

The model bench fits the oscillator in three sweeps side by side (bands 0, 6, 7; 8, 9; 10, 15) beside the net
charge table, the pump and the filter fits, then holds the lock band and measures the divider chain side by side.
Then it runs its chains side by side: the temperature law and the drift ramp, the phase step, the cold start at
the corner's temperature (slow and fast), the spur at each of its three levels, the ripple runs and the noise
runs. The loop bench runs the same fit on its own pool, whose runs the run cache shares with the model bench at
the same corner, and counts the fit's longest chain, not its whole CPU, in its critical path. Its sweeps keep
both ramps: with the rising ramp alone, the loop bench at tt read band 8's lock voltage 18 MHz low
(held_shift_mhz 18.32) and chose band 8 at 0.415 V, where the model's two-way fit chooses band 7 at 0.535 V. It
takes JABFWD_MODEL_JOBS workers, four by default and never more than its cores, and prints critical_cpu_s from
the CPU of each chain's own ngspice runs, which jabfwd.bench.run counts per thread.

The fit and step parts at tt on a204d3e, with one worker (`JABFWD_MODEL_JOBS=1 JABFWD_MODEL=step signoff sim
signoff/jabfwd.toml model --corner tt`), took 1892 s of CPU and 1899 s of wall, with critical_cpu_s 792 s. The
model figures were fc_mhz 11.99, pm_deg 24.9, gain_lock_ua 615.9, band 7 held about 0.535 V, step_settle_ns 238
and lock_us 16.63, against 12.11, 24.2, 615.9, band 7 at 0.535 V, 202 and 16.68 in the model notes' run on 7f788e5,
which placed the settled correction about another voltage.

At tt on 6050b43 it took 2820 s of CPU (2655 to 2790 s a corner before), and its longest chain was 1051 s: 389 s
for the sweep of three bands, then 261 s for the temperature law's two sweeps and 439 s for the drift ramp. The
other chains took 90 s (phase step), 328 s (spur), about 260 s (ripple) and 293 s (noise). With two workers it
took 1525 s of wall, where it took 25 to 40 minutes before, and with four on free cores it should come near its
critical path, about 18 minutes. Every model figure of the run matches run G (fc 5.13 MHz, margin 47.3 deg, lock
16.63 us, drift 0.410 to 0.753 V, dj 2.18 ps, rj 0.47 ps), as the order of the runs changes nothing they compute.

## Estimate of a whole CI run

No whole CI run was made. The estimate starts from run I's benches, about 38,000 s of CPU once the model bench at
fast (stopped early there, about 4,400 s) is counted: loop 10,136, model about 13,300, osc 5,974, start 2,348,
pfdcp 2,128, logic 1,400, operating 563, pump 322, osc_ends about 330 and the pump and logic faults 1,559 s.

| change | CPU saved (s) |
|---|---|
| the loop and model benches sharing their fit, measured at tt (1,907 s) and slow (2,096 s), with fast taken as tt | about 5,900 |
| the pfdcp bench's 13 phase runs taken from the model bench's net charge table, or the reverse (about 33 s each) | about 1,300 |
| the other benches under a load of at most 12 rather than 20 to 30 (about 16,000 s, 4 % less) | about 600 |
| total left | about 30,200 |

With the slots keeping 8 cores busy, the spec check needs about 30,200 / 8 = 3,780 s, and the faults (433 s of
wall on run I) follow, so CI should take about 70 minutes on 8 cores, against 88 minutes on run I. The longest
chains, the loop bench's 1,861 s and the osc bench's band run of about 1,550 s, start in the first minute and
fit well inside that, so the total CPU and not a chain now sets the length. On 2 cores CI would need about
4 hours against its 120 minutes. The 60 minutes that CI must hold on 8 cores need about 4,000 s of CPU less again,
which the model bench (2,800 to 3,700 s a corner here) and the osc bench (1,940 s a corner in one run) hold most
of.

## Model-row fault

The fault that moves a model row (lf_half_resistor, caught by loop_bandwidth at tt) reruns the model bench at tt
once the spec check has ended, which adds about 2,820 s of CPU and about 18 minutes to the critical path on free
cores (25 minutes with two workers). The fault's copy of the project has its own run cache, so it reuses nothing.
It is still planted at release runs only.

## Run of efccaaf

CI's run of efccaaf took 5260 s and ended SIGNOFF FAIL (README, run I). Its CPU table did not print, because the
divchain bench, which ran for the first time in CI on a crossing row, printed no cpu_s, and the model bench at fast
stopped before printing its own. divchain now prints it. The drv, ldo, lvlshift, startup and wincmp benches still
print no cpu_s, and none of them runs in CI today, since no row uses them. A row on one of them needs that line
first, or the table fails.

## Run of 8a8c0a6

CI's run of 8a8c0a6 (run K, `bash .ci/run` on a clean clone with an empty HOME, the first with the run cache and
the slots) took 4142 s: 3730 s for the spec check and 389 s for the faults. Its benches printed about 24,600 s of
CPU, below the 30,200 s estimated above, because the fit's sweeps and the pump's first runs turned out shorter under
a load of 10 to 12 than under 20 to 30.

| bench | corners and crossings | CPU (s) |
|---|---|---|
| model | 3 | 9,317 |
| loop | 3 | 4,801 |
| osc | 3 | 4,483 |
| start | 7 | 1,898 |
| pfdcp | 3 | 1,252 |
| logic | 1 | 1,228 |
| operating | 3 | 733 |
| divchain, osc_ends, pump, reset | 94 | 875 |

The loop bench reused 19 to 21 runs a corner and spent 12 to 305 s on its fit. signoff starts benches in the order
of the rows, so the loop bench started only after the osc, pump and pfdcp benches had taken their cores, about
15 minutes in; the total CPU and not that chain set the length.

The run ended SIGNOFF FAIL. The operating bench's SPARSE solve lost band 4 at slow (15 bands), and the CPU table
failed because the osc_ends bench at the low-supply crossing, where the core does not start, exited before printing
its cpu_s. The operating bench now takes KLU for a band that SPARSE can't solve, and the osc bench prints its CPU
seconds before it exits with an error.

Run K's timeline (each bench run from its command.log.cmd to its command.log) shows where the rest of the time
went. The osc, pfdcp and first two model benches started at once, the loop benches only as pfdcp and osc ended
(900 to 1621 s in), and the single-run benches (start, divchain, osc_ends, operating, about 3,900 s of CPU in 14
runs) last, from 1705 s on. From about 2900 s to the end at 3730 s fewer than 8 runs were going, so about 500 s of
the spec check were lost to the order in which signoff takes the rows, and the operating bench at slow, whose
SPARSE solve of band 4 fails slowly, ended the check. Starting the single-run benches beside the long ones, while
keeping the long benches' chains on full cores, is the next step toward the 60 minutes; it was not tried.

The slots themselves starve the model and loop benches early in the run. A bench's run that goes without a slot
is whichever of its runs asks first, and in the osc bench that is often a short drift or pushing run, so the
sixteen-band run, about 25 minutes long, then holds one of the four shared slots. With the three osc benches
holding three slots, the three model benches and the first loop bench shared one slot and their own runs, and the
load stood at 5 to 6 on 8 cores for the first half hour of run L (ps and /proc/locks read at 21:32). The fix is
to let the slot-free run pass to a bench's next run, or to give the osc bench's band run the bench's own core by
starting it first. Run M made both, and run N replaced the scheme (Run slots, above).

## Run of f31fa48

CI's run of f31fa48 (run L, `bash .ci/run` on a clean clone with an empty HOME) ended SIGNOFF OPEN in 4291 s: 3793 s
for the spec check and 476 s for the faults. Its CPU table sums 26,104 s with the faults. Every figure equals run
K's but the operating points at slow, where KLU took band 4 (16 bands). The operating bench at slow ended the spec
check again, as its SPARSE solve of band 4 fails slowly before KLU takes it.
The bench now tries KLU first, which solves every band at slow and tt and fails on band 1 at fast within
seconds, and SPARSE then solves that band. On the same cells (design runs after run L, where most KLU runs
came from the run cache of the KLU-only trial at 21:10) the bench found 16 bands at every corner, and the
KLU-only trial took 79, 130 and 117 s of CPU at slow, tt and fast against 514 s at slow in run L. In runs M and N
the bench found 16 bands at every corner in 99 to 168 s of CPU.

## Model and logic benches cut to what they read

The model bench's spur part now finds each level's lock offset from the grid points that bracket it and runs 24
cycles of the spur run rather than 40, and the ripple runs stop 1 ns after their last edge read (model notes,
"Spur and ripple runs cut to what they read"). The drift part and the logic bench were read for time that no check
reads and were left as they were: the drift ramp reads from 22 us on, and the 5 us between the lock (16.8 us at
tt) and the ramp are the margin for a lock that comes late, while every logic case ends 0.24 us after its last
read (logic notes, "Run length of the cases").

The parts were run with `JABFWD_SLOTS=3` and `signoff sim signoff/jabfwd.toml model` (`JABFWD_MODEL=noise` or
`drift`) or `signoff sim signoff/jabfwd.toml logic`, before on b918912 and after on e49b2c1 and 79cf31f, on a machine
shared with other work (load 4 to 7 on 8 cores). CPU is the sum of the runs' run_cpu lines, and at slow and fast,
where the before and after runs shared one run cache, each phase run counts once.

| part (s of CPU) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock offsets, three levels | 480 (15 runs) | 241 (7 runs) | 435 (15 runs) | 233 (8 runs) | 493 (15 runs) | 232 (7 runs) |
| spur runs, three levels | 480 (40 cycles) | 325 (24 cycles) | 433 | 283 | 460 | 292 |
| ripple runs (ripple_fb, ripple_osc) | 414 | 437 | 392 | 336 | 415 | 410 |
| kicks and noise runs | 167 | 176 | | | | |
| drift part (cpu_s, fit runs partly reused) | 956 | not changed | | | | |
| logic bench (cpu_s) | 1304 | not changed | | | | |

The spur part falls by 395, 352 and 428 s at tt, slow and fast. The ripple runs make 4.5 % fewer time points,
about 18 s a corner, which the load's scatter of about 10 % hides. CI's model benches should therefore need about
1,200 s less CPU, short of the 2,000 s wanted. The logic bench's planted fault (tracker_ignores_link_idle) is the
largest part left: it reruns all 31 cases (1,431 s in run P), though the patched line acts only where the link is
busy. Aimed at a bench of the three busy-link cases (LOGIC_BENCH_CASES drift_busy, busy_30us and lock_limit, 112.5
of the 698.5 us simulated), with a row of its own in the spec check, it would cost about 230 s in each stage, so
about 1,000 s less in all. That needs a bench and a row in the configuration and was not tried.

## Runs Q and R

Run Q (`bash .ci/run` of 6732b71) took 4999 s while other design work kept the load at 14 to 17 on the 8 cores,
and ended SIGNOFF FAIL: the model bench at slow found the lock level's zero below its phase grid (the net charge
stayed between 0.30 and 1.14 fC from -5 to 0 ps on the extracted pfd and cp), so nine model rows had no value. The
grid now reaches -20 ps, and `make model CORNER=slow` on 7666e98 found -6.82 ps.

Run R (`bash .ci/run` of 83c6718) took 4835 s with 32,326 s of CPU, while one whole-deck loop run of `make sweeps`
took one core beside it. Against runs N to P the extracted pfd and cp raised the model bench from about 2,900 to
3,500 to 4,100 s a corner and the loop bench from about 1,900 to 2,100 to 2,400 s, and the flow (1,141 s), the
regulator (about 90 s) and the withdrawn driver's rows (896 s) were added. It ended SIGNOFF FAIL on cold_start,
which the withdrawn driver's input load caused (drv notes).

## After run R

The driver was withdrawn after run R, and the benches that its tank load or the new regulator reach were run on
ad1750f with `JABFWD_SLOTS=8 signoff sim signoff/jabfwd.toml BENCH --corner ...`, four side by side: start at tt,
slow and fast, model at tt and fast (slow was run on 7666e98, which had the same cells), loop at tt, slow and fast and
operating at tt, slow and fast. The whole CI was not run again on this commit.

| bench | result |
|---|---|
| start | cold_start met, least 0.1171 V at slow and -40 C; start_low_supply 0.0009 V (pending) |
| model | every model row met at tt and fast: fc 4.93 and 5.25 MHz, pm 50.2 and 49.8 deg, spur -60.26 and -60.85 dBc, rj 0.48 ps, dj 0.77 and 0.89 ps, lock 16.63 us |
| operating | 16 bands at tt, slow and fast |
| loop | lock, correction_sign and divide_count met at every corner, power 26.80, 23.84 and 30.28 mW; static error -8.52, -19.61 and -7.20 ps; held_offset 1.71, 1.79 and 0.86 MHz and model_agreement 56.9, 51.0 and 34.5 % at tt, slow and fast (both pending) |

## Run S

Run S is `bash .ci/run` of 0d1a24d on a clean clone with an empty HOME (`HOME=/tmp/ciS_home bash .ci/run` in
/tmp/ciS/jabfwd), with the coupled-gate oscillator core, the buffered fb and the re-centred filter. It ended
SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd in 2600 s on 8 cores (spec check 2495 s, faults 72 s),
while two whole-deck loop runs of `make sweeps` took two cores beside it for about 38 minutes. Every row that
failed is on the pending list. The jabfwd configuration's CPU table came to 17,184 s, against 32,326 s in run R.
The model bench fell from 11,323 to 5,579 s and the loop bench from 6,764 to 3,355 s. Those two benches still
share the fit through the run cache, and the reason for the fall was not isolated on this run. The
table as `make test` printed it:

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | reused runs | parts (CPU s) |
|---|---|---|---|---|---|---|---|---|
| spec | divchain | slow | 1 | 212 | 212 | 1001 | 0 |  |
| spec | flow | tt | 1 | 524 | 524 | 482 | 0 |  |
| spec | ldo | fast | 1 | 14 | 14 | 35 | 0 |  |
| spec | ldo | slow | 2 | 27 | 14 | 61 | 0 |  |
| spec | ldo | tt | 1 | 17 | 17 | 76 | 0 |  |
| spec | logic | tt | 1 | 676 | 676 | 1388 | 0 |  |
| spec | logic_busy | tt | 1 | 10 | 10 | 13 | 3 |  |
| spec | loop | fast | 1 | 1102 | 806 | 1072 | 17 | tuning 212, step 677, model 3, settle 201 |
| spec | loop | slow | 1 | 1126 | 757 | 1064 | 15 | tuning 266, step 636, model 2, settle 213 |
| spec | loop | tt | 1 | 1127 | 780 | 1195 | 17 | tuning 229, step 675, model 2, settle 213 |
| spec | model | fast | 1 | 1779 | 436 | 1672 | 5 |  |
| spec | model | slow | 1 | 1969 | 516 | 1738 | 5 |  |
| spec | model | tt | 1 | 1831 | 454 | 1646 | 6 |  |
| spec | operating | fast | 1 | 109 | 109 | 237 | 0 |  |
| spec | operating | slow | 1 | 77 | 77 | 249 | 0 |  |
| spec | operating | tt | 1 | 112 | 112 | 424 | 0 |  |
| spec | osc | fast | 1 | 1370 | 736 | 1163 | 0 | held 555 |
| spec | osc | slow | 1 | 1282 | 675 | 850 | 0 | held 533 |
| spec | osc | tt | 1 | 1306 | 714 | 922 | 0 | held 518 |
| spec | osc_ends | slow | 3 | 281 | 95 | 108 | 0 |  |
| spec | pfdcp | fast | 1 | 193 | 193 | 1814 | 12 |  |
| spec | pfdcp | slow | 1 | 195 | 195 | 1818 | 12 |  |
| spec | pfdcp | tt | 1 | 200 | 200 | 1818 | 12 |  |
| spec | pump | fast | 30 | 104 | 4 | 459 | 0 |  |
| spec | pump | slow | 30 | 78 | 3 | 27 | 0 |  |
| spec | pump | tt | 30 | 101 | 4 | 418 | 0 |  |
| spec | reset | tt | 1 | 2 | 2 | 3 | 0 |  |
| spec | start | fast | 2 | 271 | 141 | 898 | 0 |  |
| spec | start | slow | 4 | 407 | 137 | 1322 | 5 |  |
| spec | start | tt | 2 | 259 | 133 | 1292 | 0 |  |
| fault cp_replica_finger | pump | fast | 30 | 108 | 6 | 6 | 0 |  |
| fault cp_replica_finger | pump | slow | 30 | 88 | 4 | 4 | 0 |  |
| fault cp_replica_finger | pump | tt | 30 | 97 | 5 | 5 | 0 |  |
| fault tracker_ignores_link_idle | logic_busy | tt | 1 | 131 | 131 | 67 | 0 |  |

total CPU: 17184 s
critical path: 937 s of CPU (loop at fast, then fault tracker_ignores_link_idle (logic_busy at tt))
check walls: lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 2495 s, rebuilt 0 s, goals 0 s, faults 72 s

## Run U

Run U is `bash .ci/run` of 799518d on a clean clone with an empty HOME (`HOME=/tmp/ciU_home bash .ci/run` in
/tmp/ciU), with the PMOS gate bias that settles in about 20 ns and every bench giving the core 80 ns before it
reads (vco notes). It ended SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd in 2901 s on 8 cores (spec
check 2824 s, faults 53 s), with nothing else running. Every row that failed is on the pending list, and
model_agreement and held_offset at tt and slow are met. The CPU table came to 20,909 s against 17,184 s in run S.
The loop bench rose from 3,355 to 6,734 s, since its step run's three decks each spend 80 ns on the tank's start,
and the model bench from 5,579 to 6,176 s. The table as `make test` printed it:

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | reused runs | parts (CPU s) |
|---|---|---|---|---|---|---|---|---|
| spec | divchain | slow | 1 | 164 | 164 | 1141 | 0 |  |
| spec | flow | tt | 1 | 389 | 389 | 319 | 0 |  |
| spec | ldo | fast | 1 | 11 | 11 | 168 | 0 |  |
| spec | ldo | slow | 2 | 22 | 11 | 172 | 0 |  |
| spec | ldo | tt | 1 | 12 | 12 | 173 | 0 |  |
| spec | logic | tt | 1 | 598 | 598 | 1824 | 0 |  |
| spec | logic_busy | tt | 1 | 8 | 8 | 10 | 3 |  |
| spec | loop | fast | 1 | 2189 | 1746 | 2262 | 8 | tuning 379, step 1566, model 2, settle 234 |
| spec | loop | slow | 1 | 2216 | 1649 | 2153 | 11 | tuning 477, step 1481, model 2, settle 249 |
| spec | loop | tt | 1 | 2329 | 1739 | 2190 | 8 | tuning 519, step 1560, model 2, settle 240 |
| spec | model | fast | 1 | 1972 | 632 | 1624 | 14 |  |
| spec | model | slow | 1 | 2284 | 760 | 1625 | 9 |  |
| spec | model | tt | 1 | 1920 | 628 | 1623 | 15 |  |
| spec | operating | fast | 1 | 69 | 69 | 227 | 0 |  |
| spec | operating | slow | 1 | 63 | 63 | 304 | 0 |  |
| spec | operating | tt | 1 | 79 | 79 | 408 | 0 |  |
| spec | osc | fast | 1 | 1448 | 633 | 917 | 0 | held 666 |
| spec | osc | slow | 1 | 1400 | 599 | 610 | 0 | held 662 |
| spec | osc | tt | 1 | 1434 | 625 | 641 | 0 | held 665 |
| spec | osc_ends | slow | 3 | 503 | 168 | 172 | 0 |  |
| spec | pfdcp | fast | 1 | 155 | 155 | 1723 | 12 |  |
| spec | pfdcp | slow | 1 | 163 | 163 | 1824 | 12 |  |
| spec | pfdcp | tt | 1 | 160 | 160 | 1806 | 12 |  |
| spec | pump | fast | 30 | 76 | 3 | 366 | 0 |  |
| spec | pump | slow | 30 | 62 | 2 | 36 | 0 |  |
| spec | pump | tt | 30 | 81 | 3 | 409 | 0 |  |
| spec | reset | tt | 1 | 1 | 1 | 2 | 0 |  |
| spec | start | fast | 2 | 226 | 120 | 1464 | 0 |  |
| spec | start | slow | 4 | 340 | 116 | 1468 | 5 |  |
| spec | start | tt | 2 | 223 | 116 | 1465 | 0 |  |
| fault cp_replica_finger | pump | fast | 30 | 73 | 3 | 3 | 0 |  |
| fault cp_replica_finger | pump | slow | 30 | 62 | 2 | 2 | 0 |  |
| fault cp_replica_finger | pump | tt | 30 | 73 | 3 | 3 | 0 |  |
| fault tracker_ignores_link_idle | logic_busy | tt | 1 | 101 | 101 | 49 | 0 |  |

total CPU: 20909 s
critical path: 1846 s of CPU (loop at fast, then fault tracker_ignores_link_idle (logic_busy at tt))
check walls: lock 0 s, logic 0 s, liberty 0 s, arcs 0 s, reference 0 s, spec 2824 s, rebuilt 0 s, goals 0 s, faults 53 s

## Run V

Run V is `bash .ci/run` of 510a7c2 on a clean clone with an empty HOME, the first with no run cache, so every
bench made each of its own runs. It ended SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd in 3644 s on 8
cores (spec check 3568 s, faults 53 s), 44 s over the hour aimed at for this stage of the work. Every row printed
the same figure as in run U (values.csv of the two runs compared line by line). The CPU table came to 27,026 s,
against 20,909 s in run U: the loop bench now makes its own fit (tuning 1,135 to 1,340 s a corner, against 379
to 519 s), the pfdcp bench its own phase runs (405 to 427 s, against 155 to 163 s) and the model bench its own
net-charge table (2,476 to 2,586 s, against 1,920 to 2,284 s). The table as `make test` printed it:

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


## Run W

Run W is `bash .ci/run` of 5f9d7c0 on a clean clone with an empty HOME, with the pump's dump node raised to 4.7 pF
(Cvx2, cp notes). It ended SIGNOFF FAIL for jabfwd and SIGNOFF PASS for cp and pfd in 4273 s on 8 cores, with
31,686 s of CPU. The split loop did not lock at fast (locked 0, static error -6.02 ps), model_agreement rose to
31.9 % at tt and 24.5 % at fast, and the pump's spread rows were met on that extraction's draw while they stood
on the pending list. The dump buffer's time constant on 4.7 pF puts a slow tail into the pump's charge inside the
loop's band, so the pump went back to 1 pF. The model bench's new run of the pump on the rippled supply took its
CPU from 2,476 to 2,586 s a corner in run V to 2,940 to 3,108 s, and the loop's step run took 2,123 to 2,348 s a
corner against 1,688 to 1,783 s in run V.

## Run X

Run X is `bash .ci/run` of d8968ce on a clean clone with an empty HOME, with the pump back at 1 pF and the model
bench's run of the pump on the rippled supply. It ended SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd in
5166 s with 38,648 s of CPU, every failure on the pending list: kvco_min, dj_all_paths (1.530 and 1.543 ps at tt
and slow), pump_spread_low, held_offset, ldo_saturation and pump_mismatch_cp.

## Run Y

Run Y is `bash .ci/run` of de2b40a on a clean clone with an empty HOME; the circuits, benches and limits are those
of run X, and the commits between them change text and comments only. It ended SIGNOFF OPEN for jabfwd and cp and
SIGNOFF PASS for pfd in 4175 s with 32,032 s of CPU (jabfwd 31,451, cp 114, pfd 467), with the same failures as run
X, every one on the pending list: kvco_min, dj_all_paths (1.530 and 1.543 ps at tt and slow), pump_spread_low
(-3.79 % at tt), held_offset (1.31 MHz at fast), ldo_saturation and pump_mismatch_cp (5.21 % at slow).

## Run Z

A run of `bash .ci/run` of a4e857d stopped after 24 s in the tests: the run-slot case with four slots saw 3 of its
four stub runs at once, not 4. The stub runs slept 1 s each, and a run that waits one turn of the slot queue starts
0.5 s late, so the overlap hung on the time between their starts. The stub now holds the runs a case expects together
until all have begun (at most 20 s), and the cases passed three times in a row under eight busy loops; with the limiter patched to let every
run go, the two-slot and one-free-slot cases fail (4 and 3 at once), as they should.

Run Z is `bash .ci/run` of d4249c5, with that test, on a clean clone with an empty HOME; the circuits, benches and
limits are those of run Y. It ended SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd in 4149 s with 31,591 s
of CPU (jabfwd 31,037, cp 141, pfd 413), with the failures of run Y, every one on the pending list: kvco_min,
dj_all_paths (1.530 and 1.543 ps at tt and slow), pump_spread_low (-3.79 % at tt), held_offset (1.31 MHz at fast),
ldo_saturation and pump_mismatch_cp (5.21 % at slow).

## Run AA

Run AA is `bash .ci/run` of 6610881 on a clean clone with an empty HOME. Its change is the dj row, which now reads
model.dj_all_ps, with its project twin removed; no circuit, bench or measurement changed from run Z. It exited 2
after 8398 s with SIGNOFF FAIL for jabfwd, SIGNOFF OPEN for cp and SIGNOFF PASS for pfd, on time-outs and not on a
figure. The machine it ran on spent 1.8 to 2.7 times run Z's CPU on the same decks (osc 12,461 s against 4,558,
loop 21,626 against 11,516, start 2,101 against 1,147, pfd_alone 311 to 345 s a corner against about 138).
- The pfdcp bench ran past signoff's 90 minutes at every corner. At fast its phase runs ended 7 to 26 minutes
  apart; run afterwards beside the model bench alone, 1 to 3 minutes apart. How long each waited in the run slots
  was not traced. dead_zone and pfd_lock_gain gave no value.
- The model bench at fast ran past the 90 minutes, so phase_margin, ref_spur, rj, dj, lock_time and the four drift
  rows gave no value there.
- cp_alone at tt, sample 19 and two more, ran past the cp command's 20 minutes, so pump_mismatch_cp gave no value.
- The rows that failed with a value are run Z's: kvco_min, pump_spread_low, held_offset and ldo_saturation missed as
  pending lists them, and dj read 1.5303 and 1.5430 ps at tt and slow, open on pending.

The benches that timed out were then run alone on the same machine with `signoff sim` in run AA's clone, the
model at fast and pfdcp at tt, slow and fast side by side:
- model at fast, in 37 minutes with 6,548 s of CPU: phase_margin 45.88 deg, ref_spur -59.96 dBc, rj 0.481 ps,
  dj (model.dj_all_ps) 1.0648 ps with dj_ps 0.4199, lock_time 16.63 us, vctrl 0.4677 to 0.5634 V over the ramp,
  no band step and no lock loss; every row met.
- pfdcp in 23 minutes with 1,133, 1,214 and 1,158 s of CPU at tt, slow and fast: dead_zone 1.1212, 1.0537 and
  1.1675, pfd_lock_gain 1.1275, 1.057 and 1.182; every row met.
- cp_alone on signoff/cp.toml afterwards, 90 samples in about 6 minutes: pump_mismatch_cp 3.00, 5.21 and 2.69 % at
  tt, slow and fast, missed at slow sample 28 as pending lists it.

These equal run Z's figures as the datasheet and pending give them. The datasheet generator refuses run AA's build,
since cp's table holds no values, so the datasheet is still run Z's (pending, datasheet). On this machine CI's CPU
alone, about 63,000 s on 8 cores, is over 120 minutes, so the whole CI was not run again; its time is on pending
(loop_run_time).

## Run time on the slower machines

The landing after run AA (c9f1db1) was refused because CI did not finish within its 7200 s. Run AA's machine
spent about 63,000 s of CPU on the benches, so on 8 cores CI needed over 130 minutes however the runs were
ordered. Much of that CPU went on starting tanks: every oscillator deck gives the tank 80 ns to grow and its PMOS
gate bias to settle before its first reading (vco notes), the loop bench's step ran that start three times on the
whole deck. The changes below keep every run's circuit and time step, and cut what is simulated twice or read
by no row.

- Snapshots. A run can now keep its state part-way through its transient (ngspice's snsave), and other runs of
  the same circuit go on from it (snload) with their own sources after that time. The snapshot stays in the
  bench's own run folder and serves only the runs of that bench at that corner, so no bench reads another's
  results. jabfwd/bench.py's start_run and continue_run make and read them, and the tests check a continuation
  against the whole run, a continuation that changes a source after the snapshot, and the failures. A first
  model run at tt stopped because the start's .tran line rounds its stop time (1.2500e-07) below the ripple
  run's own end, so a continuation now accepts its stop up to that rounding, and a test covers it.
- The loop bench's step run goes on from the lifted probe's state 0.5 ns before the dividers are released
  (loop notes, Start point), so the whole deck's 80 ns start runs twice a corner, not three times. At tt it gave
  every figure of run AA.
- The model bench's ripple and kick runs go on from one tank start (model notes).
- The model bench no longer sweeps the lock band on its own where the seven bands leave it out (about 280 s of
  CPU at tt and at slow in run AA). No model figure read that curve; the loop bench's fit still sweeps it, since
  the held curve about lock takes its shape.
- The osc bench's pushing run, which no row reads, has its own bench, osc_pushing, run on demand (vco notes).
- The pfdcp bench's 40-cycle ripple run, which no row reads, is gone (pfd notes).
- Every bench's time-out covers CI's 120 minutes, because on a slow machine a short bench can wait most of CI's
  length in the run slots (pfdcp ran out of its 90 minutes at every corner in run AA).
- make test starts every command of a configuration at once (200 jobs in place of 16 and 3). In a run of 5386239
  with 16 jobs, stopped after 15 minutes, the pump's 90 samples, one command each and next in the rows' order,
  took the jobs behind the osc bench, and the loop bench had not started; with 3, cp's 90 samples ran to the end
  of CI (7075 s of cp's check in run AA).
- The loop bench's runs go first (class 4), then the osc and model benches' (3), then the short benches' (1).
  Waiting still raises a run by one class every 300 s, but only up to class 2. In a run of f0eb1d6 (200 jobs,
  classes as before), stopped after 47 minutes, the loop bench's fit had not ended, because each new run of its
  chain waited behind the short benches' runs, which had waited since the start and so ranked above it after ten
  minutes.

These were tried and not kept:

- The fits' sweeps from one tank start: at slow the law missed its sweeps by 0.217 % and the loop bench stopped
  (model notes).

- The bench holding vctrl at the lock voltage through the tank's start, in place of the first probe (loop notes).
- The first probe at 5 ps, 25 steps a cycle, for the start's charge alone: the lift came to -16.10 mV against
  -14.77 mV at 2.5 ps at tt, and the first fb edge moved by 173 ps, for about 30 % less CPU.
- The start's charge from the oscillator's own deck with vctrl on a source, in place of the whole deck: 7.0 to
  8.6 mV over C2 against the whole deck's 14.8 mV at tt.
- The detector and pump's phase runs at a 10 ps step: the net charge moved by up to 0.056 fC (1.4 % at -20 ps)
  against 0.011 fC between 5 and 2.5 ps (the model's 13 phase decks at tt). At 20 ps the measured phase missed
  its setting by 0.97 ps, and with trtol 1 and a 20 or 50 ps step the phase check refused three and six of the
  thirteen runs.
- ngspice's bypass and vntol: 2 ns of the step deck at tt took the same 3.3 Newton iterations a time point and the
  same load time with bypass 0 and 1 and with vntol from 1e-6 to 1e-4.

## Run AC

Run AC is `bash .ci/run` of 95382b6 on a clean clone with an empty HOME, with the changes above and the fits'
sweeps from one shared start. It was stopped 93 minutes after its start, 91 minutes into the spec check, as this
session's time ran out, so it gave no verdict and no CPU table.
- The loop bench at slow stopped in its fit: from the shared start the law missed its sweeps by 0.217 % (0.034 % in
  run AA), the fit chose band 4 in place of band 3, and the held curve's lock voltage (0.425 V) fell below the
  held levels (0.43 to 0.53 V). At fast the fit chose band 14 in place of 15, and the step run ran 52.48 MHz off
  its held curve (held_offset_mhz; step_error_pct 61.0). At tt the step run gave step_error_pct 18.7 and
  held_offset_mhz 0.69 (18.5 and 0.68 in run AA) on the same band. 95a390a gives each sweep its own start again
  (model notes).
- The loop bench ended at tt and fast in 5,944 and 5,957 s of CPU (7,489 and 6,907 s in run AA), the step run going
  on from the lifted probe's snapshot at both.
- The model bench's ripple and kick runs went on from their shared start at fast, and the bench went on to its
  noise and divider runs.
- The osc bench took 3,407, 3,076 and 3,371 s of CPU at tt, slow and fast, against 4,323, 3,823 and 4,314 s in
  run AA, without its pushing run.
- 91 minutes into the check the model benches were still in their noise and spur parts, and of the short benches
  only flow, reset and one osc_ends crossing had ended; none of the pump's 90 samples had run. At that rate the
  check would have needed about 120 to 130 minutes on this machine, so CI's length is still not inside its 120
  minutes here (pending, loop_run_time). Holding it there needs about half of run AA's CPU, so fewer oscillator
  and detector runs than the benches now make (a fit of the bands about lock, and the spur from the measured net
  charge, as the review's S7 proposes); neither was tried.

## The start-up servo and one start for the loop's step

Run AC's share of CPU spent on tank starts (80 ns in every oscillator deck, before any reading) was cut at its
cause, the PMOS gates' slow return to vbp, with the rest of each run's circuit and time step kept:

- The start-up servo (vco notes, Start-up servo). Bench elements take the mean of each PMOS gate to vbp in the
  first 12 ns and are zero after, so every oscillator deck now reads from osc.T_SETTLE = 25 ns. The loop's decks
  release the dividers at 80 ns as before (loop notes).
  The readings sit 0.4 to 0.65 MHz above the 80 ns ones, where the gates had not quite settled. The start bench
  keeps the plain start, and the model's ripple and kick runs keep their 80 ns (model notes).
- The loop's step: the whole deck's start runs once a corner, and the probe, the probes with the start's charge
  put back on C1 and C2, and the step run go on from its snapshot (loop notes), in place of a first probe and a
  second, lifted start.
- The loop bench no longer sweeps the lock band on its own: the held levels carry the band's fitted shape where
  the fit did not sweep it (loop notes).

Design runs at tt, each one bench through `signoff sim` on this machine with other runs beside it:

| bench at tt | run AC (s of CPU, critical path) | design run | figures against run AA or AC |
|---|---|---|---|
| osc (servo) | 3,407, 1,660 | 2,050, 1,138 (build/vS_osc) | every figure within 0.02 % of run AC's; kvco_min_mhz_v 294.66 against 291.21 |
| model (servo) | 5,513, 1,649 in run AA | 3,883, 1,010 (build/vS_model) | fc_mhz 5.144 against 5.102, dj_all_ps 1.5935 against 1.5303, rj_ps 0.5266 against 0.5198 (model notes) |
| loop (one start, first put-back alone, 80 ns) | 5,944, 4,041 | 4,797, 2,559 (build/vA) | step_error_pct 14.4 against 18.5 (loop notes), held_offset_mhz 0.61 against 0.68 |
| loop (servo, one start, put-back with its second probe) | 5,944, 4,041 | 3,105, 1,546 (build/vB) | step_error_pct 17.6, held_offset_mhz 0.41, power_mw 31.210, fb_edge_ratio 1.0174, locked 1 (18.5, 0.68, 31.041, 1.0169 and 1 in run AA) |

## Run AF

Run AF is `bash .ci/run` of b119def (the servo, with the loop's dividers released at 25 ns) on a clean clone with
an empty HOME. It was stopped 45 minutes into the run, once the loop bench at fast had failed model_agreement:
- The osc bench took 2,109, 2,119 and 2,131 s of CPU at tt, slow and fast (3,407, 3,076 and 3,371 in run AC), with
  every figure within 0.02 % of run AA's except kvco_min_mhz_v: 260.9 at slow (257.6) and 297.9 at fast (301.8,
  which met the project's 300 before).
- The loop bench took 3,095 and 3,080 s at tt and fast (5,944 and 5,957 in run AC). At tt it printed build/vB's
  figures. At fast the step run read step_error_pct 68.7 and held_offset_mhz 54.69, with the oscillator 54.69,
  20.70 and 4.41 MHz below its held curve in the first three cycles. This was taken for a deck still settling at
  25 ns, and e36cbc5 released the dividers at 80 ns again; run AG showed the cause was the snapshot (below).
- flow and reset had ended; the model benches had not.

## Run AG, and snapshots run at 27 C

Run AG is `bash .ci/run` of e36cbc5 (run AF's commit with the loop's dividers released at 80 ns) on a clean clone
with an empty HOME. It ended SIGNOFF FAIL in 6104 s (spec check 5,932 s, faults 141 s) with 41,274 s of CPU and a
critical path of 2,606 s. By bench (s of CPU at tt, slow and fast): loop 4,025, 4,044 and 4,088 (5,944 and 5,957
at tt and fast in run AC); model 4,078, 4,438 and 4,312; osc 2,147, 2,048 and 2,182; osc_ends 208 to 222 a
crossing; flow 851. cp's check took 4,803 s and pfd's 5,144 s of wall, most of it waiting in the run slots.
The loop read step_error_pct 14.6, held_offset_mhz 0.64 and locked 1 at tt. The rows that failed off the pending
list, rj at slow (3.57 ps), correction_sign at fast (0) and model_agreement at fast (68.8 %), and the slow and fast
figures of dj (30.56 ps at slow) and held_offset (52.49 and 54.72 MHz), all came from runs that went on from a
snapshot away from 27 C (below); the other failures are on pending.

Failure met: a run that goes on from a snapshot runs at 27 C. The step run at fast showed the tank at 7.8995 GHz
and 42.1 mA from vdd at the snapshot, 100 MHz below its held curve, where run AA's whole step run held 7.9985 GHz
and 27.2 mA at the same time, and the tank then moved over some 20 ns. A deck of one resistor with tc1 = 0.01 at
.temp 125 and 1 mA read 1.980 V before snsave and relaxed toward 1.05 V after snload and resume, so snload brings
the circuit back at 27 C whatever its .temp card (and .options temp=125 in the deck, or option temp or set temp
given after snload, changed nothing). So every continuation at slow and fast since 5386239 ran at 27 C after its
snapshot: the loop's step runs at slow and fast in runs AC, AF and AG, and the model's ripple and kick runs at
slow and fast in runs AC, AF and AG, whose dj and rj figures at those corners are therefore not valid (run AG:
dj_all_ps 30.56 and 22.37 ps and rj_ps 3.57 and 1.79 ps at slow and fast, against 1.543 and 1.065 ps and 0.586
and 0.481 ps from whole runs before). At tt the
continuations are right (the step run gave run AA's figures to every digit, loop notes). Run AA made no snapshot.

The fix (b1de30c): bench.deck_temperature reads a deck's last .temp card with its included header's read in
place, start_run and continue_run refuse a deck away from 27 C, and the loop's step and the model's ripple and kick
runs make whole runs there (bench.continuable), as they did before 5386239. The tests cover the temperature's
reading, the refusals at 125 and -40 C, and both benches' whole runs at those temperatures. This costs the
snapshots' saving at slow and fast: the step's probe, its probes with the charge put back and the step run each
run the whole deck from t = 0 there, up to four whole runs a corner. No CI run was made of b1de30c. The model
bench's noise part at fast on it (`JABFWD_MODEL=noise signoff sim signoff/jabfwd.toml model --corner fast`,
build/vC_model, whole ripple and kick runs) read dj_all_ps 1.1026, dj_ps 0.4621 and rj_ps 0.4940 ps in 3,502 s
of CPU (1.0648, 0.4199 and 0.481 ps from whole runs before the servo, run AA's model at fast run alone), and
its ripple run holds vreg and the swing still from 20 ns, so run AC's unsettled tank at fast (model notes) was
the same fault, and its pending line is gone. The
loop's whole step runs at slow and fast were not run on it.

## Run AH, the landing check of d5f45e2

Run AH is the CI run that the landing check made of d5f45e2 (the commit after run AG with the snapshot fix,
b1de30c, and its notes). Only its report's last lines were read, not its build folder. It ended in 6360 s, the
spec check in 6226 s, with SIGNOFF FAIL on one item alone: held_offset, listed on pending, failed nowhere, so
signoff asked for its pending row to go. The other misses were on pending: dj (1.5935 ps at tt, the three
corners from 1.1026 to 1.5935 with two outside), kvco_min (260.86 to 297.94 MHz/V), pump_spread_low (-3.79 % at
tt) and ldo_saturation. Every other row passed, among them rj at slow, correction_sign and model_agreement at
fast, which run AG had failed through the snapshot fault; rj_stretch read 0.494 to 0.5823 ps. So on whole step
runs at slow and fast the loop's held offset is inside 1 MHz at every corner; the figures themselves were not
read. held_offset's pending row is gone.

The commits from 6610881 (run AA) to d5f45e2 (run AH) did not land, and they are not in the history; their
change landed whole as 80ed3ae, with the tree of d5f45e2. The runs above keep the names of the commits they ran.

## Run AI

Run AI is `bash .ci/run` of b829529 (80ed3ae's tree with the dj row's documents) on a clean clone with an empty
HOME. It ended SIGNOFF OPEN for jabfwd and cp and SIGNOFF PASS for pfd, exit 0, in 4432 s (spec check 4335 s,
faults 71 s), with 31,570 s of CPU for jabfwd and a critical path of 3,329 s (the loop at fast). Every failure is on
the pending list: dj (1.5935, 1.5787 and 1.1026 ps, missed at tt and slow), kvco_min (294.66, 260.86 and 297.94
MHz/V), pump_spread_low (-3.79 % at tt), ldo_saturation and pump_mismatch_cp (5.21 % at slow). The lock check read
N/A, since the clone has no locked limits beside it.

| bench (s of CPU) | tt | slow | fast |
|---|---|---|---|
| loop | 2,812 (step 1,301) | 4,200 (step 2,769) | 4,392 (step 2,915) |
| model | 2,915 | 3,080 | 3,078 |
| osc | 1,418 | 1,475 | 1,428 |

The same decks took 1.4 to 1.5 times this CPU in run AG (osc 2,048 to 2,182 s), so run AG ran on a slower machine,
as run AA did, and run AH's 6360 s may have too. The whole step runs at slow and fast (CI notes, Run AG) cost about 1,500 s of CPU a corner over tt's
snapshots, and the loop at fast is the critical path. The loop read held_offset_mhz 0.64, 0.93 and 0.77,
step_error_pct 14.6, 6.6 and 7.1, fb_edge_ratio 1.0171, 1.0134 and 1.0231, locked 1 at every corner and power
31.023 mW at tt. The datasheet is written from this run's build (`make datasheet`).
