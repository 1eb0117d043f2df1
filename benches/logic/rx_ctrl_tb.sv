`timescale 1ns / 1ps

module rx_ctrl_tb;

  localparam real PERIOD = 20.0;       // TCK at 50 MHz
  localparam int  HOLD = 128;          // TCK a step
  localparam int  STEPS = 16;
  localparam int  DIVIDE = 16;         // tone period in TCK
  localparam int  LATENCY = 8;         // TCK allowed from TEST_EN or RST_N to the first step
  localparam int  SETTLE = 2;          // TCK at a step's start before its injector pattern is judged
  localparam int  TAIL = 64;           // TCK watched after the last step
  localparam int  SAMPLES = STEPS * HOLD + TAIL;
  localparam int  CYCLE_LIMIT = 40000;
  localparam int  SETTLE_CYCLES = 4;   // TCK the loop waits for the detectors after a change
  localparam int  DECISION_CYCLES = SETTLE_CYCLES + 9;  // settling, eight comparisons, the decision
  localparam int  LOOP_LATENCY = 3;    // TCK from ADAPT_EN at the pin to the loop's start, at most
  localparam int  MAX_DECISIONS = 39;
  localparam int  ADAPT_LIMIT = 512;   // TCK allowed from ADAPT_EN to ADAPT_DONE
  localparam int  SWING_RESET = 181;
  localparam int  SWING_MIN = 32;

  logic       tck = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [2:0] cfg_code = 3'd5;
  logic       swa, swb, strobe, done;
  logic [2:0] eq_code;
  logic       adapt_en = 1'b0;
  logic       decide = 1'b0;
  logic       adapt_done, band, swap;
  logic [9:0] swing;

  rx_ctrl dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(test_en),
      .cfg_code(cfg_code),
      .adapt_en(adapt_en),
      .decide(decide),
      .swa(swa),
      .swb(swb),
      .strobe(strobe),
      .done(done),
      .eq_code(eq_code),
      .adapt_done(adapt_done),
      .band(band),
      .swap(swap),
      .swing(swing)
  );

  // CLOCK AND WATCHDOG
  int cycles = 0;

  always #(PERIOD / 2) tck = ~tck;

  always @(posedge tck) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "timeout after %0d TCK cycles", CYCLE_LIMIT);
  end

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit pass, input string message);
    checks++;
    if (!pass) begin
      failures++;
      $display("fail at %0.1f ns: %s", $realtime, message);
    end
  endtask

  function automatic bit idle(input logic [2:0] host_code);
    return eq_code === host_code && swa === 1'b0 && swb === 1'b0 && strobe === 1'b0 && done === 1'b0 &&
           adapt_done === 1'b0 && band === 1'b0 && swap === 1'b0 && !$isunknown(swing);
  endfunction

  // Icarus can report a concatenation of known words as unknown, so each output is tested alone.
  function automatic bit known();
    return !$isunknown(swa) && !$isunknown(swb) && !$isunknown(strobe) && !$isunknown(done) &&
           !$isunknown(eq_code) && !$isunknown(adapt_done) && !$isunknown(band) && !$isunknown(swap) &&
           !$isunknown(swing);
  endfunction

  function automatic string outputs();
    return $sformatf("SWA %b SWB %b STROBE %b DONE %b EQ_CODE %b ADAPT_DONE %b BAND %b SWAP %b SWING %b",
                     swa, swb, strobe, done, eq_code, adapt_done, band, swap, swing);
  endfunction

  // RUN RECORD, ONE SAMPLE A TCK CYCLE
  logic [2:0] code_log[SAMPLES];
  logic       swa_log[SAMPLES];
  logic       swb_log[SAMPLES];
  logic       strobe_log[SAMPLES];
  logic       done_log[SAMPLES];
  logic [2:0] loop_log[SAMPLES];       // ADAPT_DONE, BAND, SWAP

  // Outputs are sampled at the falling edge of TCK, half a period clear of the edge that moves them.
  task automatic record_run();
    for (int i = 0; i < SAMPLES; i++) begin
      if (i > 0) @(negedge tck);
      code_log[i]   = eq_code;
      swa_log[i]    = swa;
      swb_log[i]    = swb;
      strobe_log[i] = strobe;
      done_log[i]   = done;
      loop_log[i]   = {adapt_done, band, swap};
    end
  endtask

  // The run has begun at the first sample at which any output leaves its idle value.
  task automatic start_run(input string run, output bit started);
    started = 1'b0;
    for (int i = 0; i < LATENCY && !started; i++) begin
      @(negedge tck);
      started = !idle(cfg_code);
    end
    check(started, $sformatf("%s: outputs still idle %0d TCK after the start", run, LATENCY));
  endtask

  task automatic expect_idle(input string run, input int cycles_held);
    int entered;
    int busy;

    entered = -1;
    for (int i = 0; i < LATENCY && entered < 0; i++) begin
      @(negedge tck);
      if (idle(cfg_code)) entered = i;
    end
    check(entered >= 0, $sformatf("%s: not idle %0d TCK later, %s", run, LATENCY, outputs()));

    busy = 0;
    for (int i = 0; i < cycles_held; i++) begin
      @(negedge tck);
      if (!idle(cfg_code)) busy++;
    end
    check(busy == 0, $sformatf("%s: outputs left idle in %0d of %0d TCK", run, busy, cycles_held));
  endtask

  // RUN CHECKER
  // Reference: step k holds code k/2 for HOLD TCK, with the tone on in odd steps. Tone off steers
  // one source into the TIA (SWA high, SWB low). Tone on switches both sources together at TCK/16,
  // so the mean current is the same in both steps.
  task automatic check_run(input string run);
    int first, last, code, wrong, pulses, unknown, rises, bad_halves, length, rise;
    bit tone, whole;
    logic [6:0] sample;

    // Icarus reports every concatenation of array words as unknown, so the sample is built first.
    unknown = 0;
    for (int i = 0; i < SAMPLES; i++) begin
      sample = {code_log[i], swa_log[i], swb_log[i], strobe_log[i], done_log[i]};
      if ($isunknown(sample)) unknown++;
    end
    check(unknown == 0, $sformatf("%s: unknown outputs in %0d TCK", run, unknown));

    wrong = 0;
    for (int i = 0; i < SAMPLES; i++) if (loop_log[i] !== 3'b000) wrong++;
    check(wrong == 0, $sformatf("%s: ADAPT_DONE, BAND or SWAP high in %0d TCK", run, wrong));

    for (int step = 0; step < STEPS; step++) begin
      first = step * HOLD;
      last  = first + HOLD;
      code  = step / 2;
      tone  = step % 2;

      // code held
      wrong = 0;
      for (int i = first; i < last; i++) if (code_log[i] !== code) wrong++;
      check(wrong == 0, $sformatf("%s step %0d: EQ_CODE not %0d in %0d of %0d TCK", run, step, code,
                                  wrong, HOLD));

      // one strobe, rising at the edge that ends the step
      pulses = 0;
      for (int i = first + 1; i <= last; i++) if (strobe_log[i] === 1'b1) pulses++;
      check(pulses == 1 && strobe_log[last] === 1'b1,
            $sformatf("%s step %0d: STROBE high in %0d TCK, %b at the step's end", run, step, pulses,
                      strobe_log[last]));

      // injector
      if (!tone) begin
        wrong = 0;
        for (int i = first + SETTLE; i < last; i++)
          if (swa_log[i] !== 1'b1 || swb_log[i] !== 1'b0) wrong++;
        check(wrong == 0, $sformatf("%s step %0d, tone off: SWA low or SWB high in %0d TCK", run,
                                    step, wrong));
      end else begin
        wrong = 0;
        for (int i = first + SETTLE; i < last; i++) if (swb_log[i] !== swa_log[i]) wrong++;
        check(wrong == 0, $sformatf("%s step %0d, tone on: SWB differs from SWA in %0d TCK", run,
                                    step, wrong));

        // Only half periods that begin and end inside the window are timed.
        rises = 0;
        bad_halves = 0;
        whole = 1'b0;
        length = 0;
        for (int i = first + SETTLE + 1; i < last; i++) begin
          if (swa_log[i] !== swa_log[i-1]) begin
            if (swa_log[i] === 1'b1) rises++;
            if (whole && length != DIVIDE / 2) bad_halves++;
            whole  = 1'b1;
            length = 1;
          end else length++;
        end
        check(rises >= (HOLD - SETTLE) / DIVIDE && bad_halves == 0,
              $sformatf("%s step %0d, tone on: %0d SWA periods, %0d half periods not %0d TCK", run,
                        step, rises, bad_halves, DIVIDE / 2));
      end
    end

    // done after the last step
    last = STEPS * HOLD;
    wrong = 0;
    for (int i = 0; i < last; i++) if (done_log[i] !== 1'b0) wrong++;
    check(wrong == 0, $sformatf("%s: DONE high in %0d TCK before the last step ended", run, wrong));

    rise = -1;
    for (int i = last; i <= last + 2 && rise < 0; i++) if (done_log[i] === 1'b1) rise = i;
    wrong = 0;
    if (rise >= 0) for (int i = rise; i < SAMPLES; i++) if (done_log[i] !== 1'b1) wrong++;
    if (rise < 0) check(1'b0, $sformatf("%s: DONE not high within 2 TCK of the last step", run));
    else check(wrong == 0, $sformatf("%s: DONE fell in %0d TCK after it rose", run, wrong));

    wrong = 0;
    for (int i = last + 1; i < SAMPLES; i++) if (strobe_log[i] !== 1'b0) wrong++;
    for (int i = last + SETTLE; i < SAMPLES; i++) if (swb_log[i] !== 1'b0) wrong++;
    check(wrong == 0, $sformatf("%s: STROBE or tone in %0d TCK after the last step", run, wrong));
  endtask

  // CHANNEL AND COMPARATOR MODEL
  // Levels are in dB. The input's low band is flat in the code and its high band rises SLOPE_DB a code.
  // Both bands of the reference follow 20 log10(SWING), the high one REFERENCE_TILT_DB below the low one.
  localparam real SLOPE_DB = 0.6;
  localparam real INPUT_TILT_DB = -8.5;      // input high band against its low band at code 0
  localparam real REFERENCE_TILT_DB = -6.0;
  localparam real OFFSET_DB = 0.25;          // comparator offset, referred to the bands
  localparam real NOISE_DB = 0.1;            // peak of the comparator noise
  localparam real FINE_DB = 0.2;             // largest fine swing step
  localparam real DARK_DB = -200.0;
  localparam real DECIDE_DELAY = 2.0;        // ns from the fall of TCK to a valid DECIDE
  localparam real BALANCE_CODE = (REFERENCE_TILT_DB - INPUT_TILT_DB) / SLOPE_DB;

  typedef enum {CHANNEL, STUCK_HIGH, STUCK_UP, FIVE_UPS, VOTES, HIGH_VOTES} comparator_t;

  comparator_t comparator = CHANNEL;
  real         light_db = 52.0;              // input low band
  logic [15:0] lfsr = 16'hace1;
  int          high_decisions = 0;           // rises of BAND since the run started
  int          low_votes = 4;                // comparisons of eight that the input wins, in mode VOTES
  int          high_votes = 4;
  int          since_change = 0;             // comparisons sampled since BAND, SWING or EQ_CODE changed
  realtime     changed_at = 0.0;             // last change of BAND, SWING or EQ_CODE
  bit          settled = 1'b0;               // the last evaluation saw settled detectors

  function automatic real difference_db(input logic high, input logic [2:0] code, input logic [9:0] word);
    real input_db, reference_db;
    input_db     = high ? light_db + INPUT_TILT_DB + SLOPE_DB * code : light_db;
    reference_db = 20.0 * $log10(word) + (high ? REFERENCE_TILT_DB : 0.0);
    return input_db - reference_db;
  endfunction

  always @(band or swing or eq_code) changed_at = $realtime;
  always @(posedge band) high_decisions++;

  // The comparator evaluates while TCK is low. DECIDE is unknown from the fall until it resolves, and
  // stays unknown while the detectors settle, so a comparison taken too early shows as X.
  always @(negedge tck) begin : evaluate
    real noise, seen;
    logic answer;

    lfsr    = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    noise   = (2.0 * lfsr[7:0] / 255.0 - 1.0) * NOISE_DB;
    settled = ($realtime - changed_at) >= SETTLE_CYCLES * PERIOD;
    seen    = difference_db(band, eq_code, swing);
    case (comparator)
      CHANNEL:    answer = ((swap ? -seen : seen) + OFFSET_DB + noise) > 0.0;
      STUCK_HIGH: answer = 1'b1;
      VOTES:      answer = swap ^ (since_change % 8 < (band ? high_votes : low_votes));
      default:    answer = ((swap ? -seen : seen) + OFFSET_DB + noise) > 0.0;
    endcase

    // Comparators stuck on the high band only, with a low band that follows the channel
    if (band)
      case (comparator)
        STUCK_UP:   answer = swap;
        FIVE_UPS:   answer = high_decisions <= 5 ? swap : 1'b1;
        HIGH_VOTES: answer = swap ^ (since_change % 8 < high_votes);
        default: ;
      endcase

    decide = 1'bx;
    #(DECIDE_DELAY) decide = settled ? answer : 1'bx;
  end

  // COMPARISON WATCH
  // The loop toggles SWAP at the rise that samples each comparison, and only then.
  int unsettled = 0;                         // comparisons sampled before the detectors settled
  int misordered = 0;                        // comparisons whose SWAP broke the 0, 1, 0, 1 order

  always @(posedge tck) begin : watch
    logic swap_before, band_before;
    logic [9:0] swing_before;
    logic [2:0] code_before;

    swap_before  = swap;
    band_before  = band;
    swing_before = swing;
    code_before  = eq_code;
    #1;
    if (swap !== swap_before && adapt_en === 1'b1) begin
      if (!settled) unsettled++;
      if (swap_before !== 1'(since_change % 2)) misordered++;
      since_change++;
    end
    if (band !== band_before || swing !== swing_before || eq_code !== code_before) since_change = 0;
  end

  always @(negedge rst_n) since_change = 0;

  // ADAPTIVE RUN
  int adapt_cycles_max = 0;

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ADAPT_EN rises just after a TCK rise, so its synchronizer adds the most latency.
  task automatic raise_adapt_en();
    @(posedge tck);
    #1 adapt_en = 1'b1;
    since_change = 0;
    high_decisions = 0;
  endtask

  task automatic adapt_run(input string run, input logic [2:0] start_code, output int taken);
    int unknown, moves, unsettled_before, misordered_before;
    logic [2:0] last_code;

    cfg_code = start_code;
    unsettled_before = unsettled;
    misordered_before = misordered;
    raise_adapt_en();

    taken = 0;
    unknown = 0;
    moves = 0;
    last_code = start_code;
    while (adapt_done !== 1'b1 && taken < ADAPT_LIMIT + 64) begin
      @(posedge tck);
      #1 taken++;
      if (!known()) unknown++;
      if (eq_code !== last_code) moves++;
      last_code = eq_code;
    end
    if (taken > adapt_cycles_max) adapt_cycles_max = taken;

    $display("%s: ADAPT_DONE %0d TCK after ADAPT_EN, EQ_CODE %0d, SWING %0d, %0d code steps", run, taken,
             eq_code, swing, moves);
    check(adapt_done === 1'b1 && taken <= ADAPT_LIMIT,
          $sformatf("%s: ADAPT_DONE not high within %0d TCK of ADAPT_EN", run, ADAPT_LIMIT));
    check(unknown == 0, $sformatf("%s: unknown outputs in %0d TCK", run, unknown));
    check(unsettled == unsettled_before,
          $sformatf("%s: %0d comparisons before the detectors settled", run, unsettled - unsettled_before));
    check(misordered == misordered_before,
          $sformatf("%s: %0d comparisons out of SWAP order", run, misordered - misordered_before));
  endtask

  // After ADAPT_DONE the code holds and BAND and SWAP rest low.
  task automatic expect_adapted(input string run, input int cycles_held);
    logic [2:0] code;
    int wrong;

    code = eq_code;
    wrong = 0;
    for (int i = 0; i < cycles_held; i++) begin
      @(negedge tck);
      if (eq_code !== code || adapt_done !== 1'b1 || band !== 1'b0 || swap !== 1'b0) wrong++;
    end
    check(wrong == 0, $sformatf("%s: code, ADAPT_DONE, BAND or SWAP moved in %0d of %0d TCK after ADAPT_DONE",
                                run, wrong, cycles_held));
  endtask

  task automatic adapt_stop(input string run);
    adapt_en = 1'b0;
    expect_idle({run, ", ADAPT_EN low"}, 16);
  endtask

  // A balanced run ends within one code of the model's balance, with the low bands within the dead
  // band, its noise and one fine step of each other.
  task automatic check_balance(input string run);
    real low_db, code_error;

    low_db = difference_db(1'b0, eq_code, swing);
    code_error = abs_real(eq_code - BALANCE_CODE);
    check(code_error <= 1.0, $sformatf("%s: EQ_CODE %0d, %0.2f codes from the balance at %0.2f", run, eq_code,
                                       code_error, BALANCE_CODE));
    check(abs_real(low_db) <= OFFSET_DB + NOISE_DB + FINE_DB,
          $sformatf("%s: low bands %0.2f dB apart at SWING %0d", run, low_db, swing));
  endtask

  // SEQUENCE
  real light_levels[2] = '{52.0, 35.6};   // SWING near 400 and 60 at balance

  bit    started;
  int    taken;
  string run;

  initial begin
    // power-up reset
    #(PERIOD * 2.3) rst_n = 1'b0;
    #(PERIOD * 3) rst_n = 1'b1;
    expect_idle("after power-up reset", 16);

    // host code in normal mode
    for (int code = 0; code < 8; code++) begin
      cfg_code = 3'(code);
      repeat (2) @(negedge tck);
      check(idle(3'(code)), $sformatf("host code %0d, normal mode: %s", code, outputs()));
    end

    // whole run, then TEST_EN low
    cfg_code = 3'd5;
    #(PERIOD * 0.3) test_en = 1'b1;
    start_run("first run", started);
    if (started) begin
      record_run();
      check_run("first run");
    end
    test_en = 1'b0;
    expect_idle("TEST_EN low after DONE", 32);

    // TEST_EN dropped in step 5 and raised again
    #(PERIOD * 0.7) test_en = 1'b1;
    start_run("interrupted run", started);
    repeat (5 * HOLD + 40) @(posedge tck);
    check(eq_code === 3'd2, $sformatf("interrupted run, step 5: EQ_CODE %b", eq_code));
    #(PERIOD * 0.2) test_en = 1'b0;
    cfg_code = 3'd3;
    expect_idle("TEST_EN dropped in the run", 2 * HOLD);
    #(PERIOD * 0.4) test_en = 1'b1;
    start_run("run after TEST_EN dropped", started);
    if (started) begin
      record_run();
      check_run("run after TEST_EN dropped");
    end

    // asynchronous reset in step 9, released with TEST_EN high
    test_en = 1'b0;
    cfg_code = 3'd6;
    expect_idle("TEST_EN low before the reset run", 16);
    test_en = 1'b1;
    start_run("reset run", started);
    repeat (9 * HOLD + 50) @(posedge tck);
    check(eq_code === 3'd4, $sformatf("reset run, step 9: EQ_CODE %b", eq_code));
    #(PERIOD * 0.25) rst_n = 1'b0;
    #1 check(idle(cfg_code), $sformatf("RST_N low in a run, before any TCK edge: %s", outputs()));
    for (int i = 0; i < 10; i++) begin
      @(negedge tck);
      check(idle(cfg_code), $sformatf("RST_N held low, TCK %0d: %s", i, outputs()));
    end
    #(PERIOD * 0.3) rst_n = 1'b1;
    start_run("run after reset", started);
    if (started) begin
      record_run();
      check_run("run after reset");
    end

    // asynchronous reset with DONE high
    @(posedge tck);
    #(PERIOD * 0.25) rst_n = 1'b0;
    #1 check(idle(cfg_code), $sformatf("RST_N low after DONE, before any TCK edge: %s", outputs()));
    test_en = 1'b0;
    #(PERIOD * 3) rst_n = 1'b1;
    expect_idle("after reset with TEST_EN low", 32);

    // adaptive runs at two light levels, from both ends of the code range
    foreach (light_levels[level])
      for (int code = 0; code < 8; code += 7) begin
        run = $sformatf("adapt, light %0.1f dB, from code %0d", light_levels[level], code);
        comparator = CHANNEL;
        light_db = light_levels[level];
        adapt_run(run, 3'(code), taken);
        check_balance(run);
        expect_adapted(run, 32);
        adapt_stop(run);
      end

    // no light
    run = "adapt, no light";
    comparator = CHANNEL;
    light_db = DARK_DB;
    adapt_run(run, 3'd3, taken);
    check(taken == LOOP_LATENCY + 2 * DECISION_CYCLES,
          $sformatf("%s: ADAPT_DONE after %0d TCK, not after the light check at SWING_MIN", run, taken));
    check(eq_code === 3'd3 && swing === 10'(SWING_RESET),
          $sformatf("%s: EQ_CODE %0d, SWING %0d", run, eq_code, swing));
    expect_adapted(run, 32);
    adapt_stop(run);

    // light just below the lowest swing, where noise turns some decisions into holds
    run = "adapt, light below the lowest swing";
    light_db = 20.0 * $log10(SWING_MIN) - 0.3;
    adapt_run(run, 3'd3, taken);
    check(taken <= LOOP_LATENCY + MAX_DECISIONS * DECISION_CYCLES && eq_code === 3'd3,
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d", run, taken, eq_code));
    expect_adapted(run, 32);
    adapt_stop(run);

    // DECIDE stuck high, so every decision is four of eight
    run = "adapt, comparator stuck high";
    comparator = STUCK_HIGH;
    adapt_run(run, 3'd5, taken);
    check(taken == LOOP_LATENCY + DECISION_CYCLES && eq_code === 3'd5 && swing === 10'(SWING_RESET),
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d, SWING %0d", run, taken, eq_code, swing));
    expect_adapted(run, 32);
    adapt_stop(run);

    // high band always short from code 7
    run = "adapt, stuck up from code 7";
    comparator = STUCK_UP;
    light_db = light_levels[0];
    adapt_run(run, 3'd7, taken);
    check(taken <= ADAPT_LIMIT && eq_code === 3'd7 && high_decisions == 1,
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d", run, taken, eq_code));
    expect_adapted(run, 32);
    adapt_stop(run);

    // five high-band steps up, then holds
    run = "adapt, five ups then holds";
    comparator = FIVE_UPS;
    adapt_run(run, 3'd1, taken);
    check(taken <= ADAPT_LIMIT && eq_code === 3'd6 && high_decisions == 6,
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d", run, taken, eq_code));
    expect_adapted(run, 32);
    adapt_stop(run);

    // votes either side of the thresholds
    run = "adapt, 6 of 8 on the low band, 2 of 8 on the high band";
    comparator = VOTES;
    low_votes = 6;
    high_votes = 2;
    adapt_run(run, 3'd4, taken);
    check(taken == LOOP_LATENCY + DECISION_CYCLES && eq_code === 3'd4 && swing === 10'(SWING_RESET),
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d, SWING %0d", run, taken, eq_code, swing));
    expect_adapted(run, 32);
    adapt_stop(run);

    run = "adapt, 7 of 8 on the low band";
    low_votes = 7;
    adapt_run(run, 3'd4, taken);
    check(taken == LOOP_LATENCY + DECISION_CYCLES && eq_code === 3'd4 && swing === 10'(SWING_RESET),
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d, SWING %0d", run, taken, eq_code, swing));
    expect_adapted(run, 32);
    adapt_stop(run);

    run = "adapt, 1 of 8 on the high band";
    comparator = HIGH_VOTES;
    high_votes = 1;
    adapt_run(run, 3'd2, taken);
    check(taken <= ADAPT_LIMIT && eq_code === 3'd7 && high_decisions == 6,
          $sformatf("%s: ADAPT_DONE after %0d TCK, EQ_CODE %0d", run, taken, eq_code));
    expect_adapted(run, 32);
    adapt_stop(run);

    // reset inside a decision's comparisons
    run = "adapt, reset in a decision";
    comparator = CHANNEL;
    light_db = light_levels[0];
    cfg_code = 3'd2;
    raise_adapt_en();
    repeat (LOOP_LATENCY + 5 * DECISION_CYCLES + SETTLE_CYCLES + 3) @(posedge tck);
    #(PERIOD * 0.25) check(swap === 1'b1, $sformatf("%s: SWAP low where a comparison was due", run));
    rst_n = 1'b0;
    #1 check(idle(cfg_code) && swing === 10'(SWING_RESET),
             $sformatf("%s: RST_N low, before any TCK edge: %s", run, outputs()));
    adapt_en = 1'b0;
    for (int i = 0; i < 10; i++) begin
      @(negedge tck);
      check(idle(cfg_code) && swing === 10'(SWING_RESET),
            $sformatf("%s: RST_N held low, TCK %0d: %s", run, i, outputs()));
    end
    #(PERIOD * 0.3) rst_n = 1'b1;
    expect_idle({run, ", released"}, 16);
    run = "adapt after the reset";
    adapt_run(run, 3'd2, taken);
    check_balance(run);
    expect_adapted(run, 32);
    adapt_stop(run);

    // TEST_EN over a running loop
    run = "test mode over the loop";
    cfg_code = 3'd2;
    raise_adapt_en();
    repeat (LOOP_LATENCY + 8 * DECISION_CYCLES + 5) @(posedge tck);
    check(eq_code !== 3'd0 && known() && adapt_done === 1'b0,
          $sformatf("%s: loop not under way before TEST_EN, %s", run, outputs()));
    #(PERIOD * 0.3) test_en = 1'b1;
    started = 1'b0;
    for (int i = 0; i < LATENCY && !started; i++) begin
      @(negedge tck);
      started = eq_code === 3'd0;
    end
    check(started, $sformatf("%s: sequence not started %0d TCK after TEST_EN", run, LATENCY));
    if (started) begin
      record_run();
      check_run(run);
    end

    run = "TEST_EN low with ADAPT_EN still high";
    test_en = 1'b0;
    expect_idle(run, ADAPT_LIMIT + 64);

    run = "ADAPT_EN rising in test mode";
    adapt_en = 1'b0;
    repeat (4) @(posedge tck);
    #(PERIOD * 0.3) test_en = 1'b1;
    start_run(run, started);
    repeat (3 * HOLD) @(posedge tck);
    #(PERIOD * 0.3) adapt_en = 1'b1;
    repeat (HOLD + HOLD / 2) @(posedge tck);
    check(eq_code === 3'd2 && adapt_done === 1'b0 && band === 1'b0 && swap === 1'b0,
          $sformatf("%s: step 4 of the sequence disturbed, %s", run, outputs()));
    #(PERIOD * 0.3) test_en = 1'b0;
    expect_idle(run, ADAPT_LIMIT + 64);

    adapt_en = 1'b0;
    repeat (4) @(posedge tck);
    run = "adapt after test mode";
    adapt_run(run, 3'd2, taken);
    check_balance(run);
    expect_adapted(run, 32);
    adapt_stop(run);

    $display("comparisons: %0d before the detectors settled, %0d out of SWAP order", unsettled, misordered);
    $display("adapt_cycles_max = %0d", adapt_cycles_max);

    $display("rx_ctrl_tb: %0d checks, %0d failed, %0d TCK cycles", checks, failures, cycles);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "rx_ctrl_tb failed");
    $finish;
  end

endmodule
