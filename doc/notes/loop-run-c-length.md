# Loop bench: run C shorter than a limit cycle and off 800 MHz

Seen: run C judged 11 or 12 reference cycles while the settling run's limit cycle lasted 20, 32 and 20 cycles at tt, ss and ff, so its period jitter and power covered part of one swing of the code. Its reference was set to its start code's own frequency over N, so at ss it ran at 782.2 MHz.

Cause: run C started at fine 128 in the band nearest 800 MHz, so that the code would cross 127 and 128, and it was cut to the ten cycles that the count and the sign of the correction need.

Fix: run C now starts from run B's state (band, and the mean fine code over run B's last limit-cycle period, written through the preset path), with the 50 MHz reference at N 16. It runs 8 cycles to settle from the preset and then run B's limit-cycle period and one cycle more, and period jitter and power are taken over that last period. Run B is therefore made first and alone, and runs A and C follow side by side.
