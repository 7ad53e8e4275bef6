// ============================================================================
// sunquad_sequencer.sv   Calibration and tracking sequencer
// ============================================================================

`timescale 1ns / 1ps

module sunquad_sequencer #(
  parameter int WIDTH = 4
) (
  input  logic                    clk,
  input  logic                    rst_n,

  input  logic                    enable,
  input  logic [1:0]              mode,
  input  logic                    restart,
  input  logic [1:0]              entry,
  input  logic [4:0]              reg_band,
  input  logic [7:0]              reg_fine,
  input  logic [7:0]              reg_trim,
  input  logic                    manual_inj,
  input  logic                    manual_gate,
  input  logic [4:0]              window_low,
  input  logic [4:0]              window_high,
  input  logic [7:0]              wait_band,
  input  logic [7:0]              wait_step,
  input  logic [3:0]              wait_fine,
  input  logic [3:0]              wait_start,
  input  logic [3:0]              rot_gain,
  input  logic [7:0]              check_limit,

  input  logic [WIDTH-1:0]        detections,
  input  logic signed [WIDTH-1:0] quadrant_delta,
  input  logic signed [WIDTH-1:0] decision_sum,
  input  logic [WIDTH-1:0]        skip_delta,
  input  logic                    ref_lost,
  input  logic                    locked,
  input  logic                    slipped,
  input  logic                    count_done,
  input  logic [7:0]              count_cycles,
  input  logic [7:0]              fine,
  input  logic [8:0]              integral_code,
  input  logic                    trim_busy,

  output logic                    count_start,
  output logic [1:0]              run_mode,
  output logic                    load,
  output logic [7:0]              load_code,
  output logic                    restore,
  output logic [1:0]              gain_stage,
  output logic                    lock_active,
  output logic                    lock_restart,
  output logic                    pulling_in,
  output logic [4:0]              band,
  output logic [7:0]              trim,
  output logic                    inj_en,
  output logic                    gate_en,
  output logic                    cal_fail,
  output logic                    lock_lost,
  output logic [3:0]              state,
  output logic [7:0]              edge_low,
  output logic [7:0]              edge_high
);

  // --------------------------------------------------------------------------
  // Encodings and step sizes
  // --------------------------------------------------------------------------

  localparam logic [3:0] S_IDLE     = 4'd0;
  localparam logic [3:0] S_START    = 4'd1;
  localparam logic [3:0] S_SEARCH   = 4'd2;
  localparam logic [3:0] S_CHECK    = 4'd3;
  localparam logic [3:0] S_ACQUIRE  = 4'd4;
  localparam logic [3:0] S_PLL      = 4'd5;
  localparam logic [3:0] S_INJECT   = 4'd6;
  localparam logic [3:0] S_EDGE     = 4'd7;
  localparam logic [3:0] S_CENTRE   = 4'd8;
  localparam logic [3:0] S_TRIM     = 4'd9;
  localparam logic [3:0] S_TRACK    = 4'd10;
  localparam logic [3:0] S_FALLBACK = 4'd11;
  localparam logic [3:0] S_HOLD     = 4'd12;
  localparam logic [3:0] S_FAIL     = 4'd13;
  localparam logic [3:0] S_ENTRY    = 4'd14;

  localparam logic [2:0] STEP_FLUSH   = 3'd0;
  localparam logic [2:0] STEP_SETTLE  = 3'd1;
  localparam logic [2:0] STEP_MEASURE = 3'd2;
  localparam logic [2:0] STEP_DECIDE  = 3'd3;
  localparam logic [2:0] STEP_APPLY   = 3'd4;

  localparam logic [1:0] KIND_DWELL = 2'd0;
  localparam logic [1:0] KIND_SLIP  = 2'd1;
  localparam logic [1:0] KIND_COUNT = 2'd2;
  localparam logic [1:0] KIND_ENDLESS = 2'd3;

  localparam logic [1:0] MODE_AUTO     = 2'd0;
  localparam logic [1:0] MODE_FALLBACK = 2'd1;

  localparam logic [1:0] RUN_HOLD  = 2'd0;
  localparam logic [1:0] RUN_PLL   = 2'd1;
  localparam logic [1:0] RUN_TRACK = 2'd2;

  localparam logic [1:0] GAIN_ACQUIRE = 2'd0;
  localparam logic [1:0] GAIN_MIDDLE  = 2'd1;
  localparam logic [1:0] GAIN_TRACK   = 2'd2;

  localparam logic [7:0] ROT_DETECTIONS    = 8'd32;
  localparam logic [7:0] FALLBACK_ROT      = 8'd128;
  localparam logic [7:0] PLL_DETECTIONS    = 8'd24;
  localparam logic [7:0] FALLBACK_ACQUIRE  = 8'd192;
  localparam logic [7:0] FALLBACK_MIDDLE   = 8'd64;
  localparam logic [7:0] INJECT_DETECTIONS = 8'd24;
  localparam logic [7:0] EDGE_DETECTIONS   = 8'd24;
  localparam logic [7:0] RELOCK_DETECTIONS = 8'd4;
  localparam logic [7:0] TRIM_DETECTIONS   = 8'd12;
  localparam logic [7:0] TRIM_WAIT         = 8'd1;
  localparam logic [2:0] FLUSH_CYCLES      = 3'd3;
  localparam logic [7:0] END_MARGIN        = 8'd16;
  localparam logic [7:0] TARGET_COUNT      = 8'd32;
  localparam logic [1:0] MAX_REPEATS       = 2'd3;

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  logic [2:0]         step;
  logic [2:0]         flush_count;
  logic [1:0]         kind;
  logic [7:0]         settle_target;
  logic [7:0]         dwell_target;
  logic [7:0]         det_count;
  logic signed [7:0]  quad_sum;
  logic signed [7:0]  dec_sum;
  logic               skipped;
  logic [3:0]         skips;
  logic [3:0]         skip_next;
  logic signed [12:0] rot_step;

  logic [7:0]         sar;
  logic [2:0]         bit_index;
  logic [1:0]         pass;
  logic [1:0]         repeats;
  logic               side;
  logic               relocking;
  logic               holdover;
  logic [7:0]         base_code;

  logic               enable_last;
  logic               inj_last;
  logic [7:0]         pull_count;
  logic [1:0]         mode_last;
  logic               locked_last;
  logic               kick;
  logic               fallback;
  logic               manual;

  logic [8:0]         det_sum;
  logic               slip;
  logic signed [7:0]  quad_next;
  logic               measured;
  logic               settled;
  logic [7:0]         bit_mask;
  logic [7:0]         next_mask;
  logic [7:0]         trial;
  logic [7:0]         search_kept;
  logic [7:0]         trim_kept;
  logic               check_fast;
  logic [7:0]         edge_kept;
  logic [7:0]         edge_next;
  logic [7:0]         next_below;
  logic [7:0]         next_above;
  logic [7:0]         kept_below;
  logic [7:0]         kept_above;
  logic [7:0]         good_below;
  logic [7:0]         good_above;
  logic [7:0]         pll_code;
  logic [7:0]         centre;
  logic signed [13:0] rot_fine;
  logic [7:0]         rot_code;
  logic               quad_beyond;
  logic [7:0]         pll_first;
  logic [7:0]         search_wait;
  logic               reuse;
  logic               kept_any;
  logic signed [7:0]  kept_quad;
  logic               kept_skipped;
  logic [7:0]         kept_cycles;
  logic signed [7:0]  window_quad;
  logic               window_skipped;
  logic [7:0]         window_cycles;
  logic               count_far;
  logic               window_alias;
  logic [7:0]         window_size;
  logic [7:0]         left_size;
  logic               left_alias;
  logic               left_down;
  logic               between;
  logic               stay;

  logic [7:0]         fine_wait;
  logic [6:0]         start_wait;
  logic [6:0]         start_count;

  assign fine_wait  = {4'd0, wait_fine};
  assign pll_first  = fallback ? FALLBACK_ACQUIRE : PLL_DETECTIONS;

  // Steps of one or two bands, in the low search bits, settle sooner
  assign search_wait = (bit_index > 3'd2) ? wait_band : wait_step;
  assign start_wait = {wait_start, 3'd0};

  assign fallback = mode == MODE_FALLBACK;
  assign manual   = mode != MODE_AUTO && mode != MODE_FALLBACK;

  // Restart request, registered because it fans out to the whole sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_last <= 1'b1;
      mode_last   <= MODE_AUTO;
      kick        <= 1'b0;
    end else begin
      enable_last <= enable;
      mode_last   <= mode;
      kick        <= restart || (enable && !enable_last) || (mode != mode_last);
    end
  end

  function automatic logic [7:0] clip_below(input logic [7:0] code, input logic [7:0] offset);
    return (code > offset) ? code - offset : 8'd0;
  endfunction

  function automatic logic [7:0] clip_above(input logic [7:0] code, input logic [7:0] offset);
    return (9'(code) + 9'(offset) > 9'd255) ? 8'd255 : code + offset;
  endfunction

  // --------------------------------------------------------------------------
  // Measurement helpers
  // --------------------------------------------------------------------------

  assign det_sum = {1'b0, det_count} + 9'(detections);
  assign quad_next = quad_sum + 8'(quadrant_delta);
  assign skip_next = (5'(skips) + 5'(skip_delta) > 5'd15) ? 4'd15 : skips + skip_delta;

  always_comb begin
    case (kind)
      KIND_DWELL: measured = det_sum >= 9'(dwell_target);
      KIND_SLIP:  measured = det_sum >= 9'(dwell_target) || slip;
      KIND_COUNT: measured = count_done;
      default:    measured = 1'b0;
    endcase
  end

  // Successive approximation trial codes
  assign bit_mask   = 8'd1 << bit_index;
  assign next_mask  = 8'd1 << (bit_index - 3'd1);
  assign trial      = sar | bit_mask;

  assign search_kept = (count_cycles > TARGET_COUNT) ? sar : trial;
  assign trim_kept   = (dec_sum > 0) ? trial : sar;

  // Band check window: the last kept trial of the search, or a new count
  assign window_quad    = reuse ? kept_quad    : quad_sum;
  assign window_skipped = reuse ? kept_skipped : skipped;
  assign window_cycles  = reuse ? kept_cycles  : count_cycles;

  // Beyond about 8 % the quadrant steps alias into the wrong direction without
  // a skip, so a count two or more from the target overrules them.
  assign count_far    = window_cycles <= TARGET_COUNT - 8'd2 || window_cycles >= TARGET_COUNT + 8'd2;
  assign window_alias = window_skipped || count_far;
  assign check_fast   = window_alias ? window_cycles > TARGET_COUNT : window_quad > 0;
  assign window_size  = (window_quad < 0) ? 8'(-window_quad) : 8'(window_quad);

  // A count that points back across the band just left puts the reference
  // between the two bands, and the band with the smaller error is kept. An
  // aliased window is the larger error, because its steps cannot be counted.
  assign between = pass != 2'd0 && check_fast != left_down;
  assign stay    = !window_alias && (left_alias || window_size <= left_size);

  // Edge codes, clipped at the code ends
  assign edge_kept  = (relocking || slip) ? sar : trial;
  assign edge_next  = edge_kept | next_mask;
  assign next_below = clip_below(base_code, edge_next);
  assign next_above = clip_above(base_code, edge_next);
  assign kept_below = clip_below(base_code, edge_kept);
  assign kept_above = clip_above(base_code, edge_kept);
  assign good_below = clip_below(base_code, sar);
  assign good_above = clip_above(base_code, sar);

  assign pll_code   = (integral_code[8:1] != 8'hff && integral_code[0]) ? integral_code[8:1] + 1'b1
                                                                        : integral_code[8:1];
  assign centre     = 8'((9'(edge_low) + 9'(edge_high) + 9'd1) >> 1);

  // A fast oscillator rotates the quadrant forward and lowers the code. The
  // second pass in fallback is four times as long, so its step is a quarter.
  assign rot_fine = (fallback && pass == 2'd1) ? $signed({6'd0, fine}) - 14'(rot_step >>> 4)
                                                : $signed({6'd0, fine}) - 14'(rot_step >>> 2);
  assign rot_code = (rot_fine < 0) ? 8'd0 : (rot_fine > 14'sd255) ? 8'd255 : rot_fine[7:0];

  assign quad_beyond = window_alias || window_size > check_limit;

  // --------------------------------------------------------------------------
  // Filter and lock detector controls
  // --------------------------------------------------------------------------

  always_comb begin
    run_mode = RUN_HOLD;
    if (step != STEP_FLUSH) begin
      if (state == S_PLL || state == S_FALLBACK) run_mode = RUN_PLL;
      if (state == S_TRACK)                      run_mode = RUN_TRACK;
    end
  end

  assign lock_active = run_mode != RUN_HOLD;

  // The lock detector stays clear while injection pulls the phase in after
  // inj_en rises. The pull-in can cross two quadrant boundaries in one
  // direction, which would read as a slip at the start entry to tracking.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inj_last   <= 1'b0;
      pull_count <= '0;
    end else begin
      inj_last <= inj_en;
      if (inj_en && !inj_last)              pull_count <= INJECT_DETECTIONS;
      else if (pull_count > 8'(detections)) pull_count <= pull_count - 8'(detections);
      else                                  pull_count <= '0;
    end
  end

  assign pulling_in = pull_count != '0;

  // In fallback the PLL is the final loop, so its integral is brought within a
  // fraction of an LSB in two stages before the tracking gains take over.
  always_comb begin
    gain_stage = GAIN_TRACK;
    if (state == S_PLL) gain_stage = (pass == 2'd0) ? GAIN_ACQUIRE : GAIN_MIDDLE;
  end

  // The counter restarts in the cycle the measurement opens, so a window that
  // closed before it cannot end the measurement.
  assign settled     = det_sum >= 9'(settle_target);
  assign count_start = step == STEP_SETTLE && settled && kind == KIND_COUNT;

  // --------------------------------------------------------------------------
  // Accumulators
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      det_count <= '0;
      quad_sum  <= '0;
      dec_sum   <= '0;
      skipped   <= 1'b0;
      skips     <= '0;
      slip      <= 1'b0;
      rot_step  <= '0;
    end else begin
      rot_step <= window_quad * $signed({1'b0, rot_gain});
      case (step)
        STEP_SETTLE: begin
          det_count <= (det_sum > 9'd255) ? 8'hff : det_sum[7:0];
          quad_sum  <= '0;
          dec_sum   <= '0;
          skipped   <= 1'b0;
          skips     <= '0;
          slip      <= 1'b0;
          if (settled) det_count <= '0;
        end
        STEP_MEASURE: begin
          det_count <= (det_sum > 9'd255) ? 8'hff : det_sum[7:0];
          quad_sum  <= quad_next;
          // Near a quarter cycle a detection the steps alias into skips and
          // pauses with no net count, so four skips in a dwell are a slip too.
          slip      <= quad_next >= 8'sd2 || quad_next <= -8'sd2 || skip_next >= 4'd4;
          skips     <= skip_next;
          dec_sum   <= dec_sum + 8'(decision_sum);
          if (skip_delta != '0) skipped <= 1'b1;
        end
        STEP_DECIDE, STEP_APPLY: ;
        default: begin
          det_count <= '0;
          quad_sum  <= '0;
          dec_sum   <= '0;
          skipped   <= 1'b0;
          skips     <= '0;
          slip      <= 1'b0;
        end
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  task automatic launch(input logic [7:0] settle, input logic [7:0] dwell, input logic [1:0] how);
    reuse         <= 1'b0;
    step          <= STEP_FLUSH;
    flush_count   <= '0;
    settle_target <= settle;
    dwell_target  <= dwell;
    kind          <= how;
  endtask

  // Without a code write there is nothing in flight to flush
  task automatic launch_settled(input logic [7:0] settle, input logic [7:0] dwell,
                                input logic [1:0] how);
    launch(settle, dwell, how);
    step <= STEP_SETTLE;
  endtask

  task automatic endless();
    launch_settled(8'd0, 8'd0, KIND_ENDLESS);
  endtask

  task automatic set_fine(input logic [7:0] code);
    load      <= 1'b1;
    load_code <= code;
  endtask

  task automatic fail();
    state    <= S_FAIL;
    cal_fail <= 1'b1;
    inj_en   <= 1'b0;
    gate_en  <= 1'b0;
    endless();
  endtask

  // From START the reset codes have stood through the start wait, so the first
  // count needs no band wait.
  task automatic begin_search(input logic settled_codes);
    state     <= S_SEARCH;
    cal_fail  <= 1'b0;
    inj_en    <= 1'b0;
    repeats   <= '0;
    sar       <= '0;
    bit_index <= 3'd4;
    kept_any  <= 1'b0;
    band      <= 5'd16;
    set_fine(8'd128);
    if (settled_codes) launch_settled(8'd0, 8'd0, KIND_COUNT);
    else               launch(wait_band, 8'd0, KIND_COUNT);
  endtask

  task automatic begin_acquire(input logic [7:0] settle);
    state  <= S_ACQUIRE;
    pass   <= '0;
    inj_en <= 1'b0;
    launch(settle, ROT_DETECTIONS, KIND_DWELL);
  endtask

  // A code near an end of the fine range moves the band one step that way
  task automatic step_band(input logic down);
    if (repeats == MAX_REPEATS) begin
      fail();
    end else if (down && (band == 5'd0 || band - 5'd1 < window_low)) begin
      fail();
    end else if (!down && (band == 5'd31 || band + 5'd1 > window_high)) begin
      fail();
    end else begin
      repeats <= repeats + 1'b1;
      band    <= down ? band - 5'd1 : band + 5'd1;
      set_fine(8'd128);
      begin_acquire(wait_step);
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_START;
      start_count   <= '0;
      step          <= STEP_MEASURE;
      flush_count   <= '0;
      kind          <= KIND_ENDLESS;
      dwell_target  <= '0;
      sar           <= '0;
      bit_index     <= '0;
      pass          <= '0;
      repeats       <= '0;
      side          <= 1'b0;
      relocking     <= 1'b0;
      holdover      <= 1'b0;
      base_code     <= 8'd128;
      locked_last   <= 1'b0;
      load          <= 1'b0;
      load_code     <= 8'd128;
      restore       <= 1'b0;
      lock_restart  <= 1'b0;
      band          <= 5'd16;
      trim          <= 8'd128;
      inj_en        <= 1'b0;
      gate_en       <= 1'b0;
      cal_fail      <= 1'b0;
      lock_lost     <= 1'b0;
      edge_low      <= '0;
      edge_high     <= '0;
      settle_target <= '0;
      reuse         <= 1'b0;
      kept_any      <= 1'b0;
      kept_quad     <= '0;
      kept_skipped  <= 1'b0;
      kept_cycles   <= '0;
      left_size     <= '0;
      left_alias    <= 1'b0;
      left_down     <= 1'b0;
    end else begin
      locked_last  <= locked;
      load         <= 1'b0;
      restore      <= 1'b0;
      lock_restart <= 1'b0;

      // Generic steps
      case (step)
        // A trim write holds the flush until the code is in force at the detector
        STEP_FLUSH: begin
          if (flush_count != FLUSH_CYCLES - 3'd1) flush_count <= flush_count + 1'b1;
          else if (!trim_busy)                    step        <= STEP_SETTLE;
        end
        STEP_SETTLE: begin
          if (settled) step <= STEP_MEASURE;
        end
        STEP_MEASURE: if (measured) step <= STEP_DECIDE;
        default: ;
      endcase

      // Lock loss, sticky
      if ((state == S_TRACK || state == S_FALLBACK) && locked_last && !locked)
        lock_lost <= 1'b1;

      // ------------------------------------------------------------------------
      // Restart, manual mode and reference loss
      // ------------------------------------------------------------------------

      if (kick) begin
        cal_fail  <= 1'b0;
        lock_lost <= 1'b0;
        repeats   <= '0;
        inj_en    <= 1'b0;
        gate_en   <= 1'b0;
        if (manual || !enable) begin
          state <= S_IDLE;
        end else if (entry == 2'd1 || entry == 2'd2) begin
          band      <= reg_band;
          trim      <= reg_trim;
          base_code <= reg_fine;
          set_fine(reg_fine);

          // In fallback both entries run the PLL stages from the loaded code,
          // because tracking gains alone pull in a random phase slowly and
          // overshoot. Entry 2 opens the gate at once.
          if (fallback) begin
            state   <= S_PLL;
            pass    <= '0;
            gate_en <= entry == 2'd2;
            launch(wait_band, FALLBACK_ACQUIRE, KIND_DWELL);
          end else begin
            // Injection waits WAIT[7:0] strobes for the loaded band to settle,
            // as after any band write. Pass keeps the entry in case CTRL changes.
            state <= S_ENTRY;
            pass  <= (entry == 2'd2) ? 2'd1 : 2'd0;
            launch(wait_band, 8'd0, KIND_DWELL);
          end
        end else begin
          state       <= S_START;
          start_count <= '0;
          band        <= 5'd16;
          trim        <= 8'd128;
          set_fine(8'd128);
          endless();
        end

      end else if (state == S_IDLE) begin
        inj_en  <= manual_inj;
        gate_en <= manual_gate;
        if (manual) begin
          band <= reg_band;
          trim <= reg_trim;
          set_fine(reg_fine);
        end

      // The start wait counts clk_logic cycles, so it runs without a reference
      // and stretches while the oscillator is still slow.
      end else if (state == S_START) begin
        start_count <= start_count + 1'b1;
        if (start_count >= start_wait) begin_search(1'b1);

      end else if (ref_lost && state != S_HOLD) begin
        holdover <= state == S_TRACK || state == S_FALLBACK;
        restore  <= state == S_TRACK || state == S_FALLBACK;
        inj_en   <= 1'b0;
        if (state == S_TRACK || state == S_FALLBACK) lock_lost <= 1'b1;
        state    <= S_HOLD;
        launch(8'd0, 8'd0, KIND_COUNT);

      end else if ((state == S_TRACK || state == S_FALLBACK) && slipped) begin
        // The free-running frequency has left the locking range, or in fallback
        // the PLL has fallen behind a drift. A bang-bang detector gives no mean
        // decision while the phase rotates, so the error is measured again.
        lock_lost <= 1'b1;
        repeats   <= '0;
        begin_acquire(fine_wait);

      end else if (state == S_FALLBACK) begin
        if (locked) gate_en <= 1'b1;

      end else if (state == S_HOLD && ref_lost) begin
        launch(fine_wait, 8'd0, KIND_COUNT);

      // --------------------------------------------------------------------------
      // Decisions of each state
      // --------------------------------------------------------------------------

      end else if (step == STEP_DECIDE || step == STEP_APPLY) begin
        case (state)

          // Band search, one bit a count, holding the last kept trial's window
          S_SEARCH: begin
            if (search_kept == trial) begin
              kept_any     <= 1'b1;
              kept_quad    <= quad_sum;
              kept_skipped <= skipped;
              kept_cycles  <= count_cycles;
            end
            if (bit_index == 3'd0) begin
              band <= search_kept[4:0];
              if (search_kept[4:0] < window_low || search_kept[4:0] > window_high) begin
                fail();
              end else begin
                state <= S_CHECK;
                pass  <= '0;

                // The check decides on the held window in the next cycle. Band 0
                // is never a trial, so it is counted when the search ends there.
                if (search_kept == trial || kept_any) begin
                  reuse <= 1'b1;
                  step  <= STEP_DECIDE;
                end else begin
                  launch(wait_step, 8'd0, KIND_COUNT);
                end
              end
            end else begin
              sar       <= search_kept;
              bit_index <= bit_index - 3'd1;
              band      <= 5'(search_kept | next_mask);
              launch(search_wait, 8'd0, KIND_COUNT);
            end
          end

          // Band check by rotation over the 32 strobes of a count
          S_CHECK: begin
            if (quad_beyond && between) begin
              if (stay) begin
                state <= S_ACQUIRE;
                step  <= STEP_APPLY;
                pass  <= '0;
              end else begin
                band <= left_down ? band + 5'd1 : band - 5'd1;
                begin_acquire(wait_step);
              end
            end else if (quad_beyond && pass != 2'd2) begin
              pass       <= pass + 1'b1;
              left_size  <= window_size;
              left_alias <= window_alias;
              left_down  <= check_fast;
              if (check_fast && (band == 5'd0 || band - 5'd1 < window_low))
                fail();
              else if (!check_fast && (band == 5'd31 || band + 5'd1 > window_high))
                fail();
              else begin
                band <= check_fast ? band - 5'd1 : band + 5'd1;
                launch(wait_step, 8'd0, KIND_COUNT);
              end
            end else if (count_far) begin
              fail();
            end else if (quad_beyond) begin
              begin_acquire(fine_wait);
            end else begin
              // The check was a rotational pass at fine 128, so it serves as the first
              state <= S_ACQUIRE;
              step  <= STEP_APPLY;
              pass  <= '0;
            end
          end

          // Rotational passes; the product is ready one cycle after the dwell
          S_ACQUIRE: begin
            if (step == STEP_DECIDE) begin
              step <= STEP_APPLY;
            end else begin
              set_fine(rot_code);
              if (pass == 2'd0) begin
                pass <= 2'd1;
                launch(fine_wait, fallback ? FALLBACK_ROT : ROT_DETECTIONS, KIND_DWELL);
              end else begin
                state <= S_PLL;
                pass  <= '0;
                launch(fine_wait, pll_first, KIND_DWELL);
              end
            end
          end

          // Bang-bang PLL, with a middle stage in fallback
          S_PLL: begin
            if (fallback && pass == 2'd0) begin
              // The slip test counts quadrant steps from where the loop has
              // pulled in, not from where acquisition started.
              pass         <= 2'd1;
              lock_restart <= 1'b1;
              launch_settled(8'd0, FALLBACK_MIDDLE, KIND_DWELL);
            end else if (pll_code < END_MARGIN) begin
              step_band(1'b1);
            end else if (pll_code > 8'd255 - END_MARGIN) begin
              step_band(1'b0);
            end else if (fallback) begin
              state <= S_FALLBACK;
              endless();
            end else begin
              state     <= S_INJECT;
              base_code <= pll_code;
              inj_en    <= 1'b1;
              set_fine(pll_code);
              launch(fine_wait, INJECT_DETECTIONS, KIND_DWELL);
            end
          end

          // Start entry once the loaded band has settled
          S_ENTRY: begin
            inj_en <= 1'b1;
            if (pass == 2'd1) begin
              state   <= S_TRACK;
              gate_en <= 1'b1;
              launch(8'd0, 8'd0, KIND_ENDLESS);
            end else begin
              // A stored code can lie far from the centre of the locking range
              // and the phase anywhere, so the lock gets the band wait again
              // to pull in before the edge search.
              state <= S_INJECT;
              launch(wait_band, INJECT_DETECTIONS, KIND_DWELL);
            end
          end

          // First trial below the PLL code
          S_INJECT: begin
            state     <= S_EDGE;
            side      <= 1'b0;
            relocking <= 1'b0;
            sar       <= '0;
            bit_index <= 3'd6;
            set_fine(base_code > 8'd64 ? base_code - 8'd64 : 8'd0);
            launch(fine_wait, EDGE_DETECTIONS, KIND_SLIP);
          end

          // Edge search; bit index 7 marks the relock before the upper side
          S_EDGE: begin
            if (!relocking && slip) begin
              relocking <= 1'b1;
              set_fine(side ? good_above : good_below);
              launch(fine_wait, RELOCK_DETECTIONS, KIND_DWELL);
            end else if (bit_index != 3'd0) begin
              relocking <= 1'b0;
              sar       <= edge_kept;
              bit_index <= bit_index - 3'd1;
              set_fine(side ? next_above : next_below);
              launch(fine_wait, EDGE_DETECTIONS, KIND_SLIP);
            end else if (!side) begin
              edge_low  <= kept_below;
              side      <= 1'b1;
              relocking <= 1'b1;
              sar       <= '0;
              bit_index <= 3'd7;
              set_fine(base_code);
              launch(fine_wait, RELOCK_DETECTIONS, KIND_DWELL);
            end else begin
              edge_high <= kept_above;
              relocking <= 1'b0;
              if (edge_low < END_MARGIN) begin
                step_band(1'b1);
              end else if (kept_above > 8'd255 - END_MARGIN) begin
                step_band(1'b0);
              end else begin
                state <= S_CENTRE;
                pass  <= '0;
                launch_settled(8'd0, 8'd0, KIND_DWELL);
              end
            end
          end

          // Midpoint once both edge codes are held
          S_CENTRE: begin
            if (pass == 2'd0) begin
              pass <= 2'd1;
              set_fine(centre);
              launch(fine_wait, RELOCK_DETECTIONS, KIND_DWELL);
            end else begin
              state     <= S_TRIM;
              sar       <= '0;
              bit_index <= 3'd7;
              trim      <= 8'd128;
              launch(TRIM_WAIT, TRIM_DETECTIONS, KIND_DWELL);
            end
          end

          // Trim search; a late majority keeps the bit
          S_TRIM: begin
            if (bit_index == 3'd0) begin
              trim    <= trim_kept;
              state   <= S_TRACK;
              gate_en <= 1'b1;
              launch(8'd0, 8'd0, KIND_ENDLESS);
            end else begin
              sar       <= trim_kept;
              bit_index <= bit_index - 3'd1;
              trim      <= trim_kept | next_mask;
              launch(TRIM_WAIT, TRIM_DETECTIONS, KIND_DWELL);
            end
          end

          // Reference back: relock at the held band if the count fits
          S_HOLD: begin
            if (holdover && count_cycles >= TARGET_COUNT - 8'd1 && count_cycles <= TARGET_COUNT + 8'd1) begin
              repeats <= '0;
              begin_acquire(8'd0);
            end else begin
              begin_search(1'b0);
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
