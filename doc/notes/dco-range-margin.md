# DCO: range margin at ss and -40 C

At ss, 1.71 V and -40 C band 0 reached 833 MHz at fine 255 and only 783 MHz at fine 191, against the 840 MHz aimed for at fine 191. The low end had little room to give, because at ff and 125 C band 31 at fine 64 was already at 371 MHz against 380 MHz. Raising the current alone would have moved both ends together.

The tuning ratio was set by the fixed 2 x 2 um MIM unit on n1 and n2, which made band 0 slow without adding to the band step. Those two units are gone. Their place is taken by wire loads estimated for the planned cell (three stages in a row, each beside its bank, with the DAC and mirrors at one end), which give n1 and n2 8 fF each and n3, whose wire runs back along the row to stage 1, 14 fF. vbp and vbn carry 12 fF each.

With less fixed capacitance the band step in fine LSBs grew, so the fine range was widened to keep the fine span. The fixed part went from 470 to 430 units against the DAC's 255. The unit current went from 125 nA to 132 nA (152 units in the reference diode instead of 160), which scales every ring current by the same factor and so leaves the fine span in band steps as it was.

| Corner and temperature | Band 0, fine 191 (MHz) | Band 31, fine 64 (MHz) | Fine span | Fine LSB, band 31 |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, before | 783 | 179 | 3.70 | 0.126% |
| ss, 1.71 V, -40 C, after | 890 | 194 | 3.75 | 0.134% |
| ff, 1.89 V, 125 C, before | 1382 | 371 | 4.76 | 0.131% |
| ff, 1.89 V, 125 C, after | 1434 | 368 | 4.91 | 0.142% |

These are schematic figures with the bias block, before any layout. An extracted ring runs slower than its schematic where the wire estimates are short, which would eat into the 6% left at the top.
