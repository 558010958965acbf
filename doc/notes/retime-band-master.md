# Retiming flops: band4 never changed on the delayed edge

Seen: the first run of the retime bench at tt with the flops on the delayed rising edge failed because band4 did not change within 5 ns of any rising edge. The fine bits moved 2.94 ns after the edge.

Cause: the masters were still minimum devices. On the falling edge they had about 9 ns to turn the slave's gates, but on the delayed edge only the few hundred picoseconds between the code's settling (2.0 ns) and the delayed edge. band4's slave has 12 units of gate, which a minimum master could not turn in that time.

Fix: the master of each band flop is scaled with its slave (12, 8, 4, 2 and 2 units). A development deck at ff and at ss then took band4 with codes arriving 2.3 ns after the edge.
