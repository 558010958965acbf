# Controller: first handover at a corner other than tt

Seen: with the handover table generated at tt and the scale at 1, the model bench's ramps at ss peaked at 9.95 ns with 27 slips and one lock drop (N 15, 125 to -40 C), and eight of the eighteen ss ramps passed 3 ns. The first attempt, a table of the longest step over the corners, moved the failure to tt (see the note on the short handover table at ss).

Cause: the true step differs from the table by -14 to +45% over the corners, and no fixed step fits them all. A step that is 20 LSBs short leaves the loop 20 LSBs off, and at one LSB a cycle the integral path recovers it in about 20 cycles while the phase error grows, then overshoots by about as much. The ramp row starts in preset tracking, so nothing that the coarse search measures is available to it.

Fix: every handover is followed by a recovery in band_handover. The integral moves 4 LSBs a cycle (the handover register's boost field) until the first whole sign run after the handover ends, and is then set to the midpoint of that run, less 2 LSBs for the two edges of sign latency. Handovers wait for the recovery to end, and so does the second mean of the scale learning. The lock detector's position history is eight bits wide because the position now moves more than one LSB a cycle.

Results of the model bench on saved parameters (ss and ff measured by `signoff sim` at commit 8106b06, tt from tests/cases/model_tt.json), with the handover table of that commit, before and after the fix:

| Corner | Ramp peak phase error | Slips | Lock drops | Before |
|---|---|---|---|---|
| tt | 1.16 ns | 0 | 0 | 1.19 ns |
| ss | 1.67 ns | 0 | 0 | 9.95 ns, 27 slips, one drop |
| ff | 1.52 ns | 0 | 0 | 1.16 ns |

Cold lock (118 cycles), relock (54), bandwidth, random jitter and both headrooms are unchanged at all three corners. A boost of 3 gave 0.98, 2.00 and 1.55 ns, and a boost of 5 gave 1.51, 1.48 and 1.81 ns. A midpoint lag of 1 to 3 LSBs moved the worst figure by less than 0.07 ns.

The ff figure rose because there the first handover comes at the first lock, in the middle of a sign run, and the boosted run amplifies the phase error that it starts from (0.6 ns) into a swing of about 3% in frequency before the timed run ends. Not boosting the run in progress would avoid this, at the cost of the cases where the step error drives that same run.

On the DCO of commit e103849 and the table regenerated from it, `signoff sim` of the model bench with this controller gives ramp peaks of 1.30 ns at tt, 1.77 ns at ss and 1.55 ns at ff, with no slip and no lock drop, and the other rows of the bench are met at all three corners except random jitter.
