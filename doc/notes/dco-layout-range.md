# DCO layout: range of the first drawn ring

The first extracted DCO reached 759 MHz at band 0 and fine 255 at tt and -40 C, against 1286 MHz for the schematic without wire loads, and 599 MHz at ss and -40 C, so range_high failed at both corners. Its ring nodes carried 63 to 84 fF of wiring against the 8 to 14 fF estimated. About a third of it is the bank's own plate coupling (the top-plate spines over the bottom plates, about 1 fF a unit), and the rest came from stages 56 um apart with their node lines 0.8 um apart, and the long return line from stage 3.

Two changes to the layout and two to the circuit closed the gap. The banks were folded into six columns of up to eight units, which brought the stage pitch to 32 um and halved the node lines, and the node lines were spread to 1.4 um. That gave 798 MHz at tt and -40 C and 628 MHz at ss. The reference diode xmn_in went from 91 to 60 units, which raises every unit current, and so the ring current, by a factor of 1.52, and gave 859 MHz at ss and -40 C. At that current band 31 at fine 0 ran at 417 MHz at ff and 125 C, above range_low, so the MIM unit grew from 2 to 2.2 um, which lowered it to 366 MHz. The fine span in band steps grew with the node load and stayed above 3.7 at every corner.

The higher unit current leaves the DAC's cascodes their headroom: without mismatch the dac bench's least step over codes 64 to 191 is 0.94 LSB at ss and -40 C and 0.92 LSB at ss and 125 C on the extracted DCO, and with mismatch at tt 0.78 LSB or more in all 20 samples.
