// Read-out testbench
`timescale 1ns / 1ps

module readout_tb;

  localparam real HALF_PERIOD_NS = 115.75;
  localparam int  SEED = 2718;
  localparam int  CODES = 1024;
  localparam int  WINDOW = 128;
  localparam int  LAST_FIRST = CODES - WINDOW;
  localparam int  RSEL_CYCLES = 4;
  localparam int  PRINTED_FAILURES = 40;

  // window ends
  int boundary_firsts[5] = '{0, 1, 100, 500, LAST_FIRST};
  int reset_words[7] = '{0, 1, 63, 126, 127, 128, 1023};
  int signal_offsets[7] = '{-1, 0, 1, 64, 126, 127, 128};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        rsel = 1'b0;
  logic [19:0] rbl = '1;
  logic [9:0]  window_first = '0;
  logic [9:0]  reset_code, signal_code;
  logic [10:0] cds_code;
  logic        under_range, over_range, valid;

  int checks = 0;
  int failures = 0;
  int reads = 0;
  int under_seen = 0;
  int over_seen = 0;
  int seed = SEED;

  readout dut (
    .clk, .rst_n, .rsel, .rbl, .window_first, .reset_code, .signal_code, .cds_code,
    .under_range, .over_range, .valid
  );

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

  // Reference model

  // look the binary value of every Gray word up in a table built by encoding
  int gray_of[CODES];
  int binary_of[CODES];

  function automatic void build_table();
    for (int value = 0; value < CODES; value++) begin
      gray_of[value] = value ^ (value >> 1);
      binary_of[gray_of[value]] = value;
    end
  endfunction

  // A word at or before its window's first count is under range, and one at
  // or after its last count is over range.
  function automatic bit expect_under(input int reset_value, input int signal_value, input int first);
    return reset_value <= 0 || signal_value <= first;
  endfunction

  function automatic bit expect_over(input int reset_value, input int signal_value, input int first);
    return reset_value >= WINDOW - 1 || signal_value >= first + WINDOW - 1;
  endfunction

  // Read cycle

  // present both words on the read lines as the bank does, a stored 1 pulling its line low
  // The lines drift low after the first edge, as unselected ports discharge
  // them, so a read-out that samples late reads other words.
  task automatic read_words(input int reset_value, input int signal_value, input int first);
    logic [19:0] lines;
    int          expected_cds;
    bit          expected_under, expected_over;
    string       what;

    lines = ~{10'(gray_of[signal_value]), 10'(gray_of[reset_value])};
    @(negedge clk);
    rbl = '1;
    window_first = 10'(first);
    @(negedge clk);
    rsel = 1'b1;
    rbl = lines;
    for (int cycle = 1; cycle < RSEL_CYCLES; cycle++) begin
      @(negedge clk);
      rbl = lines & 20'($random(seed));
      window_first = 10'($random(seed));
      check(valid === (cycle == 2), $sformatf("valid %b %0d cycles into RSEL", valid, cycle));
    end
    @(negedge clk);
    rsel = 1'b0;
    rbl = 'x;
    check(valid === 1'b0, "valid high at the end of RSEL");

    reads++;
    expected_cds = signal_value - reset_value;
    expected_under = expect_under(reset_value, signal_value, first);
    expected_over = expect_over(reset_value, signal_value, first);
    under_seen += expected_under;
    over_seen += expected_over;
    what = $sformatf("words %0d and %0d, first %0d:", reset_value, signal_value, first);
    check(reset_code === 10'(binary_of[gray_of[reset_value]]),
          $sformatf("%s reset_code %0d", what, reset_code));
    check(signal_code === 10'(binary_of[gray_of[signal_value]]),
          $sformatf("%s signal_code %0d", what, signal_code));
    check(!$isunknown(cds_code) && $signed(cds_code) == expected_cds,
          $sformatf("%s cds_code %0d, expected %0d", what, $signed(cds_code), expected_cds));
    check(under_range === expected_under,
          $sformatf("%s under_range %b, expected %b", what, under_range, expected_under));
    check(over_range === expected_over,
          $sformatf("%s over_range %b, expected %b", what, over_range, expected_over));
  endtask

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Stimulus

  initial begin
    int first;
    int signal_value;

    build_table();

    // apply reset and check the idle outputs
    #0.5 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check({reset_code, signal_code, cds_code, under_range, over_range, valid} === '0,
          "outputs not cleared by reset");

    // every reset word
    for (int value = 0; value < CODES; value++) begin
      first = random_below(LAST_FIRST + 1);
      read_words(value, first + random_below(WINDOW), first);
    end
    $display("reset words 0 to %0d: %0d checks, %0d failures", CODES - 1, checks, failures);

    // every signal word
    for (int value = 0; value < CODES; value++) begin
      first = value < WINDOW ? random_below(value + 1) : value - random_below(WINDOW);
      first = first > LAST_FIRST ? LAST_FIRST : first;
      read_words(random_below(WINDOW), value, first);
    end
    $display("signal words 0 to %0d: %0d checks, %0d failures", CODES - 1, checks, failures);

    // both window ends
    for (int first_index = 0; first_index < 5; first_index++)
      for (int reset_index = 0; reset_index < 7; reset_index++)
        for (int offset_index = 0; offset_index < 7; offset_index++) begin
          first = boundary_firsts[first_index];
          signal_value = first + signal_offsets[offset_index];
          if (signal_value >= 0 && signal_value < CODES)
            read_words(reset_words[reset_index], signal_value, first);
        end
    $display("window ends: %0d reads, %0d under range, %0d over range, %0d checks, %0d failures",
             reads, under_seen, over_seen, checks, failures);

    // outputs hold until the next read
    repeat (3) @(negedge clk);
    check(valid === 1'b0 && !$isunknown({reset_code, signal_code, cds_code}),
          "outputs changed or went unknown between reads");

    if (under_seen == 0 || over_seen == 0 || under_seen == reads || over_seen == reads)
      check(1'b0, "the reads did not exercise both flags both ways");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
