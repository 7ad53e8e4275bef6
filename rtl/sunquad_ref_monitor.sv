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
  input  logic [7:0]       threshold,
  output logic             ref_lost
);

  logic [7:0] idle;
  logic [7:0] idle_next;
  logic [7:0] limit;

  // Thresholds below 2 are raised to 2, because the strobe count may legally
  // stand still for one clk_logic cycle when the two clocks are close in rate.
  assign limit     = (threshold < 8'd2) ? 8'd2 : threshold;
  assign idle_next = (strobes != '0) ? 8'd0 : (idle == 8'hff) ? idle : idle + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle     <= '0;
      ref_lost <= 1'b0;
    end else begin
      idle     <= idle_next;
      ref_lost <= idle_next >= limit;
    end
  end

endmodule
