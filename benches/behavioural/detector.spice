.subckt detector vdd vss ref fb run_in bb_late run_local
ain [ref fb run_in] [dref dfb drun] to_digital
arestart drun dref null null drun_local null flop
asample dref dfb null null dsample null flop
aretime dsample ~dref null null dlate null flop
aout [dlate drun_local] [bb_late run_local] to_analog
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends detector
