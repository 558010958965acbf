# Divider: N = 32 miscounting at ss and 1.55 GHz

## Seen

The first sizing counted every ratio at 1.4 GHz (ss, 1.71 V, 125 C) but failed N = 32 at 1.55 GHz, where the first fb edge came on clk edge 16 instead of 32. At tt it failed N = 32 at 2.2 GHz. Smaller ratios still passed at those frequencies.

## Cause

The next state of count bit 4 is the slowest path: the flop output, a NOR2 and a NAND2 for the borrow, an inverter, then the AOI222 that merges the toggle with the reload. At ss and 1.25 GHz its input settled 542 ps after the internal clock edge, against 351 ps for bit 0. The clock buffer took 196 ps and gave the flops a slow edge. Wider inverters on the count and borrow nets did not help (the same input then settled at 539 to 562 ps), because their load on the flop outputs grew as much as their drive.

## Fix

The flop output stage was widened (pfet 0.84 to 1.26 um, nfets 0.64 to 0.84 um) and so was the clock buffer (first inverter 0.84/0.42 to 1.26/0.64 um, second 3/1.5 to 4.5/2.25 um). The bit 4 input then settled at 501 ps, and every ratio now passes up to 1.60 GHz at ss and 2.14 GHz at tt. The retiming flop that drives fb kept the lighter output stage, because its output dip at each clk edge shows on fb.
