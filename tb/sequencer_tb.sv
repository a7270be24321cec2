// Sequencer and Gray counter testbench
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF_PERIOD_NS = 115.75;
  localparam real PERIOD_NS = 2 * HALF_PERIOD_NS;
  localparam real TOLERANCE_NS = 0.001;
  localparam int  SEED = 4321;
  localparam int  CYCLE_LIMIT = 20000;
  localparam int  PRINTED_FAILURES = 40;

  // schedule in count-clock cycles, from the edge that samples start
  localparam int PIXEL_RESET = 19;
  localparam int AUTO_ZERO = 3;
  localparam int STEP_DELAY = 2;
  localparam int OUT2_RESET = 24;
  localparam int WINDOW = 127;
  localparam int RECOVERY = 32;
  localparam int TRANSFER = 5;
  localparam int SETTLE = 8;
  localparam int READ = 5;
  localparam int CODES = 128;

  // phase starts, a ramp block being the load, first count, window, last count and return
  localparam int RAMP_BLOCK = WINDOW + 4;
  localparam int STEP_START = PIXEL_RESET + AUTO_ZERO;
  localparam int OUT2_START = STEP_START + STEP_DELAY;
  localparam int RESET_LOAD = OUT2_START + OUT2_RESET;
  localparam int TRANSFER_START = RESET_LOAD + RAMP_BLOCK + RECOVERY;
  localparam int SETTLE_START = TRANSFER_START + TRANSFER;
  localparam int SKIP_START = SETTLE_START + SETTLE;

  // sequencer rules
  localparam real STEP_TO_WEN_NS = 26 * PERIOD_NS;
  localparam real RECOVERY_NS = 32 * PERIOD_NS;
  localparam real BUS_HOLD_NS = 150.0;

  typedef struct packed {
    logic       az;
    logic       tg;
    logic       wen_rst;
    logic       wen_sig;
    logic       precharge_n;
    logic       rsel;
    logic       count_load;
    logic       count_enable;
    logic [9:0] count_preset;
    logic       ramp_top;
    logic       ramp_run;
    logic       busy;
    logic [9:0] code;
  } outputs_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [9:0] signal_first = '0;
  logic       az, tg, wen_rst, wen_sig, precharge_n, rsel;
  logic       count_load, count_enable, ramp_top, ramp_run, busy;
  logic [9:0] count_preset, gray;

  int checks = 0;
  int failures = 0;
  int seed = SEED;

  sequencer dut (
    .clk, .rst_n, .start, .signal_first, .az, .tg, .wen_rst, .wen_sig, .precharge_n, .rsel,
    .count_load, .count_enable, .count_preset, .ramp_top, .ramp_run, .busy
  );

  gray_counter counter (
    .clk, .rst_n, .enable(count_enable), .load(count_load), .preset(count_preset), .gray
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

  function automatic logic [9:0] to_binary(input logic [9:0] code);
    logic [9:0] value;
    value[9] = code[9];
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  function automatic logic [9:0] to_gray(input logic [9:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic int conversion_cycles(input int first);
    return SKIP_START + first + RAMP_BLOCK + READ;
  endfunction

  // Reference model

  // set the outputs of one ramp block, offset counted from its load cycle
  function automatic outputs_t ramp_block(input outputs_t value, input int offset,
                                          input bit signal, input logic [9:0] first);
    logic window_on;
    window_on = offset >= 2 && offset <= WINDOW + 2;
    value.count_load = offset == 0;
    value.count_enable = offset >= 2 && offset <= WINDOW + 1;
    value.wen_rst = window_on && !signal;
    value.wen_sig = window_on && signal;
    value.ramp_run = offset >= 2 && offset <= WINDOW + 3;
    if (offset >= 1 && offset <= 2)
      value.code = first;
    else if (offset >= 3 && offset <= WINDOW + 2)
      value.code = first + 10'(offset - 2);
    else if (offset > WINDOW + 2)
      value.code = first + 10'(WINDOW);
    return value;
  endfunction

  // give the outputs of a conversion cycle, or of idle when cycle is negative
  function automatic outputs_t expected(input int cycle, input logic [9:0] first,
                                        input logic [9:0] held);
    outputs_t value;
    int signal_load;
    int read_start;
    value = '0;
    value.az = 1'b1;
    value.tg = 1'b1;
    value.code = held;
    if (cycle < 0)
      return value;

    signal_load = SKIP_START + first;
    read_start = signal_load + RAMP_BLOCK;
    value.busy = 1'b1;
    value.az = cycle < STEP_START;
    value.tg = cycle < PIXEL_RESET || (cycle >= TRANSFER_START && cycle < SETTLE_START);
    value.ramp_top = cycle >= OUT2_START;
    if (cycle >= SETTLE_START)
      value.count_preset = first;
    if (cycle >= RESET_LOAD && cycle < RESET_LOAD + RAMP_BLOCK)
      value = ramp_block(value, cycle - RESET_LOAD, 1'b0, 10'd0);
    else if (cycle >= RESET_LOAD + RAMP_BLOCK)
      value.code = 10'(WINDOW);
    if (cycle >= signal_load)
      value = ramp_block(value, cycle - signal_load, 1'b1, first);
    value.precharge_n = cycle >= read_start;
    value.rsel = cycle > read_start;
    return value;
  endfunction

  // advance the model at every rising edge
  int         model_cycle = -1;
  logic [9:0] model_first = '0;
  logic [9:0] model_held = '0;
  int         cycles_run = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_cycle = -1;
      model_held = '0;
    end else begin
      cycles_run++;
      if (model_cycle < 0) begin
        if (start) begin
          model_cycle = 0;
          model_first = signal_first;
        end
      end else if (model_cycle + 1 >= conversion_cycles(model_first)) begin
        model_cycle = -1;
        model_held = model_first + 10'(WINDOW);
      end else begin
        model_cycle++;
      end
    end
  end

  // Every-cycle comparison

  outputs_t actual, wanted;

  assign actual = '{az, tg, wen_rst, wen_sig, precharge_n, rsel, count_load, count_enable,
                    count_preset, ramp_top, ramp_run, busy, to_binary(gray)};

  task automatic compare_outputs();
    string where;
    wanted = expected(model_cycle, model_first, model_held);
    where = $sformatf("cycle %0d", model_cycle);
    if (model_cycle < 0)
      where = "idle";
    check(actual.az === wanted.az, $sformatf("%s az %b, expected %b", where, actual.az, wanted.az));
    check(actual.tg === wanted.tg, $sformatf("%s tg %b, expected %b", where, actual.tg, wanted.tg));
    check(actual.wen_rst === wanted.wen_rst,
          $sformatf("%s wen_rst %b, expected %b", where, actual.wen_rst, wanted.wen_rst));
    check(actual.wen_sig === wanted.wen_sig,
          $sformatf("%s wen_sig %b, expected %b", where, actual.wen_sig, wanted.wen_sig));
    check(actual.precharge_n === wanted.precharge_n,
          $sformatf("%s precharge_n %b, expected %b", where, actual.precharge_n, wanted.precharge_n));
    check(actual.rsel === wanted.rsel,
          $sformatf("%s rsel %b, expected %b", where, actual.rsel, wanted.rsel));
    check(actual.count_load === wanted.count_load,
          $sformatf("%s count_load %b, expected %b", where, actual.count_load, wanted.count_load));
    check(actual.count_enable === wanted.count_enable,
          $sformatf("%s count_enable %b, expected %b", where, actual.count_enable,
                    wanted.count_enable));
    check(actual.count_preset === wanted.count_preset,
          $sformatf("%s count_preset %0d, expected %0d", where, actual.count_preset,
                    wanted.count_preset));
    check(actual.ramp_top === wanted.ramp_top,
          $sformatf("%s ramp_top %b, expected %b", where, actual.ramp_top, wanted.ramp_top));
    check(actual.ramp_run === wanted.ramp_run,
          $sformatf("%s ramp_run %b, expected %b", where, actual.ramp_run, wanted.ramp_run));
    check(actual.busy === wanted.busy,
          $sformatf("%s busy %b, expected %b", where, actual.busy, wanted.busy));
    check(!$isunknown(gray) && actual.code === wanted.code,
          $sformatf("%s bus code %0d, expected %0d", where, actual.code, wanted.code));
  endtask

  // Edge times seen by the bench

  real t_clock_rise = 0.0;
  real t_az_fall = -1.0, t_tg_rise = -1.0, t_tg_fall = -1.0;
  real t_ramp_top_rise = -1.0, t_ramp_run_fall = -1.0;
  real t_wen_rst_rise = -1.0, t_wen_rst_fall = -1.0;
  real t_wen_sig_rise = -1.0, t_wen_sig_fall = -1.0;
  real t_precharge_rise = -1.0, t_rsel_rise = -1.0;
  real t_busy_rise = -1.0, t_busy_fall = -1.0, t_bus_change = -1.0;

  always @(posedge clk) t_clock_rise = $realtime;
  always @(negedge az) t_az_fall = $realtime;
  always @(posedge tg) t_tg_rise = $realtime;
  always @(negedge tg) t_tg_fall = $realtime;
  always @(posedge ramp_top) t_ramp_top_rise = $realtime;
  always @(negedge ramp_run) t_ramp_run_fall = $realtime;
  always @(posedge wen_rst) t_wen_rst_rise = $realtime;
  always @(negedge wen_rst) t_wen_rst_fall = $realtime;
  always @(posedge wen_sig) t_wen_sig_rise = $realtime;
  always @(negedge wen_sig) t_wen_sig_fall = $realtime;
  always @(posedge precharge_n) t_precharge_rise = $realtime;
  always @(posedge rsel) t_rsel_rise = $realtime;
  always @(posedge busy) t_busy_rise = $realtime;
  always @(negedge busy) t_busy_fall = $realtime;
  always @(gray) t_bus_change = $realtime;

  // check that every output changes only at a rising clock edge
  always @(az, tg, wen_rst, wen_sig, precharge_n, rsel, count_load, count_enable, count_preset,
           ramp_top, ramp_run, busy, gray)
    if (rst_n && $realtime > PERIOD_NS)
      check($realtime == t_clock_rise,
            $sformatf("an output changed %0.3f ns after the clock's rising edge",
                      $realtime - t_clock_rise));

  // Interval rules

  outputs_t   previous;
  bit         signal_phase = 1'b0;
  bit         hold_watch = 1'b0;
  real        hold_from = 0.0;
  int         window_codes = 0;
  logic [9:0] window_first = '0;
  int         wen_rst_rises = 0, wen_sig_rises = 0, rsel_rises = 0, transfers = 0;

  function automatic bit rose(input logic value, input logic last);
    return value === 1'b1 && last === 1'b0;
  endfunction

  function automatic bit fell(input logic value, input logic last);
    return value === 1'b0 && last === 1'b1;
  endfunction

  function automatic bit near(input real measured, input real target);
    return measured > target - TOLERANCE_NS && measured < target + TOLERANCE_NS;
  endfunction

  task automatic window_opened(input string name, input real t_rise, input logic [9:0] first);
    check(t_bus_change < t_rise && actual.code === first,
          $sformatf("%s rose at %0.3f ns on code %0d (bus set at %0.3f ns), expected code %0d already there",
                    name, t_rise, actual.code, t_bus_change, first));
    hold_watch = 1'b1;
    hold_from = t_rise;
    window_codes = 1;
    window_first = actual.code;
  endtask

  task automatic window_closed(input string name, input real t_fall);
    check(window_codes == CODES,
          $sformatf("%s spanned %0d codes from %0d, expected %0d", name, window_codes,
                    window_first, CODES));
    check(actual.code === window_first + 10'(CODES - 1) && t_bus_change < t_fall,
          $sformatf("%s fell at %0.3f ns on code %0d (bus set at %0.3f ns), expected during the last count %0d",
                    name, t_fall, actual.code, t_bus_change, window_first + 10'(CODES - 1)));
    check(ramp_run === 1'b1,
          $sformatf("%s fell at %0.3f ns with RAMP already back at the top", name, t_fall));
  endtask

  task automatic check_rules();
    real        interval;
    logic [9:0] changed;

    // check AZ, TG and the ramp step
    if (fell(actual.az, previous.az))
      check(tg === 1'b0 && t_tg_fall > t_busy_rise && t_tg_fall < t_az_fall,
            $sformatf("az fell at %0.3f ns, tg last fell at %0.3f ns", t_az_fall, t_tg_fall));
    if (rose(actual.ramp_top, previous.ramp_top))
      check(az === 1'b0 && t_az_fall > t_busy_rise && t_az_fall < t_ramp_top_rise,
            $sformatf("RAMP stepped at %0.3f ns, az last fell at %0.3f ns", t_ramp_top_rise,
                      t_az_fall));

    // check the reset window
    if (rose(actual.wen_rst, previous.wen_rst)) begin
      wen_rst_rises++;
      interval = t_wen_rst_rise - t_ramp_top_rise;
      check(t_ramp_top_rise > t_busy_rise && interval > STEP_TO_WEN_NS - TOLERANCE_NS,
            $sformatf("RAMP step to WEN_RST %0.3f ns, at least %0.3f ns needed", interval,
                      STEP_TO_WEN_NS));
      window_opened("wen_rst", t_wen_rst_rise, 10'd0);
    end
    if (fell(actual.wen_rst, previous.wen_rst))
      window_closed("wen_rst", t_wen_rst_fall);

    // check the transfer against the comparator's recovery
    if (rose(actual.tg, previous.tg) && actual.busy === 1'b1) begin
      transfers++;
      signal_phase = 1'b1;
      interval = t_tg_rise - t_ramp_run_fall;
      check(t_ramp_run_fall > t_busy_rise && interval > RECOVERY_NS - TOLERANCE_NS,
            $sformatf("reset window end to transfer %0.3f ns, at least %0.3f ns needed", interval,
                      RECOVERY_NS));
    end

    // check the signal window
    if (rose(actual.wen_sig, previous.wen_sig)) begin
      wen_sig_rises++;
      interval = t_wen_sig_rise - t_tg_fall;
      check(near(interval, (SETTLE + model_first + 2) * PERIOD_NS),
            $sformatf("transfer end to WEN_SIG %0.3f ns with signal_first %0d, expected %0.3f ns",
                      interval, model_first, (SETTLE + model_first + 2) * PERIOD_NS));
      window_opened("wen_sig", t_wen_sig_rise, model_first);
    end
    if (fell(actual.wen_sig, previous.wen_sig))
      window_closed("wen_sig", t_wen_sig_fall);

    // time the first code's hold after WEN rises
    if (hold_watch && t_bus_change > hold_from) begin
      hold_watch = 1'b0;
      check(t_bus_change - hold_from > BUS_HOLD_NS - TOLERANCE_NS,
            $sformatf("first code held %0.3f ns after WEN rose, at least %0.3f ns needed",
                      t_bus_change - hold_from, BUS_HOLD_NS));
    end

    // follow the codes under WEN
    // Icarus 13 miscounts $countones of an expression, so the XOR goes into a variable first.
    if ((wen_rst === 1'b1 || wen_sig === 1'b1) && actual.code !== previous.code
        && !rose(actual.wen_rst, previous.wen_rst) && !rose(actual.wen_sig, previous.wen_sig)) begin
      window_codes++;
      changed = to_gray(previous.code) ^ gray;
      check($countones(changed) == 1 && actual.code === previous.code + 10'd1,
            $sformatf("bus stepped from code %0d to %0d under WEN", previous.code, actual.code));
    end

    // keep TG and the other window's WEN off the running ramp
    if (ramp_run === 1'b1) begin
      check(tg === 1'b0, "tg high while the ramp runs");
      check(signal_phase ? wen_rst === 1'b0 : wen_sig === 1'b0,
            $sformatf("%s high while the %s ramp runs", signal_phase ? "wen_rst" : "wen_sig",
                      signal_phase ? "signal" : "reset"));
    end
    if (signal_phase)
      check(wen_rst === 1'b0, "wen_rst high in the signal phase");

    // check the read-out
    if (rose(actual.rsel, previous.rsel)) begin
      rsel_rises++;
      check(wen_sig === 1'b0 && t_wen_sig_fall > t_busy_rise && t_wen_sig_fall < t_rsel_rise,
            $sformatf("rsel rose at %0.3f ns, wen_sig last fell at %0.3f ns", t_rsel_rise,
                      t_wen_sig_fall));
      check(precharge_n === 1'b1 && t_precharge_rise > t_busy_rise
            && t_precharge_rise < t_rsel_rise,
            $sformatf("rsel rose at %0.3f ns, precharge_n last rose at %0.3f ns", t_rsel_rise,
                      t_precharge_rise));
    end

    // count one of each edge a conversion
    if (fell(actual.busy, previous.busy)) begin
      check(wen_rst_rises == 1 && wen_sig_rises == 1 && transfers == 1 && rsel_rises == 1,
            $sformatf("conversion raised wen_rst %0d, wen_sig %0d, the transfer %0d, rsel %0d times",
                      wen_rst_rises, wen_sig_rises, transfers, rsel_rises));
      signal_phase = 1'b0;
      wen_rst_rises = 0;
      wen_sig_rises = 0;
      transfers = 0;
      rsel_rises = 0;
    end
  endtask

  // compare mid-cycle, where every output is settled
  always @(negedge clk) begin
    if (rst_n) begin
      compare_outputs();
      check_rules();
    end
    previous = actual;
  end

  // Stimulus

  int conversions = 0;

  task automatic wait_idle();
    while (model_cycle >= 0)
      @(negedge clk);
  endtask

  // run one conversion, with start held for hold cycles and stray starts at the given cycles
  task automatic convert(input int first, input int gap, input int hold, input int stray_a,
                         input int stray_b, input bit scramble);
    real   busy_ns;
    string strays;
    string moving;
    wait_idle();
    repeat (gap) @(negedge clk);
    signal_first = 10'(first);
    start = 1'b1;
    repeat (hold) @(negedge clk);
    start = 1'b0;
    while (model_cycle >= 0) begin
      start = model_cycle == stray_a || model_cycle == stray_b;
      if (scramble)
        signal_first = 10'($random(seed));
      @(negedge clk);
    end
    start = 1'b0;
    conversions++;
    busy_ns = t_busy_fall - t_busy_rise;
    strays = "no stray start";
    if (stray_a >= 0)
      strays = $sformatf("stray starts at cycles %0d and %0d", stray_a, stray_b);
    moving = "";
    if (scramble)
      moving = " then moving";
    $display("conversion %0d: signal_first %0d%s, start held %0d cycles, %s, busy %0.1f ns (%0.2f cycles), %0d checks, %0d failures",
             conversions, first, moving, hold, strays, busy_ns,
             busy_ns / PERIOD_NS, checks, failures);
  endtask

  // stop a run that hangs, by cycle count
  always @(posedge clk)
    if (cycles_run > CYCLE_LIMIT) begin
      check(1'b0, $sformatf("still running after %0d cycles", CYCLE_LIMIT));
      finish_run();
    end

  task automatic finish_run();
    $display("%0d passed, %0d failed", checks - failures, failures);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    int first;

    // apply reset and release it on a falling edge
    #0.5 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(negedge clk);
    $display("reset: idle outputs compared for 4 cycles, %0d checks, %0d failures", checks,
             failures);

    // run the edge codes back to back
    convert(0, 2, 1, -1, -1, 1'b0);
    convert(1, 0, 1, -1, -1, 1'b0);
    convert(896, 0, 1, -1, -1, 1'b0);
    convert(0, 0, 1, -1, -1, 1'b0);

    // run random codes with a held start, stray starts and signal_first moving after start
    first = 2 + $unsigned($random(seed)) % 894;
    convert(first, 3, 1, -1, -1, 1'b1);
    first = 2 + $unsigned($random(seed)) % 894;
    convert(first, 0, 6, -1, -1, 1'b0);
    first = 2 + $unsigned($random(seed)) % 894;
    convert(first, 1, 1, 120, conversion_cycles(first) - 1, 1'b0);
    first = 2 + $unsigned($random(seed)) % 894;
    convert(first, 0, 1, 10, 300, 1'b1);
    convert(896, 5, 3, 50, 220, 1'b1);

    repeat (4) @(negedge clk);
    finish_run();
  end

endmodule
