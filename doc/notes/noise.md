# Spur, deterministic and random jitter

The model bench measures the three noise rows of the specification on the blocks at the corner and carries them
through the loop fitted at the same corner (Icp, Kvco, R, C1 and C2 from the model's own fit, N = 32). The
transfers are those of the loop equations in jabfwd/loopfilter.py, with the half-period sampling delay at
240 MHz. The measurements themselves are in jabfwd/noise.py and jabfwd/spur.py, with their tests.
`make noise CORNER=tt` runs the fit and these parts alone. Note that it then ends with an error from signoff
sim, because the model's other rows go unmeasured, and `make drift` does the same for its own part.

## Reference spur

The spur comes from the component of vctrl at fref with the detector and pump driving the real filter, not from
the net charge. The bench reuses the pfdcp bench's deck (bias, pfd and cp, with ref and fb through kit inverters)
in two steps:

- The net charge a cycle is measured with out held at the level on a grid of -5, 0, 5, 10 and 20 ps of phase, and
  the lock's own offset is taken where it crosses zero. Two neighbouring points are run first (-5 and 0 ps at the
  lock voltage, where the pulse width is read at zero phase, and 5 and 10 ps at the window's ends), then one more
  at a time until the charge changes sign, so the interpolation is that of the whole grid.
- The pump then drives the lf cell at that offset for 24 cycles at 240 MHz, with the smallest vctrl load that the
  model's AC fit measures (0.22 to 0.88 V) as one capacitor beside the cell. The first eight cycles let the filter
  settle from its initial condition, and the last sixteen are the two DFT windows.

spur_dbc = 20 log(Kvco_max × A / (2 fref)), with A the component at fref of the last eight cycles (checked against
the eight before), Kvco_max the largest slope over the tracking window (0.22 to 0.88 V) of the swept bands, and
fref 240 MHz. The lock voltage is that of the band nearest vmid for 7.68 GHz.

Note that the vctrl load from the AC fit includes the pump's own output capacitance, which the deck also holds,
so about that much capacitance is counted twice. The smallest load of the window is used to keep the error on
the pessimistic side.

## Deterministic jitter

A 20 mV pk-pk sine at 25 MHz is put on vdd in two transient runs, and each path's edge displacement or delay is
fitted as a tone at 25 MHz over one ripple period, with a low-order polynomial for any drift.

| run | blocks | measured |
|---|---|---|
| ripple_osc | bias, ldo (vreg), vco at the lock voltage with its coil, both cmldiv2 and drv into 100 Ω and 250 fF a side | tank edges (vco), outp-outn against the tank (driver), the second cmldiv2's output against every fourth tank edge (CML part of fb) |
| ripple_fb | bias, ldo (vregd), cml2cmos, tspc2 and div4 from a clean 2 GHz source at the CML output's level through 450 Ω, refbuf from a clean 250 MHz clock, pfd and both logic div4 as loads | fb against every eighth input edge (CMOS part of fb), refi against ref |

The CMOS run lets vregd settle for 40 ns before the ripple starts, and the fit's quadratic takes out the rest of
the settling. In a first run with the whole chain on the oscillator, vregd fell by 27 mV over the first 50 ns
after the dividers began to switch, and the fb delay moved by 40 ps with it, which hid the ripple and slipped the
edge pairing. The split also lets the CMOS stages run with a 5 ps step instead of the oscillator's 2.5 ps.

The paths reach the output as phasors of the same ripple:

out = E(f) × vco + H(f) × (ref − fb) + driver, with E = 1/(1+G) and H = G/(1+G) at 25 MHz,

and dj_ps is twice the magnitude of their sum, taken at the end of the gain range that gives the larger value.
vctrl is held by a source in the oscillator run, so ripple coupled into vctrl through the varactors, the pump and
the comparators is not counted.

## Random jitter (an estimate)

ngspice has no periodic noise analysis, so the estimate is built from the oscillator's impulse sensitivity and
the blocks' stationary noise at their bias points.

- Oscillator. Twenty kicks of 10 fC (5 ps triangles into tp) in one transient, each 16.05 cycles after the last,
  give the phase moved per coulomb at twenty points of the cycle. The tank nodes are then held by ideal sources
  through noiseless 1 Ω resistors at eight points of one cycle, and .noise gives the noise current into tp at
  each, which includes the core devices, the tail, the ldo and the bias. The free-running phase noise is
  2 × mean(Γ² S_i) / (2πf)², with tn taken as tp half a cycle later.
- Pump. .noise of the cp with both switches on and out held at the lock voltage gives its output noise current,
  which flows for the detector's pulse width in each cycle (the reset pulse at zero phase).
- Filter R. 4kTR at the corner temperature, divided onto vctrl by C1 and C2.

The oscillator's noise is shaped by |E|², the pump's by |N H|² (2π/Icp)², and R's by its division onto vctrl
and the oscillator's gain, then |E|². The sum is integrated from 100 kHz to 100 MHz.

The estimate leaves out the reference's own noise, the noise of the divider chain and reference buffer, and the
varactor's response to vreg noise. The tank's noise current is taken at the offset frequency, not near the
carrier. That counts the coil's loss at its low-frequency value, about Q² times its share near the carrier, and
weights flicker noise by the rms sensitivity rather than its mean, so the oscillator's share is an upper
estimate. Jitter is converted at 7.68 GHz, the lowest carrier, although the oscillator is measured at 8 GHz.

## Results

The figures come from the model bench on the schematic netlists. tt is the whole bench
(`signoff sim signoff/jabfwd.toml model --corner tt`) at commit d562cf0. slow and fast are the fit and the noise
parts alone (`JABFWD_MODEL=noise JABFWD_MODEL_JOBS=1`, as `make noise` with one run at a time), fast at d562cf0
and slow at 8813faf, which differs only in the spur's phase list (the added 20 ps point lies outside slow's
bracket).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| spur_dbc (dBc) | -61.2 | -60.7 | -63.9 | ≤ -42 |
| spur_vctrl_fref_mv | 0.730 | 0.780 | 0.510 | |
| spur_offset_ps (lock offset) | -0.20 | 3.45 | 10.25 | |
| spur_kvco_mhz_v | 571.1 | 567.8 | 604.3 | |
| dj_ps (pk-pk) | 3.50 | 4.27 | 3.31 | ≤ 1.5 |
| dj_supply_ps (oscillator through E) | 1.94 | 3.04 | 1.58 | |
| dj_vco_open_ps (oscillator, open loop) | 1.67 | 2.68 | 1.33 | |
| dj_driver_ps | 1.13 | 1.05 | 1.10 | |
| dj_fb_ps (through H) | 0.68 | 0.61 | 0.82 | |
| dj_fb_cml_open_ps, dj_fb_cmos_open_ps | 0.18, 4.33 | 0.68, 5.10 | 0.15, 4.07 | |
| dj_ref_ps | 0.04 | 0.04 | 0.05 | |
| dj_vreg_ripple_mv, dj_vregd_ripple_mv (pk-pk at 25 MHz) | 1.22, 1.65 | 1.68, 1.61 | 1.11, 1.85 | |
| rj_ps (rms, 100 kHz to 100 MHz, estimate) | 0.473 | 0.487 | 0.508 | ≤ 1.5 |
| rj_vco_ps, rj_pump_ps, rj_r_ps | 0.415, 0.218, 0.063 | 0.397, 0.272, 0.074 | 0.476, 0.168, 0.050 | |
| cpu_s of the run | 1560 (whole bench) | 1052 (noise parts) | 1096 (noise parts) | |

The spur meets its row with about 19 dB to spare at every corner, and the random jitter estimate with a factor
of three. The phase noise by source at tt is in doc/phase_noise_tt.png (written by doc/plots/noise.py from the
tt run's phase_noise.txt). The pump sets the in-band floor and the oscillator the rest.

### Deterministic jitter misses its row

dj_ps is over 1.5 ps at every corner, and the oscillator's share alone reaches the limit. Its edges move by
1.3 to 2.7 ps pk-pk open loop, while vreg carries only 1.1 to 1.7 mV pk-pk of the ripple. The osc bench's
pushing on vreg (-404 MHz/V at tt) would give about 0.4 ps pk-pk for that, so most of the modulation reaches the
tank from vdd by other paths. The candidates are the bias cell's ib_vco, the band and enable tie cells on vdd
that drive the bank switches' gates, and the CML dividers' and the driver's inputs on the tank, all of which run
from vdd. These paths have not been separated yet. Slow is worst because its oscillator has the least headroom.

The driver adds about 1.1 ps pk-pk at every corner by its own delay change, which the loop can't correct. The fb
path adds 0.6 to 0.8 ps through H. Its CMOS stages on vregd move by 4 to 5 ps pk-pk for under 2 mV pk-pk of
vregd ripple, with the full 20 mV on the bias cell that feeds cml2cmos. That is more than the 0.25 to 0.44 ps/mV
of design review DR5 would give for vregd alone, so the bias path is the likely cause, again not yet separated.

## Bench failures met

- The first ripple run held the whole divider chain on the oscillator. vregd fell by 27 mV in the 50 ns after
  the dividers began to switch, the fb delay drifted by 40 ps across a tank period, and the edge pairing stopped
  with 33 tank edges between two fb edges. The CMOS stages now have their own run that waits 40 ns before the
  ripple, and the pairing follows a delay that drifts past an edge while it still stops on a jump of half a
  period or more.
- At slow the CML dividers make short pulses for the first 2 ns, which broke the pairing of their output with the
  tank. Pairs now start 2 ns before the ripple.
- At fast the lock offset at the spur's lock voltage is 10.2 ps, outside the phases of -5 to 10 ps first used, so
  the bench stopped with no zero crossing. A 20 ps phase was added.
