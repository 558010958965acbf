# Controller: acquisitions without end and ratios outside 8 to 16

Seen: on the loop model with the RTL controller of commit c78366d and the
design DCO, N of 7 and 17 locked (at 350 and 850 MHz) with no error, although
the datasheet allows 8 to 16. With each band's fine range twelve times
narrower at -40 C, N of 16 falls between two bands there, and the loop ran
nine acquisitions in 2,000 cycles with the error flag low. It would have gone
on for ever.

Cause: the error rules only caught a DCO at a rail of an end band, either at
the end of the fine SAR or while tracking. Far from the target the detector's
sign aliases, so the integral code wanders instead of reaching a rail, the count
keeps the lock rule from passing, and every pull-in ends in a time-out and a
new acquisition. The ratio was never checked.

Fix: an effective ratio outside 8 to 16 enters error on the edge that samples
it, in every state, and `n_div` never takes such a ratio. Pull-in time-outs are
counted in a row, and the fourth enters error. The count clears at lock, at
reset, at `enable` low and at a retarget. A two-bit reason (1 end of range, 2
bad ratio, 3 no lock) is read in status bits 7:6 while the error is set, where
codes-valid is always clear. The testbench and the logic bench (cases
ratio_out_of_range and acquisition_retries) fail on the old controller and pass
on the new one.
