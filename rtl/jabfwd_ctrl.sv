// Start-up, band calibration, lock detection and drift tracking of the jabfwd PLL.

module jabfwd_ctrl #(
  parameter int LDO_WAIT      = 64,   // clk, regulator settling
  parameter int VCO_WAIT      = 64,   // clk, oscillator start with preset
  parameter int SETTLE        = 8,    // clk after a band change, before a counting window
  parameter int GAP           = 2,    // clk between lock windows
  parameter int PRESET_SETTLE = 32,   // clk for vctrl to return to vmid before a compare count
  parameter int PRESET_HOLD   = 10,   // clk that preset stays high after cp_en rises
  parameter int ACQUIRE_WAIT  = 128,  // clk from preset release or a band step to the window check
  parameter int DRAIN_LIMIT   = 16,   // clk for a count to stand still after its window
  parameter int CHECK_STEPS   = 4,    // band steps allowed to the calibration window
  parameter int LOCK_LIMIT    = 32,   // lock windows allowed to declare lock
  parameter int HOLDOFF       = 2,    // lock windows ignored after a tracker step or a reference outage
  parameter int QUIET_LIMIT   = 16,   // fb4 cycles without a clk heartbeat before the reference counts as lost
  parameter int CFG_SETTLE    = 3,    // clk after reset in which cfg_ack follows the request unserved
  parameter int SEARCH_WINDOW = 128,  // reset value of the search window register
  parameter int LOCK_WINDOW   = 32    // reset value of the lock window register
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb4,
  input  logic       link_idle,
  input  logic       hi,
  input  logic       lo,
  input  logic       cfg_req,
  input  logic       cfg_we,
  input  logic [3:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic       cfg_ack,
  output logic [7:0] cfg_rdata,
  output logic       ldo_en,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic       win_sel,   // 1 calibration window, 0 tracking window
  output logic [3:0] band,
  output logic       lock,
  output logic       flag
);

  localparam int EDGE_BITS  = 10;
  localparam int COUNT_BITS = EDGE_BITS + 1;

  typedef enum logic [3:0] {
    S_OFF     = 4'd0,
    S_LDO     = 4'd1,
    S_VCO     = 4'd2,
    S_SEARCH  = 4'd3,
    S_ACQUIRE = 4'd4,
    S_CHECK   = 4'd5,
    S_COMPARE = 4'd6,
    S_LOCKING = 4'd7,
    S_TRACK   = 4'd8,
    S_FAIL    = 4'd9
  } state_t;

  typedef enum logic [1:0] {
    M_IDLE   = 2'd0,
    M_SETTLE = 2'd1,
    M_OPEN   = 2'd2,
    M_DRAIN  = 2'd3
  } meas_t;

  // CONTROL AND STATUS
  logic                  enable;
  logic                  override;
  logic                  tracker_en;
  logic [3:0]            override_band;
  logic [7:0]            search_window;
  logic [7:0]            lock_window;
  logic                  sticky_loss;
  logic                  cal_fail;
  logic                  drift_flag;
  logic [3:0]            band_q;
  logic                  lock_q;
  logic                  cp_en_q;
  logic                  relock;         // locking again after a loss in track
  logic                  reference_lost; // fb4 domain
  logic                  lost_s;         // reference_lost in the clk domain
  state_t                state;
  logic [COUNT_BITS-1:0] last_count;
  logic                  serving;
  logic [1:0]            cfg_settle;
  logic                  loss_event;
  logic [7:0]            read_value;

  // RESET SYNCHRONISERS
  logic [1:0] clk_reset_sync;
  logic [1:0] fb_reset_sync;
  logic       clk_rst_n;
  logic       fb_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_reset_sync <= 2'b00;
    else        clk_reset_sync <= {clk_reset_sync[0], 1'b1};

  always_ff @(posedge fb4 or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign clk_rst_n = clk_reset_sync[1];
  assign fb_rst_n  = fb_reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] hi_sync, lo_sync, idle_sync, req_sync;
  logic       hi_s, lo_s, idle_s, req_s;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      hi_sync   <= 2'b00;
      lo_sync   <= 2'b00;
      idle_sync <= 2'b00;
      req_sync  <= 2'b00;
    end else begin
      hi_sync   <= {hi_sync[0], hi};
      lo_sync   <= {lo_sync[0], lo};
      idle_sync <= {idle_sync[0], link_idle};
      req_sync  <= {req_sync[0], cfg_req};
    end

  assign hi_s   = hi_sync[1];
  assign lo_s   = lo_sync[1];
  assign idle_s = idle_sync[1];
  assign req_s  = req_sync[1];

  // FEEDBACK COUNTERS (fb4 domain)
  // The clear comes straight from a clk register and acts asynchronously. It is only raised
  // while the window enable is low, so the counters hold their value when it is released.
  // Each counter takes the window through its own synchroniser on its own edge. With one
  // window for both, the two counts were always equal and the sum resolved a whole period.
  logic                 count_clear;
  logic                 window_en;
  logic [1:0]           window_sync, window_sync_fall;
  logic                 count_rst_n;
  logic [EDGE_BITS-1:0] rise_count, fall_count;

  assign count_rst_n = fb_rst_n & ~count_clear;

  always_ff @(posedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) window_sync <= 2'b00;
    else           window_sync <= {window_sync[0], window_en};

  always_ff @(negedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) window_sync_fall <= 2'b00;
    else           window_sync_fall <= {window_sync_fall[0], window_en};

  always_ff @(posedge fb4 or negedge count_rst_n)
    if (!count_rst_n)                             rise_count <= '0;
    else if (window_sync[1] && ~&rise_count)      rise_count <= rise_count + 1'b1;

  always_ff @(negedge fb4 or negedge count_rst_n)
    if (!count_rst_n)                             fall_count <= '0;
    else if (window_sync_fall[1] && ~&fall_count) fall_count <= fall_count + 1'b1;

  // COUNT READ-BACK
  // The counters are read as a bus in the clk domain only after the returned window enable
  // is low and two successive samples agree, so no bit is taken while it moves.
  logic [1:0]           window_back;
  logic [EDGE_BITS-1:0] rise_sample, fall_sample, rise_last, fall_last;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      window_back <= 2'b00;
      rise_sample <= '0;
      fall_sample <= '0;
      rise_last   <= '0;
      fall_last   <= '0;
    end else begin
      window_back <= {window_back[0], window_sync[1] | window_sync_fall[1]};
      rise_sample <= rise_count;
      fall_sample <= fall_count;
      rise_last   <= rise_sample;
      fall_last   <= fall_sample;
    end

  // REFERENCE WATCHDOG (fb4 domain)
  // clk toggles a heartbeat. Once 16 fb4 cycles pass without a change of its synchronised
  // copy while vco_en is high, reference_lost is set; it gates cp_en and lock at the outputs,
  // since nothing in the clk domain runs then. It clears only after the clk domain has seen
  // it and the heartbeat is back, so that the sequencer always learns of an outage.
  logic       heartbeat;
  logic [2:0] beat_sync;
  logic [1:0] vco_sync, seen_sync;
  logic [4:0] quiet;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) heartbeat <= 1'b0;
    else            heartbeat <= ~heartbeat;

  always_ff @(posedge fb4 or negedge fb_rst_n)
    if (!fb_rst_n) begin
      beat_sync      <= '0;
      vco_sync       <= '0;
      seen_sync      <= '0;
      quiet          <= '0;
      reference_lost <= 1'b0;
    end else begin
      beat_sync <= {beat_sync[1:0], heartbeat};
      vco_sync  <= {vco_sync[0], vco_en};
      seen_sync <= {seen_sync[0], lost_s};
      if (beat_sync[2] != beat_sync[1]) quiet <= '0;
      else if (quiet != 5'(QUIET_LIMIT))  quiet <= quiet + 1'b1;
      if (vco_sync[1] && quiet == 5'(QUIET_LIMIT - 1) && beat_sync[2] == beat_sync[1])
        reference_lost <= 1'b1;
      else if (seen_sync[1] && quiet < 5'd4)
        reference_lost <= 1'b0;
    end

  logic [1:0] lost_sync;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) lost_sync <= 2'b00;
    else            lost_sync <= {lost_sync[0], reference_lost};

  assign lost_s = lost_sync[1];

  // MEASUREMENT
  meas_t                 meas;
  logic                  meas_start;
  logic [7:0]            meas_settle;
  logic [7:0]            meas_length;
  logic [7:0]            meas_timer;
  logic                  meas_done;
  logic                  meas_fail;
  logic [COUNT_BITS-1:0] meas_count;
  logic                  still;

  assign still = !window_back[1] && rise_sample == rise_last && fall_sample == fall_last;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      meas        <= M_IDLE;
      meas_timer  <= '0;
      meas_done   <= 1'b0;
      meas_fail   <= 1'b0;
      meas_count  <= '0;
      count_clear <= 1'b0;
      window_en   <= 1'b0;
    end else begin
      meas_done <= 1'b0;
      meas_fail <= 1'b0;
      if (!enable || lost_s) begin
        meas        <= M_IDLE;
        count_clear <= 1'b0;
        window_en   <= 1'b0;
      end else case (meas)
        M_IDLE:
          if (meas_start) begin
            meas        <= M_SETTLE;
            meas_timer  <= meas_settle;
            count_clear <= 1'b1;
          end
        M_SETTLE:
          if (meas_timer <= 8'd1) begin
            meas        <= M_OPEN;
            meas_timer  <= meas_length;
            count_clear <= 1'b0;
            window_en   <= 1'b1;
          end else begin
            meas_timer <= meas_timer - 1'b1;
          end
        M_OPEN:
          if (meas_timer <= 8'd1) begin
            meas       <= M_DRAIN;
            meas_timer <= '0;
            window_en  <= 1'b0;
          end else begin
            meas_timer <= meas_timer - 1'b1;
          end
        M_DRAIN:
          if (meas_timer >= 8'd3 && still) begin
            meas       <= M_IDLE;
            meas_done  <= 1'b1;
            meas_count <= rise_sample + fall_sample;
          end else if (meas_timer == 8'(DRAIN_LIMIT)) begin
            meas      <= M_IDLE;
            meas_fail <= 1'b1;
          end else begin
            meas_timer <= meas_timer + 1'b1;
          end
        default:
          meas <= M_IDLE;
      endcase
    end

  // REGISTER ACCESS
  logic [7:0] count_low, count_high;

  assign count_low  = last_count[7:0];
  assign count_high = 8'(last_count >> 8);

  always_comb
    case (cfg_addr)
      4'h0:    read_value = {override_band, 1'b0, tracker_en, override, enable};
      4'h1:    read_value = {4'b0, band};
      4'h2:    read_value = {1'b0, lost_s, lo_s, hi_s, drift_flag, cal_fail, sticky_loss, lock_q};
      4'h3:    read_value = count_low;
      4'h4:    read_value = count_high;
      4'h5:    read_value = search_window;
      4'h6:    read_value = lock_window;
      4'h7:    read_value = {4'b0, state};
      default: read_value = 8'h00;
    endcase

  // A request is pending while the synchronised request differs from the acknowledge.
  // The write lands first and the read data is taken a cycle later, so a write returns
  // the value just written.
  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      cfg_ack       <= 1'b0;
      cfg_rdata     <= 8'h00;
      serving       <= 1'b0;
      cfg_settle    <= '0;
      enable        <= 1'b1;
      override      <= 1'b0;
      tracker_en    <= 1'b1;
      override_band <= 4'd8;
      search_window <= 8'(SEARCH_WINDOW);
      lock_window   <= 8'(LOCK_WINDOW);
      sticky_loss   <= 1'b0;
    end else begin
      // A request held through reset reaches req_s two cycles late, so it is taken
      // as already served.
      if (cfg_settle != 2'(CFG_SETTLE)) begin
        cfg_settle <= cfg_settle + 1'b1;
        cfg_ack    <= req_s;
      end else if (serving) begin
        cfg_rdata <= read_value;
        cfg_ack   <= ~cfg_ack;
        serving   <= 1'b0;
      end else if (req_s != cfg_ack) begin
        serving <= 1'b1;
        if (cfg_we)
          case (cfg_addr)
            4'h0: {override_band, tracker_en, override, enable} <= {cfg_wdata[7:4], cfg_wdata[2:0]};
            4'h2: if (cfg_wdata[1] && !loss_event) sticky_loss <= 1'b0;
            4'h5: search_window <= (cfg_wdata < 8'd8) ? 8'd8 : cfg_wdata;
            4'h6: lock_window   <= (cfg_wdata < 8'd8) ? 8'd8 : cfg_wdata;
            default: ;
          endcase
      end

      // set wins over a clear in the same cycle
      if (loss_event) sticky_loss <= 1'b1;
    end

  // SEQUENCER
  logic [7:0]            timer;
  logic [3:0]            trial;          // one-hot search bit
  logic signed [1:0]     last_step;      // +1 up, -1 down, 0 none
  logic [2:0]            steps;
  logic                  skip_check;
  logic                  final_try;      // the one band tried after a reversal
  logic                  resume;         // restart the lock windows after an outage
  logic [1:0]            compare_phase;
  logic [1:0][3:0]       compare_band;
  logic [1:0][COUNT_BITS-1:0] compare_error;
  logic [5:0]            windows;
  logic [2:0]            good_run;
  logic [1:0]            bad_run;
  logic [1:0]            out_run;
  logic [1:0]            holdoff;
  logic                  hi_held, lo_held;
  logic [COUNT_BITS-1:0] search_target, lock_target, lock_error;
  logic [3:0][COUNT_BITS-1:0] trial_count;
  logic [3:0][3:0]       trial_band;
  logic [3:0]            trial_valid;

  assign search_target = {2'b0, search_window, 1'b0};
  assign lock_target   = {2'b0, lock_window, 1'b0};
  assign lock_error    = (meas_count > lock_target) ? meas_count - lock_target : lock_target - meas_count;

  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count,
                                                     input logic [COUNT_BITS-1:0] target);
    distance = (count > target) ? count - target : target - count;
  endfunction

  // Count at vmid of a band, if the search measured it
  function automatic logic [COUNT_BITS:0] known_count(input logic [3:0] which);
    known_count = '0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (trial_valid[bit_index] && trial_band[bit_index] == which)
        known_count = {1'b1, trial_count[bit_index]};
  endfunction

  logic [COUNT_BITS:0] known_low, known_high;
  logic                keep_upper;
  logic [3:0]          far_band;
  logic                far_valid;
  assign known_low  = known_count(compare_band[0]);
  assign known_high = known_count(compare_band[1]);
  assign keep_upper = compare_error[1] < compare_error[0];
  assign far_band   = keep_upper ? compare_band[1] + 1'b1 : compare_band[0] - 1'b1;
  assign far_valid  = keep_upper ? compare_band[1] != 4'd15 : compare_band[0] != 4'd0;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state         <= S_OFF;
      timer         <= '0;
      ldo_en        <= 1'b0;
      vco_en        <= 1'b0;
      cp_en_q       <= 1'b0;
      preset        <= 1'b1;
      win_sel       <= 1'b1;
      band_q        <= 4'd8;
      lock_q        <= 1'b0;
      cal_fail      <= 1'b0;
      drift_flag    <= 1'b0;
      trial         <= 4'b1000;
      last_step     <= 2'sd0;
      steps         <= '0;
      skip_check    <= 1'b0;
      final_try     <= 1'b0;
      resume        <= 1'b0;
      relock        <= 1'b0;
      compare_phase <= '0;
      compare_band  <= '0;
      compare_error <= '0;
      windows       <= '0;
      good_run      <= '0;
      bad_run       <= '0;
      out_run       <= '0;
      holdoff       <= '0;
      hi_held       <= 1'b0;
      lo_held       <= 1'b0;
      last_count    <= '0;
      trial_count   <= '0;
      trial_band    <= '0;
      trial_valid   <= '0;
      meas_start    <= 1'b0;
      meas_settle   <= 8'(SETTLE);
      meas_length   <= 8'(SEARCH_WINDOW);
      loss_event    <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      loss_event <= 1'b0;
      if (meas_done) last_count <= meas_count;

      if (!enable) begin
        state      <= S_OFF;
        ldo_en     <= 1'b0;
        vco_en     <= 1'b0;
        cp_en_q    <= 1'b0;
        preset     <= 1'b1;
        win_sel    <= 1'b1;
        lock_q     <= 1'b0;
        drift_flag <= 1'b0;
        relock     <= 1'b0;
        resume     <= 1'b0;
      end else if (lost_s) begin

        // REFERENCE OUTAGE
        // clk has just come back. A calibration that the outage cut is started again from the
        // search, with vctrl first returned to vmid. Lock detection starts again once the outage
        // has cleared, and the tracker ignores the first windows while the loop re-acquires.
        case (state)
          S_SEARCH, S_ACQUIRE, S_CHECK, S_COMPARE: begin
            state   <= S_VCO;
            timer   <= 8'(VCO_WAIT - PRESET_SETTLE);
            cp_en_q <= 1'b0;
            preset  <= 1'b1;
            win_sel <= 1'b1;
          end
          S_LOCKING, S_TRACK: begin
            state      <= S_LOCKING;
            lock_q     <= 1'b0;
            windows    <= '0;
            good_run   <= '0;
            holdoff    <= 2'(HOLDOFF);
            resume     <= 1'b1;
            if (state == S_TRACK) begin
              relock     <= 1'b1;
              loss_event <= 1'b1;
            end
          end
          default: ;
        endcase
      end else begin
        case (state)

          // POWER-UP
          S_OFF: begin
            state    <= S_LDO;
            timer    <= '0;
            cal_fail <= 1'b0;
            ldo_en   <= 1'b1;
          end

          S_LDO:
            if (timer == 8'(LDO_WAIT - 1)) begin
              state  <= S_VCO;
              timer  <= '0;
              vco_en <= 1'b1;
              preset <= 1'b1;
            end else begin
              timer <= timer + 1'b1;
            end

          S_VCO:
            if (timer == 8'(VCO_WAIT - 1)) begin
              timer       <= '0;
              steps       <= '0;
              last_step   <= 2'sd0;
              trial_valid <= '0;
              final_try   <= 1'b0;
              relock      <= 1'b0;
              if (override) begin
                state      <= S_ACQUIRE;
                skip_check <= 1'b1;
                cp_en_q    <= 1'b1;
              end else begin
                state       <= S_SEARCH;
                skip_check  <= 1'b0;
                trial       <= 4'b1000;
                band_q      <= 4'b1000;
                meas_start  <= 1'b1;
                meas_settle <= 8'(SETTLE);
                meas_length <= search_window;
              end
            end else begin
              timer <= timer + 1'b1;
            end

          // BAND SEARCH
          // A trial bit is kept while the count is at most 2W. A count can read one high or
          // low, so the search ends between 0.56 band steps above the target and one below.
          S_SEARCH:
            if (meas_fail || (meas_done && meas_count == '0)) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else if (meas_done) begin
              for (int bit_index = 0; bit_index < 4; bit_index++)
                if (trial[bit_index]) begin
                  trial_count[bit_index] <= meas_count;
                  trial_band[bit_index]  <= band_q;
                  trial_valid[bit_index] <= 1'b1;
                end
              if (trial[0]) begin
                state <= S_ACQUIRE;
                timer <= '0;
                cp_en_q <= 1'b1;
                if (meas_count > search_target) band_q <= band_q & ~trial;
              end else begin
                trial       <= trial >> 1;
                band_q      <= ((meas_count > search_target) ? (band_q & ~trial) : band_q) | (trial >> 1);
                meas_start  <= 1'b1;
                meas_settle <= 8'(SETTLE);
                meas_length <= search_window;
              end
            end

          // ACQUISITION
          // Preset stays high for PRESET_HOLD cycles after cp_en rises, because the pump sinks
          // while its replica loop settles after enable. A band step enters with the timer
          // already past the hold, so preset stays low.
          S_ACQUIRE: begin
            win_sel <= 1'b1;
            timer   <= timer + 1'b1;
            if (timer == 8'(PRESET_HOLD - 1)) preset <= 1'b0;
            if (timer == 8'(PRESET_HOLD + ACQUIRE_WAIT - 1)) begin
              timer <= '0;
              if (skip_check) begin
                state       <= S_LOCKING;
                win_sel     <= 1'b0;
                windows     <= '0;
                good_run    <= '0;
                meas_start  <= 1'b1;
                meas_settle <= 8'(GAP);
                meas_length <= lock_window;
                hi_held     <= 1'b1;
                lo_held     <= 1'b1;
              end else begin
                state <= S_CHECK;
              end
            end
          end

          // CALIBRATION-WINDOW CHECK
          S_CHECK:
            if (!hi_s && !lo_s) begin
              state       <= S_LOCKING;
              win_sel     <= 1'b0;
              windows     <= '0;
              good_run    <= '0;
              meas_start  <= 1'b1;
              meas_settle <= 8'(GAP);
              meas_length <= lock_window;
              hi_held     <= 1'b1;
              lo_held     <= 1'b1;
            end else if (final_try) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else if ((hi_s && last_step == -2'sd1) || (lo_s && last_step == 2'sd1)) begin
              // Reversal: neither band holds vctrl inside the window
              state            <= S_COMPARE;
              compare_phase    <= 2'd0;
              compare_band[0]  <= hi_s ? band_q : band_q - 1'b1;
              compare_band[1]  <= hi_s ? band_q + 1'b1 : band_q;
            end else if (steps == 3'(CHECK_STEPS) || (hi_s && band_q == 4'd15) || (lo_s && band_q == 4'd0)) begin
              state    <= S_FAIL;
              cal_fail <= 1'b1;
            end else begin
              state     <= S_ACQUIRE;
              timer     <= 8'(PRESET_HOLD);
              steps     <= steps + 1'b1;
              last_step <= hi_s ? 2'sd1 : -2'sd1;
              band_q    <= hi_s ? band_q + 1'b1 : band_q - 1'b1;
            end

          // REVERSAL COMPARE
          // Phase 0 and 1 count the lower and upper band at vmid where the search did not.
          // Phase 2 keeps the band whose count lies nearer 2W (the lower one on a tie) and
          // tries its neighbour away from the other band once, since a band table out of
          // order can hide the right band there. That try is checked once more, and ends in
          // fail unless vctrl lies inside the window.
          S_COMPARE:
            case (compare_phase)
              2'd0, 2'd1:
                if (meas_fail || (meas_done && meas_count == '0)) begin
                  state    <= S_FAIL;
                  cal_fail <= 1'b1;
                end else if (meas_done) begin
                  compare_error[compare_phase[0]] <= distance(meas_count, search_target);
                  compare_phase <= compare_phase + 1'b1;
                end else if (meas == M_IDLE && !meas_start) begin
                  if (compare_phase == 2'd0 && known_low[COUNT_BITS]) begin
                    compare_error[0] <= distance(known_low[COUNT_BITS-1:0], search_target);
                    compare_phase    <= 2'd1;
                  end else if (compare_phase == 2'd1 && known_high[COUNT_BITS]) begin
                    compare_error[1] <= distance(known_high[COUNT_BITS-1:0], search_target);
                    compare_phase    <= 2'd2;
                  end else begin
                    cp_en_q     <= 1'b0;
                    preset      <= 1'b1;
                    band_q      <= compare_band[compare_phase[0]];
                    meas_start  <= 1'b1;
                    meas_settle <= cp_en_q ? 8'(PRESET_SETTLE) : 8'(SETTLE);
                    meas_length <= search_window;
                  end
                end
              default:
                if (!far_valid) begin
                  state    <= S_FAIL;
                  cal_fail <= 1'b1;
                end else begin
                  state     <= S_ACQUIRE;
                  final_try <= 1'b1;
                  band_q    <= far_band;
                  if (!cp_en_q) begin
                    timer   <= '0;
                    cp_en_q <= 1'b1;
                  end else begin
                    timer <= 8'(PRESET_HOLD);
                  end
                end
            endcase

          // LOCK DETECTION AND TRACKING
          // An fb that stops (drain time-out) or a count of 0 ends in fail, and counts as a
          // loss when it comes in track.
          S_LOCKING, S_TRACK: begin
            hi_held <= hi_held & hi_s;
            lo_held <= lo_held & lo_s;
            if (resume) begin
              resume      <= 1'b0;
              meas_start  <= 1'b1;
              meas_settle <= 8'(GAP);
              meas_length <= lock_window;
              hi_held     <= 1'b1;
              lo_held     <= 1'b1;
            end else if (meas_fail || (meas_done && meas_count == '0)) begin
              state      <= S_FAIL;
              cal_fail   <= 1'b1;
              lock_q     <= 1'b0;
              loss_event <= state == S_TRACK;
            end else if (meas_done) begin
              meas_start  <= 1'b1;
              meas_settle <= 8'(GAP);
              meas_length <= lock_window;
              hi_held     <= 1'b1;
              lo_held     <= 1'b1;

              // Drift tracker
              if (holdoff != '0) begin
                holdoff <= holdoff - 1'b1;
              end else if (hi_held || lo_held) begin
                if (tracker_en && !override && idle_s && !(hi_held && band_q == 4'd15)
                    && !(lo_held && band_q == 4'd0)) begin
                  band_q     <= hi_held ? band_q + 1'b1 : band_q - 1'b1;
                  holdoff    <= 2'(HOLDOFF);
                  drift_flag <= 1'b0;
                end else begin
                  drift_flag <= 1'b1;
                end
              end else begin
                drift_flag <= 1'b0;
              end

              if (state == S_LOCKING) begin
                windows  <= windows + 1'b1;
                good_run <= (lock_error <= 1 && !hi_held && !lo_held) ? good_run + 1'b1 : '0;
                // The window limit holds for the first lock after calibration only. After a
                // loss the pump stays on and the tracker waits for the link.
                if (lock_error <= 1 && !hi_held && !lo_held && good_run == 3'd3) begin
                  state   <= S_TRACK;
                  lock_q  <= 1'b1;
                  relock  <= 1'b0;
                  bad_run <= '0;
                  out_run <= '0;
                end else if (!relock && windows == 6'(LOCK_LIMIT - 1)) begin
                  state    <= S_FAIL;
                  cal_fail <= 1'b1;
                end
              end else if (holdoff == '0) begin
                bad_run <= (lock_error > 2) ? bad_run + 1'b1 : '0;
                out_run <= (hi_held || lo_held) ? out_run + 1'b1 : '0;
                if ((lock_error > 2 && bad_run == 2'd1) || ((hi_held || lo_held) && out_run == 2'd1)) begin
                  state      <= S_LOCKING;
                  lock_q     <= 1'b0;
                  relock     <= 1'b1;
                  loss_event <= 1'b1;
                  windows    <= '0;
                  good_run   <= '0;
                end
              end
            end
          end

          S_FAIL: begin
            lock_q  <= 1'b0;
            cp_en_q <= 1'b0;
            preset  <= 1'b1;
            relock  <= 1'b0;
          end

          default: begin
            state    <= S_FAIL;
            cal_fail <= 1'b1;
          end
        endcase
      end
    end

  // OUTPUTS
  // reference_lost is an fb4 register, so these gates act while clk is stopped
  assign band  = override ? override_band : band_q;
  assign cp_en = cp_en_q & ~reference_lost;
  assign lock  = lock_q & ~reference_lost;
  assign flag  = cal_fail | drift_flag | relock | reference_lost;

endmodule
