`timescale 1ps / 1fs

module selkie_vernier_ctrl_tb;

  localparam int  HOLD_OFF = 1024;
  localparam int  TRIM_SETTLE = 80;
  localparam int  STAGES = 63;
  localparam int  LAUNCHES = 2400;        // room in the schedule
  localparam int  EVENTS = 64;
  localparam int  LATENCY = 2;            // launch edge to the edge that shows its result
  localparam real PERIOD = 20000.0;       // 50 MHz launch clock, in ps
  localparam real HALF = 10000.0;
  localparam real FIRST_LAUNCH = 10000.0;
  localparam real BUBBLE_SWITCH = 100.0;  // after a capture edge, before arbiter 1 can move
  localparam real TIE_GAP = 2.0;          // least distance of an interval from a code transition

  localparam int ENABLE = 0;
  localparam int TRIM_IN = 1;
  localparam int RESET = 2;

  // MODEL AND CONTROL
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b1;
  logic [2:0]  trim_in = 3'd4;
  logic        stop = 1'b0;
  logic [62:0] bubbles = '0;
  logic [62:0] q_model;
  logic [62:0] q_seen;
  logic        done;

  wire         arm;
  wire  [2:0]  trim;
  wire  [5:0]  code;
  wire         valid;
  wire         underflow;
  wire         overflow;
  wire         late;

  selkie_vernier_model model (
    .start(clk),
    .stop(stop),
    .arm(arm),
    .trim(trim),
    .q(q_model),
    .done(done)
  );

  // isolated bubbles are flipped between the arbiters and the control
  assign q_seen = q_model ^ bubbles;

  selkie_vernier_ctrl #(
    .HOLD_OFF(HOLD_OFF),
    .TRIM_SETTLE(TRIM_SETTLE)
  ) dut (
    .clk(clk),
    .rst_n(rst_n),
    .enable(enable),
    .trim_in(trim_in),
    .q(q_seen),
    .done(done),
    .arm(arm),
    .trim(trim),
    .code(code),
    .valid(valid),
    .underflow(underflow),
    .overflow(overflow),
    .late(late)
  );

  always #(HALF) clk = ~clk;

  // SCHEDULE
  bit          has_stop [0:LAUNCHES-1];
  real         interval [0:LAUNCHES-1];  // stop edge after its own launch edge
  logic [62:0] flips [0:LAUNCHES-1];
  real         event_time [0:EVENTS-1];
  int          event_kind [0:EVENTS-1];
  int          event_value [0:EVENTS-1];
  int          launches = 0;
  int          events = 0;
  int          trim_plan = 4;
  int          seed = 1;

  // TRANSFER FROM THE MODEL'S OWN DELAYS
  // Arbiter K reads 1 when the interval exceeds threshold[trim][K].
  real threshold [0:7][1:STAGES];
  real ordered [0:7][1:STAGES];
  real done_path;                        // stop pin to the done toggle
  real stop_line_time;                   // stop line input to its last tap

  function automatic real launch_time(input int index);
    return FIRST_LAUNCH + index * PERIOD;
  endfunction

  task automatic derive_transfer();
    real scale, start_tap, stop_tap, swap;
    for (int setting = 0; setting < 8; setting++) begin
      scale = (model.START_UNITS + model.trim_code) / (model.START_UNITS + setting);
      start_tap = model.start_delay[0];
      stop_tap = model.stop_delay[0];
      for (int k = 1; k <= STAGES; k++) begin
        start_tap += model.start_delay[k] * scale;
        stop_tap += model.stop_delay[k];
        threshold[setting][k] = model.offset[k] + start_tap - stop_tap;
        ordered[setting][k] = threshold[setting][k];
      end
      for (int i = 2; i <= STAGES; i++)
        for (int j = i; j > 1 && ordered[setting][j-1] > ordered[setting][j]; j--) begin
          swap = ordered[setting][j];
          ordered[setting][j] = ordered[setting][j-1];
          ordered[setting][j-1] = swap;
        end
    end
    stop_line_time = 0.0;
    for (int k = 1; k <= STAGES; k++) stop_line_time += model.stop_delay[k];
    done_path = model.stop_delay[0] + stop_line_time + model.done_delay;
  endtask

  function automatic int ideal_code(input real t, input int setting);
    int count = 0;
    for (int k = 1; k <= STAGES; k++) if (t > threshold[setting][k]) count++;
    return count;
  endfunction

  function automatic real lsb(input int setting);
    return (ordered[setting][STAGES] - ordered[setting][1]) / (STAGES - 1);
  endfunction

  function automatic real full_scale(input int setting);
    return ordered[setting][STAGES];
  endfunction

  // middle of the interval range that gives the code
  function automatic real code_interval(input int target, input int setting);
    if (target == 0) return ordered[setting][1] - 0.5 * lsb(setting);
    if (target == STAGES) return ordered[setting][STAGES] + 0.5 * lsb(setting);
    return 0.5 * (ordered[setting][target] + ordered[setting][target+1]);
  endfunction

  // Moves an interval off any code transition, because the model and the bench may round a tie
  // differently.
  function automatic real clear_of_ties(input real t, input int setting);
    for (int pass = 0; pass < 4; pass++)
      for (int k = 1; k <= STAGES; k++)
        if (t > threshold[setting][k] - TIE_GAP && t < threshold[setting][k] + TIE_GAP)
          t = threshold[setting][k] + 2.0 * TIE_GAP;
    return t;
  endfunction

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // one interval in four reaches past full scale, up to three times it
  function automatic real random_interval(input int setting);
    real top;
    top = draw(4) == 0 ? 3.0 * full_scale(setting) : full_scale(setting) + 100.0;
    return clear_of_ties(-300.0 + (top + 300.0) * draw(100000) / 100000.0, setting);
  endfunction

  // SCHEDULE BUILDERS
  task automatic convert(input real t, input logic [62:0] mask);
    has_stop[launches] = 1'b1;
    interval[launches] = t;
    flips[launches] = mask;
    launches++;
  endtask

  task automatic convert_code(input int target);
    convert(code_interval(target, trim_plan), '0);
  endtask

  task automatic convert_random(input int count);
    for (int i = 0; i < count; i++) convert(random_interval(trim_plan), '0);
  endtask

  task automatic no_stop();
    has_stop[launches] = 1'b0;
    interval[launches] = 0.0;
    flips[launches] = '0;
    launches++;
  endtask

  // a control input change at an offset after the next launch to be scheduled
  task automatic change(input int kind, input int value, input real offset);
    event_time[events] = launch_time(launches) + offset;
    event_kind[events] = kind;
    event_value[events] = value;
    events++;
    if (kind == TRIM_IN) trim_plan = value;
  endtask

  // Flips bits with two equal neighbours on each side (q[-1] = 1, q[63] = 0), at least three
  // apart, so that a majority of three removes every one and leaves the transition in place.
  function automatic logic [62:0] isolated_flips(input int target, input int count);
    logic [62:0] mask;
    int chosen [0:1];
    int bit_index, found;
    bit clear;
    mask = '0;
    found = 0;
    for (int attempt = 0; attempt < 200 && found < count; attempt++) begin
      bit_index = draw(STAGES);
      clear = bit_index <= target - 3 || bit_index >= target + 2;
      for (int i = 0; i < found; i++)
        if (bit_index > chosen[i] - 3 && bit_index < chosen[i] + 3) clear = 1'b0;
      if (clear) begin
        chosen[found] = bit_index;
        mask[bit_index] = 1'b1;
        found++;
      end
    end
    return mask;
  endfunction

  task automatic convert_bubbled(input int target, input int count);
    convert(code_interval(target, trim_plan), isolated_flips(target, count));
  endtask

  task automatic build_schedule();
    // hold-off, with a trim change that is taken while disarmed
    change(RESET, 1, PERIOD + 3700.0);
    for (int i = 0; i < 300; i++) convert_code(32);
    change(TRIM_IN, 6, 8100.0);
    convert_random(300);
    change(TRIM_IN, 4, 12900.0);
    convert_random(HOLD_OFF + 30 - launches);

    // every code both ways, the range ends and beyond
    for (int c = 0; c <= STAGES; c++) convert_code(c);
    for (int c = STAGES; c >= 0; c--) convert_code(c);
    convert(-300.0, '0);
    convert(-100.0, '0);
    convert(clear_of_ties(0.0, trim_plan), '0);
    convert(clear_of_ties(full_scale(trim_plan) + 50.0, trim_plan), '0);
    convert(clear_of_ties(3.0 * full_scale(trim_plan), trim_plan), '0);
    convert_random(64);

    // bubbles, including both ends of the code
    convert(code_interval(STAGES, trim_plan), 63'h1);
    convert(code_interval(0, trim_plan), 63'h1 << 62);
    convert(code_interval(3, trim_plan), 63'h1);
    convert(code_interval(60, trim_plan), 63'h1 << 62);
    for (int i = 0; i < 16; i++) convert_bubbled(draw(STAGES + 1), 1);
    for (int i = 0; i < 16; i++) convert_bubbled(draw(STAGES + 1), 2);

    // missing stop edge, then the discarded conversion after it
    convert_code(20);
    no_stop();
    convert_code(21);
    convert_code(22);

    // stop edge past the window, with done toggling after the capture
    convert(14000.0, '0);
    no_stop();
    convert_code(23);
    convert_code(24);

    // two missing stop edges
    no_stop();
    no_stop();
    convert_code(25);
    convert_code(26);

    // The late toggle and the next conversion's own toggle fall in one window, which the
    // late flag after a conversion without its own toggle must cover.
    convert(14000.0, '0);
    convert(clear_of_ties(4500.0, trim_plan), '0);
    convert_code(27);

    // stop before start
    convert(-300.0, '0);
    convert(clear_of_ties(3.0 * full_scale(trim_plan), trim_plan), '0);
    convert_random(4);

    // enable at odd times
    change(ENABLE, 0, 3700.0);
    convert_random(1);
    change(ENABLE, 1, 5100.0);
    convert_random(6);
    change(ENABLE, 0, 13300.0);
    convert_random(4);
    change(ENABLE, 1, 17900.0);
    convert_random(6);
    change(ENABLE, 0, 2500.0);
    change(ENABLE, 1, 8500.0);
    convert_random(4);
    change(ENABLE, 0, 6100.0);
    convert_random(5);
    change(ENABLE, 1, 11700.0);
    convert_random(1);
    change(ENABLE, 0, 9900.0);
    convert_random(6);
    change(ENABLE, 1, 4400.0);
    convert_random(2);
    change(ENABLE, 0, 4400.0);
    convert_random(6);
    change(ENABLE, 1, 15000.0);
    convert_random(3);
    change(ENABLE, 0, 15000.0);
    convert_random(6);
    change(ENABLE, 1, 1000.0);
    convert_random(10);

    // trim while converting, during the settling time, while disarmed, and short pulses
    change(TRIM_IN, 6, 7300.0);
    convert_random(TRIM_SETTLE + 48);
    change(TRIM_IN, 1, 15900.0);
    convert_random(5);
    change(TRIM_IN, 7, 2200.0);
    convert_random(TRIM_SETTLE + 48);
    change(ENABLE, 0, 9000.0);
    convert_random(3);
    change(TRIM_IN, 0, 12000.0);
    convert_random(10);
    change(ENABLE, 1, 3000.0);
    convert_random(TRIM_SETTLE + 28);
    change(TRIM_IN, 5, 15000.0);
    convert_random(1);
    change(TRIM_IN, 0, 5000.0);
    convert_random(TRIM_SETTLE + 18);
    change(TRIM_IN, 3, 2100.0);
    change(TRIM_IN, 0, 6600.0);
    convert_random(10);
    change(TRIM_IN, 4, 500.0);
    convert_random(TRIM_SETTLE + 13);
    for (int c = 0; c <= STAGES; c += 9) convert_code(c);
    convert_random(LATENCY + 2);
  endtask

  // DRIVERS
  initial begin : stop_driver
    #1;
    wait (launches > 0);
    for (int m = 0; m < launches; m++)
      if (has_stop[m]) begin
        #(launch_time(m) + interval[m] - $realtime) stop = 1'b1;
        #(HALF) stop = 1'b0;
      end
  end

  initial begin : bubble_driver
    #1;
    wait (launches > 0);
    for (int m = 0; m < launches; m++) begin
      #(launch_time(m) + BUBBLE_SWITCH - $realtime) bubbles = flips[m];
    end
  end

  initial begin : control_driver
    #1;
    wait (launches > 0);
    for (int i = 0; i < events; i++) begin
      #(event_time[i] - $realtime);
      case (event_kind[i])
        ENABLE: enable = event_value[i][0];
        TRIM_IN: trim_in = event_value[i][2:0];
        RESET: rst_n = event_value[i][0];
        default: ;
      endcase
    end
  end

  // RECORDS
  logic arm_at_launch [0:LAUNCHES];
  int   trim_in_at_launch [0:LAUNCHES];
  int   trim_age_at_launch [0:LAUNCHES];
  logic [2:0] trim_during [0:LAUNCHES];
  bit   expected_missing [0:LAUNCHES];  // armed, and no done toggle of its own
  int   launch = 0;                  // launch edges so far
  int   edges_since_release = 0;
  int   trim_age = 1000000;          // launch edges since trim last moved
  int   trim_in_age = 1000000;
  logic [1:0] enable_history = '0;
  real  last_fall = -1.0;
  bit   started = 1'b0;

  always @(posedge clk) begin
    arm_at_launch[launch] = arm;
    trim_in_at_launch[launch] = trim_in;
    trim_age_at_launch[launch] = trim_age;
    launch++;
    if (rst_n) edges_since_release++;
    trim_age++;
    trim_in_age++;
    enable_history = {enable_history[0], enable};
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (launch > 0) trim_during[launch - 1] = trim;
  end

  // CHECKS
  int failures = 0;
  int checked = 0;
  int valid_count = 0;
  int late_count = 0;
  int bubbled_count = 0;
  int code_seen [0:STAGES];

  task automatic fail(input string text);
    failures++;
    $display("FAIL %0.3f ns: %s", $realtime / 1000.0, text);
  endtask

  // trim moves only while disarmed
  always @(trim) begin
    if (started && rst_n) begin
      if (arm !== 1'b0) fail($sformatf("trim moved to %0d while armed", trim));
      trim_age = 0;
    end
  end

  always @(trim_in) trim_in_age = 0;

  // arm moves only on the falling clock edge, and rises only after the trim has settled
  always @(arm) begin
    if (started && rst_n) begin
      if (clk !== 1'b0 || $realtime != last_fall) fail("arm moved away from a falling clock edge");
      if (arm === 1'b1 && trim_age < TRIM_SETTLE)
        fail($sformatf("arm rose %0d cycles after a trim change", trim_age));
    end
  end

  // Toggles of done between the launch and the capture of conversion m, from its own stop edge
  // and a late one before it. Edges of conversions that were not armed throughout reach only
  // windows that are never counted.
  function automatic int window_toggles(input int m);
    int toggles = 0;
    real toggle;
    for (int j = m - 1; j <= m; j++)
      if (j >= 0 && has_stop[j] && arm_at_launch[j] === 1'b1 && arm_at_launch[j+1] === 1'b1
          && stop_line_time < HALF) begin
        toggle = launch_time(j) + interval[j] + done_path;
        if (toggle > launch_time(m) && toggle < launch_time(m + 1)) toggles++;
      end
    return toggles;
  endfunction

  task automatic check_conversion(input int m);
    bit armed, complete, expect_valid, expect_late;
    int expect_code;
    armed = arm_at_launch[m-1] === 1'b1 && arm_at_launch[m] === 1'b1
            && arm_at_launch[m+1] === 1'b1;
    complete = window_toggles(m) % 2 == 1;
    expect_valid = armed && complete && !expected_missing[m-1];
    expect_late = armed && !expect_valid;
    expected_missing[m] = armed && !complete;
    expect_code = ideal_code(interval[m], trim_in_at_launch[m]);
    checked++;

    if (valid !== expect_valid)
      fail($sformatf("launch %0d: valid %b, expected %b", m, valid, expect_valid));
    if (late !== expect_late)
      fail($sformatf("launch %0d: late %b, expected %b", m, late, expect_late));
    if (underflow !== (expect_valid && expect_code == 0))
      fail($sformatf("launch %0d: underflow %b, expected code %0d", m, underflow, expect_code));
    if (overflow !== (expect_valid && expect_code == STAGES))
      fail($sformatf("launch %0d: overflow %b, expected code %0d", m, overflow, expect_code));
    if (expect_valid) begin
      valid_count++;
      if (flips[m] != '0) bubbled_count++;
      if (trim_in_at_launch[m] == 4) code_seen[expect_code]++;
      if (code !== 6'(expect_code))
        fail($sformatf("launch %0d: code %0d, expected %0d (interval %0.1f ps, trim %0d)",
                       m, code, expect_code, interval[m], trim_in_at_launch[m]));
      if (trim_during[m] !== 3'(trim_in_at_launch[m]))
        fail($sformatf("launch %0d: trim %0d, expected %0d", m, trim_during[m],
                       trim_in_at_launch[m]));
      if (trim_age_at_launch[m] < TRIM_SETTLE)
        fail($sformatf("launch %0d: valid %0d cycles after a trim change", m,
                       trim_age_at_launch[m]));
    end
    if (expect_late) late_count++;
  endtask

  task automatic check_sequencing();
    bit settled;
    if (arm === 1'b1 && edges_since_release < HOLD_OFF)
      fail($sformatf("arm high %0d cycles after reset", edges_since_release));
    if (arm !== 1'b0 && enable_history == 2'b00)
      fail("arm high with enable low for two cycles");
    settled = edges_since_release > HOLD_OFF && trim_in_age >= 3 && trim === trim_in
              && trim_age > TRIM_SETTLE;
    if (arm !== 1'b1 && enable_history == 2'b11 && settled)
      fail("arm low with enable high and the trim settled");
    if (trim_in_age >= 3 && trim !== trim_in)
      fail($sformatf("trim %0d three cycles after trim_in moved to %0d", trim, trim_in));
  endtask

  always @(negedge clk) begin
    if (started) begin
      #1;
      check_sequencing();
      if (launch - 1 - LATENCY >= 1) check_conversion(launch - 1 - LATENCY);
    end
  end

  // RUN
  initial begin
    int uncovered;
    for (int c = 0; c <= STAGES; c++) code_seen[c] = 0;
    #1;
    derive_transfer();
    build_schedule();
    if (launches > LAUNCHES) $fatal(1, "schedule longer than %0d launches", LAUNCHES);
    for (int m = 1; m < launches; m++)
      if (has_stop[m - 1] && has_stop[m]
          && launch_time(m) + interval[m] <= launch_time(m - 1) + interval[m - 1] + HALF)
        $fatal(1, "stop pulses of launches %0d and %0d overlap", m - 1, m);
    rst_n = 1'b0;
    started = 1'b1;

    wait (launch >= launches);
    @(posedge clk);
    #(HALF + 10.0);

    uncovered = 0;
    for (int c = 0; c <= STAGES; c++) if (code_seen[c] == 0) uncovered++;
    if (uncovered > 0) fail($sformatf("%0d codes never checked at the typical trim code", uncovered));
    if (late_count < 4) fail($sformatf("only %0d late conversions checked", late_count));
    if (bubbled_count < 30) fail($sformatf("only %0d bubbled conversions checked", bubbled_count));
    $display("checked %0d launches: %0d valid, %0d late, %0d with bubbles", checked, valid_count,
             late_count, bubbled_count);
    $display("bench_failures = %0d", failures);
    $finish(0);
  end

endmodule
