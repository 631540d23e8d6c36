// Reset test of limos_logic: unknown state at power-up, known inputs, every output bit known after reset.
`timescale 1ns / 1ps

module limos_logic_reset_tb;

  localparam real PERIOD_NS    = 50.0;  // 20 MHz
  localparam int  PATTERNS     = 6;
  localparam int  RESET_CLOCKS = 4;
  localparam int  RUN_CLOCKS   = 1200;  // past a whole fine conversion that overflows
  localparam int  OUTPUT_BITS  = 31;
  localparam int  SHOWN        = 20;    // unknowns printed one a line

  // INPUT PATTERNS
  // 0 idle, all low, zero words
  // 1 START held, fast, cmp high: UDF; largest GAIN, lowest OFFSET, TEMP at its low end in reset
  // 2 START held, fine, cmp low: OVF after 1024 clocks
  // 3 START held, fast, cmp rises late: a code above mid-scale, largest words, TEMP saturates high
  // 4 START held, fine, cmp toggling every third clock, alternating bits in the words
  // 5 START low, fast, cmp high, words of a trimmed part
  logic               clk = 1'b0;
  logic               rst_n = 1'bx;  // unknown until reset is asserted, as at power-up
  logic               start       [PATTERNS];
  logic               range       [PATTERNS];
  logic               cmp         [PATTERNS];
  logic [15:0]        gain_fine   [PATTERNS];
  logic signed [15:0] offset_fine [PATTERNS];
  logic [15:0]        gain_fast   [PATTERNS];
  logic signed [15:0] offset_fast [PATTERNS];
  logic [OUTPUT_BITS-1:0] outputs [PATTERNS];

  int reset_unknowns = 0;
  int samples        = 0;
  int clocks_run     = 0;  // clocks since the release of reset
  bit seen_max       = 1'b0;
  bit seen_min       = 1'b0;
  bit finished [PATTERNS];  // DONE seen after the release

  always #(PERIOD_NS / 2) clk = ~clk;

  genvar unit;
  generate
    for (unit = 0; unit < PATTERNS; unit++) begin : units
      logic               rst_ramp;
      logic               range_q;
      logic [9:0]         code;
      logic               done;
      logic               ovf;
      logic               udf;
      logic signed [15:0] temp;

      limos_logic dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start[unit]),
        .range       (range[unit]),
        .cmp         (cmp[unit]),
        .gain_fine   (gain_fine[unit]),
        .offset_fine (offset_fine[unit]),
        .gain_fast   (gain_fast[unit]),
        .offset_fast (offset_fast[unit]),
        .rst_ramp    (rst_ramp),
        .range_q     (range_q),
        .code        (code),
        .done        (done),
        .ovf         (ovf),
        .udf         (udf),
        .temp        (temp)
      );

      assign outputs[unit] = {rst_ramp, range_q, code, done, ovf, udf, temp};
    end
  endgenerate

  task automatic set_pattern(input int index, input logic start_level, input logic fast, input logic cmp_level,
                             input int gain_f, input int offset_f, input int gain_s, input int offset_s);
    start[index]       = start_level;
    range[index]       = fast;
    cmp[index]         = cmp_level;
    gain_fine[index]   = 16'(gain_f);
    offset_fine[index] = 16'(offset_f);
    gain_fast[index]   = 16'(gain_s);
    offset_fast[index] = 16'(offset_s);
  endtask

  // COUNT
  task automatic count_unknowns(input string when);
    logic [OUTPUT_BITS-1:0] sampled;
    logic signed [15:0]     value;
    for (int index = 0; index < PATTERNS; index++) begin
      sampled = outputs[index];
      samples++;
      for (int position = 0; position < OUTPUT_BITS; position++)
        if ($isunknown(sampled[position])) begin
          reset_unknowns++;
          if (reset_unknowns <= SHOWN)
            $display("UNKNOWN at %0t ps: pattern %0d output bit %0d (%s) %s", $time, index, position,
                     name_of(position), when);
        end
      if (clocks_run > 0 && sampled[18] === 1'b1) finished[index] = 1'b1;
      value = sampled[15:0];
      if (!$isunknown(value)) begin
        if (value == 16'sh7fff) seen_max = 1'b1;
        if (value == -16'sh8000) seen_min = 1'b1;
      end
    end
  endtask

  function automatic string name_of(input int position);
    if (position < 16) return $sformatf("temp[%0d]", position);
    if (position == 16) return "udf";
    if (position == 17) return "ovf";
    if (position == 18) return "done";
    if (position < 29) return $sformatf("code[%0d]", position - 19);
    if (position == 29) return "range_q";
    return "rst_ramp";
  endfunction

  // cmp of pattern 3 rises 200 clocks after the release, of pattern 4 toggles every third clock
  always @(negedge clk) begin
    cmp[3] = rst_n === 1'b1 && clocks_run >= 200;
    cmp[4] = (clocks_run / 3) % 2 == 1;
  end

  initial begin
    int stalls;

    set_pattern(0, 1'b0, 1'b0, 1'b0, 0, 0, 0, 0);
    set_pattern(1, 1'b1, 1'b1, 1'b1, 65535, -32768, 65535, -32768);
    set_pattern(2, 1'b1, 1'b0, 1'b0, 65535, 32767, 65535, 32767);
    set_pattern(3, 1'b1, 1'b1, 1'b0, 65535, 32767, 65535, 32767);
    set_pattern(4, 1'b1, 1'b0, 1'b0, 16'haaaa, 16'h5555, 16'h5555, 16'haaaa);
    set_pattern(5, 1'b0, 1'b1, 1'b1, 3471, 22183, 13964, 21673);

    // ASSERTED, before any clock edge: the asynchronous reset alone
    #5 rst_n = 1'b0;
    #5 count_unknowns("after reset is asserted, before a clock edge");

    // ASSERTED, clocked
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #1 count_unknowns("in reset, clocked");
    end

    // RELEASED
    @(negedge clk);
    rst_n = 1'b1;
    #1 count_unknowns("at the release");
    repeat (RUN_CLOCKS) begin
      @(posedge clk);
      clocks_run++;
      #1 count_unknowns("after the release");
    end

    // A register whose reset is lost can stay unknown inside yet show reset values at the outputs,
    // since an unknown 'if' condition takes the else branch: a held START must still convert
    stalls = 0;
    for (int index = 0; index < PATTERNS; index++)
      if (start[index] === 1'b1 && !finished[index]) begin
        stalls++;
        $display("STALL: pattern %0d holds START but never finished a conversion after the release", index);
      end

    // ASSERTED AGAIN between clock edges, in the middle of the conversions, and released
    #7 rst_n = 1'b0;
    #1 count_unknowns("after reset is asserted again");
    @(negedge clk);
    rst_n = 1'b1;
    clocks_run = 0;
    repeat (100) begin
      @(posedge clk);
      clocks_run++;
      #1 count_unknowns("after the second release");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_stalls = %0d", stalls);
    $display("reset_temp_ends = %0d", int'(seen_max) + int'(seen_min));
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
