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

  // dco fitted to the tt 27 C table of doc/notes/dco-design.md. Band 0 runs
  // at 1090 MHz and band 31 at 305 MHz at fine 128, which puts the fixed load
  // at 12 band units. A fine lsb of 0.13 % then gives band steps of 0.96 to
  // 1.07 times rtl/band_steps.svh and 800 MHz at band 4, fine 110.
  real top_ghz    = 1.09;
  real band_units = 12.0;
  real lsb        = 0.0013;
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

  function automatic real frequency_at(input integer band_code, input integer fine_code);
    return top_ghz * band_units / (band_units + band_code)
           * $pow(1.0 + lsb, fine_code - 128.0) * (1.0 + drift);
  endfunction

  // band step in fine lsbs, as the handover table defines it
  function automatic real step_lsbs(input integer band_code);
    return $ln((band_units + band_code + 1.0) / (band_units + band_code)) / $ln(1.0 + lsb);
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
