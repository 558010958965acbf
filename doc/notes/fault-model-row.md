# Model fault: a counter slip caught by the headroom row

The model's circuit fault is a slip in the counter (tests/faults/counter_SLIP.patch). The saturation pull-up of the gate latch, xpxs, has l=1.5 in place of l=0.15. The latch then closes late once the count reaches 511, and at a fast clock the count wraps past 511. The counter still counts correctly at low frequency, and the plant only flags overruns, so every other row of the model bench still computes at every corner and only the counter headroom row moves.

## Seen

With the slip the counter wrapped at 0.8 GHz at ss and tt, where `highest_frequency` of the counter bench made its first check. The measurement would have raised, and the model bench would have crashed instead of reporting a failed row.

## Cause

The bisection started with a check at 0.8 GHz, which is inside the DCO's range. A counter slower than that had no figure at all.

## Fix

The search now starts with a check at 0.2 GHz and takes seven steps of geometric bisection up to 4 GHz, so the answer lies within 2.4% below the true limit. It costs one run more than before (about 15 s at ss).

## Slips tried

Highest correct frequency from the counter bench alone (schematic, corner temperature), against the fastest frequency that the searches present (984.7 MHz at ss).

| Slip | ss, 125 C | tt, 27 C | ff, -40 C |
|---|---|---|---|
| none | 1.606 GHz | 2.281 GHz | 3.021 GHz |
| xnsats (bit 0 into notsat) at l=1.5 | 1.0 to 1.05 GHz | | |
| xps0b (pull-up of s0) at l=1.5 | counts nothing from 0.5 to 1.2 GHz | | |
| xpxs at l=1.5 (kept) | 0.587 GHz | 0.759 GHz | 1.054 GHz |

The slip on xnsats leaves 2 to 7% of headroom at ss, so it is no catch.

## Model bench with the slip

Schematic, `signoff sim` of bench model at each corner, one core a run, 15 to 17 CPU minutes each, once on a patched copy and once on a clean copy of the same commit. Every row computed and the bench exited 0 in all six runs. Every row but the counter headroom read the same with and without the slip.

| Corner | Fastest searched | Counter correct to, with the slip | Counter headroom, with the slip | Without the slip |
|---|---|---|---|---|
| ss | 984.7 MHz | 586.9 MHz | -40.4% (fails) | 63.1% |
| tt | 970.1 MHz | 759.3 MHz | -21.7% (fails) | 135.1% |
| ff | 970.2 MHz | 1053.6 MHz | 8.6% (met) | 211.3% |

On the DCO before its vbn diode was moved to a sink's current, the slip gave -39.4% (ss), -20.4% (tt) and 11.2% (ff).
