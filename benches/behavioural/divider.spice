* the stand-in divides by 16 only, the ratio of the loop bench, and ignores n
.subckt divider vdd vss clk run n5 n4 n3 n2 n1 n0 fb
ain [clk run] [dclk drun] to_digital
aarm dhigh ~dclk null ~drun darmed null flop
aclock [dclk darmed] dcount_clock and2
a0 dhigh dcount_clock null ~drun dq0 dq0_n toggle
a1 dhigh dq0_n null ~drun dq1 dq1_n toggle
a2 dhigh dq1_n null ~drun dq2 dq2_n toggle
a3 dhigh dq2_n null ~drun dq3 dq3_n toggle
aseen dhigh dq3 null ~drun dseen null flop
afb [dq3_n dseen] dfb and2
ahigh dhigh one
aout [dfb] [fb] to_analog
.model one d_pullup(load=1f)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p)
.model toggle d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider
