# CI: the sign-off run overran the landing's two hours

Seen: the CI run of commit 9b43f5e did not finish within its 7,200 s. The models configuration's spec stage alone took 6,042 s, and the faults stage had not ended when the run was stopped.

Cause: the block measurements on the extracted DCO ran four times over for every corner, on one core each. The model bench took 2,550 s of ngspice at tt in one process (2,859 s of wall time), and the loop bench made the same full measurement again beside its two loop runs, 41 CPU minutes a corner, which set its wall time. The fault counter_slip then runs the model bench at all three corners a second time, again in one process each. Of the model bench's time, 1,080 s went to the six restart runs, each of which began with a probe run to find the DCO period at its code.

Fix: the restart runs take their period from the corner's own DCO table (the load check keeps the table within 0.1% of the loaded DCO, and a wrong period fails the run on its feedback count), the model bench runs three ngspice processes at a time, and the loop bench measures only what its noiseless comparison reads, that is the table at the corner's temperature and the detector's offset, since the restart residual comes from its own settling run. Development runs after the change: the model bench at tt took 2,047 s of ngspice and 1,050 s of wall time on a shared machine with the same figures (ramp 1.442 against 1.454 ns, every other row equal), and the loop bench at ff 47.9 CPU minutes, 7.7 of them for the block measurements, in about 22 minutes of wall time.

The dco bench measured 20 cycles a point at 96 points and two temperatures, about 30 CPU minutes a corner. It now measures 11, the least its in-deck estimate of the next point's period reads, and at ss and ff gave the same figures within 0.2% (fmax 922.4 against 921.9 MHz at ss and -40 C, fmin 371.8 MHz at ff and 125 C unchanged; development runs of the dco bench on commit 3b9b3e3's bench). The configurations of .ci/run now run side by side, so the drawn DCO's sign-off no longer waits in front of the models configuration.

The detector bench runs twenty mismatch samples at each corner, and the fault detector_slip runs them again. Its search started from +-500 ps of skew and took thirteen runs a sample; it now starts from +-125 ps, since the samples of the CI check run fell within -10 to +14 ps, and eight halvings keep the same bracket of 0.98 ps in eleven runs (ss sample 1 gave 7.385 ps before and after, development run on commit 3675dba).

A CI check run of commit eef89d1 on a clean clone (with development runs sharing the machine for its last half hour) still took 5,750 s in the spec stage. The flow bench set its end: it started 21 minutes into the stage, after the dco and detector runs, and its detailed routing on two threads (60 of its 80 CPU minutes) ran on long after every other bench had ended. The flow now runs on eight threads. A run with four threads gave the same slack, area and cell count to the last figure as one with two (signoff sim of the flow bench on commit 0b71018).

In the same check run the faults stage began at 20:54 and the fault counter_slip ran its model bench at tt and ss together, but at ff only from 21:12, when ss had ended, while the detector fault ran its samples two at a time. A fault's corners therefore wait for each other, and the model bench's wall time counts twice in that stage. The model bench now runs up to six ngspice processes at a time, so that a corner's measurement ends in about a sixth of its CPU time once the table at its own temperature is in. At tt on a nearly idle machine it took 494 s of wall time for 1,676 s of ngspice, and the model 173 s more, with every figure as before (development run on commit 5584b26).

With the retiming flops in the loop (the retime bench now about 8.5 CPU minutes a corner for its timing window, and run C about 16 CPU minutes), a CI check run of commit 7a7de38 on a clean clone with an empty HOME and an idle machine ended in 4,645 s: the dco configuration passed about 10 minutes in, the spec stage of the models configuration took 2,850 s (the flow bench 34.9 minutes of wall time for 76.6 CPU minutes on eight threads), and the faults stage 1,738 s, most of it the detector fault's 60 samples two at a time.
