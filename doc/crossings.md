# Crossing runs

Before the corners count as closed, each block's shortest bench was run once, outside CI, at two crossings of
the specification's ranges: slow silicon in the cold (ss, -40 °C, vdd 1.14 V, vref 0.51 V) and fast silicon hot
at the low supply (ff, 125 °C, vdd 1.14 V, vref 0.49 V). Each is the corner's own models with `--at` for
temperature and supply, for example
`signoff sim signoff/jabfwd.toml osc --corner slow --at temp=-40 --at vdd=1.14`. The third crossing of the
specification, passives at the opposite side of the transistors, is in its own section below.

All runs are on the schematic netlists with junction areas and estimated wire loads.

| bench | figure | ss, -40 °C, 1.14 V | ff, 125 °C, 1.14 V | target | run |
|---|---|---|---|---|---|
| osc | f_min_ghz / f_max_ghz | 7.491 / 8.789 | 7.395 / 8.217 | ≤ 7.68 / ≥ 8.0 | build/osc_c2_sc, osc_c2_fh (commit c1f735e) |
| osc | overlap_min_pct | 444 | 441 | ≥ 20 | as above |
| osc | kvco_min / kvco_max (MHz/V) | 226.9 / 1160, band 8 still settling; 351 / 1001 in the other bands | 288.1 / 486.1 | 300 to 600 | as above |
| osc | band_step_min_pct | 0.48 | 0.41 | > 0.1 | as above |
| osc | pushing_mhz_v | +301 | -330 | within ±100 | as above |
| osc | drift_mv_c | 0.18, not a clean measurement | 2.92 | ≤ 1.8 | as above |
| start | start_amp_min_v, 40 ns after enable | 0.301 | 0.470 | ≥ 0.1 | build/start_c2_sc, start_c2_fh (commit c1f735e) |
| pump | mismatch, no mismatch models (%) | 1.33 | 1.59 | ≤ 5 | build/cp/pump_slow_cold, pump_fast_hot |
| pump | Icp × R over tt | 0.973 | 0.988 | within ±2 % | as above |
| pump | rep settling at 0.55 V (ns) / overshoot (%) | 6.4 / 0.2 | 8.1 / 5.2 | | as above |
| pfdcp | dz_gain_ratio | 1.527 | 1.343 | ≥ 0.8 | build/pfd/pfdcp_sscold, pfdcp_ffhot |
| pfdcp | kick at 0.2 / 0.55 / 0.9 V (fC) | 2.76 / 1.95 / -0.78 | 1.38 / -0.18 / -1.55 | ≤ 10 | as above |
| pfdcp | minimum pulse up / dn (ps) | 208 / 206 | 135 / 132 | about 100 | as above |
| divchain | ratio at 8 and 9 GHz | 32, 32 | 32, 32 | 32 | build/c2c/sscold_fix, build/c2c/ffhot_fix (after the converter was mended) |
| divchain | c2c duty at 8 / 9 GHz (%) | 49.4 / 54.8 | 49.5 / 49.6 | 45 to 55 | as above |
| ldo | vreg (V) / headroom (mV) | 1.018 / 122 | 0.977 / 164 | | build/cross/sscold, ffhot |
| ldo | PSRR at 25 MHz, 6 mA / 10 mA (dB) | 15.8 / 11.3 | 17.1 / 13.0 | ≥ 10 at slow | as above |
| ldo | least phase margin (deg) | 58.0 | 74.2 | | as above |
| ldo | step dip (mV) | -80 | -121 | | as above |
| startup | vregd within 2 % (µs) | 1.85 | 1.04 | ≤ 2 | as above |
| startup | bias outputs (µA) | 16.9 to 18.8 | 21.2 to 24.5 | 20 ± 30 % | as above |
| wincmp | worst trip error / largest hysteresis (mV) | 6.6 / 10.0 | 5.4 / 6.2 | ±10 / ≤ 10 | build/cross/sscold2, ffhot |
| drv | edge, single-ended 20-80 % (ps) | 30.5 | 24.6 | ≤ 25 | build/cross/sscold, ffhot |
| drv | swing a side (mV) / power (mW) | 191 / 10.3 | 231 / 16.3 | 200 / ≤ 15 | as above |

## What failed and what was done

- The divider chain stopped at ss and -40 °C: cml2cmos stuck at vregd while both CML stages divided. Its slicers
  ran in subthreshold and its tail mirror in triode. The converter was mended (see the divider notes), and the
  chain divides by 32 at both crossings and the three corners.
- The oscillator did not start at ss and -40 °C within 40 ns (0.0013 V, build/vco/start_sc3), because the regulator
  drooped under the core's turn-on. The tail is now steered into vss while the oscillator is disabled, and the
  core holds 0.301 V there 40 ns after enable.
- At ss and -40 °C band 8 is still settling during its ramp (226.9 to 1160 MHz/V), since the open-switch pull-ups
  are weakest there. The settled bands run from 351 to 1001 MHz/V, with the largest slope near 0.62 V, so the
  varactor's turns crowd in the cold. These are outside the 300 to 600 MHz/V of the corners (pending). At ff and
  125 °C the least Kvco is 288 MHz/V, at the bottom of band 0.
- At the ss and -40 °C crossing the driver's edge is 30.5 ps and its swing 191 mV, and at ff and 125 °C it takes
  16.3 mW. The driver is still open against its budget (pending).
- The oscillator's pushing, drift and Kvco miss at the crossings as at the corners (pending).
- Icp × R is 2.7 % low at ss and -40 °C (pending).

## Slow silicon on the lowest regulated supply

The slow corner carries vref 0.51 V, so vreg and vregd never fall to their lowest 0.98 V on ss silicon. This
crossing (ss, -40 °C, vdd 1.14 V, vref 0.49 V) is set with `--at vref=0.49` as well, for example
`signoff sim signoff/jabfwd.toml divchain --corner slow --at temp=-40 --at vdd=1.14 --at vref=0.49`, and it is kept
as project rows (start_low_supply, divide_low_supply, range_low_low_supply, range_high_low_supply) on the start,
divchain and osc_ends benches.

| bench | figure | before the repairs (c8e97f5) | now | target | run |
|---|---|---|---|---|---|
| divchain | vco cycles an fb cycle at 8 / 9 GHz | 64 and 75 / not run | 32 / 64 | 32 | build/div_sc0, build/div_sc4 (8630046) |
| divchain | c2c duty at 8 GHz (%) / delay (ps) | | 50.3 / 1207 | 45 to 55 | build/div_sc4 |
| start | start_amp_min_v, 40 ns after the start (V) | 0.273 from rest (the review's run) | 0.0009 | ≥ 0.1 | build/start_sc2 (8630046) |
| start | nwell_forward_v (V) | about 0.48 (n-well at half of vtop) | 0.184 | ≤ 0.2 | as above |
| divchain, start | the same figures after the tank trim | | 32 / 0.0009 V / 0.184 V | | CI's run of 8a8c0a6 |

- The chain miscounted because the converter's self-biased slicers needed Vtn + |Vtp| below vregd, and tspc2's
  1 um devices were too slow at 0.98 V in the cold. Both were mended (divider notes). At 9 GHz the chain still
  counts 64 there, so it keeps no toggle margin above the band at this crossing.
- With the n-well at 0.8 vreg (at most 0.2 V of forward bias) the core does not start here: the tank start
  decays to about 1 mV within 10 ns. vtop sits 17 mV below vreg, the tail is in triode, and the pairs' gm at the
  balance point (4.8 and 5.4 mS) falls short of the tank's loss. With the well tied to vtop it gave 0.0009 V too,
  and the well at half of vtop (0.48 V of forward bias) had started. The range rows can't be measured while the
  core does not run, so start_low_supply and both range rows stand pending.
- With the tank trim of the oscillator (commit 9408c36) the start is unchanged there (0.0009 V,
  build/start_low_base). Both pairs 1.6 times wider gave 0.086 V (build/start_low_w160) at the cost of some 10 %
  of frequency, and the well at 0.28 V of forward bias still decayed in design decks. The oscillator notes carry
  the attempt, and the cell was not changed.

## Slow silicon at the top of the supply

At ss, 27 °C and vdd 1.26 V the osc bench gave 366 to 685 MHz/V on the schematic of the last review, above the
600 MHz/V that every corner meets. The project row kvco_max_high_supply reruns bands 0 and 15 there (osc_ends,
`signoff sim signoff/jabfwd.toml osc_ends --corner slow --at temp=27 --at vdd=1.26`), since band 15 holds the
largest slope.

| bench | figure | ss, 27 °C, 1.26 V | target | run |
|---|---|---|---|---|
| osc_ends | kvco_min / kvco_max, bands 0 and 15 (MHz/V) | 384.6 / 719.0 | 300 to 600 | build/ends_m16 (segment 1 at 20.5 um, after 6f75e6a) |
| osc_ends | f_min / f_max (GHz) | 7.554 / 8.774 | ≤ 7.68 / ≥ 8.0 | as above |
| osc_ends | ramp_lag_mhz / nwell_forward_v (V) | 28.9 / 0.128 | | as above |
| osc_ends | kvco_min / kvco_max, f_min / f_max after the tank trim | 375.3 / 708.8 MHz/V, 7.517 / 8.720 GHz | | CI's run of 8a8c0a6 |

The slope there is 20 % above every corner's and the row stands pending. The varactor's taps follow vreg and not
vdd, and the cause of the rise was not found. The loop's margin at 719 MHz/V was not worked out.

## Passives at the opposite side

signoff's `--at res=wcs` sets a parameter and the header's title but leaves the corner's own `.lib` sections of
the resistors and capacitors, so it can't make this crossing. The benches that take their run from
jabfwd/bench.py build it themselves when JABFWD_PASSIVES is set: the header is copied into the run folder with
the cornerRES and cornerCAP sections set to that side, for example
`JABFWD_PASSIVES=bcs signoff sim signoff/jabfwd.toml pfdcp --corner slow`. The osc, loop and model benches read
the header directly and were not run this way; the start bench stands for the oscillator. The runs below are on
the schematic netlists of commit bde9798 (build/cross).

| bench | figure | slow, bcs passives | fast, wcs passives | target |
|---|---|---|---|---|
| start | start_amp_min_v at -40 / 125 °C | 0.0022 / 0.052 | 0.360 / 0.360 | ≥ 0.1 |
| pump | mismatch, 3 seeded samples (%) | 0.85 to 2.99 | 0.49 to 1.84 | ≤ 5 |
| pump | Icp × R (V), corners 2.66 to 2.68 | 2.61 to 2.70 | 2.67 to 2.82 | within ±2 % |
| pfdcp | dz_gain_ratio | 2.09 | 2.37 | ≥ 0.8 |
| pfdcp | kick, worst of 0.2, 0.55 and 0.9 V (fC) | -1.96 | 5.27 | ≤ 10 |
| pfdcp | minimum pulse (ps) / spur at 600 MHz/V (dBc) | 192 / -61.5 | 98 / -67.9 | about 100 / ≤ -42 |
| ldo | headroom (mV) / PSRR at 25 MHz, 6 and 10 mA (dB) | 123 / 11.8, 8.0 | 281 / 12.3, 10.3 | ≥ 10 at slow |
| ldo | least phase margin (deg) / step dip (mV) | 56.3 / -117 | 51.9 / -79 | |
| startup | vregd within 2 % (µs) / bias outputs (µA) | 1.34 / 22.1 to 26.2 | 1.34 / 15.8 to 18.2 | ≤ 2 / 20 ± 30 % |
| wincmp | worst trip error / largest hysteresis (mV) | 5.7 / 6.7 | 4.5 / 6.5 | ±10 / ≤ 10 |
| drv | edge 20-80 % (ps) / swing a side (mV) / power (mW) | 25.7 / 218 / 15.4 | 28.3 / 218 / 13.0 | ≤ 25 / 200 / ≤ 15 |
| divchain | ratio at 8 and 9 GHz / c2c duty at 8 GHz (%) | 32, 32 / 49.8 | 32, 32 / 49.5 | 32 / 45 to 55 |

- The oscillator still does not start at slow and -40 °C, as at the corner's own passives (cold_start, pending).
- Icp × R rises about 3 % at fast with wcs passives and misses vref's ±2 % (pending, with the cold crossing). The
  cause is not isolated yet, and the model was not run at this crossing, so its margin there is not measured.
- The driver's edge (25.7 and 28.3 ps) and its power at slow with bcs passives (15.4 mW) miss their budgets, as at
  the other crossings (pending).
- The bias outputs reach 26.2 µA at slow with bcs passives, at the top of their ±30 % band.
