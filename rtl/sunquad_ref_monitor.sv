// ============================================================================
// sunquad_ref_monitor.sv   Reference activity monitor
// ============================================================================

`timescale 1ns / 1ps

module sunquad_ref_monitor #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] strobes,
  input  logic [7:0]       ratio,
  input  logic [3:0]       scale,
  output logic             ref_lost
);

  logic [11:0] product;
  logic [4:0]  scaled;
  logic [4:0]  limit;
  logic [7:0]  idle;
  logic [7:0]  idle_next;

  // Threshold from the measured ratio
  assign product = scale * ratio;
  assign scaled  = 5'(({1'b0, product} + 13'd255) >> 8);

  // Never below 2, because the strobe count may stand still for one cycle
  // when clk_logic and the strobe are close in rate.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) limit <= 5'd3;
    else        limit <= (scaled < 5'd1) ? 5'd2 : scaled + 1'b1;
  end

  // Idle cycles
  assign idle_next = (strobes != '0) ? 8'd0 : (idle == 8'hff) ? idle : idle + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle     <= '0;
      ref_lost <= 1'b0;
    end else begin
      idle     <= idle_next;
      ref_lost <= idle_next >= 8'(limit);
    end
  end

endmodule
