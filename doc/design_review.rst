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
     - The osc bench prints the drift of vctrl at fixed frequency. The model's drift rows hold vctrl within 0.33
       to 0.82 V with no band step or lock loss over the ramp at every corner (model bench, and make drift).
   * - DR2
     - high
     - A calibration window narrower than one band step let the check hunt between two bands until its time-out
       and end in cal_fail on a good reference.
     - The window is 0.26 V wide, wider than a step plus twice the offset plus hysteresis. The check never returns
       to a band it has just left.
     - The logic bench (benches/logic.py) sweeps the target across one band step in 11 cases at 300 MHz/V with
       the thresholds 10 mV inward, each ending in lock without a return to a band just left (19 cases, 0
       failures, at 82e9438). The planted fault tracker_ignores_link_idle is caught by the same bench.
   * - DR3
     - high
     - One count in a 64-cycle window was 2.2 band steps, so the search could end 3.3 bands off and lock took
       25.2 µs.
     - Count both edges of fb4 in four windows of 128 clk. The search ends within -0.56 to +1.0 step.
     - Four logic bench cases at 0.1 % either side of the search boundaries of bands 6 and 10, and
       rtl/tb/jabfwd_ctrl_search_tb.sv across every boundary in 0.1 % steps (269 cases). The logic bench found
       both edge counters sharing one window, which halved the count's resolution, and the logic was mended
       (logic notes). model.lock_us is 16.6, 16.6 and 18.7 µs at tt, slow and fast.
   * - DR4
     - high
     - At vdd 1.13 V and vref 0.51 V the regulator kept 110 mV of headroom. In dropout 87 % of the 25 MHz ripple
       reached the oscillator, about 4.6 ps pk-pk.
     - The slow corner takes vref 0.51 V. The pass device is sized to stay saturated at 100 mV of headroom and
       10 mA, and the oscillator core is current-biased.
     - The ldo bench (benches/ldo.py) run at the slow corner with vdd 1.13 V gave 114 mV of headroom and 13.7 dB of
       PSRR at 25 MHz with 6 mA, 20.9 dB with the oscillator's 2 mA. At 10 mA the PSRR is 8.9 dB, which misses the
       plan's 10 dB (pending). model.dj_ps is 3.50, 4.27 and 3.31 ps pk-pk at tt, slow and fast against 1.5 ps
       (pending). The oscillator's share sets it, and more ripple reaches its edges than vreg's own ripple
       explains (noise notes).
   * - DR5
     - high
     - 20 mV of supply ripple moved the fb edge by 5 to 9 ps through div4, tspc2 and cml2cmos, which added 0.6 to
       1.0 ps pk-pk of deterministic jitter.
     - refbuf, cml2cmos, tspc2 and every div4 run from vregd, a second ldo instance.
     - spice/jabfwd.spice wires them to vregd, and the loop bench runs that deck. The model bench's ripple run of
       the ref and fb paths gives 0.68, 0.61 and 0.82 ps of the model.dj_ps figure at tt, slow and fast. A
       transistor loop run with ripple is not built (pending).
   * - DR6
     - medium
     - The spur held only at 400 MHz/V and 250 MHz. A 15 fC kick into a 0.72 pF C2 gave -41.2 dBc at 600 MHz/V
       and 240 MHz.
     - The net charge kick is held at 10 fC or less at every corner.
     - The pfdcp bench prints the net kick a cycle (pfdcp.kick_fc) at every corner. model.spur_dbc is -61.2,
       -60.7 and -63.9 dBc at tt, slow and fast (model bench, see R6).
   * - DR7
     - medium
     - The loop equation was off by 2π and its spread understated. With Icp +30 %, Kvco 600 MHz/V and R and C 10 %
       high the margin fell to 40.5° with the sampling delay.
     - Corrected equation, Icp × Kvco held within 1.5 times nominal, margin of 45° or more with the delay at every
       corner and band, fref/fc of 25 or more.
     - tests/test_loopfilter.py checks the filter calculation at 8.0 pF, 7.2 pF, 0.8 pF and 14 kΩ. The loop bench
       prints the crossover and margin it was designed to (loop.fc_design_mhz, loop.pm_design_deg) from the
       filter it fits at the corner. model.fc_mhz and model.pm_deg are the rows loop_bandwidth and
       phase_margin, and the planted fault lf_half_resistor moves the first out of its range.
   * - SU1
     - high
     - Released from power-up with the sequencer off, ldo_en is 0, so vregd would be 0 V. Refbuf and the div4 that
       makes clk run from vregd, so clk never toggles and the sequencer can never leave its off state. Clearing
       the enable bit later would stop clk the same way.
     - The bias and the vregd ldo are tied on in the top (a kit tie cell on their enables), independent of the
       logic. ldo_en gates only the vreg instance. The model's clk must depend on vregd and its enable.
     - benches/startup.py ramps vdd with ldo_en low and shows vregd within 2 % of 2 × vref at 1.31, 1.63 and 1.12 µs (tt, slow, fast) and the bias currents up, with vreg held off. The model's
       cold start comes with the model (pending).

Review of the first transistor loop
-----------------------------------

The first all-transistor loop was read netlist by netlist, its pump and oscillator benches were rerun at more
seeds and at two crossings, and its linear equations were solved with the bench's own fitted values. The changed
plan that followed was read again by a second reviewer (C1 to C5). Figures below name their runs. Where a row is
still missed, it is on the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - The transistor loop rang at about 12 MHz where its linear equations settle (45° with the sampling
       delay), and it rang undamped at slow.
     - Settling runs at tt with the oscillator and dividers behavioural, swapping the detector and the pump in
       turn, showed the first pump putting each cycle's charge on vctrl one reference cycle late and about 1.3
       times as large (regression on the present and two earlier errors: -42, 264 and -57 µA). With both stand-ins
       the loop followed its equations to within 0.9 ps rms. The pump was rebuilt with a replica loop that settles
       in 3.9 to 8.1 ns at 0.55 V with at most 5.2 % overshoot, against 34 to 42 ns and 21 %. On the new detector
       and pump the settling run settles within 1.6 ps. The detector's minimum pulse came down from 245/341/172 ps
       to 138/192/98 ps (tt/slow/fast). The settling run's fb stand-in now leaves through kit inverters on
       vregd, because its 20 ps bridge edge against ref's CMOS edge had held fb 56 ps late at the detector's
       input threshold.
     - The loop bench's settling run at every corner prints loop.locked, loop.static_error_ps and
       loop.linear_gap_pct against the linear response with the fitted values. In the full signoff run of
       f6f7ef6 it locks at tt, slow and fast with 7.6, -3.0 and 8.9 ps of static error. It settles faster than
       the linear loop (gap 35 to 47 % of the step), because the detector and pump's gain near lock is about
       twice their large-signal gain (pending). The runs of the search are in the loop notes.
   * - R2
     - high
     - The bench released preset at vmid while the chosen band locked at 0.46 V, a frequency step on top of the
       phase error.
     - Every transistor run starts with vctrl and the C1 node at the band's lock voltage from the tuning run at
       the corner, lifted by the charge the tank's start takes, with preset low and cp_en high.
     - CI's loop bench starts with ref leading fb by 60 ps, and make loop (the whole deck) with fb leading by
       60 ps (LEAD=-60). Not yet met in full: in CI's run F the step run's transistor oscillator ran 10 to 23 MHz
       off the lock voltage's held frequency, a frequency step on top of the phase error (model_agreement,
       pending); the settling run, whose oscillator is the fitted stand-in, starts at its lock voltage.
   * - R3
     - high
     - The varactor stopped tuning above about 0.62 V (Kvco 14 to 692 MHz/V over 0.22 to 0.88 V).
     - Five varactor segments with turns at 0.17 to 0.93 of vreg. The upper three see vctrl through an NMOS
       source follower, and each gate is a vreg tap plus a diode-connected varactor replica, filtered to about
       1 MHz.
     - The osc bench's kvco_min_mhz_v and kvco_max_mhz_v as the project rows kvco_min and kvco_max at every
       corner: 341 to 583, 310 to 578 and 317 to 579 MHz/V at tt, slow and fast (osc bench on c1f735e). The
       609 MHz/V once read at fast was band 8 still settling from its slow bank switch, whose inverters are now
       sized with their bit (vco notes).
   * - R4
     - high
     - The core did not start at ss and -40 °C on the lowest vreg.
     - The NMOS pair went to 0.3 µm, whose threshold is lower in this kit, and the PMOS pair's n-well to vtop/2.
       The regulator still drooped 90 mV under the tail's 2 mA turn-on, so the tail now runs all the time,
       into vss while en is low, and moves into the core when en rises.
     - The start bench (benches/start.py) as the project row cold_start, at -40 and 125 °C at every corner:
       0.398/0.459, 0.305/0.405 and 0.461/0.483 V at tt, slow and fast, 40 ns after enable (start bench on
       630a83e).
   * - R5
     - medium
     - The whole transistor loop took 74 minutes of CPU a corner and CI 85 minutes.
     - CI runs the split that the specification allows: a settling run with the oscillator and dividers
       behavioural and fitted at the corner (48 reference cycles) and a step run of 30 cycles with every block on
       transistors, whose first ten give the count and the sign. The two run side by side. make loop keeps the
       whole deck.
     - The loop bench prints tuning_cpu_s, step_cpu_s, settle_cpu_s, model_cpu_s and cpu_s. At tt on 0e9d307
       the 30-cycle step run took 1605 s and the settling run 1587 s, 38 minutes of wall time for the bench.
       The step run at slow is expected near the 30 minutes of CPU. KLU gave the same figures 9 % faster but
       stopped the slow settling run, so the sparse solver stays (loop notes).
   * - R6
     - medium
     - The spur came from the fref component of vctrl on the real filter, which the net charge alone does not
       give.
     - The detector and pump bench also drives the lf cell with the loaded node's extra capacitance at the
       offset where the net charge a cycle is zero, and takes vctrl's fref component by a DFT over whole cycles.
     - The model bench measures the lock's offset and vctrl's fref component on the loaded lf cell at 240 MHz and
       takes them with the largest Kvco over the tracking window: model.spur_dbc -61.2, -60.7 and -63.9 dBc at
       tt, slow and fast (noise notes).
   * - R7
     - medium
     - With cp_en low every detector pulse moved vctrl by about 80 mV, and after cp_en rose the pump sank for
       about 100 ns.
     - With en low the pump dumps both currents and keeps its bias, replica loop and dump buffer running, so out
       is left alone and the edge of en disturbs nothing. The logic also holds preset for 10 clk after it raises
       cp_en. The loop bench no longer works round the pump.
     - The pump bench's enable run: out moves by 0.03 mV or less over 20 cycles with en low, and the first pulse
       after en carries the same charge as the second (tt, slow, fast and both crossings).
   * - R8
     - high
     - At ff, 125 °C and 1.14 V the bands lost their order and band 8 could not hold its 27 °C frequency.
     - Open bank switches are pulled to vreg by small PMOS devices, so their nodes have a DC level.
     - The project row band_step_min (osc.band_step_min_pct at least 0.1 %) at every corner. The bands are in
       order at both crossings. Drift of about 3 mV/°C is still over the plan's 1.8 (pending).
   * - C1
     - high
     - A fixed gate bias could not reach the top of the window and moved with the threshold.
     - The follower and replica taps of R3. No gate sits above vreg.
     - As R3.
   * - C2
     - high
     - The loop gain spread 3.7 times with Icp and Kvco.
     - ib_cp is vref across an rppd of the filter's width, so Icp × R stays within +0.6 % of tt over the three
       corners while R spreads -10.8 to +12.2 %. The filter (13.2 kΩ, 7.67 pF, 0.85 pF with the loads) is
       centred on 424 MHz/V with 55° before the sampling delay.
     - model.pm_deg at both ends of the fitted Kvco range at every corner (model.pm_low_kvco_deg,
       model.pm_high_kvco_deg). Icp × R is 2.7 % low at the slow and cold crossing (pending).
   * - C3
     - high
     - Bias taps carried vreg's ripple onto the varactor.
     - Every tap is filtered inside the vco cell by 34 kΩ of rppd and 8 pF, the corner that 160 kΩ and 1 pF gave
       with the varactor gates on the node, so that the gates' own charge moves the tap a fifth as far (vco notes).
     - The osc bench prints pushing at every corner. It is -330 to -500 MHz/V, set by the tail, against
       100 MHz/V (pending).
   * - C4
     - high
     - Dropping the tail for headroom would give up the current bias.
     - The tail stays (2 mA from a 400 µA reference), but its output conductance lets vreg move the core current.
     - Pushing on the osc bench (pending, as C3).
   * - C5
     - high
     - Ten transistor cycles could not show a ringing loop whose cause is in the oscillator.
     - The settling run takes the oscillator's tuning curve at the corner, from held frequencies, and its
       measured load on vctrl. The 30-cycle step run is compared with the model cycle by cycle. A dynamic run of
       the oscillator (the loop bench's design mode) showed the varactor gates following vctrl and the tank's
       start over 10 to 300 ns; the gates now settle in about 4 ns (6 kΩ gate bias, 8 pF bias filters), so the
       static fit holds within 5 % of a step after 4 ns. The dynamic fit itself (vctrl modulated from 1 to
       25 MHz) is not built.
     - loop.step_error_pct is 112.9 and 103.6 % at tt and slow against 20 % in CI's run F (pending,
       model_agreement), while the same model follows the settling run within 12.8 and 17.7 %. The step run's
       transistor oscillator runs 10 to 23 MHz off the held curve taken on the osc deck, a difference between
       that deck and the loop's not yet found (loop notes).

Review after the corners and the model
--------------------------------------

Three reviewers read one side each (circuits, benches and model, logic) after the corners and the model landed,
worked their cases by hand or in small testbenches and ran held-out benches at more seeds, crossings and a
reference of 240 MHz. A fourth read the changed plan again (P1 to P5). Figures below name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - M7
     - high
     - A busy link turned drift into cal_fail. After a loss in track the window limit of the first lock ran out
       while hi held, and the sequencer stayed in fail with the pump off after link_idle rose.
     - After a loss in track the sequencer returns to locking with the pump on, lock low and flag high, and has
       no window limit. The 32-window limit applies to the first lock after calibration only.
     - Logic bench case busy_30us (link busy from 16 to 46 µs with vctrl past its threshold): no step while
       busy, state locking with the pump on and flag high, one step 0.48 µs after idle and lock again at
       49.08 µs (logic bench on de33169, 0 failures in 29 cases).
   * - M8
     - medium
     - Without a reference nothing timed out, because every time-out runs on clk.
     - A watchdog in the fb4 domain sets reference_lost after 16 fb4 cycles with no synchronised clk heartbeat
       while vco_en is high. It gates lock and cp_en in the fb4 domain and raises flag. An interrupted search,
       acquisition, check or compare starts again from the search. The host must time out lock itself at
       start-up without a reference (logic notes).
     - Logic bench cases reference_track and reference_search (the reference stopped for 1 µs in track and at
       5.5 µs in the search), both passing on de33169.
   * - M9
     - medium
     - A reset with cfg_req high performed an access that was never asked for.
     - For three cycles after release cfg_ack is loaded from the synchronised request and nothing is served.
       Accesses start on the fourth cycle (register table in the logic notes).
     - Reset test scenario request_held. The module before the fix fails it, the fixed one gives 0 unknown
       outputs and 0 handshake failures over eight scenarios.
   * - M10
     - medium
     - The logic bench could not reach the check's reversal, the enables, the pump's start or any time-out, and
       the sticky loss bit missed a loss in the cycle of a clear.
     - The bench model's oscillator is gated by vco_en and by a regulator node that follows ldo_en, and the pump
       carries its fitted start. A loss in the cycle of a clear leaves the sticky bit set, and a drain time-out
       in track ends in fail with a loss event.
     - Logic bench cases reverse_no_band (200 MHz/V), dead_oscillator, stop_in_search, stop_in_track,
       stop_in_compare, check_steps and lock_limit. stop_in_compare stops the oscillator inside the compare's
       count of a band that the search never counted, and the drain time-out ends it in fail 179 clk after the
       pump fell, with the search's count kept. loss_clear serves a host's clear of the sticky loss bit in the
       cycle of a loss in track (acknowledged 2 clk after lock fell) and reads the bit back set, and a later
       clear reads it back clear. The reset test's scenario sticky_clear forces the same meeting. Logic bench
       on a5be58a, 0 failures in 31 cases.
   * - M17
     - medium
     - With two bands out of order the check locked on a band whose vctrl lay outside the calibration window,
       with flag low.
     - After a reversal the check tries the kept band's far neighbour once, and locks only with vctrl inside the
       calibration window, else it ends in cal_fail with flag.
     - Logic bench case bands_swapped (bands 7 and 8 exchanged, lock on band 7 at 0.537 V). Every case that
       locks checks vctrl within 0.39 to 0.65 V. With that rule the model's cold start at 240 MHz ended in
       cal_fail at fast in CI's run I, where band 0 reached 7.68 GHz only at 0.371 V. The tank's trim capacitors
       lowered every band by 30 to 50 MHz, and lock_time is met at every corner in CI's runs L and N (16.63, 16.69 and
       16.63 µs).
   * - P4
     - medium
     - A reference outage in track stepped a good band, because lo still held at clk's first edge on return.
     - reference_lost drops cp_en in the fb4 domain, and the tracker ignores the first two windows after the
       reference returns. During the 16 fb4 cycles before the watchdog acts (about 0.3 µs) the pump still sees
       fb edges alone and pulls vctrl down, which the hold-off covers.
     - Logic bench case reference_track: same band, lock back 2.72 µs after the return.
   * - P5
     - medium
     - cfg_ack loaded before the synchroniser had caught a request held through reset.
     - As M9, three cycles of loading from the synchronised request.
     - Reset test scenarios with a toggle after each of the first four clk edges after release (edges 1 and 2
       are absorbed, 3 and 4 served).
   * - M1
     - high
     - The detector and pump gave 616 µA of net-charge gain within ±10 ps of lock at tt, 2.3 times their gain from
       50 to 100 ps, while the filter and the model assumed 200 µA, so the loop's crossover and margin at lock
       were not the ones judged.
     - The en-gating gates in front of the steering switches drove triangles that peaked near the end of the
       shortest pulse, so the switches never turned fully on and the drains swung ±0.3 V. The gates are five
       times wider (nand 10 µm, nor 20 µm and 5 µm), so the switches are fully on within the shortest pulse.
       Three and five times wider, a larger dump capacitor and a delayed detector reset were tried (pfd and cp
       notes).
     - Project row pfd_lock_gain (pfdcp.lock_gain_ratio at most 1.25) at every corner: 1.139, 1.103 and 1.181
       at tt, slow and fast on 2be3669, with dead_zone 1.116, 1.092 and 1.138.
   * - M15
     - medium
     - On a third draw of 60 samples the pump's worst mismatch was 5.28 % at slow, so CI's 30 samples held the
       limit with little margin.
     - The pump bench prints the signed mismatch at 0.2, 0.55 and 0.9 V, and signoff prints the spread of each.
       Five sizings of the current devices, amplifier and switches were tried. Each moved Icp or the mean at
       0.9 V by 1.5 to 2.8 %, because at 0.9 V on 1.14 V the source sits in triode and the amplifier's pair loses
       headroom, so device area is not what limits the spread (cp notes).
     - Project rows pump_spread_low, _mid and _high (three sigma within ±3.75 %, the limit at four sigma).
       pump_spread_mid is met at every corner, the two ends are pending with their figures (5.79 % at 0.9 V at
       slow).
   * - P1
     - high
     - A filter designed at tt's near-lock gain left 42.4° at slow once the chain's delay was counted.
     - The filter is centred on the geometric mean of near-lock gain × Kvco over the three corners for 60°
       before delays, and centred again when the extracted pfd and cp lowered that gain by about 17 %: R 12.7 kΩ,
       C1 9.33 pF and 0.42 pF of its own C2 at tt. With the 240 MHz half-period and 0.7 ns of chain delay, R
       ±12.2 % and C ±10 %, the equations keep at least 46.3° with fref/fc of 28.9 or more (lf notes).
     - model.fc_mhz and model.pm_deg at the near-lock gain with the chain's delay at every corner.
   * - M2
     - high
     - model_agreement judged a second model (a step deck of its own) while every model row came from the
       Verilog-A oscillator on the swept curve with a 200 µA current table.
     - One model. The model bench's pump is the detector and pump's net charge against phase error from pfdcp
       decks at the corner, scaled in vctrl by the pump's current table, its oscillator the fitted tank law
       corrected to frequencies held about lock, its filter the lf cell at the corner. The loop bench fits the
       same model and compares its response with the step run, started from the run's vctrl, C1 node and first
       error. The second model is gone. The dynamic fit (vctrl modulated from 1 to 25 MHz) is not built
       (pending, model_parts).
     - model_agreement at every corner on the rows' model: 29.3, 15.1 and 23.5 % at tt, slow and fast in CI's
       runs L and N (27.2, 13.8 and 32.7 % in run I), met at slow, pending at tt and fast with five attempts in the loop
       notes.
   * - M3
     - high
     - The oscillator decks forced 0.3 V across the coil at the start (about 120 mA into a tank holding 0.12 pJ),
       and read levels before the slow nodes settled, so the step run's oscillator ran 10 to 23 MHz off the held
       curve.
     - Every oscillator deck starts with tp and tn 10 mV apart about the core's own balance point (0.88 vref,
       from op runs at the corners), about 4 mA in the coil. The held curve is read after the slow nodes settle,
       and the step run starts from that settled state. The start bench now runs the core enabled from t = 0
       with that start, so the enable edge itself is no longer exercised.
     - Project row held_offset (at most 1 MHz) at every corner: 1.66, 1.80 and 1.04 MHz at tt, slow and fast in
       CI's runs L and N, against 10 to 23 MHz before the gentle start (pending).
   * - M4
     - high
     - At ss, -40 °C, vdd 1.14 V and vref 0.49 V the divider chain counted 64 and 75 in place of 32, because the
       converter's slicers needed Vtn + \|Vtp\| above vregd.
     - Each slicer's NMOS and PMOS gates are coupled and biased on their own, the first rail inverters trip near
       the slicer's idle level, and tspc2 is twice as wide (divider notes).
     - Project rows at that crossing: divide_low_supply (32 counts at 8 GHz, met on 8630046),
       start_low_supply, range_low_low_supply and range_high_low_supply. The core does not start there with the
       n-well of M5 (0.0009 V in CI's runs L and N), so the three oscillator rows are pending, and the chain keeps no
       toggle margin at 9 GHz there (divchain_margin_low). Pairs 1.6 times wider gave 0.086 V and lowered band 0
       by some 10 %, and the well at 0.28 V of forward bias still decays (vco notes).
   * - M5
     - high
     - The PMOS pair's n-well sat at vtop/2, forward-biasing each p+ source by 0.37 to 0.5 V, and neither the
       well diode nor the vertical PNP was in the netlist.
     - The well sits at 0.8 vreg from a 2 kΩ and 8 kΩ divider with 0.6 pF, and the kit's PNP is in the cell. The
       osc and start benches print the largest forward bias of any p+ diffusion (at most 0.18 V at the
       corners).
     - osc.nwell_forward_v and start's figure at every corner. The lower body bias is what stops the start at the
       lowest supply (M4).
   * - M6
     - medium
     - The replicas of segments 0 and 1 loaded the 20 µA tap string, so the taps stood 5 to 47 mV above their
       shares and moved with ib.
     - The string is 5 kΩ (ten in parallel) with its shares set to the taps that the old string gave at tt. Taps
       0 and 1 moved by under 5 mV. The vco notes give the taps from op runs at the three corners.
     - kvco_min and kvco_max at every corner.
   * - M11
     - medium
     - The divide count was an average, so 32, 32, 33, 31, 32 printed 32.000.
     - loop.vco_cycles_per_ref is the count farthest from 32 over the counted cycles.
     - divide_count at every corner, and tests in which 33 then 31 and 32, 32, 33, 31, 32 both print 33.
   * - M12
     - high
     - CI took 77 to 99 minutes against 120, with the settling run's stand-in still running an 8 GHz tank and a
       30-cycle transistor step run.
     - The settling run's oscillator and divider stand-in is one phase model in Verilog-A (model/fbphase.va)
       that drives fb through two kit inverters, so the time step follows the detector (479 s of CPU at tt
       against 2190 s). The step run takes ten reference cycles, and the model is also compared with 30 cycles
       of the settling run. The model bench runs its fits and parts side by side. A run cache that let the loop
       bench reuse the model's fit was later removed, since benches share no results. make test starts every
       bench at once, and every ngspice run waits for one of nproc slots, the
       loop's and the osc bench's chains first, then the model's. make test prints a CPU table of the run (CI notes).
     - CI's printed time and CPU table (README): 3364 s and 25,721 s of CPU in run N (bash .ci/run of 83ac414),
       3495 s in run O of 438e2fc and 3595 s in run P of 74b2ac1, inside the 60 minutes by 5 s to 4 minutes, against 4291 s in run L and 5260 s and about 38,000 s in run I; the 30 minutes
       aimed at are not reached (pending, loop_run_time). Run V (510a7c2), with no run cache, took 3644 s and
       27,026 s of CPU.
   * - M13
     - low
     - The drift rows read the C1 node, and the spur was measured at one control voltage.
     - The drift extremes are read on raw vctrl, and the spur is measured at the lock voltage and at 0.22 and
       0.88 × 2 vref, the largest printed.
     - drift_vctrl_low and _high, ref_spur (at tt on 32bb765, -58.9 dBc worst at 0.88 V).
   * - M14
     - high
     - The loop ran at 250 MHz alone, and the top's operating point at 240 MHz at slow did not converge.
     - The loop bench runs slow at 240 MHz and tt and fast at 250 MHz. The loaded-node AC run holds the dividers
       in reset and sets the CML latches with nodesets. A short bench finds the top's operating point in each
       band, with KLU first and SPARSE where KLU's pivots lose it (SPARSE lost band 4 at slow in CI's run K,
       after the tank's trim capacitors, and KLU loses band 1 at fast).
     - lock at slow (240 MHz, locked in CI's runs L and N), and the project row top_operating_point (16 bands at tt,
       slow and fast in that run).
   * - M16
     - medium
     - Kvco reached 685 MHz/V at ss, 27 °C and vdd 1.26 V, a crossing the corners do not reach.
     - Not mended. Segment 1 is 20.5 µm after the n-well change raised Kvco at tt. The cause of the rise with vdd
       is not found, as the varactor taps follow vreg.
     - Project row kvco_max_high_supply on the osc_ends bench at that crossing: 375 to 709 MHz/V in CI's runs L and N
       (pending).
   * - P2
     - high
     - CI could not hold 45 minutes with the 30-cycle step run and a settling run whose stand-in still stepped at
       2.5 ps.
     - As M12. The model-row fault (lf_half_resistor) still runs at release only, because the model bench alone
       takes about 2,800 to 3,200 s of CPU a corner (run N).
     - CI's printed time and CPU table.
   * - P3
     - medium
     - A 2 MHz held offset would use most of the 20 % agreement.
     - The offset is bounded at 1 MHz, and the agreement's budget (offset, pump table, delays, time step) is
       written in the loop notes.
     - held_offset and model_agreement (both pending).

Closing the budgets
-------------------

Findings met while the regulator, the driver and the logic's layout were brought to their budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B1
     - high
     - The regulator's rejection at 25 MHz with 10 mA was 16.2 dB at tt against 20, its enable step dipped vreg by
       80 to 116 mV, and its pass device left saturation above 100 mV of headroom.
     - 1 nF MOS decap under Co, a 16,000 µm pass device, doubled output mirrors and a faster loop (ldo notes).
       The pass device's vdss keeps a floor of a few thermal voltages in the kit's model, so saturation at
       100 mV is out of reach at 27 °C and above; its gm/gds there is 5.1 or more.
     - Project rows ldo_psrr, ldo_psrr_low_supply, ldo_quiescent, ldo_step_dip and ldo_margin, met in CI's run R
       (31.3 dB at tt, 19.2 dB at slow on 1.13 V); ldo_saturation pending with its figures.
   * - B2
     - high
     - A driver redesign that met its edges, swing and power loaded the tank with about 18 fF more a side, and the
       cold start at ss and -40 °C fell below 0.1 V.
     - Withdrawn; the previous driver stands, with its edge and power at fast still on the pending list (drv
       notes).
     - cold_start, failed in CI's run R at 0.0817 V and met at 0.1171 V with the previous driver (start bench on
       83c6718).
   * - B3
     - medium
     - On the extracted pfd and cp the lock level's offset at slow lay below the model bench's phase grid, and the
       bench gave no value at slow.
     - The grid reaches -20 ps (model notes, lf notes).
     - phase_margin, ref_spur, rj, dj, lock_time and the drift rows at slow (`make model CORNER=slow` on 7666e98,
       and CI's run R).
   * - B4
     - medium
     - The logic had no layout, so its timing across the two clock domains was not shown.
     - ORFS on ihp-sg13g2 with both clocks at 16 ns, a 5 % derate and the crossings constrained at their
       synchronisers (flow notes).
     - flow rows: 6.52 and 7.43 ns of setup and 0.24 and 0.10 ns of hold slack at slow and fast, no DRC or
       antenna violation (CI's run R).


After the detector and pump were drawn
--------------------------------------

Findings on the oscillator's start-up, its tuning in the cold and over temperature, and the edges at the
detector, with the repairs that followed. The other findings of that review (the pump's spread, the benches'
independence and the step from lock among them) are listed in signoff/pending until their repairs land.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - S1
     - high
     - The DC cross-coupled core's start-up loop gain was 1.48 at tt and 0.78 at ss, -40 °C, vdd 1.14 V and vref
       0.49 V, where it did not start (0.0009 V), because Vtn + \|Vtp\| (0.909 V) left the tail 17 mV on 0.98 V.
     - PMOS gates coupled from the opposite drains through 4.5 pF of cap_cmim and biased through 2 kΩ from a
       200 µA PMOS replica on 0.80 vreg, so vtop is held, the tail stays saturated and the gates settle in about
       20 ns; 5 mA tail, NMOS pair 150 µm / 0.2 µm, coil 0.46 nH at Q = 10, n-well on vreg with no forward bias
       (vco notes).
     - start_loop_gain at every corner at -40 and 125 °C and start_loop_gain_low_supply at both vref ends
       (Tian's double injection at a cut of the sensing pins, start bench): 2.076 at slow and 125 °C and 2.164
       at the low-supply crossing on 8217af0 (start bench at slow); start_low_supply 0.643 V.
   * - S2
     - high
     - Kvco reached 1037 MHz/V at ss, -40 °C and 1.14 V, and kvco_max_high_supply named no cause.
     - The cold peak came from the small swing of the 2 mA core there; the coupled-gate core holds its swing.
       Varactor bias retuned (replicas in weak inversion on plain taps, segments 0 and 4 wider). At ss, 27 °C and
       1.26 V the peak was segment 1's own turn in band 15 plus a late ramp start in osc_ends (vco notes).
     - kvco_max_cold (518.8 MHz/V) and kvco_max_high_supply (489.3 MHz/V) in CI's run U of 799518d. kvco_min is
       missed at the top of band 0 at tt and slow (291.2 and 257.6 MHz/V, 301.8 at fast) and stays pending with
       three attempts.
   * - S5
     - high
     - fb's edge at the detector was twice refi's (201 against 103 ps at tt), a static offset that the split run
       and the model left out.
     - Two sg13g2_inv_2 on vregd after the chain's div4, as refbuf has for refi; the stand-in ends in the same
       cells; pfdcp drives the detector through both paths' own cells.
     - fb_edge_ratio (1.017, 1.013 and 1.023 at tt, slow and fast in the loop step run on 8217af0 and
       9b46259); the whole deck in make sweeps on 8217af0 locks at tt and slow with 17.29 and -7.41 ps of static
       error (sweeps record), once the PMOS gate bias settles before the dividers are released.
   * - S7a
     - high
     - CI ran past its 120 minutes on a slower machine (run AA, 8398 s with about 63,000 s of CPU), so the landing
       of c9f1db1 was refused.
     - Runs that share a start go on from one snapshot of it (the loop's step, the model's ripple and kick
       runs); pushing and the pfdcp ripple run, which no row reads, leave CI; every command of the check starts
       at once, the loop bench's runs go first, and every time-out covers CI's length (CI notes).
     - CI's run AC of 95382b6, stopped unfinished: 91 minutes into the check the model and short benches had
       not ended, so CI still runs past 120 minutes on such a machine (pending, loop_run_time). The start-up
       servo (oscillator decks read from 25 ns) and one whole start for the loop's step then cut the osc bench
       to 2,048 to 2,182 s and the loop bench to 4,025 to 4,088 s of CPU a corner in CI's run AG (6104 s, 41,274 s
       of CPU in all), and the model
       bench to 3,883 s at tt in a design run (CI notes). The landing check's run AH of d5f45e2, with whole step,
       ripple and kick runs at slow and fast, took 6360 s, and run AI of b829529 4432 s on this machine with
       31,570 s of CPU; the row stays open (pending, loop_run_time).
   * - S7b
     - high
     - Runs that went on from a snapshot ran at 27 C: ngspice's snload drops the deck's .temp, so since 5386239
       the loop's step at slow and fast (step_error_pct 62.5 and 68.8, held_offset_mhz 52.49 and 54.72 in CI's
       run AG) and the model's ripple and kick runs at slow and fast ran at the wrong temperature.
     - bench.deck_temperature and bench.continuable; start_run and continue_run refuse a deck away from 27 C,
       and the loop's step and the model's ripple and kick runs make whole runs there (CI notes, Run AG).
     - tests/test_bench_time.py (the temperature's reading, the refusals at 125 and -40 C, both benches' whole
       runs there); a one-resistor deck at 125 C read 1.980 V before snsave and relaxed toward 1.05 V after
       snload. On the fix the model's noise part at fast (build/vC_model) read dj_all_ps 1.1026 and rj_ps 0.494;
       in run AI rj, correction_sign and model_agreement passed at every corner, held_offset_mhz 0.64, 0.93 and
       0.77.
   * - S14
     - low
     - pfd_alone loaded the detector's outputs with the enable gates only, about 9 fF an output light.
     - The pump's extracted input wiring and the top's 4 fF estimate on each output.
     - dead_zone on pfd_alone (1.029 at tt, 0.981 at slow, 1.097 at fast on 2740daf).
   * - S15
     - high
     - dj omitted the pump's ripple on vctrl; counted, 1.53 ps at tt and 1.54 ps at slow.
     - None kept: Cvx at 4.7 pF met it but lost lock at fast (cp notes).
     - dj (model.dj_all_ps, model bench), pending: 1.5935, 1.5787 and 1.1026 ps at tt, slow and fast in run AI.
   * - S15a
     - medium
     - The README and datasheet printed dj met, from model.dj_ps without the pump's ripple on vctrl.
     - The dj row reads model.dj_all_ps, and the README and datasheet print it.
     - dj in run AI: 1.5935 and 1.5787 ps at tt and slow, open on pending; the datasheet is run AI's.
   * - S18
     - high
     - The drift at a held frequency was 2.1 to 2.4 mV/°C on settled decks, so a band chosen high in the
       calibration window could need 0.89 V at 125 °C.
     - Varactor replicas in weak inversion, whose Vgs falls about 1 mV/°C, move the turns down as the tank
       slows; the coupled-gate core's frequency hardly moves with temperature at a held vctrl.
     - vco_drift from held levels at -40, 27 and 125 °C in bands 0 and 15, read once the gate bias has settled
       (1.111, 1.162 and 0.991 mV/°C at tt, slow and fast, osc bench on 8217af0).
   * - S20
     - medium
     - osc.drift_mv_c compared bands read in different orders and from ramps.
     - Held, settled levels, one run per temperature, the first 80 ns after the tank start, a level rejected
       while it still moves.
     - vco_drift (osc bench).
   * - Q3
     - high
     - Forward body bias could not give a gain of 2 at ss, -40 °C on 0.98 V.
     - Dropped: the headroom comes from the coupled PMOS gates, and the loop gain is measured as the true loop
       transmission with the coupling capacitors and bias resistors in.
     - start_loop_gain, start_loop_gain_low_supply.
   * - Q5
     - medium
     - A die whose band 15 reaches 8.0 GHz only above 0.65 V, or band 0 7.68 GHz only below 0.39 V, passes the
       range rows and ends in cal_fail.
     - Range ends checked inside the calibration window with the comparators' error.
     - range_top_in_window (8.017 GHz at fast on osc_ends, d9c67a4) and range_bottom_in_window (7.426 to 7.478
       GHz) at every corner.
