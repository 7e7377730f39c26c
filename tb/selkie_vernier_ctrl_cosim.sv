// Scalar-port wrapper of selkie_vernier_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// Through a 63-bit q port the code read unknown inside ngspice as soon as some bits of q changed,
// so every port here is one bit, in the order of the bridges in benches/controlled_macro.spice.
module selkie_vernier_ctrl_cosim #(
  parameter int HOLD_OFF = 1
) (
  input  logic clk, rst_n, enable, trim_in2, trim_in1, trim_in0,
  input  logic q63, q62, q61, q60, q59, q58, q57, q56, q55, q54, q53, q52,
    q51, q50, q49, q48, q47, q46, q45, q44, q43, q42, q41, q40,
    q39, q38, q37, q36, q35, q34, q33, q32, q31, q30, q29, q28,
    q27, q26, q25, q24, q23, q22, q21, q20, q19, q18, q17, q16,
    q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4,
    q3, q2, q1,
  input  logic done,
  output logic arm, trim2, trim1, trim0,
  output logic code5, code4, code3, code2, code1, code0,
  output logic valid, underflow, overflow, late
);

  selkie_vernier_ctrl #(.HOLD_OFF(HOLD_OFF)) control (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .trim_in({trim_in2, trim_in1, trim_in0}),
    .q({
      q63, q62, q61, q60, q59, q58, q57, q56, q55, q54, q53, q52,
      q51, q50, q49, q48, q47, q46, q45, q44, q43, q42, q41, q40,
      q39, q38, q37, q36, q35, q34, q33, q32, q31, q30, q29, q28,
      q27, q26, q25, q24, q23, q22, q21, q20, q19, q18, q17, q16,
      q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4,
      q3, q2, q1}),
    .done(done),
    .arm(arm),
    .trim({trim2, trim1, trim0}),
    .code({code5, code4, code3, code2, code1, code0}),
    .valid(valid),
    .underflow(underflow),
    .overflow(overflow),
    .late(late)
  );

endmodule
