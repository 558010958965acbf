# Retiming flops: delay resistor without a simulated temperature coefficient

Seen: the delay line of the retiming cell uses res_xhigh_po (0.69 by 4.8 um, about 15 kohm) into a 10 by 10 um MIM capacitor, and its first write-up relied on the resistor falling by about a fifth at 125 C to offset the slower FETs at ss.

Cause: ngspice does not apply res_xhigh_po's temperature coefficient, because the device's body resistance is written as an expression (note on the bias resistor choice, which measured 21.22 kohm from -40 to 125 C). The code delays of the retime bench (2.97, 3.42 and 2.40 ns at tt, ss and ff) therefore move only with the FETs, and silicon would differ from them by the resistor's own coefficient, about -0.25% per degree on its card.

Fix: the delay resistor is now res_generic_nd, 0.42 by 49.5 um (about 13.6 kohm), whose linear coefficient ngspice applies (+0.14% per degree). It is sized for the same code delay at tt, 2.97 ns, and is shorter than 15 kohm because its junction adds to the capacitor. It was preferred to res_generic_po because it spreads less over the corners (+14% at ss and 125 C and -9% at ff and -40 C against +29% and -19% for a 1 um wide res_generic_po, operating points of each resistor on the corner headers), and at ff, where the controller's margin is thinnest, a lower resistance brings the delayed edge earlier. The retime bench then measured code delays of 2.97, 3.50 and 2.47 ns and skews of 20.3, 24.8 and 27.4 ps at tt, ss and ff, every output taking the code of its own edge (signoff sim of the retime bench on commit e4bb9a0).
