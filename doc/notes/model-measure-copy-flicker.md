# Model measurement: DCO phase noise set by the vbn copy device

At tt and 27 C the phase noise estimate of the free-running DCO at 799 MHz (band 4, fine 110) is led by the starving bias, not by the ring. At 1 MHz offset the starving bias gives 6.4e-9 (white part) and 8.6e-9 (flicker part) rad²/Hz, against 2.4e-10 and 8.4e-11 for the ring devices and 3.6e-10 for the bias block. The loop model's random jitter on these parameters is 57 ps rms from 100 kHz to 25 MHz, against the specification's 15 ps.

Of the frequency noise on vbp and vbn, 65% at 1 MHz comes from xmn_copy, the diode that sets vbn (w 1.8 um, l 0.5 um, 1/20 of a ring sink), and 95% of that is its flicker noise. The sinks copy its noise twentyfold into all three stages at once, and vbn moves the frequency by about 2.5 GHz/V. xmn_in, the DCO's input diode, and the bias block's diodes follow with under a tenth each.

The fix belongs to the DCO: more gate area in the vbn branch (a longer and wider xmn_copy with xmp_copy scaled to keep its current), or a smaller mirror ratio into the sinks. It is not made here.
