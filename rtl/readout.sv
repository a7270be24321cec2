// CDS read-out
`timescale 1ns / 1ps

module readout #(
  parameter int WIDTH = 10,
  parameter int WINDOW_CODES = 128
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               rsel,
  input  logic [2*WIDTH-1:0] rbl,
  input  logic [WIDTH-1:0]   window_first,
  output logic [WIDTH-1:0]   reset_code,
  output logic [WIDTH-1:0]   signal_code,
  output logic [WIDTH:0]     cds_code,
  output logic               under_range,
  output logic               over_range,
  output logic               valid
);

  localparam logic [WIDTH:0] LAST_OFFSET = (WIDTH + 1)'(WINDOW_CODES - 1);

  logic               rsel_seen;
  logic               captured;
  logic [WIDTH-1:0]   reset_gray, signal_gray, first;
  logic [WIDTH-1:0]   reset_binary, signal_binary;
  logic [WIDTH:0]     reset_offset, signal_offset;

  // sample the read lines once, on the first edge after RSEL rises
  // A stored 1 pulls its line low. The first edge leaves the selected port one
  // cycle to discharge the line and stays well ahead of the slow discharge by
  // the column's unselected ports.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rsel_seen <= 1'b0;
      captured <= 1'b0;
      reset_gray <= '0;
      signal_gray <= '0;
      first <= '0;
    end else begin
      rsel_seen <= rsel;
      captured <= rsel && !rsel_seen;
      if (rsel && !rsel_seen) begin
        reset_gray <= ~rbl[WIDTH-1:0];
        signal_gray <= ~rbl[2*WIDTH-1:WIDTH];
        first <= window_first;
      end
    end
  end

  // decode both words, each binary bit the parity of the Gray bits above it
  for (genvar index = 0; index < WIDTH; index++) begin : decode
    assign reset_binary[index] = ^(reset_gray >> index);
    assign signal_binary[index] = ^(signal_gray >> index);
  end

  // place each word in its window
  // The offsets are one bit wider than a word, so a word below its window's
  // first count comes out negative instead of wrapping.
  assign reset_offset = {1'b0, reset_binary};
  assign signal_offset = {1'b0, signal_binary} - {1'b0, first};

  // register the difference and the flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_code <= '0;
      signal_code <= '0;
      cds_code <= '0;
      under_range <= 1'b0;
      over_range <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= captured;
      if (captured) begin
        reset_code <= reset_binary;
        signal_code <= signal_binary;
        cds_code <= {1'b0, signal_binary} - {1'b0, reset_binary};
        under_range <= reset_offset == '0 || signal_offset == '0 || signal_offset[WIDTH];
        over_range <= reset_offset >= LAST_OFFSET
                      || (!signal_offset[WIDTH] && signal_offset >= LAST_OFFSET);
      end
    end
  end

endmodule
