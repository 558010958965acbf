bias block testbench
* swap the header for ss.spice or ff.spice to run the other corners
.include /tmp/dufsar_headers/tt.spice
.include ../../spice/bias.spice

.param ramp=1u

* the dc value serves the operating point, the ramp serves the start-up runs
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias vdd 0 ibias bias

* dco input stand-in
vsense ibias load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vdd) i(vsense) i(vdd) v(xbias.kick_n)
+ @m.xbias.xp_kick.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xp_sense.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xp_inv.msky130_fd_pr__pfet_01v8_lvt[id]
.options method=trap

.control
set num_threads=1
set failures = 0

foreach t -40 27 125
  set temp = $t

  * operating point
  op
  let current_ua = i(vsense) * 1e6
  let power_uw = -i(vdd) * v(vdd) * 1e6
  let branch_na = 1e9 * (abs(@m.xbias.xp_kick.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xp_sense.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xp_inv.msky130_fd_pr__pfet_01v8_lvt[id]))
  echo "ibias_ua(T=$t) = $&current_ua"
  echo "power_uw(T=$t) = $&power_uw"
  echo "startup_branch_na(T=$t) = $&branch_na"
  set reference = "$&current_ua"
  set supply = "$&v(vdd)"

  * start-up from 0 V on every node, two supply ramps
  foreach ramp 1e-6 1e-4
    alterparam ramp = $ramp
    reset
    set temp = $t
    * the tran plot hides vectors made before it, so times go in shell variables
    let time = $ramp + 20e-6
    set stop = "$&time"
    let time = $ramp + 18e-6
    set window = "$&time"
    let time = $ramp / 200
    set step = "$&time"
    let level = 0.95e-6 * $reference
    set level = "$&level"
    tran $step $stop uic
    let final = -1
    let kick_end = -1
    let branch_end = -1
    let rise = -1
    let branch = abs(@m.xbias.xp_kick.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xp_sense.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbias.xp_inv.msky130_fd_pr__pfet_01v8_lvt[id])
    meas tran final avg i(vsense) from=$window to=$stop
    meas tran kick_end find v(xbias.kick_n) at=$window
    meas tran branch_end avg branch from=$window to=$stop
    meas tran rise when i(vsense)=$level rise=1
    let error_pct = 100 * (final * 1e6 / $reference - 1)
    let rise_us = rise * 1e6
    let branch_na = branch_end * 1e9
    echo "ramp $ramp s, T=$t: settled_error_pct = $&error_pct, rise_to_95pct_us = $&rise_us, kick_n_v = $&kick_end, startup_branch_na = $&branch_na"
    if final < 0 | rise < 0 | abs(error_pct) > 0.5 | kick_end < 0.95 * $supply | branch_end > 1e-7 | branch_end < 0
      set failures = 1
      echo "start-up check failed at ramp $ramp s, T=$t"
    end
  end
end

if $failures = 0
  echo "startup = pass"
else
  echo "startup = fail"
end
.endc
.end
