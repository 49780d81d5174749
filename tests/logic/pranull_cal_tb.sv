// Calibration logic testbench
`timescale 1ns / 1ps

module pranull_cal_tb;

  localparam real PERIOD = 1000.0;
  // half-step shift, in code steps, as the analog sizes it
  localparam real SHIFT = 0.535;
  // rising edges after power-up on which the comparator is still garbage
  localparam int WAKE_EDGES = 5;

  logic       clk = 1'b0;
  logic       en;
  logic       mode = 1'b1;
  logic       hold = 1'b0;
  logic       idle = 1'b0;
  logic       comp = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       done;
  logic       fault;
  logic       analog_en;
  logic       shift_up;
  logic       shift_down;

  int checks = 0;
  int failures = 0;
  int rising_edges = 0;
  int powered_edges = 0;
  int flips = 0;
  real null_code = 0.25;
  realtime en_time = 0;

  pranull_cal dut (
      .clk(clk),
      .en(en),
      .mode(mode),
      .hold(hold),
      .idle(idle),
      .comp(comp),
      .code_in(code_in),
      .code(code),
      .done(done),
      .fault(fault),
      .analog_en(analog_en),
      .shift_up(shift_up),
      .shift_down(shift_down)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Output in code steps, with the half-step shift
  function automatic real seen_output();
    real level;
    level = $itor(code) - null_code;
    if (shift_down) level -= SHIFT;
    if (shift_up) level += SHIFT;
    return level;
  endfunction

  // Model the comparator: decide on the rising edge and hold
  // Powered down it forces its output low, and for a few edges after
  // power-up it reads high whatever the output, so a decision taken too
  // early shows.
  always @(posedge clk) begin
    if (en) rising_edges <= rising_edges + 1;
    if (!analog_en) begin
      comp <= 1'b0;
      powered_edges <= 0;
    end else begin
      powered_edges <= powered_edges + 1;
      if (powered_edges < WAKE_EDGES) comp <= 1'b1;
      else if (flips > 0) begin
        comp  <= !(seen_output() > 0.0);
        flips <= flips - 1;
      end else comp <= (seen_output() > 0.0);
    end
  end

  always @(negedge analog_en) comp <= 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d, done %b, fault %b)", $time, what, code, done, fault);
    end
  endtask

  // Flag unknown outputs on every edge once reset has been asserted
  always @(clk) begin
    if ($time > 100) begin
      if ($isunknown(code) || $isunknown(done) || $isunknown(fault) || $isunknown(analog_en)
          || $isunknown(shift_up) || $isunknown(shift_down)) begin
        failures++;
        $display("FAIL at %0t ns: unknown output code %b done %b fault %b analog_en %b shifts %b%b", $time,
                 code, done, fault, analog_en, shift_up, shift_down);
      end
    end
  end

  // Power-down edges must come on falling clock edges
  realtime falling_time = 0;
  always @(negedge clk) falling_time = $realtime;

  always @(negedge analog_en) begin
    if (en) check(clk == 1'b0 && $realtime - falling_time < 2.0, "analog enable falls only on a falling clock edge");
  end

  // Never both shifts
  always @(shift_up or shift_down) begin
    if ($time > 100) check(!(shift_up && shift_down), "never both shifts at once");
  end

  // Raise en at a given phase after a rising edge
  task automatic start(input bit calibrate, input real phase_ns);
    en   = 1'b0;
    hold = 1'b0;
    idle = 1'b0;
    repeat (3) @(posedge clk);
    check(code == 6'd32 && !done && !fault && !analog_en && !shift_up && !shift_down,
          "reset holds code 32 with every output low");
    mode = calibrate;
    #(phase_ns);
    rising_edges = 0;
    en = 1'b1;
    en_time = $realtime;
    #1;
    check(analog_en, "analog enable follows en at once");
  endtask

  // Expected code after the decision on each bit
  function automatic logic [5:0] expected_after(input int bit_index);
    logic [5:0] trial;
    trial = 6'd32;
    for (int b = 5; b >= bit_index; b--) begin
      if ($itor(trial) - null_code - SHIFT > 0.0) trial[b] = 1'b0;
      if (b > 0) trial[b-1] = 1'b1;
    end
    return trial;
  endfunction

  // Nearest code to the null, the last one below it by more than the shift's complement
  function automatic int nearest();
    for (int k = 63; k >= 0; k--) if ($itor(k) - null_code - SHIFT < 0.0) return k;
    return 0;
  endfunction

  // Run one search and check every falling edge against the schedule
  task automatic calibrate_at(input real null_position, input real phase_ns);
    int bit_index;
    logic [5:0] held;
    null_code = null_position;
    start(1'b1, phase_ns);
    held = 6'd32;
    while (rising_edges < 41) begin
      @(negedge clk);
      #1;
      if (rising_edges >= 10 && rising_edges <= 35 && rising_edges % 5 == 0) begin
        bit_index = 5 - (rising_edges - 10) / 5;
        check(code == expected_after(bit_index),
              $sformatf("null %.2f: code after bit %0d is %0d", null_position, bit_index,
                        expected_after(bit_index)));
        held = code;
      end else begin
        check(code == held, $sformatf("null %.2f: code holds between decisions", null_position));
      end
      check(done == (rising_edges >= 35),
            $sformatf("null %.2f: done at the falling edge after rising edge 35", null_position));
      if (rising_edges >= 2 && rising_edges < 35)
        check(shift_down && !shift_up, "search decides with the output moved down");
      if (rising_edges >= 35 && code != 6'd0 && code != 6'd63)
        check(!shift_down && !shift_up, "no shift after done");
      if (rising_edges == 35)
        check($realtime - en_time <= 35500.0, $sformatf("null %.2f: done within 35.5 us", null_position));
      if (rising_edges < 40) check(!fault, "fault stays low before edge 40");
    end
    check(code == nearest(), $sformatf("null %.2f: search ends on the nearest code %0d", null_position,
                                       nearest()));
  endtask

  // Wait for a number of falling edges and report any code change
  task automatic watch_still(input int edges, output int changes);
    logic [5:0] previous;
    changes = 0;
    repeat (edges) begin
      previous = code;
      @(negedge clk);
      #1;
      if (code != previous) changes++;
    end
  endtask

  // Wait until the code reaches a value, counting falling edges
  task automatic follow(input logic [5:0] goal, input int limit, output int edges);
    edges = 0;
    while (code != goal && edges < limit) begin
      @(negedge clk);
      #1;
      edges++;
    end
  endtask

  // Count falling edges until done rises
  task automatic count_to_done(input int limit, output int edges);
    edges = 0;
    while (!done && edges < limit) begin
      @(negedge clk);
      #1;
      edges++;
    end
  endtask

  int changes;
  int edges;
  logic [5:0] kept;

  initial begin
    en = 1'bx;
    #100;
    en = 1'b0;

    // Search a range of nulls, with en rising in either clock phase
    $display("search: nulls near 0, 63, 31, 32 and others");
    calibrate_at(0.25, 200.0);
    calibrate_at(63.25, 700.0);
    calibrate_at(31.25, 300.0);
    calibrate_at(32.25, 800.0);
    calibrate_at(1.25, 250.0);
    calibrate_at(62.25, 650.0);
    calibrate_at(21.25, 400.0);
    calibrate_at(42.25, 900.0);

    // Round to the nearest code
    $display("rounding: nulls just either side of half a step");
    calibrate_at(20.4, 300.0);
    check(code == 6'd20, "null 20.4 rounds down to 20");
    calibrate_at(20.6, 300.0);
    check(code == 6'd21, "null 20.6 rounds up to 21");
    calibrate_at(20.0, 600.0);
    check(code == 6'd20, "null on a code keeps it");

    // End check at code 0 and code 63
    $display("fault: end check half a step beyond each end");
    calibrate_at(-0.3, 300.0);
    check(code == 6'd0 && !fault, "null 0.3 step below code 0 raises no fault");
    calibrate_at(-0.8, 300.0);
    check(code == 6'd0 && fault, "null 0.8 step below code 0 raises fault at edge 40.5");
    check(!shift_up && !shift_down, "shift off after the end check");
    calibrate_at(63.3, 700.0);
    check(code == 6'd63 && !fault, "null 0.3 step above code 63 raises no fault");
    calibrate_at(63.8, 700.0);
    check(code == 6'd63 && fault, "null 0.8 step above code 63 raises fault at edge 40.5");
    repeat (3) @(negedge clk);
    check(fault, "fault stays high");
    en = 1'b0;
    #1;
    check(!fault, "en low clears fault");

    // Re-zero: still checks, then a move of four codes
    $display("re-zero: still window, then the null moves four codes down");
    calibrate_at(20.2, 300.0);
    idle = 1'b1;
    watch_still(60, changes);
    check(changes == 0, "no code change over 30 still checks");
    check(shift_down || shift_up, "checks run while idle");
    null_code = 16.2;
    follow(6'd16, 80, edges);
    check(code == 6'd16, "re-zero follows the null to code 16");
    // each move takes two checks, two edges before the step and two after it
    check(edges <= 4 * 8 + 2, $sformatf("re-zero moved four codes in %0d falling edges", edges));
    check(edges >= 4 * 8 - 3, $sformatf("re-zero needs two checks per move, took %0d edges", edges));
    watch_still(40, changes);
    check(changes == 0 && code == 6'd16, "code stays at 16 after the move");
    check(!fault, "no fault inside the range");
    null_code = 24.2;
    follow(6'd24, 120, edges);
    check(code == 6'd24, "re-zero follows the null up to code 24");

    // Hysteresis: one wrong check moves nothing
    $display("re-zero: one noisy decision moves nothing");
    null_code = 24.2;
    watch_still(4, changes);
    for (int trial = 0; trial < 8; trial++) begin
      flips = 1;
      watch_still(12, changes);
      check(changes == 0, "one flipped decision moves no code");
    end

    // idle falling in the middle of a check ends it without a code change
    $display("re-zero: idle falls during a check");
    null_code = 30.2;
    // wait for the first check that asks for a step, then drop idle before the next one ends
    for (int wait_edges = 0; wait_edges < 100 && !(dut.phase == dut.DOWN && dut.last_request == dut.STEP_UP); wait_edges++) begin
      @(negedge clk);
      #1;
    end
    #300;
    idle = 1'b0;
    kept = code;
    watch_still(20, changes);
    check(changes == 0 && code == kept, "idle falling ends the check without a code change");
    check(!shift_up && !shift_down, "no shift once idle is low");
    null_code = 24.2;

    // A step asked past each end raises fault and is not made
    $display("re-zero: a step asked past each end");
    calibrate_at(0.2, 300.0);
    check(code == 6'd0 && !fault, "null 0.2 above code 0 calibrates without fault");
    idle = 1'b1;
    null_code = -1.5;
    watch_still(20, changes);
    check(code == 6'd0 && fault, "a step asked below code 0 raises fault and keeps the code");
    calibrate_at(63.0, 300.0);
    check(code == 6'd63 && !fault, "null on code 63 calibrates without fault");
    idle = 1'b1;
    null_code = 64.5;
    watch_still(20, changes);
    check(code == 6'd63 && fault, "a step asked above code 63 raises fault and keeps the code");

    // Hold after done keeps the code
    $display("hold: after done, and en falling while held");
    calibrate_at(37.3, 300.0);
    kept = code;
    #200;
    hold = 1'b1;
    repeat (3) @(negedge clk);
    #1;
    check(!analog_en && !done, "hold lowers the analog enable and done");
    check(!shift_up && !shift_down, "no shift while held");
    repeat (20) @(negedge clk);
    check(code == kept, "held code kept");
    hold = 1'b0;
    count_to_done(20, edges);
    check(done && code == kept, "done rises again with the kept code");
    check(edges >= 11 && edges <= 13, $sformatf("done at edge 10 after hold falls (%0d falling edges)", edges));
    hold = 1'b1;
    repeat (4) @(negedge clk);
    en = 1'b0;
    #1;
    check(code == 6'd32 && !done && !fault && !analog_en, "en falling while held resets");

    // Hold 0.2 us after a decision edge restarts the search
    $display("hold: 0.2 us after a search decision");
    null_code = 11.3;
    start(1'b1, 400.0);
    while (rising_edges < 20) @(posedge clk);
    #200;
    hold = 1'b1;
    repeat (6) @(negedge clk);
    check(!analog_en && !done, "hold during the search powers down");
    hold = 1'b0;
    for (int wait_edges = 0; wait_edges < 100 && !analog_en; wait_edges++) begin
      @(negedge clk);
      #1;
    end
    #1;
    check(code == 6'd32, "search restarts from code 32");
    count_to_done(45, edges);
    check(done && edges >= 35 && edges <= 36, $sformatf("restarted search done at edge 35 (%0d edges)", edges));
    check(code == nearest(), "restarted search ends on the nearest code");

    // Hold between edge 35 and the falling edge after it
    $display("hold: between edge 35 and 35.5");
    for (int trial = 0; trial < 4; trial++) begin
      null_code = 19.3 + 8.0 * trial;
      start(1'b1, 300.0);
      while (rising_edges < 35) @(posedge clk);
      #200;
      hold = 1'b1;
      repeat (5) @(negedge clk);
      hold = 1'b0;
      count_to_done(45, edges);
      check(done && code == nearest(),
            $sformatf("hold at edge 35.2 keeps the nearest code %0d (code %0d)", nearest(), code));
    end

    // Hold during the re-zero drops the check
    $display("hold: during a re-zero check");
    calibrate_at(40.2, 300.0);
    idle = 1'b1;
    null_code = 38.2;
    for (int wait_edges = 0; wait_edges < 100 && !(dut.phase == dut.UP && dut.last_request == dut.STEP_DOWN); wait_edges++) begin
      @(negedge clk);
      #1;
    end
    #100;
    hold = 1'b1;
    kept = code;
    repeat (10) @(negedge clk);
    check(code == kept, "hold drops the check in progress");
    hold = 1'b0;
    for (int wait_edges = 0; wait_edges < 100 && !done; wait_edges++) begin
      @(negedge clk);
      #1;
    end
    follow(6'd38, 60, edges);
    check(code == 6'd38, "re-zero resumes after the hold");
    idle = 1'b0;

    // Apply code_in in mode 0 after the start-up hold
    $display("mode 0: code on pins, no shift, no fault");
    code_in = 6'd17;
    start(1'b0, 300.0);
    idle = 1'b1;
    while (rising_edges < 45) begin
      @(negedge clk);
      #1;
      check(done == (rising_edges >= 10), "mode 0: done at the falling edge after rising edge 10");
      if (rising_edges >= 3) check(code == 6'd17, "mode 0: code follows code_in");
      check(!shift_up && !shift_down && !fault, "mode 0: no shift and no fault");
    end
    code_in = 6'd45;
    @(negedge clk);
    #1;
    check(code == 6'd45, "mode 0: code follows a new code_in");
    hold = 1'b1;
    repeat (3) @(negedge clk);
    #1;
    check(!done && !analog_en, "mode 0: hold powers down");
    hold = 1'b0;
    count_to_done(20, edges);
    check(done && edges >= 11 && edges <= 13, "mode 0: done at edge 10 after hold falls");
    idle = 1'b0;

    // Ignore mode after en has risen
    $display("mode: sampled when en rises");
    null_code = 40.25;
    start(1'b1, 500.0);
    repeat (5) @(negedge clk);
    mode = 1'b0;
    code_in = 6'd3;
    while (rising_edges < 36) begin
      @(negedge clk);
      #1;
    end
    #1;
    check(code == 6'd40 && done, "mode change after en is ignored");

    // Clear at once when en falls mid-search
    $display("reset: en falls during a search");
    null_code = 5.25;
    mode = 1'b1;
    start(1'b1, 600.0);
    while (rising_edges < 22) begin
      @(negedge clk);
      #1;
    end
    #200;
    en = 1'b0;
    #1;
    check(code == 6'd32 && !done && !analog_en && !shift_down, "en low clears the outputs without a clock edge");
    repeat (3) @(posedge clk);
    check(code == 6'd32 && !done, "clock edges leave the reset state alone");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // A run that made no check could not have run; failed checks are left to the figures
    if (checks == 0) $fatal(1, "no check was made");
    $finish;
  end

endmodule
