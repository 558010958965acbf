module dufsarclock_ctrl (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        standby,
  input  logic [5:0]  n_ratio,
  input  logic [8:0]  count,
  input  logic        bb_late,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [5:0]  n_div,
  output logic        dco_run,
  output logic        count_gate,
  output logic        count_clear,
  output logic        lock,
  output logic        error,
  output logic [15:0] reg_rdata
);

  // register fields
  logic [5:0]        ratio_value;
  logic              ratio_override;
  logic              preset_mode;
  logic              open_loop;
  logic [4:0]        taps;
  logic              lead_weight;
  logic [2:0]        window_bits;
  logic [7:0]        lock_timeout;
  logic [1:0]        count_tolerance;
  logic [2:0]        changes_min;
  logic [4:0]        span_max;
  logic [5:0]        run_limit;
  logic [7:0]        settle_cycles;
  logic [2:0]        boost;
  logic [4:0]        override_band;
  logic [7:0]        override_fine;
  logic signed [7:0] restart_bias;
  logic [7:0]        step_scale;

  // sequencer controls
  logic [3:0] state_code;
  logic [1:0] error_reason;
  logic       codes_valid;
  logic [8:0] last_count;
  logic       coarse_start;
  logic       coarse_decide;
  logic       coarse_keep;
  logic       fine_start;
  logic       fine_decide;
  logic       fine_keep;
  logic [3:0] fine_bits;
  logic       band_load;
  logic [4:0] band_value;
  logic       code_load;
  logic [7:0] code_value;
  logic       tracking;
  logic       tracking_next;
  logic       handover_enable;
  logic       count_valid;
  logic [8:0] count_target;
  logic       sar_pending;
  logic [7:0] sar_code;

  // datapath
  logic [4:0]        coarse_trial_next;
  logic              coarse_last;
  logic [1:0][7:0]   fine_decided;
  logic              fine_last;
  logic [7:0]        integral;
  logic [9:0]        position;
  logic signed [8:0] shift;
  logic [1:0][2:0]   gain;
  logic [1:0][8:0]   recenter;
  logic              settling;
  logic              scale_learn;
  logic [7:0]        scale_learned;
  logic              lost;
  logic              bias_learn;
  logic signed [7:0] bias_learned;
  logic [5:0]        ratio;
  logic signed [11:0] distance_sum;
  logic [7:0]        mean_code;
  logic              reset_n;
  logic [4:0]        band_q;
  logic [4:0]        band_d;
  logic [7:0]        fine_q;
  logic [7:0]        fine_d;

  // reset asserts at once and releases two reference edges after rst_n rises
  reset_sync reset_sync (
    .clk      (clk_ref),
    .rst_n    (rst_n),
    .reset_n  (reset_n)
  );

  assign ratio = ratio_override ? ratio_value : n_ratio;

  // Band and fine leave as next codes, and the retiming flops beside the DCO
  // take them on the rising edge that loads band_q and fine_q here. In reset
  // they carry the reset codes, as the registers do.
  assign band = reset_n ? band_d : 5'd16;
  assign fine = reset_n ? fine_d : 8'd128;

  registers registers (
    .clk             (clk_ref),
    .rst_n           (reset_n),
    .address         (reg_addr),
    .write_data      (reg_wdata),
    .write           (reg_write),
    .bias_learn      (bias_learn),
    .bias_learned    (bias_learned),
    .scale_learn     (scale_learn),
    .scale_learned   (scale_learned),
    .state           (state_code),
    .lock            (lock),
    .error           (error),
    .error_reason    (error_reason),
    .codes_valid     (codes_valid),
    .integral        (integral),
    .band            (band_q),
    .fine            (fine_q),
    .last_count      (last_count),
    .read_data       (reg_rdata),
    .ratio_value     (ratio_value),
    .ratio_override  (ratio_override),
    .preset_mode     (preset_mode),
    .open_loop       (open_loop),
    .taps            (taps),
    .lead_weight     (lead_weight),
    .window_bits     (window_bits),
    .lock_timeout    (lock_timeout),
    .count_tolerance (count_tolerance),
    .changes_min     (changes_min),
    .span_max        (span_max),
    .run_limit       (run_limit),
    .settle_cycles   (settle_cycles),
    .boost           (boost),
    .override_band   (override_band),
    .override_fine   (override_fine),
    .restart_bias    (restart_bias),
    .step_scale      (step_scale)
  );

  sequencer sequencer (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .enable            (enable),
    .standby           (standby),
    .ratio             (ratio),
    .count             (count),
    .late              (bb_late),
    .preset_mode       (preset_mode),
    .open_loop         (open_loop),
    .override_band     (override_band),
    .override_fine     (override_fine),
    .window_bits       (window_bits),
    .lock_timeout      (lock_timeout),
    .restart_bias      (restart_bias),
    .coarse_trial_next (coarse_trial_next),
    .coarse_last       (coarse_last),
    .fine_decided      (fine_decided),
    .fine_last         (fine_last),
    .integral          (integral),
    .wake_code         (mean_code),
    .band              (band_q),
    .lock              (lock),
    .lost              (lost),
    .state_code        (state_code),
    .dco_run           (dco_run),
    .count_gate        (count_gate),
    .count_clear       (count_clear),
    .n_div             (n_div),
    .error             (error),
    .error_reason      (error_reason),
    .codes_valid       (codes_valid),
    .last_count        (last_count),
    .coarse_start      (coarse_start),
    .coarse_decide     (coarse_decide),
    .coarse_keep       (coarse_keep),
    .fine_start        (fine_start),
    .fine_decide       (fine_decide),
    .fine_keep         (fine_keep),
    .fine_bits         (fine_bits),
    .band_load         (band_load),
    .band_value        (band_value),
    .code_load         (code_load),
    .code_value        (code_value),
    .tracking          (tracking),
    .tracking_next     (tracking_next),
    .handover_enable   (handover_enable),
    .count_valid       (count_valid),
    .count_target      (count_target),
    .sar_pending       (sar_pending),
    .sar_code          (sar_code)
  );

  // the coarse decision takes trial_next, the fine one the decided pair
  /* verilator lint_off PINCONNECTEMPTY */
  sar #(.WIDTH(5)) coarse_sar (
    .clk        (clk_ref),
    .rst_n      (reset_n),
    .start      (coarse_start),
    .bits       (3'd5),
    .decide     (coarse_decide),
    .keep       (coarse_keep),
    .trial_next (coarse_trial_next),
    .decided    (),
    .last       (coarse_last)
  );

  sar #(.WIDTH(8)) fine_sar (
    .clk        (clk_ref),
    .rst_n      (reset_n),
    .start      (fine_start),
    .bits       (fine_bits),
    .decide     (fine_decide),
    .keep       (fine_keep),
    .trial_next (),
    .decided    (fine_decided),
    .last       (fine_last)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  loop_filter loop_filter (
    .clk       (clk_ref),
    .rst_n     (reset_n),
    .load      (code_load),
    .load_code (code_value),
    .track     (tracking),
    .late      (bb_late),
    .taps        (taps),
    .lead_weight (lead_weight),
    .gain      (gain),
    .recenter  (recenter),
    .shift     (shift),
    .integral  (integral),
    .fine      (fine_q),
    .fine_d    (fine_d),
    .position  (position)
  );

  band_handover band_handover (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .load          (band_load),
    .load_band     (band_value),
    .enable        (handover_enable),
    .track         (tracking),
    .late          (bb_late),
    .integral      (integral),
    .scale         (step_scale),
    .settle_cycles (settle_cycles),
    .boost         (boost),
    .position      (position),
    .distance_sum  (distance_sum),
    .band          (band_q),
    .band_d        (band_d),
    .shift         (shift),
    .settling      (settling),
    .gain          (gain),
    .recenter      (recenter),
    .mean_code     (mean_code),
    .scale_learn   (scale_learn),
    .scale_learned (scale_learned)
  );

  lock_detector lock_detector (
    .clk          (clk_ref),
    .rst_n        (reset_n),
    .active       (tracking),
    .active_next  (tracking_next),
    .late         (bb_late),
    .position     (position),
    .count_valid  (count_valid),
    .count        (count),
    .count_target (count_target),
    .settling     (settling),
    .tolerance    (count_tolerance),
    .changes_min  (changes_min),
    .span_max     (span_max),
    .run_limit    (run_limit),
    .learn        (sar_pending),
    .sar_code     (sar_code),
    .lock         (lock),
    .lost         (lost),
    .distance_sum (distance_sum),
    .bias_learn   (bias_learn),
    .bias_learned (bias_learned)
  );

endmodule
