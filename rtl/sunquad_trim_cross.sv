// ============================================================================
// sunquad_trim_cross.sv   Trim code handshake into clk_det
// ============================================================================

`timescale 1ns / 1ps

module sunquad_trim_cross (
  input  logic       clk_logic,
  input  logic       logic_rst_n,
  input  logic       clk_det,
  input  logic       det_rst_n,
  input  logic [7:0] code,
  output logic       busy,
  output logic [7:0] in_force,
  output logic [7:0] trim,
  output logic       loaded
);

  logic [7:0] held;
  logic       request;
  logic       request_sync;
  logic       acknowledge;
  logic       acknowledge_sync;
  logic       idle;

  // --------------------------------------------------------------------------
  // clk_logic side
  // --------------------------------------------------------------------------

  // held stays still from the request toggle until the acknowledge returns,
  // so the clk_det side samples all eight bits of one code.
  assign idle = request == acknowledge_sync;
  assign busy = !idle || code != held;

  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      held     <= 8'd128;
      request  <= 1'b0;
      in_force <= 8'd128;
    end else if (idle) begin
      in_force <= held;
      if (code != held) begin
        held    <= code;
        request <= ~request;
      end
    end
  end

  sunquad_sync #(.WIDTH(1)) u_acknowledge_sync (
    .clk   (clk_logic),
    .rst_n (logic_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_sync)
  );

  // --------------------------------------------------------------------------
  // clk_det side
  // --------------------------------------------------------------------------

  sunquad_sync #(.WIDTH(1)) u_request_sync (
    .clk   (clk_det),
    .rst_n (det_rst_n),
    .in    (request),
    .out   (request_sync)
  );

  // The code changes on the rising edge of clk_det only, the instant at which
  // delay_trim may switch its loads. loaded marks the next detection, which
  // the front end drops because its strobe may carry the switching.
  always_ff @(posedge clk_det or negedge det_rst_n) begin
    if (!det_rst_n) begin
      trim        <= 8'd128;
      acknowledge <= 1'b0;
      loaded      <= 1'b0;
    end else begin
      loaded <= 1'b0;
      if (request_sync != acknowledge) begin
        trim        <= held;
        acknowledge <= request_sync;
        loaded      <= 1'b1;
      end
    end
  end

endmodule
