counter testbench, gated counts against clock edges
.include /tmp/dufsar_headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/counter.spice
.temp 27

.param fclk=801.9e6
.param window_long=0

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* clock, gate and clear, each through a kit inverter
vclk clk_src 0 pulse({vdd} 0 0.3n 100p 100p {0.5/fclk-100p} {1/fclk})
xiclk clk_src 0 0 vdd vdd clk_drv sky130_fd_sc_hd__inv_2
vsense clk_drv clk 0

* windows start at random phases to the clock
* the two sets are in series, and window_long selects one
vgate_win gate_mid 0 pwl(0n {vdd*(1-window_long)} 7.175n {vdd*(1-window_long)} 7.275n 0 167.175n 0
+ 167.275n {vdd*(1-window_long)} 179.821n {vdd*(1-window_long)} 179.921n 0 339.821n 0
+ 339.921n {vdd*(1-window_long)} 350.759n {vdd*(1-window_long)} 350.859n 0 510.759n 0
+ 510.859n {vdd*(1-window_long)})
vgate_long gate_src gate_mid pwl(0n {vdd*window_long} 7.246n {vdd*window_long} 7.346n 0 447.246n 0
+ 447.346n {vdd*window_long})
vclear_win clear_mid 0 pwl(0n 0 4n 0 4.1n {vdd*(1-window_long)} 171.175n {vdd*(1-window_long)}
+ 171.275n 0 174.175n 0 174.275n {vdd*(1-window_long)} 343.821n {vdd*(1-window_long)}
+ 343.921n 0 346.821n 0 346.921n {vdd*(1-window_long)} 514.759n {vdd*(1-window_long)}
+ 514.859n 0 517.759n 0 517.859n {vdd*(1-window_long)})
vclear_long clear_src clear_mid pwl(0n 0 4n 0 4.1n {vdd*window_long} 457.246n {vdd*window_long}
+ 457.346n 0 460.246n 0 460.346n {vdd*window_long})
xigate gate_src 0 0 vdd vdd gate sky130_fd_sc_hd__inv_2
xiclear clear_src 0 0 vdd vdd clear sky130_fd_sc_hd__inv_2

xdut vddc 0 clk gate clear q8 q7 q6 q5 q4 q3 q2 q1 q0 counter

* controller inputs
xl8 q8 0 0 vdd vdd l8 sky130_fd_sc_hd__inv_1
xl7 q7 0 0 vdd vdd l7 sky130_fd_sc_hd__inv_1
xl6 q6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl5 q5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl4 q4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl3 q3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl2 q2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl1 q1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl0 q0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1
* use 1.2531e9 at ss
set fsat = 1.6031e9
set failed = 0

* three windows at each frequency
* the frequencies sit off the multiples of 6.25 MHz, so a window closes at another phase than it opens
set names = ( 400 800 1250 1600 )
set index = 0
foreach fc 398.7e6 801.9e6 1.2531e9 1.6031e9
  let index = $index + 1
  set index = "$&index"
  alterparam fclk = $fc
  alterparam window_long = 0
  reset
  let tmax = 1/(50*$fc)
  tran 5p 560n 0 $&tmax
  let vsup = vecmax(v(vdd))
  let half = vsup/2
  let tper = 1/$fc
  let code = (v(q8) gt half)*256 + (v(q7) gt half)*128 + (v(q6) gt half)*64 + (v(q5) gt half)*32 + (v(q4) gt half)*16 + (v(q3) gt half)*8 + (v(q2) gt half)*4 + (v(q1) gt half)*2 + (v(q0) gt half)*1

  let tc0 = -1
  meas tran tc0 when v(clk)=$&half rise=1
  if tc0 < 0
    set failed = 1
  end
  let worst = 0
  let k = 1
  while k le 3
    let tgr = -1
    let tgf = -1
    let got = -1
    meas tran tgr when v(gate)=$&half rise=$&k
    meas tran tgf when v(gate)=$&half fall=$&k
    let tread = tgf + 2n
    meas tran got find code at=$&tread
    if tgr < 0 or tgf < 0 or got < 0
      set failed = 1
    end
    let ideal = floor((tgf - tc0)/tper) - ceil((tgr - tc0)/tper) + 1
    let error = floor(mag(got - ideal) + 0.5)
    if error > worst
      let worst = error
    end
    echo window $fc $&k count $&got edges $&ideal
    let k = k + 1
  end
  echo count_error_$names[$index] = $&worst

  * supply and clock load at 800 MHz
  if $index = 2
    let ibusy = 1
    let iidle = 1
    let qclk = -1
    meas tran ibusy avg i(vddc) from=20n to=160n
    meas tran iidle avg i(vddc) from=525n to=555n
    let q0 = tc0 - 250p
    let q1 = tc0 + 300p
    meas tran qclk integ i(vsense) from=$&q0 to=$&q1
    if ibusy > 0 or iidle > 1u or qclk < 0
      set failed = 1
    end
    let power_count_uw = -ibusy*vsup*1e6
    let power_idle_uw = -iidle*vsup*1e6
    let clk_cin_ff = qclk/vsup*1e15
    echo power_count_uw = $&power_count_uw
    echo power_idle_uw = $&power_idle_uw
    echo clk_cin_ff = $&clk_cin_ff
  end
end

* one long window saturates, then clear
alterparam fclk = $fsat
alterparam window_long = 1
reset
let tmax = 1/(50*$fsat)
tran 5p 467n 0 $&tmax
let vsup = vecmax(v(vdd))
let half = vsup/2
let code = (v(q8) gt half)*256 + (v(q7) gt half)*128 + (v(q6) gt half)*64 + (v(q5) gt half)*32 + (v(q4) gt half)*16 + (v(q3) gt half)*8 + (v(q2) gt half)*4 + (v(q1) gt half)*2 + (v(q0) gt half)*1
let tgr = -1
let tgf = -1
let mid = -1
let end = -1
let cleared = -1
meas tran tgr when v(gate)=$&half rise=1
meas tran tgf when v(gate)=$&half fall=1
let t1 = tgf - 5n
let t2 = tgf + 2n
let t3 = tgf + 15n
meas tran mid find code at=$&t1
meas tran end find code at=$&t2
meas tran cleared find code at=$&t3
if tgr < 0 or tgf < 0 or mid < 0 or end < 0 or cleared < 0
  set failed = 1
end
echo count_saturated = $&mid
echo count_held = $&end
echo count_cleared = $&cleared
echo measures_failed = $failed
.endc
.end
