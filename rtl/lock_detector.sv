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
  logic signed [7:0] moved_back;
  logic [3:0]        summed;
  logic signed [7:0] highest_before;
  logic signed [7:0] lowest_before;
  logic signed [11:0] sum_before;
  logic signed [7:0] highest_next;
  logic signed [7:0] lowest_next;
  logic signed [11:0] sum_next;
  logic signed [7:0] highest_moved;
  logic signed [7:0] lowest_moved;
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

  function automatic logic signed [7:0] larger(input logic signed [7:0] a, input logic signed [7:0] b);
    return (a > b) ? a : b;
  endfunction

  function automatic logic signed [7:0] smaller(input logic signed [7:0] a, input logic signed [7:0] b);
    return (a < b) ? a : b;
  endfunction

  // sign changes over the last sixteen signs
  always_comb begin
    changes = '0;
    for (int i = 0; i < WINDOW - 1; i++)
      changes = changes + {3'b000, signs[i] ^ signs[i+1]};
  end

  // Span and sum of the window ahead of the edge that shifts the history, from
  // the current position and positions[0] to [13], relative to the current
  // position. Held beside the history, they cover exactly what positions[] holds
  // after the edge. Even at the recovery gain the position moves less than 128
  // lsbs in sixteen cycles, so the low eight bits give every distance.
  always_comb begin
    logic signed [7:0]  distances [16];
    logic signed [7:0]  high_terms [16];
    logic signed [7:0]  low_terms [16];
    logic signed [11:0] sum_terms [16];

    for (int i = 0; i < 16; i++) begin
      distances[i]  = (i < WINDOW - 2) ? $signed(positions[i] - position[7:0]) : 8'sd0;
      high_terms[i] = distances[i];
      low_terms[i]  = distances[i];
      // cycles not yet seen count as the current position
      sum_terms[i]  = (i < WINDOW - 2 && 5'(i) < filled) ? 12'(distances[i]) : 12'sd0;
    end

    // balanced trees, four levels
    for (int level = 3; level >= 0; level--)
      for (int i = 0; i < 8; i++)
        if (i < (1 << level)) begin
          high_terms[i] = larger(high_terms[2*i], high_terms[2*i+1]);
          low_terms[i]  = smaller(low_terms[2*i], low_terms[2*i+1]);
          sum_terms[i]  = sum_terms[2*i] + sum_terms[2*i+1];
        end

    highest_next = high_terms[0];
    lowest_next  = low_terms[0];
    sum_next     = sum_terms[0];
  end

  // Window of this cycle, the current position and the fifteen before it. The
  // held figures are moved by the last step (positions[0] less the current
  // position), which each of the fifteen older distances holds once.
  assign moved_back    = $signed(positions[0] - position[7:0]);
  assign summed        = (filled > 5'd15) ? 4'd15 : filled[3:0];
  assign distance_sum  = sum_before + 12'($signed({1'b0, summed}) * moved_back);
  assign highest_moved = highest_before + moved_back;
  assign lowest_moved  = lowest_before + moved_back;
  assign highest       = larger(highest_moved, 8'sd0);
  assign lowest        = smaller(lowest_moved, 8'sd0);
  assign span          = 8'(highest - lowest);
  assign center        = (highest + lowest) >>> 1;

  assign middle = position + {{2{center[7]}}, center};

  assign count_error = $signed({1'b0, count}) - $signed({1'b0, count_target});
  assign count_off   = (count_error > $signed({8'b0, tolerance}))
                    || (count_error < -$signed({8'b0, tolerance}));

  assign found  = filled == 5'(WINDOW) && count_ok && changes >= {1'b0, changes_min}
               && span <= {3'b000, span_max};
  assign losing = !settling && (run >= run_limit || bad_counts == 2'd2);

  // restart bias, clamped to 8 lsbs
  assign bias_raw = $signed({2'b00, sar_code} - middle);

  // The histories clear on the first edge after tracking, not on its last
  // edge, which keeps the sequencer's next state off their clear. Nothing reads
  // them outside tracking, and a new tracking run always follows a cycle
  // without it. Lock and loss still clear on the last tracking edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      signs          <= '0;
      filled         <= '0;
      run            <= '0;
      bad_counts     <= '0;
      count_ok       <= 1'b0;
      highest_before <= '0;
      lowest_before  <= '0;
      sum_before     <= '0;
      for (int i = 0; i < WINDOW - 1; i++)
        positions[i] <= '0;
    end else if (!active) begin
      signs      <= '0;
      filled     <= '0;
      run        <= '0;
      bad_counts <= '0;
      count_ok   <= 1'b0;
      sum_before <= '0;
    end else begin

      // histories
      signs <= {signs[WINDOW-2:0], late};
      for (int i = WINDOW - 2; i > 0; i--)
        positions[i] <= positions[i-1];
      positions[0]   <= position[7:0];
      highest_before <= highest_next;
      lowest_before  <= lowest_next;
      sum_before     <= sum_next;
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
    end
  end

  // lock and loss of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      lost         <= 1'b0;
      bias_learn   <= 1'b0;
      bias_learned <= '0;
    end else begin
      bias_learn <= 1'b0;
      if (!active_next || !active) begin
        lock <= 1'b0;
        lost <= 1'b0;
      end else if (lock && losing) begin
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

endmodule
