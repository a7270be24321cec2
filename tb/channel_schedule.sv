// Conversion schedule for the channel bench
`timescale 1ns / 1ps

module channel_schedule;

  localparam real HALF_PERIOD_NS = 115.75;
  localparam int START_CYCLE = 8;
  localparam int PRIOR_CYCLE = 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [9:0] signal_first = '0;
  logic       az, tg, wen_rst, wen_sig, precharge_n, rsel;
  logic       count_load, count_enable, ramp_top, ramp_run, busy;
  logic [9:0] count_preset, gray;

  // previous frame's word, written by the bench before the conversion
  logic       prior_load = 1'b0;
  logic       prior_wen = 1'b0;
  logic [9:0] prior_word = '0;

  logic       wen_rst_pin, wen_sig_pin, load_pin;
  logic [9:0] preset_pin;
  int         file;
  string      path;

  sequencer dut (
    .clk, .rst_n, .start, .signal_first, .az, .tg, .wen_rst, .wen_sig, .precharge_n, .rsel,
    .count_load, .count_enable, .count_preset, .ramp_top, .ramp_run, .busy
  );

  assign load_pin = count_load | prior_load;
  assign preset_pin = prior_load ? prior_word : count_preset;
  assign wen_rst_pin = wen_rst | prior_wen;
  assign wen_sig_pin = wen_sig | prior_wen;

  gray_counter counter (
    .clk, .rst_n, .enable(count_enable), .load(load_pin), .preset(preset_pin), .gray
  );

  always #HALF_PERIOD_NS clk = ~clk;

  // record every pin the analog bench replays, with the time of its change
  task automatic record(input string name, input int value);
    $fdisplay(file, "%0.3f %s %0d", $realtime, name, value);
  endtask

  always @(az) record("az", az);
  always @(tg) record("tg", tg);
  always @(wen_rst_pin) record("wen_rst", wen_rst_pin);
  always @(wen_sig_pin) record("wen_sig", wen_sig_pin);
  always @(precharge_n) record("precharge_n", precharge_n);
  always @(rsel) record("rsel", rsel);
  always @(ramp_top) record("ramp_top", ramp_top);
  always @(ramp_run) record("ramp_run", ramp_run);
  always @(gray) record("gray", gray);
  always @(busy) record("busy", busy);

  initial begin
    if (!$value$plusargs("out=%s", path)) begin
      $display("FATAL channel_schedule needs +out=FILE");
      $finish(1);
    end
    if (!$value$plusargs("signal_first=%d", signal_first)) begin
      $display("FATAL channel_schedule needs +signal_first=CODE");
      $finish(1);
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("FATAL cannot write %s", path);
      $finish(1);
    end
    $fdisplay(file, "# period_ns %0.3f", 2 * HALF_PERIOD_NS);

    // reset, released on a falling edge
    #0.5 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;

    // write the previous word into both banks when asked
    if ($value$plusargs("prior_word=%d", prior_word)) begin
      repeat (PRIOR_CYCLE) @(posedge clk);
      #1 prior_load = 1'b1;
      @(posedge clk) #1 prior_load = 1'b0;
      @(posedge clk) #1 prior_wen = 1'b1;
      repeat (3) @(posedge clk);
      #1 prior_wen = 1'b0;
    end

    // start one conversion and wait for its end
    while (dut.state != dut.IDLE || $realtime < START_CYCLE * 2 * HALF_PERIOD_NS)
      @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk) #1 start = 1'b0;
    @(posedge clk);
    wait (!busy);
    repeat (2) @(posedge clk);
    $fdisplay(file, "%0.3f end 0", $realtime);
    $fclose(file);
    $finish;
  end

endmodule
