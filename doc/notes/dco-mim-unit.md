# DCO: band unit below the generator's minimum

The first sizing used cap_mim_m3_1 units of 1 x 1 um (2.6 fF) on ring nodes of roughly 15 to 25 fF. The kit's Magic generator draws nothing smaller than 2 x 2 um (9.2 fF), so that layout could never have matched the schematic.

With the 2 x 2 um unit the band step at band 0 is set by the ratio of one unit to the node capacitance, and the fine span (about 255 LSBs of 0.12%) must cover four such steps. That needs roughly 90 fF on each node (estimated from the band step), most of it the gates of the core switches, one fixed 2 x 2 um unit on n1 and n2, and the off-state residue of the bank switches. The DCO current at 800 MHz follows from that capacitance, which is why it sits near its 1.5 mW budget.
