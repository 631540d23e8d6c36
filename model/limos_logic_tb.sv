// Self-checking bench of the LIMOS logic around the real-number model of the analog part.
`timescale 1ns / 1ps

module limos_logic_tb;

  localparam real    PERIOD_NS = 50.0;  // 20 MHz
  localparam longint PERIOD_PS = 50000;
  localparam int     HOLD_OFF  = 34;    // reset clocks before a start, two more than the logic needs
  localparam int     HOLD      = 32;    // reset clocks more after a START that brings a new range
  localparam int     T1_C      = 25;    // trim points
  localparam int     T2_C      = 100;
  localparam real    LIMIT_FINE_C = 2.0;
  localparam real    LIMIT_FAST_C = 3.0;
  localparam int     TEMP_MAX  = 32767;
  localparam int     TEMP_MIN  = -32768;

  // FSTRIM choice, as limos/trim.py choose_fstrim
  localparam int  FIXED_UNITS   = 11;
  localparam int  LATENCY_CODES = 3;
  localparam real WINDOW_LOW    = 8.0;
  localparam real WINDOW_HIGH   = 247.0;
  localparam real END_COLD_C    = -20.0;
  localparam real END_HOT_C     = 120.0;
  localparam real SPAN_TARGET   = 0.55;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic               range = 1'b0;
  logic [3:0]         fstrim = '0;
  logic [15:0]        gain_fine = 16'd16384;
  logic signed [15:0] offset_fine = '0;
  logic [15:0]        gain_fast = 16'd16384;
  logic signed [15:0] offset_fast = '0;
  real                temp_c = 27.0;
  real                vdda = 3.3;
  real                vsense_pull_v = 0.0;

  logic               cmp;
  logic               rst_ramp;
  logic               range_q;
  logic [9:0]         code;
  logic               done;
  logic               ovf;
  logic               udf;
  logic signed [15:0] temp;

  limos_analog_model analog (
    .rst           (rst_ramp),
    .range         (range_q),
    .fstrim        (fstrim),
    .temp_c        (temp_c),
    .vdda          (vdda),
    .vsense_pull_v (vsense_pull_v),
    .cmp           (cmp)
  );

  limos_logic logic_part (.*);

  // rising edges at 25 ns + k 50 ns, as in the transistor benches
  initial begin
    #(PERIOD_NS / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // readback temperatures, C
  int readback_c [7] = '{-20, 0, 25, 45, 85, 100, 120};

  // BOOKKEEPING
  int  failures    = 0;
  int  checks      = 0;
  int  conversions = 0;
  real worst_fine  = 0.0;
  real worst_fast  = 0.0;

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  function automatic longint floor_div(input longint numerator, input longint denominator);
    if (numerator >= 0) return numerator / denominator;
    return -((-numerator + denominator - 1) / denominator);
  endfunction

  task automatic check(input string what, input logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ps: %s (code %0d ovf %b udf %b done %b rst_ramp %b range_q %b temp %0d)",
               $time, what, code, ovf, udf, done, rst_ramp, range_q, temp);
    end
  endtask

  // MONITORS
  // cmp rises and RST edges, in ps; cleared at the start of each conversion
  longint cmp_rises[$];
  longint edge_times[$];  // rising clock edges, with the comparator at each
  logic   edge_cmps[$];
  longint ramp_falls[$];
  longint ramp_rises[$];
  longint done_rise_ps = 0;

  always @(posedge cmp) cmp_rises.push_back(now_ps());
  always @(negedge rst_ramp) ramp_falls.push_back(now_ps());
  always @(posedge rst_ramp) ramp_rises.push_back(now_ps());
  always @(posedge done) done_rise_ps = now_ps();
  always @(posedge clk) begin
    edge_times.push_back(now_ps());
    edge_cmps.push_back(cmp);
  end

  function automatic logic cmp_at(input longint edge_ps);
    foreach (edge_times[index])
      if (edge_times[index] == edge_ps) return edge_cmps[index];
    return 1'bx;
  endfunction

  // READOUT REFERENCE
  // TEMP = floor(((CODE - 2^(N-1))*GAIN + OFFSET*2^6 + 2^5) / 2^6), saturated; OVF wins over UDF
  function automatic int reference_temp(input int value, input logic fast, input logic over, input logic under,
                                        input longint gain, input longint offset);
    longint accumulator;
    longint rounded;
    if (over === 1'b1) return TEMP_MAX;
    if (under === 1'b1) return TEMP_MIN;
    accumulator = (value - (fast ? 128 : 512)) * gain + offset * 64;
    rounded     = floor_div(accumulator + 32, 64);
    if (rounded > TEMP_MAX) return TEMP_MAX;
    if (rounded < TEMP_MIN) return TEMP_MIN;
    return int'(rounded);
  endfunction

  // CONVERSION
  // The ramp is released on the clock after START, or HOLD clocks later when START brings a new range.
  // Expected results come from the comparator: UDF when cmp is high two clocks before the release
  // (the synchroniser's second stage holds it in the last reset clock), else
  // CODE = floor(crossing) + 2 with the crossing in clocks after the releasing edge.
  // A late pull moves VSENSE at the falling edge after the late_clock-th clock after START. With
  // late_range, RANGE is the other range until the falling edge before START.
  typedef struct packed {
    int   code;
    logic ovf;
    logic udf;
    int   temp;
    int   reset;   // clocks from START to the release, or to the underflow
    int   clocks;  // ramp released, -1 for none
  } result_t;

  bit      held_valid = 1'b0;
  result_t held;

  task automatic convert(input string label, input logic fast, input int setting, input real temperature,
                         input real pull, input bit disturb, output result_t got,
                         input real late_pull = 0.0, input int late_clock = -1, input bit late_range = 1'b0);
    int     full_scale;
    int     expected_code;
    int     expected_clocks;
    logic   expected_ovf;
    logic   expected_udf;
    logic   cmp_before;
    bit     tie;
    bit     finished;
    longint start_ps;
    longint seen_ps;     // the edge whose comparator the last reset clock sees
    longint release_ps;
    int     expected_reset;
    longint crossing_ps;
    longint rise_ps;
    int     edges;
    int     range_slips;
    longint gain;
    longint offset;
    int     expected_temp;
    real    crossing;  // clocks after the release, or a large value for none
    bit     probed;
    logic   kept_range;

    full_scale    = fast ? 255 : 1023;
    cmp_rises.delete();
    edge_times.delete();
    edge_cmps.delete();
    ramp_falls.delete();
    ramp_rises.delete();
    range         = late_range ? !fast : fast;
    fstrim        = 4'(setting);
    temp_c        = temperature;
    vsense_pull_v = pull;

    // results hold through the reset clocks until the next start; a disturbed run also tries a START
    // in the 31st reset clock after DONE, one too early
    probed = 1'b0;
    repeat (HOLD_OFF) begin
      @(posedge clk);
      if (disturb && held_valid && now_ps() - done_rise_ps == 30 * PERIOD_PS) begin
        kept_range = range_q;
        @(negedge clk);
        start = 1'b1;
        range = !kept_range;
        @(posedge clk);
        #1;
        check($sformatf("%s: START in the 31st reset clock ignored", label),
              range_q === kept_range && rst_ramp === 1'b1 && done === 1'b1);
        @(negedge clk);
        start  = 1'b0;
        range  = late_range ? !fast : fast;
        probed = 1'b1;
      end
    end
    if (disturb && held_valid) check($sformatf("%s: early START tried", label), probed);
    #1;
    // TEMP follows the words, which may have changed since
    if (held_valid)
      check($sformatf("%s: results of the last conversion held until START", label),
            code === 10'(held.code) && ovf === held.ovf && udf === held.udf && done === 1'b1
            && temp === 16'(reference_temp(held.code, range_q, held.ovf, held.udf,
                                           range_q ? longint'(gain_fast) : longint'(gain_fine),
                                           range_q ? longint'(offset_fast) : longint'(offset_fine))));
    @(negedge clk);
    check($sformatf("%s: ramp held in reset between conversions", label), ramp_falls.size() == 0 && rst_ramp === 1'b1);
    ramp_falls.delete();
    ramp_rises.delete();
    range          = fast;
    expected_reset = range_q === fast ? 1 : 1 + HOLD;
    start          = 1'b1;

    // START clock
    @(posedge clk);
    start_ps   = now_ps();
    release_ps = start_ps + expected_reset * PERIOD_PS;
    seen_ps    = release_ps - 2 * PERIOD_PS;
    #1;
    check($sformatf("%s: START clears DONE and the results", label),
          done === 1'b0 && code === '0 && ovf === 1'b0 && udf === 1'b0);
    check($sformatf("%s: range latched at START", label), range_q === fast);
    check($sformatf("%s: ramp still in reset in the START clock", label), rst_ramp === 1'b1);
    @(negedge clk);
    start = disturb;  // a disturbed run holds START through the last reset clock
    range = !fast;

    // RESET HOLD AND RAMP, to DONE or a bound in clocks
    edges       = 0;
    range_slips = 0;
    finished    = 1'b0;
    while (!finished && edges < expected_reset + full_scale + 8) begin
      @(posedge clk);
      #1;
      edges++;
      if (range_q !== fast) range_slips++;
      if (done === 1'b1) finished = 1'b1;
      @(negedge clk);
      if (edges == late_clock) vsense_pull_v = late_pull;
      if (disturb) begin
        start = edges % 7 == 3;
        range = edges % 2 == 0 ? fast : !fast;
      end
    end
    start = 1'b0;
    range = fast;
    check($sformatf("%s: DONE within %0d clocks", label, expected_reset + full_scale + 8), finished);
    check($sformatf("%s: range_q held through the conversion", label), range_slips == 0);

    // EXPECTED, FROM THE COMPARATOR
    cmp_before   = cmp_at(seen_ps);
    check($sformatf("%s: comparator recorded at the clock that the last reset clock sees", label),
          !$isunknown(cmp_before));
    expected_udf = cmp_before === 1'b1;
    expected_ovf = 1'b0;
    tie          = 1'b0;
    crossing     = 1.0e6;
    if (expected_udf) begin
      expected_code   = 0;
      expected_clocks = -1;
    end else begin
      rise_ps = -1;
      foreach (cmp_rises[index])
        if (rise_ps < 0 && cmp_rises[index] > seen_ps) rise_ps = cmp_rises[index];
      if (rise_ps >= 0) begin
        crossing_ps   = rise_ps - release_ps;
        crossing      = real'(crossing_ps) / real'(PERIOD_PS);
        expected_code = int'(floor_div(crossing_ps, PERIOD_PS)) + 2;
        tie           = crossing_ps % PERIOD_PS == 0;  // cmp on a clock edge: either side may be sampled
      end else begin
        expected_code = full_scale + 1;
      end
      expected_clocks = expected_code + 1;
      if (expected_code > full_scale) begin
        expected_code   = full_scale;
        expected_clocks = full_scale + 1;
        expected_ovf    = 1'b1;
      end
    end

    got.code   = int'(code);
    got.ovf    = ovf;
    got.udf    = udf;
    got.temp   = int'(temp);
    got.clocks = -1;
    got.reset  = udf === 1'b1 ? edges : -1;
    if (ramp_falls.size() == 1)
      got.reset = int'((ramp_falls[0] - start_ps) / PERIOD_PS);
    if (ramp_falls.size() == 1 && ramp_rises.size() == 1)
      got.clocks = int'((ramp_rises[0] - ramp_falls[0]) / PERIOD_PS);

    check($sformatf("%s: CODE %0d from the comparator (crossing %.3f clocks)", label, expected_code, crossing),
          code === 10'(expected_code) || (tie && code === 10'(expected_code - 1)));
    check($sformatf("%s: OVF %b", label, expected_ovf), ovf === expected_ovf || (tie && code === 10'(full_scale)));
    check($sformatf("%s: UDF %b", label, expected_udf), udf === expected_udf);
    check($sformatf("%s: DONE high and the ramp in reset at the end", label), done === 1'b1 && rst_ramp === 1'b1);
    check($sformatf("%s: %0d reset clocks from START, range %s", label, expected_reset,
                    expected_reset > 1 ? "changed" : "kept"), got.reset == expected_reset);
    if (expected_udf) begin
      check($sformatf("%s: underflow ends in the last reset clock, %0d clocks after START", label, expected_reset),
            edges == expected_reset);
      repeat (5) @(posedge clk);
      #1;
      check($sformatf("%s: ramp never released at underflow", label), ramp_falls.size() == 0 && rst_ramp === 1'b1);
    end else begin
      check($sformatf("%s: ramp released once, %0d clocks after START", label, expected_reset),
            ramp_falls.size() == 1 && ramp_falls[0] == release_ps);
      check($sformatf("%s: DONE rises on the clock that resets the ramp", label),
            ramp_rises.size() == 1 && ramp_rises[0] == done_rise_ps);
      check($sformatf("%s: ramp released for %0d clocks", label, expected_clocks),
            ramp_rises.size() == 1 && (ramp_rises[0] - release_ps) == expected_clocks * PERIOD_PS
            || tie && ramp_rises.size() == 1 && (ramp_rises[0] - release_ps) == (expected_clocks - 1) * PERIOD_PS);
    end
    if (fast) check($sformatf("%s: fast code inside 8 bits", label), code[9:8] === 2'b00);

    // TEMP, from the testbench's own arithmetic on the words of the latched range
    gain          = fast ? longint'(gain_fast) : longint'(gain_fine);
    offset        = fast ? longint'(offset_fast) : longint'(offset_fine);
    expected_temp = reference_temp(int'(code), fast, ovf, udf, gain, offset);
    check($sformatf("%s: TEMP %0d from the readout arithmetic", label, expected_temp), temp === 16'(expected_temp));

    $display({"conversion %s range %s fstrim %0d temp_c %.3f pull_v %.4f code %0d ovf %0d udf %0d temp %0d",
              " reset %0d clocks %0d crossing %.4f"}, label, fast ? "fast" : "fine", setting, temperature, pull, code,
             ovf, udf, temp, got.reset, got.clocks, crossing);
    conversions++;
    held       = got;
    held_valid = 1'b1;

    // a hung conversion gets a reset, so that the rest can run
    if (!finished) begin
      @(negedge clk);
      rst_n = 1'b0;
      @(negedge clk);
      rst_n = 1'b1;
      held_valid = 1'b0;
    end
  endtask

  // READOUT ON A HELD RESULT
  // The words are static in use; here they step while a result is held, so that every fraction of the
  // accumulator that the held code allows meets the rounding, and both clip ends are reached
  task automatic sweep_words(input string label);
    logic               fast;
    logic [15:0]        kept_gain;
    logic signed [15:0] kept_offset;
    longint             gain;
    longint             offset;
    longint             bases [2];
    longint             offsets [3];
    int                 expected;
    int                 misses;

    fast        = range_q;
    kept_gain   = fast ? gain_fast : gain_fine;
    kept_offset = fast ? offset_fast : offset_fine;
    bases       = '{longint'(kept_gain) > 65535 - 63 ? 65535 - 63 : longint'(kept_gain), 65535 - 63};
    offsets     = '{longint'(kept_offset), -32768, 32767};
    misses      = 0;
    foreach (bases[base])
      foreach (offsets[index])
        for (int step = 0; step < 64; step++) begin
          gain   = bases[base] + step;
          offset = offsets[index];
          if (fast) begin
            gain_fast   = 16'(gain);
            offset_fast = 16'(offset);
          end else begin
            gain_fine   = 16'(gain);
            offset_fine = 16'(offset);
          end
          #1;
          expected = reference_temp(int'(code), fast, ovf, udf, gain, offset);
          check($sformatf("%s: held code %0d (ovf %b udf %b) with GAIN %0d OFFSET %0d reads TEMP %0d", label, code,
                          ovf, udf, gain, offset, expected), temp === 16'(expected));
        end
    if (fast) begin
      gain_fast   = kept_gain;
      offset_fast = kept_offset;
    end else begin
      gain_fine   = kept_gain;
      offset_fine = kept_offset;
    end
  endtask

  // TRIM
  // limos/trim.py derive_words in integers: round half up is floor(x + 1/2)
  task automatic derive(input string name, input logic fast, input int code1, input int code2,
                        output int gain, output int offset);
    longint middle;
    longint top;
    longint span;
    longint word;
    longint centre;
    bit     usable;

    middle = fast ? 128 : 512;
    top    = fast ? 255 : 1023;
    span   = code2 - code1;
    usable = code1 > 0 && code1 < top && code2 > 0 && code2 < top && span > 0;
    check($sformatf("%s trim points inside the range and rising (codes %0d, %0d)", name, code1, code2), usable);
    if (!usable) begin
      gain   = 16384;
      offset = 0;
      return;
    end
    word = floor_div(2 * 16384 * (T2_C - T1_C) + span, 2 * span);
    check($sformatf("%s GAIN %0d inside 1..65535", name, word), word >= 1 && word <= 65535);
    gain   = int'(word);
    centre = code1 + code2 - 2 * middle;
    word   = floor_div(16384 * (T1_C + T2_C) - centre * gain + 64, 128);
    check($sformatf("%s OFFSET %0d inside 16 bits", name, word), word >= TEMP_MIN && word <= TEMP_MAX);
    offset = int'(word);
    check($sformatf("%s words keep the end codes inside the 24-bit accumulator", name),
          (-middle) * gain + offset * 64 >= -(64'sd1 <<< 23) && (top - middle) * gain + offset * 64 < (64'sd1 <<< 23));
    $display("trim %s t1 %0d code1 %0d t2 %0d code2 %0d gain %0d offset %0d",
             name, T1_C, code1, T2_C, code2, gain, offset);
  endtask

  // The setting whose fast span from -20 to 120 C is nearest 55% of the codes with both ends inside 8..247
  task automatic choose_fstrim(input int code1, input int code2, output int chosen, output bit window_met);
    real ramp_cold;
    real ramp_hot;
    real scale;
    real cold;
    real hot;
    real distance;
    real best_distance;
    int  best;
    int  fallback;
    real fallback_miss;
    real miss;

    ramp_cold = code1 - LATENCY_CODES + (code2 - code1) * (END_COLD_C - T1_C) / (T2_C - T1_C);
    ramp_hot  = code1 - LATENCY_CODES + (code2 - code1) * (END_HOT_C - T1_C) / (T2_C - T1_C);
    best = -1;
    best_distance = 1.0e9;
    fallback = 0;
    fallback_miss = 1.0e9;
    for (int setting = 0; setting < 16; setting++) begin
      scale    = real'(FIXED_UNITS + setting) / FIXED_UNITS;
      cold     = LATENCY_CODES + ramp_cold * scale;
      hot      = LATENCY_CODES + ramp_hot * scale;
      distance = (hot - cold) / 256.0 - SPAN_TARGET;
      if (distance < 0) distance = -distance;
      if (cold >= WINDOW_LOW && hot <= WINDOW_HIGH) begin
        if (distance < best_distance) begin
          best = setting;
          best_distance = distance;
        end
      end else begin
        miss = (cold < WINDOW_LOW ? WINDOW_LOW - cold : 0.0) + (hot > WINDOW_HIGH ? hot - WINDOW_HIGH : 0.0);
        if (miss < fallback_miss) begin
          fallback = setting;
          fallback_miss = miss;
        end
      end
    end
    window_met = best >= 0;
    chosen     = window_met ? best : fallback;
  endtask

  // ACCURACY
  task automatic accuracy(input string label, input logic fast, input real temperature, input result_t got);
    real error;
    real limit;
    error = real'(got.temp) / 256.0 - temperature;
    limit = fast ? LIMIT_FAST_C : LIMIT_FINE_C;
    check($sformatf("%s: TEMP %.3f C at %.1f C within %.1f C", label, real'(got.temp) / 256.0, temperature, limit),
          error <= limit && error >= -limit);
    if (error < 0) error = -error;
    if (fast && error > worst_fast) worst_fast = error;
    if (!fast && error > worst_fine) worst_fine = error;
  endtask

  // Reset, then release with RANGE at power_range; the next convert() waits out the power-on count
  task automatic power_up(input logic power_range);
    @(negedge clk);
    rst_n = 1'b0;
    range = power_range;
    @(negedge clk);
    rst_n      = 1'b1;
    held_valid = 1'b0;
  endtask

  // SEQUENCE
  initial begin
    string   params_path;
    int      setting;
    bit      window_met;
    int      words[4];
    real     pull;
    result_t first;
    result_t second;
    result_t trim_fine_1;
    result_t trim_fine_2;
    result_t trim_fast_1;
    result_t trim_fast_2;
    result_t plain_fine;
    result_t plain_fast;
    result_t scratch;

    if (!$value$plusargs("params=%s", params_path)) params_path = "tests/cases/model_params_typ.txt";
    $display("model parameters %s", params_path);
    analog.load(params_path);
    vdda = analog.vdda_nominal;

    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // FSTRIM from two fast conversions at the smallest capacitor. RANGE is fast from the release of
    // rst_n, and range_q follows it through the power-on count, so the first START keeps the range
    convert("fstrim_t1", 1'b1, 0, T1_C, 0.0, 1'b0, first);
    check($sformatf("first fast START after power-up, RANGE fast through the power-on count: %0d reset clocks",
                    first.reset), first.reset == 1);
    convert("fstrim_t2", 1'b1, 0, T2_C, 0.0, 1'b0, second);
    if (!$value$plusargs("fstrim=%d", setting)) begin
      choose_fstrim(first.code, second.code, setting, window_met);
      check($sformatf("an FSTRIM setting puts -20 and 120 C inside codes 8..247 (fast codes %0d, %0d at setting 0)",
                      first.code, second.code), window_met);
    end
    check($sformatf("FSTRIM %0d inside 0..15", setting), setting >= 0 && setting <= 15);
    $display("fstrim chosen %0d", setting);

    // TRIM AT 25 AND 100 C, each range its own words
    convert("trim_fine_t1", 1'b0, setting, T1_C, 0.0, 1'b0, trim_fine_1);
    convert("trim_fine_t2", 1'b0, setting, T2_C, 0.0, 1'b0, trim_fine_2);
    convert("trim_fast_t1", 1'b1, setting, T1_C, 0.0, 1'b0, trim_fast_1);
    convert("trim_fast_t2", 1'b1, setting, T2_C, 0.0, 1'b0, trim_fast_2);
    derive("fine", 1'b0, trim_fine_1.code, trim_fine_2.code, words[0], words[1]);
    derive("fast", 1'b1, trim_fast_1.code, trim_fast_2.code, words[2], words[3]);
    gain_fine   = 16'(words[0]);
    offset_fine = 16'(words[1]);
    gain_fast   = 16'(words[2]);
    offset_fast = 16'(words[3]);

    // READBACK: fine and fast in turn at each temperature, each TEMP with its own range's words
    foreach (readback_c[index]) begin
      convert($sformatf("fine_%0d", readback_c[index]), 1'b0, setting, readback_c[index], 0.0, 1'b0, scratch);
      accuracy($sformatf("fine_%0d", readback_c[index]), 1'b0, readback_c[index], scratch);
      convert($sformatf("fast_%0d", readback_c[index]), 1'b1, setting, readback_c[index], 0.0, 1'b0, scratch);
      accuracy($sformatf("fast_%0d", readback_c[index]), 1'b1, readback_c[index], scratch);
    end

    // RANGE CHANGES: fine, fast, fine in a row, then fine with the range kept
    convert("sequence_fine_1", 1'b0, setting, 45.0, 0.0, 1'b0, first);
    convert("sequence_fast", 1'b1, setting, 45.0, 0.0, 1'b0, scratch);
    accuracy("sequence_fast", 1'b1, 45.0, scratch);
    sweep_words("held_fast");
    convert("sequence_fine_2", 1'b0, setting, 45.0, 0.0, 1'b0, second);
    accuracy("sequence_fine_2", 1'b0, 45.0, second);
    check("fine code unchanged by a fast conversion between", first.code == second.code && first.temp == second.temp);
    sweep_words("held_fine");
    convert("sequence_fine_3", 1'b0, setting, 45.0, 0.0, 1'b0, scratch);
    check($sformatf("a new range releases the ramp 32 clocks later than the same range (%0d and %0d reset clocks)",
                    second.reset, scratch.reset), second.reset == 1 + HOLD && scratch.reset == 1);
    check("first fine code after a fast one equal to the steady one",
          second.code == scratch.code && second.temp == scratch.temp);

    // START AND RANGE CHANGES DURING A CONVERSION ARE IGNORED, in the reset hold of a new range too
    convert("plain_fine_85", 1'b0, setting, 85.0, 0.0, 1'b0, plain_fine);
    convert("disturbed_fine_85", 1'b0, setting, 85.0, 0.0, 1'b1, scratch);
    check($sformatf("fine 85 C with START and RANGE toggled: code %0d as without", plain_fine.code),
          scratch.code == plain_fine.code && scratch.temp == plain_fine.temp && scratch.ovf == plain_fine.ovf);
    convert("disturbed_fast_85", 1'b1, setting, 85.0, 0.0, 1'b1, scratch);
    convert("plain_fast_85", 1'b1, setting, 85.0, 0.0, 1'b0, plain_fast);
    check($sformatf("fast 85 C with START and RANGE toggled in the reset hold: code %0d as without", plain_fast.code),
          scratch.reset == 1 + HOLD && plain_fast.reset == 1
          && scratch.code == plain_fast.code && scratch.temp == plain_fast.temp && scratch.ovf == plain_fast.ovf);

    // UNDERFLOW: VSENSE plus the comparator's offset pulled 50 mV below the pedestal at -20 C
    for (int index = 0; index < 2; index++) begin
      temp_c        = -20.0;
      vsense_pull_v = 0.0;
      #1;
      pull = analog.vsense + analog.vos - analog.vped + 0.05;
      convert(index == 0 ? "underflow_fine" : "underflow_fast", index == 1, setting, -20.0, pull, 1'b0, scratch);
      check($sformatf("underflow %s: CODE 0, UDF, no OVF, TEMP -32768", index == 0 ? "fine" : "fast"),
            scratch.code == 0 && scratch.udf === 1'b1 && scratch.ovf === 1'b0 && scratch.temp == TEMP_MIN
            && scratch.clocks == -1);
      if (index == 1) sweep_words("held_underflow");
      check($sformatf("underflow %s after a range change in the last reset clock", index == 0 ? "fine" : "fast"),
            scratch.reset == 1 + HOLD);
    end
    convert("underflow_fast_kept", 1'b1, setting, -20.0, pull, 1'b0, scratch);
    check("underflow fast with the range kept: CODE 0, UDF in the clock after START",
          scratch.code == 0 && scratch.udf === 1'b1 && scratch.reset == 1 && scratch.clocks == -1);

    // COMPARATOR MOVING IN THE RESET HOLD: the last reset clock alone decides the underflow. VSENSE pulled
    // below the pedestal 20 clocks after a START that brings the fine range is an underflow; pulled at START
    // and let go 10 clocks after it, a conversion
    convert("underflow_in_hold", 1'b0, setting, -20.0, 0.0, 1'b0, scratch, pull, 20);
    check("VSENSE pulled in the reset hold: UDF in the last reset clock",
          scratch.code == 0 && scratch.udf === 1'b1 && scratch.reset == 1 + HOLD && scratch.clocks == -1);
    convert("released_in_hold", 1'b1, setting, -20.0, pull, 1'b0, scratch, 0.0, 10);
    convert("plain_fast_m20", 1'b1, setting, -20.0, 0.0, 1'b0, plain_fast);
    check($sformatf("VSENSE let go in the reset hold: no UDF, code %0d as without", plain_fast.code),
          scratch.udf === 1'b0 && scratch.reset == 1 + HOLD && scratch.code == plain_fast.code);

    // OVERFLOW: VSENSE pulled above the supply, out of the ramp's reach
    convert("overflow_fine", 1'b0, setting, 120.0, -vdda, 1'b0, scratch);
    check("overflow fine: CODE 1023, OVF, TEMP +32767, 1024 ramp clocks",
          scratch.code == 1023 && scratch.ovf === 1'b1 && scratch.udf === 1'b0 && scratch.temp == TEMP_MAX
          && scratch.clocks == 1024);
    sweep_words("held_overflow");
    convert("overflow_fast", 1'b1, setting, 120.0, -vdda, 1'b0, scratch);
    check("overflow fast: CODE 255, OVF, TEMP +32767, 256 ramp clocks",
          scratch.code == 255 && scratch.ovf === 1'b1 && scratch.udf === 1'b0 && scratch.temp == TEMP_MAX
          && scratch.clocks == 256);

    // LARGEST CAPACITOR AT THE HOT END: a crossing near or past full scale, as the comparator gives it
    convert("fine_fstrim15_120", 1'b0, 15, 120.0, 0.0, 1'b0, scratch);
    convert("fast_fstrim15_120", 1'b1, 15, 120.0, 0.0, 1'b0, scratch);

    // POWER-UP: range_q follows RANGE through the power-on count alone. RANGE fast from the release: the
    // first fast START is released after one clock, with plain_fast_85's code. RANGE fine through the
    // count and fast from the falling edge before START: the START brings a new range and holds
    power_up(1'b1);
    convert("powered_fast_85", 1'b1, setting, 85.0, 0.0, 1'b0, scratch);
    convert("plain_fast_85_again", 1'b1, setting, 85.0, 0.0, 1'b0, plain_fast);
    check($sformatf("first fast START after power-up in fast: %0d reset clocks, code %0d as the next",
                    scratch.reset, scratch.code), scratch.reset == 1 && scratch.code == plain_fast.code);
    power_up(1'b0);
    convert("powered_fine_fast_85", 1'b1, setting, 85.0, 0.0, 1'b0, scratch, 0.0, -1, 1'b1);
    check($sformatf("fast START after power-up in fine, RANGE fast one clock before: %0d reset clocks, code %0d as the next",
                    scratch.reset, scratch.code), scratch.reset == 1 + HOLD && scratch.code == plain_fast.code);

    $display("conversions = %0d", conversions);
    $display("fstrim = %0d", setting);
    $display("gain_fine_word = %0d", words[0]);
    $display("offset_fine_word = %0d", words[1]);
    $display("gain_fast_word = %0d", words[2]);
    $display("offset_fast_word = %0d", words[3]);
    $display("err_fine_abs_c = %.4f", worst_fine);
    $display("err_fast_abs_c = %.4f", worst_fast);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
