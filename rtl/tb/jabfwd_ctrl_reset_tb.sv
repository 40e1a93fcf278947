// Four-state reset check of jabfwd_ctrl with driven inputs, unknown inputs, a request pending through reset and a clear.
`timescale 1ns / 1ps

module jabfwd_ctrl_reset_tb;

  localparam real CLK_HALF = 8.0;  // ns, 62.5 MHz

  logic       clk, rst_n, fb4, link_idle, hi, lo;
  logic       cfg_req, cfg_we;
  logic [3:0] cfg_addr;
  logic [7:0] cfg_wdata;
  logic       cfg_ack;
  logic [7:0] cfg_rdata;
  logic       ldo_en, vco_en, cp_en, preset, win_sel, lock, flag;
  logic [3:0] band;
  logic       clk_run, fb4_run;
  string      scenario;

  jabfwd_ctrl dut (.*);

  // CLOCKS
  // fb4 runs at the clk rate, 3 ns behind, as it would in lock.
  always begin
    #CLK_HALF;
    if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  always @(clk)
    if (fb4_run) fb4 <= #3 clk;

  task automatic report(input string name);
    $display("check %s_%s %b", scenario, name,
             {cfg_ack, cfg_rdata, ldo_en, vco_en, cp_en, preset, win_sel, band, lock, flag});
  endtask

  task automatic cycles(input int count);
    repeat (count) #(2 * CLK_HALF);
  endtask

  // STIMULUS
  // rst_n starts unknown and falls at 1 ns, as at power-up, so that the asynchronous
  // reset sees an edge even where no clock runs.
  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "driven";
    rst_n = 1'bx;
    #1 rst_n = 1'b0;

    if (scenario == "driven") begin
      {clk, fb4, link_idle, hi, lo} = 5'b00100;
      {cfg_req, cfg_we, cfg_addr, cfg_wdata} = '0;
      clk_run = 1'b1;
      fb4_run = 1'b1;
      cycles(10);
      report("in_reset");
      @(negedge clk) rst_n = 1'b1;
      cycles(5);
      report("release");
      cycles(1500);
      report("run");

      // Status read through the toggle handshake
      cfg_addr = 4'h2;
      cfg_we   = 1'b0;
      cycles(2);
      cfg_req = ~cfg_req;
      cycles(10);
      report("read");
    end else if (scenario == "x_inputs") begin
      // Every input but rst_n is unknown while reset is held. After release, clk runs and
      // cfg_req is known, because the handshake acts on its first change. The analog inputs
      // and the rest of the bus stay unknown until the sequencer could first read them.
      {clk, fb4, link_idle, hi, lo} = 'x;
      {cfg_req, cfg_we, cfg_addr, cfg_wdata} = 'x;
      clk_run = 1'b0;
      fb4_run = 1'b0;
      cycles(10);
      report("in_reset");
      clk_run = 1'b1;
      cfg_req = 1'b0;
      cycles(10);
      @(negedge clk) rst_n = 1'b1;
      cycles(100);
      report("release");
      {link_idle, hi, lo} = 3'b100;
      {cfg_we, cfg_addr, cfg_wdata} = '0;
      fb4_run = 1'b1;
      cycles(1500);
      report("run");
    end else if (scenario == "sticky_clear") begin
      // A write that clears the sticky loss bit is served in the cycle of a loss, forced
      // here, and the status it reads back must keep the bit.
      {clk, fb4, link_idle, hi, lo} = 5'b00100;
      {cfg_req, cfg_we, cfg_addr, cfg_wdata} = '0;
      clk_run = 1'b1;
      fb4_run = 1'b1;
      cycles(10);
      report("in_reset");
      @(negedge clk) rst_n = 1'b1;
      cycles(20);
      report("release");
      {cfg_we, cfg_addr, cfg_wdata} = {1'b1, 4'h2, 8'h02};
      cycles(2);
      cfg_req = ~cfg_req;
      // Sampled mid-cycle, so that the next rising edge is the one that serves the write
      @(negedge clk);
      while (dut.req_s == dut.cfg_ack) @(negedge clk);
      force dut.loss_event = 1'b1;
      @(posedge clk);
      #1 release dut.loss_event;
      cycles(10);
      report("run");
    end else if (scenario.substr(0, 7) == "request_") begin
      // cfg_req is high through reset with a write of enable 0 on the bus. It stays high
      // (held) or falls just after the given clk edge from the release of rst_n (edge1 to
      // edge4). A request made before the logic has synchronised it is acknowledged unserved.
      int toggle_edge;
      toggle_edge = 0;
      if (scenario != "request_held" && $sscanf(scenario, "request_edge%d", toggle_edge) != 1) begin
        $display("no scenario %s", scenario);
        $finish(0);
      end
      {clk, fb4, link_idle, hi, lo} = 5'b00100;
      {cfg_req, cfg_we, cfg_addr, cfg_wdata} = {1'b1, 1'b1, 4'h0, 8'h84};
      clk_run = 1'b1;
      fb4_run = 1'b1;
      cycles(10);
      report("in_reset");
      @(negedge clk) rst_n = 1'b1;
      for (int edge_count = 1; edge_count <= 4; edge_count++) begin
        @(posedge clk);
        if (edge_count == toggle_edge) #1 cfg_req = 1'b0;
      end
      cycles(1);
      report("release");
      cycles(200);
      report("run");
    end else begin
      $display("no scenario %s", scenario);
      $finish(0);
    end

    $display("done");
    $finish(0);
  end

endmodule
