// Gray counter testbench
`timescale 1ns / 1ps

module gray_counter_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       load = 1'b0;
  logic [9:0] preset = '0;
  logic [9:0] gray;
  logic [9:0] previous;
  int         checks = 0;
  int         failures = 0;

  gray_counter dut (.*);

  always #115.75 clk = ~clk;

  function automatic logic [9:0] to_binary(input logic [9:0] code);
    logic [9:0] value;
    value[9] = code[9];
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  task automatic expect_value(input logic [9:0] binary, input string what);
    checks++;
    if ($isunknown(gray) || to_binary(gray) !== binary) begin
      failures++;
      $display("FAIL %s: gray %b, expected binary %0d", what, gray, binary);
    end
  endtask

  initial begin
    // apply reset
    #20 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    expect_value(10'd0, "after reset");

    // count a reset window from zero
    @(negedge clk) enable = 1'b1;
    previous = gray;
    for (int count = 1; count < 128; count++) begin
      @(negedge clk);
      expect_value(count[9:0], "reset window");
      checks++;
      if ($countones(gray ^ previous) != 1) begin
        failures++;
        $display("FAIL more than one bit changed at count %0d", count);
      end
      previous = gray;
    end

    // hold with the enable low
    enable = 1'b0;
    repeat (5) @(negedge clk);
    expect_value(10'd127, "hold");

    // preset a signal window and count through the top
    preset = 10'd1000;
    load = 1'b1;
    @(negedge clk) load = 1'b0;
    expect_value(10'd1000, "preset");
    enable = 1'b1;
    repeat (30) @(negedge clk);
    expect_value(10'd6, "wrap");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
