Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through
it and reported only faults they could show. A second reading of the plan added the start-up case SU1. Each
finding is kept here with its fix and the test or run that covers it. A run named as still to come is listed in
signoff/pending until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - high
     - At the lowest Kvco (300 MHz/V) a fast-drifting oscillator moved vctrl by 0.26 V to 125 °C, so a start at
       the top of a narrow calibration window tripped the tracker and a start at its bottom fell below 0.25 V at
       -40 °C. A band step would follow.
     - Tracking window 0.22 to 0.88 V, calibration window 0.39 to 0.65 V around vmid 0.52 V, comparators within
       ±10 mV with at most 10 mV of hysteresis, oscillator drift at most 1.8 mV/°C of vctrl, Kvco at least
       300 MHz/V.
     - The osc bench prints the drift of vctrl at fixed frequency. make drift and the model's drift rows come with
       the model (pending).
   * - DR2
     - high
     - A calibration window narrower than one band step let the check hunt between two bands until its time-out
       and end in cal_fail on a good reference.
     - The window is 0.26 V wide, wider than a step plus twice the offset plus hysteresis. The check never returns
       to a band it has just left.
     - Logic bench case at 300 MHz/V with thresholds 10 mV inward, sweeping the target across a band step
       (comes with the logic, pending).
   * - DR3
     - high
     - One count in a 64-cycle window was 2.2 band steps, so the search could end 3.3 bands off and lock took
       25.2 µs.
     - Count both edges of fb4 in four windows of 128 clk. The search ends within -0.56 to +1.0 step.
     - Logic bench cases across every search boundary, and model.lock_us at the slow corner (pending).
   * - DR4
     - high
     - At vdd 1.13 V and vref 0.51 V the regulator kept 110 mV of headroom. In dropout 87 % of the 25 MHz ripple
       reached the oscillator, about 4.6 ps pk-pk.
     - The slow corner takes vref 0.51 V. The pass device is sized to stay saturated at 100 mV of headroom and
       10 mA, and the oscillator core is current-biased.
     - The ldo bench (benches/ldo.py) run at the slow corner with vdd 1.13 V gave 114 mV of headroom and 13.7 dB of
       PSRR at 25 MHz with 6 mA, 20.9 dB with the oscillator's 2 mA. At 10 mA the PSRR is 8.9 dB, which misses the
       plan's 10 dB (pending). model.dj_ps carries it at every corner (pending).
   * - DR5
     - high
     - 20 mV of supply ripple moved the fb edge by 5 to 9 ps through div4, tspc2 and cml2cmos, which added 0.6 to
       1.0 ps pk-pk of deterministic jitter.
     - refbuf, cml2cmos, tspc2 and every div4 run from vregd, a second ldo instance.
     - spice/jabfwd.spice wires them to vregd, and the loop bench runs that deck. The extended ripple bench and a
       transistor loop run with ripple come with the model (pending).
   * - DR6
     - medium
     - The spur held only at 400 MHz/V and 250 MHz. A 15 fC kick into a 0.72 pF C2 gave -41.2 dBc at 600 MHz/V
       and 240 MHz.
     - The net charge kick is held at 10 fC or less at every corner.
     - The pfdcp bench prints the net kick a cycle (pfdcp.kick_fc) at every corner. model.spur_dbc comes with the
       model (pending).
   * - DR7
     - medium
     - The loop equation was off by 2π and its spread understated. With Icp +30 %, Kvco 600 MHz/V and R and C 10 %
       high the margin fell to 40.5° with the sampling delay.
     - Corrected equation, Icp × Kvco held within 1.5 times nominal, margin of 45° or more with the delay at every
       corner and band, fref/fc of 25 or more.
     - tests/test_loopfilter.py checks the filter calculation at 8.0 pF, 7.2 pF, 0.8 pF and 14 kΩ. The loop bench
       prints the crossover and margin it was designed to (loop.fc_design_mhz, loop.pm_design_deg) from the
       filter it fits at the corner. model.fc_mhz and model.pm_deg come with the model (pending).
   * - SU1
     - high
     - Released from power-up with the sequencer off, ldo_en is 0, so vregd would be 0 V. Refbuf and the div4 that
       makes clk run from vregd, so clk never toggles and the sequencer can never leave its off state. Clearing
       the enable bit later would stop clk the same way.
     - The bias and the vregd ldo are tied on in the top (a kit tie cell on their enables), independent of the
       logic. ldo_en gates only the vreg instance. The model's clk must depend on vregd and its enable.
     - benches/startup.py ramps vdd with ldo_en low and shows vregd within 2 % of 2 × vref at 1.31, 1.63 and 1.12 µs (tt, slow, fast) and the bias currents up, with vreg held off. The model's
       cold start comes with the model (pending).
