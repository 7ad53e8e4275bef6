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
  input  logic       strobe_seen,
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
  logic       direct;
  logic [7:0] trim_det;

  // --------------------------------------------------------------------------
  // clk_logic side
  // --------------------------------------------------------------------------

  // held stays still from the request toggle until the acknowledge returns,
  // so the clk_det side samples all eight bits of one code.
  assign idle = request == acknowledge_sync;
  assign busy = code != held || (!direct && !idle);

  // Until the first strobe after reset reaches clk_logic no strobe has passed
  // delay_trim, so the code goes out directly. The first request then hands
  // the same code to clk_det, and the output changes over once it is there.
  always_ff @(posedge clk_logic or negedge logic_rst_n) begin
    if (!logic_rst_n) begin
      held     <= 8'd128;
      request  <= 1'b0;
      in_force <= 8'd128;
      direct   <= 1'b1;
    end else if (direct) begin
      in_force <= held;
      if (!request) begin
        held <= code;
        if (strobe_seen) request <= 1'b1;
      end else if (idle) begin
        direct <= 1'b0;
      end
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

  // The select changes over between two equal codes, neither of which moves
  // at that edge.
  assign trim = direct ? held : trim_det;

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
  // the front end drops because its strobe is the first through new loads.
  always_ff @(posedge clk_det or negedge det_rst_n) begin
    if (!det_rst_n) begin
      trim_det    <= 8'd128;
      acknowledge <= 1'b0;
      loaded      <= 1'b0;
    end else begin
      loaded <= 1'b0;
      if (request_sync != acknowledge) begin
        trim_det    <= held;
        acknowledge <= request_sync;
        loaded      <= 1'b1;
      end
    end
  end

endmodule
