// soncorepll control logic

module pll_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        div_clk,
  input  logic        late,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        out_enable,
  output logic        hold,
  output logic        sync,
  output logic        boost,
  output logic        preset_low,
  output logic        preset_mid,
  output logic        preset_high,
  output logic [4:0]  n,
  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        locked
);

  `include "pll_ctrl_table.svh"

  // Register addresses
  localparam logic [7:0] ADDR_CTRL    = 8'h00;
  localparam logic [7:0] ADDR_N       = 8'h04;
  localparam logic [7:0] ADDR_BAND    = 8'h08;
  localparam logic [7:0] ADDR_TRIM    = 8'h0C;
  localparam logic [7:0] ADDR_STATUS  = 8'h10;
  localparam logic [7:0] ADDR_CALFAIL = 8'h14;

  // Step lengths in reference cycles
  localparam int BIAS_CYCLES    = 64;
  localparam int PRESET_CYCLES  = 32;
  localparam int BOOST_CYCLES   = 64;
  localparam int SETTLE_CYCLES  = 64;
  localparam int SEARCH_SETTLE  = 16;
  localparam int SEARCH_WINDOW  = 32;
  localparam int TRIM_SETTLE    = 32;
  localparam int TRIM_WINDOW    = 128;
  localparam int LOCK_WINDOW    = 32;
  localparam int LOCK_QUIET     = 128;
  localparam int LOCK_WINDOWS   = 4;
  localparam int LOCK_LEAD      = 8;
  localparam int COUNT_TIMEOUT  = 64;

  // Failure causes
  localparam logic [1:0] CAUSE_NONE    = 2'd0;
  localparam logic [1:0] CAUSE_NO_BAND = 2'd1;
  localparam logic [1:0] CAUSE_TRIM    = 2'd2;
  localparam logic [1:0] CAUSE_TIMEOUT = 2'd3;

  typedef enum logic [3:0] {
    IDLE, BIAS, STOP, SEARCH, TRIM, COLLECT, SOLVE, DIVIDE, PRESET, BOOST, SETTLE, TRACK, FAIL, OFF
  } state_t;

  typedef enum logic [1:0] {M_IDLE, M_SETTLE, M_COUNT} measure_t;

  typedef enum logic [2:0] {STAGE_BIT, STAGE_BASE, STAGE_NEXT, STAGE_LOW, STAGE_HIGH} stage_t;

  logic ref_rst_meta;
  logic ref_rst_n;

  // Release reset on ref_clk
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_rst_meta <= 1'b0;
      ref_rst_n <= 1'b0;
    end else begin
      ref_rst_meta <= 1'b1;
      ref_rst_n <= ref_rst_meta;
    end
  end

  // Registers
  logic       ctrl_enable;
  logic       ctrl_manual;
  logic       ctrl_out_hold;
  logic       ctrl_auto_recal;
  logic [4:0] n_reg;
  logic [2:0] band_reg;
  logic [4:0] trim_reg;
  logic       loss_of_lock;
  logic       cal_done;
  logic       cal_fail;
  logic [1:0] fail_cause;

  // Sequencer state
  state_t     state;
  logic [6:0] step_timer;
  stage_t     stage;
  stage_t     pending_stage;
  logic [2:0] pending_mask;
  logic [2:0] search_mask;
  logic [2:0] search_band;
  logic [8:0] count_base;
  logic       high_tap;
  logic       retried;
  logic [8:0] count_low;
  logic [8:0] count_high;
  logic       divide_trim;
  logic [2:0] divide_bit;
  logic [17:0] remainder;
  logic [10:0] divisor;
  logic [4:0] quotient;

  // Measurement and lock detection
  measure_t   measure;
  logic [7:0] measure_timer;
  logic       measure_start;
  logic       count_pending /* verilator public_flat_rd */;
  logic [7:0] pending_timer;
  logic       window_phase /* verilator public_flat_rd */;
  logic       late_seen;
  logic       ack_event /* verilator public_flat_rd */;
  logic       ack_phase /* verilator public_flat_rd */;
  logic [8:0] result /* verilator public_flat_rd */;
  logic [8:0] count_value /* verilator public_flat_rd */;
  logic       count_taken /* verilator public_flat_rd */;
  logic       count_timeout;
  logic [4:0] lock_timer;
  logic       lock_pending /* verilator public_flat_rd */;
  logic [2:0] good_windows;
  logic [7:0] quiet_cycles;

  pll_ctrl_count counter (
    .ref_clk      (ref_clk),
    .ref_rst_n    (ref_rst_n),
    .rst_n        (rst_n),
    .div_clk      (div_clk),
    .late         (late),
    .window_phase (window_phase),
    .late_seen    (late_seen),
    .ack_event    (ack_event),
    .ack_phase    (ack_phase),
    .result       (result)
  );

  // Decode the APB access
  logic access;
  logic write_access;
  logic mapped;
  logic busy;
  logic setting;
  logic refused;
  logic write_ok;
  logic n_in_range;

  assign access = psel && penable;
  assign write_access = access && pwrite;
  assign mapped = (paddr[1:0] == 2'b00) && (paddr <= ADDR_CALFAIL);
  assign n_in_range = (pwdata >= 32'd12) && (pwdata <= 32'd20);
  assign setting = paddr == ADDR_BAND || paddr == ADDR_TRIM;

  // Refuse band and trim writes that would move a running loop under the calibration
  always_comb begin
    refused = !mapped;
    if (write_access && (paddr == ADDR_N || setting) && busy) begin
      refused = 1'b1;
    end
    if (write_access && setting && !ctrl_manual && state == TRACK) begin
      refused = 1'b1;
    end
    if (write_access && paddr == ADDR_N && !n_in_range) begin
      refused = 1'b1;
    end
  end

  assign write_ok = write_access && !refused;
  assign pslverr = access && refused;
  assign pready = 1'b1;

  // Read back the registers
  always_comb begin
    prdata = 32'd0;
    if (access && !pwrite) begin
      case (paddr)
        ADDR_CTRL:    prdata = {27'd0, ctrl_auto_recal, ctrl_out_hold, ctrl_manual, 1'b0, ctrl_enable};
        ADDR_N:       prdata = {27'd0, n_reg};
        ADDR_BAND:    prdata = {29'd0, band_reg};
        ADDR_TRIM:    prdata = {27'd0, trim_reg};
        ADDR_STATUS:  prdata = {28'd0, busy, cal_done, loss_of_lock, locked};
        ADDR_CALFAIL: prdata = {28'd0, fail_cause == CAUSE_TIMEOUT, fail_cause == CAUSE_TRIM,
                                fail_cause == CAUSE_NO_BAND, cal_fail};
        default:      prdata = 32'd0;
      endcase
    end
  end

  // Classify the sequencer state
  assign busy = !(state == IDLE || state == TRACK || state == FAIL);

  // Requests from CTRL and N
  logic start_request;
  logic stop_request;
  logic retune_request;

  // Start from IDLE on enable, and recalibrate a running loop on start
  // A start during the bias is left to the end of the bias, where the search starts anyway. Sending it
  // through STOP would cut the bias wait short.
  assign start_request = write_ok && paddr == ADDR_CTRL && pwdata[0]
                         && (state == IDLE || (pwdata[1] && state != BIAS));
  assign stop_request = write_ok && paddr == ADDR_CTRL && !pwdata[0] && state != IDLE;
  assign retune_request = write_ok && (paddr == ADDR_N || (setting && ctrl_manual))
                          && (state == TRACK || state == FAIL);

  // Judge each lock window
  logic lock_toggle;
  logic window_bad;
  logic window_good;
  logic late_event;
  logic lock_lost;
  logic [2:0] good_next;
  logic [7:0] quiet_next;
  logic lock_next;
  logic lock_opening;
  logic tracking /* verilator public_flat_rd */;

  // Open the first lock window before the settle ends
  // The last window's result then comes back by the end of the quiet count, so the hand-back adds no time.
  assign lock_opening = state == SETTLE && step_timer == 7'(SETTLE_CYCLES - 1 - LOCK_LEAD);
  assign tracking = state == TRACK || (state == SETTLE && step_timer > 7'(SETTLE_CYCLES - 1 - LOCK_LEAD));

  assign lock_toggle = tracking && lock_timer == 5'(LOCK_WINDOW - 1);
  assign window_good = tracking && lock_pending && ack_event && ack_phase == window_phase
                       && result == 9'(LOCK_WINDOW);
  assign window_bad = tracking && ((lock_pending && ack_event && ack_phase == window_phase
                                          && result != 9'(LOCK_WINDOW))
                                         || (lock_toggle && lock_pending));
  assign late_event = state == TRACK && late_seen;

  always_comb begin
    good_next = good_windows;
    if (window_bad) begin
      good_next = 3'd0;
    end else if (window_good && good_windows != 3'(LOCK_WINDOWS)) begin
      good_next = good_windows + 3'd1;
    end
    quiet_next = quiet_cycles;
    if (late_event) begin
      quiet_next = 8'd0;
    end else if (quiet_cycles != 8'(LOCK_QUIET)) begin
      quiet_next = quiet_cycles + 8'd1;
    end
  end

  assign lock_next = state == TRACK && !window_bad && !late_event && good_next == 3'(LOCK_WINDOWS)
                     && quiet_next == 8'(LOCK_QUIET);
  assign lock_lost = locked && (window_bad || late_event);

  // Bin of the target in the tuning window
  logic [8:0]  difference;
  logic [8:0]  target_gap;
  logic [11:0] below_target;

  assign difference = count_high - count_low;
  assign target_gap = count_low <= 9'd128 ? 9'd128 - count_low : 9'd0;
  assign below_target = 12'(target_gap) << 3;

  // Run the measurement steps
  // The next window opens only after the previous result has been applied, so a hand-back longer than the
  // settle stretches the settle rather than moving the band inside the window.
  logic [7:0] settle_length;
  logic [7:0] window_length;
  logic       count_closing;
  logic       measure_continue;
  logic       next_is_trim;
  logic       window_opening;
  logic       measuring;

  assign settle_length = (state == TRIM || next_is_trim) ? 8'(TRIM_SETTLE) : 8'(SEARCH_SETTLE);
  assign window_length = (state == TRIM) ? 8'(TRIM_WINDOW) : 8'(SEARCH_WINDOW);
  assign count_closing = measure == M_COUNT && measure_timer == 8'd0;
  assign measure_continue = state == SEARCH || (state == TRIM && !high_tap);
  assign next_is_trim = state == SEARCH && (stage == STAGE_NEXT || (stage == STAGE_BASE && search_band == 3'd7));
  assign window_opening = measure == M_SETTLE && measure_timer == 8'd0 && !count_pending && !count_taken;
  assign measuring = state == SEARCH || state == TRIM || state == COLLECT;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      measure <= M_IDLE;
      measure_timer <= 8'd0;
      count_pending <= 1'b0;
      pending_timer <= 8'd0;
      count_value <= 9'd0;
      count_taken <= 1'b0;
      count_timeout <= 1'b0;
    end else begin
      count_taken <= 1'b0;
      count_timeout <= 1'b0;

      // Step the settle and count timers
      case (measure)
        M_IDLE: begin
          if (measure_start) begin
            measure <= M_SETTLE;
            measure_timer <= settle_length - 8'd1;
          end
        end
        M_SETTLE: begin
          if (window_opening) begin
            measure <= M_COUNT;
            measure_timer <= window_length - 8'd1;
          end else if (measure_timer != 8'd0) begin
            measure_timer <= measure_timer - 8'd1;
          end
        end
        M_COUNT: begin
          if (measure_timer != 8'd0) begin
            measure_timer <= measure_timer - 8'd1;
          end else if (measure_continue) begin
            measure <= M_SETTLE;
            measure_timer <= settle_length - 8'd1;
          end else begin
            measure <= M_IDLE;
          end
        end
        default: measure <= M_IDLE;
      endcase

      // Wait for the closed window's result
      if (count_closing) begin
        count_pending <= 1'b1;
        pending_timer <= 8'(COUNT_TIMEOUT);
      end else if (count_pending) begin
        if (ack_event && ack_phase == window_phase) begin
          count_pending <= 1'b0;
          count_value <= result;
          count_taken <= 1'b1;
        end else if (pending_timer == 8'd0) begin
          count_pending <= 1'b0;
          count_timeout <= 1'b1;
        end else begin
          pending_timer <= pending_timer - 8'd1;
        end
      end

      if (!measuring) begin
        measure <= M_IDLE;
        count_pending <= 1'b0;
      end
    end
  end

  // Toggle the window phase at each window edge
  logic window_toggle;

  assign window_toggle = window_opening || count_closing
                         || lock_toggle
                         || lock_opening;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_phase <= 1'b0;
    end else if (window_toggle) begin
      window_phase <= !window_phase;
    end
  end

  // Near-32 comparison of the search result and its faster neighbour
  logic [8:0] base_error;
  logic [8:0] next_error;
  logic       search_keep;

  assign base_error = count_base >= 9'd32 ? count_base - 9'd32 : 9'd32 - count_base;
  assign next_error = count_value >= 9'd32 ? count_value - 9'd32 : 9'd32 - count_value;
  assign search_keep = count_value <= 9'(SEARCH_WINDOW);

  // Shift-subtract division step
  // The bin saturates at 7 and a trim above 31 fails, so the first step also checks the bit above.
  logic [2:0]  divide_top;
  logic [17:0] divisor_shifted;
  logic [17:0] divisor_limit;
  logic        divide_saturate;
  logic        divide_subtract;
  logic [4:0]  quotient_next;
  logic [2:0]  bin_final;
  logic [17:0] trim_numerator;

  assign divide_top = divide_trim ? 3'd4 : 3'd2;
  assign divisor_shifted = 18'(divisor) << divide_bit;
  assign divisor_limit = 18'(divisor) << (divide_top + 3'd1);
  assign divide_saturate = divide_bit == divide_top && remainder >= divisor_limit;
  assign divide_subtract = remainder >= divisor_shifted;
  assign quotient_next = quotient | (5'(divide_subtract) << divide_bit);
  assign bin_final = divide_saturate ? 3'd7 : quotient_next[2:0];
  assign trim_numerator = 18'(kg(bin_final)) + {8'd0, difference, 1'b0};

  // Calibration failures
  logic       bracketed;
  logic       fail_now;
  logic [1:0] fail_now_cause;

  assign bracketed = count_low <= 9'd128 && count_high >= 9'd128;

  always_comb begin
    fail_now = 1'b0;
    fail_now_cause = CAUSE_NONE;
    if (measuring && count_timeout) begin
      fail_now = 1'b1;
      fail_now_cause = CAUSE_TIMEOUT;
    end
    if (state == SOLVE) begin
      if (bracketed) begin
        fail_now = difference == 9'd0;
      end else begin
        fail_now = retried || (count_high < 9'd128 && search_band == 3'd7)
                   || (count_high >= 9'd128 && search_band == 3'd0);
      end
      fail_now_cause = CAUSE_NO_BAND;
    end
    if (state == DIVIDE && divide_trim
        && (divide_saturate || (divide_bit == 3'd0 && quotient_next == 5'd0))) begin
      fail_now = 1'b1;
      fail_now_cause = CAUSE_TRIM;
    end
  end

  // Sequencer
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state <= IDLE;
      step_timer <= 7'd0;
      stage <= STAGE_BIT;
      pending_stage <= STAGE_BIT;
      pending_mask <= 3'd0;
      search_mask <= 3'd0;
      search_band <= 3'd0;
      count_base <= 9'd0;
      high_tap <= 1'b0;
      retried <= 1'b0;
      count_low <= 9'd0;
      count_high <= 9'd0;
      divide_trim <= 1'b0;
      divide_bit <= 3'd0;
      remainder <= 18'd0;
      divisor <= 11'd0;
      quotient <= 5'd0;
      measure_start <= 1'b0;
      ctrl_enable <= 1'b0;
      ctrl_manual <= 1'b0;
      ctrl_out_hold <= 1'b0;
      ctrl_auto_recal <= 1'b0;
      n_reg <= 5'd20;
      band_reg <= 3'd0;
      trim_reg <= 5'd16;
      loss_of_lock <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      fail_cause <= CAUSE_NONE;
      lock_timer <= 5'd0;
      lock_pending <= 1'b0;
      good_windows <= 3'd0;
      quiet_cycles <= 8'd0;
      locked <= 1'b0;
    end else begin
      measure_start <= 1'b0;

      // Apply register writes
      if (write_ok) begin
        case (paddr)
          ADDR_CTRL: begin
            ctrl_enable <= pwdata[0];
            ctrl_manual <= pwdata[2];
            ctrl_out_hold <= pwdata[3];
            ctrl_auto_recal <= pwdata[4];
          end
          ADDR_N:    n_reg <= pwdata[4:0];
          ADDR_BAND: band_reg <= pwdata[2:0];
          ADDR_TRIM: trim_reg <= pwdata[4:0];
          default: ;
        endcase
      end

      // Clear loss of lock on a write of one, unless it is lost again now
      if (lock_lost) begin
        loss_of_lock <= 1'b1;
      end else if (write_ok && paddr == ADDR_STATUS && pwdata[1]) begin
        loss_of_lock <= 1'b0;
      end

      // Count lock windows and quiet cycles
      if (tracking) begin
        lock_timer <= lock_timer + 5'd1;
        if (lock_toggle) begin
          lock_pending <= 1'b1;
        end else if (ack_event && ack_phase == window_phase) begin
          lock_pending <= 1'b0;
        end
        good_windows <= good_next;
      end else begin
        lock_timer <= 5'd0;
        lock_pending <= 1'b0;
        good_windows <= 3'd0;
      end
      quiet_cycles <= state == TRACK ? quiet_next : 8'd0;

      // Apply each count as it arrives
      if (count_taken) begin
        case (pending_stage)
          // Keep each bit whose count stays at or below 32
          STAGE_BIT: begin
            if (!search_keep) begin
              search_band <= search_band & ~pending_mask;
            end
          end
          STAGE_BASE: count_base <= count_value;
          // Keep the band nearer 32, the slower one on a tie
          STAGE_NEXT: begin
            if (!(next_error < base_error)) begin
              search_band <= search_band - 3'd1;
            end
          end
          STAGE_LOW: count_low <= count_value;
          default: begin
            count_high <= count_value;
            if (state == COLLECT) begin
              state <= SOLVE;
            end
          end
        endcase
      end

      // Step the sequence
      step_timer <= step_timer + 7'd1;
      case (state)
        // Start the search, or the preset in manual mode, after the bias or at once from STOP
        BIAS, STOP: begin
          if (state == STOP || step_timer == 7'(BIAS_CYCLES - 1)) begin
            if (ctrl_manual) begin
              state <= PRESET;
            end else begin
              state <= SEARCH;
            end
            step_timer <= 7'd0;
            stage <= STAGE_BIT;
            search_mask <= 3'b100;
            search_band <= 3'b100;
            retried <= 1'b0;
            measure_start <= !ctrl_manual;
          end
        end

        // Set up the next search step as soon as a window closes
        // A new bit is tried on top of the one just counted, which its result may still clear. The faster
        // neighbour follows the last bit, except from band 7, which has none.
        SEARCH: begin
          if (count_closing) begin
            pending_stage <= stage;
            pending_mask <= search_mask;
            if (stage == STAGE_BIT) begin
              if (search_mask == 3'b001) begin
                stage <= STAGE_BASE;
              end else begin
                search_band <= search_band | (search_mask >> 1);
                search_mask <= search_mask >> 1;
              end
            end else if (stage == STAGE_BASE && search_band != 3'd7) begin
              stage <= STAGE_NEXT;
              search_band <= search_band + 3'd1;
            end else begin
              state <= TRIM;
              high_tap <= 1'b0;
            end
          end
        end

        // Count at vlow, then at vhigh, and start the preset as the last window closes
        TRIM: begin
          if (count_closing) begin
            if (!high_tap) begin
              pending_stage <= STAGE_LOW;
              high_tap <= 1'b1;
            end else begin
              pending_stage <= STAGE_HIGH;
              state <= COLLECT;
              step_timer <= 7'd0;
            end
          end
        end

        // Accept a band that brackets the target, else try its neighbour once
        SOLVE: begin
          if (bracketed) begin
            state <= DIVIDE;
            divide_trim <= 1'b0;
            divide_bit <= 3'd2;
            remainder <= {6'd0, below_target};
            divisor <= {2'd0, difference};
            quotient <= 5'd0;
          end else begin
            retried <= 1'b1;
            search_band <= count_high < 9'd128 ? search_band + 3'd1 : search_band - 3'd1;
            state <= TRIM;
            high_tap <= 1'b0;
            measure_start <= 1'b1;
          end
        end

        // Divide for the bin, then for the trim
        DIVIDE: begin
          if (divide_saturate || divide_bit == 3'd0) begin
            if (!divide_trim) begin
              divide_trim <= 1'b1;
              divide_bit <= 3'd4;
              remainder <= trim_numerator;
              divisor <= {difference, 2'b00};
              quotient <= 5'd0;
            end else if (!fail_now) begin
              band_reg <= search_band;
              trim_reg <= quotient_next;
              state <= PRESET;
            end
          end else begin
            if (divide_subtract) begin
              remainder <= remainder - divisor_shifted;
            end
            quotient <= quotient_next;
            divide_bit <= divide_bit - 3'd1;
          end
        end

        // The preset runs from the close of the last trim window, through the solve
        COLLECT: ;

        PRESET: begin
          if (step_timer >= 7'(PRESET_CYCLES - 1)) begin
            state <= BOOST;
            step_timer <= 7'd0;
          end
        end

        BOOST: begin
          if (step_timer == 7'(BOOST_CYCLES - 1)) begin
            state <= SETTLE;
            step_timer <= 7'd0;
          end
        end

        SETTLE: begin
          if (step_timer == 7'(SETTLE_CYCLES - 1)) begin
            state <= TRACK;
            cal_done <= 1'b1;
            step_timer <= 7'd0;
          end
        end

        TRACK: begin
          step_timer <= 7'd0;
          if (lock_lost && ctrl_auto_recal) begin
            state <= STOP;
            cal_done <= 1'b0;
          end
        end

        OFF: begin
          state <= IDLE;
          step_timer <= 7'd0;
        end

        default: step_timer <= 7'd0;
      endcase

      if (fail_now) begin
        state <= FAIL;
        cal_fail <= 1'b1;
        fail_cause <= fail_now_cause;
      end

      // Let start, retune and stop requests override the sequence
      if (stop_request) begin
        state <= OFF;
      end else if (start_request || retune_request) begin
        if (state == IDLE) begin
          state <= BIAS;
        end else begin
          state <= STOP;
        end
        step_timer <= 7'd0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
        fail_cause <= CAUSE_NONE;
      end

      locked <= lock_next && !stop_request && !start_request && !retune_request;
    end
  end

  // Drive the analog core
  // The controls follow the state one cycle later, so out_enable falls one cycle after the lock flag,
  // and enable falls a cycle after out_enable when OFF passes to IDLE.
  logic calibrating;
  logic sync_step;
  logic loop_closed;

  assign calibrating = state == SEARCH || state == TRIM || state == COLLECT || state == SOLVE || state == DIVIDE;
  assign sync_step = state == BOOST && step_timer < 7'd2;
  assign loop_closed = state == TRACK || state == SETTLE || (state == BOOST && step_timer >= 7'd2);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      enable <= 1'b0;
      out_enable <= 1'b0;
      hold <= 1'b1;
      sync <= 1'b0;
      boost <= 1'b0;
      preset_low <= 1'b0;
      preset_mid <= 1'b0;
      preset_high <= 1'b0;
      n <= 5'd20;
      band <= 3'd0;
      trim <= 5'd16;
    end else begin
      enable <= state != IDLE;
      out_enable <= locked && !ctrl_out_hold;

      // Release hold and the preset as sync falls, a period before the divider restarts
      // The divider samples sync on ref_clk and restarts on the edge after the one where sync falls, and it
      // needs sync high on two edges to stop at the end of its cycle. hold leaves the detector's reset a
      // clock-to-output delay after its edge, so the detector misses that edge and sees nothing until the
      // restart's own pair.
      hold <= !loop_closed;
      sync <= sync_step;
      boost <= state == BOOST;
      preset_low <= state == TRIM && !high_tap;
      preset_high <= state == TRIM && high_tap;
      preset_mid <= state == BIAS || state == STOP || state == SEARCH || state == COLLECT || state == SOLVE
                    || state == DIVIDE || state == PRESET || state == FAIL || sync_step;

      // Move n, band and trim only behind a closed output gate
      if (!out_enable && state != TRACK) begin
        n <= n_reg;
        band <= calibrating ? search_band : band_reg;
        trim <= trim_reg;
      end
    end
  end

endmodule
