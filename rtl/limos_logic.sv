// Logic of LIMOS: conversion control and the trim readout of its code.
`timescale 1ns / 1ps

module limos_logic (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               range,
  input  logic               cmp,
  input  logic [15:0]        gain_fine,
  input  logic signed [15:0] offset_fine,
  input  logic [15:0]        gain_fast,
  input  logic signed [15:0] offset_fast,
  output logic               rst_ramp,
  output logic               range_q,
  output logic [9:0]         code,
  output logic               done,
  output logic               ovf,
  output logic               udf,
  output logic signed [15:0] temp
);

  limos_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .range    (range),
    .cmp      (cmp),
    .rst_ramp (rst_ramp),
    .range_q  (range_q),
    .code     (code),
    .done     (done),
    .ovf      (ovf),
    .udf      (udf)
  );

  limos_readout readout (
    .code        (code),
    .range       (range_q),
    .ovf         (ovf),
    .udf         (udf),
    .gain_fine   (gain_fine),
    .offset_fine (offset_fine),
    .gain_fast   (gain_fast),
    .offset_fast (offset_fast),
    .temp        (temp)
  );

endmodule
