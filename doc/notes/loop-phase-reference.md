# Loop bench: phase error taken at the wrong point

Seen: the first closed loop with the transistor DCO, divider and detector
reported locked = 0 with the lock flag up. Its phase error swung between 0 and
+1.3 ns instead of about zero.

Cause: the bench took the phase error between fb and the reference at the
detector's ref pin. The detector compares fb with the reference after the
replica of the restart path, about 0.85 ns later at tt, so the loop settles
with fb that much behind the pin.

Fix: the bench takes the phase error between fb and the replica's output
(xdetector.replica_out), the two edges that the sampling flop compares. The
behavioural detector has no replica, and there the ref pin serves.
