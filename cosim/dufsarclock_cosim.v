// d_cosim handles at most 32 bits a port, so the pins are grouped into two
// inputs and two outputs of 17 to 32 bits, which vlnggen keeps in order
module dufsarclock_cosim (
  input  logic [19:0] loop_in,
  input  logic [20:0] bus_in,
  output logic [21:0] loop_out,
  output logic [17:0] status_out
);

  logic        clk_ref;
  logic        rst_n;
  logic        enable;
  logic        standby;
  logic [5:0]  n_ratio;
  logic [8:0]  count;
  logic        bb_late;
  logic        reg_write;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [5:0]  n_div;
  logic        dco_run;
  logic        count_gate;
  logic        count_clear;
  logic        lock;
  logic        error;
  logic [15:0] reg_rdata;

  assign {clk_ref, rst_n, enable, standby, n_ratio, count, bb_late} = loop_in;
  assign {reg_write, reg_addr, reg_wdata}                           = bus_in;
  assign loop_out   = {band, fine, n_div, dco_run, count_gate, count_clear};
  assign status_out = {lock, error, reg_rdata};

  dufsarclock_ctrl controller (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .enable      (enable),
    .standby     (standby),
    .n_ratio     (n_ratio),
    .count       (count),
    .bb_late     (bb_late),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_write   (reg_write),
    .band        (band),
    .fine        (fine),
    .n_div       (n_div),
    .dco_run     (dco_run),
    .count_gate  (count_gate),
    .count_clear (count_clear),
    .lock        (lock),
    .error       (error),
    .reg_rdata   (reg_rdata)
  );

endmodule
