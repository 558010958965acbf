# Counter: clear

## Seen

In the first counter, with TSPC stages throughout, releasing clear set stages 1 to 8 to one (the count jumped from 0 to 510 or 126).

## Cause

While clear is high every stage output is forced low, so the clocks of stages 1 to 8 were high. A stage whose input node was left high then discharged its precharge node, and a pfet that pulled the precharge node up on clear was weaker than the precharge keeper pull-down. At release the stage evaluated as a toggle.

## Fix

Clear uses nfets only. In stage 0 it pulls the output node s0 low, and the input node needs no clear because gclk is low while the gate is closed. Stages 1 to 8 are now static master-slave toggles, and clear pulls each master node low. Once every bit below a stage is 0 its clock is high, so its slave copies the cleared master, and nothing toggles at release because no clock moves.
