# Flow: setup slack at the slow corner

Seen: the routed controller had -35.35 ns of setup slack at the slow corner (ss, 1.60 V, 100 C, 5% derate) and -8.61 ns at tt, with 349 and 70 failing endpoints. The fast corner had 2.52 ns. The clock tree and global route steps, most of it their timing repair, took 25 of the 70 CPU minutes of the bench, and the repair grew the cell area from 50,286 um2 after synthesis to 65,592 um2 without closing the paths.

Cause: single-cycle paths from the integral code (loop_filter) through the position into the lock detector's sixteen-cycle span and mean, which feed the lock flag and the learned restart bias (56.6 ns at the slow corner), and into the handover's sixteen-cycle mean and each step of its serial divider (51.7 ns). The span was a chain of fifteen compares and the sum a chain of fifteen adders. The wake code and the handover's mean before a handover followed. bb_late, which arrives 1 ns after the falling reference edge, needed 21.1 ns through the loop filter's adders against 10.1 ns available. Once these were cut, a synthesis of the new RTL at ss with only fanout repair (Yosys and OpenROAD without placement-based sizing) showed the next paths: count (10 ns after the rising edge) and bb_late through the fine SAR decision, its code adders and the sequencer's next state into every register that clears on a state change (about -8 ns), and the position through the recentring adders into the fine code (-4.6 ns).

Fix, in the RTL only, with the constraints unchanged:

- The loop filter forms the next integral, fine code and position for both signs, and bb_late selects. The position is its own register.
- The lock detector registers the span and the sum of the window beside the history and moves them by the last position step in the next cycle. Max, min and sum are balanced trees.
- The handover registers the mean of every tracking edge. The wake code and the second mean of a step measurement read that register, and the division starts one edge after the measurement.
- The sequencer forms the fine trial code, the SAR end code and its checks for both decisions.
- The detector's histories clear on the first edge after tracking, and the handover's recovery and learning stop on that edge too, so the sequencer's next state reaches only the lock flag and the learned-scale strobe.
- The recentring adds the run-end lag before the halving, and a shift skips the recentring adder, which never acts with it.

On the Icarus smoke test the new RTL matched the previous one edge for edge in band, fine, n_div, the run and count controls, lock, error, reg_rdata and the state, over all 9,354 reference edges. The only difference is the learned-scale strobe, one edge later.
