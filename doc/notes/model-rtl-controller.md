# Loop model's controller was a Python copy

Seen: the loop model ran a Python cycle model of the controller. It handed over during pull-in, and it had no standby, wake, restart-bias learning or re-acquisition, so the model's cold lock, ramp and relock figures were those of a different controller. Its DCO, detector and restart latency were typed in, and its handover table was 9 to 18% longer than the measured steps.

Cause: the copy was written before the RTL and was never held to it edge by edge.

Fix: the model's controller is now the RTL itself, compiled by Verilator into a shared library (`make model`) and clocked from Python through ctypes once a reference period. The plant reads every parameter from the dictionary that the block benches measure at the corner. The Python copy and its trace tests were removed, and the filter study was rerun on the RTL through the gain register's taps.
