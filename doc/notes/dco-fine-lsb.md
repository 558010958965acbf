# DCO: a finer fine LSB with even band steps

Seen: on the cell drawn at 18e9e95 the fine LSB at the lock points of N 8 to 16 was 0.125 to 0.146% at tt (dco bench on 9fd28cd), so one LSB moved 25 to 29 ps of phase a reference cycle and the loop's limit cycle swung about 1 ns (third design review, E1). The row asks for 0.075% at most at every lock point, while the fine span must still cover three band steps in every band.

Cause: the LSB is a unit's share of the starving current, and 430 fixed units against the DAC's 255 put the total at 558 units at mid code. Halving the LSB halves the fine span in percent, and the binary MIM bank's steps follow 1/C, so the top bands' steps (6 to 6.8% on the extracted cell) were about twice the mean. Halving the LSB on that bank left 2.5 to 2.8 band steps of fine span at band 0.

Fix: three changes together.

- The fixed part has 1050 units, so the LSB at mid code is about 0.06% at tt and the LSB varies less over the middle of the fine range.
- Each band bit switches off a binary share of the pfet copy that sets vbn, so the sinks' current falls with the band. A current that falls linearly with the band gives steps that grow toward the slow bands, and the bank's 1/C steps shrink there, so their sum stays near 4% in every band.
- The bank's 31 units are spread over the three nodes, a third of each bit on each node, at 2.4 um. A unit of about 1.3 um on every node would have been right, but 2 um is the least cap_mim_m3_1.

A 5-to-31 thermometer bank of graded units would even the steps as well, but it needs a decoder and 31 switched lines in the cell, or a wider band port from the controller. The band share needs ten devices beside the mirrors.

## Study

The choices came from a development study that edited the extracted netlist of the 18e9e95 cell (its wiring capacitance kept) and measured the tuning with the dco bench's own measurement, outside the project. Band steps are from band b to b + 1 at fine 128.

| Try | Change | Top steps | Bottom steps | f(0,128)/f(31,128) | LSB band 0 to 31 | Least span |
|---|---|---|---|---|---|---|
| 0 | drawn cell | 5.9 to 6.7% | 2.0% | 3.15 | 0.118 to 0.134% | 5.4 (band 0) |
| 1 | 950 fixed units | 6.0 to 6.8% | 2.0% | 3.15 | 0.061 to 0.069% | 2.8 (band 0) |
| 2 | and a band share of the copy, 40% left at band 31 | 6.8 to 7.8% | 5.5% | 5.5 | 0.062 to 0.083% | 2.5 (band 0) |
| 7 | 1100 units, bank at 1.8 um trimmed by bit | 5.4 to 5.8% | 4.5 to 4.7% | 4.07 | 0.054 to 0.071% | 2.7 (band 0) |
| 13 | 1150 units, copy 38% at band 31, 1.54 um | 4.6 to 4.8% | 5.1 to 5.4% | 3.85 | 0.052 to 0.068% | 3.0 (band 1); 2.5 at ss 125 C |
| 18 | 1050 units, copy 34%, 1.3 um | 3.9 to 4.4% at ss 125 C | 5.6% at ss 125 C | 3.67 at ss 125 C | 0.051 to 0.071% at ss 125 C | 3.35 at ss 125 C |
| 19 | bank on n2 alone, 2.26 um | 3.2% | 5.3% | 2.68 | 0.053 to 0.071% | 4.4 |
| 20 | bank on n1 and n2 at 2 um | 5.3% | 6.5% | 4.36 | 0.058 to 0.079% | 2.9 (band 0) |
| 22 | bank spread over the three nodes, 2.4 um | 3.5 to 4.5% | 6.4% | 3.75 | 0.057 to 0.079% | 3.5 (band 1) |

Tries 7 to 18 used units below the 2 um minimum, which cannot be drawn. A bank on one node moves the frequency less than the same capacitance spread over three nodes (try 19 against try 18). The corner spread sets the ratio that the bands need: band 0 at fine 255 and band 31 at fine 0 are 1.7 to 2.2 times apart between ss at -40 C and ff at 125 C, so the ring needs a ratio near 3.7 at fine 128 for both range rows, which leaves the least fine span near 3.3 band steps. The LSB grows by about 30% from band 0 to band 31, because the slower bands are starved harder, and that growth, not the mean, sets the fixed part's count.
