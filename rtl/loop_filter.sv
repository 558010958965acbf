module loop_filter (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  load,
  input  logic [7:0]            load_code,
  input  logic                  track,
  input  logic                  late,
  input  logic [4:0]            taps,
  input  logic                  lead_weight,
  input  logic [1:0][2:0]       gain,
  input  logic [1:0][8:0]       recenter,
  input  logic signed [8:0]     shift,
  output logic [7:0]            integral,
  output logic [7:0]            fine,
  output logic [7:0]            fine_d,
  output logic [9:0]            position
);

  logic [3:0] signs;
  logic [3:0] filled;
  logic [4:0] selected;
  logic [7:0] integral_next [2];
  logic [7:0] fine_next [2];
  logic [9:0] position_next [2];

  function automatic logic [7:0] clamp(input logic signed [10:0] value);
    if (value < 0)
      return 8'd0;
    if (value > 11'sd255)
      return 8'd255;
    return value[7:0];
  endfunction

  function automatic logic signed [3:0] vote(input logic used, input logic sign_late, input logic twice);
    if (!used)
      return 4'sd0;
    if (twice)
      return sign_late ? 4'sd2 : -4'sd2;
    return sign_late ? 4'sd1 : -4'sd1;
  endfunction

  // signs from before tracking began count as zero
  assign selected = taps & {filled, 1'b1};

  // Both next states are formed ahead of bb_late, which only selects between
  // them. Candidate 1 is the one for a late sign. The gain and the recentring
  // come from the handover for each sign as well.
  for (genvar sign = 0; sign < 2; sign++) begin : either_sign
    logic signed [10:0] moved;
    logic [7:0]         moved_code;
    logic signed [10:0] stepped;
    logic signed [10:0] shifted;
    logic signed [3:0]  proportional;
    logic signed [10:0] output_code;

    // Integral path, then the handover shift. A handover is never asked for
    // while a recovery runs, so a shift comes only with no recentring and the
    // recentred sum skips the second clamp.
    assign stepped    = $signed({3'b000, integral})
                      + (sign == 1 ? $signed({8'b0, gain[sign]}) : -$signed({8'b0, gain[sign]}));
    assign moved      = stepped + $signed({{2{recenter[sign][8]}}, recenter[sign]});
    assign moved_code = clamp(moved);
    assign shifted    = $signed({3'b000, clamp(stepped)}) + $signed({{2{shift[8]}}, shift});
    assign integral_next[sign] = (shift == 9'sd0) ? moved_code : clamp(shifted);

    // proportional path, tap j takes the sign j cycles back and s(n) counts twice with lead_weight
    assign proportional = vote(selected[0], sign == 1, lead_weight) + vote(selected[1], signs[0], 1'b0)
                        + vote(selected[2], signs[1], 1'b0) + vote(selected[3], signs[2], 1'b0)
                        + vote(selected[4], signs[3], 1'b0);
    assign output_code  = $signed({3'b000, integral_next[sign]}) + {{7{proportional[3]}}, proportional};
    assign fine_next[sign] = clamp(output_code);

    // position leaves out the handover shifts, modulo 1024
    assign position_next[sign] = position + {2'b00, moved_code} - {2'b00, integral};
  end

  // next code, also taken by the retiming flops beside the dco
  always_comb begin
    if (load)
      fine_d = load_code;
    else if (track)
      fine_d = fine_next[late];
    else
      fine_d = fine;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= 8'd128;
      fine     <= 8'd128;
      position <= 10'd128;
      signs    <= '0;
      filled   <= '0;
    end else if (load) begin
      integral <= load_code;
      fine     <= fine_d;
      position <= {2'b00, load_code};
      signs    <= '0;
      filled   <= '0;
    end else if (track) begin
      integral <= integral_next[late];
      fine     <= fine_d;
      position <= position_next[late];
      signs    <= {signs[2:0], late};
      filled   <= {filled[2:0], 1'b1};
    end else begin
      filled <= '0;
    end
  end

endmodule
