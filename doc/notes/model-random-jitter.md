# Random jitter estimate over its limit at tt

Seen: on the parameters measured at tt, the model bench estimates 65.4 ps rms from 100 kHz to 25 MHz at 800 MHz, against the specification's 15 ps (47 ps at ss and 73 ps at ff).

Cause: the DCO's starving sources dominate the measured noise (alone, their thermal noise gives 43 ps and their flicker noise 47 ps through the loop), and the loop's linearised error transfer peaks by 20 dB near its 2.5 MHz limit cycle. A first-order loop at the same 4.2 MHz corner would leave 14 ps. Of the proportional taps that the gain register offers, none brings the estimate under 48 ps, and the two lowest cross the 5 MHz bandwidth row.

Fix: none in the model. The DCO's noise must fall by about 12 dB (larger, longer starving devices at a lower transconductance for the same current), or the loop needs a filter with less peaking than the taps register allows.
