`timescale 1ns / 1ps

module rx_ctrl_reset_tb;

  localparam real PERIOD = 20.0;       // TCK at 50 MHz
  localparam int  HELD_CYCLES = 4;     // TCK with RST_N held low
  localparam int  AFTER_CYCLES = 300;  // TCK watched after release

  // One copy idles with TEST_EN low and the other starts a run at release.
  logic       tck = 1'b0;
  logic       running = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] idle_code = 3'd6;
  logic [2:0] test_code = 3'd1;

  logic       idle_swa, idle_swb, idle_strobe, idle_done;
  logic [2:0] idle_eq_code;
  logic       test_swa, test_swb, test_strobe, test_done;
  logic [2:0] test_eq_code;

  rx_ctrl idle_dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(1'b0),
      .cfg_code(idle_code),
      .swa(idle_swa),
      .swb(idle_swb),
      .strobe(idle_strobe),
      .done(idle_done),
      .eq_code(idle_eq_code)
  );

  rx_ctrl test_dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(1'b1),
      .cfg_code(test_code),
      .swa(test_swa),
      .swb(test_swb),
      .strobe(test_strobe),
      .done(test_done),
      .eq_code(test_eq_code)
  );

  always #(PERIOD / 2) if (running) tck = ~tck;

  // UNKNOWN OUTPUTS
  localparam int OUTPUTS = 14;

  function automatic string name(input int index);
    string copy;
    copy = index < OUTPUTS / 2 ? "idle" : "test";
    case (index % (OUTPUTS / 2))
      0, 1, 2: return $sformatf("%s EQ_CODE[%0d]", copy, index % (OUTPUTS / 2));
      3: return {copy, " DONE"};
      4: return {copy, " STROBE"};
      5: return {copy, " SWB"};
      default: return {copy, " SWA"};
    endcase
  endfunction

  logic [OUTPUTS-1:0] unknown = '0;      // sticky, one bit an output

  function automatic logic [OUTPUTS-1:0] outputs();
    return {test_swa, test_swb, test_strobe, test_done, test_eq_code,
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
