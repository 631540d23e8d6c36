// Conversions of the real-number model with the LIMOS logic, one a line of a jobs file.
`timescale 1ns / 1ps

module limos_model_tb;

  localparam real PERIOD_NS = 50.0;  // 20 MHz
  localparam int  SETTLE    = 33;    // reset clocks between conversions, one more than the logic needs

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

  // CONVERSION
  task automatic convert(input logic fast, input int setting, input real temperature, input real supply,
                         output int clocks);
    range  = fast;
    fstrim = 4'(setting);
    temp_c = temperature;
    vdda   = supply;
    repeat (SETTLE) @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    clocks = 0;
    while (done !== 1'b1) begin
      @(posedge clk);
      if (rst_ramp === 1'b0) clocks++;
    end
    #1;
  endtask

  initial begin
    string params_path;
    string jobs_path;
    string line;
    string key;
    string range_name;
    int    file;
    int    line_number;
    int    count;
    int    setting;
    int    clocks;
    real   temperature;
    real   supply;
    int    words[4];

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "limos_model_tb: no +params=FILE");
    if (!$value$plusargs("jobs=%s", jobs_path)) $fatal(1, "limos_model_tb: no +jobs=FILE");
    analog.load(params_path);

    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;

    file = $fopen(jobs_path, "r");
    if (file == 0) $fatal(1, "limos_model_tb: jobs file %s not found", jobs_path);
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count <= 0 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "words") begin
        count = $sscanf(line, "%s %d %d %d %d", key, words[0], words[1], words[2], words[3]);
        if (count != 5) $fatal(1, "%s:%0d: expected 'words GAIN_FINE OFFSET_FINE GAIN_FAST OFFSET_FAST'", jobs_path, line_number);
        gain_fine   = 16'(words[0]);
        offset_fine = 16'(words[1]);
        gain_fast   = 16'(words[2]);
        offset_fast = 16'(words[3]);
      end else if (key == "reset") begin
        // the logic returns to the fine range, as after power-up
        @(posedge clk);
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
      end else if (key == "convert") begin
        count = $sscanf(line, "%s %s %d %f %f", key, range_name, setting, temperature, supply);
        if (count != 5 || !(range_name == "fine" || range_name == "fast") || setting < 0 || setting > 15)
          $fatal(1, "%s:%0d: expected 'convert fine|fast FSTRIM TEMP_C VDDA_V'", jobs_path, line_number);
        convert(range_name == "fast", setting, temperature, supply, clocks);
        $display("conversion %s %0d %.3f %.3f code %0d ovf %0d udf %0d temp %0d clocks %0d",
                 range_name, setting, temperature, supply, code, ovf, udf, temp, clocks);
      end else begin
        $fatal(1, "%s:%0d: unknown job '%s'", jobs_path, line_number, key);
      end
    end
    $fclose(file);
    $display("jobs done");
    $finish;
  end

endmodule
