// ============================================================================
// sunquad_loop_filter.sv   PI loop filter, sigma-delta and tracking
// ============================================================================

`timescale 1ns / 1ps

module sunquad_loop_filter #(
  parameter int WIDTH = 4
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [1:0]              run_mode,
  input  logic                    load,
  input  logic [7:0]              load_code,
  input  logic                    restore,
  input  logic                    ref_lost,
  input  logic [7:0]              kp,
  input  logic [7:0]              ki,
  input  logic [3:0]              decim,
  input  logic [WIDTH-1:0]        detections,
  input  logic signed [WIDTH-1:0] decision_sum,
  output logic [7:0]              fine,
  output logic [15:0]             integrator
);

  localparam logic [1:0] RUN_HOLD  = 2'd0;
  localparam logic [1:0] RUN_PLL   = 2'd1;
  localparam logic [1:0] RUN_TRACK = 2'd2;

  localparam int SUM_WIDTH = WIDTH + 9;

  logic [1:0]                  mode_last;
  logic                        running;
  logic                        entering;
  logic [WIDTH-1:0]            detections_q;
  logic signed [WIDTH-1:0]     decision_sum_q;
  logic signed [SUM_WIDTH-1:0] integral_step;
  logic signed [SUM_WIDTH-1:0] proportional;
  logic signed [17:0]          integral_sum;
  logic signed [17:0]          filter_sum;
  logic [15:0]                 integrator_next;
  logic signed [9:0]           sigma_code;
  logic [8:0]                  sigma_sum;
  logic [7:0]                  residue;
  logic [7:0]                  sigma_fine;
  logic [15:0]                 block_count;
  logic [15:0]                 block_count_next;
  logic signed [17:0]          block_sum;
  logic signed [17:0]          block_sum_next;
  logic                        block_done;
  logic [15:0]                 tracking_next;
  logic [15:0]                 history_recent;
  logic [15:0]                 history_old;
  logic                        use_sigma;
  logic [7:0]                  fine_other;

  assign running  = run_mode == RUN_PLL || run_mode == RUN_TRACK;
  assign entering = running && run_mode != mode_last;

  // --------------------------------------------------------------------------
  // PLL: proportional-integral in 8.8
  // --------------------------------------------------------------------------

  // The products, the integrator and the sigma-delta take one clk_logic cycle
  // each, because the whole chain does not fit the 6 ns band-search clock.
  assign integral_sum = $signed({2'b00, integrator}) + 18'(integral_step);

  assign integrator_next = (integral_sum < 0)         ? 16'h0000 :
                           (integral_sum > 18'sh0ffff) ? 16'hffff : integral_sum[15:0];

  assign filter_sum = $signed({2'b00, integrator}) + 18'(proportional);

  // First-order sigma-delta on the unclipped sum, clipped at codes 0 and 255
  // only at its output, because a clip ahead of it is the slowest path at 6 ns
  assign sigma_sum  = {1'b0, residue} + {1'b0, filter_sum[7:0]};
  assign sigma_code = $signed(filter_sum[17:8]) + $signed({9'd0, sigma_sum[8]});
  assign sigma_fine = sigma_code[9] ? 8'h00 : sigma_code[8] ? 8'hff : sigma_code[7:0];

  // --------------------------------------------------------------------------
  // Blocks of 2^decim detections
  // --------------------------------------------------------------------------

  // A block closes at the first cycle holding at least 2^decim detections, so every
  // decision lands in exactly one block even when several arrive in one cycle.
  assign block_count_next = block_count + 16'(detections_q);
  assign block_sum_next   = block_sum + 18'(decision_sum_q);
  assign block_done       = block_count_next >= (16'd1 << decim);

  // Tracking moves one LSB a block
  always_comb begin
    tracking_next = integrator;
    if (block_done && block_sum_next > 0 && integrator < 16'hff00)
      tracking_next = integrator + 16'h0100;
    if (block_done && block_sum_next < 0 && integrator >= 16'h0100)
      tracking_next = integrator - 16'h0100;
  end

  // --------------------------------------------------------------------------
  // Decision stage
  // --------------------------------------------------------------------------

  // Decisions that arrive in the cycle a loop mode is entered are dropped
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_last      <= RUN_HOLD;
      detections_q   <= '0;
      decision_sum_q <= '0;
      integral_step  <= '0;
      proportional   <= '0;
    end else begin
      mode_last <= run_mode;
      if (entering || !running || load || restore) begin
        detections_q   <= '0;
        decision_sum_q <= '0;
        integral_step  <= '0;
        proportional   <= '0;
      end else begin
        detections_q   <= detections;
        decision_sum_q <= decision_sum;
        integral_step  <= $signed({1'b0, ki}) * decision_sum;

        // The proportional term is held between decisions and dropped while the
        // reference is lost, since it would otherwise offset the holdover code.
        if (detections != '0) proportional <= $signed({1'b0, kp}) * decision_sum;
        else if (ref_lost)    proportional <= '0;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Loop state and code
  // --------------------------------------------------------------------------

  // The sigma-delta output is the slowest path at 6 ns, so it enters the fine
  // register through one mux and every other source is selected beforehand.
  assign use_sigma = !restore && !load && !entering && run_mode == RUN_PLL;

  assign fine_other = restore                              ? history_old[15:8]   :
                      load                                 ? load_code           :
                      (!entering && run_mode == RUN_TRACK) ? tracking_next[15:8] : fine;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fine <= 8'd128;
    else        fine <= use_sigma ? sigma_fine : fine_other;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator     <= 16'h8000;
      residue        <= '0;
      block_count    <= '0;
      block_sum      <= '0;
      history_recent <= 16'h8000;
      history_old    <= 16'h8000;
    end else if (restore) begin
      integrator  <= history_old;
      residue     <= '0;
      block_count <= '0;
      block_sum   <= '0;
    end else if (load) begin
      integrator <= {load_code, 8'h00};
    end else if (entering) begin
      integrator     <= {fine, 8'h00};
      residue        <= '0;
      block_count    <= '0;
      block_sum      <= '0;
      history_recent <= {fine, 8'h00};
      history_old    <= {fine, 8'h00};
    end else if (running) begin
      block_count <= block_done ? '0 : block_count_next;
      block_sum   <= block_done ? '0 : block_sum_next;

      // The integral sampled at each block close, two deep, for holdover
      if (block_done) begin
        history_recent <= integrator;
        history_old    <= history_recent;
      end

      if (run_mode == RUN_PLL) begin
        integrator <= integrator_next;
        residue    <= sigma_sum[7:0];
      end else begin
        integrator <= tracking_next;
      end
    end
  end

endmodule
