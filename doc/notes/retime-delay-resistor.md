# Retiming flops: delay resistor without a simulated temperature coefficient

Seen: the delay line of the retiming cell uses res_xhigh_po (0.69 by 4.8 um, about 15 kohm) into a 10 by 10 um MIM capacitor, and its first write-up relied on the resistor falling by about a fifth at 125 C to offset the slower FETs at ss.

Cause: ngspice does not apply res_xhigh_po's temperature coefficient, because the device's body resistance is written as an expression (note on the bias resistor choice, which measured 21.22 kohm from -40 to 125 C). The code delays of the retime bench (2.97, 3.42 and 2.40 ns at tt, ss and ff) therefore move only with the FETs, and silicon would differ from them by the resistor's own coefficient, about -0.25% per degree on its card.

Fix: not made, since the cell is not yet in the loop. Before it goes in, the delay resistor moves to res_generic_po or res_generic_nd, whose linear coefficients ngspice applies, and the retime bench is run again at every corner.
