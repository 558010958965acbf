module sequencer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              standby,
  input  logic [5:0]        ratio,
  input  logic [8:0]        count,
  input  logic              late,
  input  logic              preset_mode,
  input  logic              open_loop,
  input  logic [4:0]        override_band,
  input  logic [7:0]        override_fine,
  input  logic [2:0]        window_bits,
  input  logic [7:0]        lock_timeout,
  input  logic signed [7:0] restart_bias,
  input  logic [4:0]        coarse_trial_next,
  input  logic              coarse_last,
  input  logic [1:0][7:0]   fine_decided,
  input  logic              fine_last,
  input  logic [7:0]        integral,
  input  logic [7:0]        wake_code,
  input  logic [4:0]        band,
  input  logic              lock,
  input  logic              lost,
  output logic [3:0]        state_code,
  output logic              dco_run,
  output logic              count_gate,
  output logic              count_clear,
  output logic [5:0]        n_div,
  output logic              error,
  output logic [1:0]        error_reason,
  output logic              codes_valid,
  output logic [8:0]        last_count,
  output logic              coarse_start,
  output logic              coarse_decide,
  output logic              coarse_keep,
  output logic              fine_start,
  output logic              fine_decide,
  output logic              fine_keep,
  output logic [3:0]        fine_bits,
  output logic              band_load,
  output logic [4:0]        band_value,
  output logic              code_load,
  output logic [7:0]        code_value,
  output logic              tracking,
  output logic              tracking_next,
  output logic              handover_enable,
  output logic              count_valid,
  output logic [8:0]        count_target,
  output logic              sar_pending,
  output logic [7:0]        sar_code
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    STOP      = 4'd1,
    INIT      = 4'd2,
    COARSE    = 4'd3,
    FINE      = 4'd4,
    PRESET    = 4'd5,
    PULL_IN   = 4'd6,
    LOCKED    = 4'd7,
    STANDBY   = 4'd8,
    ERROR     = 4'd9,
    OPEN_LOOP = 4'd10
  } state_t;

  typedef enum logic [3:0] {
    STAY,
    TO_IDLE,
    TO_STOP,
    TO_INIT,
    TO_FULL_FINE,
    TO_WINDOW_FINE,
    TO_PRESET,
    TO_OPEN_LOOP,
    TO_TRACK,
    TO_STANDBY,
    TO_ERROR
  } entry_t;

  typedef enum logic [1:0] {
    NO_ERROR     = 2'd0,
    END_OF_RANGE = 2'd1,
    BAD_RATIO    = 2'd2,
    NO_LOCK      = 2'd3
  } reason_t;

  // full acquisitions that may time out in a row before the error
  localparam logic [1:0] LAST_ATTEMPT = 2'd3;

  state_t     state;
  state_t     state_n;
  entry_t     entry;
  logic [3:0] step;
  logic [3:0] step_n;
  logic       first_bit;
  logic       first_bit_n;
  logic       windowed;
  logic       windowed_n;
  logic [7:0] window_low;
  logic [7:0] window_low_n;
  logic [3:0] fine_bits_n;
  logic       dco_run_n;
  logic       count_gate_n;
  logic       count_clear_n;
  logic       error_n;
  reason_t    reason;
  reason_t    reason_n;
  reason_t    cause;
  logic [1:0] failures;
  logic [1:0] failures_n;
  logic       codes_valid_n;
  logic [8:0] last_count_n;
  logic [7:0] pull_in_cycles;
  logic [7:0] pull_in_cycles_n;
  logic       sar_pending_n;
  logic [7:0] sar_code_n;
  logic       run_before;
  entry_t     resume;
  entry_t     resume_n;
  entry_t     idle_exit;

  logic              retarget;
  logic              ratio_valid;
  logic [8:0]        coarse_target;
  logic [8:0]        trial_target;
  logic              trial_off;
  logic              trial_keep;
  logic [7:0]        fine_first;
  logic [7:0]        first_code;
  logic [7:0]        window_top;
  logic [7:0]        trial_code [2];
  logic [7:0]        debiased [2];
  logic              window_edge [2];
  logic              range_end [2];
  logic [7:0]        center;
  logic [2:0]        wake_bits;
  logic [8:0]        wake_span;
  logic [7:0]        wake_low;
  logic              pinned;

  function automatic logic [7:0] clamp(input logic signed [9:0] value);
    if (value < 0)
      return 8'd0;
    if (value > 10'sd255)
      return 8'd255;
    return value[7:0];
  endfunction

  assign state_code      = state;
  assign error_reason    = reason;
  assign ratio_valid     = ratio >= 6'd8 && ratio <= 6'd16;
  assign count_target    = {n_div, 3'b000};
  assign trial_target    = {1'b0, n_div, 2'b00};
  assign retarget        = ratio != n_div;
  assign tracking        = state == PULL_IN || state == LOCKED;
  assign tracking_next   = state_n == PULL_IN || state_n == LOCKED;
  assign handover_enable = state == LOCKED;

  // a band bit is kept while the band's mid-code frequency is at most N/4 in
  // 8N (3 %) slow, so that the fine search ends near mid-range instead of up
  // to a whole band step below code 128
  assign coarse_target = count_target - {5'b0, n_div[5:2]};

  // fine trial decision, the count overrules an aliased sign
  assign trial_off  = count > trial_target + 9'd1 || (trial_target != 9'd0 && count < trial_target - 9'd1);
  assign trial_keep = trial_off ? count < trial_target : late;

  // Fine trial codes and sar ends for either decision, so that the count and
  // bb_late only select. Index 1 keeps the bit.
  assign fine_first = 8'(9'd1 << (fine_bits - 4'd1));
  assign first_code = window_low + fine_first;
  assign window_top = 8'((9'd1 << fine_bits) - 9'd1);

  for (genvar keep = 0; keep < 2; keep++) begin : either_decision
    assign trial_code[keep]  = window_low + fine_decided[keep];
    assign debiased[keep]    = clamp($signed({2'b00, trial_code[keep]}) - $signed({{2{restart_bias[7]}}, restart_bias}));
    assign window_edge[keep] = windowed && (fine_decided[keep] == 8'd0 || fine_decided[keep] == window_top);
    assign range_end[keep]   = !windowed && (trial_code[keep] == 8'd0 || trial_code[keep] == 8'd255)
                            && (band == 5'd0 || band == 5'd31);
  end

  // wake window centred where the sar is expected to land
  assign center    = clamp($signed({2'b00, wake_code}) + $signed({{2{restart_bias[7]}}, restart_bias}));
  assign wake_bits = (window_bits == 3'd0) ? 3'd1 : window_bits;
  assign wake_span = 9'd1 << wake_bits;
  assign wake_low  = ({1'b0, center} < {1'b0, wake_span[8:1]}) ? 8'd0
                   : ({1'b0, center} - {1'b0, wake_span[8:1]} > 9'd256 - wake_span) ? 8'(9'd256 - wake_span)
                   : center - wake_span[8:1];

  // fine code held at a rail of an end band
  assign pinned = (band == 5'd0 && integral == 8'd255 && late)
               || (band == 5'd31 && integral == 8'd0 && !late);

  always_comb begin
    state_n          = state;
    entry            = STAY;
    step_n           = (step == 4'd15) ? step : step + 4'd1;
    first_bit_n      = first_bit;
    windowed_n       = windowed;
    window_low_n     = window_low;
    fine_bits_n      = fine_bits;
    dco_run_n        = dco_run;
    count_gate_n     = count_gate;
    count_clear_n    = count_clear;
    error_n          = error;
    reason_n         = reason;
    cause            = NO_ERROR;
    failures_n       = failures;
    codes_valid_n    = codes_valid && !retarget;
    last_count_n     = last_count;
    pull_in_cycles_n = pull_in_cycles;
    resume_n         = resume;
    sar_pending_n    = sar_pending;
    sar_code_n       = sar_code;
    coarse_start     = 1'b0;
    coarse_decide    = 1'b0;
    coarse_keep      = 1'b0;
    fine_start       = 1'b0;
    fine_decide      = 1'b0;
    fine_keep        = 1'b0;
    band_load        = 1'b0;
    band_value       = band;
    code_load        = 1'b0;
    code_value       = integral;
    count_valid      = 1'b0;

    if (standby)
      idle_exit = TO_STANDBY;
    else if (open_loop)
      idle_exit = TO_OPEN_LOOP;
    else if (preset_mode)
      idle_exit = TO_PRESET;
    else
      idle_exit = TO_INIT;

    // mode changes first. A ratio outside 8 to 16 stops the loop in any
    // state, and its return leaves through stop as idle would. A ratio that
    // n_div has not taken yet is a pending retarget, and every way out to a
    // running dco goes through stop for it, because n_div only loads after
    // two low dco_run edges.
    if (!enable) begin
      if (state != IDLE)
        entry = TO_IDLE;
    end else if (!ratio_valid) begin
      if (state != ERROR || reason != BAD_RATIO) begin
        entry = TO_ERROR;
        cause = BAD_RATIO;
      end
    end else if (state == ERROR && reason == BAD_RATIO) begin
      entry    = TO_STOP;
      resume_n = idle_exit;
    end else if (state == IDLE) begin
      if (retarget && idle_exit != TO_STANDBY) begin
        entry    = TO_STOP;
        resume_n = idle_exit;
      end else begin
        entry = idle_exit;
      end
    end else if (retarget && state != STANDBY && state != OPEN_LOOP && state != STOP) begin
      entry    = TO_STOP;
      resume_n = TO_INIT;
    end else if (standby && state != STANDBY && state != ERROR) begin
      entry = TO_STANDBY;
    end else begin
      case (state)

        // n_div takes the ratio at step 2, the second low dco_run edge
        STOP:
          if (step >= 4'd2)
            entry = resume;

        INIT:
          if (step == 4'd2) begin
            state_n       = COARSE;
            step_n        = 4'd1;
            coarse_start  = 1'b1;
            band_load     = 1'b1;
            band_value    = coarse_trial_next;
            count_clear_n = 1'b1;
          end

        // ten cycles a band bit: clear, eight counted periods, read
        COARSE:
          case (step)
            4'd1: begin
              count_clear_n = 1'b0;
              count_gate_n  = 1'b1;
            end
            4'd9: count_gate_n = 1'b0;
            4'd10: begin
              last_count_n  = count;
              coarse_decide = 1'b1;
              coarse_keep   = count > coarse_target;
              band_load     = 1'b1;
              band_value    = coarse_trial_next;
              if (coarse_last) begin
                entry = TO_FULL_FINE;
              end else begin
                count_clear_n = 1'b1;
                step_n        = 4'd1;
              end
            end
            default: ;
          endcase

        // six cycles a fine bit: stop, trial and release, four periods, retimed sign
        FINE:
          case (step)
            4'd1: begin
              if (first_bit) begin
                fine_start = 1'b1;
              end else begin
                fine_decide  = 1'b1;
                fine_keep    = trial_keep;
                last_count_n = count;
              end
              first_bit_n   = 1'b0;
              code_load     = 1'b1;
              code_value    = first_bit ? first_code : trial_code[trial_keep];
              dco_run_n     = 1'b1;
              count_clear_n = 1'b1;
            end
            4'd2: begin
              count_clear_n = 1'b0;
              count_gate_n  = 1'b1;
            end
            4'd6: begin
              count_gate_n = 1'b0;
              if (!fine_last) begin
                dco_run_n = 1'b0;
                step_n    = 4'd1;
              end
            end
            4'd7: begin
              fine_decide  = 1'b1;
              fine_keep    = trial_keep;
              last_count_n = count;
              if (window_edge[trial_keep]) begin
                entry = TO_INIT;
              end else if (range_end[trial_keep]) begin
                entry = TO_ERROR;
                cause = END_OF_RANGE;
              end else begin
                entry         = TO_TRACK;
                code_load     = 1'b1;
                code_value    = debiased[trial_keep];
                sar_pending_n = 1'b1;
                sar_code_n    = trial_code[trial_keep];
              end
            end
            default: ;
          endcase

        // released at step 2, first retimed sign at step 4
        PRESET:
          if (step == 4'd1)
            dco_run_n = 1'b1;
          else if (step == 4'd3)
            entry = TO_TRACK;

        PULL_IN, LOCKED, OPEN_LOOP: begin
          case (step)
            4'd1: begin
              count_clear_n = 1'b0;
              count_gate_n  = 1'b1;
            end
            4'd9: count_gate_n = 1'b0;
            4'd10: begin
              count_valid   = state != OPEN_LOOP;
              last_count_n  = count;
              count_clear_n = 1'b1;
              step_n        = 4'd1;
            end
            default: ;
          endcase

          if (state == OPEN_LOOP) begin
            band_load  = 1'b1;
            band_value = override_band;
            code_load  = 1'b1;
            code_value = override_fine;
          end else if (pinned) begin
            entry = TO_ERROR;
            cause = END_OF_RANGE;
          end else if (state == PULL_IN) begin
            pull_in_cycles_n = (pull_in_cycles == 8'd255) ? pull_in_cycles : pull_in_cycles + 8'd1;
            if (lock) begin
              state_n       = LOCKED;
              codes_valid_n = 1'b1;
              sar_pending_n = 1'b0;
              failures_n    = '0;
            end else if (pull_in_cycles >= lock_timeout && failures == LAST_ATTEMPT) begin
              entry = TO_ERROR;
              cause = NO_LOCK;
            end else if (pull_in_cycles >= lock_timeout) begin
              entry      = TO_INIT;
              failures_n = failures + 2'd1;
            end
          end else if (lost) begin
            entry = TO_INIT;
          end
        end

        STANDBY:
          if (!standby) begin
            if (retarget) begin
              entry    = TO_STOP;
              resume_n = TO_INIT;
              if (open_loop)
                resume_n = TO_OPEN_LOOP;
            end else if (open_loop) begin
              entry = TO_OPEN_LOOP;
            end else if (codes_valid_n) begin
              entry = TO_WINDOW_FINE;
            end else begin
              entry = TO_INIT;
            end
          end

        default: ;
      endcase
    end

    // state entries
    case (entry)
      TO_IDLE: begin
        state_n       = IDLE;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        error_n       = 1'b0;
        reason_n      = NO_ERROR;
        failures_n    = '0;
      end
      TO_STOP: begin
        state_n       = STOP;
        step_n        = 4'd1;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        error_n       = 1'b0;
        reason_n      = NO_ERROR;
        failures_n    = '0;
        codes_valid_n = 1'b0;
      end
      TO_INIT: begin
        state_n       = INIT;
        step_n        = 4'd1;
        dco_run_n     = 1'b1;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        error_n       = 1'b0;
        reason_n      = NO_ERROR;
        codes_valid_n = 1'b0;
        band_load     = 1'b1;
        band_value    = 5'd16;
        code_load     = 1'b1;
        code_value    = 8'd128;
      end
      TO_FULL_FINE, TO_WINDOW_FINE: begin
        state_n       = FINE;
        step_n        = 4'd1;
        first_bit_n   = 1'b1;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        windowed_n    = entry == TO_WINDOW_FINE;
        window_low_n  = (entry == TO_WINDOW_FINE) ? wake_low : 8'd0;
        fine_bits_n   = (entry == TO_WINDOW_FINE) ? {1'b0, wake_bits} : 4'd8;
      end
      TO_PRESET: begin
        state_n       = PRESET;
        step_n        = 4'd1;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        codes_valid_n = 1'b0;
        sar_pending_n = 1'b0;
        band_load     = 1'b1;
        band_value    = override_band;
        code_load     = 1'b1;
        code_value    = override_fine;
      end
      TO_OPEN_LOOP: begin
        state_n       = OPEN_LOOP;
        step_n        = 4'd1;
        dco_run_n     = 1'b1;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b1;
        codes_valid_n = 1'b0;
        band_load     = 1'b1;
        band_value    = override_band;
        code_load     = 1'b1;
        code_value    = override_fine;
      end
      TO_TRACK: begin
        state_n          = PULL_IN;
        step_n           = 4'd1;
        dco_run_n        = 1'b1;
        count_gate_n     = 1'b0;
        count_clear_n    = 1'b1;
        pull_in_cycles_n = '0;
      end
      TO_STANDBY: begin
        state_n       = STANDBY;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
      end
      TO_ERROR: begin
        state_n       = ERROR;
        dco_run_n     = 1'b0;
        count_gate_n  = 1'b0;
        count_clear_n = 1'b0;
        error_n       = 1'b1;
        reason_n      = cause;
        codes_valid_n = 1'b0;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      step           <= '0;
      first_bit      <= 1'b0;
      windowed       <= 1'b0;
      window_low     <= '0;
      fine_bits      <= 4'd8;
      dco_run        <= 1'b0;
      count_gate     <= 1'b0;
      count_clear    <= 1'b0;
      error          <= 1'b0;
      reason         <= NO_ERROR;
      failures       <= '0;
      codes_valid    <= 1'b0;
      last_count     <= '0;
      pull_in_cycles <= '0;
      sar_pending    <= 1'b0;
      sar_code       <= '0;
      run_before     <= 1'b0;
      resume         <= TO_INIT;
      n_div          <= 6'd8;
    end else begin
      state          <= state_n;
      step           <= step_n;
      first_bit      <= first_bit_n;
      windowed       <= windowed_n;
      window_low     <= window_low_n;
      fine_bits      <= fine_bits_n;
      dco_run        <= dco_run_n;
      count_gate     <= count_gate_n;
      count_clear    <= count_clear_n;
      error          <= error_n;
      reason         <= reason_n;
      failures       <= failures_n;
      codes_valid    <= codes_valid_n;
      last_count     <= last_count_n;
      pull_in_cycles <= pull_in_cycles_n;
      sar_pending    <= sar_pending_n;
      sar_code       <= sar_code_n;
      run_before     <= dco_run;
      resume         <= resume_n;

      // the divider sees run one edge after dco_run, so n_div moves only after
      // two low cycles, and it never takes a ratio outside 8 to 16
      if (!dco_run && !run_before && ratio_valid)
        n_div <= ratio;
    end
  end

endmodule
