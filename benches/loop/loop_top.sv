// ============================================================================
// loop_top.sv   Loop bench wrapper of sunquad_ctrl for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Preset codes and sequence, set by the bench at compile time
`ifndef BAND
  `define BAND 16
`endif
`ifndef FINE
  `define FINE 128
`endif
`ifndef GATE_CYCLE
  `define GATE_CYCLE 7
`endif
`ifndef INJ_CYCLE
  `define INJ_CYCLE 10
`endif

module loop_top (
  input  logic [4:0]  in_vec,
  output logic [25:0] out_vec
);

  localparam logic [3:0] CTRL = 4'd0;
  localparam logic [3:0] BAND = 4'd1;
  localparam logic [3:0] FINE = 4'd2;
  localparam logic [3:0] TRIM = 4'd3;

  localparam logic [15:0] MODE_MANUAL   = 16'd0;
  localparam logic [15:0] MODE_TRACKING = 16'd2;
  localparam logic [15:0] INJ           = 16'd4;
  localparam logic [15:0] GATE          = 16'd8;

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
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;
  integer      cycle;

  assign {clk_logic, clk_det, rst_n, bb_i, bb_q} = in_vec;
  assign out_vec = {band, fine, trim, inj_en, gate_en, locked, ref_lost, cal_fail};

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Register writes, half a cycle ahead of the capturing edge
  // --------------------------------------------------------------------------

  // The first write waits three falling edges, because the logic's reset
  // synchroniser releases on the second rising edge after rst_n and a write
  // captured on that edge is lost. Trim is written only when TRIM is given;
  // otherwise it keeps its reset value, mid-range.

  initial begin
    cycle     = 0;
    reg_write = 1'b0;
    reg_addr  = CTRL;
    reg_wdata = MODE_MANUAL;
  end

  always @(negedge clk_logic) begin
    if (!rst_n) begin
      cycle     <= 0;
      reg_write <= 1'b0;
    end else begin
      cycle     <= cycle + 1;
      reg_write <= 1'b1;
      case (cycle)
        3:           begin reg_addr <= BAND; reg_wdata <= 16'(`BAND); end
        4:           begin reg_addr <= FINE; reg_wdata <= 16'(`FINE); end
`ifdef TRIM
        5:           begin reg_addr <= TRIM; reg_wdata <= 16'(`TRIM); end
`endif
        `GATE_CYCLE: begin reg_addr <= CTRL; reg_wdata <= MODE_MANUAL | GATE; end
        `INJ_CYCLE:  begin reg_addr <= CTRL; reg_wdata <= MODE_TRACKING | INJ | GATE; end
        default:     reg_write <= 1'b0;
      endcase
    end
  end

  always @(posedge clk_logic) begin
    if (reg_write)
      $display("loop_top: %0.1f ns write %0d = %0d", $realtime, reg_addr, reg_wdata);
  end

endmodule
