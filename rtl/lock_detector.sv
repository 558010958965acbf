module lock_detector (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              active,
  input  logic              active_next,
  input  logic              late,
  input  logic [9:0]        position,
  input  logic              count_valid,
  input  logic [8:0]        count,
  input  logic [8:0]        count_target,
  input  logic              settling,
  input  logic [1:0]        tolerance,
  input  logic [2:0]        changes_min,
  input  logic [4:0]        span_max,
  input  logic [5:0]        run_limit,
  input  logic              learn,
  input  logic [7:0]        sar_code,
  output logic              lock,
  output logic              lost,
  output logic signed [11:0] distance_sum,
  output logic              bias_learn,
  output logic signed [7:0] bias_learned
);

  localparam int WINDOW = 16;

  logic [WINDOW-1:0] signs;
  logic [7:0]        positions [WINDOW-1];
  logic [4:0]        filled;
  logic [5:0]        run;
  logic [1:0]        bad_counts;
  logic              count_ok;

  logic [3:0]        changes;
  logic signed [7:0] distance;
  logic signed [7:0] highest;
  logic signed [7:0] lowest;
  logic signed [7:0] center;
  logic [7:0]        span;
  logic [9:0]        middle;
  logic signed [9:0] bias_raw;
  logic signed [9:0] count_error;
  logic              count_off;
  logic              found;
  logic              losing;

  // sign changes over the last sixteen signs
  always_comb begin
    changes = '0;
    for (int i = 0; i < WINDOW - 1; i++)
      changes = changes + {3'b000, signs[i] ^ signs[i+1]};
  end

  // position span over the last sixteen cycles, the current position and the
  // fifteen before it, relative to the current one. Even at the recovery gain
  // the position moves less than 128 lsbs in sixteen cycles, so the low eight
  // bits give every distance.
  always_comb begin
    distance     = '0;
    highest      = '0;
    lowest       = '0;
    distance_sum = '0;
    for (int i = 0; i < WINDOW - 1; i++) begin
      distance = $signed(positions[i] - position[7:0]);
      if (distance > highest)
        highest = distance;
      if (distance < lowest)
        lowest = distance;
      // cycles not yet seen count as the current position
      if (5'(i) < filled)
        distance_sum = distance_sum + 12'(distance);
    end
    span   = 8'(highest - lowest);
    center = (highest + lowest) >>> 1;
  end

  assign middle = position + {{2{center[7]}}, center};

  assign count_error = $signed({1'b0, count}) - $signed({1'b0, count_target});
  assign count_off   = (count_error > $signed({8'b0, tolerance}))
                    || (count_error < -$signed({8'b0, tolerance}));

  assign found  = filled == 5'(WINDOW) && count_ok && changes >= {1'b0, changes_min}
               && span <= {3'b000, span_max};
  assign losing = !settling && (run >= run_limit || bad_counts == 2'd2);

  // restart bias, clamped to 8 lsbs
  assign bias_raw = $signed({2'b00, sar_code} - middle);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      signs        <= '0;
      filled       <= '0;
      run          <= '0;
      bad_counts   <= '0;
      count_ok     <= 1'b0;
      lock         <= 1'b0;
      lost         <= 1'b0;
      bias_learn   <= 1'b0;
      bias_learned <= '0;
      for (int i = 0; i < WINDOW - 1; i++)
        positions[i] <= '0;
    end else begin
      bias_learn <= 1'b0;
      if (!active_next || !active) begin
        signs      <= '0;
        filled     <= '0;
        run        <= '0;
        bad_counts <= '0;
        count_ok   <= 1'b0;
        lock       <= 1'b0;
        lost       <= 1'b0;
      end else begin

        // histories
        signs <= {signs[WINDOW-2:0], late};
        for (int i = WINDOW - 2; i > 0; i--)
          positions[i] <= positions[i-1];
        positions[0] <= position[7:0];
        if (filled != 5'(WINDOW))
          filled <= filled + 5'd1;

        // sign run and counts
        if (settling)
          run <= '0;
        else if (late == signs[0] && filled != 5'd0)
          run <= (run == 6'd63) ? run : run + 6'd1;
        else
          run <= 6'd1;
        if (count_valid)
          count_ok <= !count_off;
        if (settling || (count_valid && !count_off))
          bad_counts <= '0;
        else if (count_valid && bad_counts != 2'd2)
          bad_counts <= bad_counts + 2'd1;

        // lock and loss of lock
        if (lock && losing) begin
          lock <= 1'b0;
          lost <= 1'b1;
        end else if (!lock && !lost && found) begin
          lock <= 1'b1;
          if (learn) begin
            bias_learn   <= 1'b1;
            bias_learned <= (bias_raw > 10'sd8) ? 8'sd8 : (bias_raw < -10'sd8) ? -8'sd8 : bias_raw[7:0];
          end
        end
      end
    end
  end

endmodule
