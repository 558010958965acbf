# Counter: saturation at 511

## Seen

With a long window at 1.6 GHz (tt) the count passed 511 and wrapped (120 instead of 511).

## Cause

The all-ones term reached the gate latch through a NAND3 on the outputs and four pfets in series in the latch input. The latch can only close the gate while the clock is low, and at 1.6 GHz the latch node reached 0.95 V when the next rising edge arrived.

## Fix

Bits 1 to 8 are combined in advance (they settle a cycle before the count reaches 511), and bit 0 is taken from the first stage's output node straight into a NAND4 whose output drives a latch input of two pfets in series. At tt the gate now closes 140 ps before the next edge at 1.6031 GHz, and at ss and 125 C, 106 ps before it at 1.2531 GHz.
