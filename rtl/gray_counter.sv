// Gray count bus
`timescale 1ns / 1ps

module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             load,
  input  logic [WIDTH-1:0] preset,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // next binary count
  always_comb begin
    if (load)
      count_next = preset;
    else if (enable)
      count_next = count + 1'b1;
    else
      count_next = count;
  end

  // register count and its Gray code together, so the bus never glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
