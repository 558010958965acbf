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

  typedef enum logic [1:0] {
    QUIET,
    SETTLE,
    MEASURE,
    DIVIDE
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
  logic        turned;
  logic        measure;
  logic [7:0]  applied;
  logic [7:0]  divisor;
  logic [11:0] settled_from;
  logic [11:0] mean_held;
  logic [14:0] dividend;
  logic [14:0] quotient;
  logic [7:0]  remainder;
  logic [3:0]  iteration;

  logic signed [14:0] mean_shifted;
  logic [11:0]        mean_fraction;
  logic [8:0]         held_rounded;
  logic signed [13:0] correction;
  logic signed [14:0] measured;
  logic [12:0]        measured_step;
  logic [8:0]         trial_remainder;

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
  // in the band after this edge, so that a reference taken on a handover
  // edge already holds the step
  assign mean_shifted  = $signed({3'b000, integral, 4'b0000}) + $signed({shift[8], shift[8], shift, 4'b0000})
                       + $signed({{3{distance_sum[11]}}, distance_sum});
  assign mean_fraction = (mean_shifted < 0) ? 12'd0
                       : (mean_shifted > 15'sd4095) ? 12'd4095
                       : mean_shifted[11:0];

  // The mean of the last tracking cycle is held for the wake window and for
  // the second mean of a step measurement, to keep the sum off those paths.
  assign held_rounded = 9'(({1'b0, mean_held} + 13'd8) >> 4);
  assign mean_code    = held_rounded[8] ? 8'd255 : held_rounded[7:0];

  // the mean after a handover must hold no cycle from before it
  assign settle_end = (settle_cycles < 8'd16) ? 8'd16 : settle_cycles;
  assign settling   = learn == SETTLE && timer <= {1'b0, settle_end};

  // A handover comes where the integral turns back from the window limit, so
  // the second mean is taken where it turns the same way. A sixteen-cycle mean
  // of the 17 to 20 cycle limit cycle is off by up to an lsb with its phase,
  // and this way both means are off alike.
  assign turned  = raised ? (late && !late_before) : (!late && late_before);
  assign measure = !recovering && timer >= {1'b0, settle_end}
                && (turned || timer >= {1'b0, settle_end} + 9'd32);

  // true step seen by the loop, from the means before and after the handover
  assign correction = $signed({2'b00, mean_held}) - $signed({2'b00, settled_from});
  assign measured   = raised ? $signed({3'b000, applied, 4'b0000}) + correction
                             : $signed({3'b000, applied, 4'b0000}) - correction;

  assign measured_step = (measured > 15'sd8191) ? 13'd8191 : measured[12:0];
  assign trial_remainder = {remainder, dividend[14]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      entry <= '0;
      step  <= '0;
    end else begin
      entry <= candidate;
      step  <= (scaled[9:8] != 2'b00) ? 8'd255 : scaled[7:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= 5'd16;
    end else if (load) begin
      band <= load_band;
    end else if (up) begin
      band <= band + 5'd1;
    end else if (down) begin
      band <= band - 5'd1;
    end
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
      applied       <= '0;
      divisor       <= '0;
      settled_from  <= '0;
      mean_held     <= 12'd2048;
      dividend      <= '0;
      quotient      <= '0;
      remainder     <= '0;
      iteration     <= '0;
      scale_learn   <= 1'b0;
    end else begin
      scale_learn <= 1'b0;
      late_before <= late;
      if (track)
        mean_held <= mean_fraction;
      if (!track) begin
        learn <= QUIET;
      end else if (up || down) begin
        learn   <= SETTLE;
        timer   <= '0;
        raised  <= up;
        applied      <= step;
        divisor      <= entry;
        settled_from <= mean_fraction;
      end else begin
        case (learn)
          SETTLE: begin
            timer <= timer + 9'd1;
            if (measure)
              learn <= MEASURE;
          end

          // the mean of the measuring edge is in mean_held by now
          MEASURE:
            if (measured > 0 && divisor != 8'd0) begin
              learn     <= DIVIDE;
              dividend  <= {measured_step, 2'b00} + {7'b0, divisor[7:1]};
              quotient  <= '0;
              remainder <= '0;
              iteration <= '0;
            end else begin
              learn <= QUIET;
            end

          DIVIDE: begin
            dividend  <= dividend << 1;
            iteration <= iteration + 4'd1;
            if (trial_remainder >= {1'b0, divisor}) begin
              remainder <= 8'(trial_remainder - {1'b0, divisor});
              quotient  <= {quotient[13:0], 1'b1};
            end else begin
              remainder <= trial_remainder[7:0];
              quotient  <= {quotient[13:0], 1'b0};
            end
            if (iteration == 4'd14) begin
              learn       <= QUIET;
              scale_learn <= !load;
            end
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
