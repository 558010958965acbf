detector block testbench
.include /tmp/dufsar_headers/tt.spice
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/detector.spice

* edge k of the reference pin rises near tref+k*20n; fb_first and fb_second place
* the fb edges after edges 1 and 2, run_first and run_second the run_in changes
* after edges 0 and 1
.param tref=1n fb_first=3n fb_second=0.6n run_first=0.4n run_second=0.4n

vdd_det vdd_det 0 {vdd}
vdd vdd 0 {vdd}

* reference
vref ref_src 0 pulse({vdd} 0 {tref} 100p 100p 9.9n 20n)
xref_drive ref_src 0 0 vdd vdd ref_drive sky130_fd_sc_hd__inv_2
vref_meter ref_drive ref 0

* feedback, one pulse after edge 1 and one after edge 2
vfb fb_src 0 pwl(0 {vdd}
+ {tref+20n+fb_first} {vdd} {tref+20n+fb_first+100p} 0 {tref+20n+fb_first+5n} 0 {tref+20n+fb_first+5.1n} {vdd}
+ {tref+40n+fb_second} {vdd} {tref+40n+fb_second+100p} 0 {tref+40n+fb_second+5n} 0 {tref+40n+fb_second+5.1n} {vdd})
xfb_drive fb_src 0 0 vdd vdd fb_drive sky130_fd_sc_hd__inv_2
vfb_meter fb_drive fb 0

* run_in high from edge 0 to edge 1
vrun run_src 0 pwl(0 {vdd} {tref+run_first} {vdd} {tref+run_first+100p} 0
+ {tref+20n+run_second} 0 {tref+20n+run_second+100p} {vdd})
xrun_drive run_src 0 0 vdd vdd run_in sky130_fd_sc_hd__inv_2

xdet vdd_det 0 ref fb run_in bb_late run_local detector

* loads: the dco and divider run inputs (48 fF and 4 fF by charge over a rising edge),
* the controller input
crun_dco run_local 0 48f
crun_divider run_local 0 4f
crun_wire run_local 0 10f
xbb_load bb_late 0 0 vdd vdd bb_load sky130_fd_sc_hd__inv_1
cbb_wire bb_late 0 2f

.options method=trap
.control
set num_threads=1
tran 10p 54n
meas tran t_ref1 when v(ref)=0.9 rise=2
meas tran t_ref2 when v(ref)=0.9 rise=3
meas tran t_fb2 when v(fb)=0.9 rise=2
meas tran t_replica2 when v(xdet.replica_out)=0.9 rise=3
meas tran t_run_local when v(run_local)=0.9 rise=1
meas tran bb_first find v(bb_late) at=33.5n
meas tran bb_second find v(bb_late) at=53.5n
let replica_delay_ps = (t_replica2 - t_ref2) * 1e12
let clock_to_run_ps = (t_run_local - t_ref1) * 1e12
let fb_to_replica_ps = (t_fb2 - t_replica2) * 1e12
print replica_delay_ps clock_to_run_ps fb_to_replica_ps bb_first bb_second
.endc
.end
