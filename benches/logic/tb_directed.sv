// ============================================================================
// tb_directed.sv   Directed bench for sunquad_ctrl
// ============================================================================

`timescale 1ns / 1ps

module tb_directed;

  logic        clk_logic;
  logic        clk_det;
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
  logic        prop;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Registers and states
  // --------------------------------------------------------------------------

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
  localparam logic [3:0] WINDOW = 4'd12;
  localparam logic [3:0] WAITS  = 4'd13;
  localparam logic [3:0] EDGES  = 4'd14;
  localparam logic [3:0] RATIO  = 4'd15;

  localparam logic [15:0] ENABLE     = 16'h0001;
  localparam logic [15:0] AUTO       = 16'h0000;
  localparam logic [15:0] FALLBACK   = 16'h0002;
  localparam logic [15:0] MANUAL     = 16'h0004;
  localparam logic [15:0] RESTART    = 16'h0008;
  localparam logic [15:0] AT_INJECT  = 16'h0010;
  localparam logic [15:0] AT_TRACK   = 16'h0020;
  localparam logic [15:0] INJ        = 16'h0040;
  localparam logic [15:0] GATE       = 16'h0080;
  localparam logic [15:0] PROP_OFF   = 16'h0100;

  localparam int S_IDLE     = 0;
  localparam int S_START    = 1;
  localparam int S_SEARCH   = 2;
  localparam int S_CHECK    = 3;
  localparam int S_ACQUIRE  = 4;
  localparam int S_PLL      = 5;
  localparam int S_TRACK    = 10;
  localparam int S_FALLBACK = 11;
  localparam int S_HOLD     = 12;
  localparam int S_FAIL     = 13;
  localparam int S_ENTRY    = 14;

  // --------------------------------------------------------------------------
  // Bench state
  // --------------------------------------------------------------------------

  typedef enum int {EARLY, LATE, DITHER, ROTATE, RANDOM, MOSTLY_LATE, SCRIPT} pattern_t;

  realtime    logic_half  = 7.55;
  realtime    det_half    = 8.95;
  bit         det_run     = 1'b1;
  bit         use_model   = 1'b0;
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
  logic       clk_pattern = 1'b0;
  logic       det_pattern = 1'b0;
  logic       clk_model   = 1'b0;
  logic       det_model   = 1'b0;
  integer     crossed_detections = 0;
  integer     crossed_decisions  = 0;
  logic [1:0] script [$];
  logic [1:0] script_last = 2'b00;
  integer     prop_wrong         = 0;
  integer     prop_checked       = 0;
  integer     prop_highs         = 0;
  integer     prop_outside       = 0;
  bit         watch_prop         = 1'b0;
  int         state_before       = 0;

  assign clk_logic = use_model ? clk_model : clk_pattern;
  assign clk_det   = use_model ? det_model : det_pattern;

  // --------------------------------------------------------------------------
  // Pattern clocks
  // --------------------------------------------------------------------------

  always #(logic_half) clk_pattern = ~clk_pattern;

  initial forever begin
    if (det_run && !use_model) begin
      #(det_half) det_pattern = 1'b1;
      #(det_half) det_pattern = 1'b0;
    end else begin
      #1;
    end
  end

  // --------------------------------------------------------------------------
  // Pattern decisions
  // --------------------------------------------------------------------------

  // Patterns around the rising crossing of I: (1,0) is early and (0,0) is late.
  // ROTATE steps the quadrant forward each strobe, as an oscillator running fast.
  always @(negedge det_pattern) begin
    if (!use_model) begin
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
        SCRIPT: begin
          if (script.size() != 0) script_last = script.pop_front();
          {bb_i, bb_q} = script_last;
        end
        default:     {bb_i, bb_q} = 2'b00;
      endcase
    end
  end

  always @(posedge clk_det) begin
    strobes++;
    if (bb_i ^ bb_q) early_count++;
    else             late_count++;
  end

  // Every detection and decision that crosses into clk_logic, summed
  always @(posedge clk_logic) begin
    crossed_detections += int'(dut.detections);
    crossed_decisions  += int'($signed(dut.decision_sum));
  end

  // --------------------------------------------------------------------------
  // Trim changes and the detection after each
  // --------------------------------------------------------------------------

  // The trim output may change only on a rising edge of clk_det, and the next
  // detection must leave the phase, quadrant and skip counts alone.
  bit          watch_trim     = 1'b0;
  bit          trim_changed   = 1'b0;
  realtime     det_rise       = 0.0;
  integer      trim_changes   = 0;
  integer      trim_off_edge  = 0;
  integer      dropped        = 0;
  integer      dropped_late   = 0;
  integer      dropped_early  = 0;
  integer      dropped_counts = 0;
  integer      trim_bins [8];

  always @(posedge clk_det) det_rise = $realtime;

  always @(trim) begin
    if (watch_trim) begin
      trim_changes++;
      if ($realtime != det_rise) trim_off_edge++;
      trim_changed = 1'b1;
    end
  end

  always @(posedge clk_det) begin
    if (watch_trim && trim_changed) begin
      logic [3:0] phase_before, quadrant_before, skip_before;
      trim_changed    = 1'b0;
      dropped++;
      if (bb_i ^ bb_q) dropped_early++;
      else             dropped_late++;
      phase_before    = dut.u_front.phase_count;
      quadrant_before = dut.u_front.quadrant_count;
      skip_before     = dut.u_front.skip_count;
      #0.1;
      if (dut.u_front.phase_count != phase_before || dut.u_front.quadrant_count != quadrant_before
          || dut.u_front.skip_count != skip_before || dut.u_front.primed)
        dropped_counts++;
    end
  end

  // prop is the decision sampled on the clk_det edge, late high
  always @(posedge clk_det) begin
    logic late;
    late = !(bb_i ^ bb_q);
    #1;
    if (watch_prop) begin
      prop_checked++;
      if (prop !== late) prop_wrong++;
      if (prop) prop_highs++;
    end
  end

  function automatic bit pll_state(input int state);
    return state == S_PLL || state == S_FALLBACK;
  endfunction

  // prop only in the PLL states, allowing the cycle that leaves them, and
  // never with injection
  always @(negedge clk_logic) begin
    if (prop === 1'b1 && (inj_en || !(pll_state(state_now()) || pll_state(state_before))))
      prop_outside++;
    state_before = state_now();
  end

  // State trace for +trace runs
  int state_last = -1;
  always @(posedge clk_logic) begin
    if ($test$plusargs("trace") && use_model && state_now() != state_last)
      $display("trace %10.1f ns  state %0d  band %0d  fine %0d  trim %0d  inj %0b gate %0b",
               $realtime, state_now(), band, fine, trim, inj_en, gate_en);
    state_last <= state_now();
  end

  // Band changes made by the band check, including the step back as it ends
  integer     check_steps = 0;
  int         check_state = 0;
  logic [4:0] check_band  = 5'd0;
  always @(negedge clk_logic) begin
    if (check_state == S_CHECK && band != check_band) check_steps++;
    check_state = state_now();
    check_band  = band;
  end

  // Tracking must move the fine code by single LSBs
  always @(posedge clk_logic) begin
    if (watch_steps && fine != fine_last && fine != fine_last + 8'd1 && fine != fine_last - 8'd1)
      fine_jumps++;
    fine_last <= fine;
  end

  // --------------------------------------------------------------------------
  // Behavioural oscillator, injection and detector
  // --------------------------------------------------------------------------

  // Bands 3.6 % apart from 0.30 GHz, fine step 0.045 %, prop step 0.06 %. With
  // injection the phase error e against the lock point follows Adler's
  // relation for a second-harmonic lock, de/dt = df - L f sin(4 pi e), so the
  // lock points lie half an output cycle apart.
  localparam real PI        = 3.14159265358979;
  localparam real STEP_NS   = 0.25;
  localparam real TRIM_NS   = 0.0055;
  localparam real PROP_STEP = 0.0006;

  real     f_ref       = 1.0;
  real     band_ratio  = 1.036;
  real     lock_range  = 0.015;
  real     lock_offset = 0.1;
  real     phase_osc   = 0.0;
  realtime phase_time  = 0.0;
  real     rate_osc    = 0.5;
  bit      ref_on      = 1'b1;
  realtime last_strobe = 0.0;

  function automatic real osc_free(input logic [4:0] code_band, input logic [7:0] code_fine);
    return 0.30 * (band_ratio ** code_band) * (1.0 + 0.00045 * (real'(code_fine) - 128.0));
  endfunction

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period + 0.5);
  endfunction

  always begin
    if (!use_model) begin
      #1;
    end else begin
      real f_free, error;
      #(STEP_NS);
      f_free   = osc_free(band, fine) * (prop ? 1.0 + PROP_STEP : 1.0);
      rate_osc = f_free;
      if (inj_en && ref_on) begin
        error    = wrap(phase_osc - 0.5 * f_ref * $realtime - lock_offset, 0.5);
        rate_osc = f_free - lock_range * 0.5 * f_ref * $sin(4.0 * PI * error);
      end
      if ($floor((phase_osc + rate_osc * STEP_NS) / 4.0) != $floor(phase_osc / 4.0))
        clk_model = ~clk_model;
      phase_osc  = phase_osc + rate_osc * STEP_NS;
      phase_time = $realtime;
    end
  end

  // Strobe on the falling edge of clk_det, retiming edge half a period later
  always begin
    if (!use_model || !ref_on) begin
      #1;
    end else begin
      real period, next, sampled, cycle;
      period = 16.0 / f_ref;
      next   = period * $ceil($realtime / period + 1.0e-9);
      #(next - $realtime);
      if (use_model && ref_on) begin
        det_model   = 1'b0;
        last_strobe = $realtime;
        // The phase is taken between the model's steps, which are a quarter
        // of a quadrant long at 0.5 GHz and would add skips of their own.
        sampled     = phase_osc + rate_osc * (($realtime - phase_time) + TRIM_NS * real'(trim));
        cycle       = sampled - $floor(sampled);
        bb_i        = cycle < 0.5;
        bb_q        = cycle >= 0.25 && cycle < 0.75;
        #(period / 2.0);
        det_model = 1'b1;
      end
    end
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
    wait (det_pattern == 1'b0);
    det_run = 1'b0;
    repeat (12) @(negedge clk_logic);
  endtask

  function automatic int state_now();
    return int'(dut.state);
  endfunction

  // A fresh reset with either clock source
  task automatic restart_bench(input bit model);
    rst_n = 1'b0;
    #50;
    use_model = model;
    ref_on    = 1'b1;
    phase_osc = 0.0;
    #50;
    rst_n = 1'b1;
    repeat (3) @(negedge clk_logic);
  endtask

  // Waits for a state, in ns of simulated time at most
  task automatic wait_state(input int target, input realtime limit, output bit reached);
    realtime start;
    start   = $realtime;
    reached = 1'b0;
    while (!reached && $realtime - start < limit) begin
      @(posedge clk_logic);
      reached = state_now() == target;
    end
  endtask

  // Decisions crossing into clk_logic exactly once, whatever the clock ratio
  task automatic exactly_once(input realtime logic_period, input realtime det_period,
                              input integer count);
    logic [15:0] count_before, count_after;
    integer      late0, early0, strobes0, detections0, decisions0;
    stop_det();
    set_clocks(logic_period, det_period);
    repeat (8) @(negedge clk_logic);
    read_reg(COUNT, count_before);
    strobes0    = strobes;
    late0       = late_count;
    early0      = early_count;
    detections0 = crossed_detections;
    decisions0  = crossed_decisions;
    pattern     = RANDOM;
    det_run     = 1'b1;
    strobe_wait(count);
    stop_det();
    read_reg(COUNT, count_after);
    check(16'(count_after - count_before) == 16'(strobes - strobes0),
          $sformatf("COUNT moved by %0d for %0d strobes (%.2f/%.2f ns)",
                    16'(count_after - count_before), strobes - strobes0, logic_period, det_period));
    check(crossed_detections - detections0 == strobes - strobes0,
          $sformatf("%0d detections crossed for %0d strobes (%.2f/%.2f ns)",
                    crossed_detections - detections0, strobes - strobes0, logic_period, det_period));
    check(crossed_decisions - decisions0 == (late_count - late0) - (early_count - early0),
          $sformatf("decision sum %0d crossed for late-early %0d (%.2f/%.2f ns)",
                    crossed_decisions - decisions0, (late_count - late0) - (early_count - early0),
                    logic_period, det_period));
    det_run = 1'b1;
  endtask

  // Fallback from a preset code with the given gains, clk_det at an eighth of
  // the clk_logic rate so that one decision can be told from the next. Returns
  // clk_logic cycles from the strobe edge of one early decision to the fall of
  // the fine code.
  task automatic step_latency(input logic [15:0] kp, input logic [15:0] ki,
                              input int idle_pattern, output realtime cycles);
    realtime    edge_time;
    logic [7:0] fine_at_edge;
    write_reg(CTRL, ENABLE | MANUAL);
    set_clocks(15.1, 8.0 * 15.1 + 0.3);
    pattern = pattern_t'(idle_pattern);
    repeat (600) @(negedge clk_logic);
    write_reg(FINE, 16'd128);
    write_reg(KP, kp);
    write_reg(KI, ki);
    write_reg(CTRL, ENABLE | FALLBACK | RESTART | AT_TRACK | PROP_OFF);
    repeat (120) @(negedge clk_logic);
    wait (bb_i == 1'b0 && det_pattern == 1'b1);
    @(negedge det_pattern);
    pattern = EARLY;
    @(posedge det_pattern);
    edge_time    = $realtime;
    fine_at_edge = fine;
    wait (fine < fine_at_edge || $realtime - edge_time > 500.0);
    cycles = ($realtime - edge_time) / (2.0 * logic_half);
    pattern = pattern_t'(idle_pattern);
  endtask

  // Reference stopped on a strobe in model mode; divided cycles to the flag
  task automatic loss_latency(input string name, output real divided);
    realtime stop_time;
    @(posedge det_model);
    @(negedge det_model);
    ref_on    = 1'b0;
    stop_time = last_strobe;
    wait (ref_lost);
    divided = ($realtime - stop_time) * f_ref / 16.0;
    $display("loss_cycles_%s = %.2f", name, divided);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  // A hung wait is a failure, not a pass
  initial begin
    #2000000;
    $display("FAIL: bench timed out");
    $display("directed_failures = %0d", failures + 1);
    $fatal(1, "directed bench timed out");
  end

  initial begin
    logic [15:0] data;
    realtime     delay, start_time;
    real         divided, error;
    integer      entry_strobes;
    bit          reached;
    int          gate_seen;

    $timeformat(-9, 1, " ns", 0);

    // ------------------------------------------------------------------------
    // Reset values, pattern clocks
    // ------------------------------------------------------------------------

    repeat (3) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (8) @(negedge clk_logic);
    check(band == 5'd16 && fine == 8'd128 && trim == 8'd128, "reset codes");
    check(!inj_en && !gate_en && !prop && !locked && !cal_fail, "reset status");
    read_reg(CTRL, data);   check(data == 16'h0001, $sformatf("CTRL reset %h", data));
    read_reg(KP, data);     check(data == 16'h8020, $sformatf("KP reset %h", data));
    read_reg(KI, data);     check(data == 16'h0804, $sformatf("KI reset %h", data));
    read_reg(DECIM, data);  check(data == 16'h1a96, $sformatf("DECIM reset %h", data));
    read_reg(LOSS, data);   check(data == 16'h0c0a, $sformatf("LOSS reset %h", data));
    read_reg(WINDOW, data); check(data == 16'h1f00, $sformatf("WINDOW reset %h", data));
    read_reg(WAITS, data);  check(data == 16'h520c, $sformatf("WAIT reset %h", data));
    read_reg(STATUS, data); check(data[11:8] == S_START, $sformatf("state %0d after reset", data[11:8]));

    // Manual codes
    write_reg(CTRL, ENABLE | MANUAL);
    write_reg(BAND, 16'd5);
    write_reg(FINE, 16'd77);
    write_reg(TRIM, 16'd200);
    write_reg(CTRL, ENABLE | MANUAL | INJ | GATE);
    repeat (3) @(negedge clk_logic);
    check(band == 5'd5 && fine == 8'd77 && trim == 8'd200, "manual codes on the outputs");
    check(inj_en && gate_en, "inj_en and gate_en from CTRL");
    read_reg(CODE, data);   check(data == {8'd77, 3'd0, 5'd5}, "CODE readback");
    read_reg(RATIO, data);  check(data[15:8] == 8'd200, "trim readback");
    read_reg(STATUS, data); check(data[13:12] == 2'd2 && data[11:8] == S_IDLE, "STATUS manual, idle");

    // ------------------------------------------------------------------------
    // Trim into clk_det: writes at many phases of the strobe
    // ------------------------------------------------------------------------

    // A write with clk_det stopped waits for the next strobes
    stop_det();
    write_reg(TRIM, 16'd90);
    repeat (10) @(negedge clk_logic);
    check(trim == 8'd200, $sformatf("trim %0d moved with clk_det stopped", trim));
    read_reg(RATIO, data); check(data[15:8] == 8'd200, "trim readback holds the code in force");
    det_run = 1'b1;
    strobe_wait(6);
    repeat (3) @(negedge clk_logic);
    read_reg(RATIO, data);
    check(trim == 8'd90 && data[15:8] == 8'd90,
          $sformatf("trim %0d, readback %0d after the strobes returned", trim, data[15:8]));

    // Writes a varying number of cycles apart sweep their phase across the strobe
    begin : trim_phases
      integer      late0, early0, decisions0, bins_hit;
      logic [7:0]  code;
      foreach (trim_bins[i]) trim_bins[i] = 0;
      pattern    = RANDOM;
      stop_det();
      late0      = late_count;
      early0     = early_count;
      decisions0 = crossed_decisions;
      watch_trim = 1'b1;
      det_run    = 1'b1;
      for (int write = 0; write < 96; write++) begin
        code = 8'($random(seed));
        if (code == trim) code = code ^ 8'h01;
        repeat ((5 * write) % 13) @(negedge clk_logic);
        write_reg(TRIM, {8'd0, code});
        trim_bins[int'(8.0 * ($realtime - det_rise) / (2.0 * det_half)) % 8]++;
        strobe_wait(5);
        repeat (3) @(negedge clk_logic);
        read_reg(RATIO, data);
        check(trim == code && data[15:8] == code,
              $sformatf("trim write %0d: output %0d, readback %0d, written %0d", write, trim,
                        data[15:8], code));
      end
      strobe_wait(4);
      stop_det();
      watch_trim = 1'b0;
      bins_hit   = 0;
      foreach (trim_bins[i]) if (trim_bins[i] != 0) bins_hit++;
      $display("trim_writes = %0d, changes %0d, off a clk_det rise %0d, phase bins hit %0d of 8",
               96, trim_changes, trim_off_edge, bins_hit);
      $display("trim_dropped = %0d, counted anyway %0d", dropped, dropped_counts);
      check(trim_changes == 96 && trim_off_edge == 0 && bins_hit == 8,
            $sformatf("%0d trim changes for 96 writes, %0d off a clk_det rise, %0d phase bins",
                      trim_changes, trim_off_edge, bins_hit));
      check(dropped == 96 && dropped_counts == 0,
            $sformatf("%0d detections dropped after 96 trim changes, %0d still counted",
                      dropped, dropped_counts));
      check(crossed_decisions - decisions0
            == (late_count - late0 - dropped_late) - (early_count - early0 - dropped_early),
            "decision sum across trim writes leaves out exactly the dropped detections");
    end
    // Before the first strobe after reset the code goes out directly, and the
    // clk_det register takes it over without moving the output
    rst_n = 1'b0;
    repeat (2) @(negedge clk_logic);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_logic);
    write_reg(CTRL, ENABLE | MANUAL);
    write_reg(TRIM, 16'd33);
    repeat (3) @(negedge clk_logic);
    check(trim == 8'd33, $sformatf("trim %0d before the first strobe after reset, 33 written", trim));
    data       = 16'(trim_changes);
    watch_trim = 1'b1;
    det_run    = 1'b1;
    strobe_wait(8);
    repeat (4) @(negedge clk_logic);
    watch_trim = 1'b0;
    check(trim == 8'd33 && 16'(trim_changes) == data && !dut.u_trim.direct,
          $sformatf("handover to clk_det: trim %0d, %0d changes", trim, 16'(trim_changes) - data));
    write_reg(CTRL, ENABLE | MANUAL | INJ | GATE);
    write_reg(BAND, 16'd5);
    write_reg(FINE, 16'd77);
    write_reg(TRIM, 16'd200);
    strobe_wait(6);

    // Each detection and decision used once, at three clock ratios
    exactly_once(15.1, 17.9, 400);
    exactly_once(35.7, 13.3, 400);
    exactly_once(6.25, 20.0, 400);
    set_clocks(15.1, 17.9);

    // ------------------------------------------------------------------------
    // Fallback entry: latency, direction and lock
    // ------------------------------------------------------------------------

    // Kp through the synchronisers, with the direct path off
    step_latency(16'hffff, 16'h0000, LATE, delay);
    $display("proportional_latency_cycles = %.2f", delay);
    check(delay > 2.9 && delay < 4.1,
          $sformatf("proportional latency %.2f clk_logic cycles, expected 3 to 4", delay));
    step_latency(16'h0000, 16'hffff, LATE, delay);
    $display("integral_latency_cycles = %.2f", delay);
    check(delay > 3.9 && delay < 5.1,
          $sformatf("integral latency %.2f clk_logic cycles, expected 4 to 5", delay));
    set_clocks(15.1, 17.9);

    // Early moves the code down, late moves it up
    pattern = DITHER;
    write_reg(FINE, 16'd128);
    write_reg(KP, 16'h2020);
    write_reg(KI, 16'h4040);
    write_reg(CTRL, ENABLE | FALLBACK | RESTART | AT_TRACK);
    repeat (8) @(negedge clk_logic);
    check(gate_en && !inj_en, "fallback entry at tracking opens the gate, injection off");
    pattern = EARLY;
    strobe_wait(100);
    check(fine < 8'd108, $sformatf("fallback early: fine %0d, expected below 108", fine));
    pattern = LATE;
    strobe_wait(300);
    check(fine > 8'd148, $sformatf("fallback late: fine %0d, expected above 148", fine));
    read_reg(STATUS, data); check(data[13:12] == 2'd1 && data[11:8] == S_FALLBACK, "STATUS fallback");

    // Direct proportional path: prop follows every decision in fallback, and
    // Kp does not act while it runs
    pattern = DITHER;
    strobe_wait(8);
    write_reg(KP, 16'hffff);
    write_reg(KI, 16'h0000);
    data         = fine;
    prop_checked = 0;
    prop_wrong   = 0;
    prop_highs   = 0;
    watch_prop   = 1'b1;
    strobe_wait(64);
    watch_prop   = 1'b0;
    $display("prop_decisions = %0d, wrong %0d, high %0d", prop_checked, prop_wrong, prop_highs);
    check(prop_checked >= 60 && prop_wrong == 0 && prop_highs >= 28 && prop_highs <= 36,
          $sformatf("prop against the decisions: %0d checked, %0d wrong, %0d high",
                    prop_checked, prop_wrong, prop_highs));
    check(fine == data, $sformatf("fine moved from %0d to %0d with Ki 0 and prop on", data, fine));

    // CTRL[8] turns prop off and gives Kp back
    write_reg(CTRL, ENABLE | FALLBACK | PROP_OFF);
    pattern = EARLY;
    strobe_wait(4);
    check(!prop, "prop low with CTRL[8] set");
    fine_last = fine;
    repeat (40) begin
      @(negedge clk_logic);
      if (fine < fine_last) fine_last = fine;
    end
    check(fine_last < data, $sformatf("Kp with CTRL[8] set: fine %0d at least from %0d",
                                      fine_last, data));
    write_reg(CTRL, ENABLE | FALLBACK);
    pattern = DITHER;
    strobe_wait(4);
    prop_checked = 0;
    prop_wrong   = 0;
    watch_prop   = 1'b1;
    strobe_wait(16);
    watch_prop   = 1'b0;
    check(prop_checked >= 15 && prop_wrong == 0, "prop back with CTRL[8] clear");
    write_reg(KP, 16'h2020);
    write_reg(KI, 16'h4040);

    // Lock detector and sticky lock_lost
    pattern = DITHER;
    strobe_wait(100);
    check(locked, "locked with a dithering phase in fallback");
    read_reg(STATUS, data); check(!data[3], "lock_lost clear while locked");
    pattern = ROTATE;
    strobe_wait(6);
    repeat (4) @(negedge clk_logic);
    check(!locked, "lock lost on quadrant slips");
    check(state_now() == S_ACQUIRE && gate_en, "fallback slip measures the frequency again, gate open");
    pattern = DITHER;
    wait_state(S_FALLBACK, 20000.0, reached);
    strobe_wait(100);
    check(reached && locked, "relocked after the slips");
    read_reg(STATUS, data); check(data[3], "lock_lost sticky after relock");

    // ------------------------------------------------------------------------
    // Tracking entry: single LSB steps, one per block of 2^DECIM
    // ------------------------------------------------------------------------

    write_reg(DECIM, 16'h1293);
    write_reg(FINE, 16'd128);
    pattern = LATE;
    write_reg(CTRL, ENABLE | AUTO | RESTART | AT_TRACK);
    check(!inj_en, "entry not taken before the restart reaches the sequencer");
    repeat (2) @(posedge clk_logic);
    #1 check(band == dut.manual_band && state_now() == S_ENTRY && !inj_en && !gate_en,
             $sformatf("tracking entry: band %0d, state %0d, inj_en %0b, gate_en %0b on the third edge",
                       band, state_now(), inj_en, gate_en));

    // Injection waits WAIT[7:0] strobes after the loaded band
    entry_strobes = strobes;
    wait (inj_en || strobes - entry_strobes > 40);
    entry_strobes = strobes - entry_strobes;
    $display("entry_wait_strobes = %0d", entry_strobes);
    check(inj_en && gate_en && entry_strobes >= 12 && entry_strobes <= 19,
          $sformatf("tracking entry enabled injection after %0d strobes, WAIT[7:0] is 12",
                    entry_strobes));
    repeat (3) @(negedge clk_logic);
    check(fine == 8'd128, $sformatf("tracking entry loads FINE, fine %0d", fine));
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
    write_reg(DECIM, 16'h1296);
    pattern = LATE;
    data    = fine;
    strobe_wait(640);
    check(fine >= data + 8'd8 && fine <= data + 8'd10,
          $sformatf("tracking DECIM 6: fine %0d from %0d after 640 strobes", fine, data));
    watch_steps = 1'b0;
    check(fine_jumps == 0, $sformatf("%0d tracking steps larger than one LSB", fine_jumps));
    check(!prop, "prop low in tracking with injection");
    pattern = DITHER;
    strobe_wait(100);
    check(locked, "locked with a dithering phase in tracking");
    read_reg(STATUS, data); check(data[11:8] == S_TRACK && data[0], "STATUS tracking and locked");

    // Holdover: the flag restores the integral of the block before the last
    pattern = LATE;
    data    = fine;
    strobe_wait(200);
    @(posedge det_pattern);
    delay   = $realtime;
    det_run = 1'b0;
    wait (ref_lost);
    delay = ($realtime - delay) / (2.0 * logic_half);
    $display("ref_lost_cycles_pattern = %.2f", delay);
    check(delay > 3.4 && delay < 4.6,
          $sformatf("ref_lost %.2f clk_logic cycles after the last strobe, threshold 3", delay));
    repeat (4) @(negedge clk_logic);
    check(!inj_en && gate_en, "holdover drops inj_en and keeps the gate open");
    check(state_now() == S_HOLD, "state HOLD on the flag");
    check(fine == dut.u_filter.history_old[15:8] && fine <= data + 8'd5,
          $sformatf("holdover fine %0d from %0d after 200 late strobes", fine, data));
    read_reg(STATUS, data); check(data[3] && data[1], "lock_lost and ref_lost on the flag");

    // Return at a ratio that does not fit the held band restarts the search
    pattern = DITHER;
    det_run = 1'b1;
    wait_state(S_SEARCH, 4000.0, reached);
    check(reached, "return with a count off the held band starts the band search");

    // ------------------------------------------------------------------------
    // Start entry at tracking: pull-in across two quadrants, then a real slip
    // ------------------------------------------------------------------------

    // The quadrant reads 01, 11 and 10 in the three detections from injection
    // enable and then holds 10, as in a whole transistor loop that locked in
    // 40 ns. Two quadrant steps in one direction, but no slip.
    script.delete();
    script_last = 2'b01;
    pattern     = SCRIPT;
    write_reg(CTRL, ENABLE | AUTO | RESTART | AT_TRACK);
    wait (inj_en || $realtime > 1.0e6);
    script.push_back(2'b01);
    script.push_back(2'b11);
    script.push_back(2'b10);
    strobe_wait(300);
    read_reg(STATUS, data);
    $display("pull_in_entry: state %0d, inj_en %0b, locked %0b, lock_lost %0b", data[11:8],
             inj_en, locked, data[3]);
    check(data[11:8] == S_TRACK && inj_en && locked && !data[3],
          $sformatf("pull-in after the entry at tracking read as a slip: state %0d, lock_lost %0b",
                    data[11:8], data[3]));

    // Rotation on the steady lock is a slip
    pattern = ROTATE;
    strobe_wait(6);
    repeat (4) @(negedge clk_logic);
    read_reg(STATUS, data);
    check(state_now() == S_ACQUIRE && data[3] && !inj_en,
          $sformatf("slip on a steady lock in tracking: state %0d, lock_lost %0b", state_now(),
                    data[3]));
    pattern = DITHER;

    // ------------------------------------------------------------------------
    // Loss flag against the clk_logic to div_ref ratio, model clocks
    // ------------------------------------------------------------------------

    f_ref = 1.2;
    restart_bench(1'b1);
    write_reg(CTRL, ENABLE | MANUAL);
    write_reg(BAND, 16'd0);
    repeat (200) @(negedge clk_logic);
    read_reg(RATIO, data);
    $display("ratio_count_band_0 = %0d", data[7:0]);
    loss_latency("ratio_0_5", divided);
    check(divided <= 8.0, $sformatf("loss at ratio 0.5 after %.2f divided cycles", divided));

    f_ref = 0.9;
    restart_bench(1'b1);
    write_reg(CTRL, ENABLE | MANUAL);
    write_reg(BAND, 16'd0);
    repeat (200) @(negedge clk_logic);
    loss_latency("ratio_0_67", divided);
    check(divided <= 8.0, $sformatf("loss at ratio 0.67 after %.2f divided cycles", divided));

    f_ref = 1.06;
    restart_bench(1'b1);
    write_reg(CTRL, ENABLE | MANUAL);
    repeat (200) @(negedge clk_logic);
    loss_latency("ratio_1", divided);
    check(divided <= 8.0, $sformatf("loss at ratio 1 after %.2f divided cycles", divided));

    f_ref = 0.6;
    restart_bench(1'b1);
    write_reg(CTRL, ENABLE | MANUAL);
    write_reg(BAND, 16'd31);
    repeat (400) @(negedge clk_logic);
    loss_latency("ratio_3", divided);
    check(divided <= 8.0, $sformatf("loss at ratio 3 after %.2f divided cycles", divided));

    // Band search at its lowest trial band
    f_ref = 0.62;
    restart_bench(1'b1);
    wait (state_now() == S_SEARCH && band == 5'd1);
    repeat (20) @(negedge clk_logic);
    loss_latency("search_band_1", divided);
    check(divided <= 8.0, $sformatf("loss in the band search after %.2f divided cycles", divided));
    repeat (10) @(negedge clk_logic);
    check(state_now() == S_HOLD, "band search holds on the flag");

    // ------------------------------------------------------------------------
    // Cold starts with the behavioural oscillator
    // ------------------------------------------------------------------------

    for (int run = 0; run < 3; run++) begin
      f_ref = (run == 0) ? 0.8 : (run == 1) ? 1.0 : 1.2;
      restart_bench(1'b1);
      start_time = $realtime;
      gate_seen  = 0;
      wait_state(S_TRACK, 30000.0, reached);
      delay = ($realtime - start_time) / 1000.0;
      error = 100.0 * (osc_free(band, fine) / (0.5 * f_ref) - 1.0);
      read_reg(EDGES, data);
      $display("cold_start_us_%0d = %.2f", int'(f_ref * 1000.0), delay);
      $display("centre_error_pct_%0d = %.3f", int'(f_ref * 1000.0), error);
      $display("edges_%0d = %0d %0d, band %0d, fine %0d, trim %0d", int'(f_ref * 1000.0),
               data[7:0], data[15:8], band, fine, trim);
      check(reached && delay < 20.0, $sformatf("cold start at %.1f GHz took %.2f us", f_ref, delay));
      check(error > -0.5 && error < 0.5,
            $sformatf("centred free-running error %.3f %% at %.1f GHz", error, f_ref));
      check(inj_en && gate_en && !cal_fail, "injection and gate on in tracking");
      strobe_wait(200);
      check(locked && state_now() == S_TRACK, $sformatf("locked in tracking at %.1f GHz", f_ref));
    end

    // Band check between two bands 4.8 % apart. At the reset limit the
    // midpoint passes the check at once. At a limit of 8 steps every clock
    // between the bands makes the check step, and it must stop on the nearer
    // band with at most one step back.
    band_ratio = 1.048;
    for (int run = 0; run < 6; run++) begin
      real position, nearer;
      position = (run < 2) ? 0.5 : 0.2 * real'(run - 1);
      f_ref    = 2.0 * osc_free(5'd10, 8'd128) * (band_ratio ** position);
      restart_bench(1'b1);
      if (run != 0) write_reg(DECIM, 16'h0896);
      check_steps = 0;
      wait_state(S_ACQUIRE, 30000.0, reached);
      nearer = (position < 0.5) ? 10.0 : 11.0;
      $display("band_check_%0d: position %.1f, limit %0d, band %0d, %0d check steps", run,
               position, (run == 0) ? 26 : 8, band, check_steps);
      if (run == 0)
        check(reached && check_steps == 0 && (band == 5'd10 || band == 5'd11),
              $sformatf("midpoint of a 4.8 %% gap: band %0d after %0d check steps", band,
                        check_steps));
      else if (position == 0.5)
        check(reached && check_steps <= 2 && (band == 5'd10 || band == 5'd11),
              $sformatf("midpoint at limit 8: band %0d after %0d check steps", band, check_steps));
      else
        check(reached && check_steps <= 2 && real'(band) == nearer,
              $sformatf("position %.1f at limit 8: band %0d after %0d check steps, %0d nearer",
                        position, band, check_steps, int'(nearer)));
    end
    band_ratio = 1.036;

    // Locked phase at 0, 5, 30 and 60 deg of the output from the detector's
    // zero at trim 128 and 1.0 GHz (0.352 cycles of trim delay), both ranges
    for (int run = 0; run < 8; run++) begin
      f_ref       = 1.0;
      lock_range  = (run < 4) ? 0.01 : 0.02;
      lock_offset = 0.5 - 0.352 + ((run % 4 == 0) ? 0.0 : (run % 4 == 1) ? 5.0 :
                                   (run % 4 == 2) ? 30.0 : 60.0) / 360.0;
      restart_bench(1'b1);
      wait_state(S_TRACK, 30000.0, reached);
      error = 100.0 * (osc_free(band, fine) / (0.5 * f_ref) - 1.0);
      read_reg(EDGES, data);
      $display("centre_error_pct_offset_%0d_range_%0d = %.3f, edges %0d %0d", (run % 4),
               int'(lock_range * 100.0), error, data[7:0], data[15:8]);
      check(reached && error > -0.5 && error < 0.5,
            $sformatf("centring with the lock point %.3f cycles off, range %.2f: %.3f %%",
                      lock_offset, lock_range, error));
    end
    lock_range  = 0.015;
    lock_offset = 0.1;

    // Cold start again for the loss case
    f_ref = 1.2;
    restart_bench(1'b1);
    wait_state(S_TRACK, 30000.0, reached);
    strobe_wait(200);

    // Reference lost in tracking, then back at the same frequency
    loss_latency("track", divided);
    check(divided <= 8.0, $sformatf("loss in tracking after %.2f divided cycles", divided));
    repeat (6) @(negedge clk_logic);
    check(!inj_en && gate_en && state_now() == S_HOLD, "holdover in the behavioural loop");
    #2000;
    ref_on = 1'b1;
    start_time = $realtime;
    wait_state(S_TRACK, 20000.0, reached);
    $display("relock_us = %.2f", ($realtime - start_time) / 1000.0);
    check(reached && dut.u_sequencer.repeats == 2'd0, "relock through acquisition after the return");

    // Fallback cold start
    f_ref = 1.0;
    restart_bench(1'b1);
    write_reg(CTRL, ENABLE | FALLBACK);
    start_time = $realtime;
    wait_state(S_FALLBACK, 20000.0, reached);
    check(reached, "fallback reaches PLL tracking");
    wait (locked || $realtime - start_time > 30000.0);
    repeat (4) @(negedge clk_logic);
    $display("fallback_lock_us = %.2f", ($realtime - start_time) / 1000.0);
    check(locked && gate_en && !inj_en,
          $sformatf("fallback locked %0b, gate %0b, inj %0b, state %0d", locked, gate_en, inj_en,
                    state_now()));

    // ------------------------------------------------------------------------
    // Calibration failures keep the gate closed
    // ------------------------------------------------------------------------

    for (int run = 0; run < 3; run++) begin
      f_ref = (run == 0) ? 2.2 : (run == 1) ? 0.5 : 0.8;
      restart_bench(1'b1);
      if (run == 2) write_reg(WINDOW, 16'h1f14);
      gate_seen  = 0;
      start_time = $realtime;
      while (!cal_fail && $realtime - start_time < 30000.0) begin
        @(posedge clk_logic);
        if (gate_en) gate_seen++;
      end
      $display("cal_fail_case_%0d = %0d, band %0d, state %0d", run, cal_fail, band, state_now());
      check(cal_fail && gate_seen == 0 && !gate_en && !inj_en,
            $sformatf("reference %.1f GHz: cal_fail %0d, gate seen %0d cycles", f_ref, cal_fail,
                      gate_seen));
    end

    $display("prop_outside_pll = %0d", prop_outside);
    check(prop_outside == 0, $sformatf("prop high %0d times outside the PLL states or with inj_en",
                                       prop_outside));

    $display("directed_failures = %0d", failures);
    if (failures != 0) $fatal(1, "directed bench failed");
    $finish;
  end

endmodule
