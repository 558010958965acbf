# Model measurement: impulse sensitivity against an unkicked run

The first ISF run fitted the kicked edges of n1 to a constant period after a 14 ns start, and gave steps of -1 to -11 ps for 2 fC kicks, nearly all of one sign. The period was still drifting after the start (1184.1 ps in the base window, 1183.0 ps at the last kick, tt, 27 C), and a constant-period fit turns that drift into a step at every kick. The error falls on the cycle mean of the sensitivity, which sets the flicker term.

The steps are now taken from the difference between the kicked run and an unkicked run of the same deck, whose kick sources are held at zero so that both runs break at the same time points. The two bias injections that give the frequency per volt on vbp and vbn are compared with the cycles just before them, not with the base window at the start, for the same reason.
