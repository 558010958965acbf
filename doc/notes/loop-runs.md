# Loop runs

The runs below are schematic runs of the loop bench on the blocks at commit 57f9513 (sign-off runs, `signoff sim signoff/dufsarclock.toml loop --corner C -j 1`), with the settling run on the behavioural DCO, divider and counter fitted at the corner and run C on transistors. CPU minutes are each ngspice run's own. The model's parameters come from model.blocks.measure at the same corner.

## Runs with run C over a whole limit cycle

Run B alone, then runs A and C from its end state (sign-off runs of the loop bench, `signoff sim signoff/dufsarclock.toml loop --corner C -j 1`, extracted DCO; runs B and A on the behavioural DCO, divider, counter and retiming flops, run C on transistors). The tt and ff columns are runs on commit 35548ab, with the four-step plan and the restarted model, made side by side on an otherwise quiet machine. The ss column is a run on commit 4c454d4, before the step plan was merged, so it has no phase-step figure and its frequency-step figure is the older window measure.

| Figure | tt (35548ab) | ff (35548ab) | ss (4c454d4) |
|---|---|---|---|
| preset band, fine (runs A and C, from run B) | 5, 121 | 10, 121 | |
| locked | 1 | 1 | 1 |
| limit-cycle period, cycles (B) | 18 | 19 | 19 |
| frequency error, LSB, and slips (B) | -0.006, 0 | 0.001, 0 | -0.012, 0 |
| run C, cycles after the release and window | 27, 18 | 28, 19 | 28, 19 |
| run C, count, slips, phase error pp in the window | 128, 0, 1019 ps | 128, 0 | 128, 0 |
| period jitter, ps (C) | 26.8 | 27.0 | 20.6 |
| power with output buffer, mW (C) | 5.39 | 6.45 | 4.59 |
| pull-in from 8 LSBs off, ns (B, model) | 328.7, 328.4 | 306.0, 305.4 | |
| mean recovery of the four steps, ns (A, model) | 56.26, 56.21 | 62.46, 62.31 | |
| settle_error_frequency_pct, settle_error_phase_pct | 0.08, 0.09 | 0.21, 0.24 | 35.0 (window measure), none |
| CPU minutes: DCO, model parameters, B, A, C | 0.35, 1.19, 5.46, 9.63, 8.67 | 0.37, 1.21, 5.60, 9.82, 9.55 | 0.35, 1.16, 5.48, 4.57, 8.73 |
| CPU and wall minutes of the bench | 25.3, 15.7 | 26.6, 16.1 | 20.3, 14.7 |

Run A's four steps (arm plus 256 edges) cost it about 5 CPU minutes more than the one step before, and run C runs in parallel with it, so run A and run C end together. The model's DCO now comes from the settling runs' fitted law, which leaves 1.2 CPU minutes of block measurement where the DCO table took 6 to 8.

## Sign-off runs on the schematic blocks of 57f9513

| Figure | tt | ss | ff |
|---|---|---|---|
| preset band, fine | 4, 109 | 2, 128 | 8, 127 |
| locked | 1 | 1 | 1 |
| lock flag after release, cycles (B) | 19.0 | 20.0 | 18.0 |
| limit-cycle period, cycles (B, model) | 24, 18 | 20, 21 | 18, 18 |
| settling from 8 LSBs off, ns (B, model) | 257.5, 254.8 | 569.9, 512.8 | 254.6, 200.3 |
| settling after the 500 ps step, ns (A, model) | 462.4, 134.6 | 430.2, 0 | 1015.9, 147.4 |
| settle_error_frequency_pct | 1.07 | 10.0 | 21.3 |
| settle_error_phase_pct | 70.9 | 100 | 85.5 |
| restart residual, ps (B) | -427 | -734 | -226 |
| period jitter, ps (C) | 21.9 | 17.6 | 16.6 |
| power with output buffer, mW (C) | 2.75 | 2.43 | 3.17 |
| count of the first window (C) | 127 | 127 | 127 |
| sign errors, signs judged (C) | 0, 11 | 0, 12 | 0, 13 |
| DCO period per fine LSB, fs (C) | -1701 | -1149 | -1686 |
| CPU minutes: DCO, settling, run C, model parameters | 0.65, 9.75, 10.94, 17.6 | 0.64, 8.07, 7.60, 14.2 | 0.67, 9.51, 9.92, 16.7 |
| accepted points: settling, run C | 206,795, 53,498 | 204,353, 53,212 | 210,229, 54,051 |

## Whole transistor loop at tt

The settling run on transistors alone (`make loop-tt` does the same with run C beside it) was made once, on the blocks of the working tree at 23:09 UTC, before the DCO of b17297d and the counter, divider and top-level cuts of that evening were all in. It locked 25 cycles after the release, with the step 67 cycles after it, a limit cycle of 28 cycles and a restart residual of -234 ps. It settled 630 ns after the release, and the 500 ps step moved the averaged phase error by 190 ps, inside the window, so its settling time after the step was 0. It took 57.7 CPU minutes for 193,156 accepted points (about 18 ms a point), which is over the 30 CPU minutes a corner for which the specification allows the whole transistor run in CI. doc/figures/lock_transient.png shows it.
