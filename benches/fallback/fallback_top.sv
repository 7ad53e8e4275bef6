// ============================================================================
// fallback_top.sv   sunquad_ctrl in fallback mode for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module fallback_top #(
  parameter logic [4:0]  BAND_CODE = 5'd16,
  parameter logic [7:0]  FINE_CODE = 8'd128,
  parameter logic [7:0]  TRIM_CODE = 8'd128,
  parameter logic [15:0] CTRL_WORD = 16'd0
) (
  input  logic [7:0]  in_vec,
  output logic [26:0] out_vec
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] FINE = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;

  logic        clk_logic;
  logic        clk_det;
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
  logic        ref_clock;
  logic        tap;
  logic        strobe;
  integer      cycle;
  integer      edge_log;

  assign {clk_logic, clk_det, rst_n, bb_i, bb_q, ref_clock, tap, strobe} = in_vec;
  assign out_vec = {band, fine, trim, inj_en, gate_en, prop, locked, ref_lost, cal_fail};

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Preset codes, then the loop
  // --------------------------------------------------------------------------

  // Writes start on the third falling edge after reset release, because a
  // write captured on the edge where the reset synchroniser releases is lost.

  initial begin
    cycle     = 0;
    reg_write = 1'b0;
    reg_addr  = CTRL;
    reg_wdata = '0;
  end

  always @(negedge clk_logic) begin
    if (!rst_n) begin
      cycle     <= 0;
      reg_write <= 1'b0;
    end else begin
      cycle     <= cycle + 1;
      reg_write <= 1'b1;
      case (cycle)
        3:       begin reg_addr <= BAND; reg_wdata <= 16'(BAND_CODE); end
        4:       begin reg_addr <= FINE; reg_wdata <= 16'(FINE_CODE); end
        5:       begin reg_addr <= TRIM; reg_wdata <= 16'(TRIM_CODE); end
        6:       begin reg_addr <= CTRL; reg_wdata <= CTRL_WORD; end
        default: reg_write <= 1'b0;
      endcase
    end
  end

  always @(posedge clk_logic) begin
    if (reg_write)
      $display("fallback_top: %0.3f ns write %0d = %0d", $realtime, reg_addr, reg_wdata);
  end

  // --------------------------------------------------------------------------
  // Edge log for the phase figures
  // --------------------------------------------------------------------------

  initial edge_log = $fopen("edges.txt", "w");

  always @(posedge ref_clock) $fdisplay(edge_log, "ref %0.3f", $realtime);
  always @(posedge tap)       $fdisplay(edge_log, "tap %0.3f", $realtime);

  always @(posedge strobe) begin
    $fdisplay(edge_log, "strobe %0.3f", $realtime);
    $fflush(edge_log);
  end

endmodule
