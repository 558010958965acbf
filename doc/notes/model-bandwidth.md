# Tracking bandwidth with a plain proportional path

Seen: with one register stage of latency and a plain proportional path (Kp 2 to 8), the loop model gave a linearised jitter-transfer corner of 8 to 13 MHz, against the specification's 5 MHz.

Cause: the bang-bang detector gain is taken at the rms phase error in lock, and that error is the limit cycle itself. The limit cycle grows with Kp, so Kp cancels out and the corner stays near 1.6 times the limit-cycle frequency (about 6 MHz for the ++++---- cycle).

Fix: the limit cycle is slowed instead. The proportional path adds the signs of the current cycle, the previous one and the one four cycles back (taps 1, 1, 0, 0, 1, so Kp 3). The limit cycle lengthens to about 18 cycles and the corner falls to 4.2 MHz (4.4 MHz with no random jitter). The cost is a code swing of 17 LSBs instead of 13. Every filter found with a corner under 5 MHz swings 16 LSBs or more.
