// The model under the control logic, at the agreement bench's eight intervals.
`timescale 1ps / 1fs

module agreement_tb #(
  parameter PARAMETER_FILE = "",
  parameter int HOLD_OFF = 1
);

  localparam real PERIOD = 20000.0;
  localparam real HALF = 10000.0;
  localparam real LAUNCH = 2000.0;
  localparam real RESET_START = 200.0;
  localparam real RESET_RELEASE = 1000.0;
  localparam int CONVERSIONS = 8;

  logic clk = 1'b0;
  logic stop = 1'b0;
  logic rst_n = 1'b1;
  logic arm;
  logic [2:0] trim;
  logic [62:0] q;
  logic done;
  logic [5:0] code;
  logic valid, underflow, overflow, late;

  selkie_vernier_model #(.PARAMETERS(PARAMETER_FILE)) macro (
    .start(clk), .stop(stop), .arm(arm), .trim(trim), .q(q), .done(done));

  selkie_vernier_ctrl #(.HOLD_OFF(HOLD_OFF)) control (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .trim_in(3'd4), .q(q), .done(done),
    .arm(arm), .trim(trim), .code(code), .valid(valid), .underflow(underflow),
    .overflow(overflow), .late(late));

  // INTERVALS IN PS
  // period 0 is disarmed and period 1 discarded, as in the transistor deck
  real interval [0:CONVERSIONS+1];

  initial begin
    real given;
    interval[0] = 500.0;
    interval[1] = 500.0;
    for (int n = 1; n <= CONVERSIONS; n++) begin
      if (!$value$plusargs($sformatf("interval%0d=%%f", n), given)) $fatal(1, "no +interval%0d", n);
      interval[n+1] = given;
    end
  end

  // CLOCK, RESET AND STOP
  // a pulse, as in the transistor deck
  initial begin
    #(RESET_START) rst_n = 1'b0;
    #(RESET_RELEASE - RESET_START) rst_n = 1'b1;
  end

  initial begin
    #(LAUNCH);
    forever begin
      clk = 1'b1;
      #(HALF) clk = 1'b0;
      #(PERIOD - HALF);
    end
  end

  initial begin
    for (int n = 0; n <= CONVERSIONS + 1; n++) begin
      #(LAUNCH + n * PERIOD + interval[n] - $realtime) stop = 1'b1;
      #(HALF) stop = 1'b0;
    end
  end

  // RESULTS
  // read 2 ns after the edge that follows the capture, as the transistor deck reads them
  initial begin
    for (int n = 1; n <= CONVERSIONS; n++) begin
      #(LAUNCH + (n + 3) * PERIOD + 2000.0 - $realtime);
      $display("logic a%0d %0d %0d %0d", n, code, valid, late);
    end
    $finish;
  end

endmodule
