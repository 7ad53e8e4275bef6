// ============================================================================
// sunquad_lock_detect.sv   Lock detector from quadrant slips
// ============================================================================

`timescale 1ns / 1ps

module sunquad_lock_detect #(
  parameter int WIDTH = 4,
  parameter int SPAN  = 64
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    active,
  input  logic                    clear,
  input  logic [WIDTH-1:0]        detections,
  input  logic signed [WIDTH-1:0] quadrant_delta,
  output logic                    locked,
  output logic                    slipped
);

  localparam int GOOD_WIDTH = $clog2(SPAN) + 1;

  logic signed [WIDTH:0]   excursion;
  logic signed [WIDTH:0]   excursion_next;
  logic                    slip;
  logic [GOOD_WIDTH-1:0]   good;
  logic [GOOD_WIDTH:0]     good_sum;
  logic [GOOD_WIDTH-1:0]   good_next;

  // A slip is a net four quadrant steps, a whole output cycle, in one
  // direction. A runt or a missing edge in div16 moves the strobe by half a
  // cycle, which a phase dithering across a boundary can read as up to three
  // steps one way, and the tracking decision is the same at either lock point.
  assign excursion_next = excursion + (WIDTH + 1)'(quadrant_delta);
  assign slip           = excursion_next >= 4 || excursion_next <= -4;

  assign good_sum  = {1'b0, good} + (GOOD_WIDTH + 1)'(detections);
  assign good_next = (good_sum >= (GOOD_WIDTH + 1)'(SPAN)) ? GOOD_WIDTH'(SPAN) : good_sum[GOOD_WIDTH-1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      excursion <= '0;
      good      <= '0;
      locked    <= 1'b0;
      slipped   <= 1'b0;
    end else if (!active || clear || slip) begin
      excursion <= '0;
      good      <= '0;
      locked    <= 1'b0;
      slipped   <= active && !clear && slip;
    end else begin
      slipped   <= 1'b0;
      excursion <= excursion_next;
      good      <= good_next;
      locked    <= good_next == GOOD_WIDTH'(SPAN);
    end
  end

endmodule
