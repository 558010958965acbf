# Retiming flops: skew grew on the delayed edge

Seen: with the delay line's restoring inverter driving ``clk_y`` directly, the retime bench at tt measured 27.5 ps of skew (23.4 ps over the fine bits), against 16.4 ps (11.5 ps) for the cell on the falling edge.

Cause: the restoring inverter's input is the RC node, whose edge takes over a nanosecond, so its own output edge into ``clk_y``'s gates was slow. The slave's pull-down opens on ``ck_n`` rising and its pull-up on ``ck`` falling, and a slow edge into ``clk_y`` parts the two phases.

Fix: the restoring inverter drives only a minimum inverter, and a second minimum inverter drives ``clk_y`` as the falling-edge cell's input inverter did. The skew at tt fell to 20.3 ps (16.8 ps over the fine bits), still about 4 ps above the falling-edge cell. The remaining difference has not been traced yet. The band masters now load both phases with 28 more units, which is one candidate.
