// Trim arithmetic of LIMOS: a raw code of either range to temperature in 1/256 C.
`timescale 1ns / 1ps

module limos_readout (
  input  logic [9:0]         code,
  input  logic               range,        // 1 fast 8 bit, 0 fine 10 bit
  input  logic               ovf,
  input  logic               udf,
  input  logic [15:0]        gain_fine,    // C/LSB in 2^-14 C, unsigned
  input  logic signed [15:0] offset_fine,  // C at mid-scale in 2^-8 C
  input  logic [15:0]        gain_fast,
  input  logic signed [15:0] offset_fast,
  output logic signed [15:0] temp          // 2^-8 C, saturated
);

  localparam int SHIFT = 6;  // 2^-14 C accumulator to 2^-8 C
  localparam logic signed [15:0] TEMP_MAX = 16'sh7fff;
  localparam logic signed [15:0] TEMP_MIN = -16'sh8000;

  // The accumulator is wide enough for any code and any pair of words, so it never wraps;
  // words from the trim keep it inside 24 bits, and the result saturates either way.
  logic signed [10:0] centred;
  logic signed [16:0] gain;
  logic signed [15:0] offset;
  logic signed [28:0] accumulator;
  logic signed [22:0] rounded;

  assign centred     = range ? $signed({3'b000, code[7:0]}) - 11'sd128 : $signed({1'b0, code}) - 11'sd512;
  assign gain        = $signed({1'b0, range ? gain_fast : gain_fine});
  assign offset      = range ? offset_fast : offset_fine;
  assign accumulator = centred * gain + (29'(offset) <<< SHIFT);

  // round half up: add a half, then an arithmetic shift floors
  assign rounded = 23'((accumulator + 29'sd32) >>> SHIFT);

  assign temp = ovf                    ? TEMP_MAX :
                udf                    ? TEMP_MIN :
                rounded > 23'(TEMP_MAX) ? TEMP_MAX :
                rounded < 23'(TEMP_MIN) ? TEMP_MIN : rounded[15:0];

endmodule
