# DCO: frequency error after a restart

With 20:1 source and 40:1 sink mirrors, vbp fell by 22 mV and vbn rose by 30 mV as the ring started, and took about 20 ns to recover. The DCO ran up to 1% fast in that time and was about 300 ps ahead at band 0 after 30 cycles. The tuning bench, which measures right after a restart, read the frequency 1.1% high at band 0.

The cause is the gate charge of the sources and sinks. While stopped they sit in triode with no current, and once running they spend part of each cycle in saturation with less channel charge, so the charge difference is pushed into vbp and vbn and has to leave through the diodes. The error scales with the mirror ratio and with the square of the channel length.

The mirrors are now 10:1 (mp_sum) and 20:1 (mn_copy). At band 0 the ring is 170 ps ahead after 8 cycles and 80 ps ahead after 64 cycles, and the bench's 20-cycle window reads within 0.05% of the frequency 100 cycles after the restart (tt, 27 C). Shorter sources and sinks would cut the kick further but cost flicker noise and about 10% of the frequency per unit of current.
