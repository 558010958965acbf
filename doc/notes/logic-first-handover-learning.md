# Logic bench: first handover's learned step 0.02 LSB over its limit

Seen: once the handover table was generated again on the drawn DCO with the falling-current bias core, the logic bench's case first_handover failed its long half: the step learned at the first handover from band 2 to band 3 was 1.02 LSB off the plant's 76.0 LSB (1.45 times the plan's step) against a limit of 1.0 LSB. The other thirteen cases passed, and the short half was 0.38 LSB off (logic bench on commit 2290e97). With the table of commit bd23f30, whose step for band 2 is 40 LSBs instead of 41, the same RTL gave 0.34 LSB and passed (the same bench with that one file changed). The logic bench on commit cb848b3 gave the same 1.02 and 0.38 LSB, and 0.91 LSB for the worst learned step of temperature_ramp.

Cause: the learned scale came from the difference of two sixteen-cycle means of the integral code, one at the handover and one after it had settled, taken where the sign turns the same way so that both means sit at the same phase of the limit cycle. A sixteen-cycle window still leaves part of a limit cycle in each mean (17 to 20 cycles on the plan's plant, about 25 on the drawn DCO), and after a handover the limit cycle is longer and wider for about a hundred cycles. In the long half the integral swung from 132 to 154 over a 40-cycle period after the recovery, then over 27 cycles, and only then over about 20. The second mean was taken 70 edges after the handover and covered the falling 16 cycles of the 40-cycle period, about 0.5 LSB below the means over whole periods after it, and the first came out 0.36 LSB above the mean of the whole period before it, so the step was 1.09 LSB short before the scale was rounded. A table entry one LSB longer moves the loop's trajectory and so the windows, and the estimate then lands just outside the limit. The divider rounds, so the error is not a truncation.

Fix: both means are taken over whole periods of the limit cycle (band_handover, commits a50f87c and 3eacacb). Two sign runs in a row make one period whichever way the sign turned, so the controller keeps the sum and length of the integral code over the sign run in progress and the two runs before it. The mean before the handover is the last two whole runs, which normally end on the handover edge. The window after it opens on a sign change once the recovery is over and `settle_cycles` have passed, runs on in the sum of the run in progress, and closes on the sign change that ends an even number of runs once it holds at least 64 cycles. Each mean is divided by its length in the serial divider, which now takes 20 edges and serves both means and the scale. The sums of the period before are taken on the edge after the handover from registers, so bb_late only selects between registered values, as in the rest of the tracking logic.

The choice was made on integral traces recorded from the logic bench's plant around the RTL of cb848b3 and replayed offline: 44 first handovers (N of 8 to 16, band steps 0.7 to 1.6 times the table's, warmed or cooled at 200 and 400 C/ms, plant seeds 1 to 3) and 13 handovers of three 200 C/ms ramps. The sixteen-cycle means were up to 2.30 LSB off the plant's step (0.51 LSB on average, 8 of 57 over 1 LSB). Whole periods with at least 64 cycles after the handover were up to 0.57 LSB off (0.23 LSB on average), and up to 0.41 LSB before the scale is rounded to 1/64. Windows of at least 32 or 48 cycles gave the same worst case. A plain 64-cycle mean at the same point was up to 2.91 LSB off, because the limit cycle has not settled by then.

| Logic bench, tt | first_handover long | first_handover short | temperature_ramp worst | Failures |
|---|---|---|---|---|
| before (cb848b3) | 1.02 LSB | 0.38 LSB | 0.91 LSB | 1 of 14 |
| after (3eacacb) | 0.27 LSB | 0.38 LSB | 0.50 LSB | 0 of 14 |

The figures come from `signoff sim signoff/dufsarclock.toml logic --corner tt`. At the specification's 10 C/ms (`python3 benches/logic.py --case temperature_ramp --ramp 10` on 3eacacb) the ramp's learned steps were within 0.18 LSB, with a peak phase error of 0.95 ns and no slip. What remains is mostly the rounding of the learned scale to 1/64, which on the long half's 41-LSB entry is up to 0.32 LSB. The new scale is written about 170 edges after a handover at the default `settle_cycles` of 48, against about 90 before.

With tests/faults/logic_SLIP.patch applied to a copy of 3eacacb, the logic bench gave 2 failures: temperature_ramp peaked at 7.62 ns, and first_handover slipped 87 and 5 cycles. The patch's hunk moved by 40 lines and was renumbered.

The smoke test's check of the scale learned on the slower handover into band 5 passes as well (1.219 against 1.228, where the sixteen-cycle means gave 1.266), so it is no longer a listed miss. That handover comes at lock after a wake below the window, inside a sign run, and takes the two whole runs before it.

The flow (`python3 flow/flow.py --threads 2`) on 3eacacb met timing with 0.3341 ns of setup slack at the slow corner, 3.589 ns at the fast one, and 0.3369 and 0.1624 ns of hold slack, with no route or antenna violation. It took 43.8 minutes of wall time and 79.5 CPU minutes. The cells grew from 58,415 to 62,760 um2 (6,297 to 6,579 cells) against the flow run on 950fad2. The worst slow-corner path is still the lock detector's restart-bias path, and the new registers keep at least 3.7 ns. The first version, a50f87c, kept the window after the handover in a sum of its own and the runs in 127-cycle sums, and gave 64,456 um2 of cells and 0.4415 ns in the same flow (41.7 minutes of wall time, 74.2 CPU minutes). Sharing the run sum for the window, 63-cycle runs and one rounding adder for both means took the band handover from 16,137 to 14,313 um2 in a Yosys mapping to the typical library, against 9,754 um2 before the change, with the same learned scales in the smoke test and the logic bench.

The model bench was not run on this RTL.
