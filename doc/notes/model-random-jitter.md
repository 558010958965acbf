# Random jitter estimate over its limit at tt

Seen: on the parameters measured at tt, the model bench estimates 57.6 ps rms from 100 kHz to 25 MHz at 800 MHz, against the specification's 15 ps. Every other model row holds at tt.

Cause: the DCO's starving sources dominate the measured noise (alone, their thermal noise gives 45 ps and their flicker noise 34 ps through the loop), and the loop's linearised jitter transfer peaks by about 20 dB near its 2.5 MHz limit cycle, which multiplies the DCO's noise there by about 4.3. A first-order loop at the same 4 MHz corner would leave 13 ps. Of the proportional taps that the gain register offers, none brings the estimate under 44 ps, and the lowest ones cross the 5 MHz bandwidth row.

Fix: none in the model. The DCO's noise must fall by about 12 dB (larger, longer starving devices at a lower transconductance for the same current), or the loop needs a filter with less peaking than the taps register allows.
