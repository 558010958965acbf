# Coarse search leaves the fine code at the edge of the handover window

Seen: keeping a band bit whenever the count exceeds 8N put the lock point between code 128 less one band step and 128. At the fastest bands (steps of 8 to 10%, 70 to 83 LSBs) the fine search ended near code 45 to 60, below the handover window, and tracking began with a handover made before any step had been learned.

Cause: a successive-approximation search on a monotonic count finds the band just faster than the target, so the fine code always sits on one side of the middle.

Fix: a band bit is kept when the count exceeds 8N less N/4 (a 3.1% margin, two bits of shift in logic). The fine search then ends between codes 88 and 147 for N 8 to 16 in the model.
