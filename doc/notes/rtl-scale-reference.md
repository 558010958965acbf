# Controller: handover scale learned high

Seen: the learned step scale came out at 1.094, 1.156 and 1.188 against a true
1.045.

Cause: the reference before the handover was one integral sample, taken at the
edge that crossed the window limit, which is the extreme of the swing.

Fix: the references before and after the handover are means over sixteen
cycles from the lock detector's position history, moved by the applied step.
Kept in whole LSBs, the two roundings still left the smoke test's first
handover at 1.031 against 1.064, so both means are kept in sixteenths of an LSB
and the serial divider takes the step in those units. The result is 1.047
against 1.064.
