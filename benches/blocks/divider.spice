divider block testbench
.include /tmp/dufsar_headers/tt.spice
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/divider.spice

* clk edge k of the first run comes at tclk+k/fclk. run rises lead before edge 0 and
* falls in cycle stop-1, and the clock stops low after edge stop for about hold_time, as the
* oscillator does. The restart repeats the same lead before its own edge 0.
.param fclk=1.6g ratio=8 tclk=2n lead=0.3n hold_time=5n
.param stop={2*ratio+3}
.param hold={floor(hold_time*fclk)+1}
.param restart={stop+hold}
.csparam fclk={fclk}
.csparam tclk={tclk}
.csparam restart={restart}

* ratio bits
.param b5={floor(ratio/32)-2*floor(ratio/64)}
.param b4={floor(ratio/16)-2*floor(ratio/32)}
.param b3={floor(ratio/8)-2*floor(ratio/16)}
.param b2={floor(ratio/4)-2*floor(ratio/8)}
.param b1={floor(ratio/2)-2*floor(ratio/4)}
.param b0={ratio-2*floor(ratio/2)}

vdd_div vdd_div 0 {vdd}
vdd vdd 0 {vdd}

* clock
vclk clk_src 0 pulse(0 {vdd} {tclk-50p} 100p 100p {0.5/fclk-100p} {1/fclk})
vgate gate 0 pwl(0 {vdd} {tclk+(stop+0.75)/fclk} {vdd} {tclk+(stop+0.75)/fclk+100p} 0
+ {tclk+(restart-0.25)/fclk} 0 {tclk+(restart-0.25)/fclk+100p} {vdd})
xclk_gate clk_src gate 0 0 vdd vdd clk_gated sky130_fd_sc_hd__nand2_1
xclk_drive clk_gated 0 0 vdd vdd clk_drive sky130_fd_sc_hd__inv_2
cclk_wire clk_drive 0 5f
vclk_meter clk_drive clk 0

* run
vrun run_src 0 pwl(0 {vdd} {tclk-lead-50p} {vdd} {tclk-lead+50p} 0
+ {tclk+(stop-0.7)/fclk-50p} 0 {tclk+(stop-0.7)/fclk+50p} {vdd}
+ {tclk+restart/fclk-lead-50p} {vdd} {tclk+restart/fclk-lead+50p} 0)
xrun_drive run_src 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
crun_wire run 0 10f

* ratio
vn5 n5_src 0 {vdd*(1-b5)}
vn4 n4_src 0 {vdd*(1-b4)}
vn3 n3_src 0 {vdd*(1-b3)}
vn2 n2_src 0 {vdd*(1-b2)}
vn1 n1_src 0 {vdd*(1-b1)}
vn0 n0_src 0 {vdd*(1-b0)}
xn5_drive n5_src 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_2
xn4_drive n4_src 0 0 vdd vdd n4 sky130_fd_sc_hd__inv_2
xn3_drive n3_src 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_2
xn2_drive n2_src 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_2
xn1_drive n1_src 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_2
xn0_drive n0_src 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_2

xdiv vdd_div 0 clk run n5 n4 n3 n2 n1 n0 fb divider

* detector input and wire
cfb_input fb 0 10f
cfb_wire fb 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach ratio 8 9 12 13 16 17 32
  alterparam ratio = $ratio
  reset
  let tstop = tclk + (restart + 3 * $ratio + 4) / fclk
  let tmax = 1 / (60 * fclk)
  tran $&tmax $&tstop 0 $&tmax
  wrdata divider_{$ratio}.txt v(clk) v(fb) v(run) i(vdd_div) i(vclk_meter)
end
.endc
.end
