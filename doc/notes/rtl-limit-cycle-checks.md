# Controller testbench: locked frequency in the slow limit cycle

Seen: with the three-term proportional path, the cold-lock case at N of 16
read the integral code 4.2 LSBs off target at the lock edge and failed its
3-LSB check.

Cause: the integral now swings about 11 LSBs peak to peak over a limit cycle of
17 to 20 cycles, so one sample can lie up to 6 LSBs from the mean whatever the
lock point.

Fix: the testbench takes the integral's mean over 38 cycles, about two
limit-cycle periods, and keeps the 3-LSB limit. Every mean came out within
0.4 LSB. The preset case starts from the rounded mean for the same reason.
