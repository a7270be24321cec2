// Conversion sequencer
`timescale 1ns / 1ps

module sequencer #(
  parameter int WIDTH = 10,
  parameter int WINDOW_CODES = 128,
  parameter int PIXEL_RESET_CYCLES = 19,
  parameter int AUTO_ZERO_CYCLES = 3,
  parameter int STEP_DELAY_CYCLES = 2,
  parameter int OUT2_RESET_CYCLES = 26,
  parameter int RECOVERY_CYCLES = 32,
  parameter int TRANSFER_CYCLES = 5,
  parameter int SETTLE_CYCLES = 8,
  parameter int READ_CYCLES = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] signal_first,
  output logic             az,
  output logic             tg,
  output logic             wen_rst,
  output logic             wen_sig,
  output logic             precharge_n,
  output logic             rsel,
  output logic             count_load,
  output logic             count_enable,
  output logic [WIDTH-1:0] count_preset,
  output logic             ramp_top,
  output logic             ramp_run,
  output logic             busy
);

  typedef enum logic [3:0] {
    IDLE,
    PIXEL_RESET,
    AUTO_ZERO,
    STEP_DELAY,
    OUT2_RESET,
    LOAD,
    FIRST_COUNT,
    WINDOW,
    LAST_COUNT,
    RETURN,
    RECOVERY,
    TRANSFER,
    SETTLE,
    SKIP,
    READ
  } state_t;

  state_t           state, state_next;
  logic             signal_phase, signal_next;
  logic [WIDTH-1:0] first, first_next;
  logic [WIDTH:0]   cycles, cycles_next;
  logic [WIDTH:0]   length;

  // cycles spent in each phase
  // LOAD and FIRST_COUNT put the first code on the bus two cycles before the
  // window's second code, so OUT2_RESET is two cycles short of the rule.
  always_comb begin
    case (state)
      PIXEL_RESET: length = (WIDTH + 1)'(PIXEL_RESET_CYCLES);
      AUTO_ZERO:   length = (WIDTH + 1)'(AUTO_ZERO_CYCLES);
      STEP_DELAY:  length = (WIDTH + 1)'(STEP_DELAY_CYCLES);
      OUT2_RESET:  length = (WIDTH + 1)'(OUT2_RESET_CYCLES - 2);
      WINDOW:      length = (WIDTH + 1)'(WINDOW_CODES - 1);
      RECOVERY:    length = (WIDTH + 1)'(RECOVERY_CYCLES);
      TRANSFER:    length = (WIDTH + 1)'(TRANSFER_CYCLES);
      SETTLE:      length = (WIDTH + 1)'(SETTLE_CYCLES);
      SKIP:        length = {1'b0, first};
      READ:        length = (WIDTH + 1)'(READ_CYCLES + 1);
      default:     length = (WIDTH + 1)'(1);
    endcase
  end

  // next phase
  always_comb begin
    state_next = state;
    signal_next = signal_phase;
    first_next = first;
    cycles_next = cycles + 1'b1;
    if (state == IDLE) begin
      cycles_next = '0;
      signal_next = 1'b0;
      if (start) begin
        state_next = PIXEL_RESET;
        first_next = signal_first;
      end
    end else if (cycles_next >= length) begin
      cycles_next = '0;
      case (state)
        PIXEL_RESET: state_next = AUTO_ZERO;
        AUTO_ZERO:   state_next = STEP_DELAY;
        STEP_DELAY:  state_next = OUT2_RESET;
        OUT2_RESET:  state_next = LOAD;
        LOAD:        state_next = FIRST_COUNT;
        FIRST_COUNT: state_next = WINDOW;
        WINDOW:      state_next = LAST_COUNT;
        LAST_COUNT:  state_next = RETURN;
        RETURN:      if (signal_phase) state_next = READ;
                     else state_next = RECOVERY;
        RECOVERY:    state_next = TRANSFER;
        TRANSFER:    state_next = SETTLE;
        SETTLE:      if (first == '0) state_next = LOAD;
                     else state_next = SKIP;
        SKIP:        state_next = LOAD;
        default:     state_next = IDLE;
      endcase
      if (state == TRANSFER)
        signal_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      signal_phase <= 1'b0;
      first <= '0;
      cycles <= '0;
    end else begin
      state <= state_next;
      signal_phase <= signal_next;
      first <= first_next;
      cycles <= cycles_next;
    end
  end

  // decode the outputs from the next phase and register them, so none glitches
  // The pixel rests in reset (AZ and TG closed) between conversions.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      az <= 1'b1;
      tg <= 1'b1;
      wen_rst <= 1'b0;
      wen_sig <= 1'b0;
      precharge_n <= 1'b0;
      rsel <= 1'b0;
      count_load <= 1'b0;
      count_enable <= 1'b0;
      count_preset <= '0;
      ramp_top <= 1'b0;
      ramp_run <= 1'b0;
      busy <= 1'b0;
    end else begin
      az <= state_next == IDLE || state_next == PIXEL_RESET || state_next == AUTO_ZERO;
      tg <= state_next == IDLE || state_next == PIXEL_RESET || state_next == TRANSFER;
      wen_rst <= !signal_next && (state_next == WINDOW || state_next == LAST_COUNT);
      wen_sig <= signal_next && (state_next == WINDOW || state_next == LAST_COUNT);
      count_load <= state_next == LOAD;
      count_enable <= state_next == WINDOW;
      count_preset <= signal_next && state_next != IDLE ? first_next : '0;
      ramp_top <= !(state_next == IDLE || state_next == PIXEL_RESET || state_next == AUTO_ZERO
                    || state_next == STEP_DELAY);
      ramp_run <= state_next == WINDOW || state_next == LAST_COUNT || state_next == RETURN;
      precharge_n <= state_next == READ;
      rsel <= state_next == READ && cycles_next != '0;
      busy <= state_next != IDLE;
    end
  end

endmodule
