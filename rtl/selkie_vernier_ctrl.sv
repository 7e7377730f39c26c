// Conversion control of the Selkie-Vernier macro, with its bubble-correcting encoder.
`timescale 1ns / 1ps
module selkie_vernier_ctrl #(
  parameter int HOLD_OFF = 1024,           // cycles disarmed after reset, for the bias start-up
  parameter int TRIM_SETTLE = 80,          // cycles disarmed after a trim change, for the start bias
  parameter logic [2:0] TRIM_RESET = 3'd4  // typical trim code
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [2:0]  trim_in,
  input  logic [62:0] q,
  input  logic        done,
  output logic        arm,
  output logic [2:0]  trim,
  output logic [5:0]  code,
  output logic        valid,
  output logic        underflow,
  output logic        overflow,
  output logic        late
);

  localparam int HOLD_WIDTH = HOLD_OFF > 0 ? $clog2(HOLD_OFF + 1) : 1;
  localparam int SETTLE_WIDTH = TRIM_SETTLE > 0 ? $clog2(TRIM_SETTLE + 1) : 1;

  logic                    enable_sample;
  logic [2:0]              trim_request;
  logic [HOLD_WIDTH-1:0]   hold_count;
  logic                    hold_over;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic                    arm_request;
  logic [1:0]              arm_history;   // arm at the two launch edges before this one
  logic [62:0]             captured_q;
  logic                    done_now;
  logic                    done_before;
  logic                    armed_through; // captured conversion armed all along, and not the first
  logic [5:0]              encoded;
  logic                    complete;
  logic                    counted;
  logic                    missing;       // the conversion before had no done toggle of its own

  // INPUT SAMPLES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sample <= 1'b0;
      trim_request <= TRIM_RESET;
    end else begin
      enable_sample <= enable;
      trim_request <= trim_in;
    end
  end

  // HOLD-OFF
  assign hold_over = hold_count == HOLD_WIDTH'(HOLD_OFF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hold_count <= '0;
    else if (!hold_over) hold_count <= hold_count + 1'b1;
  end

  // TRIM
  // A new code is taken only at a launch edge with arm already low, so the lines are idle while
  // the start bias moves.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= TRIM_RESET;
      settle_count <= '0;
    end else if (!arm && trim_request != trim) begin
      trim <= trim_request;
      settle_count <= SETTLE_WIDTH'(TRIM_SETTLE);
    end else if (settle_count != '0) begin
      settle_count <= settle_count - 1'b1;
    end
  end

  // ARM
  // arm moves on the falling edge, while the start input is low.
  assign arm_request = hold_over && enable_sample && trim_request == trim && settle_count == '0;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) arm <= 1'b0;
    else arm <= arm_request;
  end

  // CAPTURE
  // The conversion launched at the previous edge is captured at this one. It counts only if arm
  // was high at its own launch, at the launch before it (so it is not the first after arm rises)
  // and at this edge (so arm did not fall under it).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      captured_q <= '0;
      done_now <= 1'b0;
      done_before <= 1'b0;
      arm_history <= '0;
      armed_through <= 1'b0;
    end else begin
      captured_q <= q;
      done_now <= done;
      done_before <= done_now;
      arm_history <= {arm_history[0], arm};
      armed_through <= arm && &arm_history;
    end
  end

  // RESULT
  // A late stop edge can toggle done inside the next window, so the conversion after one without
  // its own toggle is reported late as well, and every counted conversion gives valid or late.
  thermometer_encoder encoder (
    .thermometer(captured_q),
    .count(encoded)
  );

  assign complete = done_now != done_before;
  assign counted = armed_through && complete && !missing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      valid <= 1'b0;
      underflow <= 1'b0;
      overflow <= 1'b0;
      late <= 1'b0;
      missing <= 1'b0;
    end else begin
      valid <= counted;
      late <= armed_through && !counted;
      missing <= armed_through && !complete;
      underflow <= counted && encoded == 6'd0;
      overflow <= counted && encoded == 6'd63;
      if (counted) code <= encoded;
    end
  end

endmodule

// Majority-of-three bubble correction and population count of the 63 arbiter outputs.
module thermometer_encoder (
  input  logic [62:0] thermometer,
  output logic [5:0]  count
);

  logic [64:0]      padded;     // q[-1] = 1 below bit 0, q[63] = 0 above bit 62
  logic [63:0]      corrected;  // bit 63 is a constant 0 that completes the tree
  logic [31:0][1:0] pairs;
  logic [15:0][2:0] fours;
  logic [7:0][3:0]  eights;
  logic [3:0][4:0]  sixteens;
  logic [1:0][5:0]  halves;

  assign padded = {1'b0, thermometer, 1'b1};

  // MAJORITY OF THREE
  for (genvar i = 0; i < 63; i++) begin : majority
    assign corrected[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
                        | (padded[i] & padded[i+2]);
  end
  assign corrected[63] = 1'b0;

  // ADDER TREE
  for (genvar i = 0; i < 32; i++) begin : pair_sums
    assign pairs[i] = corrected[2*i] + corrected[2*i+1];
  end
  for (genvar i = 0; i < 16; i++) begin : four_sums
    assign fours[i] = pairs[2*i] + pairs[2*i+1];
  end
  for (genvar i = 0; i < 8; i++) begin : eight_sums
    assign eights[i] = fours[2*i] + fours[2*i+1];
  end
  for (genvar i = 0; i < 4; i++) begin : sixteen_sums
    assign sixteens[i] = eights[2*i] + eights[2*i+1];
  end
  for (genvar i = 0; i < 2; i++) begin : half_sums
    assign halves[i] = sixteens[2*i] + sixteens[2*i+1];
  end

  // at most 63, since bit 63 is 0
  assign count = halves[0] + halves[1];

endmodule
