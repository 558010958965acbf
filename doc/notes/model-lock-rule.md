# Lock rule and the slow limit cycle

Seen: with the filter chosen for bandwidth, the limit cycle runs about 18 cycles with runs of up to 12 equal signs. Two sign changes in eight cycles rarely held, the integral spans up to 12 LSBs in 16 cycles, and a loss-of-lock run of 16 equal signs dropped lock in lock and after a band handover with a 10% table error.

Cause: the first candidate rule was sized for the ++++---- cycle of a plain Kp 4 loop. A latch on the first good count also let a loop that passed the target once, while pulled by handovers, flag lock later at 2 to 5% off.

Fix: one sign change in the last 16 cycles, the integral within 12 LSBs over those cycles, and the latest count (not any earlier one) within 8N plus or minus 1. Loss of lock after 32 equal signs or two counts off. The flag comes exactly 16 cycles after tracking starts from a fine-search result, and no false lock was flagged at 20% off.
