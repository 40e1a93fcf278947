# CI run time

CI runs `make test`: the pytest tests, then `signoff run signoff/jabfwd.toml -j 12`, then the CPU table of that
run. signoff takes one core of its pool for each command bench and sets OMP_NUM_THREADS=1, and the bench sees the
machine's whole affinity mask and nothing of -j. A bench that starts more ngspice processes (the model bench and
the loop bench's model fit up to four, or JABFWD_MODEL_JOBS, and then the loop bench two) runs them beyond
signoff's count. So CI's length is set by two
figures, the total CPU against the machine's cores and the longest chain of runs, and a machine with 2 cores holds
about 14,000 s of CPU in CI's 120 minutes.

## CPU table

After `signoff run`, whatever its verdict, `python3 -m jabfwd.cputable build/signoff/jabfwd` prints one row for
each stage (the spec check, then each planted fault), bench and corner, with mismatch samples and crossings of one
corner added up. It reads the cpu_s, critical_cpu_s and *_cpu_s lines that each bench prints in its command.log,
the wall of each run from the times of command.log.cmd (written as the command starts) and command.log, and the
walls of the checks from report.json. A missing or unreadable report, a bench run that printed no cpu_s and a
figure that is not a number fail the table, and `make test` with it.

| stage | bench | corner | runs | CPU (s) | critical path (s) | longest wall (s) | parts (CPU s) |
|---|---|---|---|---|---|---|---|
| spec | loop | tt | 1 | 2742 | 1762 | 2020 | tuning 543, step 1180, model 498, settle 479 |
| spec | model | tt | 1 | 2820 | 1051 | 1525 | |

The critical path of a run is the CPU of its longest chain of ngspice runs (critical_cpu_s, printed by the loop
and model benches, which run parts side by side), and its whole CPU for every other bench. The table's critical
path is the longest run of the spec check followed by the longest run of the faults, which start once the spec
check has ended. The rows above are the loop and model benches at tt on 6050b43, each run alone through
`signoff sim` on a machine shared with other work. The loop's critical path is counted for three jobs as the bench
now runs them (that run had two), and the model bench ran with two workers (JABFWD_MODEL_JOBS=2).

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
runs. The loop bench runs the same fit on its own pool and counts the fit's longest chain, not its whole CPU, in its
critical path. Its sweeps keep both ramps: with the rising ramp alone, the loop bench at tt read band 8's lock
voltage 18 MHz low (held_shift_mhz 18.32) and chose band 8 at 0.415 V, where the model's two-way fit chooses band
7 at 0.535 V. It takes
JABFWD_MODEL_JOBS workers, four by default and never more than its cores, and prints critical_cpu_s from the CPU
of each chain's own ngspice runs (jabfwd.bench.run counts them per thread, and the model bench's own run() and
the loop bench's runs add theirs with jabfwd.bench.count_cpu).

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

No whole CI run was made. The estimate below takes the loop and model benches at tt from the runs above, assumes
the same CPU at slow and fast (before the change the slow runs took within 10 % of the tt ones), and takes every
other bench (osc, pfdcp, pump with its 30 samples a corner, start, reset, logic, and the pump and logic faults) as
the rest of the clean run of the last review, 37,707 s less its loop (about 17,000 s) and model (about 8,200 s)
benches.

| part | CPU (s) | critical path (s) |
|---|---|---|
| loop bench, three corners | about 8,250 (measured 2742 at tt) | 1762 (tt) |
| model bench, three corners | about 8,460 (measured 2820 at tt) | 1051 (tt) |
| every other bench and the pump and logic faults | about 12,500 (estimated) | |
| CI without the model-row fault | about 29,200 | |
| the model-row fault (model bench at tt, after the spec check) | about 2,820 | 1051 more |

On 8 cores the total alone needs about 61 minutes, so CI stays near the 60-minute bound and far from the 30-minute
aim, though no single chain comes near it (the loop's 29 minutes, then 18 for the model-row fault). On 2 cores
it needs about 4 hours against 120 minutes. The rest of the cost lies in the model bench (about 2,800 s a corner)
and in the benches not changed here, whose own CPU the table of the next whole run will show.

## Model-row fault

The fault that moves a model row (lf_half_resistor, caught by loop_bandwidth at tt) reruns the model bench at tt
once the spec check has ended, which adds about 2,820 s of CPU and about 18 minutes to the critical path on free
cores (25 minutes with two workers). It is still planted at release runs only.

## Run of efccaaf

CI's run of efccaaf took 5260 s and ended SIGNOFF FAIL (README, run I). Its CPU table did not print, because the
divchain bench, which ran for the first time in CI on a crossing row, printed no cpu_s, and the model bench at fast
stopped before printing its own. divchain now prints it. The drv, ldo, lvlshift, startup and wincmp benches still
print no cpu_s, and none of them runs in CI today, since no row uses them. A row on one of them needs that line
first, or the table fails.
