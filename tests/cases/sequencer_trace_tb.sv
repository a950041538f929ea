// Sequencer outputs of the read bench's plan, one line per change: time in ns and the 16-bit vector

`timescale 1ns / 100fs

module sequencer_trace_tb;

  localparam real CLOCK = 15.625;
  localparam real WARM_START = 500.0;
  // Starts fall on clock rises, and the bench's start reaches the sequencer 0.4 ns after its source
  // steps (its ramp to the bridge's threshold and the bridge's delay), so the next rise takes it.
  localparam real START_SKEW = 0.4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [2:0]  log2_m = 3'd0;
  logic [15:0] phases;
  integer      log2m = 6;
  integer      reads = 1;
  real         read_time;
  real         first_start;

  sequencer_cosim sequencer (
      .control({clk, rst_n, start, log2_m}),
      .phases (phases)
  );

  // rises on whole clocks, as the bench's oscillator
  initial
    forever begin
      #(CLOCK / 2);
      clk = 1'b0;
      #(CLOCK / 2);
      clk = 1'b1;
    end

  task automatic pulse_start(input real at);
    #(at - $realtime);
    $display("start %.4f", $realtime);
    #START_SKEW start = 1'b1;
    #(4 * CLOCK);
    start = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("log2m=%d", log2m));
    void'($value$plusargs("reads=%d", reads));
    read_time   = (5.5 + (1 << log2m)) * 1000.0;
    first_start = WARM_START + 7500.0;

    #95 rst_n = 1'b1;
    pulse_start(WARM_START);
    #(WARM_START + 1000.0 - $realtime) log2_m = log2m[2:0];
    for (int read = 0; read < reads; read++) pulse_start(first_start + read * (read_time + 2000.0));
    #(read_time + 1000.0);
    $display("end %.4f", $realtime);
    $finish;
  end

  always @(phases) $display("phases %.4f %b", $realtime, phases);

endmodule
