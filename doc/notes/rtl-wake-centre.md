# Controller: wake window centred on one sample

Seen: a wake at N of 9 after -3 % drift fell back to a full acquisition and
locked after 156 cycles against the 64 allowed (1 of 378 wake runs).

Cause: the window was centred on the integral code at the moment of standby,
and the integral swings about 11 LSBs in the limit cycle. Taken at an extreme,
the sample put the window 6 LSBs off the mean, and the SAR ended on its edge.

Fix: the window is centred on the mean integral code of the last sixteen
tracking cycles, taken at every tracking edge and held from standby entry. A
wake after 3.3 % drift from the low extreme of the swing now locks in 55
cycles. It took 156 cycles before.
