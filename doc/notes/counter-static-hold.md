# Counter: holding the count while the clock is idle

## Seen

The first counter used plain nine-transistor TSPC toggle stages. With the clock stopped, a stage lost its state after 170 ns to 280 ns at the ff corner and 125 C. The controller may read the count up to about 500 ns after the gate closes, and the stages must hold for 2 us.

## Cause

At 125 C the off-current of a minimum pfet_01v8 is 30 to 300 times that of the nfet_01v8 (14 nA against 69 pA at ff), so every node left floating low drifts up. Because the stages ripple, a stage may idle with its clock high or low, and each idle level leaves different nodes floating: the output node with the clock low, and the input and precharge nodes with the clock high.

## Fix

Each stage was given keepers that are enabled only when they agree with the evaluation, so none of them fights a switching node:

- the output node is held through the next-stage inverter, by a pull-up in series with the stage clock pfet and a pull-down in parallel with the clock nfet;
- the precharge node has its own inverter, with a pull-down that shares the clocked evaluate path and a pull-up in series with a pfet on the input node;
- the input node has its own inverter and a clocked pull-down, so it stays low with the clock high.

Two first attempts at the input-node keeper failed. An always-on long-channel nfet behind the clock nfet took charge from the input node at every rising clock edge, so the first stage never toggled. A keeper tied into the precharge node's evaluate path gave that node a path to ground around the clock nfet, so it could not precharge. The keeper now has a clock nfet of its own.

With the keepers, counts of 0, 2 and 3 (which between them put every stage in all four idle states) held for 3 us at ff and 125 C, at 1.89 V and at 1.71 V, with the clock stopped high and stopped low.
