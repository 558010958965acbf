# Ramps at ff that made no handover

Seen: on the parameters measured at ff, six of the eighteen ramps of the model bench made no band handover, and the bench failed as it must.

Cause: each ramp started 12 LSBs or more inside the handover window, in the band nearest the edge that the ramp drives the code to. At ff the DCO moves only 4.4% from -40 to 125 C, less than one band step, so from a band whose code lay up to a band step inside the window the ramp never reached its edge.

Fix: each ramp now starts in the band whose code lies just outside the window on that side, so the first handover comes at the first lock with the scale at 1.0, and the ramp starts there.
