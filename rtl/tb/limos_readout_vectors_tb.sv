// Vectors through limos_readout: one line a vector in, the TEMP it gives out.
`timescale 1ns / 1ps

module limos_readout_vectors_tb;

  logic [9:0]         code;
  logic               range;
  logic               ovf;
  logic               udf;
  logic [15:0]        gain_fine;
  logic signed [15:0] offset_fine;
  logic [15:0]        gain_fast;
  logic signed [15:0] offset_fast;
  logic signed [15:0] temp;

  limos_readout dut (.*);

  // Vectors file, '#' comments:
  //   CODE RANGE OVF UDF GAIN_FINE OFFSET_FINE GAIN_FAST OFFSET_FAST   (RANGE 1 fast, 0 fine)
  // Out, one a vector: temp LINE TEMP
  initial begin
    string path;
    string line;
    string first;
    int    file;
    int    line_number;
    int    count;
    int    vectors;
    int    fields[8];

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "limos_readout_vectors_tb: no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "limos_readout_vectors_tb: vectors file %s not found", path);
    line_number = 0;
    vectors = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      first = "";
      count = $sscanf(line, "%s", first);
      if (count <= 0 || first.len() == 0 || first.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%d %d %d %d %d %d %d %d", fields[0], fields[1], fields[2], fields[3],
                      fields[4], fields[5], fields[6], fields[7]);
      if (count != 8 || fields[0] < 0 || fields[0] > 1023 || fields[1] < 0 || fields[1] > 1
          || fields[2] < 0 || fields[2] > 1 || fields[3] < 0 || fields[3] > 1
          || fields[4] < 0 || fields[4] > 65535 || fields[5] < -32768 || fields[5] > 32767
          || fields[6] < 0 || fields[6] > 65535 || fields[7] < -32768 || fields[7] > 32767)
        $fatal(1, "%s:%0d: expected 'CODE RANGE OVF UDF GAIN_FINE OFFSET_FINE GAIN_FAST OFFSET_FAST'",
               path, line_number);
      code        = 10'(fields[0]);
      range       = fields[1][0];
      ovf         = fields[2][0];
      udf         = fields[3][0];
      gain_fine   = 16'(fields[4]);
      offset_fine = 16'(fields[5]);
      gain_fast   = 16'(fields[6]);
      offset_fast = 16'(fields[7]);
      #1;
      if ($isunknown(temp)) $fatal(1, "%s:%0d: TEMP is unknown", path, line_number);
      $display("temp %0d %0d", line_number, temp);
      vectors++;
    end
    $fclose(file);
    $display("vectors = %0d", vectors);
    $finish;
  end

endmodule
