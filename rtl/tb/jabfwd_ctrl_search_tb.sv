// Self-checking design check of jabfwd_ctrl against a counting stand-in of the loop.
`timescale 1ns / 1ps

module jabfwd_ctrl_search_tb;

  localparam real CLK_HALF  = 8.0;    // ns, 62.5 MHz
  localparam real STEP      = 0.007;  // relative band step
  localparam real VMID      = 0.52;
  localparam real TAU       = 300.0;  // ns, settling of vctrl in the stand-in loop
  localparam int  LOCK_LIMIT = 1500;  // clk, 25 us at 60 MHz

  logic       clk = 1'b0, rst_n = 1'b0, fb4 = 1'b0, link_idle = 1'b1, hi, lo;
  logic       cfg_req = 1'b0, cfg_we = 1'b0;
  logic [3:0] cfg_addr = '0;
  logic [7:0] cfg_wdata = '0;
  logic       cfg_ack;
  logic [7:0] cfg_rdata;
  logic       ldo_en, vco_en, cp_en, preset, win_sel, lock, flag;
  logic [3:0] band;

  jabfwd_ctrl dut (.*);

  // STAND-IN LOOP
  // The oscillator runs at (1 + STEP (B - 8)) (1 + krel (vctrl - vmid)) of the target when
  // target is 1. With the pump on and preset low, vctrl settles to the band's lock voltage
  // within the pump's 0.2 to 0.9 V.
  real target = 1.0, krel = 0.0375, inward = 0.010, v = VMID, phase = 0.0;
  bit  dead = 0, swapped = 0, clk_stop = 0;
  int  failures = 0, cases = 0;

  // With swapped set, bands 7 and 8 trade places in the table
  function automatic int position(input int which);
    if (swapped && which == 7) return 8;
    if (swapped && which == 8) return 7;
    return which;
  endfunction

  function automatic real ratio_at(input int which, input real vctrl);
    return (1.0 + STEP * (position(which) - 8)) * (1.0 + krel * (vctrl - VMID)) / target;
  endfunction

  function automatic real lock_voltage(input int which);
    return VMID + (target / (1.0 + STEP * (position(which) - 8)) - 1.0) / krel;
  endfunction

  always #CLK_HALF if (!clk_stop) clk = ~clk;

  always #1 begin
    real goal;
    goal = lock_voltage(band);
    if (goal > 0.9) goal = 0.9;
    if (goal < 0.2) goal = 0.2;
    if (preset) v = VMID;
    else if (cp_en) v = v + (goal - v) / TAU;
  end

  always begin
    if (!vco_en || dead) begin
      fb4 = 1'b0;
      @(posedge clk);
      #(phase);
    end else begin
      #(CLK_HALF / ratio_at(band, v)) fb4 = ~fb4;
    end
  end

  assign hi = win_sel ? (v > 0.65 - inward) : (v > 0.88 - inward);
  assign lo = win_sel ? (v < 0.39 + inward) : (v < 0.22 + inward);

  // OBSERVATION
  int  clk_count, lock_at, search_band, compares, steps;
  real cp_rise, preset_gap;
  bit  in_search;

  always @(posedge clk) begin
    clk_count <= clk_count + 1;
    if (dut.state == 4'd3) in_search <= 1'b1;
    if (in_search && dut.state != 4'd3) begin
      in_search   <= 1'b0;
      search_band <= band;
    end
  end

  always @(dut.state) if (dut.state == 4'd6) compares++;

  always @(band) if (dut.state == 4'd4 || dut.state == 4'd5) steps++;

  always @(posedge cp_en) cp_rise = $realtime;
  always @(negedge preset) if (cp_en) preset_gap = $realtime - cp_rise;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (target %.5f, krel %.4f, inward %.3f)", what, target, krel, inward);
  endtask

  task automatic start(input real new_target, input real new_phase);
    rst_n = 1'b0;
    target = new_target;
    phase = new_phase;
    v = VMID;
    #100;
    clk_count = 0;
    lock_at = -1;
    search_band = -1;
    compares = 0;
    steps = 0;
    preset_gap = -1.0;
    @(negedge clk) rst_n = 1'b1;
  endtask

  task automatic settle(input int limit);
    while (clk_count < limit && !lock && !dut.cal_fail) @(posedge clk);
    if (lock) lock_at = clk_count;
  endtask

  function automatic real abs(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int ideal_band();
    real best = 1.0e9;
    int  which = 0;
    for (int candidate = 0; candidate < 16; candidate++)
      if ((1.0 + STEP * (candidate - 8) - target) ** 2 < best) begin
        best  = (1.0 + STEP * (candidate - 8) - target) ** 2;
        which = candidate;
      end
    return which;
  endfunction

  // Lock within the limit, preset released at least 150 ns after cp_en, search within one band
  task automatic expect_lock();
    cases++;
    settle(LOCK_LIMIT + 200);
    if (!lock || lock_at < 0 || lock_at > LOCK_LIMIT) fail($sformatf("no lock within %0d clk (lock at %0d)", LOCK_LIMIT, lock_at));
    if (preset_gap < 150.0) fail($sformatf("preset released %.0f ns after cp_en", preset_gap));
    if (search_band - ideal_band() > 1 || ideal_band() - search_band > 1)
      fail($sformatf("search ended on band %0d, ideal %0d", search_band, ideal_band()));
  endtask

  // A band whose lock voltage lies inside the calibration window as the comparators see it
  function automatic bit band_in_window();
    for (int candidate = 0; candidate < 16; candidate++)
      if (lock_voltage(candidate) > 0.39 + inward && lock_voltage(candidate) < 0.65 - inward) return 1'b1;
    return 1'b0;
  endfunction

  // After a reversal the check ends on a band inside the window, or in fail when there is none
  task automatic expect_window();
    cases++;
    settle(LOCK_LIMIT + 200);
    if (band_in_window()) begin
      if (!lock || lock_at > LOCK_LIMIT) fail($sformatf("no lock within %0d clk (lock at %0d)", LOCK_LIMIT, lock_at));
      else if (lock_voltage(band) < 0.39 + inward || lock_voltage(band) > 0.65 - inward)
        fail($sformatf("locked on band %0d with vctrl %.3f V, outside the window", band, lock_voltage(band)));
    end else if (lock || !flag || !dut.cal_fail) begin
      fail($sformatf("no band inside the window, but lock %b flag %b", lock, flag));
    end
  endtask

  // REGISTER ACCESS
  task automatic access(input bit write, input logic [3:0] address, input logic [7:0] data,
                        output logic [7:0] value);
    cfg_we = write;
    cfg_addr = address;
    cfg_wdata = data;
    repeat (2) @(posedge clk);
    cfg_req = ~cfg_req;
    while (cfg_ack != cfg_req) @(posedge clk);
    value = cfg_rdata;
  endtask

  initial begin
    logic [7:0] value;
    int  worst_lock, reversals, wrong_choice, first_band;
    real nearest;

    worst_lock = 0;
    reversals = 0;
    wrong_choice = 0;

    // DR3: targets across every search boundary in 0.1 % steps, at two window phases
    krel = 0.0375;
    inward = 0.0;
    for (int index = 0; index <= 100; index++)
      for (int half = 0; half < 2; half++) begin
        start(1.0 + STEP * (-7.5) + 0.001 * index, half * CLK_HALF);
        expect_lock();
        if (lock_at > worst_lock) worst_lock = lock_at;
      end
    $display("dr3 cases=%0d failures=%0d worst_lock_clk=%0d", cases, failures, worst_lock);

    // DR2: 300 MHz/V, thresholds 10 mV inward, target across one band step in 5 MHz steps
    krel = 0.0375;
    inward = 0.010;
    worst_lock = 0;
    for (int index = 0; index <= 12; index++) begin
      start(1.0 + 5.0e6 / 8.0e9 * index, 0.0);
      expect_lock();
      if (lock_at > worst_lock) worst_lock = lock_at;
    end
    $display("dr2 cases=%0d failures=%0d worst_lock_clk=%0d", cases, failures, worst_lock);

    // Reversal: a band step wider than the window (200 MHz/V) must not hunt. It locks on a
    // band inside the window, or ends in fail when no band lies there.
    krel = 0.025;
    inward = 0.010;
    worst_lock = 0;
    for (int index = 0; index <= 28; index++) begin
      start(1.0 + 0.00025 * index, 0.0);
      expect_window();
      if (lock && lock_at > worst_lock) worst_lock = lock_at;
      if (compares > 0) reversals++;
      if (steps > 4) fail($sformatf("%0d band changes in the check", steps));
    end
    $display("reversal cases=%0d failures=%0d reversals=%0d worst_lock_clk=%0d", cases, failures, reversals, worst_lock);

    // A window only 20 mV wide makes most targets reverse
    krel = 0.0375;
    inward = 0.120;
    worst_lock = 0;
    reversals = 0;
    for (int index = 0; index <= 20; index++) begin
      start(1.0 + 0.00035 * index, 0.0);
      expect_window();
      if (lock && lock_at > worst_lock) worst_lock = lock_at;
      if (compares > 0) reversals++;
    end
    $display("narrow cases=%0d failures=%0d reversals=%0d worst_lock_clk=%0d", cases, failures, reversals, worst_lock);

    // Bands 7 and 8 out of order, target at band 7's frequency at vmid: the search ends on
    // band 8, the check reverses between 8 and 9 and must find band 7
    krel = 0.0375;
    inward = 0.010;
    swapped = 1;
    start(1.0, 0.0);
    expect_window();
    if (!lock || band != 7) fail($sformatf("swapped bands: band %0d, lock %b", band, lock));
    swapped = 0;
    $display("swapped cases=%0d failures=%0d", cases, failures);

    // Dead oscillator and a target beyond the top band end flagged, without lock
    krel = 0.0375;
    inward = 0.0;
    dead = 1;
    start(1.0, 0.0);
    cases++;
    settle(3000);
    if (lock || !flag || !dut.cal_fail) fail("dead oscillator not flagged");
    dead = 0;
    start(1.0 + STEP * 9, 0.0);
    cases++;
    settle(4000);
    if (lock || !flag || !dut.cal_fail) fail("target above the top band not flagged");
    $display("cal_fail cases=%0d failures=%0d", cases, failures);

    // Tracker: drift past the tracking window steps the band while the link is idle,
    // and raises flag and drops lock while it is busy
    start(1.0, 0.0);
    cases++;
    settle(LOCK_LIMIT);
    begin
      first_band = band;
      target = target * (1.0 + 0.45 * krel);
      repeat (600) @(posedge clk);
      if (band != first_band + 1 || !lock) fail($sformatf("tracker: band %0d from %0d, lock %b", band, first_band, lock));
      link_idle = 1'b0;
      target = target * (1.0 + 0.25 * krel);
      repeat (600) @(posedge clk);
      if (band != first_band + 1 || !flag || lock || !dut.sticky_loss)
        fail($sformatf("busy link: band %0d, flag %b, lock %b", band, flag, lock));
      link_idle = 1'b1;
      repeat (1200) @(posedge clk);
      if (band != first_band + 2 || !lock || flag) fail($sformatf("idle again: band %0d, flag %b, lock %b", band, flag, lock));
    end
    $display("tracker cases=%0d failures=%0d", cases, failures);

    // Reference outage of 1 us in track: lock low, flag high and the pump off while clk is
    // stopped, then lock again on the same band
    inward = 0.0;
    start(1.0, 0.0);
    cases++;
    settle(LOCK_LIMIT);
    begin
      first_band = band;
      repeat (10) @(posedge clk);
      #3 clk_stop = 1'b1;
      #500;
      if (lock || !flag || cp_en) fail($sformatf("outage in track: lock %b, flag %b, cp_en %b", lock, flag, cp_en));
      #500 clk_stop = 1'b0;
      repeat (400) @(posedge clk);
      if (!lock || flag || band != first_band || !dut.sticky_loss)
        fail($sformatf("after the outage: lock %b, flag %b, band %0d from %0d", lock, flag, band, first_band));
    end

    // Reference outage of 1 us in the second search window: the search starts again
    start(1.0 + STEP * 2.3, 0.0);
    cases++;
    repeat (330) @(posedge clk);
    #3 clk_stop = 1'b1;
    #1000 clk_stop = 1'b0;
    settle(LOCK_LIMIT + 200);
    if (!lock || search_band - ideal_band() > 1 || ideal_band() - search_band > 1 || flag)
      fail($sformatf("outage in search: lock %b, search band %0d, ideal %0d", lock, search_band, ideal_band()));
    $display("outage cases=%0d failures=%0d", cases, failures);

    // Link busy for 30 us with vctrl past the tracking window: the pump stays on, lock low and
    // flag high, and one band step once the link is idle
    start(1.0, 0.0);
    cases++;
    settle(LOCK_LIMIT);
    begin
      first_band = band;
      link_idle = 1'b0;
      target = target * (1.0 + 0.40 * krel);
      repeat (1875) @(posedge clk);
      if (band != first_band || lock || !flag || !cp_en || dut.state != 4'd7 || !dut.sticky_loss)
        fail($sformatf("busy 30 us: band %0d, lock %b, flag %b, cp_en %b, state %0d", band, lock, flag, cp_en, dut.state));
      link_idle = 1'b1;
      repeat (600) @(posedge clk);
      if (band != first_band + 1 || !lock || flag)
        fail($sformatf("idle after 30 us: band %0d from %0d, lock %b, flag %b", band, first_band, lock, flag));
    end
    $display("busy cases=%0d failures=%0d", cases, failures);

    // Registers: window write and read-back, sticky loss cleared by a write of 1
    cases++;
    access(1'b1, 4'h6, 8'd40, value);
    if (value != 8'd40) fail($sformatf("lock window reads %0d", value));
    access(1'b0, 4'h2, 8'h00, value);
    if (value[1] != 1'b1) fail("sticky loss not set");
    access(1'b1, 4'h2, 8'h02, value);
    if (value[1] != 1'b0) fail("sticky loss not cleared");

    // A loss in the cycle of a clear leaves the bit set
    cfg_we = 1'b1;
    cfg_addr = 4'h2;
    cfg_wdata = 8'h02;
    repeat (2) @(posedge clk);
    cfg_req = ~cfg_req;
    @(negedge clk);
    while (dut.req_s == dut.cfg_ack) @(negedge clk);
    force dut.loss_event = 1'b1;
    @(posedge clk);
    #1 release dut.loss_event;
    while (cfg_ack != cfg_req) @(posedge clk);
    if (cfg_rdata[1] != 1'b1) fail("a loss in the cycle of a clear was lost");
    access(1'b1, 4'h2, 8'h02, value);
    access(1'b0, 4'h1, 8'h00, value);
    if (value[3:0] != band) fail("band read-back");
    access(1'b1, 4'h0, 8'h00, value);
    repeat (4) @(posedge clk);
    if (ldo_en || vco_en || cp_en || !preset || lock) fail("enable cleared but outputs still on");
    $display("registers cases=%0d failures=%0d", cases, failures);

    $display("design_check cases = %0d", cases);
    $display("design_check failures = %0d", failures);
    $finish(0);
  end

endmodule
