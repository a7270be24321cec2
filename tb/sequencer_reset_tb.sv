// Conversion logic reset test
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real HALF_PERIOD_NS = 115.75;
  localparam int  SEED = 977;
  localparam int  IDLE_CYCLES = 40;
  localparam int  RESET_CYCLES = 3;
  localparam int  CONVERSION_LIMIT = 1500;
  localparam int  TAIL_CYCLES = 8;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic [9:0] signal_first = 'x;
  logic [19:0] rbl = 'x;
  logic       az, tg, wen_rst, wen_sig, precharge_n, rsel;
  logic       ramp_top, ramp_run, busy;
  logic [9:0] gray, reset_code, signal_code;
  logic [10:0] cds_code;
  logic       under_range, over_range, valid;
  logic [64:0] outputs;

  int seed = SEED;
  int unknowns = 0;
  int samples = 0;

  conversion_logic dut (
    .clk, .rst_n, .start, .signal_first, .rbl, .az, .tg, .wen_rst, .wen_sig, .precharge_n,
    .rsel, .ramp_top, .ramp_run, .busy, .gray, .reset_code, .signal_code, .cds_code,
    .under_range, .over_range, .valid
  );

  assign outputs = {az, tg, wen_rst, wen_sig, precharge_n, rsel, ramp_top, ramp_run, busy, gray,
                    reset_code, signal_code, cds_code, under_range, over_range, valid,
                    dut.count_load, dut.count_enable, dut.count_preset};

  // drive the read lines with known words while RSEL is high, and leave them
  // partly unknown otherwise
  always @(negedge clk)
    rbl <= rsel === 1'b1 ? 20'($random(seed)) : {random_bits(), random_bits()};

  function automatic int unknown_bits();
    int found = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        found++;
    return found;
  endfunction

  // count unknown output bits just after each rising edge
  task automatic sample(input int cycles, input string what);
    int found = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      samples++;
      found += unknown_bits();
    end
    unknowns += found;
    $display("%s: %0d edges, %0d unknown bits", what, cycles, found);
  endtask

  function automatic logic random_bit();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  // bits that are each 0, 1 or unknown
  function automatic logic [9:0] random_bits();
    logic [9:0] value;
    for (int index = 0; index < 10; index++)
      value[index] = random_bit();
    return value;
  endfunction

  initial begin
    int cycles;
    int found;

    // start the clock late, with reset and every input unknown or random
    #50;
    fork
      forever begin
        clk = 1'b0;
        #HALF_PERIOD_NS clk = 1'b1;
        #HALF_PERIOD_NS;
      end
    join_none
    repeat (3) @(negedge clk) begin
      start = random_bit();
      signal_first = random_bits();
    end

    // hold reset with start and signal_first random or unknown
    rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      start = random_bit();
      signal_first = random_bits();
      sample(1, "reset held");
    end
    @(negedge clk) begin
      rst_n = 1'b1;
      start = 1'b0;
    end

    // idle with start low and signal_first left partly unknown
    sample(IDLE_CYCLES, "start low");

    // run one conversion
    @(negedge clk) begin
      signal_first = 10'($unsigned($random(seed)) % 897);
      start = 1'b1;
    end
    @(negedge clk) start = 1'b0;
    cycles = 0;
    found = 0;
    while (busy === 1'b1 && cycles < CONVERSION_LIMIT) begin
      @(posedge clk);
      #1;
      samples++;
      found += unknown_bits();
      cycles++;
    end
    unknowns += found;
    if (cycles == 0 || busy !== 1'b0) begin
      $display("FATAL the conversion with signal_first %0d did not start or end within %0d cycles",
               signal_first, CONVERSION_LIMIT);
      $finish;
    end
    $display("conversion with signal_first %0d: %0d edges, %0d unknown bits", signal_first, cycles,
             found);
    sample(TAIL_CYCLES, "idle after the conversion");

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
