`timescale 1ns / 1ps

module rx_ctrl_reset_tb;

  localparam real PERIOD = 20.0;       // TCK at 50 MHz
  localparam int  HELD_CYCLES = 4;     // TCK with RST_N held low
  localparam int  AFTER_CYCLES = 600;  // TCK watched after release, past the adaptive loop's longest run

  // One copy idles, one starts a test run at release and one starts the adaptive loop at release. The
  // loop's comparator answer follows its own SWAP, so every decision finds the input short and the loop
  // runs its whole count of decisions.
  logic       tck = 1'b0;
  logic       running = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] idle_code = 3'd6;
  logic [2:0] test_code = 3'd1;
  logic [2:0] adapt_code = 3'd3;

  logic       idle_swa, idle_swb, idle_strobe, idle_done, idle_adapt_done, idle_band, idle_swap;
  logic [2:0] idle_eq_code;
  logic [9:0] idle_swing;
  logic       test_swa, test_swb, test_strobe, test_done, test_adapt_done, test_band, test_swap;
  logic [2:0] test_eq_code;
  logic [9:0] test_swing;
  logic       adapt_swa, adapt_swb, adapt_strobe, adapt_done, adapt_adapt_done, adapt_band, adapt_swap;
  logic [2:0] adapt_eq_code;
  logic [9:0] adapt_swing;

  rx_ctrl idle_dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(1'b0),
      .cfg_code(idle_code),
      .adapt_en(1'b0),
      .decide(1'b0),
      .swa(idle_swa),
      .swb(idle_swb),
      .strobe(idle_strobe),
      .done(idle_done),
      .eq_code(idle_eq_code),
      .adapt_done(idle_adapt_done),
      .band(idle_band),
      .swap(idle_swap),
      .swing(idle_swing)
  );

  rx_ctrl test_dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(1'b1),
      .cfg_code(test_code),
      .adapt_en(1'b0),
      .decide(1'b0),
      .swa(test_swa),
      .swb(test_swb),
      .strobe(test_strobe),
      .done(test_done),
      .eq_code(test_eq_code),
      .adapt_done(test_adapt_done),
      .band(test_band),
      .swap(test_swap),
      .swing(test_swing)
  );

  rx_ctrl adapt_dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(1'b0),
      .cfg_code(adapt_code),
      .adapt_en(1'b1),
      .decide(adapt_swap),
      .swa(adapt_swa),
      .swb(adapt_swb),
      .strobe(adapt_strobe),
      .done(adapt_done),
      .eq_code(adapt_eq_code),
      .adapt_done(adapt_adapt_done),
      .band(adapt_band),
      .swap(adapt_swap),
      .swing(adapt_swing)
  );

  always #(PERIOD / 2) if (running) tck = ~tck;

  // UNKNOWN OUTPUTS
  localparam int COPIES = 3;
  localparam int BITS = 20;              // output bits of one copy
  localparam int OUTPUTS = COPIES * BITS;

  function automatic string name(input int index);
    string copy;
    int bit_index;
    case (index / BITS)
      0: copy = "idle";
      1: copy = "test";
      default: copy = "adapt";
    endcase
    bit_index = index % BITS;
    case (bit_index)
      0, 1, 2: return $sformatf("%s EQ_CODE[%0d]", copy, bit_index);
      3: return {copy, " DONE"};
      4: return {copy, " STROBE"};
      5: return {copy, " SWB"};
      6: return {copy, " SWA"};
      7: return {copy, " ADAPT_DONE"};
      8: return {copy, " BAND"};
      9: return {copy, " SWAP"};
      default: return $sformatf("%s SWING[%0d]", copy, bit_index - 10);
    endcase
  endfunction

  logic [OUTPUTS-1:0] unknown = '0;      // sticky, one bit an output

  function automatic logic [OUTPUTS-1:0] outputs();
    return {adapt_swing, adapt_swap, adapt_band, adapt_adapt_done,
            adapt_swa, adapt_swb, adapt_strobe, adapt_done, adapt_eq_code,
            test_swing, test_swap, test_band, test_adapt_done,
            test_swa, test_swb, test_strobe, test_done, test_eq_code,
            idle_swing, idle_swap, idle_band, idle_adapt_done,
            idle_swa, idle_swb, idle_strobe, idle_done, idle_eq_code};
  endfunction

  function automatic logic [OUTPUTS-1:0] unknown_of(input logic [OUTPUTS-1:0] value);
    logic [OUTPUTS-1:0] flags;
    for (int i = 0; i < OUTPUTS; i++) flags[i] = value[i] === 1'bx || value[i] === 1'bz;
    return flags;
  endfunction

  function automatic int count(input logic [OUTPUTS-1:0] flags);
    int total = 0;
    for (int i = 0; i < OUTPUTS; i++) if (flags[i]) total++;
    return total;
  endfunction

  task automatic sample(input string when);
    logic [OUTPUTS-1:0] seen;

    seen = unknown_of(outputs());
    for (int i = 0; i < OUTPUTS; i++)
      if (seen[i] && !unknown[i]) $display("unknown: %s %s", name(i), when);
    unknown = unknown | seen;
  endtask

  // SEQUENCE
  initial begin
    #(PERIOD * 0.5);
    $display("rx_ctrl_reset_tb: %0d of %0d outputs unknown before reset", count(unknown_of(outputs())),
             OUTPUTS);

    // reset asserted with TCK stopped
    rst_n = 1'b0;
    #1 sample("with RST_N low and no TCK edge");

    // reset held with TCK running
    running = 1'b1;
    repeat (HELD_CYCLES) begin
      @(negedge tck);
      sample("with RST_N held low and TCK running");
    end

    // release
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (AFTER_CYCLES) begin
      @(negedge tck);
      sample("after RST_N released");
    end

    $display("rx_ctrl_reset_tb: %0d of %0d outputs unknown after reset", count(unknown), OUTPUTS);
    $display("unknown_outputs = %0d", count(unknown));
    if (unknown != '0) $fatal(1, "rx_ctrl_reset_tb failed");
    $finish;
  end

endmodule
