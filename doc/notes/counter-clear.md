# Counter: clear

## Seen

Releasing clear set stages 1 to 8 to one (the count jumped from 0 to 510 or 126).

## Cause

While clear is high every stage output is forced low, so the clocks of stages 1 to 8 are high. A stage whose input node was left high then discharged its precharge node, and a pfet that pulled the precharge node up on clear was weaker than the precharge keeper pull-down. At release the stage evaluated as a toggle.

## Fix

Clear now uses nfets only. It pulls the output node, the input node (stages 1 to 8) and the inverted precharge node low, which releases the precharge keeper and lets its pull-up restore the precharge node. The first stage has no input-node clear, because its clock is low while the gate is closed and its input node is then correctly high.
