# Counter: holding the count while the clock is idle

## Seen

The first counter used plain nine-transistor TSPC toggle stages. With the clock stopped, a stage lost its state after 170 ns to 280 ns at the ff corner and 125 C. The controller reads the count one reference period after the gate closes, and the stages are required to hold for 2 us to leave room for a slower read.

## Cause

At 125 C the off-current of a minimum pfet_01v8 is 30 to 300 times that of the nfet_01v8 (14 nA against 69 pA at ff), so every node left floating low drifts up. Because the stages ripple, a stage may idle with its clock high or low, and each idle level leaves different nodes floating: the output node with the clock low, and the input and precharge nodes with the clock high.

## Fix

The first fix gave every TSPC stage keepers on all three nodes, which took 12 devices a stage. Stage 0 keeps only its output-node keeper, because its clock gclk idles low. Stages 1 to 8 are now static master-slave toggles with clocked feedback, which hold with either clock level and need no keeper at all.

Counts of 341 and 170 (101010101 and 010101010, which put every stage above stage 0 in both clock phases) held for 3 us at ff and 125 C, at 1.89 V and at 1.71 V, with the clock pin stopped high and stopped low after the gate had closed.
