// ============================================================================
// tb_reset.sv   Reset test, no unknown output bit
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

  logic        clk_logic = 1'b0;
  logic        clk_det   = 1'b0;
  logic        rst_n;
  logic        bb_i;
  logic        bb_q;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [7:0]  trim;
  logic        inj_en;
  logic        gate_en;
  logic        prop;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;

  // Auto, fallback, both start entries in each, manual with inj_en and gate_en
  logic [15:0] controls [7] = '{16'h0009, 16'h000b, 16'h0019, 16'h001b, 16'h0029, 16'h002b, 16'h00c5};

  integer seed     = 7;
  bit     det_run  = 1'b1;
  integer unknowns = 0;
  integer checks   = 0;
  integer prop_bad = 0;
  integer released = 0;
  bit     in_reset = 1'b1;

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  always #7.55 clk_logic = ~clk_logic;
  always #8.95 clk_det   = det_run ? ~clk_det : 1'b0;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  // reg_rdata is a combinational read of reg_addr, so it is left out while the
  // address itself is unknown.
  function automatic integer count_unknown(input logic [15:0] rdata, input bit with_rdata);
    logic [31:0] others;
    integer      n = 0;
    others = {band, fine, trim, inj_en, gate_en, prop, locked, ref_lost, cal_fail};
    foreach (others[i]) if (others[i] !== 1'b0 && others[i] !== 1'b1) n++;
    if (with_rdata) foreach (rdata[i]) if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) n++;
    return n;
  endfunction

  always @(negedge clk_logic) begin
    if (rst_n === 1'b0 || !in_reset) begin
      integer n;
      n = count_unknown(reg_rdata, !$isunknown(reg_addr));
      checks++;
      if (n != 0 && unknowns < 1000)
        $display("FAIL: %0d unknown output bits at %0t ns", n, $time);
      unknowns += n;
    end
  end

  // prop low in reset and until the sequencer can reach a PLL stage
  always @(negedge clk_logic) begin
    if (rst_n === 1'b1) released++;
    if ((rst_n === 1'b0 || released < 64) && prop !== 1'b0) begin
      if (prop_bad < 10) $display("FAIL: prop is %b at %0t ns", prop, $time);
      prop_bad++;
    end
  end

  // --------------------------------------------------------------------------
  // Random detector decisions after reset
  // --------------------------------------------------------------------------

  always @(negedge clk_det) begin
    if (!in_reset) begin
      bb_i = $random(seed);
      bb_q = $random(seed);
    end
  end

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_logic);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    rst_n     = 1'b0;
    bb_i      = 1'bx;
    bb_q      = 1'bx;
    reg_addr  = 4'bxxxx;
    reg_wdata = 16'hxxxx;
    reg_write = 1'bx;

    // Reset held with unknown data inputs
    repeat (20) @(negedge clk_logic);
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = addr[3:0];
      @(negedge clk_logic);
    end

    // Release with random inputs and no write
    reg_write = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = $random(seed);
    in_reset  = 1'b0;
    @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk_logic);
      reg_addr  = $random(seed);
      reg_wdata = $random(seed);
    end

    // Every mode and start entry with random decisions, then a stopped reference
    foreach (controls[i]) begin
      write_reg(4'd0, controls[i]);
      repeat (200) begin
        @(negedge clk_logic);
        reg_addr = $random(seed);
      end
    end
    det_run = 1'b0;
    repeat (100) @(negedge clk_logic);
    det_run = 1'b1;
    repeat (200) @(negedge clk_logic);

    // Trim writes in manual mode with clk_det running and stopped, then a
    // reset while clk_det is stopped, which must bring trim to 128 at once
    write_reg(4'd0, 16'h0005);
    repeat (20) begin
      write_reg(4'd3, $random(seed));
      repeat ($unsigned($random(seed)) % 9) @(negedge clk_logic);
    end
    det_run = 1'b0;
    write_reg(4'd3, $random(seed));
    repeat (20) @(negedge clk_logic);
    rst_n = 1'b0;
    repeat (4) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (50) @(negedge clk_logic);
    if (trim !== 8'd128) $fatal(1, "trim %b after a reset with clk_det stopped", trim);
    det_run = 1'b1;
    repeat (200) @(negedge clk_logic);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_prop_high = %0d", prop_bad);
    if (unknowns != 0) $fatal(1, "unknown output bits after reset");
    if (prop_bad != 0) $fatal(1, "prop not low in and after reset");
    $finish;
  end

endmodule
