// Real-number model of the Selkie-Vernier macro, with one delay per stage and one offset per arbiter.
`timescale 1ps / 1fs

// PARAMETERS names the file that the characterisation writes, or is empty for nominal delays. It is
// untyped, because Icarus 13 cannot hand a string parameter down from a module that has one.
module selkie_vernier_model #(
  parameter PARAMETERS = ""
) (
  input  wire        start,
  input  wire        stop,
  input  wire        arm,
  input  wire  [2:0] trim,
  output logic [62:0] q,
  output logic       done
);

  localparam int STAGES = 63;
  localparam real START_UNITS = 49.0;  // start line current at trim code 0 in mirror units, with the supply resistor as eight

  // DELAYS AND OFFSETS IN PS
  real start_delay [0:STAGES];  // 0: pin to line input, K: tap K-1 to tap K
  real stop_delay [0:STAGES];
  real offset [1:STAGES];       // arbiter K reads 1 when its stop tap lags its start tap by more
  real done_delay;
  int  trim_code;
  real start_sum [0:STAGES];    // line input to start tap K

  // PARAMETER FILE
  initial begin : load
    int handle, index, fields;
    reg [8*16-1:0] name;
    real value;

    // nominal: extracted array at tt_027C_1v80, typical trim code
    trim_code = 4;
    start_delay[0] = 108.9;
    stop_delay[0] = 109.2;
    start_delay[1] = 385.9;
    stop_delay[1] = 361.2;
    for (int k = 2; k <= STAGES; k++) begin
      start_delay[k] = 137.2;
      stop_delay[k] = 113.2;
    end
    for (int k = 1; k <= STAGES; k++) offset[k] = 0.0;
    done_delay = 284.0;

    if (PARAMETERS != "") begin
      handle = $fopen(PARAMETERS, "r");
      if (handle == 0) $fatal(1, "cannot open %s", PARAMETERS);
      while (!$feof(handle)) begin
        fields = $fscanf(handle, "%s %d %f\n", name, index, value);
        if (fields == 3) begin
          if (name == "trim_code") trim_code = int'(value);
          else if (name == "start" && index >= 0 && index <= STAGES) start_delay[index] = value;
          else if (name == "stop" && index >= 0 && index <= STAGES) stop_delay[index] = value;
          else if (name == "offset" && index >= 1 && index <= STAGES) offset[index] = value;
          else if (name == "done") done_delay = value;
          else $fatal(1, "%s: unknown entry %0s %0d", PARAMETERS, name, index);
        end else if (fields > 0) begin
          $fatal(1, "%s: unreadable line", PARAMETERS);
        end
      end
      $fclose(handle);
    end

    start_sum[0] = 0.0;
    for (int k = 1; k <= STAGES; k++) begin
      start_sum[k] = start_sum[k-1] + start_delay[k];
      if (-offset[k] >= start_sum[k]) $fatal(1, "arbiter %0d offset %.1f ps reaches past its start tap", k, offset[k]);
    end
  end

  // CONDITIONERS
  // Each line input is its pin AND arm, delayed by the conditioner.
  logic start_line = 1'b0;
  logic stop_line = 1'b0;

  always @(start or arm) start_line <= #(start_delay[0]) (start === 1'b1 && arm === 1'b1);
  always @(stop or arm) stop_line <= #(stop_delay[0]) (stop === 1'b1 && arm === 1'b1);

  // START LINE
  // Released by its own input, precharged once both inputs are low. The last two release and
  // reset times are kept, because an arbiter with a positive offset looks back in time.
  real released [0:1];
  real precharged [0:1];
  logic start_running = 1'b0;

  initial begin
    released[0] = -1.0e12;
    released[1] = -1.0e12;
    precharged[0] = -1.0e12;
    precharged[1] = -1.0e12;
  end

  always @(posedge start_line) begin
    if (!start_running) begin
      released[1] = released[0];
      precharged[1] = precharged[0];
      released[0] = $realtime;
      precharged[0] = 1.0e12;
      start_running = 1'b1;
    end
  end

  always @(start_line or stop_line) begin
    if (start_running && !start_line && !stop_line) begin
      precharged[0] = $realtime;
      start_running = 1'b0;
    end
  end

  function automatic real trim_scale(input logic [2:0] code);
    if ($isunknown(code)) return 1.0;
    return (START_UNITS + trim_code) / (START_UNITS + code);
  endfunction

  // start tap K is set at time t in a cycle that released the line before t and precharged it after
  function automatic logic start_tap_set(input int k, input real t);
    real tap;
    tap = start_sum[k] * trim_scale(trim);
    for (int cycle = 0; cycle < 2; cycle++)
      if (released[cycle] + tap <= t && t < precharged[cycle]) return 1'b1;
    return 1'b0;
  endfunction

  // STOP LINE AND ARBITERS
  // A stop edge walks the line tap by tap and is lost when the line is reset under it.
  int stop_resets = 0;

  always @(negedge stop_line) stop_resets++;

  initial begin
    q = '0;
    done = 1'b0;
  end

  // An arbiter with a negative offset reads its start tap slightly ahead of its stop tap. The
  // release that decides it lies a whole start tap delay back, so it is already known, and the
  // stop line keeps its own timing.
  task automatic walk_stop_line();
    int resets;
    resets = stop_resets;
    for (int k = 1; k <= STAGES; k++) begin
      #(stop_delay[k]);
      if (stop_resets != resets) return;
      q[k-1] = start_tap_set(k, $realtime - offset[k]);
    end
    #(done_delay) done = !done;
  endtask

  always @(posedge stop_line) begin
    fork
      walk_stop_line();
    join_none
  end

endmodule
