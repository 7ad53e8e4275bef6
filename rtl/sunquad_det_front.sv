// ============================================================================
// sunquad_det_front.sv   Detector front end on clk_det
// ============================================================================

`timescale 1ns / 1ps

module sunquad_det_front #(
  parameter int WIDTH = 4
) (
  input  logic             clk_det,
  input  logic             rst_n,
  input  logic             bb_i,
  input  logic             bb_q,
  input  logic             drop,
  input  logic             prop_run,
  output logic             prop,
  output logic [WIDTH-1:0] strobe_gray,
  output logic [WIDTH-1:0] phase_gray,
  output logic [WIDTH-1:0] quadrant_gray,
  output logic [WIDTH-1:0] skip_gray
);

  logic [WIDTH-1:0] strobe_count;
  logic [WIDTH-1:0] phase_count;
  logic [WIDTH-1:0] quadrant_count;
  logic [WIDTH-1:0] strobe_next;
  logic [WIDTH-1:0] phase_next;
  logic [WIDTH-1:0] quadrant_next;
  logic [WIDTH-1:0] skip_count;
  logic [WIDTH-1:0] skip_next;
  logic [1:0]       quadrant;
  logic [1:0]       quadrant_last;
  logic [1:0]       quadrant_step;
  logic             primed;
  logic             early;

  // --------------------------------------------------------------------------
  // Decisions
  // --------------------------------------------------------------------------

  // Quadrant index rises with oscillator phase: (bb_i, bb_q) = 10, 11, 01, 00.
  assign quadrant      = {~bb_i, ~(bb_i ^ bb_q)};
  assign quadrant_step = quadrant - quadrant_last;
  assign early         = bb_i ^ bb_q;

  // --------------------------------------------------------------------------
  // Counts
  // --------------------------------------------------------------------------

  // Late counts up and early counts down, so the sum moves the fine code. A
  // dropped detection counts as a strobe only, and the quadrant primes again
  // because the new trim may have moved the strobe across a boundary.
  always_comb begin
    strobe_next   = strobe_count + 1'b1;
    phase_next    = early ? phase_count - 1'b1 : phase_count + 1'b1;
    quadrant_next = quadrant_count;
    if (primed && quadrant_step == 2'd1) quadrant_next = quadrant_count + 1'b1;
    if (primed && quadrant_step == 2'd3) quadrant_next = quadrant_count - 1'b1;
    skip_next     = (primed && quadrant_step == 2'd2) ? skip_count + 1'b1 : skip_count;
    if (drop) begin
      phase_next    = phase_count;
      quadrant_next = quadrant_count;
      skip_next     = skip_count;
    end
  end

  always_ff @(posedge clk_det or negedge rst_n) begin
    if (!rst_n) begin
      strobe_count   <= '0;
      phase_count    <= '0;
      quadrant_count <= '0;
      skip_count     <= '0;
      quadrant_last  <= '0;
      primed         <= 1'b0;
    end else begin
      strobe_count   <= strobe_next;
      phase_count    <= phase_next;
      quadrant_count <= quadrant_next;
      skip_count     <= skip_next;
      quadrant_last  <= quadrant;
      primed         <= !drop;
    end
  end

  // --------------------------------------------------------------------------
  // Proportional path
  // --------------------------------------------------------------------------

  // Late drives prop high, so the oscillator speeds up. The detection
  // after a trim change is not trusted, so prop keeps its last value.
  always_ff @(posedge clk_det or negedge rst_n) begin
    if (!rst_n)     prop <= 1'b0;
    else if (!drop) prop <= prop_run && !early;
  end

  // --------------------------------------------------------------------------
  // Gray outputs
  // --------------------------------------------------------------------------

  // The Gray codes are flop outputs so that each synchroniser sees one bit change per step.
  always_ff @(posedge clk_det or negedge rst_n) begin
    if (!rst_n) begin
      strobe_gray   <= '0;
      phase_gray    <= '0;
      quadrant_gray <= '0;
      skip_gray     <= '0;
    end else begin
      strobe_gray   <= strobe_next ^ (strobe_next >> 1);
      phase_gray    <= phase_next ^ (phase_next >> 1);
      quadrant_gray <= quadrant_next ^ (quadrant_next >> 1);
      skip_gray     <= skip_next ^ (skip_next >> 1);
    end
  end

endmodule
