// ============================================================================
// sunquad_ctrl.sv   Sunquad loop logic top
// ============================================================================

`timescale 1ns / 1ps

module sunquad_ctrl (
  input  logic        clk_logic,
  input  logic        clk_det,
  input  logic        rst_n,
  input  logic        bb_i,
  input  logic        bb_q,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [7:0]  trim,
  output logic        inj_en,
  output logic        gate_en,
  output logic        prop,
  output logic        locked,
  output logic        ref_lost,
  output logic        cal_fail
);

  localparam int         WIDTH   = 4;
  localparam logic [1:0] RUN_PLL = 2'd1;

  logic                    det_rst_n;
  logic                    logic_rst_n;
  logic [WIDTH-1:0]        strobe_gray;
  logic [WIDTH-1:0]        phase_gray;
  logic [WIDTH-1:0]        quadrant_gray;
  logic [WIDTH-1:0]        skip_gray;
  logic [WIDTH-1:0]        strobe_sync;
  logic [WIDTH-1:0]        phase_sync;
  logic [WIDTH-1:0]        quadrant_sync;
  logic [WIDTH-1:0]        skip_sync;
  logic [WIDTH-1:0]        detections;
  logic [WIDTH-1:0]        decision_sum;
  logic [WIDTH-1:0]        quadrant_delta;
  logic [WIDTH-1:0]        skip_delta;

  logic                    enable;
  logic [1:0]              mode;
  logic                    restart;
  logic [1:0]              entry;
  logic                    manual_inj;
  logic                    manual_gate;
  logic                    prop_off;
  logic                    prop_enable;
  logic                    prop_run;
  logic                    prop_late;
  logic [4:0]              manual_band;
  logic [7:0]              manual_fine;
  logic [7:0]              manual_trim;
  logic [7:0]              kp_track;
  logic [7:0]              kp_acquire;
  logic [7:0]              ki_track;
  logic [7:0]              ki_acquire;
  logic [7:0]              kp;
  logic [7:0]              ki;
  logic [3:0]              decim;
  logic [3:0]              rot_gain;
  logic [7:0]              check_limit;
  logic [3:0]              loss_scale;
  logic [4:0]              window_low;
  logic [4:0]              window_high;
  logic [7:0]              wait_band;
  logic [7:0]              wait_step;
  logic [3:0]              wait_fine;
  logic [3:0]              wait_start;

  logic                    count_start;
  logic                    count_done;
  logic [7:0]              ratio;
  logic [1:0]              run_mode;
  logic                    load;
  logic [7:0]              load_code;
  logic                    restore;
  logic [1:0]              gain_stage;
  logic                    lock_active;
  logic                    lock_restart;
  logic                    pulling_in;
  logic [7:0]              trim_code;
  logic [7:0]              trim_in_force;
  logic                    trim_busy;
  logic                    trim_loaded;
  logic                    slipped;
  logic                    lock_lost;
  logic [3:0]              state;
  logic [7:0]              edge_low;
  logic [7:0]              edge_high;
  logic [15:0]             count;
  logic [15:0]             integrator;

  // --------------------------------------------------------------------------
  // Resets
  // --------------------------------------------------------------------------

  sunquad_reset_sync u_det_reset (
    .clk        (clk_det),
    .rst_n      (rst_n),
    .rst_sync_n (det_rst_n)
  );

  sunquad_reset_sync u_logic_reset (
    .clk        (clk_logic),
    .rst_n      (rst_n),
    .rst_sync_n (logic_rst_n)
  );

  // --------------------------------------------------------------------------
  // clk_det front end
  // --------------------------------------------------------------------------

  sunquad_det_front #(.WIDTH(WIDTH)) u_front (
    .clk_det       (clk_det),
    .rst_n         (det_rst_n),
    .bb_i          (bb_i),
    .bb_q          (bb_q),
    .drop          (trim_loaded),
    .prop_run      (prop_run),
    .prop          (prop_late),
    .strobe_gray   (strobe_gray),
    .phase_gray    (phase_gray),
    .quadrant_gray (quadrant_gray),
    .skip_gray     (skip_gray)
  );

  // --------------------------------------------------------------------------
  // Direct proportional path
  // --------------------------------------------------------------------------

  // With CTRL[8] clear, prop runs in the bang-bang PLL and the loop filter's
  // Kp is zero, so only the integral crosses into clk_logic.
  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) prop_enable <= 1'b0;
    else              prop_enable <= run_mode == RUN_PLL && !prop_off;
  end

  sunquad_sync u_prop_sync (
    .clk   (clk_det),
    .rst_n (det_rst_n),
    .in    (prop_enable),
    .out   (prop_run)
  );

  // The enable and inj_en also gate the output, because clk_det stops with
  // the reference and the synchronised enable would then hold prop.
  assign prop = prop_late && prop_enable && !inj_en;

  // --------------------------------------------------------------------------
  // Crossing into clk_logic
  // --------------------------------------------------------------------------

  sunquad_sync #(.WIDTH(4 * WIDTH)) u_sync (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .in    ({strobe_gray, phase_gray, quadrant_gray, skip_gray}),
    .out   ({strobe_sync, phase_sync, quadrant_sync, skip_sync})
  );

  sunquad_gray_delta #(.WIDTH(WIDTH)) u_strobe_delta (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .gray  (strobe_sync),
    .delta (detections)
  );

  sunquad_gray_delta #(.WIDTH(WIDTH)) u_phase_delta (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .gray  (phase_sync),
    .delta (decision_sum)
  );

  sunquad_gray_delta #(.WIDTH(WIDTH)) u_quadrant_delta (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .gray  (quadrant_sync),
    .delta (quadrant_delta)
  );

  sunquad_gray_delta #(.WIDTH(WIDTH)) u_skip_delta (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .gray  (skip_sync),
    .delta (skip_delta)
  );

  // --------------------------------------------------------------------------
  // Frequency counter and reference monitor
  // --------------------------------------------------------------------------

  sunquad_freq_count #(.WIDTH(WIDTH)) u_counter (
    .clk        (clk_logic),
    .rst_n      (logic_rst_n),
    .start      (count_start),
    .detections (detections),
    .done       (count_done),
    .cycles     (ratio)
  );

  sunquad_ref_monitor #(.WIDTH(WIDTH)) u_monitor (
    .clk         (clk_logic),
    .rst_n       (logic_rst_n),
    .strobe_gray (strobe_gray),
    .ratio       (ratio),
    .scale       (loss_scale),
    .ref_lost    (ref_lost)
  );

  // --------------------------------------------------------------------------
  // Lock detector
  // --------------------------------------------------------------------------

  sunquad_lock_detect #(.WIDTH(WIDTH)) u_lock (
    .clk            (clk_logic),
    .rst_n          (logic_rst_n),
    .active         (lock_active),
    .clear          (ref_lost || lock_restart || pulling_in),
    .detections     (detections),
    .quadrant_delta (quadrant_delta),
    .locked         (locked),
    .slipped        (slipped)
  );

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  sunquad_sequencer #(.WIDTH(WIDTH)) u_sequencer (
    .clk            (clk_logic),
    .rst_n          (logic_rst_n),
    .enable         (enable),
    .mode           (mode),
    .restart        (restart),
    .entry          (entry),
    .reg_band       (manual_band),
    .reg_fine       (manual_fine),
    .reg_trim       (manual_trim),
    .manual_inj     (manual_inj),
    .manual_gate    (manual_gate),
    .window_low     (window_low),
    .window_high    (window_high),
    .wait_band      (wait_band),
    .wait_step      (wait_step),
    .wait_fine      (wait_fine),
    .wait_start     (wait_start),
    .rot_gain       (rot_gain),
    .check_limit    (check_limit),
    .detections     (detections),
    .quadrant_delta (quadrant_delta),
    .decision_sum   (decision_sum),
    .skip_delta     (skip_delta),
    .ref_lost       (ref_lost),
    .locked         (locked),
    .slipped        (slipped),
    .count_done     (count_done),
    .count_cycles   (ratio),
    .fine           (fine),
    .integral_code  (integrator[15:7]),
    .trim_busy      (trim_busy),
    .count_start    (count_start),
    .run_mode       (run_mode),
    .load           (load),
    .load_code      (load_code),
    .restore        (restore),
    .gain_stage     (gain_stage),
    .lock_active    (lock_active),
    .lock_restart   (lock_restart),
    .pulling_in     (pulling_in),
    .band           (band),
    .trim           (trim_code),
    .inj_en         (inj_en),
    .gate_en        (gate_en),
    .cal_fail       (cal_fail),
    .lock_lost      (lock_lost),
    .state          (state),
    .edge_low       (edge_low),
    .edge_high      (edge_high)
  );

  // --------------------------------------------------------------------------
  // Trim into clk_det
  // --------------------------------------------------------------------------

  sunquad_trim_cross u_trim (
    .clk_logic   (clk_logic),
    .logic_rst_n (logic_rst_n),
    .clk_det     (clk_det),
    .det_rst_n   (det_rst_n),
    .code        (trim_code),
    .strobe_seen (detections != '0),
    .busy        (trim_busy),
    .in_force    (trim_in_force),
    .trim        (trim),
    .loaded      (trim_loaded)
  );

  // --------------------------------------------------------------------------
  // Loop filter
  // --------------------------------------------------------------------------

  // Gains are registered so the select stays out of the multiplier path. The
  // middle stage takes half the acquisition Kp and a quarter of its Ki.
  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      kp <= 8'd0;
      ki <= 8'd4;
    end else begin
      case (gain_stage)
        2'd0:    begin kp <= kp_acquire;      ki <= ki_acquire;      end
        2'd1:    begin kp <= kp_acquire >> 1; ki <= ki_acquire >> 2; end
        default: begin kp <= kp_track;        ki <= ki_track;        end
      endcase
      if (!prop_off) kp <= 8'd0;
    end
  end

  sunquad_loop_filter #(.WIDTH(WIDTH)) u_filter (
    .clk          (clk_logic),
    .rst_n        (logic_rst_n),
    .run_mode     (run_mode),
    .load         (load),
    .load_code    (load_code),
    .restore      (restore),
    .ref_lost     (ref_lost),
    .kp           (kp),
    .ki           (ki),
    .decim        (decim),
    .detections   (detections),
    .decision_sum (decision_sum),
    .fine         (fine),
    .integrator   (integrator)
  );

  // --------------------------------------------------------------------------
  // Detection count
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) count <= '0;
    else              count <= count + 16'(detections);
  end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  sunquad_regs u_regs (
    .clk         (clk_logic),
    .rst_n       (logic_rst_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .reg_rdata   (reg_rdata),
    .enable      (enable),
    .mode        (mode),
    .restart     (restart),
    .entry       (entry),
    .manual_inj  (manual_inj),
    .manual_gate (manual_gate),
    .prop_off    (prop_off),
    .manual_band (manual_band),
    .manual_fine (manual_fine),
    .manual_trim (manual_trim),
    .kp_track    (kp_track),
    .kp_acquire  (kp_acquire),
    .ki_track    (ki_track),
    .ki_acquire  (ki_acquire),
    .decim       (decim),
    .rot_gain    (rot_gain),
    .check_limit (check_limit),
    .loss_scale  (loss_scale),
    .window_low  (window_low),
    .window_high (window_high),
    .wait_band   (wait_band),
    .wait_step   (wait_step),
    .wait_fine   (wait_fine),
    .wait_start  (wait_start),
    .locked      (locked),
    .ref_lost    (ref_lost),
    .cal_fail    (cal_fail),
    .lock_lost   (lock_lost),
    .inj_en      (inj_en),
    .gate_en     (gate_en),
    .state       (state),
    .band        (band),
    .fine        (fine),
    .trim        (trim_in_force),
    .count       (count),
    .integrator  (integrator),
    .edge_low    (edge_low),
    .edge_high   (edge_high),
    .ratio       (ratio)
  );

endmodule
