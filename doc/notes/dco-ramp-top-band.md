# DCO: no band to hand over to at 800 MHz, ss and -40 C

Seen: in the CI run of commit 062c701 (extracted DCO) the model bench at ss refused the ramp rows ("no band at 800 MHz and -40 C can be made to hand over"), and the fault counter_slip could not be judged because the same bench gave no counter_headroom at ss. range_high itself was met (845.5 MHz at band 0 and fine 255).

Cause: the ramp at N 16 from -40 C upwards must start in a band whose code for 800 MHz lies inside the handover window (at most fine 185 in band 0), or in band 1 or slower above fine 191. The extracted ring gave 783.9 MHz at band 0 and fine 185 at ss and -40 C, so N 16 there sat near the top of band 0 with no faster band. The range row asks only for 800 MHz at fine 255, which leaves the loop no tracking room at the top.

Both ends of the range are held by the same few devices. At band 31 and fine 0 the ring ran at 362.4 MHz at ff and 125 C, and raising the ring current narrows that margin as fast as it widens the top one. The ratio of the two corner points was 2.16, so a current change alone can put both ends about 3% clear.

Fix: the bias resistor went from l=150 to l=143 (17.7 to 16.9 kohm), which raises the reference current and every ring current by about 5.5%. Measured on the extracted DCO with the bias schematic (a short study of band 0 at fine 185 and 255, band 16 at fine 128, band 31 at fine 0 and 70, at ss, tt and ff and both temperature ends, outside the sign-off tool): band 0 at fine 185 gives 825.1 MHz at ss and -40 C, band 31 at fine 0 gives 388.5 MHz at ff and 125 C, and band 0 at fine 255 gives 887.7 MHz at ss and -40 C. The handover table was generated again from the tt runs (steps one LSB longer in most bands). Wider margins need a wider ratio, either less temperature coefficient in the ring (note on the DCO temperature coefficient) or a larger band span, and both need the cell drawn again.

A second step then widened the ratio itself. The bias core's degenerated device went from W/L 10 to W/L 2.5 and the resistor to l=96.6 (11.4 kohm), so the bias current falls about 9% from -40 to 125 C against the ring's own rise (note on the bias temperature study). The same study run gives 858.6 MHz at band 0 and fine 185 at ss and -40 C and 371.7 MHz at band 31 and fine 0 at ff and 125 C, about 7% clear at both ends.
