// ============================================================================
// sunquad_regs.sv   Register block on clk_logic
// ============================================================================

`timescale 1ns / 1ps

module sunquad_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  // verilator lint_off UNUSEDSIGNAL
  input  logic [15:0] reg_wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic [1:0]  mode,
  output logic        inj_en,
  output logic        gate_en,
  output logic [4:0]  manual_band,
  output logic [7:0]  manual_fine,
  output logic [7:0]  trim,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [3:0]  decim,
  output logic [7:0]  loss,

  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic [7:0]  fine,
  input  logic [4:0]  band,
  input  logic [15:0] count,
  input  logic [15:0] integrator
);

  // --------------------------------------------------------------------------
  // Addresses
  // --------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_BAND   = 4'd1;
  localparam logic [3:0] ADDR_FINE   = 4'd2;
  localparam logic [3:0] ADDR_TRIM   = 4'd3;
  localparam logic [3:0] ADDR_KP     = 4'd4;
  localparam logic [3:0] ADDR_KI     = 4'd5;
  localparam logic [3:0] ADDR_DECIM  = 4'd6;
  localparam logic [3:0] ADDR_LOSS   = 4'd7;
  localparam logic [3:0] ADDR_STATUS = 4'd8;
  localparam logic [3:0] ADDR_CODE   = 4'd9;
  localparam logic [3:0] ADDR_COUNT  = 4'd10;
  localparam logic [3:0] ADDR_LOOP   = 4'd11;

  // --------------------------------------------------------------------------
  // Writable registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode        <= 2'd0;
      inj_en      <= 1'b0;
      gate_en     <= 1'b0;
      manual_band <= 5'd16;
      manual_fine <= 8'd128;
      trim        <= 8'd128;
      kp          <= 8'd32;
      ki          <= 8'd1;
      decim       <= 4'd6;
      loss        <= 8'd6;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CTRL:  {gate_en, inj_en, mode} <= reg_wdata[3:0];
        ADDR_BAND:  manual_band             <= reg_wdata[4:0];
        ADDR_FINE:  manual_fine             <= reg_wdata[7:0];
        ADDR_TRIM:  trim                    <= reg_wdata[7:0];
        ADDR_KP:    kp                      <= reg_wdata[7:0];
        ADDR_KI:    ki                      <= reg_wdata[7:0];
        ADDR_DECIM: decim                   <= reg_wdata[3:0];
        ADDR_LOSS:  loss                    <= reg_wdata[7:0];
        default:    ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Read port
  // --------------------------------------------------------------------------

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {12'd0, gate_en, inj_en, mode};
      ADDR_BAND:   reg_rdata = {11'd0, manual_band};
      ADDR_FINE:   reg_rdata = {8'd0, manual_fine};
      ADDR_TRIM:   reg_rdata = {8'd0, trim};
      ADDR_KP:     reg_rdata = {8'd0, kp};
      ADDR_KI:     reg_rdata = {8'd0, ki};
      ADDR_DECIM:  reg_rdata = {12'd0, decim};
      ADDR_LOSS:   reg_rdata = {8'd0, loss};
      ADDR_STATUS: reg_rdata = {10'd0, mode, 1'b0, cal_fail, ref_lost, locked};
      ADDR_CODE:   reg_rdata = {fine, 3'd0, band};
      ADDR_COUNT:  reg_rdata = count;
      ADDR_LOOP:   reg_rdata = integrator;
      default:     reg_rdata = 16'd0;
    endcase
  end

endmodule
