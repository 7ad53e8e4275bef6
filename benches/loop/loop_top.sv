// ============================================================================
// loop_top.sv   Loop bench wrapper of sunquad_ctrl for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Preset codes and start, set by the bench at compile time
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
`ifndef START_CYCLE
  `define START_CYCLE 2
`endif

module loop_top (
  input  logic [3:0]  in_vec,
  output logic [25:0] out_vec
);

  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] FINE   = 4'd2;
  localparam logic [3:0] TRIM   = 4'd3;
  localparam logic [3:0] DECIM  = 4'd6;
  localparam logic [3:0] STATUS = 4'd8;

  localparam logic [15:0] ENABLE         = 16'h0001;
  localparam logic [15:0] MODE_AUTO      = 16'h0000;
  localparam logic [15:0] MODE_MANUAL    = 16'h0004;
  localparam logic [15:0] RESTART        = 16'h0008;
  localparam logic [15:0] ENTRY_TRACKING = 16'h0020;

  // DECIM keeps its reset band check limit (18) and rotational gain (9)
  localparam logic [15:0] DECIM_VALUE = {8'd18, 4'd9, 4'(`DECIM_LOG2)};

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
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;
  logic        preset = 1'b1;
  integer      cycle;

  // The registers are preset on a bench clock of 50 GHz in the first 0.3 ns,
  // so the analog top starts at its preset codes instead of the reset codes
  // and no band step has to settle in the transistor run. Until then the
  // outputs show the preset codes, so the operating point is solved there.
  assign {clk_oscillator, clk_det, bb_i, bb_q} = in_vec;
  assign out_vec = preset ? {5'(`BAND), 8'(`FINE), 8'(`TRIM), 5'b00000}
                          : {band, fine, trim, inj_en, gate_en, locked, ref_lost, cal_fail};
  assign clk_logic = preset ? clk_setup : clk_oscillator;

  sunquad_ctrl dut (.*);

  // --------------------------------------------------------------------------
  // Preset: reset, manual mode at the preset codes, decimation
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
    $display("loop_top: %0.3f ns preset %0d = %0d", $realtime, address, value);
  endtask

  initial begin
    preset    = 1'b1;
    clk_setup = 1'b0;
    rst_n     = 1'b0;
    reg_write = 1'b0;
    reg_addr  = STATUS;
    reg_wdata = '0;
    repeat (2) setup_cycle();
    rst_n = 1'b1;

    // the reset synchroniser releases on the second rising edge
    repeat (3) setup_cycle();
    setup_write(CTRL, MODE_MANUAL | ENABLE);
    setup_write(BAND, 16'(`BAND));
    setup_write(FINE, 16'(`FINE));
    setup_write(TRIM, 16'(`TRIM));
    setup_write(DECIM, DECIM_VALUE);
    repeat (2) setup_cycle();
    reg_addr = STATUS;
    #0.01 preset = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Start entry 2 on the oscillator's clock
  // --------------------------------------------------------------------------

  initial cycle = 0;

  always @(negedge clk_logic) begin
    if (!preset) begin
      cycle <= cycle + 1;
      if (cycle == `START_CYCLE) begin
        reg_addr  <= CTRL;
        reg_wdata <= ENABLE | MODE_AUTO | RESTART | ENTRY_TRACKING;
        reg_write <= 1'b1;
      end else begin
        reg_addr  <= STATUS;
        reg_write <= 1'b0;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Log
  // --------------------------------------------------------------------------

  always @(posedge clk_logic) begin
    if (!preset && reg_write)
      $display("loop_top: %0.3f ns write %0d = %0d", $realtime, reg_addr, reg_wdata);
  end

  always @(band or fine or trim or inj_en or gate_en or locked)
    if (!preset)
      $display("loop_top: %0.3f ns band %0d fine %0d trim %0d inj_en %0d gate_en %0d locked %0d",
               $realtime, band, fine, trim, inj_en, gate_en, locked);

  always @(reg_rdata[11:8])
    if (!preset && reg_addr == STATUS)
      $display("loop_top: %0.3f ns state %0d", $realtime, reg_rdata[11:8]);

endmodule
