buffer testbench, 800 MHz into the clock root
.include /tmp/dufsar_headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/buffer.spice
.temp 27

.param fclk=800e6

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* dco output stand-in, a kit inverter with 100 ps edges at its input
vsrc src 0 pulse({vdd} 0 0.5n 100p 100p {0.5/fclk-100p} {1/fclk})
xdrv src 0 0 vdd vdd drv sky130_fd_sc_hd__inv_2
vsense drv in 0

xdut vddb 0 in out buffer
cload out 0 150f

.options method=trap
.control
set num_threads=1
let tper = 1/800e6
let tstop = 24*tper
let tmax = tper/200
tran 1p $&tstop 0 $&tmax

* last four periods
let t0 = 20*tper
let t1 = 24*tper
let vsup = vecmax(v(vdd))
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup

let tin_r = -1
let tin_f = -1
let tin_r2 = -1
let tout_r = -1
let tout_f = -1
let t10r = -1
let t90r = -1
let t90f = -1
let t10f = -1
let ibuf = 1
let qin = -1
meas tran tin_r when v(in)=$&half rise=1 from=$&t0
meas tran tin_f when v(in)=$&half fall=1 from=$&tin_r
meas tran tin_r2 when v(in)=$&half rise=1 from=$&tin_f
meas tran tout_r when v(out)=$&half rise=1 from=$&tin_r
meas tran tout_f when v(out)=$&half fall=1 from=$&tin_f
meas tran t10r when v(out)=$&low rise=1 from=$&tin_r
meas tran t90r when v(out)=$&high rise=1 from=$&tin_r
meas tran t90f when v(out)=$&high fall=1 from=$&tin_f
meas tran t10f when v(out)=$&low fall=1 from=$&tin_f
meas tran ibuf avg i(vddb) from=$&t0 to=$&t1

* charge into the input over one rising edge
let q0 = tin_r - 200p
let q1 = tin_r + 300p
meas tran qin integ i(vsense) from=$&q0 to=$&q1

set failed = 0
if tin_r < 0 or tin_f < 0 or tin_r2 < 0 or tout_r < 0 or tout_f < 0
  set failed = 1
end
if t10r < 0 or t90r < 0 or t90f < 0 or t10f < 0 or ibuf > 0 or qin < 0
  set failed = 1
end

let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let rise_ps = (t90r - t10r)*1e12
let fall_ps = (t10f - t90f)*1e12
let duty_distortion_ps = delay_fall_ps - delay_rise_ps
let duty_in_pct = 100*(tin_f - tin_r)/(tin_r2 - tin_r)
let power_mw = -ibuf*vsup*1e3
let input_cap_ff = qin/vsup*1e15
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo duty_distortion_ps = $&duty_distortion_ps
echo duty_in_pct = $&duty_in_pct
echo power_mw = $&power_mw
echo input_cap_ff = $&input_cap_ff
echo measures_failed = $failed
.endc
.end
