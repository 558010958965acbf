# Ramp start codes that force a handover

Seen: with each ramp started 12 LSBs or more inside the handover window, six of the eighteen ramps at ff made no handover, because the DCO there moves only 4.4% from -40 to 125 C, less than a band step. Started instead in the band whose code lay just outside the window, the ramps at tt began as far as 47 LSBs beyond it (code 238 at N 16 and 125 C), made two handovers in two cycles before any learning, and peaked at 3.5 ns, a start that tracking never produces.

Cause: the codes for one frequency in adjacent bands lie a band step apart, so neither rule alone keeps the start near the edge of the window.

Fix: a ramp starts in the band whose code lies nearest inside the edge that the ramp drives it to (at least 6 LSBs inside, clear of the limit cycle), among the bands that the ramp carries past that edge. Only where no band qualifies does it start in the band nearest outside the window.
