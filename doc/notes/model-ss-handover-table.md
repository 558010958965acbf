# Handover table short at ss

Seen: at ss, with the band-step table generated from DCO runs at tt, the learned scale ended between 1.08 and 1.28 in the model bench's ramps. In the ramps from 125 C down to -40 C the peak phase error reached 1.7 to 9.9 ns against the specification's 3 ns, and at N 15 the loop slipped 27 cycles and dropped lock once. tt and ff hold the row (1.19 and 1.16 ns).

Cause: at ss the band step is 8 to 28% longer in fine LSBs than the table's entries (the fine LSB at 800 MHz, for one, is 0.10% at ss and 125 C against 0.13% at tt and 27 C), so the first handover, made before any scale is learned, is short. A short step adds to the integral's offset at the handover, and the integral then needs tens of cycles at one LSB a cycle to recover the frequency.

Tried: a table of the longest step over tt, ss and ff at -40 C, the corner's own temperature and 125 C (up to 44% above the tt entries), from the standalone parameter dictionaries of each corner. The ss ramps then peaked at 3.76 ns with no slip, but tt peaked at 9.80 ns with 21 slips and one lock drop and ff at 5.14 ns, so a long first step hurts as much as a short one. The spread of the true step over the corners and temperatures is 0.86 to 1.45 times the tt table, and no one table sits within the few LSBs that the integral path recovers in time.

Fix: not made yet. The first handover needs a scale that fits the corner before any handover has been learned from (for example one measured from the counts of the coarse search), or a faster integral path for the cycles that follow a handover.
