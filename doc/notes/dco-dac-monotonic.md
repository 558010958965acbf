# DCO: fine DAC not monotonic under mismatch

With mult set on every unit array, a 30-seed mismatch run of the DAC at tt gave the 127 to 128 step a sigma of 1.3 LSB, and the step was negative in 8 of the 30 seeds. Tracking sits near the middle codes, so the loop would cross such a step all the time.

The DAC units were 0.5/2 um nfets at 125 nA, close to weak inversion, and one unit's current spread by about 9% (sigma, 60 units at tt). The 127 to 128 carry compares 128 units with 127 others, so its spread is 16 times a unit's.

The units (the reference diode, the fixed part, the cascode-bias branch and every DAC bit, so that all ratios hold over the corners) are now 0.5/16 um. At the same current a unit then runs at a lower gm/Id over eight times the area, and its spread fell to about 1.6%. The first 20-sample run of the DAC bench still failed in one sample (least step 0.07 LSB at the 183 to 184 carry). There the minimum-size cascodes of bits 0 to 3 had thresholds far enough apart that one bit's units sat at the edge of saturation, and its current fell as vbp fell with the code. The cascodes are now 0.5 um long at the same current density, which cuts their threshold spread by about half.

The DAC bench measures the DCO's supply current with the ring stopped at every code from 63 to 191 and reports the least step over the mean step. The row dac_monotonic requires at least 0.25 LSB in each of 20 fixed-seed samples at tt.

| Design | Least step at tt | Samples |
|---|---|---|
| 0.5/2 um units, cascodes at 0.15 um | -0.48 to 0.67 LSB | 4 |
| 0.5/16 um units, cascodes at 0.15 um | 0.07 to 0.93 LSB | 20 |
| 0.5/16 um units, cascodes at 0.5 um | 0.58 to 0.93 LSB | 20 |

The longer units have a larger drain capacitance near saturation, so a cascode's source node now takes a few nanoseconds to settle when its bit is steered. At band 4 and tt the carry transient was compared with a run at the final code from the start. The worst period change after a carry and the phase gathered over the next 30 cycles were:

| Carry | Before | After |
|---|---|---|
| 127 to 128 | 8.9 ps, 29 ps | 12.1 ps, 36 ps |
| 128 to 127 | 1.8 ps, 2 ps | 6.5 ps, 23 ps |
| 63 to 64 | 8.9 ps, 25 ps | 6.3 ps, 17 ps |
| 64 to 63 | 4.7 ps, -16 ps | 4.6 ps, -14 ps |
