# Loop filter on the drawn finer DCO

The reset filter is now 2 s(n) + s(n-4): taps 0x11 with the bit of the new weight register (address 0x9) set, so that s(n) counts two LSBs. The integral step stays one LSB a reference cycle. The model bench on the RTL of 50d4c9c (`python3 benches/model.py --parameters FILE`, parameters of the model bench of the CI check run of 66a705c, extracted DCO of 987ac33) gives:

| Figure | tt | ss | ff | s(n) + s(n-1) + s(n-4), model bench on a5a4416 (tt, ss, ff) |
|---|---|---|---|---|
| Tracking bandwidth, peaking | 4.44 MHz, 20.9 dB | 4.42 MHz, 20.7 dB | 4.35 MHz, 19.9 dB | 4.15, 4.10, 4.15 MHz, about 21 dB |
| Random jitter, injected | 18.06 ps | 15.43 ps | 17.73 ps | 20.1, 21.3, 23.6 ps |
| Random jitter, linearised | 13.01 ps | 12.08 ps | 14.08 ps | 14.2, 12.9, 16.0 ps |
| Noiseless limit cycle, pp | 512 ps | 409 ps | 496 ps | 570, 568, 697 ps |
| Cold lock, relock | 126, 60 | 124, 60 | no lock at N 8 and 125 C, 60 | |
| Ramp, peak phase error | 0.68 ns, no slip or drop | 0.60 ns, no slip or drop | refused (no band at 400 MHz) | |

The ff failures are the DCO's range and restart residual and were there with the filter before. The logic bench, `make rtl-test` and `make cosim-demo` pass.

What was tried. Every weight vector with each of the five taps weighing 0 to 4 LSBs was screened at tt on bandwidth, peaking, linearised jitter and the noiseless limit cycle (3,124 filters), the 113 near the rows at ss and ff as well, and 16 filters were run with injected noise. A later code (the plant's code delay, 5 and 10 ns) was tried on 178 of them at tt. The section "Filter on the drawn finer DCO" of the loop model document holds the tables.

Why this filter. Eleven filters meet the 4.75 MHz bandwidth and the 700 ps limit cycle at every corner. The best of them on injected jitter, 4 s(n) + 3 s(n-4) (16.0 ps worst) and 3 s(n) + 2 s(n-4) (17.0 ps), fail the logic bench's restart_bias case. They learn the restart bias at the lock flag 3 and 4 LSBs against 5.8 (1.5 allowed), because their integral has not finished its walk from the SAR code when the flag rises. Of the rest, 2 s(n) + s(n-4) has the least injected jitter, and it meets every other row that the filter can change.

Register. The weight register is one bit, the smallest field that the chosen filter needs. A field of two bits a tap (weights 1 to 4 on every tap) was built and tested first and reproduced the model's emulated weights code for code. It would let 4 s(n) + 3 s(n-4) be written later, once the restart bias is learned after the integral has settled.

## Random jitter, three attempts

The row is 15 ps (12 ps stretch). Figures are the worst of the three temperatures, mean of seeds 1, 2 and 3.

| Attempt | Best filter | tt | ss | ff | What stops it |
|---|---|---|---|---|---|
| 1. Taps of the gain register at one LSB each | s(n) + s(n-1) + s(n-2) + s(n-4) (2^20 cycles) | 19.2 ps | 18.1 ps | 22.5 ps | peaking 18.7 dB at 4.52 MHz |
| 2. Tap weights of 1 to 4 LSBs | 4 s(n) + 3 s(n-4) (2^21 cycles) | 16.0 ps | 13.1 ps | 11.8 ps | tt at -40 C, and the restart bias learned 3 LSBs short |
| 2, chosen | 2 s(n) + s(n-4) (model bench) | 18.06 ps | 15.43 ps | 17.73 ps | |
| 3. A code 5 ns later (study only) | 4 s(n) + s(n-3) + 2 s(n-4) (tt, 2^20 cycles) | 16.7 ps | | | the slower limit cycle peaks more |

Analysis. The DCO's own noise through an ideal loop of 4.75 MHz gives only 1.9, 1.8 and 2.0 ps (brick-wall high pass) or 2.9, 2.7 and 3.3 ps (first-order high pass) at tt, ss and ff. The excess comes from the relay. Linearised at its own limit cycle it sits at 0.886 of its oscillation condition for any filter, so the error transfer peaks by at least 13 dB near the limit-cycle frequency, and noise there also moves the limit cycle. Every filter that meets the bandwidth row keeps 17.9 to 21.4 dB of peaking. The only filters with 13 to 16 dB are plain proportional paths at 8 to 11 MHz, which give about 10 ps (3 s(n) and 4 s(n) with the code 5 ns later, 8 to 9 MHz). Within the bandwidth row and the specified integral step no filter of these taps reaches 15 ps at every corner, so the row is out of reach for the filter alone.
