# DCO

The DCO is a three-stage current-starved ring whose third stage is a NAND with run. Each of the three ring nodes carries a 5-bit binary bank of 2 x 2 um cap_mim_m3_1 units, each unit switched to vss by its own nfet, so band 0 is the fastest and band 31 the slowest. The starving current is a fixed part plus an 8-bit binary current DAC, both built of one unit nfet and mirrored from ibias, so a higher fine code is faster. out is a copy of the NAND's output through three inverters.

## Circuit

### Current reference and fine DAC

ibias enters a diode of 160 units (nfet 0.5/2 um), so each unit carries 125 nA at 20 uA. The fixed part has 470 units and the DAC bits have 1 to 128 units. Every unit array sits under a cascode whose gate is vcas (1.01 to 1.11 V over the corners), made by a separate 2.5 uA branch from ibias. The bit cascodes are sized for 8 units a minimum width, and the fixed part's cascode for the same current density, so the fixed and DAC units all see one drain voltage.

A fine bit that is high steers its current into vbp, the drain of the pfet diode mp_sum. A bit that is low dumps it into a second pfet diode (xmp_dump). Each bit's two phases come from two local inverters, and a dummy nfet on vbp, driven by the opposite phase, cancels the steering switch's gate charge. The current into mp_sum runs from 59 uA at fine 0 to 91 uA at fine 255.

mp_copy passes half of that current to the nfet diode mn_copy, which sets vbn. The ring's sources are 10 times mp_sum and its sinks 20 times mn_copy, so each stage pulls up and down with 0.59 to 0.91 mA.

### Ring

| Device | Size (W/L, um) | Role |
|---|---|---|
| mp_src1 to 3 | 25/0.5, pfet_01v8_lvt | current source, gate on vbp |
| mp_core1 to 3 | 30/0.15, pfet_01v8 | pull-up switch |
| mn_core1, mn_core2 | 20/0.15, nfet_01v8 | pull-down switch |
| mn_core3, mn_run | 40/0.15 each, in series | NAND pull-down, n2 above run |
| mp_run | 0.42/0.15 | holds n3 high while stopped |
| mn_sink1 to 3 | 36/0.5, nfet_01v8 | current sink, gate on vbn |
| bank units | 2 x 2 um MIM and nfet 0.84/0.15 | 1, 2, 4, 8 and 16 units on each node |
| fixed load | one 2 x 2 um MIM on n1 and n2 | sets the band step against the fine span |

The core switches are at minimum length so that the sources and sinks, not the switches, set the delay (see dco-tuning-law.md). The core pfet is a regular-threshold device, which narrows the input range over which both switches conduct. The sources and sinks are at 0.5 um for flicker noise. Each ring node has an 8 fF wire estimate and vbp and vbn have 5 fF each. The MIM top plate is on the ring node and the bottom plate on the switch.

### Output buffer

out is n3 inverted three times (0.84/0.42, 1.68/0.84 and 4/2 um pfet/nfet widths at 0.15 um). It drives the divider, counter and buffer inputs, about 30 fF with wire.

## Stop state

While run is low the NAND holds n3 high, so n1 is low and n2 is high, and no stage carries current. out is low. When run rises, n3 falls first, so the first edge of out is a rising edge.

| run | n1 | n2 | n3 | out |
|---|---|---|---|---|
| low | 0 | 1 | 1 | 0 |
| rises | rises second | falls third | falls first | rises first |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| run | input | high runs, low stops in the state above |
| ibias | input | 20 uA sourced into the diode, 0.52 to 0.67 V over the corners |
| band4 to band0 | input | band, MSB first, 0 fastest |
| fine7 to fine0 | input | fine code, MSB first, higher is faster |
| out | output | full swing, low while stopped |

## Results

All figures are schematic simulations with the bias block unless stated. The typical table and doc/figures/dco_tuning.png come from `python3 benches/dco.py --plot`, the corner figures from the same bench run by the sign-off tool. The temperature coefficient, restart and carry figures come from development decks built on the bench's deck, with the same sources and loads, which are not kept in the project.

Frequency in MHz at tt, 1.8 V and 27 C:

| Band | fine 0 | fine 64 | fine 128 | fine 191 | fine 255 |
|---|---|---|---|---|---|
| 0 | 858 | 940 | 1017 | 1088 | 1156 |
| 1 | 794 | 871 | 943 | 1010 | 1075 |
| 4 | 647 | 712 | 773 | 831 | 885 |
| 8 | 519 | 573 | 623 | 670 | 715 |
| 16 | 372 | 411 | 448 | 482 | 516 |
| 24 | 290 | 321 | 350 | 377 | 404 |
| 31 | 244 | 269 | 294 | 317 | 339 |

| Figure, tt 27 C | Value |
|---|---|
| Fine LSB at fine 128 | 0.114% (band 0) to 0.127% (band 31) |
| 800 MHz | band 3 at fine 105, or band 4 at fine 157 |
| Fine LSB at 800 MHz | 0.119 to 0.120% |
| DCO supply current at 800 MHz | 829 uA (1.49 mW) at band 3, 868 uA (1.56 mW) at band 4 |
| Least fine span, band 0 | 4.04 band steps |
| Least overlap of adjacent bands | 89 MHz |

The band step in fine LSBs, from band b to band b + 1 at fine 128, with the LSB taken as the mean of both bands' slopes between fine 96 and 160:

| b | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| step | 65.2 | 59.9 | 55.6 | 51.8 | 48.4 | 45.6 | 43.0 | 40.7 | 38.6 | 36.9 | 35.1 | 33.4 | 32.3 | 30.6 | 29.7 | 28.5 |

| b | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 | 25 | 26 | 27 | 28 | 29 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| step | 27.5 | 26.6 | 25.7 | 24.6 | 24.1 | 23.2 | 22.6 | 22.0 | 21.3 | 20.8 | 20.2 | 19.6 | 19.3 | 18.7 | 18.3 |

The sign-off bench (96 codes, both temperature ends at each corner) gave the four figures below. The last two columns are the reach at the edges of the middle half, interpolated from fine 0, 128 and 255 of the same runs, and are aimed at no less than 840 MHz and no more than 380 MHz.

| Corner | fmin_mhz | fmax_mhz | overlap_min_mhz | fine_span_steps | band 0, fine 191 | band 31, fine 64 |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 224 | 1066 | 85.1 | 4.19 | 1000 | 248 |
| tt, 1.8 V, 125 C | 256 | 1214 | 91.0 | 3.98 | not extracted | not extracted |
| ss, 1.71 V, -40 C | 162 | 833 | 58.7 | 3.70 | 783 | 179 |
| ss, 1.71 V, 125 C | 195 | 991 | 63.2 | 3.33 | 940 | 214 |
| ff, 1.89 V, -40 C | 309 | 1360 | 123.2 | 4.83 | 1273 | 343 |
| ff, 1.89 V, 125 C | 334 | 1471 | 128.5 | 4.76 | 1382 | 371 |

The fine LSB at fine 128 stays between 0.104% (ss, 125 C, band 0) and 0.136% (ff, -40 C, band 31). The DCO supply current at band 0 and fine 128 is 0.62 mA at ss and -40 C and 1.25 mA at ff and 125 C.

After run rises, out rises first, 470 ps later at band 0, 500 ps at band 4 and 690 ps at band 31 (tt, 27 C, fine 128, from the 50% point of run).

Temperature coefficient at fixed codes, tt, with an ideal 20 uA in place of the bias block:

| Code | -40 C | 27 C | 125 C | -40 to 27 C | 27 to 125 C |
|---|---|---|---|---|---|
| band 0, fine 191 | 1009 MHz | 1087 MHz | 1153 MHz | 0.106%/C | 0.062%/C |
| band 16, fine 128 | 417 MHz | 447 MHz | 474 MHz | 0.102%/C | 0.060%/C |
| band 31, fine 64 | 251 MHz | 269 MHz | 285 MHz | 0.102%/C | 0.061%/C |

The bias block's current is flat within 1.5% over temperature, so the DCO's own coefficient (about 0.086% per degree from -40 to 125 C) is what the loop sees.

Restart and code changes, tt 27 C: after run rises the ring runs fast for about 10 cycles and is 170 ps ahead at band 0 after 8 cycles, 80 ps after 64 cycles. A fine-code carry near 800 MHz lengthens one period by at most 7 ps (see dco-dac-glitch.md).

## Limits

- At low bands most bank units are off and their bottom plates float on the switch's junction and leakage. After a restart these plates settle over many cycles, so between about 10 and 40 cycles after a restart the ring runs up to 0.2% slow at band 0 and less at higher bands. The bench measures cycles 4 to 23.
- The DCO slows by about 7% from 27 C to -40 C at fixed codes, so at ss and -40 C band 0 reaches only 783 MHz at fine 191, short of the 840 MHz aimed for, although fmax_mhz (833 MHz) meets its row. A bias current falling by about 0.1% per degree would roughly flatten the DCO over temperature and recover that margin. This estimate comes from the coefficient above and was not simulated.
- Mismatch of the unit arrays was not simulated.
- The bank switches, the DAC's switching and the wire estimates are schematic values. An extracted ring typically runs slower than its schematic.
