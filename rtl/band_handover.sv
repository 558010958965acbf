module band_handover (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [4:0]        load_band,
  input  logic              enable,
  input  logic              track,
  input  logic [7:0]        integral,
  input  logic [7:0]        scale,
  input  logic [7:0]        settle_cycles,
  output logic [4:0]        band,
  output logic signed [8:0] shift,
  output logic              settling,
  output logic              scale_learn,
  output logic [7:0]        scale_learned
);

`include "band_steps.svh"

  typedef enum logic [1:0] {
    QUIET,
    SETTLE,
    DIVIDE
  } learn_t;

  logic        up;
  logic        down;
  logic [7:0]  candidate;
  logic [9:0]  scaled;
  logic [7:0]  entry;
  logic [7:0]  step;

  learn_t      learn;
  logic [7:0]  timer;
  logic [7:0]  settle_end;
  logic        raised;
  logic [7:0]  applied;
  logic [7:0]  divisor;
  logic [7:0]  settled_from;
  logic [10:0] sum;
  logic [14:0] dividend;
  logic [14:0] quotient;
  logic [7:0]  remainder;
  logic [3:0]  iteration;

  logic signed [9:0]  correction;
  logic signed [10:0] measured;
  logic [8:0]         measured_step;
  logic [8:0]         trial_remainder;
  logic [8:0]         timer_ahead;

  // step for the window side of the integral code, registered to keep the
  // multiplier off the path from bb_late to fine. The code moves one lsb a
  // cycle, so its side cannot change before a handover uses the step.
  assign candidate = band_step(integral[7] ? band - 5'd1 : band);
  assign scaled    = 10'((candidate * scale + 16'd32) >> 6);

  // handover request
  assign up   = enable && integral < 8'd64  && band != 5'd31;
  assign down = enable && integral > 8'd191 && band != 5'd0;

  always_comb begin
    if (up)
      shift = $signed({1'b0, step});
    else if (down)
      shift = -$signed({1'b0, step});
    else
      shift = '0;
  end

  // the averaging window is the last eight cycles of the settling time
  assign settle_end = (settle_cycles < 8'd9) ? 8'd9 : settle_cycles;
  assign settling   = (learn == SETTLE);

  // true step seen by the loop, rounded average of the last eight integral codes
  assign correction = $signed({2'b00, sum[10:3]} + {9'b0, sum[2]}) - $signed({2'b00, settled_from});
  assign measured   = raised ? $signed({3'b000, applied}) + correction
                             : $signed({3'b000, applied}) - correction;

  assign measured_step   = (measured > 11'sd510) ? 9'd510 : measured[8:0];
  assign trial_remainder = {remainder, dividend[14]};
  assign timer_ahead     = {1'b0, timer} + 9'd8;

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

  // scale learning
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      learn         <= QUIET;
      timer         <= '0;
      raised        <= 1'b0;
      applied       <= '0;
      divisor       <= '0;
      settled_from  <= '0;
      sum           <= '0;
      dividend      <= '0;
      quotient      <= '0;
      remainder     <= '0;
      iteration     <= '0;
      scale_learn   <= 1'b0;
    end else begin
      scale_learn <= 1'b0;
      if (!track || load) begin
        learn <= QUIET;
      end else if (up || down) begin
        learn   <= SETTLE;
        timer   <= '0;
        raised  <= up;
        applied <= step;
        divisor <= entry;
        sum     <= '0;
      end else begin
        case (learn)
          SETTLE: begin
            timer <= timer + 8'd1;
            if (timer == 8'd0)
              settled_from <= integral;
            if (timer_ahead >= {1'b0, settle_end} && timer < settle_end)
              sum <= sum + {3'b000, integral};
            if (timer == settle_end) begin
              if (measured > 0 && divisor != 8'd0) begin
                learn     <= DIVIDE;
                dividend  <= {measured_step, 6'b0} + {7'b0, divisor[7:1]};
                quotient  <= '0;
                remainder <= '0;
                iteration <= '0;
              end else begin
                learn <= QUIET;
              end
            end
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
              scale_learn <= 1'b1;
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
