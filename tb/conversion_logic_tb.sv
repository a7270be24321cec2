// Conversion logic testbench with a behavioural latch bank
`timescale 1ns / 1ps

module conversion_logic_tb;

  localparam real HALF_PERIOD_NS = 115.75;
  localparam int  WINDOW = 128;
  localparam int  NEVER = 1000;
  localparam int  CYCLE_LIMIT = 2000;
  localparam int  PRINTED_FAILURES = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [9:0]  signal_first = '0;
  logic [19:0] rbl;
  logic        az, tg, wen_rst, wen_sig, precharge_n, rsel, ramp_top, ramp_run, busy;
  logic [9:0]  gray, reset_code, signal_code;
  logic [10:0] cds_code;
  logic        under_range, over_range, valid;

  int checks = 0;
  int failures = 0;

  conversion_logic dut (.*);

  always #HALF_PERIOD_NS clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= PRINTED_FAILURES)
        $display("FAIL %0.3f ns: %s", $realtime, what);
      else if (failures == PRINTED_FAILURES + 1)
        $display("FAIL further failures are counted but not printed");
    end
  endtask

  // Latch bank

  // follow the bus while WEN is high and OUT2 low, and load it once as WEN rises
  // The trip is the window cycle at which OUT2 rises, -1 for OUT2 already high
  // as WEN rises and NEVER for a ramp that never reaches FD.
  int         reset_trip, signal_trip;
  int         reset_cycle = 0, signal_cycle = 0;
  logic [9:0] reset_word = '0, signal_word = '0;

  always @(negedge clk) begin
    if (wen_rst === 1'b1) begin
      if (reset_cycle == 0 || reset_cycle <= reset_trip)
        reset_word = gray;
      reset_cycle++;
    end else begin
      reset_cycle = 0;
    end
    if (wen_sig === 1'b1) begin
      if (signal_cycle == 0 || signal_cycle <= signal_trip)
        signal_word = gray;
      signal_cycle++;
    end else begin
      signal_cycle = 0;
    end
  end

  // bits 0 to 9 hold the reset word and 10 to 19 the signal word, a stored 1
  // pulling its read line low
  assign rbl = rsel === 1'b1 ? ~{signal_word, reset_word} : '1;

  // Conversions

  function automatic int stored_offset(input int trip);
    if (trip < 0)
      return 0;
    if (trip >= WINDOW - 1)
      return WINDOW - 1;
    return trip;
  endfunction

  task automatic convert(input int first, input int reset_at, input int signal_at);
    int    cycles = 0;
    int    valid_pulses = 0;
    int    reset_value, signal_value;
    bit    expected_under, expected_over;
    string what;

    reset_trip = reset_at;
    signal_trip = signal_at;
    @(negedge clk);
    signal_first = 10'(first);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    signal_first = ~signal_first;
    while ((busy === 1'b1 || valid_pulses == 0) && cycles < CYCLE_LIMIT) begin
      @(negedge clk);
      cycles++;
      valid_pulses += valid === 1'b1;
    end
    repeat (3) begin
      @(negedge clk);
      valid_pulses += valid === 1'b1;
    end

    reset_value = stored_offset(reset_at);
    signal_value = first + stored_offset(signal_at);
    expected_under = reset_at <= 0 || signal_at <= 0;
    expected_over = reset_at >= WINDOW - 1 || signal_at >= WINDOW - 1;
    what = $sformatf("first %0d, trips %0d and %0d:", first, reset_at, signal_at);
    check(valid_pulses == 1, $sformatf("%s %0d valid pulses", what, valid_pulses));
    check(reset_code === 10'(reset_value),
          $sformatf("%s reset_code %0d, expected %0d", what, reset_code, reset_value));
    check(signal_code === 10'(signal_value),
          $sformatf("%s signal_code %0d, expected %0d", what, signal_code, signal_value));
    check(!$isunknown(cds_code) && $signed(cds_code) == signal_value - reset_value,
          $sformatf("%s cds_code %0d, expected %0d", what, $signed(cds_code),
                    signal_value - reset_value));
    check(under_range === expected_under,
          $sformatf("%s under_range %b, expected %b", what, under_range, expected_under));
    check(over_range === expected_over,
          $sformatf("%s over_range %b, expected %b", what, over_range, expected_over));
    $display("conversion: first %0d, trips %0d and %0d, codes %0d and %0d, cds %0d, under %b, over %b, %0d checks, %0d failures",
             first, reset_at, signal_at, reset_code, signal_code, $signed(cds_code), under_range,
             over_range, checks, failures);
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // in range, then each window end
    convert(300, 40, 90);
    convert(0, 1, 126);
    convert(896, 126, 1);
    convert(5, -1, 60);
    convert(5, 0, 60);
    convert(120, 60, -1);
    convert(120, 60, 0);
    convert(700, NEVER, 30);
    convert(700, 127, 30);
    convert(64, 30, NEVER);
    convert(896, 70, NEVER);
    convert(1, -1, NEVER);

    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
