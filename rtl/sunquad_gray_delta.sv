// ============================================================================
// sunquad_gray_delta.sv   Gray count to per-cycle difference
// ============================================================================

`timescale 1ns / 1ps

module sunquad_gray_delta #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] last;

  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign binary[i] = ^gray[WIDTH-1:i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) last <= '0;
    else        last <= binary;
  end

  assign delta = binary - last;

endmodule
