// ============================================================================
// sunquad_regs.sv   Register block on clk_logic
// ============================================================================

`timescale 1ns / 1ps

module sunquad_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic        enable,
  output logic [1:0]  mode,
  output logic        restart,
  output logic [1:0]  entry,
  output logic        manual_inj,
  output logic        manual_gate,
  output logic        prop_off,
  output logic [4:0]  manual_band,
  output logic [7:0]  manual_fine,
  output logic [7:0]  manual_trim,
  output logic [7:0]  kp_track,
  output logic [7:0]  kp_acquire,
  output logic [7:0]  ki_track,
  output logic [7:0]  ki_acquire,
  output logic [3:0]  decim,
  output logic [3:0]  rot_gain,
  output logic [7:0]  check_limit,
  output logic [3:0]  loss_scale,
  output logic [4:0]  window_low,
  output logic [4:0]  window_high,
  output logic [7:0]  wait_band,
  output logic [7:0]  wait_step,
  output logic [3:0]  wait_fine,
  output logic [3:0]  wait_start,

  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        lock_lost,
  input  logic        inj_en,
  input  logic        gate_en,
  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [7:0]  trim,
  input  logic [15:0] count,
  input  logic [15:0] integrator,
  input  logic [7:0]  edge_low,
  input  logic [7:0]  edge_high,
  input  logic [7:0]  ratio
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
  localparam logic [3:0] ADDR_WINDOW = 4'd12;
  localparam logic [3:0] ADDR_WAIT   = 4'd13;
  localparam logic [3:0] ADDR_EDGES  = 4'd14;
  localparam logic [3:0] ADDR_RATIO  = 4'd15;

  logic at_end;

  // --------------------------------------------------------------------------
  // Writable registers
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      mode        <= 2'd0;
      restart     <= 1'b0;
      entry       <= 2'd0;
      manual_inj  <= 1'b0;
      manual_gate <= 1'b0;
      prop_off    <= 1'b0;
      manual_band <= 5'd16;
      manual_fine <= 8'd128;
      manual_trim <= 8'd128;
      kp_track    <= 8'd32;
      kp_acquire  <= 8'd128;
      ki_track    <= 8'd4;
      ki_acquire  <= 8'd8;
      decim       <= 4'd6;
      rot_gain    <= 4'd9;
      check_limit <= 8'd26;
      loss_scale  <= 4'd10;
      window_low  <= 5'd0;
      window_high <= 5'd31;
      wait_band   <= 8'd12;
      wait_step   <= 8'd12;
      wait_fine   <= 4'd2;
      wait_start  <= 4'd5;
    end else begin
      restart <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL: begin
            {prop_off, manual_gate, manual_inj, entry, restart, mode, enable} <= reg_wdata[8:0];
          end
          ADDR_BAND:   manual_band               <= reg_wdata[4:0];
          ADDR_FINE:   manual_fine               <= reg_wdata[7:0];
          ADDR_TRIM:   manual_trim               <= reg_wdata[7:0];
          ADDR_KP:     {kp_acquire, kp_track}    <= reg_wdata;
          ADDR_KI:     {ki_acquire, ki_track}    <= reg_wdata;
          ADDR_DECIM:  {check_limit, rot_gain, decim} <= reg_wdata;
          ADDR_LOSS:   {wait_step, loss_scale}   <= {reg_wdata[15:8], reg_wdata[3:0]};
          ADDR_WINDOW: {window_high, window_low} <= {reg_wdata[12:8], reg_wdata[4:0]};
          ADDR_WAIT:   {wait_start, wait_fine, wait_band} <= reg_wdata;
          default:     ;
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Read port
  // --------------------------------------------------------------------------

  assign at_end = fine < 8'd16 || fine > 8'd239;

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {7'd0, prop_off, manual_gate, manual_inj, entry, 1'b0, mode, enable};
      ADDR_BAND:   reg_rdata = {11'd0, manual_band};
      ADDR_FINE:   reg_rdata = {8'd0, manual_fine};
      ADDR_TRIM:   reg_rdata = {8'd0, manual_trim};
      ADDR_KP:     reg_rdata = {kp_acquire, kp_track};
      ADDR_KI:     reg_rdata = {ki_acquire, ki_track};
      ADDR_DECIM:  reg_rdata = {check_limit, rot_gain, decim};
      ADDR_LOSS:   reg_rdata = {wait_step, 4'd0, loss_scale};
      ADDR_STATUS: reg_rdata = {2'd0, mode, state, 1'b0, gate_en, inj_en, at_end,
                                lock_lost, cal_fail, ref_lost, locked};
      ADDR_CODE:   reg_rdata = {fine, 3'd0, band};
      ADDR_COUNT:  reg_rdata = count;
      ADDR_LOOP:   reg_rdata = integrator;
      ADDR_WINDOW: reg_rdata = {3'd0, window_high, 3'd0, window_low};
      ADDR_WAIT:   reg_rdata = {wait_start, wait_fine, wait_band};
      ADDR_EDGES:  reg_rdata = {edge_high, edge_low};
      ADDR_RATIO:  reg_rdata = {trim, ratio};
      default:     reg_rdata = 16'd0;
    endcase
  end

endmodule
