// ============================================================================
// loop_top.sv   Loop bench wrapper of sunquad_ctrl for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Codes for the start entry and register settings, set by the bench at compile time
`ifndef BAND
  `define BAND 16
`endif
`ifndef FINE
  `define FINE 128
`endif
`ifndef TRIM
  `define TRIM 128
`endif
`ifndef DECIM_LOG2
  `define DECIM_LOG2 6
`endif
`ifndef WAIT_BAND
  `define WAIT_BAND 15
`endif
`ifndef HANDOVER
  `define HANDOVER 10.0
`endif

module loop_top (
  input  logic [3:0]  in_vec,
  output logic [26:0] out_vec
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] FINE   = 4'd2;
  localparam logic [3:0] TRIM   = 4'd3;
  localparam logic [3:0] DECIM  = 4'd6;
  localparam logic [3:0] STATUS = 4'd8;
  localparam logic [3:0] WAITS  = 4'd13;

  localparam logic [15:0] ENABLE         = 16'h0001;
  localparam logic [15:0] MODE_AUTO      = 16'h0000;
  localparam logic [15:0] RESTART        = 16'h0008;
  localparam logic [15:0] ENTRY_TRACKING = 16'h0020;

  // DECIM keeps its reset band check limit (18) and rotational gain (9), WAIT
  // its start wait (5) and fine wait (2)
  localparam logic [15:0] DECIM_VALUE = {8'd18, 4'd9, 4'(`DECIM_LOG2)};
  localparam logic [15:0] WAIT_VALUE  = {4'd5, 4'd2, 8'(`WAIT_BAND)};

  logic        clk_oscillator;
  logic        clk_setup;
  logic        clk_logic;
  logic        clk_det;
  logic        rst_n;
  logic        bb_i;
  logic        bb_q;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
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
  logic        setup = 1'b1;

  // The host's writes and the start entry's band wait run on a bench clock of
  // 50 GHz in the first 0.4 ns, so that they cost no transistor time. The
  // bench solves the operating point at the loaded codes, so a wait of zero
  // strobes is all the entry needs. The logic takes clk_logic from HANDOVER
  // and raises inj_en and gate_en on its first rising edge.
  assign {clk_oscillator, clk_det, bb_i, bb_q} = in_vec;
  assign out_vec   = {band, fine, trim, inj_en, gate_en, prop, locked, ref_lost, cal_fail};
  assign clk_logic = setup ? clk_setup : clk_oscillator;

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Host: reset, registers, start entry 2
  // --------------------------------------------------------------------------

  task automatic setup_cycle();
    #0.01 clk_setup = 1'b1;
    #0.01 clk_setup = 1'b0;
  endtask

  task automatic setup_write(input logic [3:0] address, input logic [15:0] value);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    setup_cycle();
    reg_write = 1'b0;
    $display("loop_top: %0.3f ns write %0d = %0d", $realtime, address, value);
  endtask

  initial begin
    setup     = 1'b1;
    clk_setup = 1'b0;
    rst_n     = 1'b0;
    reg_write = 1'b0;
    reg_addr  = STATUS;
    reg_wdata = '0;
    repeat (2) setup_cycle();
    rst_n = 1'b1;

    // the reset synchroniser releases on the second rising edge
    repeat (3) setup_cycle();
    setup_write(BAND, 16'(`BAND));
    setup_write(FINE, 16'(`FINE));
    setup_write(TRIM, 16'(`TRIM));
    setup_write(DECIM, DECIM_VALUE);
    setup_write(WAITS, WAIT_VALUE);
    setup_write(CTRL, ENABLE | MODE_AUTO | RESTART | ENTRY_TRACKING);

    // Restart, its registered request and the load of the codes, then the
    // flush, the zero band wait and the empty dwell of state ENTRY
    repeat (7) setup_cycle();
    reg_addr = STATUS;

    // Hand over on a low phase of clk_logic, so the mux makes no runt edge
    #(`HANDOVER - $realtime);
    wait (!clk_oscillator);
    setup = 1'b0;
    $display("loop_top: %0.3f ns clk_logic handed over", $realtime);
  end

  // --------------------------------------------------------------------------
  // Log
  // --------------------------------------------------------------------------

  always @(band or fine or trim or inj_en or gate_en or locked)
    $display("loop_top: %0.3f ns band %0d fine %0d trim %0d inj_en %0d gate_en %0d locked %0d",
             $realtime, band, fine, trim, inj_en, gate_en, locked);

  always @(reg_rdata[11:8])
    if (reg_addr == STATUS)
      $display("loop_top: %0.3f ns state %0d", $realtime, reg_rdata[11:8]);

  // Detections and slips, for the record of a run that leaves tracking
  always @(posedge clk_det)
    if (!setup)
      $display("loop_top: %0.3f ns quadrant %0d", $realtime, dut.u_front.quadrant);

  always @(posedge dut.slipped)
    $display("loop_top: %0.3f ns slipped", $realtime);

endmodule
