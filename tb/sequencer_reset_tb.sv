// Reset test of cms_sequencer: every output bit must be known once rst_n is low.

`timescale 1ns / 100fs

module sequencer_reset_tb;

  localparam real PERIOD = 15.625;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic [2:0] log2_m;

  logic       busy, done, row_rst, row_tx, clamp_n, phi_r_n, phi_1, phi_1d, phi_2, phi_2d;
  logic       hold_rst, hold_sig;
  logic [3:0] c2_code;
  wire [15:0] observed = {busy, done, row_rst, row_tx, clamp_n, phi_r_n, phi_1, phi_1d, phi_2,
                          phi_2d, hold_rst, hold_sig, c2_code};

  cms_sequencer dut (
      .clk(clk), .rst_n(rst_n), .start(start), .log2_m(log2_m),
      .busy(busy), .done(done), .row_rst(row_rst), .row_tx(row_tx), .clamp_n(clamp_n),
      .phi_r_n(phi_r_n), .phi_1(phi_1), .phi_1d(phi_1d), .phi_2(phi_2), .phi_2d(phi_2d),
      .hold_rst(hold_rst), .hold_sig(hold_sig), .c2_code(c2_code)
  );

  int seed = 4711;
  int checks = 0;
  int unknown_outputs = 0;
  int unknown_before_reset = 0;
  int unknown_before_second = 0;

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < 16; i++) if (observed[i] !== 1'b0 && observed[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_unknown(input string when);
    int count;
    count = unknown_bits();
    checks += 16;
    unknown_outputs += count;
    if (count > 0) $display("FAIL at %0.3f ns, %s: outputs %b", $realtime, when, observed);
  endtask

  function automatic logic random_or_unknown();
    int draw;
    draw = $unsigned($random(seed)) % 3;
    return draw == 0 ? 1'b0 : draw == 1 ? 1'b1 : 1'bx;
  endfunction

  // Run clock and start with random or unknown values while rst_n is high or unknown
  task automatic scramble(input int steps);
    repeat (steps) begin
      #(PERIOD / 4);
      clk = random_or_unknown();
      start = random_or_unknown();
      log2_m = {random_or_unknown(), random_or_unknown(), random_or_unknown()};
      rst_n = $unsigned($random(seed)) % 2 != 0 ? 1'b1 : 1'bx;
    end
  endtask

  task automatic clock_cycle();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  initial begin
    // Power-up with every input unknown
    clk = 1'bx;
    rst_n = 1'bx;
    start = 1'bx;
    log2_m = 3'bx;
    #(PERIOD);
    unknown_before_reset = unknown_bits();

    // Asynchronous reset with the clock still unknown
    rst_n = 1'b0;
    #1 count_unknown("rst_n low, clock unknown");

    // rst_n held low over clocks with start toggling and log2_m random or unknown
    clk = 1'b0;
    for (int i = 0; i < 12; i++) begin
      start = i % 2 != 0 ? random_or_unknown() : !start;
      log2_m = {random_or_unknown(), random_or_unknown(), random_or_unknown()};
      clock_cycle();
      #1 count_unknown("rst_n low, clock running");
    end

    // Release with start low, idle clocks with log2_m unknown
    start = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (8) begin
      clock_cycle();
      #1 count_unknown("idle after release");
    end

    // A whole read at M = 1 from known inputs stays known
    log2_m = 3'd0;
    start = 1'b1;
    repeat (2) clock_cycle();
    start = 1'b0;
    repeat (430) begin
      clock_cycle();
      #1 count_unknown("read after reset");
    end

    // Random and unknown inputs in the middle of a read, then a second reset
    start = 1'b1;
    clock_cycle();
    start = 1'b0;
    repeat (200) clock_cycle();
    scramble(40);
    unknown_before_second = unknown_bits();
    rst_n = 1'b0;
    #1 count_unknown("second reset");
    clk = 1'b0;
    repeat (4) begin
      start = random_or_unknown();
      clock_cycle();
      #1 count_unknown("rst_n low after the second reset");
    end

    $display("unknown output bits before the first reset: %0d, before the second: %0d",
             unknown_before_reset, unknown_before_second);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
