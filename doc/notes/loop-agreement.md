# Loop bench: phase-step agreement missed

Seen: in the sign-off run at tt the model settled 135 ns after the 500 ps step and the settling run 462 ns after it, 71% apart, while the two agreed within 1.1% from eight LSBs off (255 and 258 ns). An earlier run on the same blocks, before the top level's fb route changed, gave 676 against 464 ns. At ss the model gave 0 ns against 430 ns (100%), and at ff 147 ns against 1016 ns (85%). From eight LSBs off they agreed within 10% at ss and missed by 21% at ff (200 against 255 ns). In the whole transistor run at tt the step gave no settling time at all (0 ns).

Cause: with the loop's limit cycle of about 800 ps peak to peak, the phase error averaged over one limit-cycle period moves by only 170 to 270 ps after a 500 ps step (255 ps in the settling run and 270 ps in the model at tt, 269 and 182 ps at ss, 190 ps on transistors). The 200 ps window lies at the top of that excursion, so whether and when the average last leaves it turns on a few tens of picoseconds, and on the limit-cycle mode that each side sits in (24 cycles in the settling run, 18 in the model). Moving the model's lock point onto the settling run's mean code changed its answer from 135 ns to 0 ns. At ff the excursion passes the window on both sides (571 ps in the settling run, 349 ps in the model) and the times still differ sevenfold, so the window is not the whole cause there, and the two respond to the step differently.

Fix: none in the bench yet. The measure is ill-conditioned for this row at the 200 ps window and one-period average, and a window well inside the step's excursion needs an average that leaves less of the limit cycle in it, chosen with the model on both sides.

Later attempts, on the extracted DCO with the falling-current bias core:

- The behavioural DCO of the settling run was a quadrature pair, which trap integration runs about 0.1% slow at 50 steps a cycle (0.108% in a check deck at 720 MHz). At ff that put the settling run's start about one LSB nearer lock than the model's, and the frequency step missed by 179% (transistors 250 ns, model 697 ns). The stand-in now integrates its phase in cycles from the frequency, which trap does exactly (720.8655 MHz against the law's 720.864 MHz), and parks the phase 30 degrees before a rising edge while stopped as before. The first 30 cycles of the two runs then agree within 40 ps at ff, but the frequency step still missed by 35.4% (transistors 805 ns, model 520 ns) and the phase step gave no figure, because the settling run's average never left the window after the step (mean peak 126 ps against the model's 396 ps) (development run of the loop bench at ff on commit 9fe3dc4's stand-in with the earlier model start).
- The model's table interpolates the fine law between the measured bands 0, 16 and 31, and at ss it put band 2's lock at fine 153.8 where the settling run's fitted DCO had it at 150, so the model started four of its LSBs off lock and the settling run eight. The model now starts as many of its own LSBs off its own lock as the settling run did. At ss the frequency step then agreed within 8.8% (transistors 629 ns, model 684 ns) and the phase step missed by 20.5% (485 ns against 386 ns) (development run of the loop bench at ss on commit 9fe3dc4).

Both rows stay pending. The settling time on a one-period average against a 200 ps window still turns on which side of the window the first overshoot after the step or release lands.
