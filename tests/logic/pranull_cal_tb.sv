// Calibration logic testbench
`timescale 1ns / 1ps

module pranull_cal_tb;

  localparam real PERIOD = 1000.0;

  logic       clk = 1'b0;
  logic       en;
  logic       mode = 1'b1;
  logic       comp = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       done;

  int checks = 0;
  int failures = 0;
  int target = 0;
  int rising_edges = 0;
  realtime en_time = 0;

  pranull_cal dut (
      .clk(clk),
      .en(en),
      .mode(mode),
      .comp(comp),
      .code_in(code_in),
      .code(code),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Model the comparator: decide on the rising edge and hold
  always @(posedge clk) begin
    comp <= (code > target);
    if (en) rising_edges <= rising_edges + 1;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d, done %b)", $time, what, code, done);
    end
  endtask

  // Flag unknown outputs on every edge once reset has been asserted
  always @(clk) begin
    if ($time > 100) begin
      if ($isunknown(code) || $isunknown(done)) begin
        failures++;
        $display("FAIL at %0t ns: unknown output code %b done %b", $time, code, done);
      end
    end
  end

  // Raise en at a given phase after a rising edge
  task automatic start(input bit calibrate, input real phase_ns);
    en = 1'b0;
    repeat (3) @(posedge clk);
    check(code == 6'd32 && done == 1'b0, "reset holds code 32 and done low");
    mode = calibrate;
    #(phase_ns);
    rising_edges = 0;
    en = 1'b1;
    en_time = $realtime;
  endtask

  // Expected code after the decision on each bit
  function automatic logic [5:0] expected_after(input int bit_index);
    logic [5:0] trial;
    trial = 6'd32;
    for (int b = 5; b >= bit_index; b--) begin
      if (trial > target) trial[b] = 1'b0;
      if (b > 0) trial[b-1] = 1'b1;
    end
    return trial;
  endfunction

  // Run one search and check every falling edge against the schedule
  task automatic calibrate_to(input int goal, input real phase_ns);
    int bit_index;
    logic [5:0] held;
    target = goal;
    start(1'b1, phase_ns);
    held = 6'd32;
    while (rising_edges < 40) begin
      @(negedge clk);
      #1;
      if (rising_edges >= 10 && rising_edges <= 35 && rising_edges % 5 == 0) begin
        bit_index = 5 - (rising_edges - 10) / 5;
        check(code == expected_after(bit_index),
              $sformatf("target %0d: code after bit %0d is %0d", goal, bit_index, expected_after(bit_index)));
        held = code;
      end else begin
        check(code == held, $sformatf("target %0d: code holds between decisions", goal));
      end
      check(done == (rising_edges >= 35),
            $sformatf("target %0d: done at the falling edge after rising edge 35", goal));
      if (rising_edges == 35)
        check($realtime - en_time <= 35500.0, $sformatf("target %0d: done within 35.5 us", goal));
    end
    check(code == goal[5:0], $sformatf("target %0d: search ends on the target", goal));
  endtask

  initial begin
    en = 1'bx;
    #100;
    en = 1'b0;

    // Search a range of targets, with en rising in either clock phase
    $display("search: targets 0, 63, 31, 32 and others");
    calibrate_to(0, 200.0);
    calibrate_to(63, 700.0);
    calibrate_to(31, 300.0);
    calibrate_to(32, 800.0);
    calibrate_to(1, 250.0);
    calibrate_to(62, 650.0);
    calibrate_to(21, 400.0);
    calibrate_to(42, 900.0);

    // Apply code_in in mode 0 after the start-up hold
    $display("mode 0: code on pins");
    code_in = 6'd17;
    start(1'b0, 300.0);
    while (rising_edges < 14) begin
      @(negedge clk);
      #1;
      check(done == (rising_edges >= 10), "mode 0: done at the falling edge after rising edge 10");
      if (rising_edges >= 3) check(code == 6'd17, "mode 0: code follows code_in");
    end
    code_in = 6'd45;
    @(negedge clk);
    #1;
    check(code == 6'd45, "mode 0: code follows a new code_in");

    // Ignore mode after en has risen
    $display("mode: sampled when en rises");
    target = 40;
    start(1'b1, 500.0);
    repeat (5) @(negedge clk);
    mode = 1'b0;
    code_in = 6'd3;
    while (rising_edges < 36) @(negedge clk);
    #1;
    check(code == 6'd40 && done, "mode change after en is ignored");

    // Clear at once when en falls mid-search
    $display("reset: en falls during a search");
    target = 5;
    mode = 1'b1;
    start(1'b1, 600.0);
    while (rising_edges < 22) @(negedge clk);
    #200;
    en = 1'b0;
    #1;
    check(code == 6'd32 && done == 1'b0, "en low clears code and done without a clock edge");
    repeat (3) @(posedge clk);
    check(code == 6'd32 && done == 1'b0, "clock edges leave the reset state alone");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    // A run that made no check could not have run; failed checks are left to the figures
    if (checks == 0) $fatal(1, "no check was made");
    $finish;
  end

endmodule
