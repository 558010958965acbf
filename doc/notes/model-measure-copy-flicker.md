# Model measurement: DCO phase noise set by the vbn copy device

At tt and 27 C the phase noise estimate of the free-running DCO at 799 MHz (band 4, fine 110) is led by the starving bias, not by the ring. At 1 MHz offset the starving bias gives 5.1e-9 (white part) and 1.5e-8 (flicker part) rad²/Hz, against 2.3e-10 and 2.3e-10 for the ring devices and 3.2e-10 for the bias block. On these parameters the loop model's random jitter from 100 kHz to 25 MHz is 61 ps rms, and 12 ps with the two starving sources left out, against the specification's 15 ps.

Of the frequency noise that vbp and vbn carry at 1 MHz, 63% comes from xmn_copy, the diode that sets vbn (w 1.8 um, l 0.5 um, 1/20 of a ring sink), and 95% of that is its flicker noise. The sinks copy its noise twentyfold into all three stages at once, and vbn moves the frequency by about 2.5 GHz/V. xmn_in, the DCO's input diode, gives 9% and the bias block's two diodes 6% and 5%.

The fix belongs to the DCO: more gate area in the vbn branch (a longer and wider xmn_copy, with xmp_copy scaled to keep its current), or a smaller mirror ratio into the sinks. It is not made here.
