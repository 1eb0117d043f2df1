// Test-mode sequencer, tone divider, adaptive boost loop and boost-code multiplexer of schooner-rx.
`timescale 1ns / 1ps

module rx_ctrl #(
    parameter int         SETTLE_CYCLES = 4,       // TCK for the detectors after a band, swing or code change
    parameter logic [9:0] SWING_RESET   = 10'd181, // geometric middle of SWING_MIN and SWING_MAX
    // ADAPT_EN reaches the loop at most 3 TCK after its pin rises (two synchronizer stages and the rise
    // register). A decision takes SETTLE_CYCLES + 8 comparisons + 1 = 13 TCK, so 39 decisions, the two
    // light checks among them, end by TCK 3 + 39 * 13 = 510, inside the 512 TCK allowed.
    parameter int         MAX_DECISIONS = 39
) (
    input  logic       tck,        // tester clock, 50 MHz or more
    input  logic       rst_n,      // asynchronous assert, synchronous release
    input  logic       test_en,    // from the tester, asynchronous to tck
    input  logic [2:0] cfg_code,   // host boost code, and the loop's start code
    input  logic       adapt_en,   // asynchronous to tck
    input  logic       decide,     // comparator, valid at the rise of tck
    output logic       swa,
    output logic       swb,
    output logic       strobe,
    output logic       done,
    output logic [2:0] eq_code,
    output logic       adapt_done,
    output logic       band,       // high bands of both detectors
    output logic       swap,       // comparator operands exchanged
    output logic [9:0] swing       // reference limiter tail DAC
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

  // ADAPT_EN SYNCHRONIZER
  logic [2:0] adapt_sync;          // two stages, then the level one TCK earlier
  logic       adapt;
  logic       adapt_rise;

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) adapt_sync <= 3'b000;
    else adapt_sync <= {adapt_sync[1:0], adapt_en};

  assign adapt      = adapt_sync[1];
  assign adapt_rise = adapt_sync[1] && !adapt_sync[2];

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

  // ADAPTIVE BOOST LOOP
  localparam logic [9:0] SWING_MIN = 10'd32;
  localparam logic [9:0] SWING_MAX = 10'd1023;
  localparam int COMPARISONS = 8;
  localparam int COUNT_BITS = $clog2((SETTLE_CYCLES > COMPARISONS ? SETTLE_CYCLES : COMPARISONS) + 1);
  localparam int DECISION_BITS = $clog2(MAX_DECISIONS + 1);

  typedef enum logic [1:0] {LOOP_IDLE, SETTLING, COMPARING, ADAPTED} loop_t;
  typedef enum logic [1:0] {COARSE, MEDIUM, FINE} gear_t;
  typedef enum logic [1:0] {LESS, HOLD, MORE} verdict_t;

  loop_t                    loop;
  logic [COUNT_BITS-1:0]    count;
  logic                     won;         // last comparison, input ahead
  logic [3:0]               votes;       // comparisons won by the input before the last
  logic [DECISION_BITS-1:0] decisions;
  logic [2:0]               loop_code;
  gear_t                    gear;
  logic                     balanced;    // low band balanced, decisions alternate bands
  logic                     starved;     // low band short at SWING_MIN, code frozen for the run
  logic                     stepped;     // swing has moved in this run
  logic                     rising;      // direction of the last swing step
  logic [1:0]               checks;      // light checks left, at SWING_MAX then at SWING_MIN
  logic                     code_moved;  // the code has stepped in this run
  logic                     code_rising; // direction of the last code step

  function automatic logic [9:0] swing_step(input logic [9:0] word, input gear_t size);
    logic [9:0] amount;
    case (size)
      COARSE:  amount = word >> 2;
      MEDIUM:  amount = word >> 4;
      default: amount = (word >> 6) + (word >> 7);
    endcase
    return amount == 10'd0 ? 10'd1 : amount;
  endfunction

  // decision
  logic [3:0] tally;
  verdict_t   verdict;
  logic       deciding;        // the last comparison is in won
  logic       last_decision;

  assign tally           = votes + {3'b000, won};
  assign deciding        = (count == COUNT_BITS'(COMPARISONS));
  assign last_decision   = (decisions == DECISION_BITS'(MAX_DECISIONS - 1));

  // Seven or eight alike make a step, so the comparator's own offset is a dead band.
  always_comb
    if (tally >= 4'd7) verdict = MORE;
    else if (tally <= 4'd1) verdict = LESS;
    else verdict = HOLD;

  // low-band step
  logic        reversal;
  gear_t       next_gear;
  logic        next_balanced;
  logic        next_starved;
  logic [9:0]  step_size;
  logic        carry;
  logic [9:0]  candidate;
  logic [9:0]  next_swing;

  always_comb begin
    reversal      = stepped && (rising != (verdict == MORE));
    next_gear     = gear;
    next_balanced = balanced;
    next_starved  = starved;
    if (balanced) next_gear = FINE;
    else if (reversal && verdict != HOLD) begin
      if (gear == FINE) next_balanced = 1'b1;
      else next_gear = gear_t'(gear + 2'd1);
    end

    step_size = swing_step(swing, next_gear);
    if (verdict == MORE) {carry, candidate} = {1'b0, swing} + {1'b0, step_size};
    else {carry, candidate} = {1'b0, swing} - {1'b0, step_size};
    next_swing = swing;
    case (verdict)
      MORE: next_swing = carry || candidate > SWING_MAX ? SWING_MAX : candidate;
      LESS: next_swing = candidate < SWING_MIN ? SWING_MIN : candidate;
      default: next_balanced = 1'b1;
    endcase

    // Below the lowest swing the input is dark or carries the test tone alone, so the code must stay.
    if (verdict == LESS && swing == SWING_MIN) next_starved = 1'b1;
    if (next_starved) next_balanced = 1'b0;
  end

  // high-band end
  // A step back against the last one means the balance lies between the two codes, so the loop
  // takes the step and ends there instead of stepping back and forth until the decision count.
  logic finish;
  logic turning;

  assign finish  = verdict == HOLD || (verdict == LESS && loop_code == 3'd7) ||
                   (verdict == MORE && loop_code == 3'd0);
  assign turning = code_moved && (code_rising != (verdict == LESS));

  // DECIDE is registered with the swap value it was taken with, so that the comparator's late output only
  // reaches one register and the decision is taken a TCK after the last comparison.
  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) won <= 1'b0;
    else won <= decide ^ swap;

  always_ff @(posedge tck or negedge reset_n)
    if (!reset_n) begin
      loop       <= LOOP_IDLE;
      count      <= '0;
      votes      <= '0;
      decisions  <= '0;
      loop_code  <= '0;
      gear       <= COARSE;
      balanced   <= 1'b0;
      starved    <= 1'b0;
      stepped    <= 1'b0;
      rising     <= 1'b0;
      checks     <= '0;
      code_moved <= 1'b0;
      code_rising <= 1'b0;
      adapt_done <= 1'b0;
      band       <= 1'b0;
      swap       <= 1'b0;
      swing      <= SWING_RESET;
    end else if (enable || !adapt) begin
      loop       <= LOOP_IDLE;
      adapt_done <= 1'b0;
      band       <= 1'b0;
      swap       <= 1'b0;
    end else
      case (loop)
        LOOP_IDLE:
          if (adapt_rise) begin
            loop      <= SETTLING;
            count     <= '0;
            votes     <= '0;
            decisions <= '0;
            loop_code <= cfg_code;
            gear      <= COARSE;
            balanced  <= 1'b0;
            starved   <= 1'b0;
            stepped   <= 1'b0;
            band      <= 1'b0;
            swap      <= 1'b0;
            checks    <= 2'd2;
            code_moved <= 1'b0;
            swing     <= SWING_MAX;
          end
        SETTLING:
          if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            loop  <= COMPARING;
            count <= '0;
          end else count <= count + 1'b1;
        // One comparison is sampled at each count from 0 to 7, and the decision is taken at 8. At count 0
        // won still holds an evaluation from the settling wait, so it is dropped.
        COMPARING:
          if (!deciding) begin
            if (count != '0) votes <= tally;
            swap  <= !swap;
            count <= count + 1'b1;
          end else begin
            loop      <= SETTLING;
            count     <= '0;
            votes     <= '0;
            swap      <= 1'b0;
            decisions <= decisions + 1'b1;

            // With no light both detectors read their own offsets at any swing, so no single
            // comparison can tell. The input must lose to the largest copy and beat the smallest.
            // The swing only rises after the check at SWING_MIN, so the reference detector settles
            // from below within the wait.
            if (checks == 2'd2) begin
              if (verdict == LESS) begin
                checks <= 2'd1;
                swing  <= SWING_MIN;
              end else begin
                loop       <= ADAPTED;
                adapt_done <= 1'b1;
                swing      <= SWING_RESET;
              end
            end else if (checks == 2'd1) begin
              checks <= 2'd0;
              swing  <= SWING_RESET;
              if (verdict != MORE) begin
                loop       <= ADAPTED;
                adapt_done <= 1'b1;
              end
            end else if (band) begin
              band <= 1'b0;
              if (finish) begin
                loop       <= ADAPTED;
                adapt_done <= 1'b1;
              end else begin
                loop_code   <= verdict == LESS ? loop_code + 3'd1 : loop_code - 3'd1;
                code_moved  <= 1'b1;
                code_rising <= verdict == LESS;
                // The code's step moves the low band too, so the swing balances again first.
                balanced    <= 1'b0;
                stepped     <= 1'b0;
                if (last_decision || turning) begin
                  loop       <= ADAPTED;
                  adapt_done <= 1'b1;
                end
              end
            end else begin
              swing    <= next_swing;
              gear     <= next_gear;
              balanced <= next_balanced;
              starved  <= next_starved;
              if (verdict != HOLD) begin
                stepped <= 1'b1;
                rising  <= verdict == MORE;
              end
              if (last_decision) begin
                loop       <= ADAPTED;
                adapt_done <= 1'b1;
              end else band <= next_balanced;
            end
          end
        ADAPTED: ;
        default: loop <= LOOP_IDLE;
      endcase

  assign eq_code = active ? step[3:1] : loop != LOOP_IDLE ? loop_code : cfg_code;

endmodule
