`timescale 1ns / 1ps

module selkie_vernier_ctrl_reset_tb;

  localparam int OUTPUTS = 14;
  localparam int CYCLES_AFTER_RELEASE = 8;
  localparam real HALF = 10.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic [2:0]  trim_in = 3'd4;
  logic [62:0] q = {31'h0, 32'hffff_ffff};
  logic        done = 1'b0;

  wire         arm;
  wire  [2:0]  trim;
  wire  [5:0]  code;
  wire         valid;
  wire         underflow;
  wire         overflow;
  wire         late;

  selkie_vernier_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .trim_in(trim_in),
    .q(q),
    .done(done),
    .arm(arm),
    .trim(trim),
    .code(code),
    .valid(valid),
    .underflow(underflow),
    .overflow(overflow),
    .late(late)
  );

  // OUTPUT BITS
  wire [OUTPUTS-1:0] outputs = {arm, trim, code, valid, underflow, overflow, late};
  string names [OUTPUTS] = '{"late", "overflow", "underflow", "valid", "code[0]", "code[1]",
                             "code[2]", "code[3]", "code[4]", "code[5]", "trim[0]", "trim[1]",
                             "trim[2]", "arm"};
  bit [OUTPUTS-1:0] unknown = '0;

  task automatic sample();
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  task automatic half_cycle();
    #(HALF) clk = ~clk;
    if (clk) done = ~done;
    #1 sample();
  endtask

  // RESET, THEN RELEASE
  // The reset is applied with the clock stopped, because it is asynchronous and must not need
  // an edge.
  initial begin
    int failures;
    #3 rst_n = 1'b0;
    #1 sample();
    repeat (8) half_cycle();
    #3.7 rst_n = 1'b1;
    #1 sample();
    repeat (2 * CYCLES_AFTER_RELEASE) half_cycle();

    failures = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        failures++;
        $display("FAIL: %s unknown after reset", names[i]);
      end
    $display("reset_failures = %0d", failures);
    $finish(0);
  end

endmodule
