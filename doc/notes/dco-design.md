# DCO

The DCO is a three-stage current-starved ring whose third stage is a NAND with run. The band bits switch cap_mim_m3_1 units onto the three ring nodes, each unit to vss by its own nfet, and also switch off binary shares of the pfet copy that sets the sinks' bias, so band 0 is the fastest and band 31 the slowest. The starving current is a fixed part of 1050 units plus an 8-bit binary current DAC, both built of one unit nfet and mirrored from ibias through a 50 kohm filter, so a higher fine code is faster. out is a copy of the NAND's output through three inverters.

The cell drawn at 987ac33 changed the fixed part, the band law, the filters and the sinks for a fine LSB near 0.06% (see the notes "DCO: a finer fine LSB with even band steps", "DCO noise: random jitter led by the starving bias" and "DCO layout: trim of the extracted cell"). The sections below describe the first cell, and their figures are that cell's schematic; spice/dco.spice carries the present sizes with their reasons, and the datasheet's Output range table the drawn cell's range.

## Circuit

### Current reference and fine DAC

ibias enters a diode of 152 units (nfet 0.5/16 um), so each unit carries 132 nA at 20 uA. The fixed part has 430 units and the DAC bits have 1 to 128 units. The units are long so that one unit's current spreads by only about 1.6% under mismatch, which keeps the 127 to 128 step positive (see dco-dac-monotonic.md). Every unit array sits under a cascode whose gate is vcas (about 1.0 to 1.15 V over the corners), made by a separate 2.6 uA branch from ibias. The cascodes are 0.5 um long and sized for 8 units to 1.4 um, and the fixed part's cascode for the same current density, so the fixed and DAC units all see one drain voltage.

A fine bit that is high steers its current into vbp, the drain of the pfet diode mp_sum. A bit that is low dumps it into a second pfet diode (xmp_dump). The steering switch takes its gate from the fine pin, and one local inverter per bit drives the dump switch and a dummy nfet on vbp, which cancels the steering switch's gate charge. The current into mp_sum runs from about 57 uA at fine 0 to 90 uA at fine 255.

mp_copy passes half of that current to the nfet diode mn_copy, which sets vbn. The ring's sources are 10 times mp_sum and its sinks 20 times mn_copy, so each stage pulls up and down with about 0.57 to 0.90 mA.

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

The core switches are at minimum length so that the sources and sinks, not the switches, set the delay (see dco-tuning-law.md). The core pfet is a regular-threshold device, which narrows the input range over which both switches conduct. The sources and sinks are at 0.5 um for flicker noise. The MIM top plate is on the ring node and the bottom plate on the switch.

The wire loads are estimated for the planned cell, with the three stages in a row about 35 um apart, each beside its bank of 31 units (about 21 um square), and the DAC and mirrors at one end, at about 0.1 fF per um. n1 and n2 each run about 75 um over their bank to the next stage (8 fF). n3 runs over its bank and back along the row to stage 1 and the output buffer, about 140 um (14 fF). vbp and vbn each run about 120 um to the three sources or sinks (12 fF).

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
| 0 | 908 | 1002 | 1090 | 1171 | 1247 |
| 1 | 837 | 925 | 1008 | 1084 | 1156 |
| 4 | 676 | 750 | 820 | 884 | 946 |
| 8 | 538 | 599 | 655 | 708 | 759 |
| 16 | 383 | 426 | 468 | 506 | 543 |
| 24 | 297 | 331 | 364 | 394 | 423 |
| 31 | 249 | 277 | 305 | 330 | 355 |

| Figure, tt 27 C | Value |
|---|---|
| Fine LSB at fine 128 | 0.122% (band 0) to 0.136% (band 31) |
| 800 MHz | band 4 at fine 110, or band 5 at fine 157 |
| Fine LSB at 800 MHz | 0.134% (band 4) and 0.123% (band 5) |
| DCO supply current at 800 MHz | 851 uA (1.53 mW) at band 4, 891 uA (1.60 mW) at band 5 |
| Least fine span, band 0 | 4.12 band steps |
| Least overlap of adjacent bands | 100 MHz |

The band step in fine LSBs, from band b to band b + 1 at fine 128, with the LSB taken as the mean of both bands' slopes between fine 96 and 160, is written into the controller's handover table (rtl/band_steps.svh) by `python3 benches/band_steps.py`, which runs the DCO at tt and 27 C. It falls from 63.9 LSBs at band 0 to 17.2 at band 30.

The sign-off bench (96 codes, both temperature ends at each corner) gave the four figures below. The last two columns are the reach at the edges of the middle half, aimed at no less than 840 MHz and no more than 380 MHz, measured by the same deck at those codes.

| Corner | fmin_mhz | fmax_mhz | overlap_min_mhz | fine_span_steps | band 0, fine 191 | band 31, fine 64 |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 235.1 | 1178 | 97.7 | 4.28 | 1102 | 263 |
| tt, 1.8 V, 125 C | 254.5 | 1285 | 100.0 | 4.06 | 1209 | 284 |
| ss, 1.71 V, -40 C | 174.6 | 948 | 68.5 | 3.75 | 890 | 194 |
| ss, 1.71 V, 125 C | 196.3 | 1066 | 70.0 | 3.36 | 1009 | 217 |
| ff, 1.89 V, -40 C | 316.2 | 1462 | 138.5 | 4.98 | 1365 | 355 |
| ff, 1.89 V, 125 C | 327.9 | 1532 | 140.2 | 4.91 | 1434 | 368 |

The fine LSB at fine 128 stays between 0.110% (ss, 125 C, band 0) and 0.146% (ff, -40 C, band 31). The DCO supply current at band 0 and fine 128 is 0.68 mA at ss and -40 C and 1.25 mA at ff and 125 C.

The bench was also run once at the crossings of the ranges, outside the sign-off configuration. The reach columns come from the same deck at those codes.

| Crossing | fmin_mhz | fmax_mhz | overlap_min_mhz | fine_span_steps | band 0, fine 191 | band 31, fine 64 | Fine LSB, band 31 |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 174.6 | 948 | 68.5 | 3.75 | 890 | 194 | 0.134% |
| ff, 1.71 V, 125 C, low R and C | 334.5 | 1439 | 121.9 | 4.49 | 1361 | 371 | 0.125% |
| ff, 1.89 V, 125 C, high R and C | 180.0 | 1205 | 85.1 | 3.66 | 1116 | 204 | 0.155% |
| ss, 1.71 V, -40 C, low R and C | 298.4 | 1148 | 104.6 | 5.16 | 1086 | 330 | 0.121% |

The fine DAC's least step over codes 64 to 191 (the row dac_monotonic, 20 fixed-seed mismatch samples at tt, ring stopped) is 0.58 to 0.93 LSB.

After run rises, out rises first, 470 ps later at band 0, 500 ps at band 4 and 690 ps at band 31 (tt, 27 C, fine 128, from the 50% point of run).

Frequency at fixed codes over temperature, tt, with the bias block:

| Code | -40 C | 27 C | 125 C | -40 to 27 C | 27 to 125 C |
|---|---|---|---|---|---|
| band 0, fine 191 | 1102 MHz | 1171 MHz | 1209 MHz | 0.088%/C | 0.033%/C |
| band 31, fine 64 | 263 MHz | 277 MHz | 284 MHz | 0.079%/C | 0.024%/C |

Restart and code changes, tt 27 C: after run rises the ring runs fast for about 10 cycles and is 226 ps ahead at band 0 and fine 128 after 8 cycles, 83 ps after 64 cycles, against its own steady period (the previous sizing gave 215 and 69 ps by the same measure). A fine-code carry at band 4 (about 770 MHz) lengthens the periods that follow by at most 12 ps (127 to 128) and 6.5 ps (128 to 127), see dco-dac-monotonic.md.

## Limits

- At low bands most bank units are off and their bottom plates float on the switch's junction and leakage. After a restart these plates settle over many cycles, so between about 10 and 40 cycles after a restart the ring runs up to 0.2% slow at band 0 and less at higher bands. The bench measures cycles 4 to 23.
- The reach margin before layout is 6% at the top (890 MHz at ss and -40 C against 840 MHz) and 3% at the bottom (368 MHz at ff and 125 C against 380 MHz). The wire loads are estimates, and an extracted ring runs slower than its schematic if they are short.
- The fine span at ss and 125 C is 3.36 band steps, above the 3 of the row but short of the 4 aimed for.
- The LSB grows toward low codes, where the total current is smallest. At tt it is about 0.15% of frequency at fine 64 and 0.17% near fine 0, so the 0.15% aimed for holds at fine 128 at every corner but not over the whole middle half. At the crossing of fast devices with high R and C (1.89 V, 125 C) the LSB at fine 128 of band 31 is 0.155%.
- The longer DAC units settle more slowly after a carry, and the 127 to 128 carry lengthens the next periods by up to 12 ps at band 4, against 10 ps allowed for DAC glitches in the period-jitter budget.
- The bank switches, the DAC's switching and the wire estimates are schematic values.
