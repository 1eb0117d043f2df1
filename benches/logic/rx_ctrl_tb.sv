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
  localparam int  CYCLE_LIMIT = 20000;

  logic       tck = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [2:0] cfg_code = 3'd5;
  logic       swa, swb, strobe, done;
  logic [2:0] eq_code;

  rx_ctrl dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(test_en),
      .cfg_code(cfg_code),
      .swa(swa),
      .swb(swb),
      .strobe(strobe),
      .done(done),
      .eq_code(eq_code)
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
    return eq_code === host_code && swa === 1'b0 && swb === 1'b0 && strobe === 1'b0 && done === 1'b0;
  endfunction

  function automatic string outputs();
    return $sformatf("SWA %b SWB %b STROBE %b DONE %b EQ_CODE %b", swa, swb, strobe, done, eq_code);
  endfunction

  // RUN RECORD, ONE SAMPLE A TCK CYCLE
  logic [2:0] code_log[SAMPLES];
  logic       swa_log[SAMPLES];
  logic       swb_log[SAMPLES];
  logic       strobe_log[SAMPLES];
  logic       done_log[SAMPLES];

  // Outputs are sampled at the falling edge of TCK, half a period clear of the edge that moves them.
  task automatic record_run();
    for (int i = 0; i < SAMPLES; i++) begin
      if (i > 0) @(negedge tck);
      code_log[i]   = eq_code;
      swa_log[i]    = swa;
      swb_log[i]    = swb;
      strobe_log[i] = strobe;
      done_log[i]   = done;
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

  // SEQUENCE
  bit started;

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

    $display("rx_ctrl_tb: %0d checks, %0d failed, %0d TCK cycles", checks, failures, cycles);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "rx_ctrl_tb failed");
    $finish;
  end

endmodule
