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
  output logic        locked,
  output logic        ref_lost,
  output logic        cal_fail
);

  localparam int WIDTH = 4;

  localparam logic [1:0] MODE_FALLBACK = 2'd1;
  localparam logic [1:0] MODE_TRACKING = 2'd2;

  logic                    det_rst_n;
  logic                    logic_rst_n;
  logic [WIDTH-1:0]        strobe_gray;
  logic [WIDTH-1:0]        phase_gray;
  logic [WIDTH-1:0]        quadrant_gray;
  logic [WIDTH-1:0]        strobe_sync;
  logic [WIDTH-1:0]        phase_sync;
  logic [WIDTH-1:0]        quadrant_sync;
  logic [WIDTH-1:0]        detections;
  logic [WIDTH-1:0]        decision_sum;
  logic [WIDTH-1:0]        quadrant_delta;
  logic [1:0]              mode;
  logic [4:0]              manual_band;
  logic [7:0]              manual_fine;
  logic [7:0]              kp;
  logic [7:0]              ki;
  logic [3:0]              decim;
  logic [7:0]              loss;
  logic [15:0]             count;
  logic [15:0]             integrator;
  logic                    loop_active;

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
    .strobe_gray   (strobe_gray),
    .phase_gray    (phase_gray),
    .quadrant_gray (quadrant_gray)
  );

  // --------------------------------------------------------------------------
  // Crossing into clk_logic
  // --------------------------------------------------------------------------

  sunquad_sync #(.WIDTH(3 * WIDTH)) u_sync (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .in    ({strobe_gray, phase_gray, quadrant_gray}),
    .out   ({strobe_sync, phase_sync, quadrant_sync})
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

  // --------------------------------------------------------------------------
  // Reference monitor and lock detector
  // --------------------------------------------------------------------------

  assign loop_active = mode == MODE_FALLBACK || mode == MODE_TRACKING;

  sunquad_ref_monitor #(.WIDTH(WIDTH)) u_monitor (
    .clk       (clk_logic),
    .rst_n     (logic_rst_n),
    .strobes   (detections),
    .threshold (loss),
    .ref_lost  (ref_lost)
  );

  sunquad_lock_detect #(.WIDTH(WIDTH)) u_lock (
    .clk            (clk_logic),
    .rst_n          (logic_rst_n),
    .active         (loop_active),
    .clear          (ref_lost),
    .detections     (detections),
    .quadrant_delta (quadrant_delta),
    .locked         (locked)
  );

  // --------------------------------------------------------------------------
  // Loop filter
  // --------------------------------------------------------------------------

  sunquad_loop_filter #(.WIDTH(WIDTH)) u_filter (
    .clk          (clk_logic),
    .rst_n        (logic_rst_n),
    .mode         (mode),
    .ref_lost     (ref_lost),
    .kp           (kp),
    .ki           (ki),
    .decim        (decim),
    .detections   (detections),
    .decision_sum (decision_sum),
    .manual_fine  (manual_fine),
    .fine         (fine),
    .integrator   (integrator)
  );

  // --------------------------------------------------------------------------
  // Decision count and codes
  // --------------------------------------------------------------------------

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) count <= '0;
    else              count <= count + 16'(detections);
  end

  assign band     = manual_band;
  assign cal_fail = 1'b0;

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
    .mode        (mode),
    .inj_en      (inj_en),
    .gate_en     (gate_en),
    .manual_band (manual_band),
    .manual_fine (manual_fine),
    .trim        (trim),
    .kp          (kp),
    .ki          (ki),
    .decim       (decim),
    .loss        (loss),
    .locked      (locked),
    .ref_lost    (ref_lost),
    .cal_fail    (cal_fail),
    .fine        (fine),
    .band        (band),
    .count       (count),
    .integrator  (integrator)
  );

endmodule
