// Wrapper of limos_ctrl for the ngspice d_cosim model with Icarus (simulation "ivlng").
`timescale 1ns / 1ps

module limos_ctrl_cosim (
  input  wire [4:0]  din,   // {cmp, range, start, rst_n, clk}
  output wire [14:0] dout   // {udf, ovf, done, code[9:0], range_q, rst_ramp}
);

  logic [4:0] held = '0;  // last known level of each input bit

  // An adc_bridge gives x between in_low and in_high, and 0 -> x -> 1 is two posedges in
  // Verilog, so the clock would count twice. Each bit keeps its last known level instead.
  always @(din)
    for (int index = 0; index < 5; index++)
      if (!$isunknown(din[index])) held[index] = din[index];

  // The shim maps the first bit of an XSPICE port vector to the most significant bit,
  // so the instance lists the bits in the order of the concatenations above.
  limos_ctrl ctrl (
    .clk      (held[0]),
    .rst_n    (held[1]),
    .start    (held[2]),
    .range    (held[3]),
    .cmp      (held[4]),
    .rst_ramp (dout[0]),
    .range_q  (dout[1]),
    .code     (dout[11:2]),
    .done     (dout[12]),
    .ovf      (dout[13]),
    .udf      (dout[14])
  );

endmodule
