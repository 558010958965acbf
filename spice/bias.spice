.subckt bias vdd vss ibias

* core
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular vth, w/l 1
xn_degen pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt at w/l 2.5, its vth step outweighs the overdrive step, so ibias falls 9% from -40 to 125 c against the ring's own rise
xr_core rtop vss vss sky130_fd_pr__res_generic_nd w=1 l=96.6 $ 11.4k, sets the core's current and with it the drawn ring's range ends (datasheet, output range)
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8 $ lvt for headroom at 1.71 v, long for supply rejection
xp_mirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8 $ same as xp_diode
xp_out ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8 $ 1:1 copy, long for compliance up to 1.1 v

* start-up
* kick_n is held low from power-up until xp_sense overpowers xn_hold, then the
* latch flips and leaves every device here without current.
xp_kick ngate kick_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few ua into ngate, lvt to act from low vdd
xp_sense kick_n pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4 $ half copy of the core, 1.7 to 5 times xn_hold
xn_hold kick_n kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 2 to 6 ua, lvt to hold from low vdd
xp_inv kick kick_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt so kick follows vdd from low supply, long to cut leakage
xn_inv kick kick_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vth raises the trip point
xc_hold kick_n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ outweighs xp_sense drain coupling on a fast ramp

cw_pgate pgate vss 5f $ wire estimate
cw_ngate ngate vss 2f $ wire estimate
cw_rtop rtop vss 3f $ wire estimate
.ends bias
