# Random jitter from injected device noise

Seen: with the measured DCO noise injected into the loop model with the RTL controller, the part of the output phase error linearly driven by the noise is well above the linearised estimate at the cold end. On the extracted DCO's parameters (model bench under signoff sim on commit c78366d), N 16, 2^21 reference cycles after lock and the mean of seeds 1, 2 and 3, it is 26.3 ps at tt and 33.3 ps at ff at -40 C against the linearised 17.6 and 18.6 ps, and 23.1 ps at ss at 125 C against 15.3 ps. At 125 C the figures are 18.4 ps at tt and 23.2 ps at ff, against 17.9 and 19.6 ps linearised, and the in-band totals are 293 and 329 ps, nearly all of it the limit cycle's (289 and 326 ps without noise). The specification's limit is 15 ps.

Cause: the excess lies around the limit cycle's own frequency. At ff and -40 C (seed 1) the band from 2.5 to 3.15 MHz holds 794 ps² of the linearly driven power against 107 ps² in the linearised loop, while every band above 3.2 MHz agrees within the scatter. There the estimated |1 - H|² reaches several hundred, against a linearised peak of about 100 at 2.4 MHz, because noise near the limit-cycle frequency moves the limit cycle itself, and the linearised relay has no such mode. The limit cycle is largest at -40 C (1211 ps pp at tt, 1329 ps at ff), which is where the excess is largest.

Fix: none in the model. The figure does not scale with the noise as a linear loop would. 7 dB less DCO noise gave 16.0 ps at ff and -40 C, not the 14.9 ps of a linear loop, and 5 dB less gave 17.8 ps at tt and -40 C (three seeds each). The DCO's noise must fall by more than 7 dB, or the limit cycle at the cold end must shrink.

Failures met while the estimate was built:

- A single estimate scatters. At 2^21 cycles the three seeds spread by 2 to 4 ps (tt at -40 C: 28.0, 26.9 and 24.0 ps), and eight runs of 2^19 cycles cut from one seed at tt and 125 C gave 15.0 to 30.6 ps. The bench therefore prints every seed and the standard error of their mean, and sums every bin unclipped. Clipping each bin at zero read 2.6 times high on a test signal with a strong residual.
- The figure is not reproducible beyond its scatter. The bench's own run at tt under signoff sim measured the blocks again with DCO frequencies that differ in the eleventh digit, and gave 29.17 ps at -40 C (28.76, 30.31 and 28.46 ps) against 26.30 ps on the stored parameters, with the same linearised figure. Every run therefore prints its seeds, and a run of 2^22 cycles or six seeds would halve the variance for about 85 s more CPU at tt.
- Runs of 2^15 and 2^16 cycles on the design noise gave a negative linearly driven power at one temperature. The bench refuses such a result instead of printing it, and its own test runs a hundred times the design noise.
- The Welch estimate of the 1/f increments reads high in its lowest bins, where the Hann window leaks. The estimate therefore takes the injected density from the generator's own law, and the estimated drive density serves only the transfer.
- The known-answer loop with a linear detector diverged at σ = 150 ps on the extracted DCO's fine LSB, because a detector gain of √(2/π)/σ below the loop's own σ passes its oscillation condition. The test takes σ of 300 and 450 ps, where it gives 19.03 and 15.86 ps against 18.92 and 15.80 ps linearised.
