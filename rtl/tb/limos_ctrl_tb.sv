// Self-checking testbench of limos_ctrl, with a reset test that counts unknown outputs.
`timescale 1ns / 1ps

module limos_ctrl_tb;

  localparam real PERIOD = 50.0;  // 20 MHz
  localparam real NEVER  = 1.0e4; // crossing beyond both full scales

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       range;
  logic       cmp;
  logic       rst_ramp;
  logic       range_q;
  logic [9:0] code;
  logic       done;
  logic       ovf;
  logic       udf;

  int failures       = 0;
  int last_reset     = 0;  // reset clocks from the last START clock to its release
  int reset_unknowns = 0;
  int checks         = 0;
  bit armed          = 1'b0;  // set once the reset test has started

  limos_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  task automatic check(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s (code %0d ovf %b udf %b done %b rst_ramp %b range_q %b)",
               $time, what, code, ovf, udf, done, rst_ramp, range_q);
    end
  endtask

  task automatic count_unknowns(input string when);
    logic [14:0] outputs;
    outputs = {udf, ovf, done, code, range_q, rst_ramp};
    for (int index = 0; index < 15; index++)
      if ($isunknown(outputs[index])) begin
        reset_unknowns++;
        $display("UNKNOWN at %0t ns: output bit %0d %s", $time, index, when);
      end
  endtask

  // MONITORS
  always @(range_q)
    if (armed && rst_n === 1'b1)
      check("range_q changes only while the ramp is in reset", rst_ramp === 1'b1);

  always @(code)
    if (armed && range_q === 1'b1)
      check("fast codes keep bits 9 and 8 at zero", code[9:8] === 2'b00);

  always @(posedge clk)
    if (armed) begin
      #1;
      count_unknowns("while clocked");
    end

  // CONVERSION
  // A START that brings a new range holds the ramp in reset for HOLD more clocks
  localparam int HOLD = 32;

  // Reset clocks from the START clock to the release (or to the underflow), as the latched range asks
  function automatic int reset_clocks_for(input logic fast);
    return fast === range_q ? 1 : 1 + HOLD;
  endfunction

  // The comparator rises `crossing` clocks after the clock edge that releases the ramp.
  // It is scheduled from the falling edge before START, so crossing >= -1.5. With high_until >= 0
  // it is high from before START until high_until clocks after the START clock's edge.
  // moved: RANGE moved range_q late in the power-on count, so the START holds whatever range_q shows.
  task automatic convert(input logic fast, input real crossing, input real high_until = -1.0,
                         input bit moved = 1'b0);
    int   full_scale;
    int   expected_code;
    int   expected_clocks;
    int   expected_reset;
    logic expected_ovf;
    int   reset_clocks;
    int   ramp_clocks;

    full_scale      = fast ? 255 : 1023;
    expected_code   = int'($floor(crossing)) + 2;
    expected_clocks = int'($floor(crossing)) + 3;
    expected_ovf    = expected_code > full_scale;
    if (expected_ovf) begin
      expected_code   = full_scale;
      expected_clocks = full_scale + 1;
    end
    expected_reset = moved ? 1 + HOLD : reset_clocks_for(fast);

    if (high_until >= 0.0) begin
      cmp = 1'b1;
      repeat (3) @(negedge clk);
    end
    @(negedge clk);
    start = 1'b1;
    range = fast;
    fork
      #((1.5 + expected_reset - 1 + crossing) * PERIOD) cmp = 1'b1;
      if (high_until >= 0.0) #((0.5 + high_until) * PERIOD) cmp = 1'b0;
    join_none

    @(posedge clk);
    #1;
    check("start clears done and the results", done === 1'b0 && code === '0 && ovf === 1'b0 && udf === 1'b0);
    check("range latched at start", range_q === fast);
    check("ramp still in reset in the start clock", rst_ramp === 1'b1);

    // Start pulses and range changes while the reset holds must be ignored
    reset_clocks = 0;
    while (rst_ramp === 1'b1 && reset_clocks <= HOLD + 8) begin
      @(negedge clk);
      start = reset_clocks % 5 == 3;
      range = reset_clocks % 2 == 0 ? !fast : fast;
      @(posedge clk);
      #1;
      reset_clocks++;
      check("range_q kept while the reset holds", range_q === fast);
      check("no result while the reset holds", done === 1'b0 && udf === 1'b0);
    end
    check($sformatf("%s range %s: ramp released %0d clocks after the start clock", fast ? "fast" : "fine",
                    expected_reset > 1 ? "changed" : "kept", expected_reset), reset_clocks == expected_reset);

    // Start pulses and range changes while running must be ignored
    ramp_clocks = 0;
    while (rst_ramp === 1'b0 && ramp_clocks <= 1100) begin
      start = ramp_clocks % 7 == 5;
      range = ramp_clocks % 2;
      @(posedge clk);
      #1;
      ramp_clocks++;
    end
    disable fork;
    start = 1'b0;

    check($sformatf("%s crossing %.2f: code %0d", fast ? "fast" : "fine", crossing, expected_code),
          code === 10'(expected_code));
    check("overflow flag", ovf === expected_ovf);
    check("no underflow", udf === 1'b0);
    check("done at the end", done === 1'b1);
    check("range_q kept", range_q === fast);
    check($sformatf("ramp released for %0d clocks", expected_clocks), ramp_clocks == expected_clocks);
    last_reset = reset_clocks;
    $display("%s crossing %7.2f clocks: reset %2d clocks, code %4d ovf %b ramp %4d clocks", fast ? "fast" : "fine",
             crossing, reset_clocks, code, ovf, ramp_clocks);

    // Comparator follows the ramp reset
    #10 cmp = 1'b0;
  endtask

  // Comparator high before the release. It rises `rise` clocks after the START clock's edge, or
  // before START when rise < 0; the synchroniser takes two clocks, so the last reset clock sees
  // a rise up to 2.5 clocks before it.
  task automatic underflow(input logic fast, input real rise = -3.5);
    int expected_reset;
    int reset_clocks;

    expected_reset = reset_clocks_for(fast);
    if (rise < 0.0) begin
      @(negedge clk);
      cmp = 1'b1;
      repeat (3) @(negedge clk);
    end else begin
      @(negedge clk);
    end
    start = 1'b1;
    range = fast;
    if (rise >= 0.0)
      fork
        #((0.5 + rise) * PERIOD) cmp = 1'b1;
      join_none
    @(negedge clk);
    start = 1'b0;
    reset_clocks = 0;
    while (done !== 1'b1 && reset_clocks <= HOLD + 8) begin
      @(posedge clk);
      #1;
      reset_clocks++;
      check("underflow keeps the ramp in reset", rst_ramp === 1'b1);
      check("range_q latched while the reset holds", range_q === fast);
    end
    check("underflow at the end", done === 1'b1 && udf === 1'b1 && code === '0 && ovf === 1'b0);
    check($sformatf("%s range %s: underflow in the last reset clock, %0d clocks after the start clock",
                    fast ? "fast" : "fine", expected_reset > 1 ? "changed" : "kept", expected_reset),
          reset_clocks == expected_reset);
    for (int index = 0; index < 5; index++) begin
      @(posedge clk);
      #1;
      check("ramp stays in reset after underflow", rst_ramp === 1'b1);
    end
    $display("%s underflow: reset %2d clocks, code %4d udf %b", fast ? "fast" : "fine", reset_clocks, code, udf);
    cmp = 1'b0;
  endtask

  // Wait for the reset clocks after a conversion, checking that the results hold
  task automatic settle();
    logic [12:0] results;
    results = {udf, ovf, done, code};
    repeat (31) @(posedge clk);
    #1;
    check("results hold until the next start", {udf, ovf, done, code} === results);
  endtask

  // A start sampled 31 clocks after the end must be ignored; the range probe shows it. In the power-on
  // count range_q follows RANGE, so there the START keeps the range, and the convert() that follows
  // shows it: a START taken here would release the ramp in the clock that convert() takes as its START.
  task automatic early_start(input bit power_on = 1'b0);
    logic kept_range;
    kept_range = power_on ? range : range_q;
    repeat (30) @(posedge clk);
    @(negedge clk);
    start = 1'b1;
    range = power_on ? kept_range : !kept_range;
    @(posedge clk);
    #1;
    check(power_on ? "start ignored before 32 power-on clocks, range_q following RANGE"
                   : "start ignored before 32 reset clocks", range_q === kept_range && rst_ramp === 1'b1);
    start = 1'b0;
  endtask

  // Reset, then release with RANGE at `power_range` through the power-on count
  task automatic power_up(input logic power_range);
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    range = power_range;
    @(negedge clk);
    check("range_q in reset", range_q === 1'b0);
    rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    int gap;
    int moved;

    // Reset with unknown inputs
    rst_n = 1'b0;
    start = 1'bx;
    range = 1'bx;
    cmp   = 1'bx;
    armed = 1'b1;
    #1;
    count_unknowns("in reset");
    check("reset state", rst_ramp === 1'b1 && done === 1'b0 && code === '0 && ovf === 1'b0
                         && udf === 1'b0 && range_q === 1'b0);
    repeat (3) @(posedge clk);
    #1;
    count_unknowns("in reset, clocked with unknown inputs");

    // Release with RANGE fast, which range_q follows through the power-on count: a start at the 31st
    // clock is ignored, at the 32nd taken, and released one clock later
    @(negedge clk);
    start = 1'b0;
    range = 1'b1;
    cmp   = 1'b0;
    rst_n = 1'b1;
    early_start(1'b1);
    convert(1'b1, 100.5);
    check($sformatf("first fast START after power-up, RANGE fast through the power-on count: released %0d clocks after the start clock",
                    last_reset), last_reset == 1);

    // Crossings around the synchroniser
    settle();
    convert(1'b1, 0.5);
    settle();
    convert(1'b1, -0.5);
    settle();
    convert(1'b1, -1.3);
    settle();
    underflow(1'b1);
    settle();
    underflow(1'b0);

    // After a range change the comparator counts in the last reset clock alone: a rise 2.5 clocks
    // before it is an underflow, a level that falls in the hold is not
    settle();
    underflow(1'b1, 30.5);
    settle();
    convert(1'b0, 20.5, 10.5);

    // Fast full scale
    settle();
    convert(1'b1, 252.7);
    settle();
    convert(1'b1, 253.5);
    settle();
    convert(1'b1, 254.5);
    settle();
    convert(1'b1, NEVER);

    // Fine range, and the hold-off after a conversion
    early_start();
    convert(1'b0, 600.5);
    moved = last_reset;
    settle();
    convert(1'b0, 37.25);
    check($sformatf("a new range releases the ramp 32 clocks later than the same range (%0d and %0d reset clocks)",
                    moved, last_reset), moved == 33 && last_reset == 1);
    settle();
    convert(1'b0, 1021.5);
    settle();
    convert(1'b0, 1022.5);
    settle();
    convert(1'b0, NEVER);

    // A start held high repeats conversions, 32 reset clocks apart
    settle();
    @(negedge clk);
    start = 1'b1;
    range = 1'b1;
    wait (rst_ramp === 1'b0);
    wait (done === 1'b1);
    gap = 0;
    while (rst_ramp === 1'b1 && gap < 100) begin
      @(posedge clk);
      #1;
      gap++;
    end
    check("held start restarts after 32 reset clocks and the start clock", gap == 33);
    $display("held start: ramp in reset for %0d clocks between conversions", gap);
    @(negedge clk);
    start = 1'b0;
    wait (done === 1'b1);

    // Reset in the middle of a conversion
    settle();
    @(negedge clk);
    start = 1'b1;
    range = 1'b0;
    @(negedge clk);
    start = 1'b0;
    repeat (100) @(posedge clk);
    #7 rst_n = 1'b0;
    #1;
    count_unknowns("after reset in a conversion");
    check("reset in a conversion", rst_ramp === 1'b1 && done === 1'b0 && code === '0);
    @(negedge clk);
    rst_n = 1'b1;
    early_start(1'b1);
    convert(1'b0, 500.5);

    // Power-up with RANGE fine, switched to fast after the power-on count, just before START: the
    // START brings a new range and holds
    settle();
    power_up(1'b0);
    early_start(1'b1);
    convert(1'b1, 200.5);
    check($sformatf("fast START after power-up in fine, RANGE fast one clock before START: released %0d clocks after the start clock",
                    last_reset), last_reset == 1 + HOLD);

    // Power-up with RANGE fine, switched to fast in the 20th power-on clock: range_q follows, but 12
    // clocks are too few for the pedestal, so the first START holds although it keeps the range
    settle();
    power_up(1'b0);
    repeat (19) @(posedge clk);
    @(negedge clk);
    range = 1'b1;
    @(posedge clk);
    #1;
    check("range_q follows RANGE in the power-on count", range_q === 1'b1);
    repeat (11) @(posedge clk);
    convert(1'b1, 150.5, -1.0, 1'b1);
    check($sformatf("fast START after RANGE moved in the 20th power-on clock: released %0d clocks after the start clock",
                    last_reset), last_reset == 1 + HOLD);

    // Power-up with RANGE fast: the first START in the fine range holds; the count after it keeps range_q
    settle();
    power_up(1'b1);
    repeat (31) @(posedge clk);
    convert(1'b0, 300.5);
    check($sformatf("fine START after power-up in fast: released %0d clocks after the start clock", last_reset),
          last_reset == 1 + HOLD);
    early_start();
    convert(1'b1, 100.5);
    check($sformatf("fast START after the fine conversion: released %0d clocks after the start clock", last_reset),
          last_reset == 1 + HOLD);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0)
      $fatal(1, "limos_ctrl testbench failed");
    $finish;
  end

endmodule
