// ============================================================================
// sunquad_ref_monitor.sv   Reference activity monitor
// ============================================================================

`timescale 1ns / 1ps

module sunquad_ref_monitor #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] strobe_gray,
  input  logic [7:0]       ratio,
  input  logic [3:0]       scale,
  output logic             ref_lost
);

  logic [11:0] product;
  logic [4:0]  scaled;
  logic [4:0]  limit;
  logic [7:0]  idle;
  logic [7:0]  idle_next;
  logic        active;
  logic        primed;
  logic [7:0]  start_count;
  logic        counting;

  // Threshold from the measured ratio
  assign product = scale * ratio;
  assign scaled  = 5'(({1'b0, product} + 13'd255) >> 8);

  // At least 2, as the strobe count can stand still for a cycle at close rates
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) limit <= 5'd3;
    else        limit <= (scaled < 5'd1) ? 5'd2 : scaled + 1'b1;
  end

  // The clk_det domain leaves reset only after two strobes, so idle cycles
  // count from the first change of the strobe count. A reference absent since
  // reset starts the count after 255 cycles instead.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed      <= 1'b0;
      start_count <= '0;
    end else begin
      primed      <= primed || active;
      start_count <= (start_count == 8'hff) ? start_count : start_count + 1'b1;
    end
  end

  assign counting = primed || start_count == 8'hff;

  // Idle cycles
  assign idle_next = (active || !counting) ? 8'd0 : (idle == 8'hff) ? idle : idle + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle     <= '0;
      ref_lost <= 1'b0;
    end else begin
      idle     <= idle_next;
      ref_lost <= idle_next >= 8'(limit);
    end
  end

  // --------------------------------------------------------------------------
  // Strobe activity on both clk_logic edges
  // --------------------------------------------------------------------------

  // The Gray strobe count is sampled once on each edge, without a second
  // synchroniser stage, so that the flag comes within 8 divided cycles down to
  // a clk_logic to div_ref ratio of 0.5. Only one bit changes per strobe, so a
  // metastable sample resolves to the old or the new count and merely moves
  // the change by half a cycle, and each sample has at least half a clk_logic
  // cycle to resolve before the idle count uses it. The loop's detections keep
  // their two-flop synchronisers.
  logic [WIDTH-1:0] rise_sample;
  logic [WIDTH-1:0] fall_sample;
  logic [WIDTH-1:0] fall_held;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_sample <= '0;
    else        fall_sample <= strobe_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_sample <= '0;
      fall_held   <= '0;
    end else begin
      rise_sample <= strobe_gray;
      fall_held   <= fall_sample;
    end
  end

  // A change between the last falling and this rising sample, or between this
  // rising and the next falling sample, each counted once
  assign active = rise_sample != fall_held || fall_sample != rise_sample;

endmodule
