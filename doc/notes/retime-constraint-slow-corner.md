# Retiming flops: band and fine late for the new constraint at the flow's slow corner

Seen: with band and fine constrained to settle 2.0 ns after the edge (maximum output delay 18.0 ns against clk_ref), a timing session on the controller as it was last routed, before the constraint, put the two ports 3.26 to 3.92 ns after the edge at the slow corner (ss, 1.60 V, 100 C), a worst slack of -1.92 ns on band4. At the fast corner they arrived within 1.46 ns (slack +0.54 ns). The session read the routed database and its SPEF with the new constraint file, and the flow itself was not run.

Cause: the slow corner's worst path is 1.72 ns of clock insertion from the clk_ref pin, 1.13 ns of clock to output in band4's flop (sky130_fd_sc_hd__dfstp_1) and 1.06 ns in a placement buffer and the output buffer. The flow had 15.0 ns of output delay on these ports before, so nothing shortened them. The constraint of 2.0 ns comes from ff, where the retime bench found the cell taking codes up to 2.1 ns after the edge and missing them at 2.2 ns. At ss (1.71 V, 125 C) the cell took codes up to 2.9 ns, but one constraint file serves both of the flow's corners.

Fix: not made yet, so the cell is not in the top level and the flow keeps its 15.0 ns output delay on band and fine. Wiring the cell in, with the loop and model benches at tt, gave a locked loop with 20.0 ps of period jitter and 5.40 mW, a ramp error of 1.684 ns and 3.909 MHz of bandwidth, but the flow's slow corner cannot meet the 2.0 ns deadline as routed. The choices are a faster code path in the controller (its clock insertion and the set flops' clock to output), a longer delay line, which adds to the loop's latency, or both.
