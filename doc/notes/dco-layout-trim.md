# DCO layout: trim of the extracted cell

The schematic of 5b5ca8e was sized on the previous extracted cell. Drawn as it stood (ccfa164), the cell reached 415 MHz at band 31, fine 0 at ff and 125 C, against at most 400 MHz, and its fine span at ss and 125 C fell to 2.73 band steps at band 1, against at least 3. Its carries into bands 2 and 8 were up to 25% longer than the steps beside them. Four sizes were trimmed on the extracted cell, each in spice/dco.spice and layout/dco.tcl together.

| Commit | Change | Figures on the extracted cell |
|---|---|---|
| 059fd10 | every bank unit side 5% smaller (2.27 to 2.62 um) | least fine span at ss and 125 C from 2.73 to 2.91 band steps |
| 427e3c1 | xmp_sum from 6 to 7 fingers | band 31, fine 0 at ff and 125 C 390 MHz, band 0, fine 255 at ss and -40 C 835 MHz, least fine span at ss and 125 C 3.08 band steps |
| 003d88a | bit 4 at 2.24 um, bit 3 at 2.21 um, bit 1 at 2.22 um | carries into bands 2, 8 and 16 within 5% of their neighbours at ss and 125 C |
| 3d4ceea | xmp_share0 from 1.065 to 1.03 um | largest step ratio at ff and 125 C, a bit 0 step at the top, from 1.20 to 1.14 |
| 987ac33 | bit 0 at 2.55 um | largest step ratio at ss and -40 C from 1.21 to 1.13 |

The sweep behind each figure measured fine code 128 in every band and fine codes 0 to 255 in bands 0, 1, 3, 8, 16, 24 and 28 to 31, with the bias block's schematic. The figures of the first two rows come from the extracted netlist of ccfa164 with the new sizes written into it, and the others from the extracted cell of each commit. A step's ratio is the step against the mean of its neighbours.

The sizes act on the range as follows. xmp_sum sets every current at once, so it moves both ends of the range by the same ratio, and one finger moves it by about 7%. The bank sides set the steps of the bottom bands most, where the band's capacitance is smallest. The copy's fixed width against its shares sets the steps of the top bands, where the shares' current is smallest, and a wider fixed part also lifts band 31. The fixed units set the fine LSB and, with it, the fine span in every band.

Two figures could not both be met. Band 31 at ff and 125 C (399 MHz) and band 0 at ss and -40 C (838 MHz) leave no room for the 385 and 830 MHz aimed at, because a change of xmp_sum moves both ends together. The fine LSB reaches 0.076% in bands 28 to 31 at ff and -40 C, where 400 MHz lies, and more fixed units would lower it only with the fine span at ss and 125 C, which is 3.22 band steps at band 30.
