module registers (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        address,
  input  logic [15:0]       write_data,
  input  logic              write,
  input  logic              bias_learn,
  input  logic signed [7:0] bias_learned,
  input  logic              scale_learn,
  input  logic [7:0]        scale_learned,
  input  logic [3:0]        state,
  input  logic              lock,
  input  logic              error,
  input  logic [1:0]        error_reason,
  input  logic              codes_valid,
  input  logic [7:0]        integral,
  input  logic [4:0]        band,
  input  logic [7:0]        fine,
  input  logic [8:0]        last_count,
  output logic [15:0]       read_data,
  output logic [5:0]        ratio_value,
  output logic              ratio_override,
  output logic              preset_mode,
  output logic              open_loop,
  output logic [4:0]        taps,
  output logic              lead_weight,
  output logic [2:0]        window_bits,
  output logic [7:0]        lock_timeout,
  output logic [1:0]        count_tolerance,
  output logic [2:0]        changes_min,
  output logic [4:0]        span_max,
  output logic [5:0]        run_limit,
  output logic [7:0]        settle_cycles,
  output logic [2:0]        boost,
  output logic [4:0]        override_band,
  output logic [7:0]        override_fine,
  output logic signed [7:0] restart_bias,
  output logic [7:0]        step_scale
);

  localparam logic [3:0] CONTROL     = 4'h0;
  localparam logic [3:0] GAIN        = 4'h1;
  localparam logic [3:0] LOCK_RULE   = 4'h2;
  localparam logic [3:0] HANDOVER    = 4'h3;
  localparam logic [3:0] OVERRIDE    = 4'h4;
  localparam logic [3:0] CALIBRATION = 4'h5;
  localparam logic [3:0] STATUS      = 4'h6;
  localparam logic [3:0] CODES       = 4'h7;
  localparam logic [3:0] COUNT       = 4'h8;
  localparam logic [3:0] WEIGHT      = 4'h9;

  // restart bias at reset, in fine lsbs: the restart residual at tt, -108 ps at
  // the 800 MHz codes (benches/detector.py restart_residual), over 96 ps a lsb at N 16
  localparam logic signed [7:0] RESTART_BIAS_RESET = -8'sd1;

  logic [8:0]  control;
  logic [15:0] gain;
  logic [15:0] lock_rule;
  logic [10:0] handover;
  logic [12:0] override;

  assign ratio_value     = control[5:0];
  assign ratio_override  = control[6];
  assign preset_mode     = control[7];
  assign open_loop       = control[8];
  assign taps            = gain[4:0];
  assign window_bits     = gain[7:5];
  assign lock_timeout    = gain[15:8];
  assign count_tolerance = lock_rule[1:0];
  assign changes_min     = lock_rule[4:2];
  assign span_max        = lock_rule[9:5];
  assign run_limit       = lock_rule[15:10];
  assign settle_cycles   = handover[7:0];
  assign boost           = handover[10:8];
  assign override_fine   = override[7:0];
  assign override_band   = override[12:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control   <= '0;
      gain      <= {8'd128, 3'd7, 5'b10001};
      lock_rule <= {6'd32, 5'd12, 3'd1, 2'd1};
      handover  <= {3'd5, 8'd48};
      override  <= {5'd16, 8'd128};
      lead_weight <= 1'b1;
    end else if (write) begin
      case (address)
        CONTROL:   control   <= write_data[8:0];
        GAIN:      gain      <= write_data;
        LOCK_RULE: lock_rule <= write_data;
        HANDOVER:  handover  <= write_data[10:0];
        OVERRIDE:  override  <= write_data[12:0];
        WEIGHT:    lead_weight <= write_data[0];
        default: ;
      endcase
    end
  end

  // a bus write wins over a learned value on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart_bias <= RESTART_BIAS_RESET;
      step_scale   <= 8'd64;
    end else begin
      if (write && address == CALIBRATION)
        restart_bias <= write_data[7:0];
      else if (bias_learn)
        restart_bias <= bias_learned;
      if (write && address == CALIBRATION)
        step_scale <= write_data[15:8];
      else if (scale_learn)
        step_scale <= scale_learned;
    end
  end

  // Bits 7:6 of the status register carry the error reason while error is
  // set. Codes-valid is always clear in the error state, so it loses nothing.
  always_comb begin
    case (address)
      CONTROL:     read_data = {7'b0, control};
      GAIN:        read_data = gain;
      LOCK_RULE:   read_data = lock_rule;
      HANDOVER:    read_data = {5'b0, handover};
      OVERRIDE:    read_data = {3'b0, override};
      CALIBRATION: read_data = {step_scale, restart_bias};
      STATUS:      read_data = {integral, error ? error_reason : {1'b0, codes_valid}, error, lock, state};
      CODES:       read_data = {3'b0, band, fine};
      COUNT:       read_data = {7'b0, last_count};
      WEIGHT:      read_data = {15'b0, lead_weight};
      default:     read_data = '0;
    endcase
  end

endmodule
