// Self-checking testbench of cms_sequencer against a reference model of the read schedule

`timescale 1ns / 100fs

module sequencer_tb;

  localparam real PERIOD = 15.625;
  localparam int SHOWN_FAILURES = 25;

  // Bits of the output vector
  localparam int BUSY = 15;
  localparam int DONE = 14;
  localparam int ROW_RST = 13;
  localparam int ROW_TX = 12;
  localparam int CLAMP_N = 11;
  localparam int PHI_R_N = 10;
  localparam int PHI_1 = 9;
  localparam int PHI_1D = 8;
  localparam int PHI_2 = 7;
  localparam int PHI_2D = 6;
  localparam int HOLD_RST = 5;
  localparam int HOLD_SIG = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [2:0] log2_m = 3'd0;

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

  always #(PERIOD / 2) clk = !clk;

  int checks = 0;
  int failures = 0;
  int seed = 20240611;

  function automatic string port_name(int bit_index);
    case (bit_index)
      BUSY:     return "busy";
      DONE:     return "done";
      ROW_RST:  return "row_rst";
      ROW_TX:   return "row_tx";
      CLAMP_N:  return "clamp_n";
      PHI_R_N:  return "phi_r_n";
      PHI_1:    return "phi_1";
      PHI_1D:   return "phi_1d";
      PHI_2:    return "phi_2";
      PHI_2D:   return "phi_2d";
      HOLD_RST: return "hold_rst";
      HOLD_SIG: return "hold_sig";
      default:  return "c2_code";
    endcase
  endfunction

  // Messages are formatted only for a failed check, because formatting every check is slow
  function automatic bit passed(input bit pass);
    checks++;
    if (!pass) failures++;
    return pass;
  endfunction

  task automatic report(input string message);
    if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Reference model
  //
  // We write it from the read schedule alone and count a read in clocks n after the edge that
  // takes the start. Pixel reset and settling take 128 clocks, then come the reset frame (sample 0
  // with phi_r_n low, M samples, a hold slot of 16), the transfer pulse and settling (128), and the
  // signal frame. Every output is predicted at every clock.

  function automatic int read_length(int m);
    return 352 + 64 * m;
  endfunction

  function automatic int frame_length(int m);
    return 32 * (m + 1) + 16;
  endfunction

  function automatic logic [3:0] code_for(int log2m);
    case (log2m)
      4:       return 4'd1;
      5:       return 4'd3;
      6:       return 4'd7;
      7:       return 4'd15;
      default: return 4'd0;
    endcase
  endfunction

  // {phi_r_n, phi_1, phi_1d, phi_2, phi_2d, hold_rst, hold_sig} at clock f of a frame
  function automatic logic [6:0] frame_phases(int f, int m, bit signal);
    int slot, k, hold_clock;
    logic [6:0] phases;
    slot = f / 32;
    k = f % 32;
    phases = '0;
    if (slot <= m) begin
      phases[6] = slot != 0;
      phases[5] = k >= 1 && k <= 13;
      phases[4] = k >= 1 && k <= 14;
      phases[3] = k >= 17 && k <= 29;
      phases[2] = k >= 17 && k <= 30;
    end else begin
      hold_clock = f - 32 * (m + 1);
      phases[6] = 1'b1;
      phases[1] = !signal && hold_clock < 14;
      phases[0] = signal && hold_clock < 14;
    end
    return phases;
  endfunction

  function automatic logic [15:0] expected_outputs(bit active, int n, int m, logic [3:0] code,
                                                   bit done_flag);
    logic [15:0] outputs;
    int transfer;
    outputs = '0;
    outputs[3:0] = code;
    if (!active) begin
      outputs[DONE] = done_flag;
      return outputs;
    end

    transfer = 128 + frame_length(m);
    outputs[BUSY] = 1'b1;
    outputs[ROW_RST] = n < 64;
    outputs[ROW_TX] = n >= transfer && n < transfer + 64;
    outputs[CLAMP_N] = n >= 128 + 16;
    if (n >= 128 && n < transfer) outputs[10:4] = frame_phases(n - 128, m, 1'b0);
    else if (n >= transfer + 128) outputs[10:4] = frame_phases(n - transfer - 128, m, 1'b1);
    return outputs;
  endfunction

  // Name of the read step at clock n, to show that a reset hit every one
  function automatic int step_at(bit active, int n, int m);
    int transfer;
    transfer = 128 + frame_length(m);
    if (!active) return 0;
    if (n < 64) return 1;
    if (n < 128) return 2;
    if (n < 128 + 32 * (m + 1)) return 3;
    if (n < transfer) return 4;
    if (n < transfer + 64) return 5;
    if (n < transfer + 128) return 6;
    if (n < transfer + 128 + 32 * (m + 1)) return 7;
    return 8;
  endfunction

  function automatic string step_name(int step);
    case (step)
      0:       return "idle";
      1:       return "pixel reset";
      2:       return "reset settling";
      3:       return "reset frame";
      4:       return "reset hold";
      5:       return "transfer";
      6:       return "signal settling";
      7:       return "signal frame";
      default: return "signal hold";
    endcase
  endfunction

  bit         model_active = 1'b0;
  bit         model_done = 1'b0;
  bit         model_last_start = 1'b1;
  int         model_n = 0;
  int         model_m = 1;
  logic [3:0] model_code = 4'd0;
  int         reads_completed = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_active = 1'b0;
      model_done = 1'b0;
      model_code = 4'd0;
      model_last_start = 1'b1;
    end else begin
      if (model_active) begin
        model_n++;
        if (model_n == read_length(model_m)) begin
          model_active = 1'b0;
          model_done = 1'b1;
          reads_completed++;
        end
      end else if (start && !model_last_start) begin
        model_active = 1'b1;
        model_n = 0;
        model_m = 1 << log2_m;
        model_code = code_for(int'(log2_m));
        model_done = 1'b0;
      end
      model_last_start = start;
    end
  end

  task automatic compare_with_model(input string when);
    logic [15:0] expected;
    expected = expected_outputs(model_active, model_n, model_m, model_code, model_done);

    // Thirteen ports pass at once in the usual case, which saves most of the run time
    if (observed === expected) begin
      checks += 13;
      return;
    end
    for (int i = 15; i >= 4; i--)
      if (!passed(observed[i] === expected[i]))
        report($sformatf("%s: %s = %b, model %b (%s, n = %0d, M = %0d)", when, port_name(i),
                         observed[i], expected[i],
                         step_name(step_at(model_active, model_n, model_m)), model_n, model_m));
    if (!passed(observed[3:0] === expected[3:0]))
      report($sformatf("%s: c2_code = %b, model %b (M = %0d)", when, observed[3:0], expected[3:0],
                       model_m));
  endtask

  // Property checks on the outputs alone

  logic [15:0] previous;
  int          read_log2m = 0;
  int          busy_clocks = 0;
  int          phi_1_pulses = 0, phi_2_pulses = 0, phi_r_n_rises = 0, clamp_n_rises = 0;
  int          hold_rst_strobes = 0, hold_sig_strobes = 0;
  int          hold_clocks = 0, row_clocks = 0;
  int          since_hold_fall = 1000, since_phi_1d_fall = 1000, since_phi_2d_fall = 1000;
  bit          last_fall_was_signal = 1'b0, phi_1_fell_last = 1'b0, phi_2_fell_last = 1'b0;
  bit          read_seen = 1'b0;

  task automatic clear_properties();
    read_seen = 1'b0;
    busy_clocks = 0;
    phi_1_pulses = 0;
    phi_2_pulses = 0;
    phi_r_n_rises = 0;
    clamp_n_rises = 0;
    hold_rst_strobes = 0;
    hold_sig_strobes = 0;
    hold_clocks = 0;
    row_clocks = 0;
    since_hold_fall = 1000;
    since_phi_1d_fall = 1000;
    since_phi_2d_fall = 1000;
    phi_1_fell_last = 1'b0;
    phi_2_fell_last = 1'b0;
  endtask

  task automatic check_levels();
    if (!passed(!$isunknown(observed))) report($sformatf("unknown output %b", observed));
    if (!passed(!((phi_1 || phi_1d) && (phi_2 || phi_2d))))
      report("phi_1 or phi_1d high with phi_2 or phi_2d");
    if (!passed(!phi_1 || phi_1d)) report("phi_1 high without phi_1d");
    if (!passed(!phi_2 || phi_2d)) report("phi_2 high without phi_2d");
    if (!passed(!(hold_rst && hold_sig))) report("both hold strobes high");
    if (!passed(!(hold_rst || hold_sig)
                || phi_r_n && clamp_n && !(phi_1 || phi_1d || phi_2 || phi_2d)))
      report("a phase is active during a hold strobe");
    if (!passed(!done || !busy)) report("done high while busy");
    if (!passed(!phi_r_n || busy)) report("phi_r_n high while idle");
    if (phi_r_n && read_seen && !passed(c2_code === code_for(read_log2m)))
      report($sformatf("c2_code %0d with phi_r_n high at M = %0d", c2_code, 1 << read_log2m));
  endtask

  task automatic check_changes();
    logic [15:0] rose, fell, others;
    rose = observed & ~previous;
    fell = previous & ~observed;

    // Start of a read
    if (rose[BUSY]) begin
      clear_properties();
      read_seen = 1'b1;
      read_log2m = int'(log2_m);
    end
    if (busy) busy_clocks++;

    // Code switching and phase order
    if (observed[3:0] !== previous[3:0] && !passed(!previous[PHI_R_N] && !phi_r_n))
      report("c2_code changed while phi_r_n was high");
    if (rose[PHI_1]) phi_1_pulses++;
    if (rose[PHI_2]) phi_2_pulses++;
    if (rose[PHI_R_N]) phi_r_n_rises++;
    if (rose[CLAMP_N]) clamp_n_rises++;
    if ((rose[PHI_1] || rose[PHI_1D]) && !passed(rose[PHI_1] && rose[PHI_1D]))
      report("phi_1 and phi_1d rise apart");
    if ((rose[PHI_2] || rose[PHI_2D]) && !passed(rose[PHI_2] && rose[PHI_2D]))
      report("phi_2 and phi_2d rise apart");
    if (fell[PHI_1] && !passed(phi_1d)) report("phi_1d fell with phi_1");
    if (fell[PHI_1D] && !passed(phi_1_fell_last)) report("phi_1d did not fall one clock after phi_1");
    if (fell[PHI_2] && !passed(phi_2d)) report("phi_2d fell with phi_2");
    if (fell[PHI_2D] && !passed(phi_2_fell_last)) report("phi_2d did not fall one clock after phi_2");
    phi_1_fell_last = fell[PHI_1];
    phi_2_fell_last = fell[PHI_2];

    since_phi_1d_fall = fell[PHI_1D] ? 0 : since_phi_1d_fall + 1;
    since_phi_2d_fall = fell[PHI_2D] ? 0 : since_phi_2d_fall + 1;
    if (rose[PHI_2] && !passed(since_phi_1d_fall >= 2))
      report("phi_2 rose within two clocks of phi_1d falling");
    if (rose[PHI_1] && !passed(since_phi_2d_fall >= 2))
      report("phi_1 rose within two clocks of phi_2d falling");

    // Row pulses
    if (row_rst || row_tx) row_clocks++;
    if (fell[ROW_RST] || fell[ROW_TX]) begin
      if (!passed(row_clocks == 64)) report($sformatf("row pulse of %0d clocks", row_clocks));
      row_clocks = 0;
    end

    // Hold strobes: 14 clocks, then two clocks in which nothing else moves
    if (hold_rst || hold_sig) hold_clocks++;
    others = observed ^ previous;
    since_hold_fall++;
    if (fell[HOLD_RST] || fell[HOLD_SIG]) begin
      if (!passed(hold_clocks == 14)) report($sformatf("hold strobe of %0d clocks", hold_clocks));
      hold_clocks = 0;
      since_hold_fall = 0;
      last_fall_was_signal = fell[HOLD_SIG];
      if (fell[HOLD_RST]) hold_rst_strobes++;
      if (fell[HOLD_SIG]) hold_sig_strobes++;
      others[HOLD_RST] = 1'b0;
      others[HOLD_SIG] = 1'b0;
    end
    if (since_hold_fall < 2 && !passed(others == '0))
      report($sformatf("outputs %b changed %0d clocks after a hold strobe fell", others,
                       since_hold_fall));

    // End of a read
    if (fell[BUSY]) begin
      if (!passed(read_seen)) report("busy fell with no start seen");
      if (!passed(busy_clocks == read_length(1 << read_log2m)))
        report($sformatf("read of %0d clocks at M = %0d", busy_clocks, 1 << read_log2m));
      if (!passed(phi_1_pulses == 2 * ((1 << read_log2m) + 1) && phi_2_pulses == phi_1_pulses))
        report($sformatf("%0d phi_1 and %0d phi_2 pulses", phi_1_pulses, phi_2_pulses));
      if (!passed(phi_r_n_rises == 2 && clamp_n_rises == 1))
        report($sformatf("%0d phi_r_n and %0d clamp_n rises", phi_r_n_rises, clamp_n_rises));
    end

    // done only after a whole read that ended on a complete signal hold
    if (rose[DONE] && !passed(fell[BUSY] && read_seen && since_hold_fall == 2
                              && last_fall_was_signal && hold_rst_strobes == 1
                              && hold_sig_strobes == 1
                              && busy_clocks == read_length(1 << read_log2m)))
      report("done set without a complete read");
    if (fell[DONE] && !passed(rose[BUSY])) report("done cleared without a start");
  endtask

  // Outputs are sampled 1 ns after each clock edge, and 0.5 ns after rst_n falls
  always @(posedge clk) begin
    #1;
    compare_with_model("clock");
    check_levels();
    if (rst_n) check_changes();
    else clear_properties();
    previous = observed;
  end

  int resets_at_step[9];

  always @(negedge rst_n) begin
    #0.5;
    compare_with_model("reset");
    if (!passed(!done && !busy && !clamp_n && !phi_r_n))
      report("outputs not idle at once after rst_n fell");
    clear_properties();
    previous = observed;
  end

  // Outputs come from flip-flops, so they move only at a clock edge or at reset
  realtime last_edge = 0.0;
  always @(posedge clk or negedge rst_n) last_edge = $realtime;
  always @(observed)
    if ($realtime > 0.0 && !passed($realtime == last_edge))
      report($sformatf("outputs changed between clock edges (%b)", observed));

  // Stimulus

  function automatic real random_between(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 10000) / 10000.0;
  endfunction

  task automatic scramble_log2_m();
    log2_m = 3'($random(seed));
  endtask

  // Raise start at a falling clock edge for some clocks; returns at a falling edge
  task automatic pulse_start(input int log2m, input int width);
    @(negedge clk);
    log2_m = log2m[2:0];
    start = 1'b1;
    repeat (width) @(negedge clk);
    start = 1'b0;
    scramble_log2_m();
  endtask

  task automatic wait_idle();
    while (model_active) @(negedge clk);
  endtask

  // A start pulse taken at the edge that brings the running read to clock n
  task automatic start_at(input int n);
    while (!(model_active && model_n == n - 1)) @(negedge clk);
    scramble_log2_m();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // rst_n falls at a random point of clock n of a read, away from the clock edges, and is
  // released at a falling edge or, for low_clocks = 0, 2 ns later between two edges
  task automatic reset_at(input int log2m, input int n, input int low_clocks);
    real delay;
    pulse_start(log2m, 1);
    delay = random_between(2.0, PERIOD - 3.0);
    if (n == 0) begin
      #(delay < PERIOD / 2 ? 0.5 : delay - PERIOD / 2);
    end else begin
      repeat (n - 1) @(negedge clk);
      @(posedge clk);
      #(delay);
    end
    resets_at_step[step_at(model_active, model_n, model_m)]++;
    rst_n = 1'b0;
    if (low_clocks == 0) #2.0;
    else repeat (low_clocks) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  int reads_before;

  initial begin
    #(PERIOD / 4) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // One read at every M
    for (int log2m = 0; log2m < 8; log2m++) begin
      pulse_start(log2m, 1 + log2m % 3);
      wait_idle();
      repeat (2 + log2m) @(negedge clk);
    end

    // Starts while busy, with another M, are ignored. The last one is taken on the edge that
    // ends the read, still a busy clock.
    reads_before = reads_completed;
    pulse_start(2, 1);
    start_at(5);
    start_at(70);
    start_at(128 + 3);
    start_at(128 + 32 * 5 + 2);
    start_at(128 + 32 * 5 + 15);
    start_at(128 + 32 * 5 + 16 + 64);
    start_at(read_length(4) - 20);
    start_at(read_length(4) - 3);
    start_at(read_length(4));
    repeat (4) @(negedge clk);
    if (!passed(reads_completed == reads_before + 1)) report("starts while busy made extra reads");

    // A start held high through a whole read starts one read
    reads_before = reads_completed;
    pulse_start(3, read_length(8) + 40);
    repeat (4) @(negedge clk);
    if (!passed(reads_completed == reads_before + 1)) report("a long start made extra reads");

    // Back-to-back reads, each start taken on the first idle edge
    reads_before = reads_completed;
    pulse_start(1, 1);
    for (int i = 0; i < 5; i++) begin
      wait_idle();
      log2_m = 3'(3 * i + 1);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      scramble_log2_m();
    end
    wait_idle();
    repeat (4) @(negedge clk);
    if (!passed(reads_completed == reads_before + 6)) report("back-to-back reads were dropped");

    // Reset in every clock of a read at M = 1, and at the ends of every step at M = 128
    for (int n = 0; n <= read_length(1) + 1; n++) reset_at(0, n, n % 4);
    begin
      int m, transfer;
      int step_starts[10];
      m = 128;
      transfer = 128 + frame_length(m);
      step_starts = '{0, 64, 128, 128 + 32 * (m + 1), transfer, transfer + 64, transfer + 128,
                      transfer + 128 + 32 * (m + 1), read_length(m), read_length(m) + 2};
      for (int j = 0; j < 9; j++) begin
        reset_at(7, step_starts[j], 2);
        reset_at(7, step_starts[j + 1] - 1, 1);
      end
    end

    // A start held high across the release of rst_n is not a rising edge
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    start = 1'b0;

    // The reads still work after all that
    pulse_start(6, 2);
    wait_idle();
    repeat (4) @(negedge clk);

    for (int step = 0; step < 9; step++)
      if (!passed(resets_at_step[step] > 0)) report($sformatf("no reset during %s", step_name(step)));
    $display("reads completed: %0d", reads_completed);
    for (int step = 0; step < 9; step++)
      $display("resets during %s: %0d", step_name(step), resets_at_step[step]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench is a failure, not a silent pass
  initial begin
    #(PERIOD * 3.0e6);
    $display("timeout");
    $fatal(1, "bench did not finish");
  end

endmodule
