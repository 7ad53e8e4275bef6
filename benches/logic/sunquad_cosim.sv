// ============================================================================
// sunquad_cosim.sv   sunquad_ctrl with a register sequencer for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// The ports are one input vector and one output vector, listed MSB first in
// the deck, because Verilator's vlnggen reorders separate ports.
module sunquad_cosim (
  input  logic [4:0]  in,
  output logic [14:0] out
);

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
  logic [7:0]  cycle;

  assign {clk_logic, clk_det, rst_n, bb_i, bb_q} = in;
  assign out = {fine, band, locked, ref_lost};

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Register sequencer
  // --------------------------------------------------------------------------

  // Manual mode at cycle 5, codes, then the fallback start entry at tracking

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) cycle <= '0;
    else if (cycle != 8'hff) cycle <= cycle + 1'b1;
  end

  always_comb begin
    reg_write = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = 16'd0;
    case (cycle)
      8'd5:    begin reg_addr = 4'd0; reg_wdata = 16'h0005; end
      8'd20:   begin reg_addr = 4'd1; reg_wdata = 16'd9;    end
      8'd30:   begin reg_addr = 4'd2; reg_wdata = 16'd200;  end
      8'd40:   begin reg_addr = 4'd5; reg_wdata = 16'h4040; end
      8'd100:  begin reg_addr = 4'd0; reg_wdata = 16'h002b; end
      default: reg_write = 1'b0;
    endcase
  end

endmodule
