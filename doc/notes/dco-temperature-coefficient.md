# DCO: temperature coefficient over budget at ss

Seen: with the 1:1 vbn mirror and the 1.67 times reference current, the DCO's frequency at fine 128, averaged from -40 to 125 C, moves by 0.147 to 0.174% per degree at ss over the 32 bands, against the plan's 0.15%. It was 0.021 to 0.075% on the DCO before. At tt it is 0.111 to 0.129% and at ff 0.075 to 0.082% (tables of the model bench in the CI run of commit b887878).

Cause: not yet found. The likeliest is the vbn mirror itself, whose diode is now 1 um long while the sinks are 0.5 um, so the ratio of the sinks' current to the diode's follows the threshold and its roll-off with length, which move with temperature. The bias block was chosen for the old mirror's coefficient.

Fix: not made. Relock, which the budget serves, is still met at every corner (54 cycles). The next change to the DCO should match the diode's length to the sinks', or refit the bias resistor, and check the coefficient at every band.

On the extracted DCO with the bias resistor at l=143, band 16 at fine 128 moves by 0.106% per degree at ss, 0.085% at tt and 0.058% at ff from -40 to 125 C (bias temperature study, extracted DCO with the schematic bias, outside the sign-off tool), inside the plan's 0.15%. The 0.147 to 0.174% above came from the schematic DCO's tables. The bias core of the bias temperature study, now adopted, lowers it to 0.062, 0.036 and 0.006% per degree at ss, tt and ff in the same kind of run, and widens the range margins.
