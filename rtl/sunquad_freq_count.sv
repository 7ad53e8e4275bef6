// ============================================================================
// sunquad_freq_count.sv   clk_logic cycles in a window of strobes
// ============================================================================

`timescale 1ns / 1ps

module sunquad_freq_count #(
  parameter int WIDTH   = 4,
  parameter int STROBES = 32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] detections,
  output logic             done,
  output logic [7:0]       cycles
);

  logic [7:0] cycle_count;
  logic [6:0] strobe_count;
  logic [7:0] strobe_sum;
  logic       window_full;

  assign strobe_sum  = {1'b0, strobe_count} + 8'(detections);
  assign window_full = strobe_sum >= 8'(STROBES);

  // done marks the last cycle of a window; cycles holds its count from the next
  assign done = window_full && !start;

  // The counter runs without pause, so cycles is at most one window old. A
  // start pulse throws the open window away and begins a new one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle_count  <= '0;
      strobe_count <= '0;
      cycles       <= 8'(STROBES);
    end else if (start) begin
      cycle_count  <= '0;
      strobe_count <= '0;
    end else begin
      if (window_full) begin
        cycles       <= (cycle_count == 8'hff) ? 8'hff : cycle_count + 1'b1;
        cycle_count  <= '0;
        strobe_count <= 7'(strobe_sum - 8'(STROBES));
      end else begin
        cycle_count  <= (cycle_count == 8'hff) ? 8'hff : cycle_count + 1'b1;
        strobe_count <= strobe_sum[6:0];
      end
    end
  end

endmodule
