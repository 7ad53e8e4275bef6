// ============================================================================
// tb_directed.sv   Directed bench for sunquad_ctrl
// ============================================================================

`timescale 1ns / 1ps

module tb_directed;

  logic        clk_logic = 1'b0;
  logic        clk_det   = 1'b0;
  logic        rst_n     = 1'b0;
  logic        bb_i      = 1'b0;
  logic        bb_q      = 1'b0;
  logic [3:0]  reg_addr  = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [7:0]  trim;
  logic        inj_en;
  logic        gate_en;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Bench state
  // --------------------------------------------------------------------------

  typedef enum int {EARLY, LATE, DITHER, ROTATE, RANDOM, MOSTLY_LATE} pattern_t;

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] FINE   = 4'd2;
  localparam logic [3:0] TRIM   = 4'd3;
  localparam logic [3:0] KP     = 4'd4;
  localparam logic [3:0] KI     = 4'd5;
  localparam logic [3:0] DECIM  = 4'd6;
  localparam logic [3:0] LOSS   = 4'd7;
  localparam logic [3:0] STATUS = 4'd8;
  localparam logic [3:0] CODE   = 4'd9;
  localparam logic [3:0] COUNT  = 4'd10;
  localparam logic [3:0] LOOP   = 4'd11;

  realtime    logic_half  = 7.55;
  realtime    det_half    = 8.95;
  bit         det_run     = 1'b1;
  pattern_t   pattern     = LATE;
  integer     seed        = 11;
  integer     failures    = 0;
  integer     strobes     = 0;
  integer     late_count  = 0;
  integer     early_count = 0;
  integer     rotate_step = 0;
  integer     fine_jumps  = 0;
  bit         watch_steps = 1'b0;
  logic [7:0] fine_last;

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  always #(logic_half) clk_logic = ~clk_logic;

  initial forever begin
    if (det_run) begin
      #(det_half) clk_det = 1'b1;
      #(det_half) clk_det = 1'b0;
    end else begin
      #1;
    end
  end

  // --------------------------------------------------------------------------
  // Detector decisions
  // --------------------------------------------------------------------------

  // Patterns around the rising crossing of I: (1,0) is early and (0,0) is late.
  // ROTATE steps the quadrant forward each strobe, as an oscillator running fast.
  always @(negedge clk_det) begin
    case (pattern)
      EARLY:       {bb_i, bb_q} = 2'b10;
      LATE:        {bb_i, bb_q} = 2'b00;
      DITHER:      {bb_i, bb_q} = bb_i ? 2'b00 : 2'b10;
      ROTATE: begin
        case (rotate_step % 4)
          0:       {bb_i, bb_q} = 2'b10;
          1:       {bb_i, bb_q} = 2'b11;
          2:       {bb_i, bb_q} = 2'b01;
          default: {bb_i, bb_q} = 2'b00;
        endcase
        rotate_step++;
      end
      RANDOM:      {bb_i, bb_q} = 2'($random(seed));
      MOSTLY_LATE: {bb_i, bb_q} = (($random(seed) & 3) == 0) ? 2'b10 : 2'b00;
      default:     {bb_i, bb_q} = 2'b00;
    endcase
  end

  always @(posedge clk_det) begin
    strobes++;
    if (bb_i ^ bb_q) early_count++;
    else             late_count++;
  end

  // Tracking must move the fine code by single LSBs
  always @(posedge clk_logic) begin
    if (watch_steps && fine != fine_last && fine != fine_last + 8'd1 && fine != fine_last - 8'd1)
      fine_jumps++;
    fine_last <= fine;
  end

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s (at %0t)", what, $realtime);
    end
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_logic);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    @(negedge clk_logic);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic strobe_wait(input integer count);
    integer target;
    target = strobes + count;
    wait (strobes >= target);
  endtask

  task automatic set_clocks(input realtime logic_period, input realtime det_period);
    logic_half = logic_period / 2.0;
    det_half   = det_period / 2.0;
  endtask

  task automatic stop_det();
    wait (clk_det == 1'b0);
    det_run = 1'b0;
    repeat (12) @(negedge clk_logic);
  endtask

  // Every decision must reach the integrator exactly once: with Kp 0 and Ki 1
  // the integrator moves by late minus early, whatever the clock ratio.
  task automatic exactly_once(input realtime logic_period, input realtime det_period,
                              input integer count);
    logic [15:0] loop_before, loop_after, count_before, count_after;
    integer      late0, early0, strobes0;
    stop_det();
    set_clocks(logic_period, det_period);
    write_reg(CTRL, 16'd0);
    write_reg(KP, 16'd0);
    write_reg(KI, 16'd1);
    write_reg(CTRL, 16'd1);
    repeat (4) @(negedge clk_logic);
    read_reg(LOOP, loop_before);
    read_reg(COUNT, count_before);
    strobes0 = strobes;
    late0    = late_count;
    early0   = early_count;
    pattern  = RANDOM;
    det_run  = 1'b1;
    strobe_wait(count);
    stop_det();
    read_reg(LOOP, loop_after);
    read_reg(COUNT, count_after);
    check(16'(count_after - count_before) == 16'(strobes - strobes0),
          $sformatf("COUNT moved by %0d for %0d strobes (%.2f/%.2f ns)",
                    16'(count_after - count_before), strobes - strobes0, logic_period, det_period));
    check(int'(loop_after) - int'(loop_before) == (late_count - late0) - (early_count - early0),
          $sformatf("integrator moved by %0d for late-early %0d (%.2f/%.2f ns)",
                    int'(loop_after) - int'(loop_before),
                    (late_count - late0) - (early_count - early0), logic_period, det_period));
    det_run = 1'b1;
  endtask

  // One early decision from code 128 with the given gains, in clk_logic cycles
  // from its strobe edge to the move of the fine code to 127
  task automatic step_latency(input logic [15:0] kp, input logic [15:0] ki,
                              output realtime cycles);
    realtime edge_time;
    stop_det();
    write_reg(CTRL, 16'd0);
    write_reg(FINE, 16'd128);
    write_reg(KP, kp);
    write_reg(KI, ki);
    write_reg(CTRL, 16'd1);
    repeat (4) @(negedge clk_logic);
    pattern      = EARLY;
    {bb_i, bb_q} = 2'b10;
    det_run      = 1'b1;
    @(posedge clk_det);
    edge_time = $realtime;
    det_run   = 1'b0;
    wait (fine != 8'd128);
    cycles = ($realtime - edge_time) / (2.0 * logic_half);
    check(fine == 8'd127, $sformatf("one early decision moved fine from 128 to %0d", fine));
    repeat (12) @(negedge clk_logic);
    det_run = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    logic [15:0] data;
    realtime     last_edge, delay;

    $timeformat(-9, 1, " ns", 0);

    // Reset codes
    repeat (3) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (8) @(negedge clk_logic);
    check(band == 5'd16 && fine == 8'd128 && trim == 8'd128, "reset codes");
    check(!inj_en && !gate_en && !locked && !cal_fail, "reset status");
    read_reg(KP, data);    check(data == 16'd32, "KP reset");
    read_reg(KI, data);    check(data == 16'd1,  "KI reset");
    read_reg(DECIM, data); check(data == 16'd6,  "DECIM reset");
    read_reg(LOSS, data);  check(data == 16'd6,  "LOSS reset");

    // Manual codes
    write_reg(BAND, 16'd5);
    write_reg(FINE, 16'd77);
    write_reg(TRIM, 16'd200);
    write_reg(CTRL, 16'b1100);
    repeat (3) @(negedge clk_logic);
    check(band == 5'd5 && fine == 8'd77 && trim == 8'd200, "manual codes on the outputs");
    check(inj_en && gate_en, "inj_en and gate_en from CTRL");
    read_reg(CODE, data);   check(data == {8'd77, 3'd0, 5'd5}, "CODE readback");
    read_reg(STATUS, data); check(data[5:4] == 2'd0, "STATUS mode manual");

    // Each decision used once, at three clock ratios
    exactly_once(15.1, 17.9, 400);
    exactly_once(35.7, 13.3, 400);
    exactly_once(6.25, 20.0, 400);
    set_clocks(15.1, 17.9);

    // Fallback latency from the strobe edge to the fine code
    step_latency(16'd255, 16'd0, delay);
    $display("proportional_latency_cycles = %.2f", delay);
    check(delay > 2.9 && delay < 4.1,
          $sformatf("proportional latency %.2f clk_logic cycles, expected 3 to 4", delay));
    step_latency(16'd0, 16'd255, delay);
    $display("integral_latency_cycles = %.2f", delay);
    check(delay > 3.9 && delay < 5.1,
          $sformatf("integral latency %.2f clk_logic cycles, expected 4 to 5", delay));

    // Fallback: early moves the code down, late moves it up
    write_reg(CTRL, 16'd0);
    write_reg(FINE, 16'd128);
    write_reg(KP, 16'd32);
    write_reg(KI, 16'd64);
    repeat (3) @(negedge clk_logic);
    pattern = EARLY;
    write_reg(CTRL, 16'd1);
    strobe_wait(100);
    check(fine < 8'd108, $sformatf("fallback early: fine %0d, expected below 108", fine));
    pattern = LATE;
    strobe_wait(200);
    check(fine > 8'd148, $sformatf("fallback late: fine %0d, expected above 148", fine));
    read_reg(STATUS, data); check(data[5:4] == 2'd1, "STATUS mode fallback");

    // Fallback lock detector
    pattern = DITHER;
    strobe_wait(100);
    check(locked, "locked with a dithering phase in fallback");
    pattern = ROTATE;
    strobe_wait(4);
    repeat (4) @(negedge clk_logic);
    check(!locked, "lock lost on quadrant slips");
    pattern = DITHER;
    strobe_wait(100);
    check(locked, "relocked after the slips");

    // Tracking: single LSB steps, one per block of 2^DECIM
    write_reg(CTRL, 16'd0);
    write_reg(FINE, 16'd128);
    write_reg(DECIM, 16'd3);
    repeat (3) @(negedge clk_logic);
    pattern     = LATE;
    write_reg(CTRL, 16'd2);
    fine_last   = fine;
    watch_steps = 1'b1;
    strobe_wait(160);
    check(fine >= 8'd145 && fine <= 8'd148,
          $sformatf("tracking late: fine %0d after 160 strobes, expected 145 to 148", fine));
    pattern = EARLY;
    strobe_wait(320);
    check(fine >= 8'd105 && fine <= 8'd110,
          $sformatf("tracking early: fine %0d after 320 more strobes, expected 105 to 110", fine));
    pattern = MOSTLY_LATE;
    data    = fine;
    strobe_wait(320);
    check(fine > data + 8'd12, $sformatf("tracking majority: fine %0d from %0d", fine, data));
    write_reg(DECIM, 16'd6);
    pattern = LATE;
    data    = fine;
    strobe_wait(640);
    check(fine >= data + 8'd8 && fine <= data + 8'd10,
          $sformatf("tracking DECIM 6: fine %0d from %0d after 640 strobes", fine, data));
    watch_steps = 1'b0;
    check(fine_jumps == 0, $sformatf("%0d tracking steps larger than one LSB", fine_jumps));
    pattern = DITHER;
    strobe_wait(100);
    check(locked, "locked with a dithering phase in tracking");
    read_reg(STATUS, data); check(data[5:4] == 2'd2 && data[0], "STATUS mode tracking and locked");

    // Reference loss: the flag rises LOSS cycles after the synchronised strobe
    // count stops, which is 2 to 3 clk_logic cycles after the last strobe.
    for (int loss = 6; loss <= 12; loss += 6) begin
      write_reg(LOSS, 16'(loss));
      @(posedge clk_det);
      last_edge = $realtime;
      det_run   = 1'b0;
      wait (ref_lost);
      delay = ($realtime - last_edge) / (2.0 * logic_half);
      $display("ref_lost_cycles_loss_%0d = %.2f", loss, delay);
      check(delay > loss + 1.9 && delay < loss + 3.1,
            $sformatf("ref_lost %.2f clk_logic cycles after the last strobe with LOSS %0d",
                      delay, loss));
      repeat (2) @(negedge clk_logic);
      check(!locked, "locked falls with the reference");
      det_run = 1'b1;
      repeat (8) @(negedge clk_logic);
      check(!ref_lost, "ref_lost clears when strobes return");
    end

    // Back to manual
    write_reg(FINE, 16'd33);
    write_reg(CTRL, 16'd0);
    repeat (3) @(negedge clk_logic);
    check(fine == 8'd33 && !locked, "manual fine after the loop modes");

    $display("directed_failures = %0d", failures);
    if (failures != 0) $fatal(1, "directed bench failed");
    $finish;
  end

endmodule
