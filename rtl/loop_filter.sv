module loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [7:0]        load_code,
  input  logic              track,
  input  logic              late,
  input  logic [4:0]        taps,
  input  logic [2:0]        gain,
  input  logic signed [8:0] recenter,
  input  logic signed [8:0] shift,
  output logic [7:0]        integral,
  output logic [7:0]        fine,
  output logic [9:0]        position
);

  logic [9:0]         offset;
  logic [3:0]         signs;
  logic [3:0]         filled;
  logic [4:0]         selected;
  logic [4:0]         history;
  logic signed [10:0] moved;
  logic signed [10:0] shifted;
  logic signed [3:0]  proportional;
  logic signed [10:0] output_code;
  logic [7:0]         moved_code;
  logic [7:0]         integral_next;
  logic [7:0]         fine_next;

  function automatic logic [7:0] clamp(input logic signed [10:0] value);
    if (value < 0)
      return 8'd0;
    if (value > 11'sd255)
      return 8'd255;
    return value[7:0];
  endfunction

  function automatic logic signed [3:0] vote(input logic used, input logic sign_late);
    if (!used)
      return 4'sd0;
    return sign_late ? 4'sd1 : -4'sd1;
  endfunction

  // integral path, then the handover shift. The recentring is part of the
  // integral path, so that position follows it.
  assign moved         = $signed({3'b000, integral}) + (late ? $signed({8'b0, gain}) : -$signed({8'b0, gain}))
                       + $signed({{2{recenter[8]}}, recenter});
  assign moved_code    = clamp(moved);
  assign shifted       = $signed({3'b000, moved_code}) + $signed({{2{shift[8]}}, shift});
  assign integral_next = clamp(shifted);

  // proportional path, one lsb toward each selected sign, tap j taking the
  // sign j cycles back. Signs from before tracking began count as zero.
  assign selected     = taps & {filled, 1'b1};
  assign history      = {signs, late};
  assign proportional = vote(selected[0], history[0]) + vote(selected[1], history[1])
                      + vote(selected[2], history[2]) + vote(selected[3], history[3])
                      + vote(selected[4], history[4]);

  assign output_code = $signed({3'b000, integral_next}) + {{7{proportional[3]}}, proportional};
  assign fine_next   = clamp(output_code);

  // position is the integral code less every handover shift, modulo 1024
  assign position = {2'b00, integral} - offset;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= 8'd128;
      fine     <= 8'd128;
      offset   <= '0;
      signs    <= '0;
      filled   <= '0;
    end else if (load) begin
      integral <= load_code;
      fine     <= load_code;
      offset   <= '0;
      signs    <= '0;
      filled   <= '0;
    end else if (track) begin
      integral <= integral_next;
      fine     <= fine_next;
      offset   <= offset + {2'b00, integral_next} - {2'b00, moved_code};
      signs    <= {signs[2:0], late};
      filled   <= {filled[2:0], 1'b1};
    end else begin
      filled <= '0;
    end
  end

endmodule
