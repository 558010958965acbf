# Loop bench: phase-step agreement missed

Seen: in the sign-off run at tt the model settled 135 ns after the 500 ps step and the settling run 462 ns after it, 71% apart, while the two agreed within 1.1% from eight LSBs off (255 and 258 ns). An earlier run on the same blocks, before the top level's fb route changed, gave 676 against 464 ns. At ss the model gave 0 ns against 430 ns (100%), and at ff 147 ns against 1016 ns (85%). From eight LSBs off they agreed within 10% at ss and missed by 21% at ff (200 against 255 ns). In the whole transistor run at tt the step gave no settling time at all (0 ns).

Cause: with the loop's limit cycle of about 800 ps peak to peak, the phase error averaged over one limit-cycle period moves by only 170 to 270 ps after a 500 ps step (255 ps in the settling run and 270 ps in the model at tt, 269 and 182 ps at ss, 190 ps on transistors). The 200 ps window lies at the top of that excursion, so whether and when the average last leaves it turns on a few tens of picoseconds, and on the limit-cycle mode that each side sits in (24 cycles in the settling run, 18 in the model). Moving the model's lock point onto the settling run's mean code changed its answer from 135 ns to 0 ns. At ff the excursion passes the window on both sides (571 ps in the settling run, 349 ps in the model) and the times still differ sevenfold, so the window is not the whole cause there, and the two respond to the step differently.

The measure is ill-conditioned for this row at the 200 ps window and one-period average, and a window well inside the step's excursion needs an average that leaves less of the limit cycle in it.

Later attempts, on the extracted DCO with the falling-current bias core:

- The behavioural DCO of the settling run was a quadrature pair, which trap integration runs about 0.1% slow at 50 steps a cycle (0.108% in a check deck at 720 MHz). At ff that put the settling run's start about one LSB nearer lock than the model's, and the frequency step missed by 179% (transistors 250 ns, model 697 ns). The stand-in now integrates its phase in cycles from the frequency, which trap does exactly (720.8655 MHz against the law's 720.864 MHz), and parks the phase 30 degrees before a rising edge while stopped as before. The first 30 cycles of the two runs then agree within 40 ps at ff, but the frequency step still missed by 35.4% (transistors 805 ns, model 520 ns) and the phase step gave no figure, because the settling run's average never left the window after the step (mean peak 126 ps against the model's 396 ps) (development run of the loop bench at ff on commit 9fe3dc4's stand-in with the earlier model start).
- The model's table interpolates the fine law between the measured bands 0, 16 and 31, and at ss it put band 2's lock at fine 153.8 where the settling run's fitted DCO had it at 150, so the model started four of its LSBs off lock and the settling run eight. The model now starts as many of its own LSBs off its own lock as the settling run did. At ss the frequency step then agreed within 8.8% (transistors 629 ns, model 684 ns) and the phase step missed by 20.5% (485 ns against 386 ns) (development run of the loop bench at ss on commit 9fe3dc4).

The settling time on a one-period average against a 200 ps window still turned on which side of the window the first overshoot after the step or release landed.

Measures tried in the model: each measure was taken on a model run and again with the DCO law moved by 0.3 fine LSB either way, on the extracted DCO's measured parameters at tt, ss and ff (model bench at commit c78366d, copied into tests/cases/settling_*.json), at the measured fine LSB and at 0.075%. `python3 -m model.settling_study` prints every figure, and the loop model manual (section Agreement with the transistors) holds the table. These are model figures. No transistor run was made for them.

- The one-period average against 200 ps after one step at the turn moved by 45 to 124%, or went from a figure to 0 (ff). From the start it moved by 100 to 105% or went from 0, and against 400 ps it never left the window at most corners.
- Eight steps by the rule (places 0, 5, 10 and 15 cycles after the turn, each way), on their mean error turned so that every step starts positive, moved by 6.6 to 16.2% on its first return through zero and by 6.3 to 17.7% on an exponential fitted over one limit-cycle period.
- Four steps by the rule (places 5, 0, 10 and 15), the mean of each step's recovery through the limit cycle's centre, moved by 6.3 to 43.6%.
- The same four steps with the model restarted at each step from the run's codes and phase error moved by 0.1 to 2.0%, and eight restarted steps by 0.2 to 0.6%. A one-period average against 200 ps on the restarted model moved by up to 51% or was still outside the window at the next step.
- The pull-in from eight LSBs above lock, the time until the phase error comes back through zero after leaving 200 ps, moved by 3.5 to 4.2% without any restart, and by 3.3 to 3.5% with the model restarted where the error first leaves 200 ps.
- With the places in the order 0, 5, 10 and 15 the restarted recovery moved by 0.8% at most for the law shifts but by only 6.2 to 11.2% for a fine LSB 20% off in the restarted model. In the order 5, 0, 10 and 15 it moves by 14.9 to 31.1%, while the pull-in moves by 1.3 to 2.9%, because the start and the integral's walk back are counted in LSBs.
- In a settling run of the bench on behavioural blocks outside the sign-off tool at tt (`python3 benches/loop.py --behavioural all --runs settling --model none --part-cycles 240`, places 5, 0, 10 and 15 as in commit 49a849d, 3.9 CPU minutes), the model run on its own on the behavioural DCO's law pulled in in 331.8 ns against the run's 414.5 ns, because the second feedback edge after the release fell 18 ps early and the two detectors took its sign opposite ways. Restarted at the pull-off it gave 413.3 ns, and restarted at the four steps a mean recovery of 42.3 ns against the run's 42.3 ns (67.0 against 67.4 ns with the places 0, 5, 10 and 15, deck of commit 5a175d1).

Cause of the spread: a 500 ps step is no larger than the limit cycle, so what a step does turns on the state of the limit cycle when it comes. Two runs that start alike but lock 0.3 LSB apart reach every step in different states, and a few places do not average that out. The start eight LSBs off lock is larger than the limit cycle, and its first return through zero comes before the limit cycle takes over, but a sign taken near zero in the first edges after the release can go either way.

Fix: the settling run takes four steps (+500, -500, +500 and -500 ps) at 5, 0, 10 and 15 cycles after a late-to-early turn of the sign, and the model is restarted at each of them from the settling run's state. Its controller replays the run's retimed signs up to the edge before the step and must then hold the run's fine code, and its DCO phase is set from the run's phase error there. agreement_phase_step compares the mean recovery of the four steps. agreement_frequency_step compares the pull-in, with the model restarted the same way at the first edge outside 200 ps, so that both sides share the signs of the first edges after the release. Both measures are tested on known answers and for conditioning in tests/test_settling.py, and the steps without the restart stay in as a listed miss. No sign-off run of the loop bench has been made with them yet.
