# Loop bench: run C's ring faster than the fitted DCO

Seen: in the CI check run of 66a705c (extracted DCO) run C started at run B's mean fine code and then moved 10 to 30 LSBs down (at ss from 131 to 99 to 120), and at ss and ff its phase error left the 1 ns window. At every code it held, run C's ring ran faster than the DCO runs behind run B's fitted law, by a steady 12.6, 19.0 and 14.5 fine LSBs at tt, ss and ff (0.7 to 0.9% of the frequency). The restart residual was not the cause. The -428, -733 and -224 ps that run B prints belong to the behavioural DCO, divider and retiming flops, and run A, which starts from the same code on a DCO that matches its law, kept its phase error within 458, 560 and 295 ps over run C's window. On transistors the residual is much smaller: run C's own first feedback edge, less N of its own first DCO periods, lay 155, -24 and 285 ps from the compared edge.

Cause: the DCO runs that the law is fitted to are made on the DCO bench's deck, which drives the DCO's run pin from a kit inverter (sky130_fd_sc_hd__inv_2). In the loop the detector's restart flop drives it through its own 4/2 um inverter. The run pin is the gate of stage 3's 40 um series nfet, so the ring's swing couples onto it, and the weaker kit inverter lets it swing further. The DCO runs also take 56 time steps a DCO cycle against run C's 200, which reads the ring 0.11% slow. The load on the output and the time the ring has run do not matter. Development runs at ss on the cells of that CI run (extracted DCO, band 3, fine 131, outside the sign-off tool):

| Deck | Run pin over the measured cycles | DCO period |
|---|---|---|
| DCO bench deck, 56 steps a cycle | | 1,250.8 ps |
| DCO bench deck, 200 steps a cycle | 1.58 to 1.88 V | 1,249.4 ps |
| as above, divider, counter and output buffer on the output | | 1,249.4 ps |
| as above, over 500 ns of running | | 1,249.1 to 1,248.0 ps |
| whole top level, static codes through the retiming flops | | 1,240.3 to 1,240.7 ps |
| whole top level, the DCO's run pin from a kit inverter | | 1,248.7 ps |
| DCO bench deck, run pin from the detector, 200 steps a cycle | 1.63 to 1.80 V | 1,241.1 ps |
| run C of the CI run, first cycles at this code | | 1,239.6 ps |

Fix: the loop bench runs the chosen band at fine 128 once more on the DCO bench's deck with the detector driving the run pin and 200 steps a DCO cycle, and scales every DCO point of the search by the ratio, printed as dco_fixture_shift_pct. A shift of 3% or more fails the bench, because it means a wrong operating point rather than the driver. In the runs below the shift is 0.66, 0.72 and 0.94% at tt, ss and ff, and the preset fine code moves from 116, 131 and 129 to 105, 116 and 115. Run C still settles 1 to 4.5 LSBs below run B's code, the part of the difference that the detector alone does not account for. The extra run costs about 7 CPU seconds, so run B is five cycles shorter (187 cycles), which still leaves over 100 cycles after settling (158, 147 and 168 at tt, ss and ff in the runs below).

The loop bench then locked at every corner (`signoff sim signoff/dufsarclock.toml loop --corner C` on the commits named, extracted DCO, runs B and A on the behavioural DCO, divider, counter and retiming flops, run C on transistors, development runs on a machine shared with other work):

| Figure | tt | ss | ff |
|---|---|---|---|
| commit | 5e4aa4f | 76459fa | 5e4aa4f |
| dco_fixture_shift_pct | 0.663 | 0.716 | 0.936 |
| preset fine, run C's fine (band) | 105, 106 (8) | 116, 117 (3) | 115, 115 (14) |
| run C's mean fine code over its window | 101.9 | 112.5 | 113.7 |
| run C's first phase error | 136 ps | -50 ps | 291 ps |
| run C's phase error over the window, pp and largest | 299 and 168 ps | 304 and 176 ps | 720 and 364 ps |
| locked | 1 | 1 | 1 |
| period jitter, power | 12.6 ps, 4.97 mW | 10.9 ps, 4.31 mW | 14.6 ps, 5.59 mW |
| CPU minutes: DCO runs, run B, run A, run C, bench | 0.56, 5.99, 11.45, 14.42, 33.77 | 0.57, 5.67, 10.29, 11.03, 28.96 | 0.66, 6.40, 21.15, 16.25, 45.88 |
| wall minutes of the bench | 21.5 | 17.4 | 29.1 |

At ff run A stopped once with "Timestep too small" at 6.439 of its 6.611 µs, at a toggle of the behavioural counter, with the currents of the behavioural buffer's source and of the counter's output bridge alternating in sign from one time step to the next. The cause was not isolated. The bench now makes such a run once more with one step more a DCO cycle, and counts both attempts, so ff's run A shows 21.15 CPU minutes. Run C at ff took 16.25 CPU minutes over 21.7 of wall time because other work shared the cores. Against the CI check run of 66a705c the accepted time points fell at every corner (run B 262,684, 258,759 and 266,058 against 269,674, 265,637 and 273,364, run C 102,065, 101,476 and 103,190 against 105,299, 107,901 and 103,193) and run A's stayed within 1%, so the CPU minutes differ from that run's by the machine's load and ff's second attempt.

The model bench's DCO table drives the run pin from a kit inverter as well, so its DCO runs about 0.7% slow against the loop's ring.
