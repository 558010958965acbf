# Loop model on the finer DCO

The model bench ran on the drawn DCO of 987ac33 at tt, ss and ff (`signoff sim signoff/dufsarclock.toml model --corner C` on a5a4416, the three corners side by side) with the filter of the reset value, taps 0, 1 and 4. The figures of the cell before are the CI check run of 35548ab and, where it printed none, the stored parameters of c78366d.

| Figure | tt | ss | ff | Cell before (tt, ss, ff) |
|---|---|---|---|---|
| Fine LSB at the 800 MHz lock, worst temperature | 0.061 % | 0.057 % | 0.068 % | 0.12 to 0.15 % |
| Limit cycle, noiseless, pp, worst temperature | 570 ps | 568 ps | 697 ps | 1,211, 1,180, 1,329 ps |
| Random jitter, injected device noise | 20.1 ps | 21.3 ps | 23.6 ps | 28.1, 22.2, 32.5 ps |
| Random jitter, linearised | 14.2 ps | 12.9 ps | 16.0 ps | 18.2, 16.2, 19.6 ps |
| In-band phase error with noise | 167 ps | 157 ps | 187 ps | |
| Tracking bandwidth, linearised | 4.16 MHz | 4.10 MHz | 4.15 MHz | 4.18, 4.13, 4.17 MHz |
| Cold lock, worst N and temperature | 127 | 124 | no lock at N 8, 125 C | 118 at every corner |
| Relock after 20 C of drift | 60 | 60 | 60 | 54 |
| Ramp, peak phase error | 0.77 ns | 0.73 ns | not run | 1.45, 1.45, 2.39 ns |

The limit cycle fell in proportion to the phase per LSB and is now under the 700 ps aimed at in every corner. Bandwidth and peaking stayed where they were, as the model's equations say they should. The injected jitter fell by 2 to 9 ps. The linearised figure fell too because the DCO's noise did. Both stay above 15 ps, so the filter must be chosen again on this DCO.

Two figures needed changes around the DCO. The wake window of 64 codes covered 20 C of drift only at the old LSB, and a wake after 20 C of cooling ran into a full acquisition (155 cycles), so the window is now 128 codes by default and the wake takes one more fine bit (60 cycles). The handover table was generated again on the drawn cell, and with the old table the ramp slipped 20 cycles at tt.

Two figures fail at ff. The DCO's range at ff and 125 C ends at 398.9 MHz (band 31, fine 0), so at N 8 the fine search ends on code 0 of band 31 and the loop raises its error, and the ramp finds no band that can start a handover at 400 MHz. The restart residual of the slow bands also grew, to 0.75 to 0.96 ns at band 31 against about 0.1 ns on the cell before, which biases the fine search by several LSBs and stretches cold lock at N 9 to 11 at 125 C to 133 to 138 cycles. The band shares cause it. They cut the sinks to a third of their current at band 31, so the ring's falling edges are about three times as slow as its rising ones, and the first edge after a restart is a falling edge of n3. With the shares' switches held on at band 31 the residual at N 16 and tt fell from 821 to 132 ps, while 5 pF more on vbn left it at 833 ps (detector bench's restart_residual on the extracted netlist of 987ac33 with those edits, development runs outside the sign-off tool). A share of the sources' current switched with the sinks', so that both edges slow together, is the fix to try.

The loop bench on transistors ran once on the drawn cell of 15f971a at tt, before the trim: it locked with a frequency error of 0.004 LSB and no slip, and run C gave 12.2 ps of period jitter pp over a whole limit-cycle period (26.8 ps on the cell before) and 5.18 mW (33.6 CPU minutes, 20.8 of wall time).
