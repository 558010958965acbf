create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# 5% on every cell and net, early and late, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set synchronous_inputs [get_ports {enable standby n_ratio[*] reg_addr[*] reg_wdata[*] reg_write}]
set code_outputs [get_ports {band[*] fine[*]}]
set analog_outputs [get_ports {n_div[*] dco_run count_gate count_clear}]
set tile_outputs [get_ports {lock error reg_rdata[*]}]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.015 [all_outputs]

# Port delays count from the edge at the clk_ref pin, not from the tree, because
# the detector and the counter take the reference straight from the same source.

# the retiming flop moves bb_late about 0.2 ns (0.26 ns at ss) after the falling
# reference edge, and the kit inverters on ref and the route get the rest
set_input_delay -clock clk_ref -clock_fall -max 1.0 [get_ports bb_late]
set_input_delay -clock clk_ref -clock_fall -min 0.1 [get_ports bb_late]

# count ripples for up to 2 ns at ss after count_gate closes the counter, and
# it is read a whole period after the gate falls; half the period is given to
# the counter, as the logic bench drives count at the falling edge
set_input_delay -clock clk_ref -max 10.0 [get_ports {count[*]}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {count[*]}]

# the tile's logic launches these on the same reference edge
set_input_delay -clock clk_ref -max 5.0 $synchronous_inputs
set_input_delay -clock clk_ref -min 0.0 $synchronous_inputs

# reset asserts asynchronously and is released through the two-flop synchroniser
set_false_path -from [get_ports rst_n]

# Band and fine are next codes, which the retiming flops beside the DCO take on
# the rising edge at the ref pin. They must settle before that edge, and they must
# hold for 1.0 ns after it, which covers the cell's clock delay and hold time at
# every corner.
set_output_delay -clock clk_ref -max 0.0 $code_outputs
set_output_delay -clock clk_ref -min -1.0 $code_outputs

# Controls must settle within 5 ns of the edge. A fine trial applies its
# code at one edge and releases the DCO at the next, so the DAC and the band
# switches need the rest of the period. The restart flop samples dco_run about
# 0.1 ns before the next edge, so any change after the edge is safe for hold.
set_output_delay -clock clk_ref -max 15.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# reg_rdata follows reg_addr without a register, so the tile's logic and the
# read multiplexer share the period
set_output_delay -clock clk_ref -max 5.0 $tile_outputs
set_output_delay -clock clk_ref -min 0.0 $tile_outputs
