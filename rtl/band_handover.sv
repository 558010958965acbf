module band_handover (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [4:0]        load_band,
  input  logic              enable,
  input  logic              track,
  input  logic              late,
  input  logic [7:0]        integral,
  input  logic [7:0]        scale,
  input  logic [7:0]        settle_cycles,
  input  logic [2:0]        boost,
  input  logic [9:0]        position,
  input  logic signed [11:0] distance_sum,
  output logic [4:0]        band,
  output logic [4:0]        band_d,
  output logic signed [8:0] shift,
  output logic              settling,
  output logic [1:0][2:0]   gain,
  output logic [1:0][8:0]   recenter,
  output logic [7:0]        mean_code,
  output logic              scale_learn,
  output logic [7:0]        scale_learned
);

`include "band_steps.svh"

  // The sign reaches the integral two edges after the code that caused it, so
  // a boosted run ends two boosted moves past its zero crossing. Half of that
  // is taken off the midpoint.
  localparam logic signed [9:0] RUN_END_LAG = 10'sd2;

  // a recovery that sees no sign change gives up after this many edges
  localparam logic [6:0] RECOVERY_LIMIT = 7'd64;

  // least length of the window after a handover, in cycles
  localparam logic [7:0] WINDOW_LEAST = 8'd64;

  // the divider takes one quotient bit an edge
  localparam logic [4:0] DIVIDER_BITS = 5'd20;

  // sum in sixteenths of an lsb plus half the length, so that the quotient is the rounded mean
  function automatic logic [19:0] sixteenths(input logic [15:0] total, input logic [6:0] half);
    return {total, 4'b0000} + {13'd0, half};
  endfunction

  typedef enum logic [2:0] {
    QUIET,
    SETTLE,
    GATHER,
    AFTER,
    SCALE
  } learn_t;

  logic        up;
  logic        down;
  logic [7:0]  candidate;
  logic [9:0]  scaled;
  logic [7:0]  entry;
  logic [7:0]  step;

  learn_t      learn;
  logic [8:0]  timer;
  logic [7:0]  settle_end;
  logic        raised;
  logic        late_before;
  logic        handed_over;
  logic        usable;
  logic        odd;
  logic [7:0]  table_step;
  logic [11:0] mean_held;
  logic [11:0] mean_before;

  logic [15:0] run_total;
  logic [7:0]  run_length;
  logic [13:0] previous_total;
  logic [5:0]  previous_length;
  logic [13:0] older_total;
  logic [5:0]  older_length;
  logic [1:0]  runs;
  logic [14:0] period_total;
  logic [6:0]  period_length;
  logic        holding;
  logic        closing;
  logic [15:0] mean_total;
  logic [7:0]  mean_length;
  logic [19:0] mean_dividend;

  logic [19:0] dividend;
  logic [7:0]  divisor;
  logic [14:0] quotient;
  logic [7:0]  remainder;
  logic [4:0]  iteration;
  logic [8:0]  trial_remainder;

  logic signed [14:0] mean_shifted;
  logic [11:0]        mean_fraction;
  logic [8:0]         held_rounded;
  logic signed [12:0] measured;

  logic               recovering;
  logic               run_seen;
  logic [9:0]         run_from;
  logic [6:0]         recovery_timer;
  logic               flipped;
  logic               run_end;
  logic [9:0]         run_target;
  logic signed [8:0]  run_half;

  // step for the window side of the integral code, registered to keep the
  // multiplier off the path from bb_late to fine. The code moves one lsb a
  // cycle, so its side cannot change before a handover uses the step.
  assign candidate = band_step(integral[7] ? band - 5'd1 : band);
  assign scaled    = 10'((candidate * scale + 16'd32) >> 6);

  // handover request, held off while the last one recovers
  assign up   = enable && !recovering && integral < 8'd64  && band != 5'd31;
  assign down = enable && !recovering && integral > 8'd191 && band != 5'd0;

  // Recovery from a step that does not fit the corner. From the handover the
  // integral moves by the boost gain until the first whole sign run after it
  // ends, and is then set to the run's midpoint, where the phase error has
  // turned back and the mean frequency error is near zero. A run that starts
  // on the handover edge counts as whole.
  assign flipped  = late != late_before;
  assign run_end  = recovering && flipped && run_seen;

  // the run-end lag goes in ahead of the halving, so that one subtraction follows position
  assign run_target = late_before ? run_from - 10'(2 * RUN_END_LAG) : run_from + 10'(2 * RUN_END_LAG);
  assign run_half   = 9'($signed(run_target - position) >>> 1);

  // gain and recentring for either sign, so that bb_late only selects in the loop filter
  for (genvar sign = 0; sign < 2; sign++) begin : either_sign
    logic ending;

    assign ending         = recovering && (sign == 1) != late_before && run_seen;
    assign gain[sign]     = (recovering && !ending) ? boost : 3'd1;
    assign recenter[sign] = ending ? 9'(run_half) : 9'sd0;
  end

  always_comb begin
    if (up)
      shift = $signed({1'b0, step});
    else if (down)
      shift = -$signed({1'b0, step});
    else
      shift = '0;
  end

  // mean integral code of the last sixteen cycles in sixteenths of an lsb,
  // in the band after this edge, so that a mean held on a handover edge
  // already holds the step
  assign mean_shifted  = $signed({3'b000, integral, 4'b0000}) + $signed({shift[8], shift[8], shift, 4'b0000})
                       + $signed({{3{distance_sum[11]}}, distance_sum});
  assign mean_fraction = (mean_shifted < 0) ? 12'd0
                       : (mean_shifted > 15'sd4095) ? 12'd4095
                       : mean_shifted[11:0];

  // The mean of the last tracking cycle is held for the wake window, to keep
  // the sum off that path.
  assign held_rounded = 9'(({1'b0, mean_held} + 13'd8) >> 4);
  assign mean_code    = held_rounded[8] ? 8'd255 : held_rounded[7:0];

  // the window after a handover opens 16 edges after it at the earliest
  assign settle_end = (settle_cycles < 8'd16) ? 8'd16 : settle_cycles;
  assign settling   = learn == SETTLE && timer <= {1'b0, settle_end};

  // The step is measured from means of the integral code over whole periods
  // of the limit cycle, which is 17 to 25 cycles long and changes length
  // after a handover. Two sign runs in a row make one period whichever way
  // the sign turned. The period before a handover is the last two whole runs,
  // taken on the edge after it, so that bb_late stays off the sums. A
  // handover normally comes where the sign turns back from the window limit,
  // and those runs then end on the handover edge.
  assign period_total  = {1'b0, older_total} + {1'b0, previous_total};
  assign period_length = {1'b0, older_length} + {1'b0, previous_length};

  // The window after the handover is one sum that runs on through sign
  // changes, and it closes on the one that ends an even number of runs.
  assign closing = learn == GATHER && odd && run_length >= WINDOW_LEAST;
  assign holding = learn == GATHER && !closing;

  assign mean_total    = (learn == GATHER) ? run_total : {1'b0, period_total};
  assign mean_length   = (learn == GATHER) ? run_length : {1'b0, period_length};
  assign mean_dividend = sixteenths(mean_total, mean_length[7:1]);

  // true step seen by the loop in sixteenths of an lsb, with the mean after the handover in the quotient
  assign measured = raised ? $signed({1'b0, quotient[11:0]}) - $signed({1'b0, mean_before})
                           : $signed({1'b0, mean_before}) - $signed({1'b0, quotient[11:0]});

  assign trial_remainder = {remainder, dividend[19]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      entry <= '0;
      step  <= '0;
    end else begin
      entry <= candidate;
      step  <= (scaled[9:8] != 2'b00) ? 8'd255 : scaled[7:0];
    end
  end

  // next band, also taken by the retiming flops beside the dco
  always_comb begin
    if (load)
      band_d = load_band;
    else if (up)
      band_d = band + 5'd1;
    else if (down)
      band_d = band - 5'd1;
    else
      band_d = band;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      band <= 5'd16;
    else
      band <= band_d;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      recovering     <= 1'b0;
      run_seen       <= 1'b0;
      run_from       <= '0;
      recovery_timer <= '0;
    end else if (!track) begin
      recovering <= 1'b0;
    end else if (up || down) begin
      recovering     <= boost > 3'd1;
      run_seen       <= flipped;
      run_from       <= position;
      recovery_timer <= '0;
    end else if (recovering) begin
      recovery_timer <= recovery_timer + 7'd1;
      if (run_end || recovery_timer == RECOVERY_LIMIT) begin
        recovering <= 1'b0;
      end else if (flipped) begin
        run_seen <= 1'b1;
        run_from <= position;
      end
    end
  end

  // Sums of the integral code over the sign run in progress and the two
  // before it, restarted on the edge after a handover. The runs before a
  // window are not counted as whole, so that a handover inside the window
  // learns nothing from them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_total       <= '0;
      run_length      <= '0;
      previous_total  <= '0;
      previous_length <= '0;
      older_total     <= '0;
      older_length    <= '0;
      runs            <= '0;
    end else if (!track || handed_over) begin
      run_total  <= '0;
      run_length <= '0;
      runs       <= '0;
    end else if (flipped && !holding) begin
      older_total     <= previous_total;
      older_length    <= previous_length;
      previous_total  <= run_total[13:0];
      previous_length <= run_length[5:0];
      run_total       <= {8'd0, integral};
      run_length      <= 8'd1;
      if (runs != 2'd3)
        runs <= runs + 2'd1;
    end else if (run_length == (holding ? 8'd255 : 8'd63)) begin
      run_total  <= {8'd0, integral};
      run_length <= 8'd1;
      runs       <= '0;
    end else begin
      run_total  <= run_total + {8'd0, integral};
      run_length <= run_length + 8'd1;
      if (holding)
        runs <= '0;
    end
  end

  // Scale learning. A band load while tracking only comes with the edge that
  // leaves tracking, so recovery and learning stop one edge later, when track
  // falls, and only the learned scale of that edge is dropped. This keeps the
  // sequencer's next state off these registers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      learn         <= QUIET;
      timer         <= '0;
      raised        <= 1'b0;
      late_before   <= 1'b0;
      handed_over   <= 1'b0;
      usable        <= 1'b0;
      odd           <= 1'b0;
      table_step    <= '0;
      mean_held     <= 12'd2048;
      mean_before   <= '0;
      dividend      <= '0;
      divisor       <= '0;
      quotient      <= '0;
      remainder     <= '0;
      iteration     <= '0;
      scale_learn   <= 1'b0;
    end else begin
      scale_learn <= 1'b0;
      late_before <= late;
      handed_over <= track && (up || down);
      if (track)
        mean_held <= mean_fraction;

      // serial divider, shared by both means and the scale
      if (iteration != 5'd0) begin
        dividend  <= dividend << 1;
        iteration <= iteration - 5'd1;
        if (trial_remainder >= {1'b0, divisor}) begin
          remainder <= 8'(trial_remainder - {1'b0, divisor});
          quotient  <= {quotient[13:0], 1'b1};
        end else begin
          remainder <= trial_remainder[7:0];
          quotient  <= {quotient[13:0], 1'b0};
        end
      end

      if (!track) begin
        learn <= QUIET;
      end else if (up || down) begin
        learn      <= SETTLE;
        timer      <= '0;
        raised     <= up;
        table_step <= entry;
      end else begin
        case (learn)
          // the window after the handover opens on a sign change once the recovery is over
          SETTLE: begin
            timer <= timer + 9'd1;
            if (handed_over) begin
              usable    <= runs == 2'd3;
              dividend  <= mean_dividend;
              divisor   <= mean_length;
              quotient  <= '0;
              remainder <= '0;
              iteration <= DIVIDER_BITS;
            end else if (timer >= {1'b0, settle_end} && !usable) begin
              learn <= QUIET;
            end else if (timer >= {1'b0, settle_end} && flipped && !recovering) begin
              learn <= GATHER;
              odd   <= 1'b0;
            end else if (timer == 9'd511) begin
              learn <= QUIET;
            end
          end

          // the divider finished the mean before the handover long ago
          GATHER:
            if (run_length == 8'd255) begin
              learn <= QUIET;
            end else if (flipped) begin
              odd <= !odd;
              if (closing) begin
                learn       <= AFTER;
                mean_before <= quotient[11:0];
                dividend    <= mean_dividend;
                divisor     <= mean_length;
                quotient    <= '0;
                remainder   <= '0;
                iteration   <= DIVIDER_BITS;
              end
            end

          AFTER:
            if (iteration == 5'd0) begin
              if (measured > 0 && table_step != 8'd0) begin
                learn     <= SCALE;
                dividend  <= {6'd0, measured[11:0], 2'b00} + {13'd0, table_step[7:1]};
                divisor   <= table_step;
                quotient  <= '0;
                remainder <= '0;
                iteration <= DIVIDER_BITS;
              end else begin
                learn <= QUIET;
              end
            end

          SCALE:
            if (iteration == 5'd1) begin
              learn       <= QUIET;
              scale_learn <= !load;
            end

          default: ;
        endcase
      end
    end
  end

  // the last quotient bit lands with scale_learn
  assign scale_learned = (quotient[14:8] != '0) ? 8'd255
                       : (quotient[7:0] == 8'd0) ? 8'd1
                       : quotient[7:0];

endmodule
