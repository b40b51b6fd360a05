// pll_ctrl reset test

`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        late = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        enable;
  logic        out_enable;
  logic        hold;
  logic        sync;
  logic        boost;
  logic        preset_low;
  logic        preset_mid;
  logic        preset_high;
  logic [4:0]  n;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        locked;

  int unknowns = 0;
  int checks = 0;

  pll_ctrl dut (.*);

  // Count unknown output bits at one instant
  function automatic int unknown_bits(input string name, input logic [31:0] value, input string when);
    int found;
    found = $countbits(value, 1'bx, 1'bz);
    if (found != 0) begin
      $display("reset test: %s has %0d unknown bits %s", name, found, when);
    end
    return found;
  endfunction

  task automatic check_outputs(input string when);
    unknowns += unknown_bits("prdata", prdata, when);
    unknowns += unknown_bits("pready", 32'(pready), when);
    unknowns += unknown_bits("pslverr", 32'(pslverr), when);
    unknowns += unknown_bits("enable", 32'(enable), when);
    unknowns += unknown_bits("out_enable", 32'(out_enable), when);
    unknowns += unknown_bits("hold", 32'(hold), when);
    unknowns += unknown_bits("sync", 32'(sync), when);
    unknowns += unknown_bits("boost", 32'(boost), when);
    unknowns += unknown_bits("preset_low", 32'(preset_low), when);
    unknowns += unknown_bits("preset_mid", 32'(preset_mid), when);
    unknowns += unknown_bits("preset_high", 32'(preset_high), when);
    unknowns += unknown_bits("n", 32'(n), when);
    unknowns += unknown_bits("band", 32'(band), when);
    unknowns += unknown_bits("trim", 32'(trim), when);
    unknowns += unknown_bits("locked", 32'(locked), when);
    checks++;
  endtask

  // Assert reset from an unknown level, as at power-up
  initial begin
    #0.5 rst_n = 1'b0;
    $display("reset test: reset asserted with both clocks stopped");
    #0.5 check_outputs("in reset before any clock edge");

    // Run the clocks through reset
    fork
      forever #10 ref_clk = !ref_clk;
      forever #1 div_clk = !div_clk;
    join_none
    repeat (4) @(posedge ref_clk);
    #1 check_outputs("in reset with the clocks running");

    // Release on a falling edge and check every cycle
    @(negedge ref_clk) rst_n = 1'b1;
    $display("reset test: reset released");
    repeat (16) begin
      @(negedge ref_clk);
      check_outputs("after release");
    end

    // Read every register once
    for (int address = 0; address <= 'h1c; address += 4) begin
      @(negedge ref_clk);
      psel = 1'b1;
      paddr = 8'(address);
      @(negedge ref_clk);
      penable = 1'b1;
      #1 check_outputs($sformatf("in a read of 0x%02x", address));
      @(negedge ref_clk);
      psel = 1'b0;
      penable = 1'b0;
    end

    // Assert reset again mid-run
    @(negedge ref_clk) rst_n = 1'b0;
    #1 check_outputs("after a second reset");

    $display("reset test: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
