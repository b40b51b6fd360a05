// Divided edge counter

module pll_ctrl_count (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       late,
  input  logic       window_phase,
  output logic       late_seen,
  output logic       ack_event,
  output logic       ack_phase,
  output logic [8:0] result
);

  localparam logic [8:0] COUNT_MAX = 9'd511;

  logic window_launch;
  logic late_meta;
  logic div_rst_meta;
  logic div_rst_n;
  logic phase_meta;
  logic phase_sync;
  logic phase_last;
  logic [8:0] count;
  logic done_toggle;
  logic ack_meta;
  logic ack_sync;
  logic ack_last;

  // Launch window edges and sample late on the falling reference edge
  // Both sit 10 ns away from the aligned rising edges of a locked loop.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window_launch <= 1'b0;
      late_meta <= 1'b0;
      late_seen <= 1'b0;
    end else begin
      window_launch <= window_phase;
      late_meta <= late;
      late_seen <= late_meta;
    end
  end

  // Release the divider-side reset on div_clk
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_rst_meta <= 1'b0;
      div_rst_n <= 1'b0;
    end else begin
      div_rst_meta <= 1'b1;
      div_rst_n <= div_rst_meta;
    end
  end

  // Count divided edges of each window
  // Each edge is charged to the window that its own first-flop sample saw, two edges later, so a
  // window boundary costs no edge however the divided clock is placed against it.
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      phase_meta <= 1'b0;
      phase_sync <= 1'b0;
      phase_last <= 1'b0;
      count <= 9'd0;
      result <= 9'd0;
      done_toggle <= 1'b0;
    end else begin
      phase_meta <= window_launch;
      phase_sync <= phase_meta;
      phase_last <= phase_sync;
      if (phase_sync != phase_last) begin
        result <= count;
        count <= 9'd1;
        done_toggle <= phase_sync;
      end else if (count != COUNT_MAX) begin
        count <= count + 9'd1;
      end
    end
  end

  // Return the window phase of each result
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ack_meta <= 1'b0;
      ack_sync <= 1'b0;
      ack_last <= 1'b0;
    end else begin
      ack_meta <= done_toggle;
      ack_sync <= ack_meta;
      ack_last <= ack_sync;
    end
  end

  assign ack_event = ack_sync != ack_last;
  assign ack_phase = ack_sync;

endmodule
