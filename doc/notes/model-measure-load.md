# Model measurement: the DCO table's load

With the divider (N 16), the counter and the output buffer on the DCO output, as the top level has them, ngspice spent about 14 ms of CPU a time step on the table runs, against about 3 ms with the output buffer alone. At tt the table at three temperatures took 1,198 s of CPU and the whole measurement 2,249 s, detector, counter and divider benches included, and a sign-off run of the model bench at tt, which measures with one process, stopped after 30 minutes in the phase noise runs.

At tt and 27 C, bands 0, 4, 16 and 31 at fine 128 ran at the same frequency within 0.043% with the full load, with the output buffer alone and with no load at all, against a fine LSB of 0.12% or more. The DCO's own output stages keep the load off the ring.

The table and ISF runs now carry the output buffer and its 150 fF clock root only. One run at the corner's own temperature with the full load measures bands 0 and 4 at fine 128, and the measurement fails when they differ from the table by more than 0.3%.
