# Loop model: longer limit cycle with the retiming latency

Seen: once the plant applied band and fine at the retiming edge, three tests failed on the design parameters. The chosen filter's limit cycle swung 20 codes over 24.9 cycles (the test allowed 18 and 24), two adjacent taps gave a 2.6 MHz corner where the filter study had found them over 5 MHz, and the loop bench's model run found too few sign changes between the lock flag and the phase step to give a limit-cycle period, because the arm edge came 64 cycles after the release and the model's limit cycle in preset tracking was 40 cycles.

Cause: the code now reaches the DCO 0.475 of a period later than before, so the loop's latency is 1.475 periods instead of one, and a bang-bang loop's limit cycle grows with its latency. The filter taps were chosen on a loop without it.

Fix: runs B and A of the loop bench are 96 cycles each. The two filter-study tests stay in as listed misses (strict xfail) until the taps are chosen again on the loop with the retiming latency. The plant's code change was checked against the old behaviour by setting the delay to zero, which passed every model and loop-bench test. The cell was then taken out of the loop (see the next note, on the model rows), the plant's delay set back to zero, runs B and A returned to 64 cycles, and both tests pass again without their marks.
