.subckt dufsarclock vdd vddl vss ref
+ band_n4 band_n3 band_n2 band_n1 band_n0
+ fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ n_n5 n_n4 n_n3 n_n2 n_n1 n_n0
+ run_n gate_n clear_n
+ count_n8 count_n7 count_n6 count_n5 count_n4 count_n3 count_n2 count_n1 count_n0
+ late_n clk_out

* band and fine, retimed beside the dco on the rising reference edge
xretime vddl vss ref band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 retime

* other controller outputs, through the logic's own inverters
xin5 n_n5 vss vss vddl vddl n5 sky130_fd_sc_hd__inv_1
xin4 n_n4 vss vss vddl vddl n4 sky130_fd_sc_hd__inv_1
xin3 n_n3 vss vss vddl vddl n3 sky130_fd_sc_hd__inv_1
xin2 n_n2 vss vss vddl vddl n2 sky130_fd_sc_hd__inv_1
xin1 n_n1 vss vss vddl vddl n1 sky130_fd_sc_hd__inv_1
xin0 n_n0 vss vss vddl vddl n0 sky130_fd_sc_hd__inv_1
xirun run_n vss vss vddl vddl dco_run sky130_fd_sc_hd__inv_1
xigate gate_n vss vss vddl vddl count_gate sky130_fd_sc_hd__inv_1
xiclear clear_n vss vss vddl vddl count_clear sky130_fd_sc_hd__inv_1

* analog blocks
xbias vdd vss ibias bias
xdco vdd vss run_local ibias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco_out dco
xdivider vdd vss dco_out run_local n5 n4 n3 n2 n1 n0 fb divider
xcounter vdd vss dco_out count_gate count_clear q8 q7 q6 q5 q4 q3 q2 q1 q0 counter
xdetector vdd vss ref fb dco_run bb_late run_local detector
xbuffer vdd vss dco_out clk_out buffer
cw_fb fb vss 7f $ wire estimate, divider output to the sampling flop, as the detector's replica route

* block outputs into the controller
xoq8 q8 vss vss vddl vddl count_n8 sky130_fd_sc_hd__inv_1
xoq7 q7 vss vss vddl vddl count_n7 sky130_fd_sc_hd__inv_1
xoq6 q6 vss vss vddl vddl count_n6 sky130_fd_sc_hd__inv_1
xoq5 q5 vss vss vddl vddl count_n5 sky130_fd_sc_hd__inv_1
xoq4 q4 vss vss vddl vddl count_n4 sky130_fd_sc_hd__inv_1
xoq3 q3 vss vss vddl vddl count_n3 sky130_fd_sc_hd__inv_1
xoq2 q2 vss vss vddl vddl count_n2 sky130_fd_sc_hd__inv_1
xoq1 q1 vss vss vddl vddl count_n1 sky130_fd_sc_hd__inv_1
xoq0 q0 vss vss vddl vddl count_n0 sky130_fd_sc_hd__inv_1
xolate bb_late vss vss vddl vddl late_n sky130_fd_sc_hd__inv_1

.ends dufsarclock
