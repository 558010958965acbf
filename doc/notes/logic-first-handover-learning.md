# Logic bench: first handover's learned step 0.02 LSB over its limit

Seen: once the handover table was generated again on the drawn DCO with the falling-current bias core, the logic bench's case first_handover failed its long half: the step learned at the first handover from band 2 to band 3 was 1.02 LSB off the plant's 76.0 LSB (1.45 times the plan's step) against a limit of 1.0 LSB. The other thirteen cases passed, and the short half was 0.38 LSB off (logic bench on commit 2290e97). With the table of commit bd23f30, whose step for band 2 is 40 LSBs instead of 41, the same RTL gave 0.34 LSB and passed (the same bench with that one file changed).

Cause: the learned scale comes from the difference of two sixteen-cycle means of the integral code, one at the handover and one after it has settled, taken where the sign turns the same way so that both means sit at the same phase of the limit cycle. A sixteen-cycle window still leaves part of a limit cycle in each mean (17 to 20 cycles on the plan's plant, about 25 on the drawn DCO), and the two phases match only to the cycle, so the step's estimate carries an error of about a LSB that depends on where the windows fall. A table entry one LSB longer moves the loop's trajectory and so the windows, and the estimate then lands just outside the limit. The divider rounds, so the error is not a truncation.

Fix: not made in this round. The row logic_failures is listed as pending with this reason, and the fault logic_slip with it, since the bench now fails without the fault too. The learning needs means that leave less of the limit cycle in them (longer windows, or windows of whole limit-cycle periods), and the model bench and the flow must be run again after that RTL change.
