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

## Slow corner

The row dac_monotonic is judged at tt only, because mismatch is drawn there. One run of the DAC bench was made at ss, 1.71 V and 125 C, where the bias leaves the least headroom. It ran the 20 fixed-seed mismatch samples of the row:

`signoff sim signoff/dufsarclock.toml dac --corner ss -j 2 --out build/dac_ss`

at commit c78366d, on the extracted DCO (`make layout`) with the bias block's schematic, in 67 s of CPU. The DAC fails at this corner. Two of the 20 samples fall below 0.25 LSB, and both fail at the 63 to 64 carry.

| Corner | Least step | Samples below 0.25 LSB | Worst samples |
|---|---|---|---|
| ss, 1.71 V, 125 C | 0.121 to 0.918 LSB | 2 of 20 | 7 (0.121 LSB), 1 (0.168 LSB), both at 63 to 64 |

The bench prints the least step only. The bit currents and the headroom below come from an operating-point deck on the same header and netlist as the bench's samples, which steps the fine code and prints the drain current, vds and vdsat of each bit's unit array, cascode and steering switch. It ran at ss with mismatch off, at ss with the header of samples 7 and 1, and at tt with a header written by benches/detector.py. That deck is not kept in the project. The currents are those of each bit's cascode with mismatch off.

| Bit | Units | tt, 1.8 V, 27 C | ss, 1.71 V, 125 C |
|---|---|---|---|
| 7 | 128 | 45.8 uA | 39.8 uA |
| 6 | 64 | 22.9 uA | 19.9 uA |
| 5 | 32 | 11.5 uA | 9.95 uA |
| 4 | 16 | 5.72 uA | 4.97 uA |
| 3 | 8 | 2.86 uA | 2.48 uA |
| 2 | 4 | 1.44 uA | 1.25 uA |
| 1 | 2 | 0.72 uA | 0.63 uA |
| 0 | 1 | 0.36 uA | 0.31 uA |

Bits 7 and 6 carry more than the 34 and 17 uA that their steering switches (0.84 and 0.42 um wide at minimum length) were sized for, and the switches drop 0.19 to 0.33 V. vbp runs from 0.82 V at code 0 to 0.67 V at code 255 at ss, against 0.87 to 0.74 V at tt, and vcas sits at 1.18 to 1.24 V. A steered bit's cascode drain therefore lies well below its gate, and at ss the cascodes of bits 6 and 7 sit up to 94 mV below vdsat with mismatch off. The unit array then holds the current with what is left of its own headroom. At code 64, with bit 6 steered into vbp:

| Case | Switch drop | Cascode vds less vdsat | Unit vds less vdsat | Bit 6 current, code 63 to 64 |
|---|---|---|---|---|
| tt, no mismatch | 190 mV | 161 mV | 74 mV | 0.000 uA |
| ss, no mismatch | 258 mV | -57 mV | 60 mV | -0.002 uA |
| ss, sample 1 | 333 mV | -121 mV | 12 mV | -0.120 uA |
| ss, sample 7 | 327 mV | -155 mV | 27 mV | -0.132 uA |

In samples 1 and 7 the unit array of bit 6 reaches the edge of saturation, and bit 6 loses about 0.13 uA, or 0.4 LSB, as it is steered into vbp. The 63 to 64 carry compares bit 6 with bits 0 to 5 together, so that step falls to 0.12 and 0.17 LSB in those samples.

The DAC is not fixed here, so the failure at ss stands. No device of the netlist changes, because the drawn cell is compared with it by LVS. The row stays at tt, and the ss figure gates nothing. The comments on the steering switches of bits 6 and 7 in spice/dco.spice now give the currents above.
