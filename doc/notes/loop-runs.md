# Loop runs

The runs below are schematic runs of the loop bench on the blocks at commit 57f9513 (sign-off runs, `signoff sim signoff/dufsarclock.toml loop --corner C -j 1`), with the settling run on the behavioural DCO, divider and counter fitted at the corner and run C on transistors. CPU minutes are each ngspice run's own. The model's parameters come from model.blocks.measure at the same corner.

## Sign-off runs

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
