.subckt detector vdd vss ref fb run_in bb_late run_local

* reference buffer
xref_in_pfet ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 4 fF on the ref pin
xref_in_nfet ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF on the ref pin
xref_buf_pfet ref_buf ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 fF of flop clocks
xref_buf_nfet ref_buf ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 fF of flop clocks
xref_buf_n_pfet ref_buf_n ref_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the ref_buf load
xref_buf_n_nfet ref_buf_n ref_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the ref_buf load
cw_ref_buf ref_buf vss 5f $ wire estimate
cw_ref_buf_n ref_buf_n vss 4f $ wire estimate

* restart flop
xrun_in_pfet run_in_n run_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on run_in
xrun_in_nfet run_in_n run_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on run_in
xrestart_master_pdata restart_master_pstack run_in_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, run_in settles early
xrestart_master_pclock restart_master ref_buf restart_master_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, run_in settles early
xrestart_master_nclock restart_master ref_buf_n restart_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, run_in settles early
xrestart_master_ndata restart_master_nstack run_in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, run_in settles early
xrestart_hold_pfet restart_master_n restart_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_hold_nfet restart_master_n restart_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_master_keep_pdata restart_master_keep_pstack restart_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_master_keep_pclock restart_master ref_buf_n restart_master_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_master_keep_nclock restart_master ref_buf restart_master_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_master_keep_ndata restart_master_keep_nstack restart_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_slave_pdata restart_slave_pstack restart_master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um stack sets the clock-to-output
xrestart_slave_pclock restart_slave ref_buf_n restart_slave_pstack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um stack sets the clock-to-output
xrestart_slave_nclock restart_slave ref_buf restart_slave_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um stack sets the clock-to-output
xrestart_slave_ndata restart_slave_nstack restart_master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um stack sets the clock-to-output
xrestart_slave_keep_pdata restart_slave_keep_pstack run_local vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_slave_keep_pclock restart_slave ref_buf restart_slave_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_slave_keep_nclock restart_slave ref_buf_n restart_slave_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrestart_slave_keep_ndata restart_slave_keep_nstack run_local vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xrun_local_pfet run_local restart_slave vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 60 fF of run inputs and wire
xrun_local_nfet run_local restart_slave vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 fF of run inputs and wire

* replica of the restart flop in its release state
* its input is tied high, so the slave's pull-up half and the keeper's pull-down half
* never conduct and are left out
xreplica_slave_nclock replica_slave ref_buf replica_slave_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of restart_slave
xreplica_slave_ndata replica_slave_nstack vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of restart_slave
xreplica_slave_keep_pdata replica_slave_keep_pstack vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of restart_slave_keep
xreplica_slave_keep_pclock replica_slave ref_buf replica_slave_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of restart_slave_keep
xreplica_run_pfet replica_run replica_slave vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the run_local driver
xreplica_run_nfet replica_run replica_slave vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the run_local driver
xreplica_run_load_dco vss replica_run vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=14 ad=5.8 as=6.6286 pd=44.06 ps=50.3543 $ as the dco run nfet
xreplica_run_load_divider_nfet vss replica_run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the divider run input
xreplica_run_load_divider_pfet vdd replica_run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the divider run input
cw_replica_run replica_run vss 10f $ wire estimate, as the run_local route

* replica of the dco stop nand, released with its ring input high
xreplica_nand_pstarve replica_nand_pstack vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starving device of a ring stage, resets only
xreplica_nand_prun replica_nand replica_run replica_nand_pstack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring stage nand
xreplica_nand_nrun replica_nand replica_run replica_nand_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring stage nand
xreplica_nand_nring replica_nand_nstack vdd replica_nand_starve vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring input, on in the stop state
xreplica_nand_nstarve replica_nand_starve vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the dco release at band 16, fine 128
xreplica_nand_load replica_nand vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 27 fF, the planned ring stage load

* replica of the dco output buffer
xreplica_buffer1_pfet replica_buffer1 replica_nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dco buffer, first stage
xreplica_buffer1_nfet replica_buffer1 replica_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the dco buffer, first stage
xreplica_buffer2_pfet replica_buffer2 replica_buffer1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the dco buffer, second stage
xreplica_buffer2_nfet replica_buffer2 replica_buffer1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the dco buffer, second stage
xreplica_clock_pfet replica_clock replica_buffer2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the dco buffer, output stage
xreplica_clock_nfet replica_clock replica_buffer2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dco buffer, output stage
xreplica_clock_load_nfet vss replica_clock vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ stands for the divider, counter and buffer clock inputs
xreplica_clock_load_pfet vdd replica_clock vdd vdd sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ stands for the divider, counter and buffer clock inputs
cw_replica_clock replica_clock vss 10f $ wire estimate, as the dco out route

* replica of the divider retiming flop output and fb inverter
xreplica_divider_pfet replica_divider replica_run vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the divider output and hold pfets, both off once run is high
xreplica_divider_ndata replica_divider vdd replica_divider_nstack vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the divider output stack
xreplica_divider_nclock replica_divider_nstack replica_clock vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the divider output stack
xreplica_out_pfet replica_out replica_divider vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the divider fb inverter
xreplica_out_nfet replica_out replica_divider vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the divider fb inverter
cw_replica_out replica_out vss 7f $ wire estimate, as the fb route

* sampling flop data path
xsample_in_pfet sample_data_n replica_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as fb_buf
xsample_in_nfet sample_data_n replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as fb_buf
xsample_data_pfet sample_data sample_data_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, matches fb_buf
xsample_data_nfet sample_data sample_data_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load, matches fb_buf

* sampling flop clock path
* fb_stage copies the master data stage so that the clock reaches the master as late as
* the flop's own decision point. Its devices are 1.4 um against the master's 1 um, a trim
* made with the 7 fF fb route on the pin, which brings the systematic offset within 5 ps.
xfb_stage_pdata fb_stage_pstack fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of sample_master, trimmed
xfb_stage_pclock fb_stage vss fb_stage_pstack vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of sample_master, trimmed
xfb_stage_nclock fb_stage vdd fb_stage_nstack vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of sample_master, trimmed
xfb_stage_ndata fb_stage_nstack fb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy of sample_master, trimmed
xfb_stage_hold_pfet fb_stage_n fb_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of sample_hold as load
xfb_stage_hold_nfet fb_stage_n fb_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of sample_hold as load
xfb_stage_slave_pfet vdd fb_stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the sample_slave gate as load
xfb_stage_slave_nfet vss fb_stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the sample_slave gate as load
xfb_stage_keep_pfet fb_stage vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the sample_master_keep drain as load
xfb_stage_keep_nfet fb_stage vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the sample_master_keep drain as load
xfb_buf_pfet fb_buf fb_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as sample_in
xfb_buf_nfet fb_buf fb_stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as sample_in
xsample_clock_n_pfet sample_clock_n fb_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 8 fF of flop clocks
xsample_clock_n_nfet sample_clock_n fb_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF of flop clocks
xsample_clock_pfet sample_clock sample_clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 8 fF of flop clocks
xsample_clock_nfet sample_clock sample_clock_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 8 fF of flop clocks

* sampling flop, master open while fb is low
xsample_master_pdata sample_master_pstack sample_data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data stage, copied by fb_stage
xsample_master_pclock sample_master sample_clock sample_master_pstack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data stage, copied by fb_stage
xsample_master_nclock sample_master sample_clock_n sample_master_nstack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data stage, copied by fb_stage
xsample_master_ndata sample_master_nstack sample_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data stage, copied by fb_stage
xsample_hold_pfet sample_master_n sample_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration
xsample_hold_nfet sample_master_n sample_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regeneration
xsample_master_keep_pdata sample_master_keep_pstack sample_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration
xsample_master_keep_pclock sample_master sample_clock_n sample_master_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration
xsample_master_keep_nclock sample_master sample_clock sample_master_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regeneration
xsample_master_keep_ndata sample_master_keep_nstack sample_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regeneration
xsample_slave_pdata sample_slave_pstack sample_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles long before the retiming edge
xsample_slave_pclock sample_slave sample_clock_n sample_slave_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ settles long before the retiming edge
xsample_slave_nclock sample_slave sample_clock sample_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles long before the retiming edge
xsample_slave_ndata sample_slave_nstack sample_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settles long before the retiming edge
xsample_slave_hold_pfet sample_slave_n sample_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsample_slave_hold_nfet sample_slave_n sample_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsample_slave_keep_pdata sample_slave_keep_pstack sample_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsample_slave_keep_pclock sample_slave sample_clock sample_slave_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsample_slave_keep_nclock sample_slave sample_clock_n sample_slave_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsample_slave_keep_ndata sample_slave_keep_nstack sample_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* retiming flop, master open while ref is high
xretime_master_pdata retime_master_pstack sample_slave_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, data settles in ns
xretime_master_pclock retime_master ref_buf_n retime_master_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, data settles in ns
xretime_master_nclock retime_master ref_buf retime_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, data settles in ns
xretime_master_ndata retime_master_nstack sample_slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, data settles in ns
xretime_hold_pfet retime_master_n retime_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_hold_nfet retime_master_n retime_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_master_keep_pdata retime_master_keep_pstack retime_master_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_master_keep_pclock retime_master ref_buf retime_master_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_master_keep_nclock retime_master ref_buf_n retime_master_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_master_keep_ndata retime_master_keep_nstack retime_master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_slave_pdata retime_slave_pstack retime_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, data settles in ns
xretime_slave_pclock retime_slave ref_buf retime_slave_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ speed not needed, data settles in ns
xretime_slave_nclock retime_slave ref_buf_n retime_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, data settles in ns
xretime_slave_ndata retime_slave_nstack retime_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ speed not needed, data settles in ns
xretime_slave_keep_pdata retime_slave_keep_pstack bb_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_slave_keep_pclock retime_slave ref_buf_n retime_slave_keep_pstack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_slave_keep_nclock retime_slave ref_buf retime_slave_keep_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xretime_slave_keep_ndata retime_slave_keep_nstack bb_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xbb_late_pfet bb_late retime_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one controller input and its wire
xbb_late_nfet bb_late retime_slave vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one controller input and its wire

.ends detector
