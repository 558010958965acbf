# Divider: hold state that fires fb on the first edge

## Seen

In the cycle model of the divider, a hold state equal to the terminal count (count 1 with both the load and the fire flop set) made fb rise on the first clk edge after run rose, then on edges 8 and 16 for N = 8. The first fb edge must come on edge N.

## Cause

The state before edge 0 and the state before edge N must both lead to the loaded count on the next edge. In a counter whose next state depends only on its own state, the two are then the same state, and fb follows it on both edges.

## Fix

The decode of count = 2 is captured by two flops with the same input. load drives the count's reload and fire drives fb. run forces load high and fire low, so the first clk edge reloads N without firing fb. Because the count holds 1, the reload needs no multiplexer: count - 1 is 0 in that state, so the next state is (count - 1) OR (load AND n).
