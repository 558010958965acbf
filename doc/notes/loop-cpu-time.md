# Loop bench: run time misreported

Seen: cpu_minutes read 71.9 for a run in which ngspice used about 63 CPU minutes.

Cause: the figure was wall time from the start of the bench, DCO runs included.

Fix: each ngspice run of the loop is waited for with os.wait4, and its own user and system time is printed (b_a_cpu_minutes, c_cpu_minutes), with the DCO runs apart (cpu_minutes_dco) and the sum as cpu_minutes. The accepted time points of each run are printed beside them.
