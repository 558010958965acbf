# Bias resistor choice

A plain beta multiplier, with one nfet type and a width ratio of 4, was tried first with its temperature coefficient set by res_iso_pw in series with res_generic_nd. With the two ends of the range trimmed equal, its current still bowed by 5.6 to 6.4% over -40 to 125 C (best cases of a grid of the two lengths), because the quadratic term of res_iso_pw adds to the curvature of the current itself. Two of the kit resistors also misbehave in ngspice.

- res_xhigh_po does not change with temperature (21.22 kohm from -40 to 125 C at w 1 um, l 10 um), although its model card gives about -0.25% per degree. Its body resistance is written as an expression, and the card's coefficients are not applied to it. Silicon will not follow the simulation, so this device must not be used where its temperature behaviour matters.
- res_iso_pw steps irregularly with temperature once its voltage is solved rather than forced (steps of 120 to 205 ohm per 15 C on 2.4 to 4.3 kohm, not monotonic), and a dc sweep of temp gave currents about 1% away from an op at the same temperature. Its voltage terms (1.33% per V across it, 3% per V to the deep n-well) also add supply sensitivity.

The core now gets its coefficient from the threshold difference of nfet_01v8 and nfet_01v8_lvt, with res_generic_nd alone as the resistor. That model has a plain linear coefficient, and the bow of the current over temperature is now 1.5%. ngspice ignores the card's tref of 30 C for res_generic_nd and uses 27 C, which shifts its value by 0.4% and does not change the coefficient.
