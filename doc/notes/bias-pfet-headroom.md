# Bias pfet headroom

The first core used pfet_01v8 for its mirror. At the 33 uA it then ran, the diode needed 1.52 V of source-gate voltage (threshold about 1.05 V at L = 2 um), which left xn_degen with 0.12 V across it, in the linear region. The current moved by 35% from 1.71 to 1.89 V.

The mirror now uses pfet_01v8_lvt, which needs about 0.66 V at 20 uA for W/L 40/2. xn_degen keeps at least 0.48 V at ss, 1.71 V, -40 C, and the current moves by 0.84 to 1.06% over the supply range.
