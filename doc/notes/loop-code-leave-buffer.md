# Loop bench: the code outputs' delay as one vector buffer

Seen: the first loop bench with the next codes stopped in both runs at parse time, with "Scalar connection expected, [ found" on the line that delayed the thirteen code bits.

Cause: the deck delayed the co-simulated controller's code outputs with one d_buffer instance on a vector of thirteen nodes, and d_buffer takes scalar ports only.

Fix: one d_buffer a bit (``a<pin>_leave``), with a deck test that every code bit and no other output passes through one. The codes leave 1.8 ns after the edge, the routed controller's earliest change at the typical corner, so the retiming flops take the previous codes as they do on silicon.
