# Loop bench: phase-step agreement missed

Seen: in the sign-off run at tt the model settled 135 ns after the 500 ps step and the settling run 462 ns after it, 71% apart, while the two agreed within 1.1% from eight LSBs off (255 and 258 ns). An earlier run on the same blocks, before the top level's fb route changed, gave 676 against 464 ns. At ss the model gave 0 ns against 430 ns (100%), and at ff 147 ns against 1016 ns (85%). From eight LSBs off they agreed within 10% at ss and missed by 21% at ff (200 against 255 ns). In the whole transistor run at tt the step gave no settling time at all (0 ns).

Cause: with the loop's limit cycle of about 800 ps peak to peak, the phase error averaged over one limit-cycle period moves by only 170 to 270 ps after a 500 ps step (255 ps in the settling run and 270 ps in the model at tt, 269 and 182 ps at ss, 190 ps on transistors). The 200 ps window lies at the top of that excursion, so whether and when the average last leaves it turns on a few tens of picoseconds, and on the limit-cycle mode that each side sits in (24 cycles in the settling run, 18 in the model). Moving the model's lock point onto the settling run's mean code changed its answer from 135 ns to 0 ns. At ff the excursion passes the window on both sides (571 ps in the settling run, 349 ps in the model) and the times still differ sevenfold, so the window is not the whole cause there, and the two respond to the step differently.

Fix: none in the bench yet. The measure is ill-conditioned for this row at the 200 ps window and one-period average, and a window well inside the step's excursion needs an average that leaves less of the limit cycle in it, chosen with the model on both sides.
