`timescale 1ns / 1ps

module dufsarclock_ctrl_tb;

  localparam logic [3:0] CONTROL     = 4'h0;
  localparam logic [3:0] GAIN        = 4'h1;
  localparam logic [3:0] LOCK_RULE   = 4'h2;
  localparam logic [3:0] OVERRIDE    = 4'h4;
  localparam logic [3:0] CALIBRATION = 4'h5;
  localparam logic [3:0] STATUS      = 4'h6;
  localparam logic [3:0] WEIGHT      = 4'h9;

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] COARSE  = 4'd3;
  localparam logic [3:0] FINE    = 4'd4;
  localparam logic [3:0] PULL_IN = 4'd6;
  localparam logic [3:0] LOCKED  = 4'd7;
  localparam logic [3:0] ERROR   = 4'd9;

  // error reasons in status bits 7:6
  localparam logic [1:0] END_OF_RANGE = 2'd1;
  localparam logic [1:0] BAD_RATIO    = 2'd2;
  localparam logic [1:0] NO_LOCK      = 2'd3;

  // lock rules: the default, and one with a span limit of 0 that is never met
  localparam logic [15:0] RULE_DEFAULT = {6'd32, 5'd12, 3'd1, 2'd1};
  localparam logic [15:0] RULE_NEVER   = {6'd32, 5'd0, 3'd1, 2'd1};

  localparam integer AVERAGE = 38;

  // reset filter 2 s(n) + s(n-4)
  localparam logic [4:0] TAPS_DEFAULT = 5'b10001;

  logic        clk_ref;
  logic        rst_n;
  logic        enable;
  logic        standby;
  logic [5:0]  n_ratio;
  logic [8:0]  count;
  logic        bb_late;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;
  logic [4:0]  band_code;
  logic [7:0]  fine_code;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [5:0]  n_div;
  logic        dco_run;
  logic        count_gate;
  logic        count_clear;
  logic        lock;
  logic        error;
  logic [15:0] reg_rdata;

  integer passed;
  integer failed;
  integer ratio_list [3] = '{8, 12, 16};
  integer bad_list [5]   = '{7, 17, 0, 32, 63};
  real    drift_list [2] = '{28.4, 32.0};

  loop_model model (
    .clk_ref     (clk_ref),
    .count       (count),
    .bb_late     (bb_late),
    .band        (band),
    .fine        (fine),
    .n_div       (n_div),
    .dco_run     (dco_run),
    .count_gate  (count_gate),
    .count_clear (count_clear)
  );

  dufsarclock_ctrl dut (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .enable      (enable),
    .standby     (standby),
    .n_ratio     (n_ratio),
    .count       (count),
    .bb_late     (bb_late),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .band        (band_code),
    .fine        (fine_code),
    .n_div       (n_div),
    .dco_run     (dco_run),
    .count_gate  (count_gate),
    .count_clear (count_clear),
    .lock        (lock),
    .error       (error),
    .reg_rdata   (reg_rdata)
  );

  // retiming flops beside the dco
  always_ff @(posedge clk_ref) begin
    band <= band_code;
    fine <= fine_code;
  end

  // state history
  logic   saw_coarse;
  integer coarse_runs;
  logic   in_coarse;
  logic   saw_fine;
  logic   saw_run;
  logic   lock_dropped;
  logic   locked_before;
  real    worst_phase;
  integer handovers;
  logic [4:0] band_before;
  integer fine_highest;
  integer fine_lowest;
  real    phase_highest;
  real    phase_lowest;
  integer sign_changes;
  integer locked_cycles;
  logic   late_before;
  logic   was_tracking;
  logic   is_tracking;
  logic [3:0] signs_seen;
  integer signs_known;
  integer expected_fine;
  integer filter_edges;
  integer filter_misses;
  logic signed [9:0] bias_raw_pending;
  integer bias_raw_seen;

  // the learning inputs are registered, so their value before the edge is
  // the one at the falling edge
  always @(negedge clk_ref)
    bias_raw_pending = dut.lock_detector.bias_raw;

  always @(posedge clk_ref) begin
    #1;
    if (dut.state_code == COARSE)
      saw_coarse = 1'b1;
    if (dut.state_code == COARSE && !in_coarse)
      coarse_runs = coarse_runs + 1;
    in_coarse = dut.state_code == COARSE;
    if (dut.state_code == FINE)
      saw_fine = 1'b1;
    if (dco_run)
      saw_run = 1'b1;
    if (locked_before && !lock)
      lock_dropped = 1'b1;
    locked_before = lock;
    if (lock && (model.fb_error > worst_phase || -model.fb_error > worst_phase))
      worst_phase = (model.fb_error > 0.0) ? model.fb_error : -model.fb_error;
    if (band != band_before && lock)
      handovers = handovers + 1;
    band_before = band;

    // limit cycle in lock
    if (lock) begin
      locked_cycles = locked_cycles + 1;
      if (fine > fine_highest)
        fine_highest = fine;
      if (fine < fine_lowest)
        fine_lowest = fine;
      if (model.fb_error > phase_highest)
        phase_highest = model.fb_error;
      if (model.fb_error < phase_lowest)
        phase_lowest = model.fb_error;
      if (bb_late != late_before)
        sign_changes = sign_changes + 1;
    end
    late_before = bb_late;

    // reference filter, fine = integral + the weighted signs of the selected taps
    is_tracking = dut.state_code == PULL_IN || dut.state_code == LOCKED;
    if (was_tracking && is_tracking) begin
      expected_fine = dut.integral;
      for (int j = 0; j < 5; j++)
        if (dut.taps[j] && signs_known >= j)
          expected_fine = expected_fine + ((j == 0 ? bb_late : signs_seen[j - 1]) ? 1 : -1)
                                        * ((j == 0 && dut.lead_weight) ? 2 : 1);
      expected_fine = (expected_fine < 0) ? 0 : (expected_fine > 255) ? 255 : expected_fine;
      filter_edges = filter_edges + 1;
      if (fine != 8'(expected_fine))
        filter_misses = filter_misses + 1;
    end
    if (was_tracking) begin
      signs_seen  = {signs_seen[2:0], bb_late};
      signs_known = signs_known + 1;
    end else begin
      signs_known = 0;
    end
    was_tracking = is_tracking;

    if (dut.lock_detector.bias_learn)
      bias_raw_seen = bias_raw_pending;
  end

  task automatic clear_history();
    saw_coarse    = 1'b0;
    coarse_runs   = 0;
    in_coarse     = 1'b0;
    saw_fine      = 1'b0;
    saw_run       = 1'b0;
    lock_dropped  = 1'b0;
    locked_before = lock;
    worst_phase   = 0.0;
    handovers     = 0;
    band_before   = band;
    fine_highest  = 0;
    fine_lowest   = 255;
    phase_highest = 0.0;
    phase_lowest  = 0.0;
    sign_changes  = 0;
    locked_cycles = 0;
    bias_raw_seen = 999;
  endtask

  task automatic check(input logic ok, input string name);
    if (ok) begin
      passed = passed + 1;
      $display("pass  %s", name);
    end else begin
      failed = failed + 1;
      $display("FAIL  %s", name);
    end
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic reset_loop(input integer ratio);
    @(negedge clk_ref);
    rst_n            = 1'b0;
    enable           = 1'b0;
    standby          = 1'b0;
    n_ratio          = 6'(ratio);
    reg_write        = 1'b0;
    model.drift      = 0.0;
    model.drift_rate = 0.0;
    repeat (2) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
  endtask

  // cycles from the edge that takes enable to the lock flag
  task automatic wait_lock(input integer limit, output integer took);
    took = 0;
    while (!lock && took < limit) begin
      @(posedge clk_ref);
      took = took + 1;
      #1;
    end
  endtask

  task automatic wait_error(input integer limit, output integer took);
    took = 0;
    while (!error && took < limit) begin
      @(negedge clk_ref);
      took = took + 1;
    end
  endtask

  task automatic wait_coarse_runs(input integer runs, input integer limit, output integer took);
    took = 0;
    while (coarse_runs < runs && !error && took < limit) begin
      @(negedge clk_ref);
      took = took + 1;
    end
  endtask

  function automatic real code_error(input integer ratio);
    real target;
    target = 0.05 * ratio;
    return $ln(model.frequency_at(band, dut.integral) / target) / $ln(1.0 + model.band_lsb(band));
  endfunction

  // relative frequency change of the given number of fine lsbs in the present band
  function automatic real lsb_drift(input real lsbs);
    return $pow(1.0 + model.band_lsb(band), lsbs) - 1.0;
  endfunction

  // the integral swings about 10 lsbs in the limit cycle, so the locked
  // frequency is taken as its mean over two limit-cycle periods
  task automatic mean_code(input integer ratio, output real error, output real code);
    error = 0.0;
    code  = 0.0;
    repeat (AVERAGE) begin
      @(negedge clk_ref);
      error = error + code_error(ratio);
      code  = code + dut.integral;
    end
    error = error / AVERAGE;
    code  = code / AVERAGE;
  endtask

  initial begin
    integer     took;
    integer     locked_band;
    integer     locked_code;
    integer     ratio;
    logic [15:0] data;
    real        expected_scale;
    real        learned_scale;
    real        error_mean;
    real        code_mean;
    real        standby_mean;
    integer     sar_result;
    integer     start_code;

    passed    = 0;
    failed    = 0;
    rst_n     = 1'b1;
    enable    = 1'b0;
    standby   = 1'b0;
    n_ratio   = 6'd12;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_write = 1'b0;

    was_tracking  = 1'b0;
    late_before   = 1'b0;
    signs_seen    = '0;
    signs_known   = 0;
    filter_edges  = 0;
    filter_misses = 0;
    bias_raw_seen = 0;

    // reset
    #1;
    rst_n = 1'b0;
    #2;
    // a reduction xor is unknown when any bit is
    check((^{band_code, fine_code, n_div, dco_run, count_gate, count_clear, lock, error, reg_rdata}) !== 1'bx
          && band_code == 5'd16 && fine_code == 8'd128 && !dco_run && !lock && !error,
          "reset gives known outputs, band 16, fine 128, dco stopped");

    // registers
    reset_loop(12);
    write_register(GAIN, 16'h80c5);
    read_register(GAIN, data);
    check(data == 16'h80c5, "gain register reads back");
    reset_loop(12);
    read_register(GAIN, data);
    check(data == {8'd128, 3'd7, TAPS_DEFAULT}, "gain register defaults: the reset taps, window 128, timeout 128");
    write_register(WEIGHT, 16'hfffe);
    read_register(WEIGHT, data);
    check(data == 16'h0000, "weight register keeps bit 0 alone");
    reset_loop(12);
    read_register(WEIGHT, data);
    check(data == 16'h0001, "weight register defaults to s(n) counting twice");

    // cold lock
    foreach (ratio_list[i]) begin
      ratio = ratio_list[i];
      reset_loop(ratio);
      clear_history();
      @(negedge clk_ref);
      enable = 1'b1;
      wait_lock(400, took);
      mean_code(ratio, error_mean, code_mean);
      $display("      N %0d: lock after %0d cycles, band %0d, mean integral %0.1f, %0.2f lsb off, bias %0d",
               ratio, took, band, code_mean, error_mean, dut.restart_bias);
      check(lock && took <= 128 && !error && saw_coarse && saw_fine,
            $sformatf("cold lock at N = %0d within 128 cycles", ratio));
      check(lock && error_mean < 3.0 && error_mean > -3.0 && n_div == 6'(ratio),
            $sformatf("locked frequency at N = %0d within 3 fine lsbs", ratio));
    end

    // the model restarts 290 ps early, so the sar lands about 6.5 lsbs slow
    repeat (4) @(negedge clk_ref);
    $display("      restart bias learned at lock: %0d", dut.restart_bias);
    check(dut.restart_bias >= -7 && dut.restart_bias <= -5, "restart bias relearned at lock, -7 to -5 lsbs");

    // tracking, then a slow drift through the first handover
    reset_loop(12);
    @(negedge clk_ref);
    enable = 1'b1;
    wait_lock(400, took);
    repeat (20) @(negedge clk_ref);
    clear_history();
    repeat (400) @(negedge clk_ref);
    $display("      tracking: phase %0.3f to %0.3f ns, fine %0d to %0d, limit cycle %0.1f cycles",
             phase_lowest, phase_highest, fine_lowest, fine_highest, 2.0 * locked_cycles / sign_changes);
    check(lock && !lock_dropped && worst_phase < 1.0 && dut.state_code == LOCKED,
          "tracking holds lock for 400 cycles, phase error under 1 ns");

    locked_band = band;
    expected_scale = model.step_lsbs(locked_band - 1) / real'(dut.band_handover.band_step(5'(locked_band - 1)));
    clear_history();
    model.drift_rate = -3.0e-5;
    took = 0;
    while (band == 5'(locked_band) && took < 6000) begin
      @(negedge clk_ref);
      took = took + 1;
    end
    model.drift_rate = 0.0;
    repeat (200) @(negedge clk_ref);
    learned_scale = dut.step_scale / 64.0;
    $display("      handover after %0d cycles: band %0d to %0d, worst phase %0.3f ns, scale %0.3f (model %0.3f)",
             took, locked_band, band, worst_phase, learned_scale, expected_scale);
    check(band == 5'(locked_band - 1) && lock && !lock_dropped && worst_phase < 3.0,
          "first handover moves one band faster and holds lock");
    check(learned_scale - expected_scale < 0.03 && expected_scale - learned_scale < 0.03,
          "learned step scale within 0.03 of the model");

    // standby and wake after drift while stopped
    reset_loop(12);
    @(negedge clk_ref);
    enable = 1'b1;
    wait_lock(400, took);
    repeat (50) @(negedge clk_ref);
    standby = 1'b1;
    repeat (20) @(negedge clk_ref);
    check(!dco_run && !lock, "standby stops the dco and drops lock");
    model.drift = model.drift + lsb_drift(23.0);
    clear_history();
    @(negedge clk_ref);
    standby = 1'b0;
    wait_lock(200, took);
    check(lock && took <= 64 && !saw_coarse && saw_fine, "wake reruns the windowed fine sar and locks within 64 cycles");
    mean_code(12, error_mean, code_mean);
    $display("      wake: lock after %0d cycles, %0.2f lsb off", took, error_mean);

    // drift beyond the wake window
    repeat (50) @(negedge clk_ref);
    standby = 1'b1;
    repeat (20) @(negedge clk_ref);
    model.drift = model.drift + 0.06;
    clear_history();
    @(negedge clk_ref);
    standby = 1'b0;
    wait_lock(300, took);
    mean_code(12, error_mean, code_mean);
    $display("      wake beyond the window: lock after %0d cycles, %0.2f lsb off", took, error_mean);
    check(lock && saw_coarse && error_mean < 3.0 && error_mean > -3.0,
          "a windowed sar ending at its window edge falls back to a full acquisition");

    // a frequency jump in lock
    repeat (50) @(negedge clk_ref);
    clear_history();
    model.drift = model.drift - 0.05;
    took = 0;
    while (!lock_dropped && took < 100) begin
      @(negedge clk_ref);
      took = took + 1;
    end
    wait_lock(300, took);
    mean_code(12, error_mean, code_mean);
    $display("      frequency jump: lock regained after %0d cycles, %0.2f lsb off", took, error_mean);
    check(lock_dropped && lock && saw_coarse && error_mean < 3.0 && error_mean > -3.0,
          "loss of lock starts a full acquisition that locks again");

    // retarget
    clear_history();
    @(negedge clk_ref);
    n_ratio     = 6'd13;
    model.drift = 0.0;
    @(negedge clk_ref);
    wait_lock(300, took);
    took = took + 1;
    mean_code(13, error_mean, code_mean);
    $display("      retarget 12 to 13: lock after %0d cycles, %0.2f lsb off", took, error_mean);
    check(lock && took <= 140 && saw_coarse && n_div == 6'd13 && error_mean < 3.0 && error_mean > -3.0,
          "a change of n_ratio runs a full acquisition and locks");

    // preset tracking from eight lsbs off
    repeat (150) @(negedge clk_ref);
    mean_code(13, error_mean, code_mean);
    locked_band = band;
    locked_code = $rtoi(code_mean + 0.5);
    reset_loop(13);
    write_register(OVERRIDE, 16'({5'(locked_band), 8'(locked_code + 8)}));
    write_register(CONTROL, 16'h0080);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    repeat (3) @(negedge clk_ref);
    check(band == 5'(locked_band) && fine == 8'(locked_code + 8) && dco_run,
          "preset mode loads the override codes and releases the dco");
    wait_lock(200, took);
    mean_code(13, error_mean, code_mean);
    $display("      preset: lock after %0d cycles, %0.2f lsb off", took, error_mean);
    check(lock && took <= 64 && !saw_coarse && !saw_fine && error_mean < 3.0 && error_mean > -3.0,
          "preset tracking locks from eight lsbs off without a sar");

    // wake below the handover window: N 16 in band 9 near fine 178, and the
    // dco 23 lsbs faster after a standby at code 70. Tracking restarts below 64,
    // where a handover in pull-in would spoil the relearned bias.
    reset_loop(16);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    wait_lock(400, took);
    locked_band = band;
    model.drift_rate = 3.0e-5;
    took = 0;
    while (dut.integral > 8'd70 && took < 3000) begin
      @(negedge clk_ref);
      took = took + 1;
    end
    model.drift_rate = 0.0;
    standby = 1'b1;
    repeat (20) @(negedge clk_ref);
    locked_code = dut.integral;
    $display("      fast band: cold lock in band %0d, bias %0d, standby at integral %0d in band %0d",
             locked_band, dut.restart_bias, locked_code, band);
    model.drift = model.drift + lsb_drift(23.0);
    clear_history();
    @(negedge clk_ref);
    standby = 1'b0;
    took = 0;
    while (dut.state_code != PULL_IN && took < 100) begin
      @(negedge clk_ref);
      took = took + 1;
    end
    sar_result = dut.sequencer.sar_code;
    start_code = dut.integral;
    wait_lock(200, took);
    check(lock && band == 5'(locked_band) && !saw_coarse && start_code < 64,
          "wake below code 64 locks in the same band without a handover during pull-in");
    repeat (2) @(negedge clk_ref);
    $display("      wake: sar %0d, tracking from %0d, lock after %0d cycles, bias %0d (unclamped %0d)",
             sar_result, start_code, took, dut.restart_bias, bias_raw_seen);
    check(bias_raw_seen >= -8 && bias_raw_seen <= 8 && dut.restart_bias == 8'(bias_raw_seen),
          "restart bias relearned after that wake within 8 lsbs");

    clear_history();
    repeat (150) @(negedge clk_ref);
    expected_scale = model.step_lsbs(locked_band) / real'(dut.band_handover.band_step(5'(locked_band)));
    repeat (100) @(negedge clk_ref);
    $display("      after the wake: band %0d, integral %0d, %0d handovers, scale %0.3f (model %0.3f)",
             band, dut.integral, handovers, dut.step_scale / 64.0, expected_scale);
    check(lock && !lock_dropped && band == 5'(locked_band + 1),
          "the handover into the next slower band comes after lock and holds it");
    check(dut.step_scale / 64.0 - expected_scale < 0.03 && expected_scale - dut.step_scale / 64.0 < 0.03,
          "step scale learned on a slower handover within 0.03 of the model");
    standby = 1'b1;
    repeat (20) @(negedge clk_ref);
    clear_history();
    @(negedge clk_ref);
    standby = 1'b0;
    wait_lock(200, took);
    mean_code(16, error_mean, code_mean);
    $display("      second wake: lock after %0d cycles, %0.2f lsb off", took, error_mean);
    check(lock && took <= 64 && !saw_coarse && error_mean < 3.0 && error_mean > -3.0,
          "a second standby and wake locks through the windowed sar");

    // standby before lock, then a lock rule that cannot be met
    reset_loop(12);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    repeat (20) @(negedge clk_ref);
    standby = 1'b1;
    repeat (10) @(negedge clk_ref);
    standby = 1'b0;
    wait_lock(300, took);
    mean_code(12, error_mean, code_mean);
    $display("      standby during the coarse sar: lock %0d cycles after wake, %0.2f lsb off", took, error_mean);
    check(lock && coarse_runs == 2 && error_mean < 3.0 && error_mean > -3.0,
          "standby before lock leaves the codes invalid, so wake runs a full acquisition");

    // a lock rule that is never met: three acquisitions time out and start a
    // fourth, and the fourth time-out raises error
    reset_loop(12);
    write_register(LOCK_RULE, RULE_NEVER);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    wait_coarse_runs(4, 2000, took);
    $display("      span limit 0: fourth acquisition %0d cycles after enable", took);
    check(coarse_runs == 4 && !lock && !error && !dut.codes_valid,
          "three acquisitions without lock start a fourth with error low");
    wait_error(1000, took);
    repeat (4) @(negedge clk_ref);
    read_register(STATUS, data);
    $display("      span limit 0: error %0d cycles into the fourth acquisition, status 0x%04h", took, data);
    check(error && !lock && !dco_run && coarse_runs == 4 && data[7:6] == NO_LOCK && data[5] && data[3:0] == ERROR,
          "the fourth acquisition without lock raises error with reason 3");

    // the failure count restarts at lock: three failures, a lock, a loss of
    // lock, and then four more failures before the error
    reset_loop(12);
    write_register(LOCK_RULE, RULE_NEVER);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    wait_coarse_runs(4, 2000, took);
    write_register(LOCK_RULE, RULE_DEFAULT);
    wait_lock(300, took);
    check(lock && !error && coarse_runs == 4, "the fourth acquisition locks once the rule can be met");
    repeat (50) @(negedge clk_ref);
    write_register(LOCK_RULE, RULE_NEVER);
    clear_history();
    model.drift = model.drift - 0.05;
    wait_error(3000, took);
    read_register(STATUS, data);
    $display("      after a lock: error after %0d more acquisitions and %0d cycles", coarse_runs, took);
    check(error && lock_dropped && coarse_runs == 4 && data[7:6] == NO_LOCK,
          "after a lock the error needs four more acquisitions without lock");

    // and at a retarget
    reset_loop(12);
    write_register(LOCK_RULE, RULE_NEVER);
    @(negedge clk_ref);
    enable = 1'b1;
    clear_history();
    wait_coarse_runs(4, 2000, took);
    clear_history();
    n_ratio = 6'd13;
    wait_error(3000, took);
    read_register(STATUS, data);
    $display("      retarget after three failures: error after %0d more acquisitions", coarse_runs);
    check(error && coarse_runs == 4 && n_div == 6'd13 && data[7:6] == NO_LOCK,
          "a retarget restarts the count of acquisitions without lock");

    // ratios outside 8 to 16 raise error on the edge that takes enable, and
    // neither the dco nor n_div ever sees them
    foreach (bad_list[i]) begin
      reset_loop(bad_list[i]);
      clear_history();
      @(negedge clk_ref);
      enable = 1'b1;
      @(negedge clk_ref);
      took = error;
      repeat (300) @(negedge clk_ref);
      read_register(STATUS, data);
      $display("      N %0d: error at the first edge %0d, status 0x%04h, n_div %0d", bad_list[i], took, data, n_div);
      check(took == 1 && error && !lock && !saw_run && !saw_coarse && n_div == 6'd8
            && data[7:6] == BAD_RATIO && data[5] && data[3:0] == ERROR,
            $sformatf("N = %0d raises error at once with reason 2 and never runs the dco", bad_list[i]));
    end

    // the ratio override, out of range and then back in range
    reset_loop(12);
    write_register(CONTROL, 16'h0051);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    repeat (20) @(negedge clk_ref);
    read_register(STATUS, data);
    check(error && !saw_run && data[7:6] == BAD_RATIO, "a ratio override of 17 raises error with reason 2");
    write_register(CONTROL, 16'h0000);
    wait_lock(300, took);
    $display("      override 17 then n_ratio 12: lock after %0d cycles, n_div %0d", took, n_div);
    check(lock && !error && n_div == 6'd12 && took <= 140, "a ratio back in range leaves error and locks");

    // a ratio of 17 for one cycle in lock, back to the ratio that n_div holds
    reset_loop(12);
    @(negedge clk_ref);
    enable = 1'b1;
    wait_lock(400, took);
    repeat (50) @(negedge clk_ref);
    clear_history();
    n_ratio = 6'd17;
    @(negedge clk_ref);
    n_ratio = 6'd12;
    check(error && !lock && !dco_run && n_div == 6'd12, "N = 17 for one cycle in lock raises error at once");
    wait_lock(300, took);
    $display("      one cycle of N 17 in lock: lock again after %0d cycles", took);
    check(lock && !error && saw_coarse && n_div == 6'd12 && took <= 140,
          "the ratio's return leaves error through a full acquisition");

    // unreachable ratio: the model slowed until N 16 lies 9 % above band 0 at
    // fine 255
    reset_loop(16);
    model.drift = 0.8 / (1.09 * model.frequency_at(0, 255)) - 1.0;
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    wait_error(300, took);
    repeat (4) @(negedge clk_ref);
    $display("      N 16 out of reach: error after %0d cycles, band %0d, fine %0d", took, band, fine);
    check(error && !lock && !dco_run && took <= 110, "an unreachable N raises error and stops the loop");

    read_register(STATUS, data);
    check(data[7:6] == END_OF_RANGE && data[5] == 1'b1 && data[3:0] == ERROR,
          "status register shows the error state with reason 1");

    // tracking pinned at the top of the fastest band. With the model slowed
    // until N 16 is 1.2 % beyond its reach, the sign stays late and the code
    // climbs to the rail. From further off the sign aliases and the climb can
    // outlast the check.
    reset_loop(16);
    model.drift = 0.8 / (1.012 * model.frequency_at(0, 255)) - 1.0;
    write_register(OVERRIDE, 16'({5'd0, 8'd240}));
    write_register(CONTROL, 16'h0080);
    @(negedge clk_ref);
    enable = 1'b1;
    wait_error(100, took);
    read_register(STATUS, data);
    $display("      pinned: error after %0d cycles, integral %0d", took, dut.integral);
    check(error && !dco_run && dut.integral == 8'd255 && data[7:6] == END_OF_RANGE,
          "tracking pinned at fine 255 in band 0 raises error with reason 1");

    // enable low clears the error and its reason
    @(negedge clk_ref);
    enable = 1'b0;
    repeat (2) @(negedge clk_ref);
    read_register(STATUS, data);
    check(!error && data[7:6] == 2'd0 && data[3:0] == IDLE, "enable low clears the error and its reason");

    // a retarget hidden in one cycle of enable low or of standby, the new N
    // set as the cycle begins or, for standby, as it ends
    for (integer trial = 0; trial < 3; trial++) begin
      reset_loop(12);
      @(negedge clk_ref);
      enable = 1'b1;
      wait_lock(400, took);
      repeat (50) @(negedge clk_ref);
      clear_history();
      @(negedge clk_ref);
      if (trial != 2)
        n_ratio = 6'd13;
      if (trial == 0)
        enable = 1'b0;
      else
        standby = 1'b1;
      @(negedge clk_ref);
      n_ratio = 6'd13;
      enable  = 1'b1;
      standby = 1'b0;
      wait_lock(300, took);
      mean_code(13, error_mean, code_mean);
      $display("      one-cycle %0s, N 13 set at its %0s: lock after %0d cycles, n_div %0d, %0.2f lsb off",
               (trial == 0) ? "enable low" : "standby", (trial == 2) ? "end" : "start", took, n_div, error_mean);
      check(lock && took <= 140 && saw_coarse && n_div == 6'd13 && error_mean < 3.0 && error_mean > -3.0,
            $sformatf("one-cycle %0s with N 13 set at its %0s locks at N = 13",
                      (trial == 0) ? "enable low" : "standby", (trial == 2) ? "end" : "start"));
    end

    // wakes with the target 28.4 and 32 lsbs above the integral at standby,
    // which is taken at the low extreme of the swing, at least 4 lsbs below
    // the mean. A window centred on that one sample would put the target at
    // or past its edge.
    foreach (drift_list[i]) begin
      reset_loop(9);
      @(negedge clk_ref);
      enable = 1'b1;
      wait_lock(400, took);
      repeat (20) @(negedge clk_ref);
      mean_code(9, error_mean, code_mean);
      took = 0;
      while (!(dut.integral <= code_mean - 4.0 && bb_late) && took < 200) begin
        @(negedge clk_ref);
        took = took + 1;
      end
      check(took < 200, "standby for the window-edge wake taken at least 4 lsbs below the mean");
      locked_code = dut.integral;
      standby_mean = code_mean;
      standby = 1'b1;
      repeat (20) @(negedge clk_ref);
      model.drift = lsb_drift(standby_mean - locked_code - drift_list[i]);
      clear_history();
      @(negedge clk_ref);
      standby = 1'b0;
      wait_lock(200, took);
      mean_code(9, error_mean, code_mean);
      $display("      wake %0.1f lsbs above the integral at standby (%0d, mean %0.1f, %0.2f %% drift): lock after %0d cycles, %0.2f lsb off",
               drift_list[i], locked_code, standby_mean, 100.0 * model.drift, took, error_mean);
      check(lock && took <= 64 && !saw_coarse && error_mean < 3.0 && error_mean > -3.0,
            $sformatf("wake %0.1f lsbs above the low extreme of the swing locks within 64 cycles", drift_list[i]));
    end

    // every tap at unit weight
    reset_loop(12);
    write_register(GAIN, {8'd128, 3'd7, 5'b11111});
    write_register(WEIGHT, 16'h0000);
    clear_history();
    @(negedge clk_ref);
    enable = 1'b1;
    wait_lock(400, took);
    repeat (200) @(negedge clk_ref);
    check(lock && !lock_dropped && fine_highest - fine_lowest > 6,
          "every tap at unit weight locks and swings the fine code");

    $display("      filter: %0d tracking edges, %0d differ", filter_edges, filter_misses);
    check(filter_edges > 2000 && filter_misses == 0,
          "fine is the integral plus the selected signs, s(n) twice with lead_weight, on every tracking edge");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
