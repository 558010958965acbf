# DCO: period step at a fine-code carry

A change of fine code from 127 to 128 while running lengthened the next periods by up to 16 ps near 800 MHz (about 50 ps of phase in all), against 10 ps allowed for DAC glitches in the period-jitter budget.

Each bit's switched node sat at vbp (0.73 V) when steered and about 1.2 V when dumped to vdd, and it carried the drains of the bit's whole unit array, about 60 fF for bit 7. Steering bit 7 on pushed some 20 fC into vbp and starved the ring for a few nanoseconds. Once that was cured, the gate charge of the steering switches themselves still moved vbp by several mV at a carry, and the 128 to 127 carry gave 18 ps.

Three changes fixed it:
- each bit has a cascode nfet on vcas, so the unit array's drains stay still and only a few fF move;
- the dumped current goes into a pfet diode (xmp_dump) that sits near vbp at mid code, not into vdd;
- a dummy nfet per bit on vbp, driven by the opposite phase, takes back the steering switch's gate charge.

At band 4 (about 800 MHz) the largest period excursion measured is now 7 ps above the old period (carry 63 to 64), with 6 ps at 127 to 128, 4 ps at 128 to 127 and 6 ps at 191 to 192.
