`timescale 1ns / 1ps

module loop_model (
  output logic       clk_ref,
  output logic [8:0] count,
  output logic       bb_late,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [5:0] n_div,
  input  logic       dco_run,
  input  logic       count_gate,
  input  logic       count_clear
);

  localparam real PERIOD = 20.0;
  localparam real SETTLE = 0.5;

  // dco fitted to the tt 27 C tuning of the drawn cell's extracted netlist,
  // each band at its own fine-128 frequency. The fine lsb is 0.93 times the
  // tuning's (0.0543 % at band 0 and 0.00714 % more each band), so that the
  // band steps are 6 to 10 % longer than rtl/band_steps.svh and a step scale
  // that learned nothing fails the scale checks. 800 MHz falls in band 8 near
  // fine 115.
  real latency    = -0.29;  // restart residual at tt, benches/detector.py --residual
  real drift      = 0.0;
  real drift_rate = 0.0;

  logic   running;
  logic   run_sampled;
  logic   sample;
  real    phase;
  real    rise_time;
  real    fb_error;
  integer fb_edges;
  integer counted;
  integer cycles;

  function automatic real centre_ghz(input integer band_code);
    case (band_code)
      0: return 1.07145;
      1: return 1.03623;
      2: return 0.99998;
      3: return 0.96583;
      4: return 0.92978;
      5: return 0.89815;
      6: return 0.86855;
      7: return 0.83770;
      8: return 0.80589;
      9: return 0.77739;
      10: return 0.75099;
      11: return 0.72328;
      12: return 0.69659;
      13: return 0.67065;
      14: return 0.64795;
      15: return 0.62268;
      16: return 0.59680;
      17: return 0.57451;
      18: return 0.55104;
      19: return 0.52922;
      20: return 0.50520;
      21: return 0.48447;
      22: return 0.46383;
      23: return 0.44354;
      24: return 0.42422;
      25: return 0.40469;
      26: return 0.38519;
      27: return 0.36607;
      28: return 0.34588;
      29: return 0.32747;
      30: return 0.30952;
      31: return 0.29142;
      default: return 0.0;
    endcase
  endfunction

  function automatic real band_lsb(input integer band_code);
    return 0.93 * (5.43e-4 + 7.14e-6 * band_code);
  endfunction

  function automatic real frequency_at(input integer band_code, input integer fine_code);
    return centre_ghz(band_code) * $pow(1.0 + band_lsb(band_code), fine_code - 128.0) * (1.0 + drift);
  endfunction

  // band step in fine lsbs, as the handover table defines it
  function automatic real step_lsbs(input integer band_code);
    real slopes;
    slopes = (frequency_at(band_code, 160) - frequency_at(band_code, 96)
              + frequency_at(band_code + 1, 160) - frequency_at(band_code + 1, 96)) / 128.0;
    return (frequency_at(band_code, 128) - frequency_at(band_code + 1, 128)) / slopes;
  endfunction

  task automatic advance(input real start, input real duration, input logic reference_high);
    real    frequency;
    real    next_phase;
    integer divide;
    integer edges;
    integer feedbacks;
    real    fb_time;
    real    nearest;
    if (running && duration > 0.0) begin
      frequency  = frequency_at(band, fine);
      next_phase = phase + frequency * duration;
      divide     = (n_div == 0) ? 1 : n_div;
      edges      = $rtoi($floor(next_phase)) - $rtoi($floor(phase));
      if (count_gate && !count_clear)
        counted = (counted + edges > 511) ? 511 : counted + edges;
      feedbacks = $rtoi($floor(next_phase / divide)) - $rtoi($floor(phase / divide));
      if (feedbacks > 0) begin
        sample   = reference_high;
        fb_time  = start + ($floor(next_phase / divide) * divide - phase) / frequency;
        nearest  = rise_time + $floor((fb_time - rise_time) / PERIOD + 0.5) * PERIOD;
        fb_error = fb_time - nearest;
        fb_edges = fb_edges + feedbacks;
      end
      phase = next_phase;
    end
  endtask

  initial begin
    clk_ref  = 1'b0;
    count    = '0;
    bb_late  = 1'b0;
    running  = 1'b0;
    sample   = 1'b0;
    phase     = 0.0;
    rise_time = 0.0;
    fb_error  = 0.0;
    fb_edges = 0;
    counted  = 0;
    cycles   = 0;
    #(PERIOD / 2);
    forever begin

      // rising edge: the restart flop takes dco_run, the controller takes count and bb_late
      run_sampled = dco_run;
      count       = 9'(counted);
      clk_ref     = 1'b1;
      rise_time   = $realtime;
      cycles      = cycles + 1;
      drift       = drift + drift_rate;
      #(SETTLE);
      if (run_sampled && !running) begin
        running = 1'b1;
        phase   = 0.0;
        advance($realtime + latency - SETTLE, PERIOD / 2 - latency, 1'b1);
      end else begin
        if (!run_sampled)
          running = 1'b0;
        advance($realtime - SETTLE, PERIOD / 2, 1'b1);
      end
      if (count_clear)
        counted = 0;
      #(PERIOD / 2 - SETTLE);

      // falling edge: the retiming flop takes the sampling flop
      clk_ref = 1'b0;
      bb_late = sample;
      advance($realtime, PERIOD / 2, 1'b0);
      count = 9'(counted);
      #(PERIOD / 2);
    end
  end

endmodule
