# Retiming flops: the controller's next codes on the undelayed edge

Seen: the retiming cell on the rising reference edge delayed by its RC line needed the controller's registered band and fine settled 2.0 ns after the edge. A timing session on the routed controller put them 3.26 to 3.92 ns after the edge at the flow's slow corner, a worst slack of -1.92 ns on band4 (note on the retiming constraint at the slow corner).

Cause: the registered codes leave the controller late. The slow corner's worst path is 1.72 ns of clock insertion from the clk_ref pin, 1.13 ns of clock to output in band4's flop and 1.06 ns in a placement buffer and the output buffer. A longer delay line would have added the same time to the loop's latency.

Fix: the controller exports its next codes, the D side of its code register, and the cell's flops take them on the rising reference edge itself, so the cell becomes the code register with the same one edge of latency. The delay line (``res_generic_nd``, the MIM capacitor and the restoring and sharpening inverters) is gone, and a second minimum inverter restores the reference's polarity into ``clk_y``. The next codes settle before the next rising edge and change no earlier than 1.0 ns after it, which the flow's hold constraint has to guarantee.

The retime bench now drives the codes that way and finds the cell's timing window by bisection. On the schematic cell into the extracted DCO (``signoff sim signoff/dufsarclock.toml retime`` at tt, ss and ff on commit 2cee265) the codes reach the DCO's pins 0.405, 0.526 and 0.320 ns after the ref pin's edge, with 20.5, 24.6 and 28.8 ps of skew. The inputs must hold still from 0.063, 0.078 and 0.062 ns after the edge (setup_ns of -0.063, -0.078 and -0.062) until 0.173, 0.204 and 0.158 ns after it (hold_ns), and the cell takes 86.6, 80.8 and 93.4 uW.

The routed controller meets the new constraint (flow bench on commit 3b26afa, five percent derate): the codes settle by 19.47 ns after the edge at the slow corner, 0.54 ns of setup slack, and change no earlier than 3.19, 1.76 and 1.17 ns after it at the slow, typical and fast corners, 0.17 ns of hold slack at the fast one.
