# Controller: handover scale learned high

Seen: the learned step scale came out at 1.094, 1.156 and 1.188 against a true
1.045.

Cause: the reference before the handover was one integral sample, taken at the
edge that crossed the window limit, which is the extreme of the swing.

Fix: the references before and after the handover are means over sixteen
cycles from the lock detector's position history, moved by the applied step.
Kept in whole LSBs, the two roundings still left the smoke test's first
handover at 1.031 against 1.064, so both means are kept in sixteenths of an LSB
and the serial divider takes the step in those units (1.047). A sixteen-cycle
mean of a 16 to 20 cycle limit cycle is still up to an LSB off with its phase,
which left one handover of the logic bench's ramp 1.9 LSBs short on a 27-LSB
step. The second mean is therefore taken where the sign turns the same way as
at the handover edge, so that both windows end at the same point of the limit
cycle. The smoke test's first handover now gives 1.062 against 1.064, and no
step in the logic bench's ramp is more than 0.83 LSB off the plant's.
