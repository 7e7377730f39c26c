// The model over evenly spaced intervals, one conversion each, writing the captured code of each.
`timescale 1ps / 1fs

// The parameter file comes in as a macro, because Icarus cannot pass a string parameter of this
// module on to the model's.
`ifndef PARAMETERS
`define PARAMETERS ""
`endif

module sweep_tb;

  localparam real PERIOD = 20000.0;
  localparam real HALF = 10000.0;
  localparam real ARM_RISE = 1000.0;
  localparam real LAUNCH = 2000.0;

  logic start = 1'b0;
  logic stop = 1'b0;
  logic arm = 1'b0;
  logic [2:0] trim;
  logic [62:0] q;
  logic done;

  selkie_vernier_model #(.PARAMETERS(`PARAMETERS)) macro (
    .start(start), .stop(stop), .arm(arm), .trim(trim), .q(q), .done(done));

  // SWEEP SETTINGS
  real first, step;
  int count, trim_code, sweep;
  string path;

  initial begin
    if (!$value$plusargs("first=%f", first)) $fatal(1, "no +first (ps)");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "no +step (ps)");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count");
    if (!$value$plusargs("sweep=%s", path)) $fatal(1, "no +sweep (output file)");
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 4;
    if (step <= 0.0 || count < 2) $fatal(1, "step and count must be positive");
    trim = trim_code[2:0];
    sweep = $fopen(path, "w");
    if (sweep == 0) $fatal(1, "cannot write %s", path);
  end

  // conversion 0 follows arm and is discarded, as the control logic does
  function automatic real interval(input int n);
    return (n == 0) ? first : first + (n - 1) * step;
  endfunction

  // ARM, LAUNCH CLOCK AND STOP
  // arm rises while both inputs are low
  initial #(ARM_RISE) arm = 1'b1;

  initial begin
    #(LAUNCH);
    forever begin
      start = 1'b1;
      #(HALF) start = 1'b0;
      #(PERIOD - HALF);
    end
  end

  initial begin
    #1;
    for (int n = 0; n <= count; n++) begin
      #(LAUNCH + n * PERIOD + interval(n) - $realtime) stop = 1'b1;
      #(HALF) stop = 1'b0;
    end
  end

  // CAPTURE
  // q and done are read 1 ps before the next launch edge. A conversion whose done has not toggled
  // has no valid code, so the sweep stops there without its end record.
  initial begin
    logic done_before;
    done_before = 1'b0;
    #1;
    for (int n = 0; n <= count; n++) begin
      #(LAUNCH + (n + 1) * PERIOD - 1.0 - $realtime);
      if (done === done_before || $isunknown(q))
        $fatal(1, "conversion at %.4f ps is incomplete (done %b, q %b)", interval(n), done, q);
      done_before = done;
      if (n > 0) $fdisplay(sweep, "%.4f %0d", interval(n), $countones(q));
    end
    $fdisplay(sweep, "end %0d", count);
    $fclose(sweep);
    $finish;
  end

endmodule
