module sar #(
  parameter int WIDTH = 8
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [$clog2(WIDTH+1)-1:0] bits,
  input  logic                       decide,
  input  logic                       keep,
  output logic [WIDTH-1:0]           trial_next,
  output logic [1:0][WIDTH-1:0]      decided,
  output logic                       last
);

  logic [WIDTH-1:0] trial;
  logic [WIDTH-1:0] mask;
  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] kept;

  // bits must lie in 1..WIDTH
  assign first = WIDTH'(1) << (bits - 1'b1);
  assign kept  = keep ? trial : (trial & ~mask);
  assign last  = mask[0];

  // trial after a decision either way, index 1 keeping the bit
  assign decided[1] = trial | (mask >> 1);
  assign decided[0] = (trial & ~mask) | (mask >> 1);

  always_comb begin
    if (start)
      trial_next = first;
    else if (decide)
      trial_next = kept | (mask >> 1);
    else
      trial_next = trial;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial <= '0;
      mask  <= '0;
    end else if (start) begin
      trial <= first;
      mask  <= first;
    end else if (decide) begin
      trial <= trial_next;
      mask  <= mask >> 1;
    end
  end

endmodule
