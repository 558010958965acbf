# Flow: setup slack at the slow corner

Seen: the routed controller has -35.35 ns of setup slack at the slow corner (ss, 1.60 V, 100 C, 5% derate) and -8.61 ns at tt, with 349 and 70 failing endpoints. The fast corner has 2.52 ns. The clock tree and global route steps, most of it their timing repair, took 25 of the 70 CPU minutes of the bench, and the repair grew the cell area from 50,286 um2 after synthesis to 65,592 um2 without closing the paths.

Cause: single-cycle paths from the integral code (loop_filter) through the position into the lock detector's sixteen-cycle span and mean, which feed the lock flag and the learned restart bias (56.6 ns at the slow corner), and into the handover's sixteen-cycle mean and each step of its serial divider (51.7 ns). The wake code and the handover's mean before a handover follow. bb_late, which arrives 1 ns after the falling reference edge, needs 21.1 ns through the loop filter's adders against 10.1 ns available. Every failing path ends on a register clocked by the same reference edge, so no flow setting bears on them, and the port budget of bb_late follows the detector's retiming flop.

Fix: none in the flow. The constraints were left as they are. The RTL has to register the position and the sums over the history (or keep them as running sums), and shorten the path from bb_late to the fine code to about 9 ns at the slow corner.
