# Retiming flops: band and fine late for the new constraint at the flow's slow corner

Seen: with band and fine constrained to settle 2.0 ns after the edge (maximum output delay 18.0 ns against clk_ref), a timing session on the controller as it was last routed, before the constraint, put the two ports 3.26 to 3.92 ns after the edge at the slow corner (ss, 1.60 V, 100 C), a worst slack of -1.92 ns on band4. At the fast corner they arrived within 1.46 ns (slack +0.54 ns). The session read the routed database and its SPEF with the new constraint file, and the flow itself was not run.

Cause: the slow corner's worst path is 1.72 ns of clock insertion from the clk_ref pin, 1.13 ns of clock to output in band4's flop (sky130_fd_sc_hd__dfstp_1) and 1.06 ns in a placement buffer and the output buffer. The flow had 15.0 ns of output delay on these ports before, so nothing shortened them. The constraint of 2.0 ns comes from ff, where the retime bench found the cell taking codes up to 2.1 ns after the edge and missing them at 2.2 ns. At ss (1.71 V, 125 C) the cell took codes up to 2.9 ns, but one constraint file serves both of the flow's corners.

Fix: the controller now exports its next codes and the cell takes them on the undelayed rising edge, which the routed controller meets with 0.54 ns of setup slack at the slow corner (note on the retiming flops on the undelayed edge). The delay line is gone.
