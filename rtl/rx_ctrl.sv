// Test-mode sequencer, tone divider and boost-code multiplexer of schooner-rx.
`timescale 1ns / 1ps

module rx_ctrl (
    input  logic       tck,        // tester clock, 50 MHz or more
    input  logic       rst_n,      // asynchronous assert, synchronous release
    input  logic       test_en,    // from the tester, asynchronous to tck
    input  logic [2:0] cfg_code,   // host boost code
    output logic       swa,
    output logic       swb,
    output logic       strobe,
    output logic       done,
    output logic [2:0] eq_code
);

  localparam int HOLD_CYCLES = 128;
  localparam int STEPS = 16;

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge tck or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST_EN SYNCHRONIZER
  logic [1:0] enable_sync;
  logic       enable;

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], test_en};

  assign enable = enable_sync[1];

  // TONE DIVIDER
  logic [3:0] divider;

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) divider <= '0;
    else divider <= divider + 4'd1;

  // SEQUENCER
  typedef enum logic [1:0] {IDLE, RUN, FINISHED} state_t;

  state_t     state;
  logic [6:0] cycle;
  logic [3:0] step;                // code in step[3:1], tone in step[0]
  logic       last_cycle;

  assign last_cycle = (cycle == 7'(HOLD_CYCLES - 1));

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) begin
      state  <= IDLE;
      cycle  <= '0;
      step   <= '0;
      strobe <= 1'b0;
    end else begin
      strobe <= 1'b0;
      case (state)
        IDLE:
          if (enable) begin
            state <= RUN;
            cycle <= '0;
            step  <= '0;
          end
        RUN:
          if (!enable) state <= IDLE;
          else if (last_cycle) begin
            strobe <= 1'b1;
            cycle  <= '0;
            if (step == 4'(STEPS - 1)) state <= FINISHED;
            else step <= step + 4'd1;
          end else cycle <= cycle + 7'd1;
        FINISHED:
          if (!enable) state <= IDLE;
        default: state <= IDLE;
      endcase
    end

  // INJECTOR AND CODE OUTPUTS
  logic tone;
  logic active;

  assign active = (state != IDLE);
  assign tone   = (state == RUN) && step[0];

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) begin
      swa  <= 1'b0;
      swb  <= 1'b0;
      done <= 1'b0;
    end else begin
      swa  <= active && (!tone || divider[3]);
      swb  <= tone && divider[3];
      done <= (state == FINISHED) && enable;
    end

  assign eq_code = active ? step[3:1] : cfg_code;

endmodule
