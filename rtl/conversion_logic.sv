// Conversion logic
`timescale 1ns / 1ps

module conversion_logic #(
  parameter int WIDTH = 10
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [WIDTH-1:0]   signal_first,
  input  logic [2*WIDTH-1:0] rbl,
  output logic               az,
  output logic               tg,
  output logic               wen_rst,
  output logic               wen_sig,
  output logic               precharge_n,
  output logic               rsel,
  output logic               ramp_top,
  output logic               ramp_run,
  output logic               busy,
  output logic [WIDTH-1:0]   gray,
  output logic [WIDTH-1:0]   reset_code,
  output logic [WIDTH-1:0]   signal_code,
  output logic [WIDTH:0]     cds_code,
  output logic               under_range,
  output logic               over_range,
  output logic               valid
);

  logic             count_load, count_enable;
  logic [WIDTH-1:0] count_preset;

  sequencer #(.WIDTH(WIDTH)) sequencer (
    .clk, .rst_n, .start, .signal_first, .az, .tg, .wen_rst, .wen_sig, .precharge_n, .rsel,
    .count_load, .count_enable, .count_preset, .ramp_top, .ramp_run, .busy
  );

  gray_counter #(.WIDTH(WIDTH)) counter (
    .clk, .rst_n, .enable(count_enable), .load(count_load), .preset(count_preset), .gray
  );

  // The preset holds the signal window's first code through the read, so the
  // read-out takes it from there and not from signal_first, which may move.
  readout #(.WIDTH(WIDTH)) readout (
    .clk, .rst_n, .rsel, .rbl, .window_first(count_preset), .reset_code, .signal_code,
    .cds_code, .under_range, .over_range, .valid
  );

endmodule
