.subckt counter vdd vss clk gate clear q8 q7 q6 q5 q4 q3 q2 q1 q0
ain [clk gate clear] [dclk dgate dclear] to_digital
agate dgate ~dclk null null dgate_latched null latch
afull [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] dnot_full nand9
aclock [dclk dgate_latched dnot_full] dcount_clock and3
a0 dhigh dcount_clock null dclear dq0 dq0_n toggle
a1 dhigh dq0_n null dclear dq1 dq1_n toggle
a2 dhigh dq1_n null dclear dq2 dq2_n toggle
a3 dhigh dq2_n null dclear dq3 dq3_n toggle
a4 dhigh dq3_n null dclear dq4 dq4_n toggle
a5 dhigh dq4_n null dclear dq5 dq5_n toggle
a6 dhigh dq5_n null dclear dq6 dq6_n toggle
a7 dhigh dq6_n null dclear dq7 dq7_n toggle
a8 dhigh dq7_n null dclear dq8 dq8_n toggle
ahigh dhigh one
aout [dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] [q8 q7 q6 q5 q4 q3 q2 q1 q0] to_analog
.model one d_pullup(load=1f)
.model latch d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model nand9 d_nand(rise_delay=10p fall_delay=10p)
.model and3 d_and(rise_delay=10p fall_delay=10p)
.model toggle d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends counter
